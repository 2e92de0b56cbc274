// Control voltage window comparators
`timescale 1ns/1fs

module model_vwin (
  input  real  vctrl,
  input  logic enable,
  output logic in_lo,
  output logic in_hi
);

  real low_v;
  real high_v;

  initial begin
    low_v = model_params::get("vwin_lo");
    high_v = model_params::get("vwin_hi");
  end

  always @(vctrl or enable) begin
    in_lo = enable === 1'b1 && vctrl > low_v;
    in_hi = enable === 1'b1 && vctrl < high_v;
  end

endmodule
