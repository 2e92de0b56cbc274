Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each row below is a fault that they showed with a
failing case, the fix that went into the plan, and the test or run of this
project that covers it. Where the part that covers a row is not built yet, the
row names its entry in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Band centres of 5.55, 5.90 and 6.25 GHz cannot come from this
       transformer. Shorting a ring only raises the roots, both one-ring
       states give the same roots, and the upper root is
       secondary-dominant and hardly tunes, so a 400 MHz gap opens around
       6.0 GHz.
     - high
     - Three primary-dominant modes (rings open, ring A shorted, both
       shorted), the secondary tuned about 1.3 times above the primary,
       kp² of 0.08 to 0.10.
     - ``tests/test_modes.py`` (known answer with the chosen L, C, kp and
       detuning); ``vco`` bench at every corner (``fmin_ghz``,
       ``fmax_ghz``, ``overlap_mhz``).
   * - R2
     - A gm pair under 1 mA cannot make the upper root start before the
       lower one, so a band built on the upper root never oscillates.
     - high
     - No band uses the upper root. The gm pair stays small and only pulls
       the frequency.
     - ``vco`` bench starts each state from a kick on the primary and
       again on the secondary and prints which root oscillated;
       ``multiport_roots`` gives the conductance each root needs.
   * - R3
     - The switch capacitance of an open ring reflects enough reactance to
       move the bands by 2 to 3.5%, so the ideal forms misplace them.
     - low
     - Predict the bands from det(Ypas + Yact) = 0 with the switches' on
       and off impedances at the oscillation frequency, printed beside
       the ideal forms.
     - ``tests/test_modes.py`` (a vanishing switch capacitance gives back
       the unequal-tank roots); ``make vco`` prints the prediction beside
       each measured curve.
   * - R4
     - Loop benches started with vctrl at vmid, 30 to 170 MHz away from
       N × 200 MHz, so settling took 1.1 to 1.6 µs and the ten cycles
       "in lock" counted 29 and 30 alternately.
     - high
     - Every loop run sets both filter nodes by .ic to the lock voltage
       from that corner's own tuning curve. vmid serves only the search.
     - ``lock_tr`` measures the curve, sets the lock voltage and prints
       ``freq_error_mhz`` at t = 0. The settling run of ``loop`` is
       pending (``lock_settle``).
   * - R5
     - A 32-cycle count resolves 3.1% of frequency, so the lock flag rose
       with the phase 50 to 100 ps off, and a loop railed 0.8 to 3% off
       target could read locked.
     - high
     - locked needs 64 consecutive reference cycles of phase_ok from
       lockdet and a running clk/fbclk count difference within ±1; lol is
       that difference reaching 2.
     - ``logic`` bench cases ``capped_46`` and ``capped_70`` (locked never
       rises, no_mode by a stated time) and ``slip`` (pairs of dropped
       feedback pulses after lock give lol); cold-start cases check the
       phase error within 10 ps of its settled value when locked rises;
       ``model`` bench ``lock_us`` at every corner.
   * - R6
     - The cold-start budget had no settling term; an honest flag at the
       slow corner needs 4.8 to 5.1 µs against 5 µs.
     - medium
     - Count the predicted mode first and a neighbour only when 1.5 counts
       off, wait 50 cycles for the bias, and budget 1.6 µs of settling
       (4.0 µs in all).
     - ``model`` bench ``lock_us`` at every corner, worst of N = 29 and
       30 (real-number model around the RTL).
   * - R7
     - A change of N from 29 to 30 while locked left the loop railed
       55 MHz short and still flagged locked; a target 0.6 count past the
       top mode passed the no_mode rule.
     - high
     - A write to p restarts preset, search and trim. no_mode when the
       target is outside the chosen mode's reach by the table, or when
       neither that mode nor the next-nearest locks within 3 µs.
     - ``logic`` bench cases ``rewrite_p`` (bands × 1.025, lock at
       N = 29, then p = 14) and ``no_mode`` (bands × 0.91 at N = 30:
       mode 2 still reaches 6.0 GHz, but past vwin_hi, so no_mode is set
       and locked never rises).
   * - R8
     - A stopped fbclk left the counter's handshake waiting forever, so no
       no_mode in search and locked stuck high after lock.
     - medium
     - A time-out in the clk domain 8 cycles after the window closes sets
       the count to 0.
     - ``logic`` bench cases ``fbclk_low`` (held low from reset) and
       ``fbclk_stop`` (stopped after lock).
   * - R9
     - The pump current came from the beta multiplier (×0.7 to ×1.6 over
       the corners), which the count-based trim cannot see, so the
       bandwidth reached 6.3 to 7.0 MHz at the slow corner.
     - high
     - The pump unit current is vmid over an rppd resistor matched to the
       filter R, so Icp·R moves only with vdd. The trim corrects the
       oscillator gain only, in 5 µA steps.
     - ``bias`` bench prints ``iref_ratio``; ``cp`` bench prints the pump
       current at each corner. The model runs with cp_code one step either
       side are pending (``model``).
   * - R10
     - The varactors put 0.5 to 1 pF on vctrl beside a 1 pF C2, so the
       phase margin fell to 59° and the peaking to 2.1 dB at the fast
       corner, N = 30.
     - medium
     - Count the varactors as part of C2: C2 near 0.4 pF, C1 near 33 pF,
       and the model takes vctrl's capacitance from the oscillator bench.
     - ``vco`` bench prints the varactor capacitance on vctrl. The model
       run at fast, N = 30 is pending (``model``).
   * - R11
     - The CML cell was budgeted at 6.6 GHz but the top mode reaches about
       6.86 GHz at the fast corner, so the divider margin was -3.8%.
     - medium
     - Budget the CML cell at 5% above the highest mode frequency at each
       corner (about 6.5, 6.9 and 7.2 GHz) and the first TSPC cell up to
       3.6 GHz.
     - ``divider`` bench (moduli 16, 29, 30 and 31); ``divider_margin``
       is pending (``model``).
   * - R12
     - The filter resistor's jitter is 0.23 to 0.64 ps, not 0.15 ps, and
       the first budget's terms did not add up to its total.
     - low
     - Resistor term 0.45 ps; total 0.8 ps against 1.5 ps.
     - ``tests/test_budget.py``: the kit's resistor noise through the
       closed loop matches the closed form 4π²kT·Kvco·N/Icp within 1%,
       and halving Icp doubles the variance. The model bench prints
       every term (doc/budget.md): the resistor term is 0.25 to 0.56 ps
       over corners and moduli, and model.jitter_ps is 0.922, 1.158 and
       0.748 ps at typ, slow and fast, estimates from device noise
       (design runs on 8b34eb1 and 7d93bdd). The bias block's noise
       through the tail mirror is the largest term, not planned.

