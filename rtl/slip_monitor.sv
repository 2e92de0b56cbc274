// Cycle-slip monitor

`timescale 1ns / 1ps

module slip_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic fbclk,
    input  logic fb_rst_n,
    input  logic clear,
    output logic slip
);

    logic [3:0] fb_binary;
    logic [3:0] fb_gray;
    logic [3:0] gray_sync;
    logic [3:0] fb_count;
    logic [3:0] clk_count;
    logic [3:0] baseline;
    logic [3:0] difference;
    logic [3:0] running;

    // Count fbclk in Gray code
    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_binary + 4'd1;
            fb_gray <= (fb_binary + 4'd1) ^ ((fb_binary + 4'd1) >> 1);
        end
    end

    sync_bits #(.WIDTH(4)) gray_synchroniser (
        .clk(clk),
        .rst_n(rst_n),
        .d(fb_gray),
        .q(gray_sync)
    );

    // Convert back to binary
    assign fb_count = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

    assign difference = clk_count - fb_count;
    assign running = difference - baseline;

    // Compare with the baseline taken at closure
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clk_count <= '0;
            baseline <= '0;
            slip <= 1'b0;
        end else begin
            clk_count <= clk_count + 4'd1;
            if (clear) begin
                baseline <= difference;
                slip <= 1'b0;
            end else begin
                slip <= running != 4'd0 && running != 4'd1 && running != 4'd15;
            end
        end
    end

endmodule
