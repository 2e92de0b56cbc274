// TSPC divide-by-two
`timescale 1ns/1fs

module model_halver #(
  parameter real DELAY_NS = 0.03
) (
  input  logic in,
  output logic out
);

  initial out = 1'b0;

  always @(posedge in)
    out <= #(DELAY_NS) ~out;

endmodule
