// Real-number PLL model
`timescale 1ns/1fs

module pll_model (
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  input  logic       re,
  output logic [7:0] rdata,
  output logic       locked,
  output logic       lol,
  output logic       no_mode
);

  wire        ref_clk;
  wire        clk;
  wire        fb;
  wire        fbclk;
  wire        up;
  wire        dn;
  wire        phase_ok;
  wire        in_lo;
  wire        in_hi;
  wire        bias_en;
  wire        bias_ready;
  wire        vco_en;
  wire        ring_a;
  wire        ring_b;
  wire  [3:0] p;
  wire  [3:0] cp_code;
  wire        cp_hold;
  wire        preset;

  real vctrl;
  int  tick;
  real phase;
  real freq;
  real stamp;
  int  update;
  real pump_current;
  real pump_conductance;
  real pump_target;
  real vctrl_at_edge;

  int  entries;
  real edge_s;
  real error_s;
  bit  error_valid;
  real edge_vctrl;

  model_reference u_reference (.ref_clk(ref_clk));

  model_halver u_clk_halver (.in(ref_clk), .out(clk));

  model_halver u_fb_halver (.in(fb), .out(fbclk));

  model_bias u_bias (.enable(bias_en), .ready(bias_ready));

  model_oscillator u_oscillator (
    .vctrl(vctrl), .tick(tick), .ring_a(ring_a), .ring_b(ring_b),
    .enable(vco_en & bias_ready),
    .phase(phase), .freq(freq), .stamp(stamp), .update(update)
  );

  model_divider u_divider (
    .phase(phase), .freq(freq), .stamp(stamp), .update(update), .p(p), .fb(fb)
  );

  model_pfd u_pfd (.ref_clk(ref_clk), .fb(fb), .hold(cp_hold), .up(up), .dn(dn));

  model_pump u_pump (
    .up(up), .dn(dn), .code(cp_code), .preset(preset), .enable(bias_ready), .vctrl(vctrl),
    .current(pump_current), .conductance(pump_conductance), .target(pump_target)
  );

  model_filter u_filter (
    .current(pump_current), .conductance(pump_conductance), .target(pump_target),
    .vctrl(vctrl), .tick(tick)
  );

  model_lockdet u_lockdet (.up(up), .dn(dn), .ref_clk(ref_clk), .phase_ok(phase_ok));

  model_vwin u_vwin (.vctrl(vctrl), .enable(bias_ready), .in_lo(in_lo), .in_hi(in_hi));

  pll_ctrl u_ctrl (
    .clk(clk), .fbclk(fbclk), .rst_n(rst_n),
    .phase_ok(phase_ok), .in_lo(in_lo), .in_hi(in_hi),
    .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
    .bias_en(bias_en), .vco_en(vco_en), .ring_a(ring_a), .ring_b(ring_b), .p(p),
    .cp_code(cp_code), .cp_hold(cp_hold), .preset(preset),
    .locked(locked), .lol(lol), .no_mode(no_mode)
  );

  // Sample the exact control voltage at each reference edge
  always @(posedge ref_clk)
    vctrl_at_edge = u_filter.value_at($realtime);

  model_phase_monitor u_monitor (
    .ref_clk(ref_clk), .fb(fb), .vctrl_at_edge(vctrl_at_edge),
    .entries(entries), .edge_s(edge_s), .error_s(error_s), .valid(error_valid), .vctrl_v(edge_vctrl)
  );

endmodule
