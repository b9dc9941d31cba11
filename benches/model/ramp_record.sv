`timescale 1ns / 1fs

// Slow staircase on the model for a run of offset draws, one line of codes a draw
module ramp_record;

    localparam int LATENCY = 2;

    int    first_seed = 1;
    int    draws = 1;
    int    levels = 1089;
    real   start = 0.88;
    real   step = 0.0375 / 64.0;
    real   period = 4.0;
    string codes_path = "ramp.txt";

    logic        clk = 0;
    logic        en = 0;
    real         vin;
    logic [15:1] t;
    logic [3:0]  d;

    glevo_adc_model adc (.clk(clk), .en(en), .vin(vin), .t(t), .d(d));

    initial begin
        void'($value$plusargs("first_seed=%d", first_seed));
        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("levels=%d", levels));
        void'($value$plusargs("start=%f", start));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("codes=%s", codes_path));
    end

    initial begin
        #1.05;
        forever begin
            clk = 1;
            #(period / 2.0);
            clk = 0;
            #(period / 2.0);
        end
    end

    // Each level is set at the falling edge ahead of the sample that takes it, so it is a step
    // during hold. A draw's offsets are drawn on the edge of its first sample, after the last
    // latch edge of the draw before. Codes come LATENCY edges after their samples, so each line
    // runs LATENCY edges past the last level.
    int file;

    initial begin
        vin = start;
        #1;
        file = $fopen(codes_path, "w");
        if (file == 0) $fatal(1, "ramp_record: cannot write %s", codes_path);

        // wake-up
        @(posedge clk);
        #0.3 en = 1;
        #(adc.wake_ns);
        repeat (4) @(posedge clk);

        for (int draw = 0; draw < draws; draw++) begin
            $fwrite(file, "%0d ", first_seed + draw);
            for (int i = 0; i < levels + LATENCY; i++) begin
                @(negedge clk);
                vin = start + step * (i < levels ? i : levels - 1);
                @(posedge clk);
                if (i == 0 && first_seed > 0) adc.draw_offsets(first_seed + draw);
                $fwrite(file, "%h", d);
            end
            $fwrite(file, "\n");
        end
        $fclose(file);
        $finish;
    end

endmodule
