# Loop model and block fit

The loop model is a linear phase-domain model of the PLL in lock, written in boltmodepll/loopmodel.py so that it reads like its equations. The block fit in boltmodepll/fit.py supplies its parameters at one corner from transistor simulations of the schematics, and benches/model.py turns both into the specification's bandwidth, peaking and divider-margin figures. The same fit feeds the real-number model (doc/model.md) and the loop runs (doc/loop.md).

## Equations

| Part | Transfer function |
|---|---|
| detector and pump | Icp / 2π (A/rad) |
| filter, at the pump node | ZA(s) = (R1 + 1/(s C1)) ∥ 1/(s C2) ∥ (R3 + 1/(s Cvar)) |
| filter, to the tuning node | Z(s) = ZA(s) / (1 + s R3 Cvar) |
| oscillator | 2π Kvco / s (rad/s/V over s) |
| divider | 1/N |
| detector sampling | exp(−s T/2), T = 5 ns |

The open-loop gain is G(s) = Icp/(2π) · Z(s) · 2π Kvco/s · 1/N · exp(−sT/2), and the closed loop from reference phase to output phase is H(s) = N G/(1 + G). The filter has three nodes. The pump drives vctrl, which carries lpf's C2 and R1 to C1. The oscillator's series resistor R3 (RSV in vco_core) joins vctrl to the varactor node, and Cvar is every capacitance behind R3 (the varactors). The oscillator tunes on the varactor node, so Z(s) is the voltage there over the pump current. With R3 = 0 the model reduces exactly to R1 + 1/(s C1) beside C2 + Cvar. At typ the pole of R3 with Cvar lies at 147 and 190 MHz at the N = 29 and N = 30 lock voltages and costs 0.7° to 0.9° of margin at crossover.

| Figure | Definition |
|---|---|
| bandwidth | first frequency above DC at which \|H/N\| falls through −3 dB |
| peaking | largest \|H/N\| in dB (0 dB when there is no peak) |
| crossover | frequency at which \|G\| falls through one |
| phase margin | 90° + arg ZA + arg 1/(1 + s R3 Cvar) − 360° f T/2 at crossover, summed from its parts so that it never wraps |

`loopmodel.step_response` gives the phase error at each reference edge after a phase step, with the pump's pulses in full and the filter solved exactly over each pulse and the rest of the period. It shows what lumping R3 costs the real-number model (doc/model.md).

The functions search a 2000-point logarithmic grid from 1 kHz to 100 MHz and refine each answer with a root finder. tests/test_loopmodel.py checks the second-order loop (C2 and the delay set to nearly zero) against the closed forms ω−3dB = ωn (1 + 2ζ² + ((1 + 2ζ²)² + 1)^½)^½ and the peak of (1 + 4ζ²x)/((1 − x)² + 4ζ²x), and checks that the delay costs exactly 360° fc T/2 of margin. It also checks the three-node filter bit for bit against the two-node one at R3 = 0, against a nodal solve of both nodes at R3 = 1 kΩ, and the −45° of the R3 pole at 1/(2π R3 Cvar).

## Block fit

`fit.measure(ctx)` simulates every block at the corner of ctx through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, up to three ngspice runs at a time, each on one thread. Nothing is taken from another bench's results. The decks come from the block benches (benches/vco.py, benches/divider.py, benches/bias.py and boltmodepll/pump.py), so the fit sees the same loads as those benches.

