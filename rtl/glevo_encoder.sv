// Output encoder of the flash converter, from the 15 comparator decisions to a 4-bit code.
// Each thermometer bit is replaced by the majority of itself and its two neighbours, which removes a
// lone bubble, and the code is the position of the highest 1 left after that. The code is registered
// on the latch clock, so d holds a sample one cycle after its decision. en low clears the output at
// once, and its release reaches the register through two flops on clk.
module glevo_encoder (
    input  logic        clk,
    input  logic        en,
    input  logic [15:1] t,
    output logic [3:0]  d
);

    // reset synchroniser
    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge clk or negedge en)
        if (!en) release_sync <= 2'b00;
        else     release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // bubble correction
    logic [16:0] padded;
    logic [15:1] level;

    assign padded = {1'b0, t, 1'b1};

    always_comb
        for (int k = 1; k <= 15; k++)
            level[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1]) | (padded[k-1] & padded[k+1]);

    // highest corrected 1
    // A priority choice rather than an OR of one-hot top edges, because a double bubble at the
    // transition can leave two top edges, and their OR reads up to 7 LSB off.
    logic [3:0] code;

    always_comb begin
        code = 4'd0;
        for (int k = 1; k <= 15; k++)
            if (level[k])
                code = 4'(k);
    end

    // output register
    always_ff @(posedge clk or negedge run)
        if (!run) d <= 4'd0;
        else      d <= code;

endmodule
