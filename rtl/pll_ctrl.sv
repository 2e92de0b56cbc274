// PLL control logic

`timescale 1ns / 1ps

module pll_ctrl (
    input  logic       clk,
    input  logic       fbclk,
    input  logic       rst_n,
    input  logic       phase_ok,
    input  logic       in_lo,
    input  logic       in_hi,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic       re,
    output logic [7:0] rdata,
    output logic       bias_en,
    output logic       vco_en,
    output logic       ring_a,
    output logic       ring_b,
    output logic [3:0] p,
    output logic [3:0] cp_code,
    output logic       cp_hold,
    output logic       preset,
    output logic       locked,
    output logic       lol,
    output logic       no_mode
);

    logic            clk_rst_n;
    logic            fb_rst_n;
    logic            phase_ok_sync;
    logic            in_lo_sync;
    logic            in_hi_sync;
    logic            restart;
    logic            clear_flags;
    logic [2:0][7:0] f0;
    logic [2:0][7:0] gain0;
    logic [2:0][7:0] slope;
    logic [7:0]      span_up;
    logic [7:0]      span_down;
    logic [7:0]      reserve;
    logic            open_a;
    logic            open_b;
    logic            done_a;
    logic            done_b;
    logic [9:0]      count_a;
    logic [9:0]      count_b;
    logic            slip_clear;
    logic            slip;
    logic            window_out;
    logic [1:0]      mode;
    logic [1:0]      tried_count;
    logic [7:0]      count_status;

    // Release reset in each clock domain
    reset_sync clk_reset (
        .clk(clk),
        .rst_n(rst_n),
        .rst_n_sync(clk_rst_n)
    );

    // Reset the fbclk side from the clk side, which runs during reset while fbclk may not
    reset_sync fb_reset (
        .clk(fbclk),
        .rst_n(clk_rst_n),
        .rst_n_sync(fb_rst_n)
    );

    // Synchronise the analog flags
    sync_bits #(.WIDTH(3)) flag_synchroniser (
        .clk(clk),
        .rst_n(clk_rst_n),
        .d({phase_ok, in_lo, in_hi}),
        .q({phase_ok_sync, in_lo_sync, in_hi_sync})
    );

    ctrl_registers registers (
        .clk(clk),
        .rst_n(clk_rst_n),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .re(re),
        .rdata(rdata),
        .status({mode, in_hi_sync, in_lo_sync, window_out, no_mode, lol, locked}),
        .code_status({2'd0, tried_count, cp_code}),
        .count_status(count_status),
        .p(p),
        .restart(restart),
        .clear_flags(clear_flags),
        .f0(f0),
        .gain0(gain0),
        .slope(slope),
        .span_up(span_up),
        .span_down(span_down),
        .reserve(reserve)
    );

    // Count for the midpoint and second modes
    freq_counter counter_a (
        .clk(clk),
        .rst_n(clk_rst_n),
        .fbclk(fbclk),
        .fb_rst_n(fb_rst_n),
        .open(open_a),
        .done(done_a),
        .count(count_a)
    );

    // Count the first mode in full
    freq_counter counter_b (
        .clk(clk),
        .rst_n(clk_rst_n),
        .fbclk(fbclk),
        .fb_rst_n(fb_rst_n),
        .open(open_b),
        .done(done_b),
        .count(count_b)
    );

    slip_monitor slips (
        .clk(clk),
        .rst_n(clk_rst_n),
        .fbclk(fbclk),
        .fb_rst_n(fb_rst_n),
        .clear(slip_clear),
        .slip(slip)
    );

    ctrl_sequencer sequencer (
        .clk(clk),
        .rst_n(clk_rst_n),
        .p(p),
        .restart(restart),
        .clear_flags(clear_flags),
        .phase_ok(phase_ok_sync),
        .in_lo(in_lo_sync),
        .in_hi(in_hi_sync),
        .f0(f0),
        .gain0(gain0),
        .slope(slope),
        .span_up(span_up),
        .span_down(span_down),
        .reserve(reserve),
        .open_a(open_a),
        .open_b(open_b),
        .done_a(done_a),
        .count_a(count_a),
        .done_b(done_b),
        .count_b(count_b),
        .slip_clear(slip_clear),
        .slip(slip),
        .bias_en(bias_en),
        .vco_en(vco_en),
        .ring_a(ring_a),
        .ring_b(ring_b),
        .cp_code(cp_code),
        .cp_hold(cp_hold),
        .preset(preset),
        .locked(locked),
        .lol(lol),
        .no_mode(no_mode),
        .window_out(window_out),
        .mode(mode),
        .tried_count(tried_count),
        .count_status(count_status)
    );

endmodule
