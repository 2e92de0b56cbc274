// Lock detector
`timescale 1ns/1fs

module model_lockdet (
  input  logic up,
  input  logic dn,
  input  logic ref_clk,
  output logic phase_ok
);

  real window_ns;
  real up_rise_ns;
  real dn_rise_ns;
  bit  seen_up;
  bit  seen_dn;
  bit  last_pass;
  int  pairs;

  initial begin
    window_ns = model_params::get("lockdet_window") * 1.0e9;
    phase_ok = 1'b0;
    seen_up = 1'b0;
    seen_dn = 1'b0;
    last_pass = 1'b0;
    pairs = 0;
  end

  always @(posedge up) begin
    up_rise_ns = $realtime;
    seen_up = 1'b1;
  end

  always @(posedge dn) begin
    dn_rise_ns = $realtime;
    seen_dn = 1'b1;
  end

  // Judge each pulse pair when both have ended
  // Both pulses end together at the detector's reset, so their width difference is the skew of their starts.
  always @(negedge up or negedge dn) begin
    bit pass;
    if (!up && !dn && seen_up && seen_dn) begin
      pass = (up_rise_ns > dn_rise_ns ? up_rise_ns - dn_rise_ns : dn_rise_ns - up_rise_ns) <= window_ns;
      phase_ok = pass && last_pass;
      last_pass = pass;
      seen_up = 1'b0;
      seen_dn = 1'b0;
      pairs++;
    end
  end

  // Fail a reference cycle that ends without a pulse pair
  always @(posedge ref_clk) begin
    if (pairs == 0) begin
      phase_ok = 1'b0;
      last_pass = 1'b0;
    end
    pairs = 0;
  end

endmodule
