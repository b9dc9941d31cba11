// Output encoder of the flash converter, from the 15 comparator decisions to a 4-bit code.
// Each thermometer bit is replaced by the majority of itself and its two neighbours, which removes a
// single bubble, and the top edge of the corrected code is found as a one-hot word and OR-encoded to
// binary. The code is registered on the latch clock, so d holds a sample one cycle after its decision.
// en low clears the output at once, and its release reaches the registers through two flops on clk.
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
    logic [16:1] level;

    assign padded = {1'b0, t, 1'b1};

    always_comb begin
        level[16] = 1'b0;
        for (int k = 1; k <= 15; k++)
            level[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1]) | (padded[k-1] & padded[k+1]);
    end

    // top edge to binary
    logic [3:0] code;

    always_comb begin
        code = 4'd0;
        for (int k = 1; k <= 15; k++)
            if (level[k] & ~level[k+1])
                code = code | 4'(k);
    end

    // output register
    always_ff @(posedge clk or negedge run)
        if (!run) d <= 4'd0;
        else      d <= code;

endmodule
