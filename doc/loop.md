# Loop integration

## Loop parameters

| Quantity | Value |
|---|---|
| Reference | 200 MHz |
| Modulus | N = 30 (6.0 GHz); p = N − 16 on p3..p0 |
| Pump current | code 8, 40 µA |
| Filter | R 11 kΩ (four rppd segments of R_ref's unit), C1 33 pF (cap_cmim), C2 0.4 pF (cap_cmim at the pump output), and about 1.1 pF of varactor behind the 1 kΩ RSV inside vco_core (vco bench), against the 0.7 pF the filter was sized for |
| Filter zero, pole | 438 kHz, 13.6 MHz |
| Oscillator gain at lock, typical | 0.90 GHz/V in mode 1 at 0.676 V (transistors) |
| Crossover, phase margin | 2.3 MHz and 70° at 40 µA and 1 GHz/V (linear model) |

The pump code stays at 8 in lock_tr. The oscillator gain measured at the typical lock voltage is 0.90 GHz/V, 10% below the planned 1 GHz/V, which is inside the ±20% that the trim allows.

The pump code does not change the run time. A hold-mode pre-run of the whole PLL takes the same number of time points at codes 8 to 11, because the 3.3 ps step limit sets every step, and so does the pump alone in hold. The CPU time per point follows the load of the shared machine, up to 2.5 times, and not the code. An early pre-run at code 9 was once stopped after 8 CPU-minutes, about three times the time of code 8. It predates the 1 GΩ shunt on every node, and its time went into the operating point. Rerun on the circuits of commit 66615c8 (first-cut pump with hold inside it, no shunt), dynamic gmin, true gmin and source stepping all fail at codes 8 and 9, and ngspice falls back to a transient operating point. That search failed after about 40 s at code 8 and was still running after 5 CPU-minutes at code 9. With the shunt, dynamic gmin stepping finds the operating point at every code.

| Run at typ, hold, mode 1, vctrl 0.669 V | Code 8 | Code 9 | Code 10 | Code 11 |
|---|---|---|---|---|
| cp alone (refbuf, pfd, cp, lpf, bias), 20 ns: time points, CPU | 6114, 18.3 s | 6114, 16.2 s | 6114, 20.6 s | 6114, 17.8 s |
| whole PLL, 20 ns: time points, CPU | 6128, 75.9 s | 6128, 76.9 s | 6128, 80.8 s | 6128, 75.2 s |
| whole PLL, 54 ns (the bench's pre-run length): time points | 16507 | 16507 | 16507 | 16507 |

These are design runs on the schematics of commit e133341, with two runs at a time on a machine loaded with 9 to 11 processes on 8 cores. The same 20 ns whole-PLL run took 39.8 s at code 8 and 41.8 s at code 9 under a lighter load, about 2 s of CPU per simulated ns, and the CI pre-run at code 8 took 113 s for 54 ns.

## The lock_tr bench

benches/lock_tr.py runs the whole PLL (spice/pll.spice) with every block as transistors. Every control bit of the PLL comes from an sg13g2_inv_1 driven by a bench source: hold has its own, and the static bits share one inverter for each level. The operating point is found with gmin stepping and a 1 GΩ shunt on every node (.option noopiter rshunt=1e9), because Newton from the initial guess ran into NaN in the dynamic divider and detector nodes. The reference source has CMOS levels and 50 ps edges and drives ref_in through 50 Ω, and clk_out drives 200 fF of spine.

1. Tuning. With hold high and both filter nodes (xlpf.vz and vctrl) set by .ic, the PLL runs for 8 ns at each vctrl. The frequency comes from the last 5 ns of the differential tank voltage. Both ends of the control window (0.25 V and vdd − 0.30 V) are measured in each mode, and the mode whose range holds N × 200 MHz nearest its centre is chosen, unless SIGNOFF_MODE names one. Three more points give five across the window. boltmodepll.tuning fits a monotone cubic through them and gives the lock voltage and the gain there. The loop never starts from vmid.
2. Pre-run. A 54 ns run at the lock voltage, still in hold, with a 200 MHz pulse reference, gives the first seven feedback edges after 14 ns at the pfd fb input. The run fails unless the feedback period times the oscillator frequency rounds to N. The oscillator frequency between the first and the seventh edge is the starting frequency. The same run gives the delay of the reference path from the source to the pfd ref input. The oscillator's start moves vctrl through the varactors, so the tuning runs' 8 ns miss the settled frequency: at typ, N = 30 the pre-run ran 8.3 MHz below the target at the swept lock voltage, which turned the phase step into a phase and frequency step. While the pre-run runs more than 0.5 MHz from the target, the lock voltage moves by that error over the gain and the pre-run is repeated (pre1, pre2 and so on, five at most). The first move uses the swept gain, and each later move the gain between the last two pre-runs. If the fifth pre-run is still more than 0.5 MHz off, the bench fails.
3. Main run. The same deck runs with a piecewise-linear reference. Its rising edges reach the pfd ref input on the first six of those feedback edges, at zero phase error, and then 250 ps ahead of the seventh (the step) and every 5 ns after it. Hold is released 20 ns before the step (RELEASE_LEAD), so the pump has run for four cycles at zero error when the step arrives. Steps are 3.3 ps or less with trap integration, and only ref, fb, vctrl, up and dn are saved. The run fails if up or dn is high 50 ps before the step, or unless up is high and dn low 200 ps after it, which shows that the detector sees the reference leading.
4. Stopping. ngspice runs in pipe mode (ngspice -p), driven one command at a time by boltmodepll.spice.Session, which follows each command with an echo marker and reads the answer up to it. The main run pauses every 50 ns of simulated time after the step (SEGMENT, with `stop when time > T` and `resume`), writes its vectors with wrdata and checks the phase error. It stops once the error has stayed within 10 ps for 300 ns (boltmodepll.phase.has_settled), and otherwise at its ceiling, 1000 ns + 300 ns + 20 ns after the step (SETTLE_LIMIT, HOLD, STOP_MARGIN). A cycle slip fails the run at the first pause after it. So does an ngspice error, a data file that is missing or short of the pause, or an answer that the bench cannot read.
5. Figures. boltmodepll.phase pairs each reference edge with its nearest feedback edge. settle_ns is the time from the step after which the error stays within 10 ps to the end of the run, and the run fails unless the error has held for 300 ns. The bench also prints initial_error_ps, freq_error_mhz (starting frequency minus N × 200 MHz), lock_v, cpu_s, steps (transient time points) and main_stop_ns, the simulated time at which the main run stopped. In a pipe-mode session, `rusage time` gives ngspice's analysis time summed over every segment so far (ngspice takes it from getrusage), so cpu_s is its value after the last segment. The same holds for `rusage tranpoints`.

While the main run goes on, the bench prints the error and the CPU time after each segment, so you can follow it. main.log in the run folder holds the whole ngspice exchange.

`--stand-in BLOCK,...` replaces blocks by the models in spice/behavioural/ for bring-up. Those models are scaffolding, not part of the IP, and the signoff bench never uses them. Their values are global parameters named after the block (for example vco_k1 and mmd_n), because a model with its own parameters clashes with the netlisted cell of the same name.

## Results at typical

| Run | Blocks | Figures |
|---|---|---|
| Behavioural loop, 1 GHz/V, 40 µA | all stand-ins | settle_ns = 660.0, initial_error_ps = 250.0, freq_error_mhz = −0.007, main_stop_ns = 1045.1 with the step at 45.1 ns, 357 537 steps, 123 s of CPU; error before the step 0.4 ps on average |
| Tuning and alignment | all transistors | modes span 5.396 to 5.899, 5.602 to 6.117 and 5.947 to 6.628 GHz; mode 1 chosen; lock_v = 0.6757, 0.90 GHz/V; starting frequency 6.00184 GHz, so freq_error_mhz = 1.84 |
| Short step run, 60 ns after the step | all transistors | the divider divides by 28.01, not 30 (feedback period 4.661 ns at 6.0024 GHz); the detector and pump answer with DN and vctrl falls from 0.676 V to 0.48 V, the right sign for a fast feedback; 23 342 time points, 583 s of CPU |
| Main run, after the divider and pump changes | all transistors | lock voltage 0.669 V (0.886 GHz/V), start at 5.99696 GHz; no lock: the pump gives no current after hold is released (its hold switch is a PMOS that cannot pass the 0.4 V iref gate voltage), the error grows about 3 ps a cycle and a cycle slips at 808 ns; 371 618 time points, 4164 s of CPU (signoff run in CI) |
| 330 ns of the same run with the hold switch an NMOS on holdb | all transistors | the array gates reach 0.36 V about 100 ns after the release; the error peaks at 660 ps, then falls to 144 ps at 322 ns, by about a sixth every 20 ns (design run, not a bench) |
| lock_tr with hold in the detector and the balanced output chain, before the dump buffer and without the feedback buffer | all transistors | locks: settle_ns = 780, error 2.2 ps at the end, lock_v = 0.6673 (0.911 GHz/V), freq_error_mhz = −9.72, main_stop_ns = 1147.5, 350 301 steps, 2634 s of CPU (signoff sim, design run) |
| lock_tr with the dump buffer and the feedback buffer, up mirror 1.2u/0.36u | all transistors | locks: settle_ns = 660, lock_v = 0.6691, freq_error_mhz = −7.95, main_stop_ns = 1047.6, 319 800 steps, 2658 s of CPU (signoff sim, design run) |
| lock_tr on the final detector and pump (up mirror 2.5u/0.75u) | all transistors | locks: settle_ns = 710, error 3.4 ps at the end, lock_v = 0.6691, freq_error_mhz = −7.95, main_stop_ns = 1097.6, 335 058 steps, 2844 s of CPU (signoff sim, design run on the circuits of commit 674881b) |
| lock_tr at pump code 10, with 0.30 pF of C2 beside the varactors (one net), before lockdet, vwin and RSV | all transistors | locks: settle_ns = 730, error 4.71 ps at the end, lock_v = 0.6691, freq_error_mhz = −7.96, main_stop_ns = 1097.6, 335 058 steps, 3125 s of CPU on a loaded machine (signoff sim, design run at 21:02 on the circuits of e082359) |
| lock_tr with div_buf between vco_buf and the extracted div23_cml | all transistors, div23_cml extracted | locks: settle_ns = 220, error 2.06 ps at the end, lock_v = 0.699, cp_code = 11, freq_error_mhz = −0.016, main_stop_ns = 596.58, 182 113 steps, 1891 s of CPU (signoff sim, design run on ccb50de, whose circuits are those of 1f76f9a, BOLTMODEPLL_WORKERS=2) |

### lock_tr at N = 29

lock_tr at N = 29 runs outside CI, because CI holds lock_typ at N = 30 alone. You start it with `make lock_tr CORNER=typ N=29`. One design run on the schematics of commit 1a72087 (`signoff sim signoff/boltmodepll.toml lock_tr --corner typ --at n=29 -j 1`, 5171 s of ngspice CPU in all, 4311 s in the main run) gave the figures below.

| Step | Result |
|---|---|
| Tuning | mode 1, lock voltage 0.4930 V at 1.201 GHz/V, trim code 9 (5.8690 GHz at vmid reads 259 of 256) |
| Pre-run 1, at 0.4930 V | 14.376 MHz below the target |
| Pre-run 2, at 0.5050 V | 1.037 MHz below the target |
| Pre-run 3, at 0.5059 V | 0.015 MHz above the target, so the main run starts from it |
| Main run | error 249.7 ps at the step, 81 ps at 100 ns, 20.8 ps at 200 ns, 14.8 ps at 500 ns, 11.3 ps at 950 ns and 10.3 ps at the ceiling (1.32 µs after the step), vctrl 0.512 V from 200 ns on |

The repeated pre-run removed the frequency step that the earlier N = 29 run carried (1.0 MHz after its second pre-run). The loop then locked at N = 29 but held the feedback about 10 ps behind the reference, so the error never stayed within the 10 ps of settle_ns and the bench failed with "never settled".

The held error is the static skew of detector and pump at N = 29's lock voltage. The trace took three steps, each far cheaper than a lock_tr run.

1. The loop bench's settling run (transistor detector, pump, filter and bias with the fitted oscillator and divider, fit of the CI run on 8c07137 at typ with the curve moved so that 5.8 GHz falls on 0.512 V, code 9, run to 1.32 µs) ended 10.2 ps behind and was still rising by 0.1 ps in 50 ns. Its oscillator makes no ripple on vctrl and its divider has a fixed delay, so neither the oscillator's second harmonic nor the divider's swallow is the cause. The error is taken between the detector inputs, which the loop aligns, so a divider delay that changes with the modulus cannot appear in it either.
2. pfdcp's free decks without mismatch (vctrl free on the filter, the oscillator's capacitance behind its rppd) put zero pump charge at +5.3 ps at 0.512 V, code 9 and at −3.5 ps at 0.697 V, code 12 (N = 30's lock voltage and code in CI). The DC currents at 0.512 V are 46.07 µA up and 45.41 µA down, 1.46% more up, which would make the feedback lead, and dump is within 0.3 mV of vctrl, so neither explains a feedback that lags. The idle leakage into vctrl (0.09 nA) and the 1 GΩ shunts (about 1 nA on the filter) account for under 0.3 ps.
3. The skew comes from the steering edges. Each polarity hands its current from the dump switch to the output switch and back, and either polarity's hand-over alone is worth tens of ps, so the skew is a small difference that moves with vctrl (trials in doc/failures.md, Static offset of detector and pump).

Fix: each dump switch is 0.87 of its output switch (doc/pfdcp.md, cp). pfdcp's decks then give +1.4 ps at 0.512 V and −0.6 ps at 0.697 V, and the loop bench's settling run at 0.512 V ends at 5.8 ps. The slope stays at 27.6 µA (was 26.9 µA) at 0.512 V and 46.0 µA (was 45.2 µA) at 0.697 V. At N = 30 the same loop-bench settling run (fitted lock voltage 0.6808 V, code 12) ends 1.32 µs after the step at −0.8 ps with the new switches and −2.9 ps with the old ones, both still rising slowly.

With the fix the bench settles. This is a design run of `signoff sim signoff/boltmodepll.toml lock_tr --corner typ --at n=29 -j 1` on the schematics of commit 7f3ff80, 2665 s of ngspice CPU in all and 2146 s in the main run.

| Step | Result |
|---|---|
| Tuning | mode 1, lock voltage 0.4945 V at 1.199 GHz/V, trim code 9 (5.8672 GHz at vmid reads 259 of 256) |
| Pre-runs | 13.417 MHz below the target at 0.4945 V, 0.922 MHz below at 0.5057 V, 0.021 MHz above at 0.5065 V |
| Main run | error 249.2 ps at the step, 74.5 ps at 100 ns, 14.2 ps at 200 ns, a slow rise to 15.7 ps near 350 ns, then 11.2 ps at 500 ns and 7.5 ps at 950 ns; vctrl 0.512 to 0.513 V from 200 ns on |
| Figures | settle_ns = 640, initial_error_ps = 249.16, freq_error_mhz = 0.021, lock_v = 0.5065, cp_code = 9, steps = 304 330, main_stop_ns = 996.93 |

The error alternates by about 1.2 ps from one reference edge to the next, as at N = 30, and its slow part decays with about 290 ns, so 7.5 ps at the end is not yet the static value. An exponential fitted to the edges after 500 ns levels out at 6.1 ps on the later of the two alternate edges and 4.9 ps on the other. The margin to 10 ps is therefore about 4 ps. lock_tr at N = 30 on the new switches (design run of `signoff sim signoff/boltmodepll.toml lock_tr --corner typ --at n=30 -j 1` on 7f3ff80, BOLTMODEPLL_WORKERS=1, 1719 s of CPU in all) gives settle_ns = 190 as in the CI run on 8c07137, with lock_v = 0.6968, cp_code = 12, freq_error_mhz = −0.016, initial_error_ps = 248.95, 166 941 steps and main_stop_ns = 546.87. The error is 9.1 ps at 190 ns and 1.5 ps at 300 ns, then rises slowly to 3.4 ps at 500 ns, against about −1 ps at the end of the CI run, so N = 30's held error moved by about +4 ps, close to the +2.9 ps that the pump decks give.

With the lower trim target (49.8 µA × 0.886 GHz/V) the code at N = 29 falls from 9 to 8, and lock_tr at N = 29 was run again: a design run of `signoff sim signoff/boltmodepll.toml lock_tr --corner typ --at n=29 --out build/locktr29` on the schematics of commit 143d154 with div23_cml's extracted cell, BOLTMODEPLL_WORKERS=1, 2924 s of ngspice CPU in all and 2338 s in the main run. doc/lock_tr.png plots it.

| Step | Result |
|---|---|
| Tuning | mode 1, trim code 8 (5.8685 GHz at vmid reads 259 of 256) |
| Pre-runs | 13.334 MHz below the target at 0.4934 V, 0.948 MHz below at 0.5045 V, 0.016 MHz above at 0.5054 V |
| Main run | error 249.1 ps at the step, 92.8 ps at 100 ns, 22.0 ps at 200 ns, 14.7 ps at 300 ns, 11.2 ps at 500 ns, 8.7 ps at 630 ns and 6.85 ps at 997 ns; vctrl 0.5121 to 0.5125 V from 200 ns on |
| Figures | settle_ns = 630, initial_error_ps = 249.07, freq_error_mhz = 0.016, lock_v = 0.5054, cp_code = 8, steps = 304 336, main_stop_ns = 996.95 |

The error stays within 10 ps from 630 ns on (9.85 ps at worst after it), against lock_typ's 1000 ns. Its slow part still decays at the end, as in the run on 7f3ff80, so the margin to 10 ps is about 3 ps. N = 29 is not in CI, which holds lock_typ at N = 30 alone.

## Block swaps

| Blocks as transistors | Outcome |
|---|---|
| none | locks; settles in 660 ns |
| all | oscillator, divider chain and reference path run in hold, but the feedback comes at 214 MHz (modulus 28 with p = 14); closed, the loop pulls vctrl down as it should for that error and cannot lock at 6.0 GHz |

Since then the error decays by about a fifth every 50 ns (a time constant near 230 ns), and the settled error is within a few ps of zero.

The other one-at-a-time swaps (detector, pump with bias, filter, reference path and divider alone, each with the other blocks as stand-ins) were not run.

## The loop bench

The whole transistor loop takes about 45 CPU-minutes to settle from a phase step, which is too long for every corner in CI. The loop bench therefore judges the closed loop at a corner in three shorter runs, each of which names its figures. You run it with `signoff sim signoff/boltmodepll.toml loop --corner slow --at n=29` (N defaults to 30). benches/model.py --stage loop first fits every block at that corner (doc/loopmodel.md), and boltmodepll/looprun.py then runs the loop from that fit.

Every run starts where the logic would close the loop. The mode is the one that the search chooses on the fitted curves, the lock voltage is where that mode's fitted curve gives N × 200 MHz, and the pump code is the trim's choice for the count that the search reads at vmid (boltmodepll.fit.choose_mode, count_reading and trim_code). Both filter nodes start at the lock voltage by .ic, never at vmid.

### Settling run

The detector, pump, filter, bias and both reference buffers are the transistor cells, and the oscillator and divider are behavioural models fitted at the corner. These models are in spice/fitted/loop.spice and serve this run only. They are not part of the IP.

- The oscillator works in the phase domain. A B-source current of f(vctrl) − N × 200 MHz charges 1 nF, so the node holds the phase beyond the target in oscillator cycles and the run makes no 6 GHz edges. f(vctrl) is the chosen mode's fitted curve as 25 piecewise-linear points, sampled as in the real-number model's parameter file.
- The fitted varactor capacitance loads vctrl.
- The divider's output rises each time the phase passes a multiple of N, one fitted divider delay later. Its edge takes 60 ps from 20 to 80% and drives a copy of refbuf through 200 Ω, as the divider drives the feedback buffer in spice/pll.spice. A second div2_tspc loads the feedback as fbclk's halver does.
- The bias outputs drive diode loads of the sizes that the oscillator, buffer and divider present.
- A 0 V source (vsense) between the pump's output and vctrl is the ammeter through which the fit's charge sweep reads the pump's net charge per cycle on this same circuit (doc/loopmodel.md). It changes nothing in the settling run.
- lockdet and vwin are left out, because lockdet alone would triple the run's CPU time. boltmodepll/looprun.py writes lockdet_inputs into the run folder from lockdet's own netlist: every lockdet device whose gate sits on up, dn or ref, with the nets and wire estimates they share, so the stand-in follows any change to lockdet. vwin's two input devices load vctrl. With it, the settling run at slow (N = 30, mode 2, code 7, 0.4444 V) settled 495.0 ns after the step in 207.7 s of CPU (design run of `signoff sim signoff/boltmodepll.toml loop --corner slow` on the circuits of 8e4a1e0, stopped during its ten transistor cycles, so that run printed no agreement_pct). The loop bench was not run at typ and fast.

The run follows lock_tr step by step and uses its code. A pre-run in hold gives the feedback edges at the detector. The reference then sits on six of them, hold falls 20 ns before the step, and from the step the reference leads by 250 ps. lock_tr's step_response runs the deck in 50 ns segments and stops once the error has stayed within 10 ps for 300 ns, so settle_ns is measured exactly as lock_tr measures it, against zero error. Time steps are 20 ps or less instead of 3.3 ps, because no node runs faster than the reference edges. The pre-run's phase node gives the oscillator's frequency error at the start (settle_freq_error_mhz), which includes the drift of vctrl in hold. lock_tr's check that up is high 200 ps after the step is replaced by a check on the edges (up rises first, at least 200 ps ahead of dn), because the detector takes about 280 ps to answer at the slow corner.

### Ten transistor cycles

The whole transistor PLL (spice/pll.spice through lock_tr's Bench, at the trimmed code) first runs lock_tr's pre-run in hold at the fitted lock voltage. The oscillator's error over the last 15 ns of that pre-run is printed as fit_freq_error_mhz. If it exceeds 1 MHz, the start moves once by that error over the fitted gain and the pre-run is repeated, because a few MHz drift the phase by several ps in every cycle and can change a count. cycles_freq_error_mhz and cycles_start_v give the start that was used.

When the oscillator starts, its swing shifts vctrl through the varactors by about 17 mV at typ, and that shift decays through the filter resistor with a time constant near 15 ns. The cycles therefore start on the pre-run's last aligned feedback edge (near 45 ns), where lock_tr would step, and not earlier.

Two runs share the pre-run. In both, the reference sits on the six feedback edges before that one and keeps the 200 MHz period from it, and hold falls a quarter period before it, while both detector inputs are low. The first run starts at zero phase error. In the second the reference leads by 20 ps, so the feedback is 20 ps behind. Each run stops 0.5 ns after its tenth cycle, and each fails unless the error at the first cycle is within 5 ps of its intent.

| Figure | Run | Measurement |
|---|---|---|
| count_error | zero error | largest difference from N of the tank's rising zero crossings in one reference period at the detector, over the ten periods |
| duty_pct | zero error | clk_out's duty cycle at vdd/2 in every oscillator period, the value furthest from 50% |
| swing_pct | zero error | lowest high level minus highest low level of clk_out over the oscillator periods, as a share of vdd |
| power_mw | zero error | vdd times the supply current, averaged over the ten periods |
| dj_pp_ps | zero error | peak-to-peak deviation of clk_out's rising edges at vdd/2 from a straight line fitted against edge number |
| ripple_2f0_mv | zero error | largest amplitude of vctrl at twice the measured oscillator frequency, taken from 1 to 4.5 ns after each reference edge so that the pump pulses stay out |
| lock_move_mv, behind_move_mv | each | vctrl's mean over the half period before the end of the tenth cycle minus its mean over the half period before the first, positive when it speeds up the oscillator |
| correction_mv | both | behind_move_mv minus lock_move_mv |

correction_mv is taken against the zero-error run because both runs carry the same start, and whatever is left of the start-up shift or frequency error moves vctrl in both alike. The difference is the pump's answer to the 20 ps alone.

At typ the settling run takes about 3 CPU-minutes (5 to 6 when it runs to its ceiling) and the ten cycles about 21, of which the two pre-runs take 8.

The supply current includes the bench's control inverters and the two clock loads, which draw a few µW. The deterministic jitter comes from a noiseless run, so it holds the reference spur and any frequency drift in the ten cycles and no random jitter.

### Model against transistors

agreement_pct compares the real-number model's phase step (boltmodepll.svmodel.run, scenario step) with the settling run. The model starts at the same mode, code and lock voltage with the same 250 ps step and takes its parameters from the same fit. In each record the step is the first reference edge with an error of 125 ps or more. The peak is the largest error from there, and the settling time is measured as settle_ns is. agreement_pct is the larger of the two differences, as a percentage of the transistor figure. If the model cannot run, the bench fails and prints no agreement figure. settled_error_ps is the settling run's mean error over the last 300 ns of its record, and model_settled_error_ps the model's over the same span after its step. With the pump model taken from the net charge per cycle against skew (doc/model.md), the bench gives agreement_pct 1.50, 8.08 and 0.30 at typ, slow and fast (design runs of `signoff sim signoff/boltmodepll.toml loop --corner C` on commit 7c67540, schematic).

### Results

These are design runs of boltmodepll/looprun.py on the schematics (leaf netlists of 21:45, with lockdet, vwin and div23_tspc_first), started from the block fits that `signoff sim signoff/boltmodepll.toml model` wrote at 21:17 and 21:42 (typ, the second for N = 29) and 21:27 (slow). They ran through the same functions that the loop bench calls, not through signoff, because the fit inside the bench runs three ngspice processes at once. The fast corner and a full `signoff sim ... loop` run have not been run.

| Corner, N | Start | Run | Figures |
|---|---|---|---|
| typ, 30 | mode 1, 0.6533 V, 0.873 GHz/V, count 251, code 11 | settling | settle_ns = 475.0, 249.5 ps at the step, overshoot to −30 ps, −2.2 ps at the end; settle_freq_error_mhz = −0.17; 44 297 steps, 193 s of CPU |
| typ, 30 | same | model step against the settling run | agreement_pct = 24.2 (peak 249.5 against 250.1 ps, settling 475 against 590 ns); the model's tail decays with about 305 ns against 266 ns on transistors |
| typ, 30 | same, moved to 0.6812 V | ten cycles | fit_freq_error_mhz = −24.3 at 0.6533 V, cycles_freq_error_mhz = −0.29 at 0.6812 V; count_error = 0 (30 in every cycle), duty_pct = 48.3, swing_pct = 49.1, power_mw = 16.33, dj_pp_ps = 2.06, ripple_2f0_mv = 26.3; correction_mv = 1.61 (behind_move_mv = 2.36, lock_move_mv = 0.75); error −0.19 ps at the first cycle and 8.9 ps after the tenth; 1276 s of CPU with both pre-runs |
| typ, 29 | mode 1, 0.4704 V, code 8 | settling | fails: the error settles at +22.7 ps (feedback behind) and never comes within 10 ps; 294 s of CPU to the ceiling |
| slow, 30 | mode 2, 0.4240 V, 1.263 GHz/V, code 7 | settling | fails: the error settles at +36.8 ps and never comes within 10 ps; 326 s of CPU to the ceiling |
| slow, 30 | same | ten cycles | fails: the tank runs at 5.988 GHz in mode 2 with 0.33 V amplitude a side, but fb stays low through the whole pre-run, so no count can be made (the same before and after div23_tspc_first) |

At typ the whole loop's oscillator runs 24 MHz below the fitted curve at the fitted lock voltage, so the cycles start 28 mV higher. With the start moved, the phase stays within 9 ps over the ten cycles.

The static error of the settling runs follows the lock voltage: −2.2 ps at 0.65 V, +22.7 ps at 0.47 V (typ) and +36.8 ps at 0.42 V (slow). The pump's steady up and down currents at 0.47 V differ by under 1% in the fit, so the offset does not come from the steady currents. Its cause has not been traced, and a model with one pfd_offset, measured at N = 30, does not follow it.
