`timescale 1ns / 1fs

// Offsets the model draws for a run of seeds, one line a seed
module offset_draws;

    int    first_seed = 1;
    int    seeds = 100;
    string draws_path = "draws.txt";

    logic        clk = 0;
    logic        en = 0;
    real         vin = 1.2;
    logic [15:1] t;
    logic [3:0]  d;

    glevo_adc_model adc (.clk(clk), .en(en), .vin(vin), .t(t), .d(d));

    int file;

    initial begin
        void'($value$plusargs("first_seed=%d", first_seed));
        void'($value$plusargs("seeds=%d", seeds));
        void'($value$plusargs("draws=%s", draws_path));
        #1;
        file = $fopen(draws_path, "w");
        if (file == 0) $fatal(1, "offset_draws: cannot write %s", draws_path);

        for (int seed = first_seed; seed < first_seed + seeds; seed++) begin
            adc.draw_offsets(seed);
            $fwrite(file, "%0d", seed);
            for (int k = 1; k <= 15; k++)
                $fwrite(file, " %.9e", adc.comparator_threshold(k) - adc.threshold[k]);
            $fwrite(file, "\n");
        end
        $fclose(file);
        $finish;
    end

endmodule
