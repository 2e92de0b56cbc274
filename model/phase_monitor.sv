// Phase error per reference edge
`timescale 1ns/1fs

module model_phase_monitor (
  input  logic ref_clk,
  input  logic fb,
  input  real  vctrl_at_edge,
  output int   entries,
  output real  edge_s,
  output real  error_s,
  output bit   valid,
  output real  vctrl_v
);

  real ref_ns;
  real pending_ns;
  real period_ns;
  real current_error_ns;
  real current_vctrl;
  bit  have_pending;
  bit  have_current;
  bit  started;

  initial begin
    period_ns = 1.0e9 / model_params::get("ref_hz");
    entries = 0;
    have_pending = 1'b0;
    have_current = 1'b0;
    started = 1'b0;
    valid = 1'b0;
  end

  // Pair each fb edge with the nearest reference edge
  // An fb edge more than half a period after the last reference edge belongs to the next one.
  always @(posedge fb) begin
    if (started && $realtime - ref_ns < 0.5 * period_ns) begin
      if (!have_current) begin
        current_error_ns = $realtime - ref_ns;
        have_current = 1'b1;
      end
    end else if (!have_pending) begin
      pending_ns = $realtime;
      have_pending = 1'b1;
    end
  end

  // Publish the previous edge's entry, then open this one
  always @(posedge ref_clk) begin
    if (started) begin
      edge_s = ref_ns * 1.0e-9;
      error_s = current_error_ns * 1.0e-9;
      valid = have_current;
      vctrl_v = current_vctrl;
      entries = entries + 1;
    end
    ref_ns = $realtime;
    current_vctrl = vctrl_at_edge;
    have_current = have_pending && ref_ns - pending_ns <= 0.5 * period_ns;
    if (have_current) current_error_ns = pending_ns - ref_ns;
    have_pending = 1'b0;
    started = 1'b1;
  end

endmodule
