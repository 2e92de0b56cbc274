// Both-edge frequency counter

`timescale 1ns / 1ps

module freq_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fbclk,
    input  logic       fb_rst_n,
    input  logic       open,
    output logic       done,
    output logic [9:0] count
);

    localparam int TIMEOUT = 8;

    logic       window;
    logic [1:0] rise_window;
    logic [1:0] fall_window;
    logic       rise_last;
    logic       fall_last;
    logic [8:0] rise_count;
    logic [8:0] fall_count;
    logic       busy;
    logic       toggle;
    logic       toggle_sync;
    logic       acknowledged;
    logic       waiting;
    logic [3:0] timer;

    // Hold the window in a flop so that only a clean edge crosses
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) window <= 1'b0;
        else window <= open;
    end

    // Count rising edges
    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            rise_window <= 2'b00;
            rise_last <= 1'b0;
            rise_count <= '0;
        end else begin
            rise_window <= {rise_window[0], window};
            rise_last <= rise_window[1];
            if (rise_window[1] && !rise_last) rise_count <= 9'd1;
            else if (rise_window[1] && rise_count != '1) rise_count <= rise_count + 9'd1;
        end
    end

    // Count falling edges through their own window synchroniser
    always_ff @(negedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fall_window <= 2'b00;
            fall_last <= 1'b0;
            fall_count <= '0;
        end else begin
            fall_window <= {fall_window[0], window};
            fall_last <= fall_window[1];
            if (fall_window[1] && !fall_last) fall_count <= 9'd1;
            else if (fall_window[1] && fall_count != '1) fall_count <= fall_count + 9'd1;
        end
    end

    // Toggle once both windows have closed
    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            busy <= 1'b0;
            toggle <= 1'b0;
        end else if (rise_window[1]) begin
            busy <= 1'b1;
        end else if (busy && !fall_window[1]) begin
            busy <= 1'b0;
            toggle <= ~toggle;
        end
    end

    sync_bits toggle_synchroniser (
        .clk(clk),
        .rst_n(rst_n),
        .d(toggle),
        .q(toggle_sync)
    );

    // Take the result, or 0 after the timeout
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acknowledged <= 1'b0;
            waiting <= 1'b0;
            timer <= '0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (window && !open) begin
                // No toggle for this window can be in the synchroniser yet
                acknowledged <= toggle_sync;
                waiting <= 1'b1;
                timer <= '0;
            end else if (waiting) begin
                if (toggle_sync != acknowledged) begin
                    acknowledged <= toggle_sync;
                    waiting <= 1'b0;
                    done <= 1'b1;
                    count <= {1'b0, rise_count} + {1'b0, fall_count};
                end else if (timer == 4'(TIMEOUT - 1)) begin
                    waiting <= 1'b0;
                    done <= 1'b1;
                    count <= '0;
                end else begin
                    timer <= timer + 4'd1;
                end
            end
        end
    end

endmodule
