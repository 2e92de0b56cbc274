// Trim and mode arithmetic check
`timescale 1ns / 1ps

module trim_check_tb;

    localparam int SOURCE_TABLE = 0;
    localparam int SOURCE_FULL = 1;
    localparam int SOURCE_HALF = 2;
    localparam int SOURCE_GAIN = 3;
    localparam int WAIT_CYCLES = 40;

    logic clk;
    logic rst_n;

    logic [3:0]         p;
    logic [2:0][7:0]    f0;
    logic [2:0][7:0]    gain0;
    logic [2:0][7:0]    slope;
    logic [7:0]         span_up;
    logic [7:0]         span_down;
    logic [7:0]         reserve;
    logic               math_start;
    logic [1:0]         math_mode;
    logic signed [16:0] math_delta;
    logic               gain_valid;
    logic signed [25:0] gain;
    logic               valid;
    logic               reach;
    logic               reach_reserve;
    logic               trim_start;
    logic signed [25:0] trim_gain;
    logic               trim_done;
    logic [3:0]         code;

    // Hold the sequencer in reset, for its offset arithmetic only
    ctrl_sequencer sequencer (
        .clk(clk), .rst_n(1'b0), .p(p), .restart(1'b0), .clear_flags(1'b0), .phase_ok(1'b0),
        .in_lo(1'b0), .in_hi(1'b0), .f0(f0), .gain0(gain0), .slope(slope), .span_up(span_up),
        .span_down(span_down), .reserve(reserve), .open_a(), .open_b(), .done_a(1'b0), .count_a(10'd0),
        .done_b(1'b0), .count_b(10'd0), .slip_clear(), .slip(1'b0), .bias_en(), .vco_en(), .ring_a(),
        .ring_b(), .cp_code(), .cp_hold(), .preset(), .locked(), .lol(), .no_mode(), .window_out(),
        .mode(), .tried_count(), .count_status()
    );

    mode_math math (
        .clk(clk), .rst_n(rst_n), .flush(1'b0), .start(math_start), .mode(math_mode), .delta(math_delta),
        .gain0(gain0), .slope(slope), .span_up(span_up), .span_down(span_down), .reserve(reserve),
        .gain_valid(gain_valid), .gain(gain), .valid(valid), .reach(reach), .reach_reserve(reach_reserve)
    );

    trim_search trim (
        .clk(clk), .rst_n(rst_n), .flush(1'b0), .start(trim_start), .gain(trim_gain), .p(p),
        .done(trim_done), .code(code)
    );

    initial clk = 1'b0;
    always #5 clk = ~clk;

    int cases;
    int mismatches;

    task automatic compare(int line, string field, longint rtl_value, longint expected);
        if (rtl_value != expected) begin
            mismatches++;
            $display("mismatch line %0d %s rtl %0d expected %0d", line, field, rtl_value, expected);
        end
    endtask

    // Search the pump code from a gain
    task automatic run_trim(int line, logic signed [25:0] value, int expect_code);
        int waited;

        @(negedge clk);
        trim_gain = value;
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        waited = 0;
        while (!trim_done && waited < WAIT_CYCLES) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (!trim_done) $fatal(1, "line %0d: trim_search gave no code", line);
        compare(line, "code", code, expect_code);
    endtask

    // Run one vector through the sequencer's offsets, mode_math and trim_search, or a gain
    // through trim_search alone
    task automatic run_case(int line, int mode, int source, int count, int delta, int expect_gain,
                            int expect_reach, int expect_reserve, int expect_code);
        logic signed [16:0] rtl_delta;
        logic signed [25:0] rtl_gain;
        bit                 seen_gain;
        int                 waited;

        #1;
        if (source == SOURCE_GAIN) begin
            run_trim(line, 26'(expect_gain), expect_code);
            cases++;
            return;
        end
        case (source)
            SOURCE_TABLE: rtl_delta = sequencer.table_delta[mode];
            SOURCE_FULL:  rtl_delta = sequencer.count_delta(sequencer.n, {1'b0, 10'(count)});
            default:      rtl_delta = sequencer.count_delta(sequencer.n, {10'(count), 1'b0});
        endcase
        compare(line, "delta", rtl_delta, delta);

        // Start the mode arithmetic
        @(negedge clk);
        math_mode = 2'(mode);
        math_delta = rtl_delta;
        math_start = 1'b1;
        @(negedge clk);
        math_start = 1'b0;
        seen_gain = 1'b0;
        waited = 0;
        while (!valid && waited < WAIT_CYCLES) begin
            @(posedge clk);
            #1;
            if (gain_valid) begin
                rtl_gain = gain;
                seen_gain = 1'b1;
            end
            waited++;
        end
        if (!valid || !seen_gain) $fatal(1, "line %0d: mode_math gave no result", line);
        compare(line, "gain", rtl_gain, expect_gain);
        compare(line, "reach", reach, expect_reach);
        compare(line, "reach_reserve", reach_reserve, expect_reserve);

        // Search the pump code from the gain
        if (expect_code >= 0) run_trim(line, rtl_gain, expect_code);
        cases++;
    endtask

    initial begin
        string path;
        int    file;
        int    fields;
        int    line;
        int    value [21];

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "trim_check_tb: give +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "trim_check_tb: cannot open %s", path);

        // Reset the arithmetic
        rst_n = 1'b0;
        math_start = 1'b0;
        math_mode = '0;
        math_delta = '0;
        trim_start = 1'b0;
        trim_gain = '0;
        p = 4'd14;
        f0 = '0;
        gain0 = '0;
        slope = '0;
        span_up = '0;
        span_down = '0;
        reserve = '0;
        cases = 0;
        mismatches = 0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Read p, f0[3], gain0[3], slope[3], span_up, span_down, reserve, mode, source, count,
        // then the expected delta, gain, reach, reach with reserve and code (-1 when unchecked).
        // A gain line (source 3) gives the gain that trim_search is fed and the code alone.
        line = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                             value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                             value[7], value[8], value[9], value[10], value[11], value[12], value[13],
                             value[14], value[15], value[16], value[17], value[18], value[19], value[20]);
            line++;
            if (fields != 21)
                $fatal(1, "trim_check_tb: line %0d of %s has %0d of 21 numbers", line, path, fields);
            if (value[0] < 0 || value[0] > 15 || value[13] < 0 || value[13] > 2 || value[14] < 0
                || value[14] > 3 || value[15] < 0 || value[15] > 1023)
                $fatal(1, "trim_check_tb: line %0d of %s is out of range", line, path);
            p = 4'(value[0]);
            for (int m = 0; m < 3; m++) begin
                f0[m] = 8'(value[1 + m]);
                gain0[m] = 8'(value[4 + m]);
                slope[m] = 8'(value[7 + m]);
            end
            span_up = 8'(value[10]);
            span_down = 8'(value[11]);
            reserve = 8'(value[12]);
            run_case(line, value[13], value[14], value[15], value[16], value[17], value[18], value[19],
                     value[20]);
            if (cases % 100 == 0) $display("trim_check: %0d cases, %0d mismatches", cases, mismatches);
        end
        $fclose(file);
        $display("trim_check cases %0d mismatches %0d", cases, mismatches);
        $display("done");
        $finish;
    end

endmodule