Second review
-------------

A second reading of the plan and the specification found two more cases. Both
concern the mode search and the trim in the control logic, which is not built
yet, so each stands in ``signoff/pending`` with the rule that the logic must
follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A mode chosen at one temperature has no reserve for drift after
       lock. At -40 °C and 1.14 V a chip whose mode reads within a count of
       N = 30 locks near the top of the mode, and warming to 125 °C then
       pushes vctrl past the pump's window. In the first-cut oscillator the
       mode-1 lock voltage for 6.0 GHz moves from 0.643 V at -40 °C to
       0.748 V at 125 °C (tt, 1.2 V, ``vco`` bench, schematic), a drift of
       105 mV against a window that ends 0.30 V below vdd.
     - high
     - The search must choose the mode whose lock voltage keeps at least
       the temperature and supply drift to both window edges, and the
       overlap of adjacent modes must exceed that drift.
     - ``logic`` bench cases ``reserve`` (a start whose first mode lacks
       the reserve relocks in the other mode) and ``drift`` (a shift past
       vwin's threshold after lock sets the status bit only); ``leaves``
       bench prints vwin's thresholds at every corner. Still pending:
       ``mode_reserve`` (a transistor run that selects the mode at one
       temperature end and locks at the other).
   * - S2
     - The search count is too coarse for the trim. At N = 30 one count in
       64 clk cycles is 94 MHz, so a reading covers 0 to 187 MHz of offset,
       over which the oscillator gain falls from its peak to about half.
       A start that reads one count high trims the pump for the wrong gain,
       and the bandwidth can fall below 2.5 MHz.
     - medium
     - After the mode is chosen, count again over 128 clk cycles on both
       fbclk edges and trim from that count; judge the bandwidth row at the
       worst reading the count allows.
     - ``logic`` bench case ``trim_phase`` (start phase swept, worst count
       error within one); ``model`` bench judges ``bw_mhz`` and
       ``peaking_db`` at the count and one either side;
       ``tests/test_trim_rtl.py`` compares the RTL's trim with the
       model's.

Review of the first loop
------------------------

The first whole-loop run was read again as a designer would, with a check run
of ``lock_tr`` at typ with the hold switch mended, and the logic and model
plans were recomputed with the first cut's measured figures. Each row below is
one finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The pump's hold switch was a PMOS passing the 0.4 V array gate
       voltage, so after hold fell the pump gave no current and the loop
       drifted until a cycle slipped. An NMOS pass device would still leave
       the 4 pF gate node to recharge from 20 µA for about 100 ns at every
       release.
     - high
     - Hold no longer touches the pump. It parks the detector in reset, so
       both pump currents keep flowing into the dump node and the array
       gates stay on iref; a release waits only for the next reference
       edge.
     - ``cp`` bench at every corner: ``release_ns`` (hold released in a
       transient) and ``hold_leak_na``; ``lock_tr`` at typ.
   * - V2
     - clkout swings 0.21 to 0.97 V at typ and 0.45 to 0.68 V at slow on
       the 200 fF spine, so it is a rail clock only at fast, and the duty
       row alone does not show it.
     - medium
     - Print the swing as a share of vdd beside the duty; stretch row
       ``output_swing`` at 90% of vdd.
     - ``loop`` bench ``swing_pct`` and ``duty_pct`` at every corner
       (49.1% and 48.3% at typ in a design run); ``output_swing`` stays a
       stretch row.
   * - V3
     - lock_tr took 4164 s of CPU for 1.2 µs (11 ms a time point), not the
       planned 10 to 25 minutes, and CI took 76 minutes.
     - medium
     - lock_tr releases the pump 20 ns before the step, with the reference
       aligned to the feedback until then, and stops once the error has
       stayed within 10 ps for 300 ns or at the step plus 1320 ns.
     - ``lock_tr`` prints ``main_stop_ns`` and ``cpu_s``, runs at the
       code the trim picks and sweeps three oscillator points at a time;
       at typ it now stops at 597 ns after 3268 s of ngspice CPU (design
       run on 61a72a0). Every bench prints its simulators' CPU time, and
       the README gives it per bench and corner. A code 9 pre-run was
       slow only on decks from before the 1 Gohm shunt (20 ns of the
       whole PLL in hold take 6128 time points at codes 8 to 11).
   * - V4
     - The cold-start budget charged the trim 0.05 µs, but its 128-cycle
       recount takes 1.28 µs, so slow at N = 30 needs 5.3 µs against 5 µs.
     - high
     - The first window in the predicted mode is 128 cycles with a decision
       at 64; the chosen mode's count sets the trim; the bias wait is 15
       cycles. Budget 4.6 µs.
     - ``model`` bench ``lock_us`` at every corner, N = 29 and 30; logic
       bench cases ``slow_bands`` and ``fast_bands``.
   * - V5
     - One count at vmid is 94 MHz (106 mV of vctrl), so a count cannot
       judge the 105 mV of temperature reserve: a good mode can be rejected
       and a mode 14 mV from the window edge accepted.
     - high
     - A window comparator (vwin) shows the reserve on vctrl after
       settling; the logic changes mode once before locked rises if vctrl
       lies outside it, and only sets a status bit after lock.
     - ``leaves`` bench (vwin thresholds at every corner); ``logic``
       bench cases ``reserve``, ``drift`` and ``no_mode``. Pending:
       ``mode_reserve``.
   * - V6
     - 64 reference cycles of phase_ok within ±40 ps leave 11.6 ps of error
       at typ and 15.9 ps at slow, so the model's 10 ps check fails, and the
       100 MHz logic samples only every other reference cycle.
     - medium
     - lockdet holds a failing cycle through the next; locked needs 64 clk
       cycles (128 reference cycles); the model checks the error within
       10 ps of its settled value.
     - ``leaves`` bench (lockdet's window and hold at every corner);
       ``model`` bench cold start (error at lock within 10 ps of settled).
   * - V7
     - With the oscillator railed 46 or 70 MHz short, the running count
       difference reaches 2 before the 3 µs timer, so lol restarts the
       search in the same mode forever and no_mode never rises.
     - medium
     - Before the first lock in a mode, a failure moves to the next-nearest
       mode that reaches the target, and a failure there sets no_mode.
     - ``logic`` bench cases ``capped_46``, ``capped_70`` and
       ``next_mode``.
   * - V8
     - The recount on both fbclk edges used one window synchronised on
       rising edges, so the falling-edge count always equalled the rising
       one: the resolution was 1/128, not 1/256.
     - low
     - Each edge's counter has its own window synchroniser; the trim's
       ±20% is derived again from 1/256.
     - ``logic`` bench case ``trim_phase``; ``tests/test_trim_rtl.py``.
   * - V9
     - At slow the divider chain miscounts every modulus at 6.6 GHz, and
       its first TSPC cell tops out near a 3.0 GHz clock, below the
       6.39 GHz that mode 2 reaches there.
     - high
     - The chain must divide every modulus up to 5% above the highest mode
       frequency at each corner; the first TSPC cell's swallow timing is
       simulated at slow on its own first.
     - ``divider`` bench at every corner (6.6 GHz, moduli 16, 29, 30 and
       31); ``model`` bench ``div_margin_pct``; ``loop`` bench
       ``count_error`` at slow.
   * - V10
     - With the hold switch mended and nothing else changed, the loop at
       typ locks but holds the feedback 18.4 to 19.2 ps behind the
       reference, so lock_tr's error never comes within 10 ps. The up
       current followed upb, one stage ahead of up, and the output chain's
       rise and fall delays differed by about 20 ps.
     - high
     - Both steering pairs are driven by aligned complementary pairs (a
       transmission-gate and an inverter branch from the same node into
       identical final inverters); a reset delay lets both b nodes
       discharge fully, so both pulses end together; a two-stage buffer
       holds dump within 1.5 mV of vctrl over most of the window; 4 um
       PMOS steering switches; fb squared by a copy of refbuf so both
       detector inputs see the same edge. At the slow lock voltage the
       PMOS-only up switches still sat near threshold with vctrl free
       (+28.8 ps), so both steering pairs became transmission gates with
       a 120u/2.25u up mirror: −0.8 ps at typ and +2.0 ps at fast without
       mismatch (pfdcp, design runs). With lockdet on up, dn and ref the
       fit's free runs put the skew of zero charge at −1.3, +5.5 and
       +2.5 ps at typ, slow and fast, so slow is 0.5 ps beyond the 5 ps
       aim, and one slow mismatch sample reads +26.4 ps (pending:
       static_phase_error). lock_tr at typ ends 1.0 ps from zero.
     - ``cp`` bench ``offset_ps`` and ``charge_fc`` (net charge per cycle
       at zero skew) at every corner; ``lock_tr`` at typ (error at the
       end of the run); ``pfdcp`` bench ``static_error_ps`` with the pump
       driving the real filter, with and without mismatch, at every
       corner.
   * - V11
     - vctrl carries 26.5 mV at 12 GHz, the tank's second harmonic through
       the varactors, with only C2's 0.4 pF beside them.
     - low
     - A 1 kohm rppd (RSV) inside the oscillator cell between vctrl and
       the varactor node, with all of C2 at the pump output. Moving part
       of C2 beside the varactors, as the plan said, changed nothing in
       the schematic (one net) and, once RSV was in, left too little
       capacitance at the pump (C1 below). The loop model counts RSV and
       the capacitance behind it.
     - ``loop`` bench ``ripple_2f0_mv`` at every corner (1.37 mV at the
       pump at typ in a 128 ns whole-PLL design run, against 26.4 mV
       before).

Review of the changes to the plan
---------------------------------

Changes made while the first loop was mended (RSV, the lock detector's rise
test, the trim's target, the midpoint and reserve rules, the slip monitor's
start and the first TSPC cell) were read by a reviewer who had no part in them,
with the specification, the plan and the project's documents, by hand and
with a small loop model. No circuit was run for the review. The slip
monitor's start and the divider change were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With RSV and only 0.10 pF of C2 at the pump, the pump's mean
       charge per cycle at zero skew was −0.66 fC at typ, code 8 (about
       16 ps), against −0.09 fC without RSV, and the pfdcp bench did not
       load the pump that way.
     - major
     - All of C2 back at the pump output (−0.35 fC, 1.37 mV of 2f0 at the
       pump); the pfdcp bench and the settling run put an rppd of RSV's
       size and the capacitance behind it on vctrl.
     - 128 ns whole-PLL design run at typ (doc/vco.md); ``pfdcp`` and
       ``loop`` benches; ``lock_tr``.
   * - C2
     - Fast, N = 29: the midpoint reading of mode 1 sits on a count
       boundary; the loop closed mode 1 3 mV below vwin_lo and moved to
       mode 0 at the reserve check, 6.7 µs in all against 5 µs.
     - major
     - A midpoint reading above the target is judged one count higher,
       because preset is still settling when the count opens (vctrl 42 to
       48 mV below vmid).
     - ``model`` bench ``lock_us`` at fast; ``logic`` bench case
       ``fast_bands``.
   * - C3
     - lockdet loads up and dn with about twice a kit inverter, dn 0.6 µm
       more than up, but the pump and pfdcp benches load them with one
       kit inverter.
     - minor
     - lockdet itself now loads up, dn and ref in the pfdcp bench and in
       the fit's detector runs, and its input devices do in the settling
       run. The worst slow sample then reads +26.4 ps against +24.8 ps
       before. The NOR widths are not balanced yet.
     - ``pfdcp`` bench, 10 samples a corner (design runs on commit
       ec6e244); pending: ``static_phase_error``.
   * - C4
     - Integer codes do not scale: at typ, N = 29 the trim picks code 7
       and 3.5 MHz, and at slow, N = 29 the product is 21% below target,
       outside S2's ±20%.
     - minor
     - The model bench judges every corner, both N and three readings
       rather than scaled figures; S2 is held on the bandwidth row
       itself.
     - ``model`` bench ``bw_mhz`` and ``peaking_db`` at every corner.


Review of the corners and the drawn cell
----------------------------------------

The design was read again at the commit with the first drawing of div23_cml:
the netlists of clkout, cp, pfd and div23_cml, the drawn cell's extraction
table, the open items and a fresh-clone CI run. A reviewer who had no part in
the repairs then worked them through by hand and found five faults in them
(Y1 to Y5), whose fixes are folded into the rows of W1 to W5. Rows that are
still open name their entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - clk_out swings 11.5% of vdd at slow, so the duty is 44.7% and
       dj_pp 8.2 ps. No chain of AC-coupled inverters restores the rails
       there, and the crossings follow the chain's mean.
     - high
     - Seven AC-coupled self-biased inverters tapered at fanout 1.3 to
       1.4 into the 200 fF spine, with a duty loop that compares the mean
       of clk_out (rppd and cap_cmim) with a vdd/2 rppd divider and trims
       the driver's bias. The loop holds the mean, so at slow, where
       clk_out swings 0.21 V and is not symmetric about its mean, the
       duty sits near the row's edge.
     - ``inverter`` bench (fanout 1 and 2 at every corner, doc/clkout.md);
       ``loop`` bench in the CI run on 8c07137: duty 51.0, 54.6 and 50.9%
       at typ, slow and fast, swing 95.4, 14.6 and 100.5%, 23.2 mW at
       typ. With the extracted div23_cml in the loop (CI run on 2b0e404):
       duty 51.0, 56.4 and 50.9%, swing 95.4, 12.3 and 100.5%, 22.99 mW.
       The miss at slow came from the swallow's kick on the vco_buf
       outputs that clkout shares with div23_cml (58 fF a side on the
       extracted cell against 45 fF): once a reference cycle it moves
       their common mode by about 1.4 mV, which clk_out at its smallest
       swing turns into 47.7 to 53.4% within 2 ns. div_buf, a copy of
       vco_buf's output stage, now clocks div23_cml: ``loop`` bench
       design runs on 1f76f9a give duty 50.88, 51.45 and 50.83% at typ,
       slow and fast, swing 95.5, 17.9 and 100.5%, 25.53 mW at typ; the
       ``clkout`` bench prints the divider's clock load and vco_buf's
       balance. Pending: stretch ``output_swing``, ``dj_pp``.
   * - Y1
     - A DC-coupled taper multiplies trip-point offsets at slow while
       the clock shrinks, so it cannot hold the duty.
     - high
     - No DC-coupled stage in clkout. A draft with six DC-coupled stages
       lost the clock at slow (doc/failures.md).
     - ``clkout`` bench at slow on the draft; ``loop`` bench at every
       corner: with the swallow's kick kept off clkout's input by
       div_buf, the mean-sensing loop holds the duty at slow (worst
       period 51.45%, mean 51.3 to 51.4%, design run on 1f76f9a).
   * - W2
     - The first drawing of div23_cml divides to 5.6, 0 and 6.1 GHz at
       typ, slow and fast against 6.6 GHz, with 15 to 28 fF of wiring on
       each latch output.
     - high
     - Redrawn compactly: the latch ring folded (l1 and l2 over l4 and
       l3), multi-finger devices on shared diffusion, the clock pair in
       the middle, loads over their pairs, capacitors and bias resistors
       outside the core, no output track beside its complement. 178.7 fF
       of wiring in all against 291 fF. The chain on that drawing
       miscounted N = 29 and 31 at slow and typ, because modinb lagged
       modin and l1 swallowed twice; the modin inverter is now 3u/1u and
       the static pb track runs between the modin and modinb tracks.
       signoff/boltmodepll.toml simulates the extracted cell.
     - ``cml`` bench on the extracted cell, div23_cml alone: 7.1, 8.8
       and 9.0 GHz at slow, typ and fast; ``divider`` bench on the
       extracted cell: count_error 0 at every corner, from the low point
       to 6.69, 6.93 and 7.18 GHz (design runs on d796fb3; 8, 2 and 0 on
       47eabf8). Every row of vco, divider, model, loop and lock_tr is
       judged on it in the CI run on 2b0e404 (divider count_error 0 at
       every corner, lock_typ 210 ns). duty_cycle at slow moves from 54.0%
       (schematic) to 56.4% (extracted) in the loop design runs on
       d796fb3. Pending: ``boltmodepll:spec:duty_cycle``.
   * - Y2
     - div23_cml needs margin above 6.6 GHz, and at slow each fF of
       output wiring costs about 3 ps of period.
     - medium
     - The wiring was found first on the schematic, then cut in the
       drawing to 6.1 to 10.7 fF a latch output.
     - ``cml`` bench at slow with 4, 6 and 8 fF on each latch output:
       7.1, 7.0 and 6.8 GHz (schematic, e1c8bd0, doc/layout.md).
   * - Y3
     - Lower load resistance raises the cell's self-oscillation and the
       lowest input it divides.
     - medium
     - The speed is taken from less wiring. l1 and l2 loads are raised
       to 0.5 x 2.0 um (from 1.6 um), so their hold pairs have the gain
       to make the balanced state unstable: the cell free-runs at about
       4.5 GHz at slow with no clock and the clock pulls it in from the
       low point. The divider bench gains each corner's lowest mode
       frequency less 3%.
     - ``divider`` bench low point (5.12, 5.22 and 5.32 GHz), count 0 on
       the schematic (4218c8e) and on the extracted cell (d796fb3);
       ``cml`` at 5.0 GHz at slow, schematic and extracted, out of the
       balanced state within 2.5 input cycles (d796fb3).
   * - W3
     - The pump's mirror and cascode drains put hundreds of fF on the
       steering nodes, so the current still settles when the reset pulse
       ends and the charge per ps of skew near lock is 19% low at slow
       and 10% low at fast.
     - high
     - Open. Six sizings of the mirror, cascodes and switches and a
       make-before-break trial did not bring the current within 5% in a
       third of the pulse without breaking the 5% mismatch at the
       window's ends (doc/failures.md). The cp bench now measures it.
       The dump switches at 0.87 of the output switches (for the static
       skew at N = 29, W6) raise the charge per ps of skew at slow and
       lengthen the turn-on there.
     - ``cp`` bench ``settle_share`` and ``skew_gain_5`` at every corner
       (1.81, 1.63, 1.35 and 0.955, 0.818, 0.885 at typ, slow and fast on
       8e4a1e0; settle_up_ps 344.2, 553.5, 208.8 and skew_gain_5 1.001,
       0.853, 0.908 on 7f3ff80). Pending: ``pump_turn_on``.
   * - W4
     - static_phase_error reaches +26.4 ps at slow. The dump buffer's
       offset adds about 6.5 ps per mV.
     - medium
     - The dump buffer's input pairs get twice their area and their NMOS
       loads four times (40u/1u and 80u/1u, loads 2u/8u). The reset pulse
       stays as it is (Y4).
     - ``pfdcp`` bench, 10 samples a corner (8e4a1e0): −13.1 to +16.2,
       −17.2 to +22.6 and −8.2 to +15.1 ps at typ, slow and fast; ref_spur
       −68.1, −60.3 and −66.8 dBc.
   * - Y4
     - With today's pump a 150 ps reset pulse at slow would give 0.6 of
       the DC current and about 2.0 MHz of bandwidth.
     - medium
     - The reset pulse is not shortened until the pump's turn-on is
       mended.
     - ``model`` bench at slow on 8e4a1e0: 2.72 MHz, 1.25 dB.
   * - Y5
     - Each ps of static skew that the model gets wrong moves its
       settling by 5 to 7%.
     - medium
     - The pump model takes the net charge per reference cycle against
       skew, measured on the settling run's own detector, pump and filter
       with vctrl free at the loop's lock voltage and code (thirteen
       skews from about -85 to +270 ps, the static skew among them, each
       read after twelve cycles from hold). Its zero is that static skew
       and the reset overlap adds no mismatch of its own. The loop bench
       prints both settled errors over the same span beside
       agreement_pct.
     - ``loop`` bench at typ, slow and fast: agreement_pct 1.50, 8.08 and
       0.30 (design runs on 7c67540, schematic), 3.45, 3.10 and 2.53 at
       N = 29 (3905911); 2.56, 7.41 and 0.24 in the CI run on 2b0e404,
       with the drawn cell, the narrower dump switches and the lower trim
       target.
       ``tests/test_fit.py``, ``tests/test_svmodel.py``,
       ``tests/test_looprun.py`` (a synthetic tail shifted by 1 ps).
   * - W5
     - Six leaf sheets were written by Python generators, so their
       sources were programs rather than schematics.
     - medium
     - The generators and ``make schematics`` are removed. The sheets
       are the sources and are edited as sheets.
     - Every netlist from ``make netlist`` compared byte for byte before
       and after the removal (e1c8bd0).
   * - W6
     - lock_tr at N = 29 did not settle, because its second pre-run
       still left the oscillator 1.0 MHz low.
     - low
     - The pre-run repeats, with the gain of the last two, until the
       oscillator starts within 0.5 MHz (five at most).
       The loop then held about 10 ps behind, the static skew of
       detector and pump at N = 29's lock voltage (+5.3 ps nominal at
       0.512 V). Every dump switch is now 0.87 of its output switch,
       which gives +1.4 ps there and -0.6 ps at N = 30's.
     - ``tests/test_lock_tr_bench.py``; ``make lock_tr N=29`` on 1a72087:
       the third pre-run starts 0.015 MHz off and the loop holds 10.3 ps
       behind; on 7f3ff80 it settles in 640 ns (code 9, 2665 s of CPU),
       N = 30 in 190 ns; with the refitted trim, on 143d154 with the
       extracted div23_cml, it settles in 630 ns and ends 6.85 ps
       behind (code 8, 2924 s of CPU; doc/loop.md).
   * - W7
     - The bandwidth row holds at fast only because the pump is slow
       there, and the trim's target no longer centres the row once the
       pump is mended.
     - high
     - The pump model now carries the pump's real charge per ps of skew,
       and the narrower dump switches put the fast corner at 6.09 MHz
       with the old target. The trim's target is lowered from
       54.5 uA x 0.886 GHz/V to 49.8 uA x 0.886 GHz/V, so that the
       worst bandwidths sit either side of the row's logarithmic centre
       (3.87 MHz). The table is kept: it is the typical fit's.
     - ``model`` bench in the CI run on 2b0e404: bw_mhz 3.684, 2.641 and
       5.641, peaking_db 1.203, 1.316 and 1.264 at typ, slow and fast
       (worst of N = 29 and 30 and three readings); the target sweep on
       the model bench's fits is in doc/logic.md.

