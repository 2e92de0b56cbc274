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
     - Pending: ``lockdet``, ``logic`` (bench cases with the oscillator
       capped 46 and 70 MHz short of target) and ``model`` (phase error
       at most 10 ps when locked rises).
   * - R6
     - The cold-start budget had no settling term; an honest flag at the
       slow corner needs 4.8 to 5.1 µs against 5 µs.
     - medium
     - Count the predicted mode first and a neighbour only when 1.5 counts
       off, wait 50 cycles for the bias, and budget 1.6 µs of settling
       (4.0 µs in all).
     - Pending: ``model`` (``cold_start`` at every corner, N = 29 and 30).
   * - R7
     - A change of N from 29 to 30 while locked left the loop railed
       55 MHz short and still flagged locked; a target 0.6 count past the
       top mode passed the no_mode rule.
     - high
     - A write to p restarts preset, search and trim. no_mode when the
       target is outside the chosen mode's reach by the table, or when
       neither that mode nor the next-nearest locks within 3 µs.
     - Pending: ``logic`` (bands × 1.025 with a change of p, and bands
       × 0.91 at N = 30).
   * - R8
     - A stopped fbclk left the counter's handshake waiting forever, so no
       no_mode in search and locked stuck high after lock.
     - medium
     - A time-out in the clk domain 8 cycles after the window closes sets
       the count to 0.
     - Pending: ``logic`` (fbclk held low from reset, and stopped after
       lock).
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
     - Pending: ``budget`` (every term printed; a known-answer test of
       white resistor noise through the closed loop).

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
     - Pending: ``mode_reserve`` (a bench that selects the mode at one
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
     - Pending: ``trim_resolution`` (logic bench and model at the worst
       reading).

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
     - Pending: ``duty_cycle`` and ``output_swing`` (the loop bench's ten
       transistor cycles are not built yet).
   * - V3
     - lock_tr took 4164 s of CPU for 1.2 µs (11 ms a time point), not the
       planned 10 to 25 minutes, and CI took 76 minutes.
     - medium
     - lock_tr releases the pump 20 ns before the step, with the reference
       aligned to the feedback until then, and stops once the error has
       stayed within 10 ps for 300 ns or at the step plus 1320 ns.
     - ``lock_tr`` prints ``main_stop_ns`` and ``cpu_s``; the README gives
       the CPU time of the CI run.
   * - V4
     - The cold-start budget charged the trim 0.05 µs, but its 128-cycle
       recount takes 1.28 µs, so slow at N = 30 needs 5.3 µs against 5 µs.
     - high
     - The first window in the predicted mode is 128 cycles with a decision
       at 64; the chosen mode's count sets the trim; the bias wait is 15
       cycles. Budget 4.6 µs.
     - Pending: ``cold_start`` (model at every corner, N = 29 and 30).
   * - V5
     - One count at vmid is 94 MHz (106 mV of vctrl), so a count cannot
       judge the 105 mV of temperature reserve: a good mode can be rejected
       and a mode 14 mV from the window edge accepted.
     - high
     - A window comparator (vwin) shows the reserve on vctrl after
       settling; the logic changes mode once before locked rises if vctrl
       lies outside it, and only sets a status bit after lock.
     - Pending: ``vwin``, ``pll_ctrl`` and ``mode_reserve``.
   * - V6
     - 64 reference cycles of phase_ok within ±40 ps leave 11.6 ps of error
       at typ and 15.9 ps at slow, so the model's 10 ps check fails, and the
       100 MHz logic samples only every other reference cycle.
     - medium
     - lockdet holds a failing cycle through the next; locked needs 64 clk
       cycles (128 reference cycles); the model checks the error within
       10 ps of its settled value.
     - Pending: ``lockdet`` and ``cold_start`` (model).
   * - V7
     - With the oscillator railed 46 or 70 MHz short, the running count
       difference reaches 2 before the 3 µs timer, so lol restarts the
       search in the same mode forever and no_mode never rises.
     - medium
     - Before the first lock in a mode, a failure moves to the next-nearest
       mode that reaches the target, and a failure there sets no_mode.
     - Pending: ``logic_cases`` (oscillator capped 46 and 70 MHz short).
   * - V8
     - The recount on both fbclk edges used one window synchronised on
       rising edges, so the falling-edge count always equalled the rising
       one: the resolution was 1/128, not 1/256.
     - low
     - Each edge's counter has its own window synchroniser; the trim's
       ±20% is derived again from 1/256.
     - Pending: ``trim_resolution`` (logic bench with the start phase
       swept).
   * - V9
     - At slow the divider chain miscounts every modulus at 6.6 GHz, and
       its first TSPC cell tops out near a 3.0 GHz clock, below the
       6.39 GHz that mode 2 reaches there.
     - high
     - The chain must divide every modulus up to 5% above the highest mode
       frequency at each corner; the first TSPC cell's swallow timing is
       simulated at slow on its own first.
     - Pending: ``divider_count`` at slow and ``divider_margin``.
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
       detector inputs see the same edge.
     - ``cp`` bench ``offset_ps`` and ``charge_fc`` (net charge per cycle
       at zero skew) at every corner; ``lock_tr`` at typ (error at the
       end of the run). ``static_error_ps`` with mismatch is pending
       (``static_phase_error``).
   * - V11
     - vctrl carries 26.5 mV at 12 GHz, the tank's second harmonic through
       the varactors, with only C2's 0.4 pF beside them.
     - low
     - Put part of C2 at the varactors' vctrl pin, within the C2 the loop
       model counts, and report the ripple at 2f0.
     - Pending: ``control_ripple`` (not changed yet; the loop bench that
       prints the ripple is not built).
