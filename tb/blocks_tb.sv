// Block model testbench
`timescale 1ns/1fs

module blocks_tb;

  real current;
  real conductance;
  real target;
  real vctrl;
  int  tick;

  model_filter u_filter (
    .current(current), .conductance(conductance), .target(target), .vctrl(vctrl), .tick(tick)
  );

  real  fixed_vctrl;
  int   fixed_tick;
  logic ring_a;
  logic ring_b;
  logic enable;
  logic [3:0] p;
  real  phase;
  real  freq;
  real  stamp;
  int   update;
  wire  fb;

  model_oscillator u_oscillator (
    .vctrl(fixed_vctrl), .tick(fixed_tick), .ring_a(ring_a), .ring_b(ring_b), .enable(enable),
    .phase(phase), .freq(freq), .stamp(stamp), .update(update)
  );

  model_divider u_divider (
    .phase(phase), .freq(freq), .stamp(stamp), .update(update), .p(p), .fb(fb)
  );

  string case_name;
  real   value;

  function automatic real option(string name, real fallback);
    string pattern;
    pattern = {name, "=%f"};
    if ($value$plusargs(pattern, value)) return value;
    return fallback;
  endfunction

  // Filter step from rest: print vctrl at fixed times
  task automatic run_filter();
    real start_v;
    start_v = option("start", 0.0);
    current = 0.0;
    conductance = 0.0;
    target = 0.0;
    #1;
    u_filter.preload(start_v, start_v);
    #1;
    current = option("current", 0.0);
    conductance = option("conductance", 0.0);
    target = option("target", 0.0);
    for (int k = 1; k <= 40; k++) begin
      #(10.0);
      $display("sample %.6e %.9e", 10.0e-9 * k, u_filter.value_at($realtime));
    end
  endtask

  // Open-loop oscillator and divider: print fb rising edges
  task automatic run_divider();
    int mode;
    mode = $rtoi(option("mode", 1));
    ring_a = mode >= 1;
    ring_b = mode >= 2;
    p = $rtoi(option("n", 30)) - 16;
    fixed_vctrl = option("vctrl", 0.6);
    #0;
    u_oscillator.start_cycles = option("start_cycles", 0.0);
    enable = 1'b1;
    fixed_tick = 1;
    repeat (12) begin
      @(posedge fb);
      $display("fb %.9e", $realtime * 1.0e-9);
    end
  endtask

  initial begin
    current = 0.0;
    conductance = 0.0;
    target = 0.0;
    fixed_vctrl = 0.0;
    fixed_tick = 0;
    ring_a = 1'b0;
    ring_b = 1'b0;
    enable = 1'b0;
    p = 4'd14;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "blocks_tb: give +case=NAME");
    if (case_name == "filter") run_filter();
    else if (case_name == "divider") run_divider();
    else $fatal(1, "blocks_tb: unknown case %s", case_name);
    $display("done");
    $finish;
  end

endmodule
