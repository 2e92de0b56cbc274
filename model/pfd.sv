// Precharged phase-frequency detector
`timescale 1ns/1fs

module model_pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic hold,
  output logic up,
  output logic dn
);

  real reset_ns;
  real ref_delay_ns;
  real fb_delay_ns;
  bit  resetting;

  // Place the static skew on the input that must arrive later
  // pfd_offset is the fb-minus-ref skew of zero net charge, positive when fb lags.
  initial begin
    real offset_ns;
    reset_ns = model_params::get("pfd_reset") * 1.0e9;
    offset_ns = model_params::get("pfd_offset") * 1.0e9;
    ref_delay_ns = offset_ns > 0.0 ? offset_ns : 0.0;
    fb_delay_ns = offset_ns < 0.0 ? -offset_ns : 0.0;
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
  end

  always @(posedge ref_clk) begin
    if (ref_delay_ns > 0.0) #(ref_delay_ns);
    if (hold !== 1'b1 && !resetting) up = 1'b1;
  end

  always @(posedge fb) begin
    if (fb_delay_ns > 0.0) #(fb_delay_ns);
    if (hold !== 1'b1 && !resetting) dn = 1'b1;
  end

  // Reset both once both have fired
  // An edge that arrives during the reset is lost, as in the precharged circuit.
  always @(posedge up or posedge dn) begin
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      #(reset_ns);
      up = 1'b0;
      dn = 1'b0;
      resetting = 1'b0;
    end
  end

  // Park in reset during hold
  always @(posedge hold) begin
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
