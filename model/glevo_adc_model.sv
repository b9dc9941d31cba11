`timescale 1ns / 1fs

// Real-number model of the Glevo converter, with figures measured on the blocks at one corner.
// The track-and-hold follows vin through a first-order lag while it tracks and applies its static
// transfer at the sampling instant. Each comparator compares the held value with its threshold plus
// its own offset when the latch rises, and the real encoder RTL, clocked by the latch as in the
// circuit, turns the decisions into d.
module glevo_adc_model (
    input  logic        clk,
    input  logic        en,
    input  real         vin,
    output logic [15:1] t,
    output logic [3:0]  d
);

    localparam real MID_SCALE = 1.2;
    localparam int  NAME_COUNT = 28;

    // Changes of vin less than this apart are joined by a straight line, and changes further apart
    // are steps. A sine written on a fine grid is then followed without lag, and a staircase stays a
    // staircase. Events inside the span wait for the next change to learn which it is.
    localparam real LINEAR_SPAN_NS = 0.02;

    // parameters from the file
    string corner = "";
    real   hold_c0, hold_c1, hold_c2, hold_c3;
    real   tau_ns, tau_slope_ns_per_v;
    real   sample_delay_ns, track_delay_ns, decision_ns, latch_delay_ns;
    real   offset_sigma_v, wake_ns;
    real   threshold [1:15];
    bit    loaded = 0;

    // overrides and offset draws
    real   threshold_override [1:15];
    bit    overridden [1:15];
    real   offset_unit [1:15];

    // names of the parameter file
    string names [0:NAME_COUNT-1];
    string plusarg_path;

    initial begin
        names[0] = "corner";
        names[1] = "hold_c0";
        names[2] = "hold_c1";
        names[3] = "hold_c2";
        names[4] = "hold_c3";
        names[5] = "tau_ns";
        names[6] = "tau_slope_ns_per_v";
        names[7] = "sample_delay_ns";
        names[8] = "track_delay_ns";
        names[9] = "decision_ns";
        names[10] = "latch_delay_ns";
        names[11] = "offset_sigma_v";
        names[12] = "wake_ns";
        for (int k = 1; k <= 15; k++)
            names[12 + k] = $sformatf("threshold_%0d", k);

        if ($value$plusargs("parameters=%s", plusarg_path))
            load_parameters(plusarg_path);
    end

    // parameter file

    task parse_real(input string text, output real value, output bit good);
        string rest;
        int count;
        count = $sscanf(text, "%f%s", value, rest);
        good = count == 1 && value == value && value < 1.0e30 && value > -1.0e30;
    endtask

    task load_parameters(input string path);
        int    file, count, index, position, line_number;
        string line, name, text, extra;
        real   value;
        bit    good;
        bit    seen [0:NAME_COUNT-1];
        string missing;

        for (int i = 0; i < NAME_COUNT; i++) seen[i] = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "glevo_adc_model: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;

            // drop the comment
            position = line.len();
            for (int i = line.len() - 1; i >= 0; i--)
                if (line[i] == "#") position = i;
            if (position == 0) line = "";
            else line = line.substr(0, position - 1);

            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0) continue;
            if (count != 2)
                $fatal(1, "glevo_adc_model: %s line %0d: expected 'name value', got '%s'", path, line_number, line);

            index = -1;
            for (int i = 0; i < NAME_COUNT; i++)
                if (name == names[i]) index = i;
            if (index < 0)
                $fatal(1, "glevo_adc_model: %s line %0d: unknown name '%s'", path, line_number, name);
            if (seen[index])
                $fatal(1, "glevo_adc_model: %s line %0d: '%s' given twice", path, line_number, name);
            seen[index] = 1;

            if (index == 0) begin
                corner = text;
                continue;
            end
            parse_real(text, value, good);
            if (!good)
                $fatal(1, "glevo_adc_model: %s line %0d: '%s' is not a number for %s", path, line_number, text, name);

            case (index)
                1: hold_c0 = value;
                2: hold_c1 = value;
                3: hold_c2 = value;
                4: hold_c3 = value;
                5: tau_ns = value;
                6: tau_slope_ns_per_v = value;
                7: sample_delay_ns = value;
                8: track_delay_ns = value;
                9: decision_ns = value;
                10: latch_delay_ns = value;
                11: offset_sigma_v = value;
                12: wake_ns = value;
                default: threshold[index - 12] = value;
            endcase
        end
        $fclose(file);

        missing = "";
        for (int i = 0; i < NAME_COUNT; i++)
            if (!seen[i]) missing = {missing, " ", names[i]};
        if (missing != "")
            $fatal(1, "glevo_adc_model: %s lacks%s", path, missing);

        // physical ranges
        if (tau_ns <= 0.0 || tau_at(0.9) <= 0.0 || tau_at(1.5) <= 0.0)
            $fatal(1, "glevo_adc_model: %s: the track time constant is not positive over 0.9 to 1.5 V", path);
        if (decision_ns <= 0.0)
            $fatal(1, "glevo_adc_model: %s: decision_ns must be above zero, so the encoder samples the previous decision", path);
        if (sample_delay_ns < 0.0 || track_delay_ns < 0.0 || latch_delay_ns < 0.0 || wake_ns < 0.0 || offset_sigma_v < 0.0)
            $fatal(1, "glevo_adc_model: %s: a delay, wake_ns or offset_sigma_v is negative", path);

        loaded = 1;
        $display("glevo_adc_model: parameters of corner %s from %s", corner, path);
    endtask

    task set_threshold(input int k, input real volts);
        if (k < 1 || k > 15)
            $fatal(1, "glevo_adc_model: set_threshold: no comparator %0d", k);
        threshold_override[k] = volts;
        overridden[k] = 1;
    endtask

    // offset draws
    // splitmix64 feeds Box-Muller. $dist_normal is avoided because neighbouring seeds give it
    // nearly equal first draws.
    longint unsigned random_state;

    function automatic longint unsigned next_random();
        longint unsigned z;
        random_state = random_state + 64'h9E3779B97F4A7C15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real next_uniform();
        return ((next_random() >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    task draw_offsets(input int seed);
        real radius, angle;
        random_state = seed;
        void'(next_random());
        for (int k = 1; k <= 15; k += 2) begin
            radius = $sqrt(-2.0 * $ln(next_uniform()));
            angle = 6.283185307179586 * next_uniform();
            offset_unit[k] = radius * $cos(angle);
            if (k < 15) offset_unit[k + 1] = radius * $sin(angle);
        end
    endtask

    function automatic real comparator_threshold(input int k);
        return (overridden[k] ? threshold_override[k] : threshold[k]) + offset_sigma_v * offset_unit[k];
    endfunction

    // track-and-hold

    function automatic real tau_at(input real volts);
        return tau_ns + tau_slope_ns_per_v * (volts - MID_SCALE);
    endfunction

    function automatic real transfer(input real vtrack);
        real x;
        x = vtrack - MID_SCALE;
        return MID_SCALE + hold_c0 + hold_c1 * x + hold_c2 * x * x + hold_c3 * x * x * x;
    endfunction

    real vtrack = MID_SCALE;
    real held = MID_SCALE;
    bit  tracking = 0;
    real state_time = 0.0;
    real state_vin = MID_SCALE;

    real change_time = -1.0e9;
    real change_value = MID_SCALE;
    int  change_count = 0;

    // events waiting for the next change of vin, in time order (1 sample, 2 track start)
    real pending_time [0:3];
    int  pending_kind [0:3];
    int  pending_count = 0;

    // Exact for an input that moves linearly from start_vin to end_vin over span ns.
    function automatic real tracked(input real start_track, input real start_vin, input real end_vin, input real span);
        real tau, slope;
        if (span <= 0.0) return start_track;
        tau = tau_at(0.5 * (start_vin + end_vin));
        if (tau <= 0.0)
            $fatal(1, "glevo_adc_model: track time constant %g ns at vin = %g V", tau, 0.5 * (start_vin + end_vin));
        slope = (end_vin - start_vin) / span;
        return end_vin - slope * tau + (start_track - start_vin + slope * tau) * $exp(-span / tau);
    endfunction

    task advance(input real stop_time, input real stop_vin);
        if (tracking)
            vtrack = tracked(vtrack, state_vin, stop_vin, stop_time - state_time);
        state_time = stop_time;
        state_vin = stop_vin;
    endtask

    task apply(input int kind);
        if (kind == 1) begin
            tracking = 0;
            held = transfer(vtrack);
        end else begin
            tracking = 1;
            vtrack = held;
        end
    endtask

    // Settle every waiting event with vin flat since its last change.
    task settle_flat();
        for (int i = 0; i < pending_count; i++) begin
            advance(pending_time[i], change_value);
            apply(pending_kind[i]);
        end
        pending_count = 0;
    endtask

    task track_event(input int kind);
        real now;
        now = $realtime;
        if (now - change_time >= LINEAR_SPAN_NS) begin
            settle_flat();
            advance(now, change_value);
            apply(kind);
        end else begin
            if (pending_count == 4)
                $fatal(1, "glevo_adc_model: more than four clock events within %g ns", LINEAR_SPAN_NS);
            pending_time[pending_count] = now;
            pending_kind[pending_count] = kind;
            pending_count++;
            flush_later(change_count, change_time + LINEAR_SPAN_NS - now);
        end
    endtask

    // A stamped nonblocking write wakes the flush, so every request is an event of its own.
    logic [32:0] flush_stamp = '0;
    bit          flush_toggle = 0;

    task flush_later(input int count, input real wait_ns);
        flush_toggle = ~flush_toggle;
        flush_stamp <= #(wait_ns) {flush_toggle, 32'(count)};
    endtask

    always @(flush_stamp)
        if (flush_stamp[31:0] == 32'(change_count)) settle_flat();

    always @(vin) begin : follow_input
        real now, gap, value;
        now = $realtime;
        gap = now - change_time;

        if (gap < LINEAR_SPAN_NS) begin
            for (int i = 0; i < pending_count; i++) begin
                value = gap > 0.0 ? change_value + (vin - change_value) * (pending_time[i] - change_time) / gap : vin;
                advance(pending_time[i], value);
                apply(pending_kind[i]);
            end
            pending_count = 0;
            advance(now, vin);
        end else begin
            settle_flat();
            advance(now, change_value);
            state_vin = vin;
        end

        change_time = now;
        change_value = vin;
        change_count++;
    end

    // clocks
    // The clock buffer gates clk at its first stage and holds the inner clock high in power-down,
    // so en falling with clk low is a rising inner edge (a hold) and en rising with clk low starts
    // track. latch is forced low in power-down and rises when en rises after its window has ended.
    logic clock_inner;
    logic window = 1'b1;
    logic latch;

    assign clock_inner = clk | ~en;
    assign latch = en & window;

    // sampling edge of the conversion under way, and the clk period
    real conversion_edge = 0.0;
    real last_clock_edge = -1.0;
    real clock_period_ns = 0.0;

    always @(posedge clk) begin
        if (last_clock_edge >= 0.0)
            clock_period_ns = $realtime - last_clock_edge;
        last_clock_edge = $realtime;
    end

    always @(posedge clock_inner) begin
        if (en === 1'b1 && !loaded)
            $fatal(1, "glevo_adc_model: clk runs with en high but no parameter file was loaded");
        conversion_edge = $realtime;
        if (loaded) begin
            window = 1'b0;
            fork
                begin
                    #(sample_delay_ns);
                    track_event(1);
                end
                begin
                    #(latch_delay_ns);
                    window = 1'b1;
                end
            join_none
        end
    end

    always @(negedge clock_inner)
        if (loaded)
            fork
                begin
                    #(track_delay_ns);
                    track_event(2);
                end
            join_none

    // decisions
    // wake_ns runs from en to the clk edge that reads the first valid code, as the wake row
    // measures it, so a conversion counts when its code is read, two clk edges after its own.
    // en already high at time 0 stands for an operating point with en high, which is awake.
    real awake_time = 0.0;

    always @(posedge en)
        if ($realtime > 0.0) awake_time = $realtime + wake_ns;

    always @(negedge en) t = '0;

    initial t = '0;

    // Each decision travels with a toggle bit, so it lands even when it equals the one before, and
    // a decision still under way when the next latch edge comes keeps its own value.
    logic [17:1] landing = '0;
    bit          landing_toggle = 0;

    // A latch edge ahead of the parameter file can only come from en rising at time 0, and the
    // clock check above stops a run that goes on without the file.
    always @(posedge latch) begin : decide
        logic [15:1] decisions;
        bit          awake;
        if (!loaded) disable decide;
        settle_flat();
        for (int k = 1; k <= 15; k++)
            decisions[k] = held > comparator_threshold(k);
        awake = conversion_edge + 2.0 * clock_period_ns >= awake_time;
        landing_toggle = ~landing_toggle;
        landing <= #(decision_ns) {landing_toggle, awake, decisions};
    end

    always @(landing)
        t = (en === 1'b1 && landing[16]) ? landing[15:1] : '0;

    // encoder
    // The encoder's en is pulsed low at time 0 and then follows en, so its flops start cleared
    // whether en starts low or high. In the circuit they start wherever the operating point leaves
    // them, and the records read no code before their flushing conversions. An unknown en counts
    // as low.
    logic encoder_enable;

    initial begin
        encoder_enable = 1'b1;
        #0 encoder_enable = 1'b0;
        #0 encoder_enable = en === 1'b1;
    end

    always @(en) encoder_enable = en === 1'b1;

    glevo_encoder encoder (
        .clk(latch),
        .en (encoder_enable),
        .t  (t),
        .d  (d)
    );

endmodule
