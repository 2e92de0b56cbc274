// Phase-domain oscillator
`timescale 1ns/1fs

module model_oscillator (
  input  real  vctrl,
  input  int   tick,
  input  logic ring_a,
  input  logic ring_b,
  input  logic enable,
  output real  phase,
  output real  freq,
  output real  stamp,
  output int   update
);

  localparam int MAX_POINTS = 32;

  real volts [3][MAX_POINTS];
  real hertz [3][MAX_POINTS];
  int  points [3];

  // Failure knobs, set by testbenches only
  // Call retune() before and after changing one, so the phase so far keeps the old values.
  real scale [3];
  real gain [3];
  real cap_hz;
  real shift_v;
  real pivot_v;

  // Phase in cycles added when the oscillator starts, which sets where the divider's edges fall
  // against the logic's count windows
  real start_cycles;

  int last_mode;
  bit last_enable;

  // Load the tuning curves
  initial begin
    string key;
    for (int mode = 0; mode < 3; mode++) begin
      scale[mode] = 1.0;
      gain[mode] = 1.0;
    end
    cap_hz = 1.0e30;
    shift_v = 0.0;
    start_cycles = 0.0;
    pivot_v = model_params::get("vmid");
    for (int mode = 0; mode < 3; mode++) begin
      $sformat(key, "m%0d_points", mode);
      points[mode] = $rtoi(model_params::get(key));
      if (points[mode] < 2 || points[mode] > MAX_POINTS)
        $fatal(1, "model: %s = %0d, need 2 to %0d", key, points[mode], MAX_POINTS);
      for (int i = 0; i < points[mode]; i++) begin
        $sformat(key, "m%0d_v%0d", mode, i);
        volts[mode][i] = model_params::get(key);
        $sformat(key, "m%0d_f%0d", mode, i);
        hertz[mode][i] = model_params::get(key);
        if (i > 0 && volts[mode][i] <= volts[mode][i - 1])
          $fatal(1, "model: mode %0d control voltages are not increasing at point %0d", mode, i);
      end
    end
    phase = 0.0;
    stamp = 0.0;
    update = 0;
    last_mode = 0;
    last_enable = 1'b0;
    freq = 0.0;
  end

  // Piecewise-linear curve, held flat beyond its ends
  function automatic real curve(int mode, real v);
    int last;
    last = points[mode] - 1;
    if (v <= volts[mode][0]) return hertz[mode][0];
    if (v >= volts[mode][last]) return hertz[mode][last];
    for (int i = 1; i <= last; i++)
      if (v < volts[mode][i])
        return hertz[mode][i - 1] + (hertz[mode][i] - hertz[mode][i - 1])
               * (v - volts[mode][i - 1]) / (volts[mode][i] - volts[mode][i - 1]);
    return hertz[mode][last];
  endfunction

  // Apply the knobs: shift along vctrl, gain tilted about vmid, scale, then the cap
  function automatic real frequency(int mode, bit running, real v);
    real centre;
    real f;
    if (!running) return 0.0;
    centre = curve(mode, pivot_v);
    f = scale[mode] * (centre + gain[mode] * (curve(mode, v - shift_v) - centre));
    return f > cap_hz ? cap_hz : f;
  endfunction

  // A shorted ring A or B alone gives the same pair of roots, so a mode is the number of shorted rings.
  function automatic int mode_of(logic a, logic b);
    return (a === 1'b1 ? 1 : 0) + (b === 1'b1 ? 1 : 0);
  endfunction

  // Integrate phase by the trapezoid rule over the filter's tick
  task automatic advance();
    real now_s;
    real end_freq;
    now_s = $realtime * 1.0e-9;
    end_freq = frequency(last_mode, last_enable, vctrl);
    phase = phase + 0.5 * (freq + end_freq) * (now_s - stamp);
    stamp = now_s;
    if (!last_enable && enable === 1'b1) phase = phase + start_cycles;
    last_mode = mode_of(ring_a, ring_b);
    last_enable = enable === 1'b1;
    freq = frequency(last_mode, last_enable, vctrl);
    update = update + 1;
  endtask

  always @(tick or ring_a or ring_b or enable)
    advance();

  task automatic retune();
    advance();
  endtask

  // Place the phase, in cycles, for a run that starts in lock
  task automatic set_phase(real cycles);
    advance();
    phase = cycles;
    update = update + 1;
  endtask

endmodule
