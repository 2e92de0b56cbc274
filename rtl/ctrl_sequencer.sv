// Start-up and lock sequencer

`timescale 1ns / 1ps

module ctrl_sequencer (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [3:0]      p,
    input  logic            restart,
    input  logic            clear_flags,
    input  logic            phase_ok,
    input  logic            in_lo,
    input  logic            in_hi,
    input  logic [2:0][7:0] f0,
    input  logic [2:0][7:0] gain0,
    input  logic [2:0][7:0] slope,
    input  logic [7:0]      span_up,
    input  logic [7:0]      span_down,
    input  logic [7:0]      reserve,
    output logic            open_a,
    output logic            open_b,
    input  logic            done_a,
    input  logic [9:0]      count_a,
    input  logic            done_b,
    input  logic [9:0]      count_b,
    output logic            slip_clear,
    input  logic            slip,
    output logic            bias_en,
    output logic            vco_en,
    output logic            ring_a,
    output logic            ring_b,
    output logic [3:0]      cp_code,
    output logic            cp_hold,
    output logic            preset,
    output logic            locked,
    output logic            lol,
    output logic            no_mode,
    output logic            window_out,
    output logic [1:0]      mode,
    output logic [1:0]      tried_count,
    output logic [7:0]      count_status
);

    localparam int BIAS_CYCLES = 15;
    localparam int PRESET_CYCLES = 16;
    localparam int HALF_CYCLES = 64;
    localparam int FULL_CYCLES = 128;
    localparam int LOCK_CYCLES = 64;
    localparam int CLOSE_TIMEOUT = 300;
    localparam int ARM_CYCLES = 8;

    typedef enum logic [3:0] {
        PLAN,
        PRESET,
        FIRST,
        SECOND,
        JUDGE,
        TRIM,
        CLOSED,
        LOCKED,
        PARKED
    } state_t;

    typedef enum logic [1:0] {
        TO_FIRST,
        TO_SECOND,
        TO_CLOSE
    } after_preset_t;

    state_t             state;
    after_preset_t      after_preset;
    after_preset_t      backup_next;
    logic [8:0]         cycles;
    logic               bias_done;
    logic [1:0]         plan_issued;
    logic [1:0]         plan_collected;
    logic [2:0]         plan_reach;
    logic [2:0]         plan_reserve;
    logic [2:0]         tried;
    logic [2:0]         spent;
    logic [2:0]         closures;
    logic               backup_valid;
    logic [1:0]         backup_mode;
    logic               backup_locked;
    logic [3:0]         backup_code;
    logic               accept_lock;
    logic               midpoint_pending;
    logic               midpoint_up;
    logic               judge_second;
    logic [6:0]         phase_run;
    logic               armed;
    logic               slip_valid;
    logic [9:0]         count_last;

    logic               math_start;
    logic [1:0]         math_mode;
    logic signed [16:0] math_delta;
    logic               math_valid;
    logic               math_gain_valid;
    logic signed [25:0] math_gain;
    logic               math_reach;
    logic               math_reach_reserve;
    logic               trim_start;
    logic signed [25:0] trim_gain;
    logic               trim_done;
    logic               trim_ready;
    logic [3:0]         trim_code;

    logic [4:0]              n;
    logic [2:0][16:0]        table_delta;
    logic [2:0][16:0]        table_distance;
    logic                    candidate_found;
    logic [1:0]              candidate_mode;
    logic                    neighbour_found;
    logic [1:0]              neighbour_mode;
    logic                    reserve_found;
    logic [1:0]              reserve_mode;

    assign n = {1'b1, p};

    // Offset each mode from the target by the table
    always_comb begin
        for (int m = 0; m < 3; m++) begin
            table_delta[m] = $signed({4'd0, n, 8'd0}) - 17'sd6144 - $signed({5'd0, f0[m], 4'd0});
            table_distance[m] = $signed(table_delta[m]) < 0 ? -table_delta[m] : table_delta[m];
        end
    end

    // Pick the next untried mode of the plan
    always_comb begin
        candidate_found = 1'b0;
        candidate_mode = 2'd0;
        for (int m = 0; m < 3; m++) begin
            if (plan_reach[m] && !tried[m]) begin
                if (!candidate_found
                    || {!plan_reserve[m], table_distance[m]}
                       < {!plan_reserve[candidate_mode], table_distance[candidate_mode]}) begin
                    candidate_found = 1'b1;
                    candidate_mode = 2'(m);
                end
            end
        end
    end

    // Step toward the target after a failed midpoint
    always_comb begin
        if (midpoint_up) begin
            neighbour_found = mode != 2'd2;
            neighbour_mode = mode + 2'd1;
        end else begin
            neighbour_found = mode != 2'd0;
            neighbour_mode = mode - 2'd1;
        end
    end

    // Find the mode on the reserve side of vctrl, unless it has been closed or its own count ruled it out
    always_comb begin
        reserve_mode = in_lo ? mode + 2'd1 : mode - 2'd1;
        reserve_found = (in_lo ? mode != 2'd2 && !in_hi : mode != 2'd0 && in_hi) && !spent[reserve_mode];
    end

    // Close a backup that has locked at once with its code, and count one that has not
    always_comb begin
        if (backup_locked) backup_next = TO_CLOSE;
        else backup_next = TO_SECOND;
    end

    mode_math math (
        .clk(clk),
        .rst_n(rst_n),
        .flush(restart),
        .start(math_start),
        .mode(math_mode),
        .delta(math_delta),
        .gain0(gain0),
        .slope(slope),
        .span_up(span_up),
        .span_down(span_down),
        .reserve(reserve),
        .gain_valid(math_gain_valid),
        .gain(math_gain),
        .valid(math_valid),
        .reach(math_reach),
        .reach_reserve(math_reach_reserve)
    );

    trim_search trim (
        .clk(clk),
        .rst_n(rst_n),
        .flush(restart),
        .start(trim_start),
        .gain(trim_gain),
        .p(p),
        .done(trim_done),
        .code(trim_code)
    );

    function automatic logic signed [16:0] count_delta(input logic [4:0] modulus, input logic [10:0] count);
        logic signed [16:0] offset;
        offset = 17'sd256 - $signed({6'd0, count});
        return $signed({12'd0, modulus}) * offset;
    endfunction

    // The midpoint reading is taken while preset is still raising vctrl, because vz follows
    // through R1 C1 (about 300 ns) and the count opens 160 ns into the preset. From a cold start
    // it reads up to half a count low, so a reading above the target is judged one count higher.
    function automatic logic signed [16:0] midpoint_delta(input logic [4:0] modulus, input logic [9:0] half);
        logic signed [16:0] offset;
        offset = (half > 10'd128 ? 17'sd254 : 17'sd256) - $signed({6'd0, half, 1'b0});
        return $signed({12'd0, modulus}) * offset;
    endfunction

    // Run the sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= PLAN;
            after_preset <= TO_FIRST;
            cycles <= '0;
            bias_done <= 1'b0;
            plan_issued <= '0;
            plan_collected <= '0;
            plan_reach <= '0;
            plan_reserve <= '0;
            tried <= '0;
            spent <= '0;
            closures <= '0;
            backup_valid <= 1'b0;
            backup_mode <= '0;
            backup_locked <= 1'b0;
            backup_code <= '0;
            accept_lock <= 1'b0;
            midpoint_pending <= 1'b0;
            midpoint_up <= 1'b0;
            judge_second <= 1'b0;
            phase_run <= '0;
            armed <= 1'b0;
            slip_valid <= 1'b0;
            count_last <= '0;
            mode <= '0;
            cp_code <= 4'd8;
            locked <= 1'b0;
            lol <= 1'b0;
            window_out <= 1'b0;
            open_a <= 1'b0;
            open_b <= 1'b0;
            slip_clear <= 1'b0;
            math_start <= 1'b0;
            math_mode <= '0;
            math_delta <= '0;
            trim_start <= 1'b0;
            trim_gain <= '0;
            trim_ready <= 1'b0;
        end else begin
            math_start <= 1'b0;
            trim_start <= 1'b0;
            slip_clear <= 1'b0;
            slip_valid <= armed && !slip_clear && (state == CLOSED || state == LOCKED);
            if (trim_done) trim_ready <= 1'b1;

            if (clear_flags) begin
                lol <= 1'b0;
                window_out <= 1'b0;
            end

            if (restart) begin
                state <= PLAN;
                cycles <= bias_done ? '0 : cycles;
                plan_issued <= '0;
                plan_collected <= '0;
                tried <= '0;
                spent <= '0;
                closures <= '0;
                backup_valid <= 1'b0;
                accept_lock <= 1'b0;
                midpoint_pending <= 1'b0;
                locked <= 1'b0;
                open_a <= 1'b0;
                open_b <= 1'b0;
            end else begin
                case (state)

                    // Wait for the bias and judge the table
                    PLAN: begin
                        if (!bias_done) begin
                            cycles <= cycles + 9'd1;
                            if (cycles == 9'(BIAS_CYCLES - 1)) bias_done <= 1'b1;
                        end
                        if (plan_issued != 2'd3) begin
                            math_start <= 1'b1;
                            math_mode <= plan_issued;
                            math_delta <= table_delta[plan_issued];
                            plan_issued <= plan_issued + 2'd1;
                        end
                        if (math_valid) begin
                            plan_reach[plan_collected] <= math_reach;
                            plan_reserve[plan_collected] <= math_reach_reserve;
                            plan_collected <= plan_collected + 2'd1;
                        end
                        if (plan_collected == 2'd3 && bias_done) begin
                            cycles <= '0;
                            if (candidate_found) begin
                                mode <= candidate_mode;
                                tried[candidate_mode] <= 1'b1;
                                after_preset <= TO_FIRST;
                                state <= PRESET;
                            end else begin
                                state <= PARKED;
                            end
                        end
                    end

                    // Hold vctrl at vmid
                    PRESET: begin
                        cycles <= cycles + 9'd1;
                        if (cycles == 9'(PRESET_CYCLES - 1)) begin
                            cycles <= '0;
                            case (after_preset)
                                TO_FIRST: begin
                                    open_a <= 1'b1;
                                    open_b <= 1'b1;
                                    state <= FIRST;
                                end
                                TO_SECOND: begin
                                    open_a <= 1'b1;
                                    state <= SECOND;
                                end
                                default: begin
                                    closures <= closures + 3'd1;
                                    phase_run <= '0;
                                    armed <= 1'b0;
                                    state <= CLOSED;
                                end
                            endcase
                        end
                    end

                    // Count the predicted mode, judged at the midpoint
                    FIRST: begin
                        cycles <= cycles + 9'd1;
                        if (cycles == 9'(HALF_CYCLES - 1)) open_a <= 1'b0;
                        if (cycles == 9'(FULL_CYCLES - 1)) open_b <= 1'b0;
                        if (done_a) begin
                            math_start <= 1'b1;
                            math_mode <= mode;
                            math_delta <= midpoint_delta(n, count_a);
                            midpoint_up <= count_a <= 10'd128;
                            midpoint_pending <= 1'b1;
                        end
                        if (math_valid && midpoint_pending) begin
                            midpoint_pending <= 1'b0;
                            if (!math_reach_reserve) begin
                                // A mode left here stays the backup when its reading reaches the
                                // target in the window, and is ruled out when it does not
                                if (neighbour_found) begin
                                    spent[mode] <= !math_reach;
                                    backup_valid <= math_reach;
                                    backup_mode <= mode;
                                    backup_locked <= 1'b0;
                                    mode <= neighbour_mode;
                                    tried[neighbour_mode] <= 1'b1;
                                    open_b <= 1'b0;
                                    open_a <= 1'b1;
                                    cycles <= '0;
                                    state <= SECOND;
                                end else if (!math_reach) begin
                                    open_b <= 1'b0;
                                    state <= PARKED;
                                end
                            end
                        end
                        if (done_b) begin
                            count_last <= count_b;
                            math_start <= 1'b1;
                            math_mode <= mode;
                            math_delta <= count_delta(n, {1'b0, count_b});
                            judge_second <= 1'b0;
                            state <= JUDGE;
                        end
                    end

                    // Count a second mode
                    SECOND: begin
                        cycles <= cycles + 9'd1;
                        if (cycles == 9'(FULL_CYCLES - 1)) open_a <= 1'b0;
                        if (done_a) begin
                            count_last <= count_a;
                            math_start <= 1'b1;
                            math_mode <= mode;
                            math_delta <= count_delta(n, {1'b0, count_a});
                            judge_second <= 1'b1;
                            state <= JUDGE;
                        end
                    end

                    // Start the trim from the early gain and check the reach of a second mode
                    JUDGE: begin
                        if (math_gain_valid) begin
                            trim_start <= 1'b1;
                            trim_gain <= math_gain;
                            trim_ready <= 1'b0;
                        end
                        if (math_valid) begin
                            if (judge_second && !math_reach) begin
                                spent[mode] <= 1'b1;
                                if (backup_valid) begin
                                    mode <= backup_mode;
                                    backup_valid <= 1'b0;
                                    if (backup_locked) cp_code <= backup_code;
                                    accept_lock <= backup_locked;
                                    after_preset <= backup_next;
                                    cycles <= '0;
                                    state <= PRESET;
                                end else begin
                                    state <= PARKED;
                                end
                            end else begin
                                state <= TRIM;
                            end
                        end
                    end

                    // Set the pump code and close the loop
                    TRIM: begin
                        if (trim_done || trim_ready) begin
                            cp_code <= trim_code;
                            spent[mode] <= 1'b1;
                            closures <= closures + 3'd1;
                            cycles <= '0;
                            phase_run <= '0;
                            armed <= 1'b0;
                            state <= CLOSED;
                        end
                    end

                    // Wait for the lock condition
                    CLOSED: begin
                        cycles <= cycles + 9'd1;
                        phase_run <= !phase_ok ? '0 : phase_run == 7'(LOCK_CYCLES) ? phase_run : phase_run + 7'd1;

                        // Take the baseline once the phase has settled, so that pull-in slips do not count
                        if (!armed && phase_run == 7'(ARM_CYCLES)) begin
                            armed <= 1'b1;
                            slip_clear <= 1'b1;
                        end

                        if ((slip && slip_valid) || cycles == 9'(CLOSE_TIMEOUT - 1)) begin
                            if (slip && slip_valid) lol <= 1'b1;
                            cycles <= '0;
                            accept_lock <= 1'b0;
                            if (backup_valid) begin
                                mode <= backup_mode;
                                backup_valid <= 1'b0;
                                if (backup_locked) cp_code <= backup_code;
                                accept_lock <= backup_locked;
                                after_preset <= backup_next;
                                state <= PRESET;
                            end else if (closures < 3'd2 && candidate_found) begin
                                mode <= candidate_mode;
                                tried[candidate_mode] <= 1'b1;
                                after_preset <= TO_SECOND;
                                state <= PRESET;
                            end else begin
                                state <= PARKED;
                            end
                        end else if (phase_run == 7'(LOCK_CYCLES)) begin
                            if ((in_lo && in_hi) || accept_lock || !reserve_found) begin
                                // A lock outside vwin stands when no mode on its reserve side is left
                                locked <= 1'b1;
                                state <= LOCKED;
                            end else begin
                                // Keep this lock as the backup while the reserve side is counted and closed
                                backup_valid <= 1'b1;
                                backup_mode <= mode;
                                backup_locked <= 1'b1;
                                backup_code <= cp_code;
                                mode <= reserve_mode;
                                tried[reserve_mode] <= 1'b1;
                                cycles <= '0;
                                after_preset <= TO_SECOND;
                                state <= PRESET;
                            end
                        end
                    end

                    // Watch for a slip
                    LOCKED: begin
                        if (!(in_lo && in_hi)) window_out <= 1'b1;
                        if (slip && slip_valid) begin
                            lol <= 1'b1;
                            locked <= 1'b0;
                            cycles <= '0;
                            plan_issued <= '0;
                            plan_collected <= '0;
                            tried <= '0;
                            spent <= '0;
                            closures <= '0;
                            backup_valid <= 1'b0;
                            accept_lock <= 1'b0;
                            state <= PLAN;
                        end
                    end

                    // Park without a mode
                    default: ;

                endcase
            end
        end
    end

    // Drive the analog controls from flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            vco_en <= 1'b0;
            ring_a <= 1'b0;
            ring_b <= 1'b0;
            cp_hold <= 1'b1;
            preset <= 1'b0;
            no_mode <= 1'b0;
        end else begin
            bias_en <= 1'b1;
            vco_en <= bias_done;
            ring_a <= mode != 2'd0;
            ring_b <= mode == 2'd2;
            cp_hold <= !(state == CLOSED || state == LOCKED);
            preset <= bias_done && !(state == CLOSED || state == LOCKED);
            no_mode <= state == PARKED;
        end
    end

    // Report the status
    always_comb begin
        tried_count = 2'($countones(tried));
        if (count_last < 10'd128) count_status = 8'd0;
        else if (count_last > 10'd383) count_status = 8'd255;
        else count_status = 8'(count_last - 10'd128);
    end

endmodule
