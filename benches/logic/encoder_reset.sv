// Reset test of the encoder, from power-up with every flop unknown
`timescale 1ns / 1ps

module encoder_reset;

    localparam real PERIOD = 4.0;
    localparam int  PHASES = 16;
    localparam int  CYCLES = 64;

    logic              clk = 1'b0;
    logic [PHASES-1:0] en;
    logic [15:1]       t;
    logic [3:0]        d [PHASES];

    // One encoder for each phase of en's release, so that each starts from power-up.
    for (genvar phase = 0; phase < PHASES; phase++) begin : lane
        glevo_encoder encoder (
            .clk(clk),
            .en (en[phase]),
            .t  (t),
            .d  (d[phase])
        );
    end

    // clock
    initial begin
        #(PERIOD / 2);
        repeat (2 * CYCLES) begin
            clk = ~clk;
            #(PERIOD / 2);
        end
    end

    // decisions
    // t is unknown until the comparators are powered, then takes a new pattern 0.6 ns after each
    // rising edge, with bubbles from an LFSR.
    logic [15:0] lfsr = 16'hace1;

    function automatic logic [15:1] pattern(input logic [15:0] state);
        logic [15:1] word;
        for (int k = 1; k <= 15; k++)
            word[k] = k <= state[3:0];
        if (state[4]) word[state[8:5] == 0 ? 1 : state[8:5]] ^= 1'b1;
        if (state[9] && state[10]) word[state[14:11] == 0 ? 15 : state[14:11]] ^= 1'b1;
        return word;
    endfunction

    initial begin
        t = 'x;
        #1.0;
        forever begin
            @(posedge clk);
            #0.6;
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            t = pattern(lfsr);
        end
    end

    // enable
    // en comes up low from an unknown level, then each lane releases it at its own phase of clk,
    // from exactly on the rising edge (phase 0) to 15/16 of a period later. Each lane then drops
    // en again at a phase of its own and releases it once more.
    initial begin
        en = 'x;
        #0.5 en = '0;
    end

    for (genvar phase = 0; phase < PHASES; phase++) begin : release_en
        initial begin
            #(8 * PERIOD + PERIOD / 2 + phase * PERIOD / PHASES) en[phase] = 1'b1;
            #(20 * PERIOD + (PHASES - phase) * 0.37) en[phase] = 1'b0;
            #(3 * PERIOD + phase * 0.53) en[phase] = 1'b1;
        end
    end

    // checks at both clock edges
    int checks = 0;
    int unknown_outputs = 0;

    task automatic check_outputs();
        for (int phase = 0; phase < PHASES; phase++) begin
            checks++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (d[phase][bit_index] !== 1'b0 && d[phase][bit_index] !== 1'b1) begin
                    unknown_outputs++;
                    $display("unknown d[%0d] = %b in lane %0d at %0.3f ns",
                             bit_index, d[phase][bit_index], phase, $realtime);
                end
        end
    endtask

    always @(clk)
        if ($realtime > 1.0) check_outputs();

    initial begin
        #(CYCLES * PERIOD + PERIOD / 4);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
