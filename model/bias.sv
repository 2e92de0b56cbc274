// Bias start-up
`timescale 1ns/1fs

module model_bias (
  input  logic enable,
  output logic ready
);

  real start_ns;

  initial begin
    start_ns = model_params::get("bias_start") * 1.0e9;
    ready = 1'b0;
  end

  always @(posedge enable) begin : settle
    #(start_ns);
    ready = enable;
  end

  always @(negedge enable) begin
    disable settle;
    ready = 1'b0;
  end

endmodule
