// Pump code from the gain at lock

`timescale 1ns / 1ps

module trim_search (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               flush,
    input  logic               start,
    input  logic signed [25:0] gain,
    input  logic [3:0]         p,
    output logic               done,
    output logic [3:0]         code
);

    // 2 x 64 x 49.8 uA x 886 MHz/V, the aim against which mode_math's trim line is fitted
    // (doc/logic.md, trim rule)
    localparam int TARGET = 5647718;

    typedef enum logic [1:0] {
        IDLE,
        SCALE,
        SETUP,
        SEARCH
    } phase_t;

    phase_t      phase;
    logic [1:0]  step;
    logic [3:0]  steps_below;
    logic [3:0]  trial;
    logic [24:0] magnitude;
    logic [29:0] partial_low;
    logic [29:0] partial_high;
    logic [29:0] scaled;
    logic [27:0] limit_table;
    logic [27:0] limit;
    logic [27:0] remaining;
    logic [33:0] increment;
    logic        fits;

    // Look up TARGET x N for N = 16 + p, so that no multiplier sits on the path
    always_comb begin
        limit_table = '0;
        for (int i = 0; i < 16; i++) begin
            if (p == 4'(i)) limit_table = 28'(TARGET * (16 + i));
        end
    end

    // Count a gain at or below zero as the lowest gain, which gives code 15
    assign magnitude = gain > 0 ? gain[24:0] : '0;

    // Try the next bit of the count of thresholds below the target
    assign trial = steps_below | (4'd1 << step);
    assign fits = trial <= 4'd14 && increment[33:28] == '0 && increment[27:0] <= remaining;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            step <= '0;
            steps_below <= '0;
            partial_low <= '0;
            partial_high <= '0;
            scaled <= '0;
            limit <= '0;
            remaining <= '0;
            increment <= '0;
            done <= 1'b0;
            code <= 4'd8;
        end else begin
            done <= 1'b0;
            limit <= limit_table;
            if (flush) begin
                phase <= IDLE;
            end else if (start) begin
                // Split 150 x gain into two sums of shifts
                phase <= SCALE;
                partial_low <= (30'(magnitude) << 1) + (30'(magnitude) << 2);
                partial_high <= (30'(magnitude) << 4) + (30'(magnitude) << 7);
            end else begin
                case (phase)
                    SCALE: begin
                        scaled <= partial_low + partial_high;
                        phase <= SETUP;
                    end

                    // Start from the margin left above 1 x scaled
                    SETUP: begin
                        step <= 2'd3;
                        steps_below <= '0;
                        increment <= {scaled, 4'd0};
                        if (scaled > {2'd0, limit}) begin
                            code <= 4'd1;
                            done <= 1'b1;
                            phase <= IDLE;
                        end else begin
                            remaining <= limit - scaled[27:0];
                            phase <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        if (fits) begin
                            steps_below <= trial;
                            remaining <= remaining - increment[27:0];
                        end
                        increment <= increment >> 1;
                        if (step == 2'd0) begin
                            done <= 1'b1;
                            code <= (fits ? trial : steps_below) + 4'd1;
                            phase <= IDLE;
                        end else begin
                            step <= step - 2'd1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
