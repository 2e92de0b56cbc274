// PLL model testbench
`timescale 1ns/1fs

module pll_tb;

  logic       rst_n;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       we;
  logic       re;
  wire  [7:0] rdata;
  wire        locked;
  wire        lol;
  wire        no_mode;

  pll_model dut (
    .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
    .locked(locked), .lol(lol), .no_mode(no_mode)
  );

  string case_name;
  int    failures;
  int    checks;
  real   period_ns;

  // Scenario options
  function automatic real option(string name, real fallback);
    real value;
    string pattern;
    pattern = {name, "=%f"};
    if ($value$plusargs(pattern, value)) return value;
    return fallback;
  endfunction

  function automatic int mode_now();
    return (dut.ring_a === 1'b1 ? 1 : 0) + (dut.ring_b === 1'b1 ? 1 : 0);
  endfunction

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) failures++;
    $display("check %s %s %s", case_name, condition ? "pass" : "FAIL", what);
  endtask

  // Force the controls of a closed loop
  // The step scenario bypasses pll_ctrl, which is held in reset while its outputs are forced here.
  // Icarus evaluates a forced expression only once, so every forced value is a plain variable.
  logic       forced_one;
  logic       forced_zero;
  logic       forced_ring_a;
  logic       forced_ring_b;
  logic       forced_hold;
  logic [3:0] forced_p;
  logic [3:0] forced_code;

  task force_closed(input int n, input int mode, input int code);
    forced_one = 1'b1;
    forced_zero = 1'b0;
    forced_ring_a = mode >= 1;
    forced_ring_b = mode >= 2;
    forced_p = n - 16;
    forced_code = code;
    forced_hold = 1'b1;
    force dut.bias_en = forced_one;
    force dut.bias_ready = forced_one;
    force dut.vco_en = forced_one;
    force dut.ring_a = forced_ring_a;
    force dut.ring_b = forced_ring_b;
    force dut.p = forced_p;
    force dut.cp_code = forced_code;
    force dut.preset = forced_zero;
    force dut.cp_hold = forced_hold;
  endtask

  // Phase step from lock
  // The reference follows the fb edges until the step, as in the transistor run, then leads the
  // next expected fb edge by the error and keeps the nominal period.
  logic ref_drive;
  bit   following;

  always @(posedge dut.fb)
    if (following) begin
      ref_drive = 1'b1;
      ref_drive <= #(0.5 * period_ns) 1'b0;
    end

  task automatic run_step();
    int  n;
    int  code;
    int  mode;
    int  lead;
    int  release_lead;
    int  cycles;
    real vctrl;
    real error_s;
    real last_fb_ns;
    real step_ns;

    n = $rtoi(option("n", 30));
    mode = $rtoi(option("mode", -1));
    code = $rtoi(option("code", -1));
    vctrl = option("vctrl", -1.0);
    error_s = option("error", 250.0e-12);
    cycles = $rtoi(option("cycles", 300));
    lead = $rtoi(option("lead", 6));
    release_lead = $rtoi(option("release_lead", 4));
    if (mode < 0 || mode > 2 || code < 1 || code > 15 || vctrl < 0.0)
      $fatal(1, "step: give +mode=0..2 +code=1..15 +vctrl=V");

    rst_n = 1'b0;
    ref_drive = 1'b0;
    force dut.ref_clk = ref_drive;
    force_closed(n, mode, code);
    dut.u_filter.preload(vctrl, vctrl);
    dut.u_divider.threshold = n;
    following = 1'b1;

    // Align, then release hold before the step
    @(posedge dut.fb);
    $display("step start n %0d mode %0d code %0d vctrl %.6f freq_error_hz %.6e", n, mode, code, vctrl,
             dut.freq - n * 1.0e9 / period_ns);
    repeat (lead - release_lead - 1) @(posedge dut.fb);
    // Release between edges, as lock_tr does: at an fb edge the detector would lose that edge
    #(0.5 * period_ns);
    forced_hold = 1'b0;
    repeat (release_lead) @(posedge dut.fb);
    last_fb_ns = $realtime;
    following = 1'b0;

    // Lead the next fb edge by the error
    step_ns = last_fb_ns + period_ns - error_s * 1.0e9;
    fork
      forever begin
        #(step_ns - $realtime);
        ref_drive = 1'b1;
        ref_drive <= #(0.5 * period_ns) 1'b0;
        step_ns = step_ns + period_ns;
      end
      begin
        @(dut.entries);
        $display("step at %.6e", last_fb_ns * 1.0e-9 + period_ns * 1.0e-9 - error_s);
        repeat (cycles) begin
          @(dut.entries);
          if (dut.error_valid)
            $display("edge %.9e %.6e %.6f", dut.edge_s, dut.error_s, dut.edge_vctrl);
          else
            $display("edge %.9e none %.6f", dut.edge_s, dut.edge_vctrl);
        end
      end
    join_any
    disable fork;
  endtask

  // Register bus
  logic [7:0] read_value;

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge dut.clk);
    addr = address;
    wdata = data;
    we = 1'b1;
    @(negedge dut.clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address);
    @(negedge dut.clk);
    addr = address;
    re = 1'b1;
    @(negedge dut.clk);
    re = 1'b0;
    @(negedge dut.clk);
    read_value = rdata;
  endtask

  // Reference running differences
  // Both count clk rising edges minus fbclk rising edges. The true difference is sampled 2.5 ns
  // after each fbclk edge, which never races the halvers because in lock every clk edge lies within
  // a few ps of an fbclk edge or 5 ns from it. The sampled difference counts at each clk edge the
  // fbclk edges strictly before it, as the logic's synchroniser does, so it follows the logic when
  // the two edges nearly coincide and the phase error changes sign. Both baselines follow the
  // logic's rule, taken once phase_ok has been high at 8 consecutive clk edges after closure.
  localparam int BASELINE_CYCLES = 8;

  // Pump window
  localparam real PUMP_LOW_V = 0.25;
  localparam real PUMP_HEADROOM_V = 0.30;

  int  clk_rises;
  int  fbclk_rises;
  real fbclk_last_ns;
  int  reference_baseline;
  int  reference_running;
  int  sampled_baseline;
  int  sampled_running;
  int  phase_ok_run;
  bit  baseline_pending;
  bit  baseline_armed;

  always @(posedge dut.clk) begin
    int sampled;
    clk_rises++;
    sampled = clk_rises - fbclk_rises + (fbclk_last_ns == $realtime ? 1 : 0);
    phase_ok_run = dut.phase_ok === 1'b1 ? phase_ok_run + 1 : 0;
    if (!baseline_armed && phase_ok_run >= BASELINE_CYCLES) begin
      baseline_armed = 1'b1;
      baseline_pending = 1'b1;
      sampled_baseline = sampled;
    end
    sampled_running = sampled - sampled_baseline;
  end

  always @(posedge dut.fbclk) begin
    fbclk_rises++;
    fbclk_last_ns = $realtime;
    #(0.5 * period_ns);
    if (baseline_pending) begin
      reference_baseline = clk_rises - fbclk_rises;
      baseline_pending = 1'b0;
    end
    reference_running = clk_rises - fbclk_rises - reference_baseline;
  end

  // Arm the baseline at each closure
  always @(negedge dut.cp_hold) begin
    phase_ok_run = 0;
    baseline_armed = 1'b0;
  end

  // Record the status history of a case
  real released_ns;
  real locked_rise_ns;
  real lol_rise_ns;
  real no_mode_rise_ns;
  real no_mode_vctrl;
  int  no_mode_mode;
  int  locked_rises;
  int  locked_falls;
  int  closures;
  int  closure_modes [16];
  real closure_freq;
  real lock_error_s;
  bit  lock_error_valid;
  int  lock_mode;
  int  lock_code;
  int  lock_p;
  real lock_vctrl;
  bit  lock_in_window;
  int  midpoint_reading;

  // Record the modes counted before the first closure
  // A mode counts once its rings have held for a preset's length, which skips the cycle in which
  // vco_en rises ahead of the rings.
  localparam int COUNTED_CYCLES = 16;

  int counted_modes [4];
  int counted;
  int ring_mode;
  int ring_cycles;

  always @(posedge dut.clk) begin
    if (dut.vco_en === 1'b1 && dut.cp_hold === 1'b1 && closures == 0) begin
      ring_cycles = mode_now() == ring_mode ? ring_cycles + 1 : 1;
      ring_mode = mode_now();
      if (ring_cycles == COUNTED_CYCLES && counted < 4) begin
        counted_modes[counted] = ring_mode;
        counted++;
      end
    end else begin
      ring_cycles = 0;
    end
  end

  task automatic clear_history();
    baseline_pending = 1'b0;
    baseline_armed = 1'b1;
    phase_ok_run = 0;
    reference_baseline = 0;
    sampled_baseline = 0;
    locked_rise_ns = -1.0;
    lol_rise_ns = -1.0;
    no_mode_rise_ns = -1.0;
    locked_rises = 0;
    locked_falls = 0;
    closures = 0;
    counted = 0;
    ring_mode = -1;
    ring_cycles = 0;
    lock_error_valid = 1'b0;
    midpoint_reading = -1;
  endtask

  always @(posedge locked) begin
    locked_rises++;
    if (locked_rise_ns < 0.0) begin
      locked_rise_ns = $realtime;
      lock_error_s = dut.error_s;
      lock_error_valid = dut.error_valid;
      lock_mode = mode_now();
      lock_code = dut.cp_code;
      lock_p = dut.p;
      lock_vctrl = dut.vctrl;
      lock_in_window = dut.in_lo === 1'b1 && dut.in_hi === 1'b1;
    end
  end

  // Record the first midpoint reading, the 64-cycle count that arrives while the full count runs
  always @(posedge dut.clk)
    if (midpoint_reading < 0 && dut.u_ctrl.done_a === 1'b1 && dut.u_ctrl.open_b === 1'b1)
      midpoint_reading = dut.u_ctrl.count_a;

  always @(negedge locked)
    if (locked_rises > 0) locked_falls++;

  always @(posedge lol)
    if (lol_rise_ns < 0.0) lol_rise_ns = $realtime;

  always @(posedge no_mode)
    if (no_mode_rise_ns < 0.0) begin
      no_mode_rise_ns = $realtime;
      no_mode_vctrl = dut.vctrl;
      no_mode_mode = mode_now();
    end

  // Count loop closures and the mode of each
  always @(negedge dut.cp_hold) begin
    closure_freq = dut.freq;
    if (closures < 16) closure_modes[closures] = mode_now();
    closures++;
  end

  function automatic real since_release_us(real time_ns);
    return (time_ns - released_ns) * 1.0e-3;
  endfunction

  function automatic string when(real time_ns);
    if (time_ns < 0.0) return "never";
    return $sformatf("%.3f us", since_release_us(time_ns));
  endfunction

  // Reset, release and set N
  task automatic start(input int n);
    clear_history();
    rst_n = 1'b0;
    #30;
    @(negedge dut.clk);
    rst_n = 1'b1;
    released_ns = $realtime;

    // Write N once the registers are out of their synchronised reset
    if (n != 30) begin
      repeat (4) @(posedge dut.clk);
      write_register(4'h0, n - 16);
    end
  endtask

  task automatic run_until(real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  task automatic wait_locked(real limit_ns);
    while (locked !== 1'b1 && $realtime < limit_ns) @(posedge dut.clk);
  endtask

  task automatic wait_no_mode(real limit_ns);
    while (no_mode !== 1'b1 && $realtime < limit_ns) @(posedge dut.clk);
  endtask

  // Read the search table from the registers
  int table_f0 [3];
  int table_gain0 [3];
  int table_slope [3];
  int table_span_up;
  int table_span_down;
  int table_reserve;

  task automatic read_table();
    for (int m = 0; m < 3; m++) begin
      read_register(4'h4 + m);
      table_f0[m] = read_value;
      read_register(4'h7 + m);
      table_gain0[m] = read_value;
      read_register(4'hA + m);
      table_slope[m] = $signed(read_value);
    end
    read_register(4'hD);
    table_span_up = read_value;
    read_register(4'hE);
    table_span_down = read_value;
    read_register(4'hF);
    table_reserve = read_value;
  endtask

  // Reach of a mode by the table, as in doc/logic.md
  function automatic bit table_reaches(int mode, int delta, bit with_reserve);
    longint mean_gain;
    longint span;
    longint distance;
    mean_gain = 1024 * table_gain0[mode] + table_slope[mode] * delta;
    span = delta >= 0 ? table_span_up : table_span_down;
    if (with_reserve) span = span > table_reserve ? span - table_reserve : 0;
    distance = delta < 0 ? -delta : delta;
    return mean_gain > 0 && 50000 * distance <= mean_gain * span;
  endfunction

  // First mode of the search plan at N
  function automatic int planned_mode(int n);
    int best;
    int best_key;
    int delta;
    int key;
    best = -1;
    best_key = 0;
    for (int m = 0; m < 3; m++) begin
      delta = 256 * n - 6144 - 16 * table_f0[m];
      if (table_reaches(m, delta, 1'b0)) begin
        key = (delta < 0 ? -delta : delta) + (table_reaches(m, delta, 1'b1) ? 0 : 1 << 20);
        if (best < 0 || key < best_key) begin
          best = m;
          best_key = key;
        end
      end
    end
    return best;
  endfunction

  // Settled phase error over the last quarter of settle entries
  real settled_error_s;
  int  settled_count;

  task automatic settle(int cycles);
    real sum;
    int  used;
    sum = 0.0;
    used = 0;
    for (int k = 0; k < cycles; k++) begin
      @(dut.entries);
      if (k >= cycles - cycles / 4 && dut.error_valid) begin
        sum = sum + dut.error_s;
        used++;
      end
    end
    settled_count = used;
    settled_error_s = used > 0 ? sum / used : 0.0;
  endtask

  // Cold start for the wrapper, prints results and checks nothing
  task automatic run_cold();
    int  n;
    real limit_ns;
    int  settle_cycles;
    n = $rtoi(option("n", 30));
    limit_ns = option("limit_cycles", 4000) * period_ns;
    settle_cycles = $rtoi(option("settle_cycles", 400));
    start(n);
    wait_locked(released_ns + limit_ns);
    if (locked === 1'b1) begin
      settle(settle_cycles);
      $display("result lock_s %.6e", (locked_rise_ns - released_ns) * 1.0e-9);
      $display("result mode %0d", lock_mode);
      $display("result code %0d", lock_code);
      if (lock_error_valid) $display("result error_at_lock_s %.6e", lock_error_s);
      else $display("result error_at_lock_s none");
      if (settled_count > 0) $display("result settled_error_s %.6e", settled_error_s);
      else $display("result settled_error_s none");
      $display("result locked_falls %0d", locked_falls);
    end else begin
      $display("result lock_s none");
      $display("result mode %0d", mode_now());
      $display("result code %0d", dut.cp_code);
      $display("result error_at_lock_s none");
      $display("result settled_error_s none");
      $display("result locked_falls 0");
    end
    $display("result no_mode %0d", no_mode === 1'b1);
    $display("result lol %0d", lol === 1'b1);
  endtask

  // Cold start to lock, at typical parameters
  task automatic case_cold(int n);
    real difference_ps;
    int  planned;
    start(n);
    wait_locked(released_ns + 20000.0);
    check(locked === 1'b1, "locked rose within 20 us");
    if (locked !== 1'b1) return;
    $display("info %s locked at %.3f us in mode %0d code %0d at %.4f V", case_name,
             since_release_us(locked_rise_ns), lock_mode, lock_code, lock_vctrl);
    check(lock_p == n - 16, $sformatf("p is N-16 at lock (%0d)", lock_p));
    check(since_release_us(locked_rise_ns) <= 5.0,
          $sformatf("locked within 5 us (%.3f us)", since_release_us(locked_rise_ns)));
    settle(400);
    difference_ps = (lock_error_s - settled_error_s) * 1.0e12;
    check(lock_error_valid && settled_count > 0 && difference_ps <= 10.0 && difference_ps >= -10.0,
          $sformatf("phase error at lock %.2f ps within 10 ps of settled %.2f ps",
                    lock_error_s * 1.0e12, settled_error_s * 1.0e12));
    check(locked_falls == 0 && lol !== 1'b1 && no_mode !== 1'b1, "locked held 2 us, no lol, no no_mode");
    check(lock_in_window, $sformatf("vctrl inside the vwin window at lock (%.4f V)", lock_vctrl));

    // Count the table's mode first, and lock in it or in the neighbour the midpoint moved to
    read_table();
    planned = planned_mode(n);
    check(planned >= 0 && counted >= 1 && counted_modes[0] == planned
          && ((lock_mode == planned && counted == 1)
              || (counted == 2 && closures == 1 && counted_modes[1] == lock_mode
                  && (lock_mode == planned - 1 || lock_mode == planned + 1))),
          $sformatf("locked in mode %0d after counting %0d mode(s) from mode %0d, the table's mode %0d",
                    lock_mode, counted, counted >= 1 ? counted_modes[0] : -1, planned));
  endtask

  // Oscillator capped short of the target in every mode
  task automatic case_capped(int n, real short_hz, bit expect_second_mode);
    dut.u_oscillator.retune();
    dut.u_oscillator.cap_hz = n * 200.0e6 - short_hz;
    dut.u_oscillator.retune();
    start(n);
    run_until(released_ns + 15000.0);
    $display("info %s closures %0d, lol at %s, no_mode at %s", case_name, closures,
             when(lol_rise_ns), when(no_mode_rise_ns));
    check(locked_rises == 0, "locked never rose in 15 us");
    check((no_mode_rise_ns >= 0.0 && since_release_us(no_mode_rise_ns) <= 12.0)
          || (lol_rise_ns >= 0.0 && since_release_us(lol_rise_ns) <= 12.0), "lol or no_mode within 12 us");
    check(no_mode === 1'b1 && dut.cp_hold === 1'b1, "no_mode set and the loop parked at 15 us");
    if (expect_second_mode)
      check(closures >= 2 && closure_modes[1] != closure_modes[0],
            $sformatf("failure moved to another mode (modes %0d then %0d)", closure_modes[0], closure_modes[1]));
  endtask

  // Bands x 1.025, lock at N = 29, then a write of p = 14
  task automatic case_rewrite();
    real write_ns;
    for (int mode = 0; mode < 3; mode++) dut.u_oscillator.scale[mode] = 1.025;
    dut.u_oscillator.retune();
    start(29);
    wait_locked(released_ns + 10000.0);
    check(locked === 1'b1, $sformatf("locked at N=29 (mode %0d)", lock_mode));
    if (locked !== 1'b1) return;
    write_register(4'h0, 8'd14);
    write_ns = $realtime;
    clear_history();
    repeat (4) @(posedge dut.clk);
    check(locked !== 1'b1 && dut.preset === 1'b1, "the write of p cleared locked and restarted preset");
    wait_locked(write_ns + 10000.0);
    check(locked === 1'b1 && (locked_rise_ns - write_ns) * 1.0e-3 <= 5.0,
          $sformatf("locked again within 5 us of the write (%.3f us)", (locked_rise_ns - write_ns) * 1.0e-3));
    check(lock_mode == 1 && dut.p === 4'd14, $sformatf("relocked in mode 1 at p=14 (mode %0d)", lock_mode));
  endtask

  // Bands x 0.98 at N = 30, near the slow corner's curves
  // The reset table predicts mode 1, which cannot reach 6.0 GHz here, so the midpoint must move to
  // mode 2, which locks near 0.40 V with its reserve.
  task automatic case_slow_bands();
    for (int mode = 0; mode < 3; mode++) dut.u_oscillator.scale[mode] = 0.98;
    dut.u_oscillator.retune();
    start(30);
    wait_locked(released_ns + 10000.0);
    $display("info %s closures %0d (first in mode %0d), locked at %s in mode %0d, no_mode at %s", case_name,
             closures, closure_modes[0], when(locked_rise_ns), lock_mode, when(no_mode_rise_ns));
    check(locked === 1'b1 && since_release_us(locked_rise_ns) <= 5.0,
          $sformatf("locked within 5 us (%s)", when(locked_rise_ns)));
    check(closures >= 1 && closure_modes[0] == 2 && lock_mode == 2, "closed and locked in mode 2");
    check(locked === 1'b1 && dut.in_lo === 1'b1 && dut.in_hi === 1'b1, "vctrl inside the vwin window at lock");
  endtask

  localparam real FAST_BANDS_BELOW_V = 0.0125;

  // Bands scaled up at N = 29, near the fast corner's curves
  // The scale puts mode 1's lock 12.5 mV below vwin_lo on the fitted curve, as at the fast corner,
  // and its midpoint reading comes out low while preset is still raising vctrl. The midpoint must
  // leave it for mode 0, because a reserve move after closure costs about 3 us.
  task automatic case_fast_bands();
    real band_scale;
    band_scale = option("band_scale", 29 * model_params::get("ref_hz")
                        / dut.u_oscillator.curve(1, model_params::get("vwin_lo") - FAST_BANDS_BELOW_V));
    $display("info %s bands x %.4f", case_name, band_scale);
    for (int mode = 0; mode < 3; mode++) dut.u_oscillator.scale[mode] = band_scale;
    dut.u_oscillator.retune();
    start(29);
    wait_locked(released_ns + 10000.0);
    $display("info %s closures %0d (first in mode %0d), locked at %s in mode %0d, no_mode at %s", case_name,
             closures, closure_modes[0], when(locked_rise_ns), lock_mode, when(no_mode_rise_ns));
    check(locked === 1'b1 && since_release_us(locked_rise_ns) <= 5.0,
          $sformatf("locked within 5 us (%s)", when(locked_rise_ns)));
    check(closures == 1 && closure_modes[0] == 0 && lock_mode == 0, "closed once and locked in mode 0");
    check(locked === 1'b1 && dut.in_lo === 1'b1 && dut.in_hi === 1'b1, "vctrl inside the vwin window at lock");
  endtask

  // Bands scaled at N = 30 so that no mode reaches the target inside the pump window
  // The top mode ends 1% short of 6.0 GHz at the top of the pump window, where calibration cannot
  // succeed.
  localparam real NO_MODE_SHORT = 0.01;

  task automatic case_no_mode();
    real band_scale;
    real target_hz;
    bit  covered;
    target_hz = 30 * model_params::get("ref_hz");
    band_scale = option("band_scale", (1.0 - NO_MODE_SHORT) * target_hz
                        / dut.u_oscillator.curve(2, model_params::get("vdd") - PUMP_HEADROOM_V));
    for (int mode = 0; mode < 3; mode++) dut.u_oscillator.scale[mode] = band_scale;
    dut.u_oscillator.retune();
    covered = 1'b0;
    for (int mode = 0; mode < 3; mode++) covered |= lock_point(mode, target_hz) >= 0.0;
    $display("info %s bands x %.4f", case_name, band_scale);
    check(!covered, "no mode reaches 6.0 GHz inside the pump window (bench sanity)");
    start(30);
    run_until(released_ns + 10000.0);
    $display("info %s no_mode at %s in mode %0d at %.4f V, closures %0d, locked rises %0d", case_name,
             when(no_mode_rise_ns), no_mode_mode, no_mode_vctrl, closures, locked_rises);
    check(locked_rises == 0, "locked low for 10 us");
    check(no_mode === 1'b1, "no_mode set at 10 us");
  endtask

  // Only mode 2 reaches the target, 30 mV above vwin_hi at N = 30
  // With no mode above it the lock stands without its reserve, and window_out reports it.
  localparam real WINDOW_EDGE_ABOVE_V = 0.030;

  task automatic case_window_edge();
    real band_scale;
    bit  window_out;
    band_scale = option("band_scale", 30 * model_params::get("ref_hz")
                        / dut.u_oscillator.curve(2, model_params::get("vwin_hi") + WINDOW_EDGE_ABOVE_V));
    for (int mode = 0; mode < 3; mode++) dut.u_oscillator.scale[mode] = band_scale;
    dut.u_oscillator.retune();
    $display("info %s bands x %.4f, lock points %.4f, %.4f, %.4f V", case_name, band_scale,
             lock_point(0, 30 * model_params::get("ref_hz")), lock_point(1, 30 * model_params::get("ref_hz")),
             lock_point(2, 30 * model_params::get("ref_hz")));
    start(30);
    wait_locked(released_ns + 15000.0);
    if (locked === 1'b1) #1000;
    read_register(4'h1);
    window_out = read_value[3];
    $display("info %s closures %0d (modes %0d, %0d), locked at %s in mode %0d at %.4f V, status %b", case_name,
             closures, closure_modes[0], closure_modes[1], when(locked_rise_ns), lock_mode, lock_vctrl, read_value);
    check(locked === 1'b1 && lock_mode == 2 && no_mode !== 1'b1, "locked in mode 2, no_mode low");
    check(locked === 1'b1 && lock_vctrl > model_params::get("vwin_hi"), "vctrl above vwin_hi at lock");
    check(window_out === 1'b1 && locked_falls == 0, "window_out set, locked held");
  endtask

  // Lock voltage of a mode on the model's curve, -1 where it does not reach the target in the pump window
  function automatic real lock_point(int mode, real target_hz);
    real low;
    real high;
    real middle;
    low = PUMP_LOW_V;
    high = model_params::get("vdd") - PUMP_HEADROOM_V;
    if (dut.u_oscillator.frequency(mode, 1'b1, low) > target_hz
        || dut.u_oscillator.frequency(mode, 1'b1, high) < target_hz) return -1.0;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (dut.u_oscillator.frequency(mode, 1'b1, middle) < target_hz) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Cold start at a band position, judged against the lock points on the model's curves
  // Locked must rise wherever a mode locks inside the pump window, and inside vwin where a mode
  // locks there.
  task automatic cold_at_bands(int n);
    real lock_v [3];
    bit  covered;
    bit  settles_inside;
    real vwin_lo_v;
    real vwin_hi_v;
    vwin_lo_v = model_params::get("vwin_lo");
    vwin_hi_v = model_params::get("vwin_hi");
    covered = 1'b0;
    settles_inside = 1'b0;
    for (int mode = 0; mode < 3; mode++) begin
      lock_v[mode] = lock_point(mode, n * model_params::get("ref_hz"));
      covered |= lock_v[mode] >= 0.0;
      settles_inside |= lock_v[mode] > vwin_lo_v && lock_v[mode] < vwin_hi_v;
    end
    $display("info %s N = %0d, start %.1f cycles, lock points %.4f, %.4f, %.4f V, vwin %.4f to %.4f V", case_name,
             n, dut.u_oscillator.start_cycles, lock_v[0], lock_v[1], lock_v[2], vwin_lo_v, vwin_hi_v);
    start(n);
    wait_locked(released_ns + 20000.0);
    $display("info %s midpoint reading %0d, counted %0d (first mode %0d), closures %0d (modes %0d, %0d, %0d), locked at %s in mode %0d at %.4f V, no_mode at %s",
             case_name, midpoint_reading, counted, counted_modes[0], closures, closure_modes[0], closure_modes[1],
             closure_modes[2], when(locked_rise_ns), lock_mode, lock_vctrl, when(no_mode_rise_ns));
    check(covered, "a mode locks inside the pump window (bench sanity)");
    check(locked === 1'b1, $sformatf("locked rose within 20 us (%s)", when(locked_rise_ns)));
    check(no_mode !== 1'b1, "no_mode low");
    if (settles_inside)
      check(locked === 1'b1 && lock_in_window, $sformatf("locked inside the vwin window (mode %0d at %.4f V)",
                                                        lock_mode, lock_vctrl));
  endtask

  // Bands where tt silicon at 125 C puts them, about x 0.988 at N = 30 on the typical fit
  task automatic case_hot_bands();
    real band_scale;
    band_scale = option("band_scale", 0.988);
    $display("info %s bands x %.4f", case_name, band_scale);
    for (int mode = 0; mode < 3; mode++) dut.u_oscillator.scale[mode] = band_scale;
    dut.u_oscillator.retune();
    cold_at_bands(30);
  endtask

  // Bands as at tt, 125 C and 1.14 V: mode 1 locks inside vwin, mode 2 below vwin_lo
  // Each mode is scaled on its own so that mode 1 locks 15 mV inside vwin_hi and mode 2 15 mV
  // below vwin_lo at N = 30.
  localparam real HOT_LOW_VDD_MARGIN_V = 0.015;

  task automatic case_hot_low_vdd();
    real target_hz;
    target_hz = 30 * model_params::get("ref_hz");
    dut.u_oscillator.scale[1] = target_hz
                                / dut.u_oscillator.curve(1, model_params::get("vwin_hi") - HOT_LOW_VDD_MARGIN_V);
    dut.u_oscillator.scale[2] = target_hz
                                / dut.u_oscillator.curve(2, model_params::get("vwin_lo") - HOT_LOW_VDD_MARGIN_V);
    dut.u_oscillator.scale[0] = dut.u_oscillator.scale[1];
    $display("info %s bands x %.4f, %.4f, %.4f", case_name, dut.u_oscillator.scale[0], dut.u_oscillator.scale[1],
             dut.u_oscillator.scale[2]);
    dut.u_oscillator.retune();
    cold_at_bands(30);
  endtask

  // fbclk held low from reset
  task automatic case_fbclk_low();
    forced_zero = 1'b0;
    force dut.fbclk = forced_zero;
    start(30);
    wait_no_mode(released_ns + 3000.0);
    run_until(released_ns + 3000.0);
    check(no_mode_rise_ns >= 0.0 && since_release_us(no_mode_rise_ns) <= 3.0,
          $sformatf("no_mode within 3 us (%s)", when(no_mode_rise_ns)));
    check(locked_rises == 0, "locked never rose");
    release dut.fbclk;
  endtask

  // Divider stalled after lock
  task automatic case_fbclk_stop();
    real stop_ns;
    start(30);
    wait_locked(released_ns + 10000.0);
    check(locked === 1'b1, "locked before the stall");
    if (locked !== 1'b1) return;
    #(20.0 * period_ns);
    dut.u_divider.stall = 1'b1;
    stop_ns = $realtime;
    run_until(stop_ns + 500.0);
    check(lol_rise_ns >= stop_ns && locked !== 1'b1,
          $sformatf("lol and locked low within 0.5 us of the stall (lol at %s)", when(lol_rise_ns)));
    dut.u_divider.stall = 1'b0;
  endtask

  // Drop fb pulses in pairs after lock
  // A pair loses one whole fbclk cycle and leaves fbclk's phase against clk as it was. The sampled
  // difference can still lag the true one by a count, because the phase error at the baseline may
  // have the other sign from the error after the pair, and then the third pair is the one that
  // gives lol. The synchroniser, the comparison and the sequencer take 3 to 4 clk cycles.
  localparam int SLIP_PAIRS = 4;
  localparam int SLIP_WATCH_CYCLES = 100;
  localparam int LOL_LATENCY_CYCLES = 6;

  function automatic int magnitude(int value);
    return value < 0 ? -value : value;
  endfunction

  task automatic case_slip();
    int  pairs;
    int  peak;
    int  true_peak;
    bit  reached;
    real dropped_ns;
    real reached_ns;
    start(30);
    wait_locked(released_ns + 10000.0);
    check(locked === 1'b1, "locked before the first pair");
    if (locked !== 1'b1) return;
    #(20.0 * period_ns);
    $display("info %s at lock: sampled difference %0d, true difference %0d", case_name, sampled_running,
             reference_running);
    check(sampled_running >= -1 && sampled_running <= 1, "sampled difference within 1 at lock");
    reached = 1'b0;
    pairs = 0;
    while (!reached && pairs < SLIP_PAIRS) begin
      dut.u_divider.drop = 2;
      pairs++;
      wait (dut.u_divider.drop == 0);
      dropped_ns = $realtime;

      // Watch the differences until lol or for 1 us
      peak = 0;
      true_peak = 0;
      reached_ns = -1.0;
      for (int k = 0; k < SLIP_WATCH_CYCLES && lol !== 1'b1; k++) begin
        @(posedge dut.clk);
        #(0.5 * period_ns);
        peak = magnitude(sampled_running) > peak ? magnitude(sampled_running) : peak;
        true_peak = magnitude(reference_running) > true_peak ? magnitude(reference_running) : true_peak;
        if (peak >= 2 && reached_ns < 0.0) reached_ns = $realtime - 0.5 * period_ns;
      end
      run_until(dropped_ns + SLIP_WATCH_CYCLES * 2.0 * period_ns);
      $display("info %s pair %0d: largest sampled difference %0d, true %0d, lol %b at %s, locked %b",
               case_name, pairs, peak, true_peak, lol, when(lol_rise_ns), locked);
      check(peak - true_peak >= -1 && peak - true_peak <= 1,
            $sformatf("pair %0d: sampled difference within 1 of the true one", pairs));
      if (peak >= 2) begin
        reached = 1'b1;
        check(lol === 1'b1 && lol_rise_ns >= reached_ns
              && lol_rise_ns <= reached_ns + LOL_LATENCY_CYCLES * 2.0 * period_ns && locked !== 1'b1,
              $sformatf("pair %0d: lol within %0d clk cycles of the difference reaching 2 (%.1f ns), locked low",
                        pairs, LOL_LATENCY_CYCLES, lol_rise_ns < 0.0 ? -1.0 : lol_rise_ns - reached_ns));
      end else begin
        check(lol !== 1'b1 && locked === 1'b1,
              $sformatf("pair %0d: no lol with the sampled difference within %0d", pairs, peak));
        if (lol === 1'b1) reached = 1'b1;
      end
    end
    check(reached, $sformatf("the sampled difference reached 2 within %0d pairs (bench sanity)", SLIP_PAIRS));
  endtask

  // Drift the curves while locked until vctrl is 20 mV below vwin_lo
  // The shift follows the lock point, because the search can leave more reserve than the 105 mV of
  // temperature drift, and then a fixed shift never leaves the window.
  localparam real DRIFT_PAST_V = 0.020;
  localparam real DRIFT_STEP_NS = 80.0;

  task automatic case_drift();
    int  mode;
    int  code;
    int  closures_at_lock;
    int  steps;
    real start_v;
    bit  window_out;
    start(29);
    wait_locked(released_ns + 10000.0);
    check(locked === 1'b1, "locked before the drift");
    if (locked !== 1'b1) return;
    mode = mode_now();
    code = dut.cp_code;
    closures_at_lock = closures;
    start_v = dut.vctrl;
    steps = $rtoi((start_v - model_params::get("vwin_lo") + DRIFT_PAST_V) * 1.0e3) + 1;
    $display("info %s shift %0d mV from %.4f V", case_name, steps, start_v);
    for (int step = 1; step <= steps; step++) begin
      #(DRIFT_STEP_NS);
      dut.u_oscillator.retune();
      dut.u_oscillator.shift_v = -1.0e-3 * step;
      dut.u_oscillator.retune();
    end
    #1000;
    read_register(4'h1);
    window_out = read_value[3];
    $display("info %s vctrl %.4f V, in_lo %b, status %b", case_name, dut.vctrl, dut.in_lo, read_value);
    check(dut.in_lo === 1'b0, "vctrl left the vwin window (bench sanity)");
    check(window_out === 1'b1, "window_out set");
    check(locked_falls == 0 && locked === 1'b1 && lol !== 1'b1, "locked held, no lol");
    check(mode_now() == mode && dut.cp_code === code && closures == closures_at_lock
          && dut.cp_hold === 1'b0 && dut.preset === 1'b0, "mode, code and loop unchanged");
  endtask

  localparam real RESERVE_BELOW_V = 0.030;

  // First mode lacks the reserve
  // Mode 1's gain is tilted about vmid, so its count at vmid is unchanged but it locks at N = 29
  // 30 mV below vwin_lo on the fitted curve.
  task automatic case_reserve();
    real centre;
    centre = dut.u_oscillator.curve(1, model_params::get("vmid"));
    dut.u_oscillator.gain[1] = (29 * model_params::get("ref_hz") - centre)
                               / (dut.u_oscillator.curve(1, model_params::get("vwin_lo") - RESERVE_BELOW_V) - centre);
    $display("info %s mode 1 gain tilted to %.4f", case_name, dut.u_oscillator.gain[1]);
    dut.u_oscillator.retune();
    start(29);
    wait_locked(released_ns + 15000.0);
    $display("info %s closures %0d (modes %0d, %0d), locked at %s in mode %0d", case_name, closures,
             closure_modes[0], closure_modes[1], when(locked_rise_ns), lock_mode);
    check(locked === 1'b1, "locked rose");
    check(closures >= 2 && closure_modes[0] == 1, "the first closure was in mode 1, then another");
    check(lock_mode == 0 && locked_rises == 1, "locked rose only in mode 0");
    check(dut.in_lo === 1'b1 && dut.in_hi === 1'b1, "vctrl inside the vwin window at lock");
  endtask

  // The mode on the reserve side fails its own count
  // The bands sit as in hot_bands (x 0.988 at N = 30), where mode 1 locks above vwin_hi, and mode 2
  // is moved up until its lowest point lies 3% above 6.0 GHz. Its count rules it out before a
  // closure, so the loop keeps mode 1: closed again with its code when it had locked, or counted
  // again when the midpoint left it.
  localparam real RESERVE_BACK_ABOVE = 0.03;

  task automatic case_reserve_back();
    real target_hz;
    bit  window_out;
    target_hz = 30 * model_params::get("ref_hz");
    dut.u_oscillator.scale[0] = 0.988;
    dut.u_oscillator.scale[1] = 0.988;
    dut.u_oscillator.scale[2] = (1.0 + RESERVE_BACK_ABOVE) * target_hz / dut.u_oscillator.curve(2, PUMP_LOW_V);
    dut.u_oscillator.retune();
    $display("info %s bands x %.4f, %.4f, %.4f, start %.1f cycles, lock points %.4f, %.4f, %.4f V", case_name,
             dut.u_oscillator.scale[0], dut.u_oscillator.scale[1], dut.u_oscillator.scale[2],
             dut.u_oscillator.start_cycles, lock_point(0, target_hz), lock_point(1, target_hz),
             lock_point(2, target_hz));
    start(30);
    wait_locked(released_ns + 20000.0);
    if (locked === 1'b1) #1000;
    read_register(4'h1);
    window_out = read_value[3];
    $display("info %s midpoint reading %0d, closures %0d (modes %0d, %0d, %0d), locked at %s in mode %0d at %.4f V, status %b",
             case_name, midpoint_reading, closures, closure_modes[0], closure_modes[1], closure_modes[2],
             when(locked_rise_ns), lock_mode, lock_vctrl, read_value);
    check(locked === 1'b1 && lock_mode == 1 && no_mode !== 1'b1, "locked in mode 1, no_mode low");
    check(closures >= 1 && closure_modes[0] == 1 && (closures == 1 || closure_modes[1] == 1), "mode 2 never closed");
    check(locked === 1'b1 && lock_vctrl > model_params::get("vwin_hi") && window_out === 1'b1 && locked_falls == 0,
          "vctrl above vwin_hi at lock, window_out set, locked held");
  endtask

  // Trim count over swept start phases
  // The filter starts at vmid, so the oscillator runs at exactly f(vmid) during the count.
  task automatic case_trim_phase();
    int  phases;
    int  reading;
    int  gain0;
    int  slope;
    int  expected_code;
    int  delta;
    int  code_gain;
    real ideal;
    real worst;
    real vmid_v;
    phases = 16;
    worst = 0.0;
    vmid_v = model_params::get("vmid");
    for (int k = 0; k < phases; k++) begin
      rst_n = 1'b0;
      #30;
      dut.u_filter.preload(vmid_v, vmid_v);
      dut.u_divider.threshold = dut.phase + 16.0 + 60.0 * k / phases;
      start(30);
      while (closures == 0 && $realtime < released_ns + 5000.0) @(posedge dut.clk);
      read_register(4'h3);
      reading = read_value + 128;
      ideal = 256.0 * closure_freq / (30 * 200.0e6);
      if ((reading - ideal > worst) || (ideal - reading > worst))
        worst = reading > ideal ? reading - ideal : ideal - reading;
      delta = 30 * (256 - reading);
      // take the trim's own line from mode_math, not the register table
      case (closure_modes[0])
        0: begin
          if (delta < 0) begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_DOWN_MODE0;
            slope = dut.u_ctrl.sequencer.math.TRIM_DOWN_MODE0;
          end else if (delta >= dut.u_ctrl.sequencer.math.TRIM_KNEE_MODE0) begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_FAR_MODE0;
            slope = dut.u_ctrl.sequencer.math.TRIM_FAR_MODE0;
          end else begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_UP_MODE0;
            slope = dut.u_ctrl.sequencer.math.TRIM_UP_MODE0;
          end
        end
        1: begin
          if (delta < 0) begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_DOWN_MODE1;
            slope = dut.u_ctrl.sequencer.math.TRIM_DOWN_MODE1;
          end else if (delta >= dut.u_ctrl.sequencer.math.TRIM_KNEE_MODE1) begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_FAR_MODE1;
            slope = dut.u_ctrl.sequencer.math.TRIM_FAR_MODE1;
          end else begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_UP_MODE1;
            slope = dut.u_ctrl.sequencer.math.TRIM_UP_MODE1;
          end
        end
        default: begin
          if (delta < 0) begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_DOWN_MODE2;
            slope = dut.u_ctrl.sequencer.math.TRIM_DOWN_MODE2;
          end else if (delta >= dut.u_ctrl.sequencer.math.TRIM_KNEE_MODE2) begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_FAR_MODE2;
            slope = dut.u_ctrl.sequencer.math.TRIM_FAR_MODE2;
          end else begin
            gain0 = dut.u_ctrl.sequencer.math.TRIM_GAIN0_UP_MODE2;
            slope = dut.u_ctrl.sequencer.math.TRIM_UP_MODE2;
          end
        end
      endcase
      code_gain = 512 * gain0 + slope * delta;
      expected_code = 1;
      for (int j = 1; j <= 14; j++)
        if (code_gain > 0 && (2 * j + 1) * 150 * code_gain <= 5647718 * 30) expected_code++;
      if (code_gain <= 0) expected_code = 15;
      check(closures > 0 && (reading - ideal) <= 1.0 && (ideal - reading) <= 1.0,
            $sformatf("phase %0d: count %0d within one of %.2f", k, reading, ideal));
      check(dut.cp_code == expected_code,
            $sformatf("phase %0d: code %0d follows the trim rule (%0d)", k, dut.cp_code, expected_code));
    end
    $display("info %s worst count error %.2f", case_name, worst);
  endtask

  initial begin
    period_ns = 1.0e9 / model_params::get("ref_hz");
    failures = 0;
    checks = 0;
    addr = 4'd0;
    wdata = 8'd0;
    we = 1'b0;
    re = 1'b0;
    rst_n = 1'b0;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "pll_tb: give +case=NAME");
    #0;
    dut.u_oscillator.start_cycles = option("start_cycles", 0.0);
    if (case_name == "step") run_step();
    else if (case_name == "cold") run_cold();
    else if (case_name == "cold_n30") case_cold(30);
    else if (case_name == "cold_n29") case_cold(29);
    else if (case_name == "capped_46") case_capped(30, 46.0e6, 1'b0);
    else if (case_name == "capped_70") case_capped(30, 70.0e6, 1'b0);
    else if (case_name == "next_mode") case_capped(29, 46.0e6, 1'b1);
    else if (case_name == "rewrite_p") case_rewrite();
    else if (case_name == "slow_bands") case_slow_bands();
    else if (case_name == "fast_bands") case_fast_bands();
    else if (case_name == "no_mode") case_no_mode();
    else if (case_name == "fbclk_low") case_fbclk_low();
    else if (case_name == "fbclk_stop") case_fbclk_stop();
    else if (case_name == "slip") case_slip();
    else if (case_name == "drift") case_drift();
    else if (case_name == "reserve") case_reserve();
    else if (case_name == "reserve_back") case_reserve_back();
    else if (case_name == "window_edge") case_window_edge();
    else if (case_name == "trim_phase") case_trim_phase();
    else if (case_name == "hot_bands") case_hot_bands();
    else if (case_name == "hot_low_vdd") case_hot_low_vdd();
    else if (case_name == "hot_fit") cold_at_bands(30);
    else $fatal(1, "pll_tb: unknown case %s", case_name);
    $display("case %s failures %0d checks %0d", case_name, failures, checks);
    $display("done");
    $finish;
  end

endmodule