Review of the divider's clock buffer
------------------------------------

div_buf, added between vco_buf and div23_cml so that the swallow's kick stays
off the vco_buf outputs that clkout shares (W1), was read by a reviewer who had
no part in it: the sheet, spice/mmd.spice, the benches and the documents, with
small operating-point, AC and transient decks of div_buf, vco_buf and their
loads written by hand on the kit's corner libraries (div23_cml's clock input
taken as the drawn cell's 58 fF a side, clkout as its first stage). The
wiring, the pair's headroom, the swing it gives div23_cml at every corner and
crossing, its kick-back (1.0% of a current into its output reaches its input
at 6 GHz), the spread of its bias, its power (2.30 mW at typ) and the
oscillator's load in the tuning and noise decks were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - div_buf's tail is not saturated: at slow it sits at 0.209 V
       against a 0.299 V saturation voltage over the whole 6 GHz cycle
       and carries 1.32 mA, 66% of the 2 mA the sheet states, so the
       stage's current follows the pair's gate bias and it runs as a
       linear stage with a gain of 1.1 at 6 GHz, not as a switch. The
       same holds at typ, slow_cold, fast_hot and slow_bcs. vco_buf has
       the same bias (0.177 V against 0.342 V at slow).
     - medium
     - Not yet applied: raise the pair's gate bias to about 0.85 vdd and
       double the tail on a two-unit diode (a hand trial gives 0.248 V
       against 0.249 V at slow, 1.66 mA, 2.70 mW at typ), or keep the
       stage and state its real current and gain.
     - Pending: ``div_buf_tail``. An operating point of div_buf at every
       corner and crossing printing each tail's voltage and saturation
       voltage, then the divider, clkout and loop benches at slow.
   * - D2
     - The sheet's figures are not the circuit's: its pole with 58 fF is
       near 5.5 GHz (AC: −3 dB at 4.8 GHz at slow, 6.0 GHz at typ, gain
       1.11 and 1.46 at 6 GHz), not 8 GHz; its pair sees 0.13 V a side
       at the tank's smallest swing, not 0.25 V; it swings 0.64 V
       differential at slow, not 1 V; doc/divider.md and doc/clkout.md
       give 2 mA.
     - low
     - With D1's change. The README's diagram now shows div_buf.
     - Pending: ``div_buf_tail``.
   * - D3
     - The cml bench of signoff/div23_cml.toml still drives div23_cml
       straight from vco_buf. Its drive is 0.64 to 0.94 of what the cell
       sees behind div_buf in the loop (0.26 V against 0.32 V peak
       differential at slow, 6.0 GHz), which errs on the safe side for
       swing but does not measure the cell as it is used.
     - low
     - Not yet applied: put div_buf between vco_buf and the cell in
       benches/cml.py and its fixtures.
     - Pending: ``cml_bench_source``.
   * - D4
     - The noise budget's detector and divider term counts ten stages on
       the feedback edge, not eleven with div_buf (3.5% of a 0.052 ps
       term), and doc/budget.md's figures predate div_buf.
     - low
     - Not yet applied: eleven stages. The model bench with div_buf
       gives model.jitter_ps 0.916, 1.160 and 0.746 ps at typ, slow and
       fast (fresh-clone CI run on 7446938).
     - Pending: ``budget_stages``; ``model`` bench at every corner in the
       fresh-clone CI run on 7446938.
   * - D5
     - Only design runs back duty_cycle at slow with div_buf (51.45%).
     - low
     - The row left signoff/pending on those runs, and the fresh-clone
       CI run on 7446938 judged it: 50.88, 51.45 and 50.83% at typ, slow
       and fast, SIGNOFF PASS.
     - ``loop`` bench at every corner in the fresh-clone CI run on
       7446938.
   * - D6
     - div_buf has no enable: its diode is fed from vdd through an rppd,
       so it draws about 2 mA with bias_en and vco_en low (read from the
       sheet after the review; not simulated).
     - low
     - Not yet applied: its current from the bias block, as vco_buf's,
       or its diode gated by vco_en.
     - Pending: ``div_buf_enable``.

