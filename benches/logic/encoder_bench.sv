// Self-checking encoder bench around the converter's model
`timescale 1ns / 1ps

module encoder_bench;

    localparam real PERIOD = 4.0;
    localparam real LSB = 0.0375;
    localparam real MID_SCALE = 1.2;
    // t and d are read this long before each rising clk edge
    localparam real LOOK_AHEAD = 0.01;
    localparam real SOURCE_STEP = 0.01;

    localparam real SINE_FREQUENCY_GHZ = 31.0 / 64.0 / PERIOD;
    localparam real SINE_AMPLITUDE = 0.3 * 10.0 ** (-0.5 / 20.0);
    localparam real SINE_PHASE_DEGREES = 17.0;
    localparam int  SINE_CYCLES = 256;

    localparam real RAMP_START = 0.88;
    localparam real RAMP_STOP = 1.52;
    localparam int  RAMP_CYCLES = 1024;

    localparam int  PATTERN_LIMIT = 512;
    localparam int  REPORT_LIMIT = 20;

    logic        clk = 1'b0;
    logic        en;
    real         vin = MID_SCALE;
    logic [15:1] t;
    logic [3:0]  d;

    glevo_adc_model dut (
        .clk(clk),
        .en (en),
        .vin(vin),
        .t  (t),
        .d  (d)
    );

    // reference from the code's specification
    function automatic int ones(input logic [15:1] word);
        int count = 0;
        for (int k = 1; k <= 15; k++)
            count += word[k];
        return count;
    endfunction

    function automatic logic [15:1] thermometer(input int count);
        logic [15:1] word;
        for (int k = 1; k <= 15; k++)
            word[k] = k <= count;
        return word;
    endfunction

    // 0 a thermometer code, 1 within the bubbles the specification covers, -1 outside them
    function automatic int pattern_kind(input logic [15:1] word);
        logic [15:1] flipped;
        int kind = -1;
        if ($isunknown(word)) return -1;
        for (int count = 0; count <= 15; count++) begin
            flipped = word ^ thermometer(count);
            if (flipped == '0) return 0;
            if ($countones(flipped) == 1) kind = 1;
            if ($countones(flipped) == 2) begin
                bit near = 1'b1;
                for (int k = 1; k <= 15; k++)
                    if (flipped[k] && (k < count - 1 || k > count + 2)) near = 1'b0;
                if (near) kind = 1;
            end
        end
        return kind;
    endfunction

    function automatic bit code_matches(input logic [15:1] word, input logic [3:0] code);
        int kind, error;
        if ($isunknown(code)) return 1'b0;
        kind = pattern_kind(word);
        error = int'(code) - ones(word);
        if (kind == 0) return error == 0;
        if (kind == 1) return error >= -1 && error <= 1;
        return 1'b0;
    endfunction

    // checks
    int checks = 0;
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check_code(input logic [15:1] word);
        checks++;
        if (!code_matches(word, d))
            fail($sformatf("t = %b (%0d ones) gave d = %0d", word, ones(word), d));
    endtask

    task automatic check_cleared(input string when);
        checks++;
        if (d !== 4'd0)
            fail($sformatf("d = %b %s", d, when));
    endtask

    // clock and sampling
    // Each call starts just after a falling edge and ends on the next one. Just before the rising
    // edge, t is what the register takes at the coming latch edge, and d still holds the code of the
    // t read one cycle earlier. After en rises, d must stay cleared for one whole cycle and may take
    // its first code at the second or third edge, because the model's latch can also rise with en.
    logic [15:1] previous_t;
    bit          previous_valid = 1'b0;
    int          edges_since_release = -1;

    logic [15:1] seen_t [$];

    task automatic clock_cycle();
        logic [15:1] sampled;

        #(PERIOD / 2 - LOOK_AHEAD);
        sampled = t;
        seen_t.push_back(sampled);

        if (!en || (edges_since_release >= 0 && edges_since_release <= 1))
            check_cleared("while the synchroniser holds the register");
        else if (edges_since_release == 2) begin
            checks++;
            if (d !== 4'd0 && !code_matches(previous_t, d))
                fail($sformatf("first code after release d = %0d for t = %b", d, previous_t));
        end else if (previous_valid)
            check_code(previous_t);

        previous_t = sampled;
        previous_valid = 1'b1;

        #(LOOK_AHEAD);
        clk = 1'b1;
        if (en && edges_since_release < 3) edges_since_release++;
        #(PERIOD / 2);
        clk = 1'b0;
    endtask

    task automatic power_down();
        en = 1'b0;
        #0.05;
        check_cleared("0.05 ns after en fell");
        edges_since_release = -1;
    endtask

    task automatic wake_up();
        en = 1'b1;
        edges_since_release = 0;
    endtask

    // thresholds
    task automatic set_ladder();
        for (int k = 1; k <= 15; k++)
            dut.set_threshold(k, 0.9 + k * LSB);
    endtask

    // Comparator k decides 1 when its threshold sits half an LSB below the held input.
    task automatic set_pattern(input logic [15:1] word);
        for (int k = 1; k <= 15; k++)
            dut.set_threshold(k, word[k] ? MID_SCALE - LSB / 2 : MID_SCALE + LSB / 2);
    endtask

    // patterns the specification covers
    logic [15:1] patterns [$];

    task automatic add_pattern(input logic [15:1] word);
        foreach (patterns[i])
            if (patterns[i] == word) return;
        patterns.push_back(word);
    endtask

    task automatic build_patterns();
        logic [15:1] base, word;
        for (int count = 0; count <= 15; count++) begin
            base = thermometer(count);
            add_pattern(base);
            for (int k = 1; k <= 15; k++) begin
                word = base;
                word[k] = ~word[k];
                add_pattern(word);
            end
            for (int first = count - 1; first <= count + 2; first++)
                for (int second = first + 1; second <= count + 2; second++)
                    if (first >= 1 && second <= 15) begin
                        word = base;
                        word[first] = ~word[first];
                        word[second] = ~word[second];
                        add_pattern(word);
                    end
        end
    endtask

    // input source
    int  source_mode = 0;
    real source_start = 0.0;

    always #(SOURCE_STEP) begin : source
        real elapsed;
        elapsed = $realtime - source_start;
        case (source_mode)
            1: vin = MID_SCALE + SINE_AMPLITUDE
                   * $sin(2.0 * 3.141592653589793 * (SINE_FREQUENCY_GHZ * elapsed + SINE_PHASE_DEGREES / 360.0));
            2: vin = RAMP_START + (RAMP_STOP - RAMP_START) * elapsed / (RAMP_CYCLES * PERIOD);
            default: ;
        endcase
    end

    // sequence
    string parameters;
    int    covered;

    initial begin
        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "encoder_bench: no +parameters=PATH");
        build_patterns();
        if (patterns.size() > PATTERN_LIMIT)
            $fatal(1, "encoder_bench: %0d patterns", patterns.size());

        // power-up and first release
        // en comes up low from an unknown level, as its driver powers up
        set_ladder();
        #0.5 en = 1'b0;
        #(PERIOD / 2 - 0.2);
        repeat (3) clock_cycle();
        #0.7 wake_up();
        repeat (4) clock_cycle();

        // every pattern at a fixed input, one a cycle
        foreach (patterns[i]) begin
            set_pattern(patterns[i]);
            clock_cycle();
        end
        repeat (3) clock_cycle();

        // power-down with a full-scale code on d, released at another phase
        set_pattern(thermometer(15));
        repeat (3) clock_cycle();
        #1.3 power_down();
        repeat (3) clock_cycle();
        #0.2 wake_up();
        repeat (4) clock_cycle();

        // sine of the sndr bench
        set_ladder();
        source_start = $realtime;
        source_mode = 1;
        repeat (SINE_CYCLES) clock_cycle();

        // slow ramp over the whole range
        source_start = $realtime;
        source_mode = 2;
        repeat (RAMP_CYCLES) clock_cycle();

        covered = 0;
        foreach (patterns[i]) begin
            bit reached;
            reached = 1'b0;
            foreach (seen_t[j])
                if (seen_t[j] == patterns[i]) reached = 1'b1;
            if (reached) covered++;
            else fail($sformatf("pattern %b never reached t", patterns[i]));
        end
        $display("%0d patterns, %0d of them reached t", patterns.size(), covered);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
