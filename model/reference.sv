// Reference clock
`timescale 1ns/1fs

module model_reference (
  output logic ref_clk
);

  real period_ns;

  initial begin
    period_ns = 1.0e9 / model_params::get("ref_hz");
    ref_clk = 1'b0;
    forever begin
      #(0.5 * period_ns);
      ref_clk = 1'b1;
      #(0.5 * period_ns);
      ref_clk = 1'b0;
    end
  end

endmodule