| Quantity | Run |
|---|---|
| tuning curve of each mode | vco bench deck (real bias, vco_buf loaded by div23_cml and clkout on 200 fF) with vctrl held at the source, at 8 points from 0.25 V to vdd − 0.30 V, 7 ns each, frequency from the last 2 ns; a monotone cubic through the points |
| lock voltage and oscillator gain at each lock point | the same deck at three points 5 mV apart about the curve's lock voltage (moved once when the lock lies outside them), with the quadratic through them solved for N × 200 MHz and its slope there |
| pump gain at each lock point | the settling run's circuit (next row) at the lock voltage, with the pump at the code the trim gives for the count at vmid and the oscillator's capacitance at that lock point: two skews 10 ps either side of the sweep's static skew, then two 8 ps either side of the zero they point to; the least-squares slope of the net charge per cycle within 20 ps of its zero. The loop model scales it to other codes by the DC currents at the lock point |
| Cvar | AC at 10 MHz into vctrl of the oscillator at its operating point, at each lock voltage, with the admittance read as R3 + 1/(s Cvar) so that R3 does not shrink Cvar |
| R3 | operating point of one rppd of RSV's size (read from vco_core in $SIGNOFF_NETLIST) with 10 mV across it, centred on the N = 30 lock voltage |
| R1, C1, C2 | AC admittance of the lpf cell alone at six frequencies from 1 kHz to 1 GHz, fitted to R1 + 1/(sC1) beside C2, so C2 is lpf's capacitor and the varactors are counted once, in Cvar |
| pump currents, vmid | operating points of bias and cp with vctrl held at each lock voltage, up and down at every code |
| reset overlap | detector and pump on the cp bench's identical input paths, code 8, vctrl free on the filter and a cap_cmim of the oscillator's capacitance behind an rppd of RSV's size, starting at the N = 30 lock voltage, fb at 0 and ±30 ps, three cycles each after two; the time up and dn are both high at zero skew (the static skew of these runs is printed for information only) |
| static skew, net charge per cycle against skew | the settling run's own circuit (spice/fitted/loop.spice: detector, pump, filter, bias, both reference buffers, lockdet's input devices, vwin's input devices and the oscillator's capacitance behind RSV) at the loop's mode, lock voltage and code for N = 30 (the loop bench at N = 29 repeats the sweep at that modulus's start before its runs), with the fitted oscillator held at 6.0 GHz so that fb keeps the skew set by the divider's delay, vctrl free from the lock voltage; twelve skews from about −85 to +270 ps at the detector, then one at the zero they give; fifteen cycles each after hold falls, the charge through vsense (the ammeter at the pump's output) over the last three, plus cload times vctrl's move; the static skew is the zero between the bracketing points. A run whose operating point misses the initial vctrl by more than 5 mV is repeated once 0.5 ps away |
| leakage | hold high at code 15 with both clocks running, current into vctrl over six cycles, positive when it charges vctrl |
| divider | divider bench deck at modulus 31 (every cell swallows), 5 output periods a run; the delay from one run at N = 30 whose input steps from 6.0 to 5.3 GHz |
| bias start | bias bench deck |
| lockdet window, vwin thresholds | boltmodepll/leaves.py at the same corner |

The divider search starts at 1.05 times the highest frequency any mode reaches, steps by 5% up to 1.10 while the chain divides correctly (or down to 0.90 while it fails) and halves the last step once. When it passes at 1.10 the figure is a lower bound, and the bench says so.

The divider's delay runs from the clock crossing (of ckp − ckn, either direction) that triggers a divided edge to that edge at vdd/2. It comes from one run in which the input frequency steps, phase-continuously, from 6.0 to 5.3 GHz after three output periods. The chain counts 60 crossings a period straight through the step, so the trigger of every divided edge is a fixed number of crossings before it, and only the right trigger gives nearly the same delay at both frequencies. The delay also carries a part that follows the input period, which blurs the choice: at typ the right trigger moves 2 ps between the frequencies against 11 ps for its neighbours, but at slow the two best move 5 and 6 ps. The bench then takes the one that moves least and prints both. The delay enters the models only as a constant offset in the feedback path (under 1° of phase at 4 MHz), so the choice moves no figure.

The single values of the interface (pump currents, Cvar) are taken at the N = 30 lock voltage of the mode whose range holds 6.0 GHz nearest its centre, and Cvar as the larger of its values at the two moduli. The loop model itself takes Cvar, the oscillator's gain and the pump's gain at the lock point of the mode and modulus it judges.

The vco bench's deck feeds vctrl through an rppd with no capacitor. There the varactors' rectified charge lifts vctrl by about 20 mV as the swing builds, and vctrl falls back over about 10 ns, so a 7 ns point read about 10 MHz high and its gain up to 14% high (mode 1 at N = 29, fast_hot_high, against 28 ns runs and runs with vctrl held). In the loop C2 and C1 hold vctrl, so the fit holds it at the source. A held point at 7 ns reads within 1.3 MHz of one at 14 ns. The pump gain at a lock point differs from the sweep's: the charge per ps of skew is 0.75 to 0.95 of the DC current at mode 1's N = 29 lock points near 0.4 V on fast silicon and 1.15 to 1.20 at N = 30 near 0.6 to 0.7 V (model bench design runs, doc/logic.md).