Review of the whole range and the controller
--------------------------------------------

The design was read again at the commit where both configurations first ended
SIGNOFF PASS, with the crossings' runs, the sheets of bias, vco_core, div_buf,
cml2cmos, lockdet and clkout, the noise budget, the RTL and its synthesis. A
second reader then worked the resulting plan through and added Z11 to Z15. The
lock now has five corners (slow_cold and fast_hot added) and the rows
lock_window, osc_swing, osc_phase_noise and logic_power. Rows whose fix is not
built yet name their entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Z1
     - At slow_cold the beta multiplier gives 63 µA per 100 µA and the
       tank swings 0.07 to 0.14 V a side, so the divider gives no
       feedback edge and clk_out does not toggle. At fast_hot the same
       current is 167 µA. The old corners paired cold with the low
       resistor, so the two terms cancelled.
     - high
     - Five sign-off corners. An amplitude calibration sets the
       oscillator's tail, a current DAC, at start-up from a peak
       detector read by pll_ctrl, on a temperature-compensated
       reference, for at least 0.30 V a side (osc_swing).
     - Pending: ``Z1``, ``crossings_divider_cold``. osc_swing, tuning
       and overlap at five corners.
   * - Z2
     - The CML tails follow the same current, so div23_cml swings about
       0.27 V a side at slow_cold and the edge is lost behind it.
     - high
     - Swing-referenced CML tails (I = V_sw/R_L on a replica rppd).
     - Pending: ``Z2``. divider_count at five corners, cml_fmax at
       slow_cold.
   * - Z3
     - lockdet never raises phase_ok at fast_hot: its window is the
       difference of two unlike delays and reaches zero.
     - high
     - Data path of the clock path's kind, the window set by an explicit
       delay, and a static regenerative sampler.
     - Pending: ``Z3``, ``crossings_lockdet_hot``. lock_window at five
       corners, cold_start at fast_hot.
   * - Z4
     - clk_out swings 17.9% of vdd at slow and 0.4% at slow_cold, and
       the chain draws 11.9 mW at typ.
     - high
     - Regenerate to rail levels early, then a taper of fanout 1.6 or
       less, with the duty loop kept.
     - Pending: ``Z4``, ``crossings_clkout_cold``. loop bench at four
       corners, clkout bench at five.
   * - Z5
     - pll_ctrl has about 1,380 flops and draws about 8 mW with its own
       activity, which no row counted.
     - high
     - Serial arithmetic, constant tables, a clock gate after lock, and
       power from the routed netlist's activity (logic_power).
     - Pending: ``Z5``, ``boltmodepll:spec:logic_power``. flow bench.
   * - Z6
     - Four logic faults: a table write neither restarts nor waits, a
       timed-out first count reads 0, a write to p reaches the divider a
       cycle early, and vwin is sampled once.
     - medium
     - Table writes restart, a timed-out count fails the mode, p moves
       with the restart, and vwin is judged over several samples.
     - Pending: ``Z6``. A logic case for each.
   * - Z7
     - The budget refers the tail's noise through a static pushing
       figure, leaves out the tail path of the free-running oscillator,
       the varactors' bias resistors and the supply, and charges the
       divider and detector stages by formula.
     - high
     - The budget is its own bench and prints the free-running phase
       noise at 1 MHz (osc_phase_noise). An RC on the tail mirror's
       gate, the tail referred by its DC gain, and the missing sources
       are not built yet.
     - Pending: ``Z7``. budget bench at five corners,
       tests/test_budget.py.
   * - Z8
     - The pump's charge per ps of skew is 0.818 of its DC current at
       slow, and its currents part by −7.3% and +5.6% at two crossings.
     - medium
     - Cascoded or make-before-break steering and the pump and filter
       rescaled for noise.
     - Pending: ``Z8``, ``pump_turn_on``, ``crossings_pump_mismatch``.
   * - Z9
     - div_buf's tail is not saturated and the stage has no enable.
     - medium
     - As D1 and D6.
     - Pending: ``div_buf_tail``, ``div_buf_enable``.
   * - Z10
     - The datasheet named a folder of the machine it was made on, and
       the cml bench drives div23_cml from vco_buf.
     - low
     - The datasheet names its run by commit and configuration; the cml
       bench takes its source as the loop does.
     - Pending: ``Z10``, ``cml_bench_source``.
   * - Z11
     - Serial arithmetic and a calibration would push cold start at
       slow, N = 30, past 5 µs.
     - high
     - A constant plan, two bits a cycle, and the calibration once in
       preset, with a cold-start table in doc/logic.md.
     - Pending: ``Z11``. cold_start at five corners.
   * - Z12
     - With five corners and the peaking fault rerunning the model bench
       at each, CI comes to about 586 CPU-minutes, past its time.
     - high
     - The noise budget is its own bench, so the model bench and its
       fault no longer run it, and the stages fit only what they use.
     - Fresh-clone CI run on b80b7f7: 84 minutes. Pending: ``Z12`` for
       the loop stage's fit.
   * - Z13
     - A code calibrated in mode 1 lets mode 2 fail its count at
       slow_cold, and a good part gets no_mode.
     - high
     - Calibrate in mode 2, with a margin for temperature drift.
     - Pending: ``Z13``. osc_swing, a logic case.
   * - Z14
     - osc_swing's 0.30 V floor and osc_phase_noise's −105 dBc/Hz
       conflict at slow, N = 30, mode 2, before the tail and the
       varactors' bias resistors are counted.
     - high
     - The detector's threshold is set from the phase-noise row (about
       0.4 V a side), and the varactors' bias network is redesigned.
     - Pending: ``Z14``. osc_phase_noise at five corners.
   * - Z15
     - A 25 to 60 ps window against ±25 ps of static error leaves about
       2 ps, so phase_ok chatters and no_mode follows on a good part.
     - high
     - Window 40 to 80 ps at five corners (lock_window) with ten
       mismatch samples recorded, and a model cold start with a forced
       ±25 ps static error.
     - Pending: ``Z15``, ``lockdet_window``. lock_window.

Hot silicon and the trim
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - tt, 125 °C, N = 30: some start phases end in no_mode though modes
       1 and 2 both lock.
     - high
     - Reserve move judged by the neighbour's own count and lock; a
       midpoint-left mode kept as backup.
     - logic bench: hot_bands, hot_low_vdd, hot_fit, reserve_back.
   * - H2
     - Trim's gain from the typical table: 2.09 MHz at slow_cold, N = 30.
     - high
     - The trim has its own gain line, fitted over every corner's
       closable modes.
     - model bench bandwidth and peaking at five corners.
   * - H3
     - ff, 125 °C, 1.20 V: 2.10 MHz, 2.23 dB at N = 29, mode 1, code 8.
     - medium
     - Lock-point gains in the bench; a trim line each side of vmid.
     - make crossings: model bench at fast_hot_mid and fast_hot_high.
   * - H4
     - tt, 125 °C, 1.17 V: 2.48 MHz at N = 30, mode 1, code 11.
     - medium
     - Mode 1 gets a far trim line past Δ = 160; locks near vwin count.
     - make crossings: model bench at typ_hot_1v14, typ_hot_1v17, typ_120c.
