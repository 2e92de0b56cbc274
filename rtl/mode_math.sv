// Mode gain and reach

`timescale 1ns / 1ps

module mode_math (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               flush,
    input  logic               start,
    input  logic [1:0]         mode,
    input  logic signed [16:0] delta,
    input  logic [2:0][7:0]    gain0,
    input  logic [2:0][7:0]    slope,
    input  logic [7:0]         span_up,
    input  logic [7:0]         span_down,
    input  logic [7:0]         reserve,
    output logic               gain_valid,
    output logic signed [25:0] gain,
    output logic               valid,
    output logic               reach,
    output logic               reach_reserve
);

    localparam int STAGES = 7;

    // Gain the trim assumes at lock, 512 x gain0 + slope x delta in 1/64 MHz/V, with a line of its own
    // below vmid's frequency (DOWN), from it up to the knee (UP) and from the knee on (FAR). Fitted for
    // bandwidth over every corner's closable modes, not to the typical gain line of the registers
    // (doc/logic.md, trim rule). Slopes must stay within +-400 so that the gain fits its width. Mode 0
    // never locks below vmid's frequency and mode 2 never above it, so those sides keep the other
    // side's gain0. Mode 1's gain falls fastest toward the top of its curve, where it locks on hot
    // silicon, so it alone has a far line; the others' knee is never reached.
    localparam logic [7:0] TRIM_GAIN0_UP_MODE0 = 8'd175;
    localparam logic [7:0] TRIM_GAIN0_UP_MODE1 = 8'd141;
    localparam logic [7:0] TRIM_GAIN0_UP_MODE2 = 8'd114;
    localparam logic [7:0] TRIM_GAIN0_DOWN_MODE0 = 8'd175;
    localparam logic [7:0] TRIM_GAIN0_DOWN_MODE1 = 8'd98;
    localparam logic [7:0] TRIM_GAIN0_DOWN_MODE2 = 8'd114;
    localparam logic [7:0] TRIM_GAIN0_FAR_MODE0 = 8'd175;
    localparam logic [7:0] TRIM_GAIN0_FAR_MODE1 = 8'd132;
    localparam logic [7:0] TRIM_GAIN0_FAR_MODE2 = 8'd114;
    localparam logic signed [9:0] TRIM_UP_MODE0 = -10'sd188;
    localparam logic signed [9:0] TRIM_UP_MODE1 = -10'sd92;
    localparam logic signed [9:0] TRIM_UP_MODE2 = 10'sd0;
    localparam logic signed [9:0] TRIM_DOWN_MODE0 = 10'sd0;
    localparam logic signed [9:0] TRIM_DOWN_MODE1 = 10'sd24;
    localparam logic signed [9:0] TRIM_DOWN_MODE2 = -10'sd4;
    localparam logic signed [9:0] TRIM_FAR_MODE0 = -10'sd188;
    localparam logic signed [9:0] TRIM_FAR_MODE1 = -10'sd124;
    localparam logic signed [9:0] TRIM_FAR_MODE2 = 10'sd0;
    // delta from which the far line holds; 65535 is beyond any delta (30 x 256)
    localparam logic [15:0] TRIM_KNEE_MODE0 = 16'd65535;
    localparam logic [15:0] TRIM_KNEE_MODE1 = 16'd160;
    localparam logic [15:0] TRIM_KNEE_MODE2 = 16'd65535;

    logic [STAGES-1:0] stage_valid;
    logic [7:0]        slope_mode;
    logic [7:0]        span_side;
    logic [8:0]        span_margin;
    logic [7:0]        trim_gain0_mode;
    logic signed [9:0] trim_slope_mode;

    // Stage 1: magnitudes, signs and spans
    logic [7:0]  gain0_1;
    logic [7:0]  trim_gain0_1;
    logic [8:0]  trim_slope_1;
    logic        trim_negative_1;
    logic [7:0]  slope_1;
    logic [15:0] delta_1;
    logic        negative_1;
    logic [7:0]  span_1;
    logic [7:0]  span_reserve_1;

    // Stage 2: partial products
    logic [7:0]  gain0_2;
    logic [7:0]  trim_gain0_2;
    logic [19:0] trim_low_2;
    logic [20:0] trim_high_2;
    logic        trim_negative_2;
    logic [19:0] product_low_2;
    logic [19:0] product_high_2;
    logic [17:0] delta_x3_2;
    logic [18:0] delta_x5_2;
    logic        negative_2;
    logic [7:0]  span_2;
    logic [7:0]  span_reserve_2;

    // Stage 3: slope terms and most of 50000 x |delta|
    logic [7:0]  gain0_3;
    logic [7:0]  trim_gain0_3;
    logic [24:0] trim_product_3;
    logic        trim_negative_3;
    logic [23:0] product_3;
    logic [31:0] needed_part_3;
    logic [22:0] needed_rest_3;
    logic        negative_3;
    logic [7:0]  span_3;
    logic [7:0]  span_reserve_3;

    // Stage 4: gains at lock and across the swing
    logic signed [25:0] gain_4;
    logic signed [25:0] sum_4;
    logic [31:0] needed_4;
    logic [7:0]  span_4;
    logic [7:0]  span_reserve_4;

    // Stages 5 to 7: mean gain times each span, two bits of span at a time
    logic [31:0] needed_5;
    logic        positive_5;
    logic [3:0][26:0] quarter_5;
    logic [3:0][26:0] quarter_reserve_5;
    logic [31:0] needed_6;
    logic        positive_6;
    logic [1:0][28:0] half_6;
    logic [1:0][28:0] half_reserve_6;
    logic [31:0] needed_7;
    logic        positive_7;
    logic [32:0] allowed_7;
    logic [32:0] allowed_reserve_7;
    logic [24:0] sum_magnitude;

    assign slope_mode = slope[mode];
    assign span_side = delta < 0 ? span_down : span_up;
    assign span_margin = {1'b0, span_side} - {1'b0, reserve};
    assign sum_magnitude = sum_4 > 0 ? sum_4[24:0] : '0;

    // Select the trim line of the mode and of delta's place: below vmid, up to the knee, or beyond it
    always_comb begin
        case (mode)
            2'd0: begin
                trim_gain0_mode = delta < 0 ? TRIM_GAIN0_DOWN_MODE0
                                : delta[15:0] >= TRIM_KNEE_MODE0 ? TRIM_GAIN0_FAR_MODE0 : TRIM_GAIN0_UP_MODE0;
                trim_slope_mode = delta < 0 ? TRIM_DOWN_MODE0
                                : delta[15:0] >= TRIM_KNEE_MODE0 ? TRIM_FAR_MODE0 : TRIM_UP_MODE0;
            end
            2'd1: begin
                trim_gain0_mode = delta < 0 ? TRIM_GAIN0_DOWN_MODE1
                                : delta[15:0] >= TRIM_KNEE_MODE1 ? TRIM_GAIN0_FAR_MODE1 : TRIM_GAIN0_UP_MODE1;
                trim_slope_mode = delta < 0 ? TRIM_DOWN_MODE1
                                : delta[15:0] >= TRIM_KNEE_MODE1 ? TRIM_FAR_MODE1 : TRIM_UP_MODE1;
            end
            default: begin
                trim_gain0_mode = delta < 0 ? TRIM_GAIN0_DOWN_MODE2
                                : delta[15:0] >= TRIM_KNEE_MODE2 ? TRIM_GAIN0_FAR_MODE2 : TRIM_GAIN0_UP_MODE2;
                trim_slope_mode = delta < 0 ? TRIM_DOWN_MODE2
                                : delta[15:0] >= TRIM_KNEE_MODE2 ? TRIM_FAR_MODE2 : TRIM_UP_MODE2;
            end
        endcase
    end

    // Times S by two bits of the span
    function automatic logic [26:0] times_two_bits(input logic [24:0] value, input logic [1:0] bits);
        return (bits[0] ? 27'(value) : 27'd0) + (bits[1] ? 27'(value) << 1 : 27'd0);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage_valid <= '0;
            valid <= 1'b0;
            gain0_1 <= '0;
            trim_gain0_1 <= '0;
            trim_slope_1 <= '0;
            trim_negative_1 <= 1'b0;
            slope_1 <= '0;
            delta_1 <= '0;
            negative_1 <= 1'b0;
            span_1 <= '0;
            span_reserve_1 <= '0;
            gain0_2 <= '0;
            trim_gain0_2 <= '0;
            trim_low_2 <= '0;
            trim_high_2 <= '0;
            trim_negative_2 <= 1'b0;
            product_low_2 <= '0;
            product_high_2 <= '0;
            delta_x3_2 <= '0;
            delta_x5_2 <= '0;
            negative_2 <= 1'b0;
            span_2 <= '0;
            span_reserve_2 <= '0;
            gain0_3 <= '0;
            trim_gain0_3 <= '0;
            trim_product_3 <= '0;
            trim_negative_3 <= 1'b0;
            product_3 <= '0;
            needed_part_3 <= '0;
            needed_rest_3 <= '0;
            negative_3 <= 1'b0;
            span_3 <= '0;
            span_reserve_3 <= '0;
            gain_4 <= '0;
            sum_4 <= '0;
            needed_4 <= '0;
            span_4 <= '0;
            span_reserve_4 <= '0;
            needed_5 <= '0;
            positive_5 <= 1'b0;
            quarter_5 <= '0;
            quarter_reserve_5 <= '0;
            needed_6 <= '0;
            positive_6 <= 1'b0;
            half_6 <= '0;
            half_reserve_6 <= '0;
            needed_7 <= '0;
            positive_7 <= 1'b0;
            allowed_7 <= '0;
            allowed_reserve_7 <= '0;
            gain_valid <= 1'b0;
            gain <= '0;
            reach <= 1'b0;
            reach_reserve <= 1'b0;
        end else begin
            stage_valid <= flush ? '0 : {stage_valid[STAGES-2:0], start};
            valid <= stage_valid[STAGES-1] && !flush;
            gain_valid <= stage_valid[3] && !flush;

            // Take magnitudes so that every product is unsigned
            gain0_1 <= gain0[mode];
            trim_gain0_1 <= trim_gain0_mode;
            trim_slope_1 <= trim_slope_mode[9] ? 9'(-trim_slope_mode) : 9'(trim_slope_mode);
            trim_negative_1 <= trim_slope_mode[9] ^ delta[16];
            slope_1 <= slope_mode[7] ? -slope_mode : slope_mode;
            delta_1 <= delta < 0 ? 16'(-delta) : 16'(delta);
            negative_1 <= slope_mode[7] ^ delta[16];
            span_1 <= span_side;
            span_reserve_1 <= span_margin[8] ? 8'd0 : span_margin[7:0];

            // Multiply by each half of the slope, and form 3 and 5 times |delta|
            gain0_2 <= gain0_1;
            trim_gain0_2 <= trim_gain0_1;
            trim_low_2 <= 20'(trim_slope_1[3:0]) * 20'(delta_1);
            trim_high_2 <= 21'(trim_slope_1[8:4]) * 21'(delta_1);
            trim_negative_2 <= trim_negative_1;
            product_low_2 <= 20'(slope_1[3:0]) * 20'(delta_1);
            product_high_2 <= 20'(slope_1[7:4]) * 20'(delta_1);
            delta_x3_2 <= {1'b0, delta_1, 1'b0} + 18'(delta_1);
            delta_x5_2 <= {1'b0, delta_1, 2'b0} + 19'(delta_1);
            negative_2 <= negative_1;
            span_2 <= span_1;
            span_reserve_2 <= span_reserve_1;

            // Join the halves, 50000 = (3 << 14) + (3 << 8) + (5 << 4)
            gain0_3 <= gain0_2;
            trim_gain0_3 <= trim_gain0_2;
            trim_product_3 <= {trim_high_2, 4'd0} + 25'(trim_low_2);
            trim_negative_3 <= trim_negative_2;
            product_3 <= {product_high_2, 4'd0} + 24'(product_low_2);
            needed_part_3 <= {delta_x3_2, 14'd0} + {6'd0, delta_x3_2, 8'd0};
            needed_rest_3 <= {delta_x5_2, 4'd0};
            negative_3 <= negative_2;
            span_3 <= span_2;
            span_reserve_3 <= span_reserve_2;

            // Add the slope terms to the gains at vmid; the trim's gain leaves four stages early
            gain <= gain_4;
            gain_4 <= trim_negative_3 ? $signed({9'd0, trim_gain0_3, 9'd0}) - $signed({1'd0, trim_product_3})
                                      : $signed({9'd0, trim_gain0_3, 9'd0}) + $signed({1'd0, trim_product_3});
            sum_4 <= negative_3 ? $signed({8'd0, gain0_3, 10'd0}) - $signed({2'd0, product_3})
                                : $signed({8'd0, gain0_3, 10'd0}) + $signed({2'd0, product_3});
            needed_4 <= needed_part_3 + 32'(needed_rest_3);
            span_4 <= span_3;
            span_reserve_4 <= span_reserve_3;

            // Scale by each span
            needed_5 <= needed_4;
            positive_5 <= sum_4 > 0;
            for (int k = 0; k < 4; k++) begin
                quarter_5[k] <= times_two_bits(sum_magnitude, span_4[2 * k +: 2]);
                quarter_reserve_5[k] <= times_two_bits(sum_magnitude, span_reserve_4[2 * k +: 2]);
            end

            needed_6 <= needed_5;
            positive_6 <= positive_5;
            for (int k = 0; k < 2; k++) begin
                half_6[k] <= 29'(quarter_5[2 * k]) + {quarter_5[2 * k + 1], 2'd0};
                half_reserve_6[k] <= 29'(quarter_reserve_5[2 * k]) + {quarter_reserve_5[2 * k + 1], 2'd0};
            end

            needed_7 <= needed_6;
            positive_7 <= positive_6;
            allowed_7 <= 33'(half_6[0]) + {half_6[1], 4'd0};
            allowed_reserve_7 <= 33'(half_reserve_6[0]) + {half_reserve_6[1], 4'd0};

            // Compare
            reach <= positive_7 && 33'(needed_7) <= allowed_7;
            reach_reserve <= positive_7 && 33'(needed_7) <= allowed_reserve_7;
        end
    end

endmodule