## Mode search and trim

fit.py mirrors the logic's plan, midpoint judgment, neighbour count, lock failure and reserve check, and its trim, in the integers of doc/logic.md, with the table's reset values read from the localparams of rtl/ctrl_registers.sv and the trim line from those of rtl/mode_math.sv. The count is taken at vmid on the fitted curve, and a mode fails to lock when its curve does not reach the target inside the control window. vwin's thresholds from the leaves decide the reserve check.

The bench evaluates the trim's code in every mode whose lock point lies in the pump window (0.25 V to vdd − 0.30 V) at N = 29 and 30, for the count that mode reads at vmid and for one count either side. These are the modes that the search can close, as the first mode, a neighbour, a backup or a move to the reserve side, and the bench marks those that fit.choose does not pick. Peaking is judged in all of them, because every closure must settle stably. The bandwidth row is judged in the modes whose lock can stand (fit.standing_modes): a lock inside vwin or within 10 mV outside it (an allowance for vwin's offset and the fit's lock voltage, not a measured offset), or a lock further outside whose reserve-side neighbour does not lock inside vwin. A lock outside vwin next to a mode that locks inside it is only passed through, because the reserve check moves the loop on, and the bench prints its bandwidth marked as such. At slow, N = 29, mode 2 locks at 0.259 V, under vwin_lo, while mode 1 locks at 0.634 V inside vwin, so mode 2 there is printed and judged by its peaking alone. The worst bandwidth is the one nearest an end of the 2.5 to 6 MHz window on a logarithmic scale. It also prints the figures one code step either side of the trim's choice in the picked mode, for information.

## Register table

The model run prints, at each corner, the table values fitted there. The typical corner's values are the ones to put in rtl/ctrl_registers.sv.

| Register | Fit |
|---|---|
| f0 | frequency at vmid |
| gain0, slope | least-squares line of the gain against frequency over 200 MHz either side of the vmid frequency |
| span_up, span_down | vdd − 0.30 V − vmid and vmid − 0.25 V |
| reserve | vwin's lower threshold less 0.25 V |

The gain peaks near vmid and falls toward both lock points, so the gain at vmid overstates the gain at lock by 5% (N = 29) and 36% (N = 30) at typ. The least-squares line comes within 3% and 5% of them.

## Running

`signoff sim signoff/boltmodepll.toml model --corner typ` runs the fit, the loop model and the real-number model's cold start, and prints:

| Figure | Meaning |
|---|---|
| bw_mhz, peaking_db | worst over N = 29 and 30 and the three readings |
| div_margin_pct | 100 × (highest correctly divided input / highest mode frequency − 1) |
| lock_us | real-number model, reset release to locked, worst of N = 29 and 30 |
| lock_error_ps | largest distance of the phase error from its settled value when locked rose |
| vmid_v, cvar_pf, r1_kohm, c1_pf, c2_pf, div_delay_ps, div_fmax_ghz, leak_na, pfd_reset_ps, pfd_offset_ps, bias_start_ns | the fitted figures |

