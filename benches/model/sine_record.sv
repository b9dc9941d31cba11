`timescale 1ns / 1fs

// Sine record on the model, one code a rising clk edge
module sine_record;

    // record, defaults of the sndr bench
    int    conversions = 72;
    real   period = 4.0;
    real   clock_delay = 1.0;
    real   frequency = 31.0 / 64.0 / 4.0e-9;
    real   amplitude = 0.3 * 10.0 ** (-0.5 / 20.0);
    real   phase = 332.0;
    real   step = 0.005;
    int    enable_edge = -1;
    int    sleep_edge = 0;
    int    wake_edge = 0;
    int    seed = 0;
    int    override_comparator = 0;
    real   override_volts = 0.0;
    string codes_path = "codes.txt";

    logic        clk = 0;
    logic        en = 0;
    real         vin = 1.2;
    logic [15:1] t;
    logic [3:0]  d;

    glevo_adc_model adc (.clk(clk), .en(en), .vin(vin), .t(t), .d(d));

    initial begin
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("enable_edge=%d", enable_edge));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("sleep_edge=%d", sleep_edge));
        void'($value$plusargs("wake_edge=%d", wake_edge));
        void'($value$plusargs("override_comparator=%d", override_comparator));
        void'($value$plusargs("override_volts=%f", override_volts));
        void'($value$plusargs("codes=%s", codes_path));
    end

    // source, written on a fine grid that the model joins with straight lines
    initial begin
        #0;
        forever begin
            vin = 1.2 + amplitude * $sin(6.283185307179586 * frequency * $realtime * 1.0e-9 + phase * 3.141592653589793 / 180.0);
            #(step);
        end
    end

    // clk crosses half the supply 50 ps into each 100 ps edge
    initial begin
        #(clock_delay + 0.05);
        forever begin
            clk = 1;
            #(period / 2.0);
            clk = 0;
            #(period / 2.0);
        end
    end

    // en high from time 0, as the sndr bench's operating point, or rising just after a sampling
    // edge when enable_edge is 0 or more, and a power-down can follow, also just after edges
    initial begin
        if (enable_edge < 0) en = 1;
        else #(clock_delay + enable_edge * period + 0.3) en = 1;
        if (sleep_edge > enable_edge && wake_edge > sleep_edge) begin
            #(clock_delay + sleep_edge * period + 0.3 - $realtime) en = 0;
            #((wake_edge - sleep_edge) * period) en = 1;
        end
    end

    // offsets and an override, after the model has read its parameters
    initial begin
        #0;
        if (seed > 0) adc.draw_offsets(seed);
        if (override_comparator > 0) adc.set_threshold(override_comparator, override_volts);
    end

    // codes
    int file, edge_index = 0;

    initial begin
        file = $fopen(codes_path, "w");
        if (file == 0) $fatal(1, "sine_record: cannot write %s", codes_path);
    end

    always @(posedge clk) begin
        $fdisplay(file, "%0d %0d", edge_index, d);
        edge_index++;
        if (edge_index == conversions) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
