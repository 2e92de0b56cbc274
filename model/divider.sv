// Multi-modulus divider
`timescale 1ns/1fs

module model_divider (
  input  real        phase,
  input  real        freq,
  input  real        stamp,
  input  int         update,
  input  logic [3:0] p,
  output logic       fb
);

  // fb is the second TSPC cell's modout, a pulse about four input cycles wide
  localparam real PULSE_CYCLES = 4.0;

  real delay_ns;
  real fmax_hz;
  real threshold;
  int  modulus;
  int  miscounts;

  // Failure knobs, set by testbenches only
  bit stall;
  int drop;

  initial begin
    delay_ns = model_params::get("div_delay") * 1.0e9;
    fmax_hz = model_params::get("div_fmax");
    fb = 1'b0;
    stall = 1'b0;
    drop = 0;
    modulus = 16;
    threshold = 16.0;
    miscounts = 0;
  end

  // Above div_fmax the 2/3 cells stop swallowing and the chain divides by 16
  function automatic int next_modulus(real f);
    if (f > fmax_hz) return 16;
    if ($isunknown(p)) return 16;
    return 16 + p;
  endfunction

  // No crossing while stopped; a delay this long would overflow the simulator's time
  localparam real NEVER_NS = 1.0e30;

  function automatic real crossing_ns();
    if (stall || freq <= 0.0) return NEVER_NS;
    return (stamp + (threshold - phase) / freq) * 1.0e9;
  endfunction

  // Restart the count from the present phase
  task automatic resync();
    modulus = next_modulus(freq);
    threshold = phase + (($realtime * 1.0e-9) - stamp) * freq + modulus;
  endtask

  initial begin
    real due_ns;
    #0;
    forever begin
      due_ns = crossing_ns();
      if (due_ns >= NEVER_NS) begin
        fork
          @(update);
          @(stall);
        join_any
        disable fork;
      end else if (due_ns > $realtime) begin
        fork
          #(due_ns - $realtime);
          @(update);
          @(stall);
        join_any
        disable fork;
      end
      due_ns = crossing_ns();
      if (due_ns <= $realtime + 1.0e-6) begin
        if (drop > 0) begin
          drop--;
        end else begin
          fb <= #(delay_ns) 1'b1;
          fb <= #(delay_ns + PULSE_CYCLES * 1.0e9 / freq) 1'b0;
        end
        if (freq > fmax_hz) miscounts++;
        modulus = next_modulus(freq);
        threshold = threshold + modulus;
      end
    end
  end

  always @(negedge stall)
    resync();

endmodule