`signoff sim signoff/boltmodepll.toml loop --corner fast --at n=29` runs the same fit and then the loop runs of boltmodepll/looprun.py. `signoff sim signoff/boltmodepll.toml budget --corner typ` runs the fit without the parts the noise budget never reads, then the budget (doc/budget.md). The run folder keeps fit.json (the whole fit) and model.params (the real-number model's parameters, which carry R3 as r3). Without boltmodepll/leaves.py, boltmodepll/svmodel.py or boltmodepll/looprun.py the bench fails.

## Cost of the fit

The fit is shared by the model, loop and budget stages. Its runs cost the following at typ, from the CPU time of each ngspice process in the model bench's design run on commit e6650a8 (schematic, three runs at a time on a machine running other simulations, so the times are larger than on a quiet one).

| Part | Runs | CPU | Read by |
|---|---|---|---|
| tuning curves | 24 | 209 s | every stage |
| lock-point tuning points | 3 a lock point | about 12 s each | model (all closable lock points) and budget (its two lock points) |
| lock-point charge runs | 4 a lock point | about 13 s each | model and budget |
| charge sweep | 13 | 195 s | every stage (the real-number model's pump table, the first skews of the lock-point runs) |
| reset overlap runs | 3 | 136 s | every stage (the budget's pump duty) |
| lockdet window | 4 | 123 s | model and loop (real-number model) |
| divider search | 2 | 72 s | model (div_margin_pct) and loop (real-number model) |
| divider delay | 1 | 46 s | model and loop |
| pump currents, vmid | 1 | 30 s | every stage |
| leakage in hold | 1 | 24 s | model and loop (real-number model) |
| vwin thresholds | 2 | 7 s | every stage (the search's reserve check) |
| bias start, load, Cvar, divider bias, R3, filter | 6 | 7 s | bias start and divider bias model and loop only, the rest every stage |
| whole fit | 57 | 849 s | |

The budget stage leaves out the divider, bias start, lockdet and leakage runs (about 268 s at typ); its figures are the same as when the model stage ran it (jitter_ps 0.9155 ps at typ on both). The loop stage keeps every part: its model step writes the real-number model's whole parameter file, which needs lockdet's window, the bias start and the divider's highest input although the step holds pll_ctrl in reset. Leaving them out would need placeholder values in that file, so it is not done. Those runs cost about 125 s of the loop bench's CPU at typ.

With the budget moved out, design runs at typ took 861 s for the model bench (fit 855 s, on 3896073) against 1259 s with the budget (e6650a8), 973 s for the budget bench (fit 563 s, budget 410 s, on d2695c2) and 1784 s for the loop bench (fit 843 s, settling run 148 s, the ten-cycle runs 792 s, on b4a6739; its stage is unchanged). The model and budget benches printed the same figures as the model bench on e6650a8, and the loop bench the same as the CI run on 7446938.

## Results

Every figure below comes from the model stage, `signoff sim signoff/boltmodepll.toml model --corner CORNER`, on the schematics with estimated wire loads (fit at that corner, loop model, real-number model for lock_us). The table values are those of rtl/ctrl_registers.sv fitted at typ (f0 71, 88, 120; gain0 117, 121, 171; slope −67, −66, −10; reserve 54).

| Figure | typ | slow | fast |
|---|---|---|---|
| bw_mhz (limit 2.5 to 6) | 4.406 (N = 30, count 250, code 12) | 3.264 (N = 29, code 10) | 5.994 (N = 29, mode 0, count 255, code 10) |
| peaking_db (at most 2) | 1.078 | 0.997 | 1.100 |
| div_margin_pct (at least 0) | at least 10.00 | 7.50 (passes 6.873, fails 7.033 GHz) | at least 10.00 |
| lock_us (at most 5) | 3.775 (N = 30) | 4.505 (N = 30) | 6.685 (N = 29) |
| lock_error_ps | 2.48 | 9.88 | 1.18 |
| N = 29: mode, lock_v, gain at lock, code | 1, 0.470 V, 1.125 GHz/V, 8 | 1, 0.589 V, 0.792 GHz/V, 10 | 0, 0.582 V, 1.242 GHz/V, 10 |
| N = 30: mode, lock_v, gain at lock, code | 1, 0.653 V, 0.873 GHz/V, 11 | 2, 0.424 V, 1.263 GHz/V, 7 | 1, 0.560 V, 1.203 GHz/V, 10 |
| R1, C1, C2 | 10.97 kΩ, 32.92 pF, 0.405 pF | 12.25 kΩ, 36.22 pF, 0.445 pF | 9.82 kΩ, 29.62 pF, 0.365 pF |
| Cvar at the N = 29 and N = 30 lock voltages | 0.795, 0.550 pF | 0.561, 0.831 pF | 0.685, 0.711 pF |
| pump code 8 up, down at the N = 30 lock voltage | 41.07, 41.08 µA | 35.60, 35.35 µA | 48.73, 47.89 µA |
| vmid, bias start | 0.5529 V, 63.2 ns | 0.5248 V, 54.5 ns | 0.5811 V, 60.6 ns |
| reset overlap, static skew | 191.6 ps, −0.85 ps | 274.1 ps, +11.95 ps | 137.0 ps, −0.42 ps |
| hold leakage | +0.004 nA | +0.569 nA | +0.086 nA |
| divider delay | 396.7 ps | 530.8 ps | 308.3 ps |
| lockdet window, vwin thresholds | 25.1 ps, 0.357 and 0.798 V | 60.7 ps, 0.340 and 0.759 V | 16.2 ps, 0.375 and 0.838 V |
| CPU of the fit | 653 s | 803 s | 639 s |

With the first-cut reset table (f0 67, 83, 117; gain0 96, 100, 131; slope 0, 26, 0) the same typical fit gave 6.25 MHz at N = 29 (code 12), over the row. That table assumed straight tuning curves, while the measured gain peaks near vmid and is 1.13 GHz/V at the N = 29 lock point against 0.87 GHz/V at N = 30.

The bandwidth, peaking and divider rows hold at every corner, the bandwidth at fast by 0.1%. The cold-start row fails at fast, N = 29, where the search abandons mode 1 at its midpoint and closes mode 0: the real-number model sets locked after 6.685 µs. A copy of the fast parameters with lockdet's window widened to 38 ps still takes 6.405 µs, so the window is not the cause.

The typical fit with vco_core's RSV in place gives the figures below (`signoff sim signoff/boltmodepll.toml model --corner typ`, schematic, loop model with and without R3 on the same fit).

| Figure | without R3 | with R3 |
|---|---|---|
| bw_mhz, worst | 3.378 (N = 29, code 7) | 3.421 (N = 29, code 7) |
| peaking_db, worst | 1.205 | 1.222 |
| phase margin at N = 29 code 7, N = 30 code 10 | 66.7°, 68.7° | 65.9°, 68.0° |
| R3, C2, Cvar at the N = 29 and N = 30 lock voltages | | 994.9 Ω, 0.104 pF, 1.089 and 0.844 pF |

With the enlarged dump buffer (commit 8e4a1e0) the slow corner gives bw_mhz 2.723 (N = 29, mode 1, code 11), peaking_db 1.247, lock_us 4.575 (N = 30) and div_margin_pct 7.50, with the pump's charge per ps of skew 21.1% under its DC current near lock and 23.8% beyond 30 ps, a 273.2 ps reset overlap and +3.57 ps of static skew (design run of `signoff sim signoff/boltmodepll.toml model --corner slow`, schematic, 1155 s of CPU). The codes one step either side give 2.473 and 2.977 MHz at N = 29 and 2.542 and 3.422 MHz at N = 30, so the step below the trim's choice at N = 29 would miss the row. The model bench was not rerun at typ and fast on this commit.

With the pump taken from the net charge per cycle against skew on the settling run's circuit (doc/model.md), the model stage gives the figures below (design runs of `signoff sim signoff/boltmodepll.toml model --corner C` on commit 76c4de8, schematic, one ngspice run at a time). The small-signal loop takes the table's slope within 20 ps of the static skew as the pump's gain, 0.963, 0.836 and 0.962 of the DC current at typ, slow and fast, where the lone-pulse fit read 1.005, 0.789 and 0.911.

| Figure | typ | slow | fast |
|---|---|---|---|
| bw_mhz (limit 2.5 to 6) | 4.541 (N = 29, mode 1, code 9) | 2.888 (N = 29, mode 1, code 11) | 5.865 (N = 30, mode 1, code 10) |
| peaking_db (at most 2) | 1.149 (N = 30, code 12) | 1.202 (N = 29, code 11) | 1.216 (N = 29, mode 0, code 9) |
| other modulus, trimmed code | N = 30, code 12: 3.968 MHz | N = 30, mode 2, code 7: 3.170 MHz | N = 29, mode 0, code 9: 5.395 MHz |
| one code step either side, worst case (information) | 4.019 and 5.056 MHz | 2.620 and 3.160 MHz | 5.273 and 6.441 MHz |
| div_margin_pct (at least 0) | at least 10.00 | 7.50 | at least 10.00 |
| lock_us (at most 5) | 3.555 (N = 30, mode 1, code 13) | 4.515 (N = 30, mode 2, code 7) | 3.205 (N = 29, mode 1, code 8) |
| lock_error_ps | 3.31 | 8.49 | 0.93 |
| static skew, reset overlap | −2.46 ps, 190.2 ps | +6.69 ps, 273.2 ps | +7.98 ps, 136.3 ps |
| CPU of the bench | 701 s | 730 s | 704 s |

Bandwidth and peaking hold at every corner and both moduli, and the cold start now meets its row at fast too, where the real-number model closes N = 29 in mode 1 at code 8. At fast the worst case sits 2.3% under the 6 MHz limit, and the code one step above the trim's choice would give 6.441 MHz, so the trim's refit (W7 of the third review) still matters there. With the narrower dump switches the old target gave 6.094 MHz there (doc/failures.md), so the trim now aims at 49.8 µA × 0.886 GHz/V (doc/logic.md), and the fresh-clone CI run on 2b0e404 gives bw_mhz 3.684, 2.641 and 5.641 and peaking_db 1.203, 1.316 and 1.264 at typ, slow and fast, with the extracted div23_cml.

With mode 1's far trim line the fresh-clone CI run on 32b7190 gives bw_mhz 5.066, 2.783, 5.526, 5.484 and 2.964 and peaking_db 1.289, 1.525, 1.434, 1.154 and 1.660 at typ, slow, fast, slow_cold and fast_hot (model, schematic with the extracted div23_cml); at typ the worst case is now the upper end, N = 30, mode 1, code 14, where the two-sided lines gave 3.182 MHz at N = 29, mode 0. doc/logic.md gives each corner's range on the saved fits.

## Limits and open points

- The fit takes 11 to 14 CPU-minutes a corner (639 to 803 s), against about 12 planned. lockdet's window sweep (four runs from boltmodepll/leaves.py) takes about a third of it.
- The tuning curves have 8 points a mode, and near the window's ends the cubic through them reads the gain at a lock point up to 22% high and its lock voltage 6 mV off (mode 2 at N = 29, slow_cold: 1.683 against 1.383 GHz/V, 0.264 against 0.270 V). The loop model takes the lock point's own gain.
- Cvar is the small-signal capacitance at the oscillator's operating point, not the average over its swing. It also depends on frequency, because the varactor gates hang on CC and the 21 kΩ gate resistors: at the N = 30 lock voltage the port reads 0.886 pF behind 3.55 kΩ at 1 MHz, 0.844 pF behind 1.43 kΩ at 10 MHz and 0.835 pF behind 1.02 kΩ at 50 MHz. The fit takes Cvar at 10 MHz and R3 from the resistor alone.
- The pump currents come from operating points with vctrl held. The reset overlap, the static skew and the charge table come from runs with vctrl free at the N = 30 lock voltage and the loop's N = 30 code only. The model stage's cold start at N = 29 uses that one table, scaled to its code by the DC currents, although the static skew moves with the lock voltage (with the dump halves as wide as the output halves, lock_tr at N = 29 held about +10 ps at 0.51 V; doc/loop.md). The loop bench at N = 29 measures its own table.
- The charge sweep adds 13 short runs to the fit, 159 to 166 s of ngspice analysis time a corner (the loop bench runs on 7c67540).
- The register table is fitted at typ and serves the search alone. The trim's own line is fitted for bandwidth over six corners' fits (doc/logic.md, trim rule).
- The charge table is taken at N = 30's lock point and code and serves the real-number model at every lock point. The loop model takes each lock point's own pump gain.
- The net charge per cycle bends at its zero (at slow_cold, N = 29, mode 1 about 0.023 fC a ps below it and 0.046 above), so the lock point's pump gain depends on where its runs fall about the zero: two runs whose first skews started from different sweeps read 34.26 and 43.74 µA there (lock_point_pump_gain in signoff/pending).
- The static skew on the settling run's circuit is +6.69 ps at slow and +7.98 ps at fast (N = 30 lock voltages, loop codes), beyond the 5 ps the plan asks of detector and pump.
- The jitter row and the free-running oscillator's row come from the budget bench (doc/budget.md), which runs its own fit.
