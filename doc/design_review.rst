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
