# Real-number model

The real-number model replaces every analog block of boltmodepll by its fitted behaviour and runs the real control logic (rtl/pll_ctrl.sv) inside it. The blocks are event-driven SystemVerilog modules in model/, one block a file, that pass real numbers between them. Icarus 13 (iverilog -g2012) runs them. A cold start to lock takes about 1.5 s of CPU, and the whole logic bench about 150 s.

The oscillator works in the phase domain and makes no 6 GHz edges. Its phase advances by the integral of f(vctrl), and the divider's edge is scheduled when that phase crosses its next multiple of the modulus. The loop filter is solved in closed form between events, so the run's events follow the 200 MHz reference and the detector's pulses.

## Blocks

| File | Module | Behaviour |
|---|---|---|
| model/params.sv | model_params | reads the parameter file given by +params=FILE |
| model/reference.sv | model_reference | 200 MHz reference, first rising edge at 2.5 ns |
| model/halver.sv | model_halver | TSPC divide-by-two, 30 ps, for clk from the reference and fbclk from fb |
| model/bias.sv | model_bias | ready bias_start after bias_en rises, low at once when it falls |
| model/oscillator.sv | model_oscillator | piecewise-linear f(vctrl) of the selected mode, held flat beyond the curve's ends, zero unless vco_en and the bias are up, its phase moved on by start_cycles when it starts |
| model/divider.sv | model_divider | modulus 16 + p, taken at each output edge, output delayed by div_delay, a pulse four input cycles wide |
| model/pfd.sv | model_pfd | precharged detector, both outputs reset pfd_reset after the later edge, pfd_offset as a delay on one input, parked in reset by cp_hold |
| model/pump.sv | model_pump | charge of each lone up or dn stretch from the net charge per cycle against skew, scaled to the code by the DC currents, leakage, preset through the dump amplifier's resistance |
| model/filter.sv | model_filter | R1 in series with C1, with C2 plus cvar on vctrl, solved exactly between events |
| model/lockdet.sv | model_lockdet | phase_ok from each pulse pair, a failing cycle held through the next |
| model/vwin.sv | model_vwin | in_lo above vwin_lo and in_hi below vwin_hi, both low without the bias |
| model/phase_monitor.sv | model_phase_monitor | phase error and vctrl at each reference edge |
| model/pll_model.sv | pll_model | the blocks joined around pll_ctrl |

A mode is the number of shorted rings, so ring_b alone acts as mode 1, because either ring alone gives the same pair of roots.

A chip does not choose the oscillator's phase against the logic's count windows, and a midpoint reading near a count boundary comes out one count apart for different phases. The oscillator therefore adds start_cycles cycles (0 unless a run gives +start_cycles) to its phase when it starts, which moves every divider edge that much earlier. Over 0 to N − 1 cycles this covers one count interval.

Above div_fmax the divider stops swallowing and divides by 16, which is a simplification of the erratic counts that the divider bench shows at its limit. The count is decided at each output edge from the frequency at that moment.

The detector's static skew pfd_offset is the fb-minus-ref skew at which the net charge per cycle is zero, positive when fb lags. The model delays the reference input by it when it is positive and the fb input when it is negative. An edge that arrives while the detector is in reset is lost, as in the precharged circuit. The lock detector judges each pulse pair when both pulses have ended. Both end together at the reset, so their width difference is the skew of their starts, which is compared with lockdet_window. A reference edge with no completed pair since the last one is a failing cycle.

In preset the dump amplifier drives vctrl toward vmid through preset_r (1.5 kΩ unless the file gives it), which reproduces the cp bench's preset error of −26 mV after 160 ns at typ. Each pump current stops within 0.1 V of its rail. Leakage flows at all times.

The detector and pump do not deliver their DC current's charge per ps of skew, and their static skew comes from the reset pulse, the pump's mismatch and the charge its switch nodes trade with vctrl together. The model therefore takes the pump from one measured characteristic, the net charge delivered to the filter per reference cycle against the fb-minus-ref skew at the detector inputs (boltmodepll/charge.py, described in doc/loopmodel.md). The table is measured at the loop's code (pump_code) and its zero is pfd_offset. A stretch in which up is high alone for w delivers the table's charge at pfd_offset + w, and a stretch of dn alone the charge at pfd_offset − w, with the table's segments run one after another as constant currents and its last segment carried on past its ends. The overlap of up and dn adds nothing, because the table already holds the reset pulse and the pump's mismatch. At another code every current scales by the sum of the up and down DC currents at that code over their sum at pump_code. The pump's own output capacitance (about 0.5 pF, mostly the dump amplifier's input behind its transmission gate) and vwin's input load vctrl as cload. The Python loop model takes the table's slope within 20 ps of the static skew as the pump's gain (pump_boost in the fit, the slope over the DC current less one) and counts cload as well.

The filter is solved as follows. Without the preset conductance the charge on C1 plus C2 grows linearly with the current while vctrl − vz relaxes with the time constant R1·C1·C2/(C1 + C2). With it, both eigenvalues of the two-node system are real and negative, and the matrix exponential is taken in closed form. The filter publishes vctrl at every event and every 0.25 ns while it moves (every 2 ns at rest), and the oscillator integrates its phase between those samples by the trapezoid rule. The divider predicts its crossing from the latest phase and frequency and predicts again at each sample, so an fb edge is placed within about 0.1 ps.

The filter lumps the oscillator's series resistor r3 (RSV, 995 Ω at typ) and puts cvar on vctrl beside c2. Its pole with cvar lies above 100 MHz, 25 times above the loop bandwidth. The sampled phase step of boltmodepll.loopmodel.step_response, with the pump's pulses into c2 alone and the oscillator tuned behind r3, moves the phase error of a 250 ps step by at most 0.98% of the step over the six cases that the model bench judges at typ (N = 29 codes 7 and 8, N = 30 codes 10 and 11, on the typical fit of `signoff sim signoff/boltmodepll.toml model --corner typ`, schematic) and leaves the settling cycle unchanged. With the fast corner's figures of doc/loopmodel.md (N = 29, code 10, C2 and cvar split as 0.09 and 0.95 pF) it reaches 1.1%. The filter therefore stays lumped, and r3 is carried in the file for a later three-node filter.

## Parameters

The parameter file is plain text, one `name value` pair a line in SI units, with `#` comments. Every other line must read as a name and a number, or the run stops. A key that a block needs and does not find stops the run too.

| Key | Unit | Meaning |
|---|---|---|
| ref_hz, vdd | Hz, V | reference frequency and supply |
| m0_points to m2_points | | number K of points of each mode's curve (2 to 32) |
| m*M*_v*i*, m*M*_f*i* | V, Hz | point i of mode M, vctrl increasing |
| cvar, r1, c1, c2 | F, Ω, F, F | oscillator capacitance behind its series resistor, and lpf as built (c2 on vctrl) |
| r3 | Ω | oscillator's series resistor RSV, between vctrl and cvar (read by no block, see below) |
| icp_up_*k*, icp_dn_*k* | A | pump currents at code k = 1 to 15 |
| leak | A | current into vctrl at all times, positive charges vctrl |
| cload | F | capacitance that the pump (between pulses) and vwin put on vctrl at the N = 30 lock voltage, added to C2 |
| pump_code | | code at which the charge table was measured |
| pump_points | | number K of points of the charge table (2 to 32) |
| pump_skew*k*, pump_charge*k* | s, C | point k of the net charge per reference cycle against fb-minus-ref skew, skew increasing, charge never falling |
| pfd_reset, pfd_offset | s | reset overlap of the detector, and the static skew, the zero of the charge table |
| div_delay, div_fmax | s, Hz | divider delay and highest correctly divided input |
| lockdet_window | s | largest pulse-width difference that keeps phase_ok high |
| vwin_lo, vwin_hi, vmid | V | window comparator thresholds and the preset voltage |
| bias_start | s | bias start-up time |
| preset_r | Ω | optional, dump amplifier resistance in preset |

model/typ.params holds the typical corner. It is generated by boltmodepll.fit.params_file from the typical fit of the schematic, and its first line names the fit and the command that wrote it. Regenerate it when the fit changes, and rerun the logic bench.

## Scenarios

boltmodepll.svmodel.run(params_path, scenario, n, folder, **options) compiles the model, rtl/ and tb/pll_tb.sv into folder and runs one scenario there. It raises ModelError when the compiler or simulator fails, when a parameter is missing or garbled, or when a result line is missing or cannot be read.

| Scenario | Options | Returns |
|---|---|---|
| cold | limit_cycles (4000 reference cycles), settle_cycles (400), start_cycles (0, from 0 to below N) | lock_s, mode, code, no_mode, lol, locked_falls, error_at_lock_s, settled_error_s |
| step | mode, code, vctrl (required), error_s (250 ps), cycles (300), lead (6), release_lead (4) | time_s, error_s, vctrl_V (arrays, one entry per reference edge), step_s, freq_error_hz |

boltmodepll.svmodel.cold_starts(params_path, n, folder, starts) compiles once and runs the cold scenario at each start phase (by default 0, 5, 10, 15, 20 and 25 cycles, one count interval at N = 30), returning one result a start with its start_cycles, and svmodel.slowest picks the start that took longest to lock. The model bench prints that start's time as lock_us.

In the cold scenario the model starts with every node at 0 V. rst_n is released after 30 ns, and for N other than 30 the bench writes p four clk cycles later, because a write in the first two cycles after the release is lost in the register block's synchronised reset. lock_s is the time from the release to the rise of locked, or None when locked does not rise within limit_cycles. The run then goes on for settle_cycles, and settled_error_s is the mean phase error over the last quarter of them. error_at_lock_s is the phase error of the reference edge before locked rose. A phase error is the fb edge time minus the reference edge time at the detector inputs, positive when fb lags.

The step scenario bypasses pll_ctrl. It holds the logic in reset and forces its outputs from the testbench to the given mode, code and p, with the bias up and preset low. Both filter nodes start at vctrl. As in the lock_tr bench, the reference follows the fb edges for `lead` cycles, hold is released `release_lead` cycles before the step, and the next reference edge then comes error_s ahead of the next fb edge, after which the reference keeps its nominal period. time_s is measured from the step, so the first entry (at −5 ns) is the last aligned edge. An entry without an fb edge within half a period of its reference edge has NaN for its error.

Results with model/typ.params (model, parameters of the typical fit that the loop bench wrote on commit 7c67540, schematic, pump from the charge table; boltmodepll.svmodel.cold_starts on that file with the RTL of commit b788be2, and boltmodepll.svmodel.run on commit 7c67540 for the steps):

| Run | Result |
|---|---|
| cold, N = 30, six start phases | locked 3.565 to 3.695 µs after release, mode 1, code 11 or 12, error 0.05 to 0.29 ps at lock and −2.45 ps settled |
| cold, N = 29, six start phases | locked 2.795 to 3.425 µs after release, mode 1, code 8, error −5.56 to +0.13 ps at lock and −2.47 to −2.45 ps settled |
| step, N = 30, mode 1, code 12, 0.6810 V | 249.8 ps after the step, undershoot to −36.3 ps, within 10 ps from 680 ns on |
| step, N = 30, mode 1, code 8, 0.6810 V | 249.9 ps, undershoot to −43.6 ps, within 10 ps from 830 ns on |

Both cold starts settle near the table's static skew of −2.46 ps.

## Logic bench

benches/logic.py (signoff bench logic) compiles the model with rtl/ and tb/pll_tb.sv once and runs each case with +case=NAME on model/typ.params, or on the parameter file that the case names. A case marked with six start phases runs once at each of 0, 5, 10, 15, 20 and 25 cycles (+start_cycles), and its failures are summed over them. Each case checks its own expected outcome and time and prints a `check` line for every check and an `info` line with what it saw. The bench prints `failures` (failed checks over all cases) and `cases` (cases that ran). It exits non-zero without figures when a case cannot run. Run it with:

```
signoff sim signoff/boltmodepll.toml logic --out build/logic
```

Failure cases change the model through knobs that only a testbench sets: each mode's scale and gain (tilted about vmid), a shift along vctrl, a frequency cap, the oscillator's start phase, and the divider's stall and dropped pulses. fbclk held low is a force on the net.

| Case | Covers | Stimulus | Expected |
|---|---|---|---|
| cold_n30 | V6 | cold start, N = 30, six start phases | in every start: locked within 5 µs, p = 14, error at lock within 10 ps of settled, locked held 2 µs without lol or no_mode, vctrl inside vwin at lock, the table's mode counted first and locked in it or in the neighbour the midpoint moved to |
| cold_n29 | V6 | cold start, N = 29, six start phases | as cold_n30 with p = 13 |
| capped_46 | R5 | every mode capped 46 MHz below 6.0 GHz | locked never in 15 µs, lol or no_mode within 12 µs, no_mode and hold at 15 µs |
| capped_70 | R5 | capped 70 MHz below 6.0 GHz | as capped_46 |
| next_mode | V7 | capped 46 MHz below 5.8 GHz, N = 29 | as capped_46, and the second closure in another mode |
| rewrite_p | R7 | bands × 1.025, lock at N = 29, then p = 14 | locked at N = 29, the write clears locked and restarts preset, locked again within 5 µs in mode 1 |
| slow_bands | V4 | bands × 0.98, N = 30, near the slow corner's curves | the midpoint leaves mode 1, locked within 5 µs in mode 2, vctrl inside the window |
| fast_bands | V4 | bands scaled so that mode 1 locks 12.5 mV below vwin_lo at N = 29 on the fitted curve (× 1.0268 on model/typ.params), near the fast corner's curves | one closure, in mode 0, locked within 5 µs, vctrl inside the window |
| no_mode | R7 | bands scaled so that mode 2 ends 1% short of 6.0 GHz at the top of the pump window (× 0.900 on model/typ.params), N = 30 | no mode reaches 6.0 GHz inside the pump window (bench sanity), locked low for 10 µs and no_mode set (calibration cannot succeed) |
| window_edge | R7 | bands scaled so that only mode 2 reaches 6.0 GHz, 30 mV above vwin_hi (× 0.913 on model/typ.params), N = 30 | locked in mode 2 above vwin_hi, no_mode low, window_out set, locked held |
| fbclk_low | R8 | fbclk held low from reset | no_mode within 3 µs, locked never |
| fbclk_stop | R8 | divider stalled 100 ns after lock | lol and locked low within 0.5 µs |
| slip | R5 | pairs of fb pulses (one fbclk cycle each) dropped after lock, 1 µs apart | no lol while the sampled difference is within 1, lol within 6 clk cycles of its reaching 2 and locked low, sampled and true differences within 1 of each other |
| drift | V5 | curves shifted along vctrl in 1 mV steps every 80 ns while locked at N = 29, until vctrl lies 20 mV below vwin_lo | vctrl leaves the window, window_out set, locked held, no lol, mode, code and loop unchanged |
| reserve | V5 | mode 1's gain tilted about vmid so that it locks 30 mV below vwin_lo at N = 29 on the fitted curve (0.295 on model/typ.params) | first closure in mode 1, locked only in mode 0, vctrl inside the window at lock |
| reserve_back | V5 | bands × 0.988 at N = 30 as in hot_bands, mode 2 moved up until its lowest point lies 3% above 6.0 GHz, six start phases | in every start: locked in mode 1, mode 2 never closed, vctrl above vwin_hi at lock, window_out set, locked held |
| trim_phase | V8 | 16 start phases of fbclk over one period, filter started at vmid | each 128-cycle count (register 0x3) within one count of 256 f(vmid) / (N × 200 MHz), and each code by the trim rule of doc/logic.md |
| hot_bands | V5, R7 | bands × 0.988 at N = 30, where typical silicon at 125 °C puts them, six start phases | in every start: locked within 20 µs, no_mode low, and vctrl inside vwin at lock where a mode locks inside it on the model's curves |
| hot_low_vdd | V5, R7 | mode 1 scaled to lock 15 mV inside vwin_hi and mode 2 15 mV below vwin_lo at N = 30, as at tt, 1.14 V, 125 °C, six start phases | as hot_bands |
| hot_fit | V5, R7 | the fit at tt, 1.20 V, 125 °C (tests/cases/typ_hot.params), N = 30, six start phases | as hot_bands |

The slip case keeps two running differences of its own, clk rising edges minus fbclk rising edges. Both take their baseline as the logic does, once phase_ok has been high at 8 consecutive clk edges after closure. The true difference is sampled 2.5 ns after each fbclk edge. In lock every clk edge lies within a few ps of an fbclk edge or 5 ns from it, so this sample never races the halvers. The sampled difference counts at each clk edge the fbclk edges strictly before it, as the logic's synchroniser sees them, and the case judges lol by it. The two may differ by one when the phase error changes sign between the baseline and a later sample. At typical they do, because the baseline is taken while fb still lags the reference by 1 to 3 ps and fb settles slightly ahead of it after the first pair.

The case drops fb pulses in pairs. Each pair loses one fbclk cycle and leaves fbclk's phase against clk as it was. A single dropped pulse would move fbclk by half a cycle and with it the point where the synchroniser samples, so the case leaves out single pulses, which the logic resolves only to within one count. It also leaves out cycles lost during pull-in, which the baseline excludes by design. A loop that never settles is caught by the 3 µs timer instead, as in the capped cases.

Results on the RTL of commit b788be2 (model, parameters fitted to the schematic at typ in model/typ.params, and at tt, 1.20 V, 125 °C for hot_fit; `signoff sim signoff/boltmodepll.toml logic --out build/runs/logic`, 147 s of CPU):

| Case | Result |
|---|---|
| cold_n30 | pass at every start, locked at 3.565 to 3.695 µs in mode 1 (the table's) at 0.681 V, code 11 or 12 |
| cold_n29 | pass at every start, locked at 2.795 to 3.425 µs in mode 1 (the table's) at 0.492 V, code 8 |
| capped_46 | pass, two closures, each ended by the 3 µs timer, no_mode at 9.485 µs |
| capped_70 | pass, two closures, each ended by the 3 µs timer, no_mode at 9.485 µs |
| next_mode | pass, two closures in different modes, no_mode at 9.495 µs |
| rewrite_p | pass, locked in mode 0 at N = 29, locked again in mode 1 3.505 µs after the write |
| slow_bands | pass, locked at 4.435 µs in mode 2 |
| fast_bands | pass, bands × 1.0270, mode 1 left at the midpoint, locked at 3.995 µs in mode 0 |
| no_mode | pass, bands × 0.8999, mode 2 runs to the pump's limit at 1.10 V, one closure ended by the 3 µs timer, no_mode at 5.635 µs |
| window_edge | pass, bands × 0.9134, locked at 5.255 µs in mode 2 at 0.829 V, window_out set |
| fbclk_low | pass, no_mode at 2.645 µs |
| fbclk_stop | pass, lol at 3.725 µs |
| slip | pass, sampled and true difference 1 after the first pair and 2 after the second, lol at 4.725 µs |
| drift | pass, a 155 mV shift from the lock point at 0.492 V, vctrl ends at 0.337 V, window_out set |
| reserve | pass, gain tilted to 0.295, closures in mode 1 then mode 0, locked at 8.265 µs in mode 0 |
| reserve_back | pass at every start: five read 123 at the midpoint, count mode 2, rule it out and close mode 1 (5.865 to 5.885 µs), and the start at 5 cycles reads 124, locks mode 1 at 0.812 V, counts mode 2 and closes mode 1 again with its code (6.885 µs) |
| trim_phase | pass, worst count error 0.56 |
| hot_bands | pass at every start: five read 123 and lock in mode 2 at 0.410 V (4.325 to 4.575 µs), the start at 5 cycles reads 124, locks mode 1 above vwin_hi and moves to mode 2 (7.075 µs) |
| hot_low_vdd | pass at every start: starts 0 and 25 read 124 and lock in mode 1 at 0.783 V (3.505 and 3.515 µs), the others read 123, lock mode 2 below vwin_lo and return to mode 1 (7.575 to 7.745 µs) |
| hot_fit | pass at every start, mode 1 reads 124 and locks at 0.783 V, 15 mV inside vwin_hi, at 3.535 to 3.575 µs |

That gives failures = 0 and cases = 20.

The reserve case does not reach the reserve check. Its tilt scales mode 1's gain by 0.295, and with that loop gain its closure does not meet the lock condition before the 3 µs timer, so the case reaches mode 0 through the failure rule. The reserve check is exercised by hot_bands, hot_low_vdd and reserve_back.

In the no_mode case mode 2's curve ends at 5.940 GHz at the top of the pump window, so no mode reaches 6.0 GHz there.

The drift case sizes its shift from the vctrl at which the run locked, so that vctrl ends 20 mV below vwin_lo. A fixed shift of 105 mV, the temperature drift of the lock voltage, would not do, because the search can leave more reserve than that. At N = 29 mode 1 locks at 0.492 V, 135 mV above vwin_lo (0.357 V), so the case shifts the curves by 155 mV.

Each of these slips, applied to a copy of rtl/, made the bench fail on the commit named or before it: lol taken at a difference of 3 (slip), the slip baseline taken at closure (slip), the falling-edge counter fed from the rising-edge window synchroniser (trim_phase), the counter's timeout never taken (fbclk_low), locked after 16 cycles of phase_ok instead of 64 (cold_n30 and cold_n29, error at lock 19 to 20 ps), and the midpoint reading judged as read above the target (fast_bands). The reserve check skipped, so that every lock condition raises locked, fails hot_bands and hot_low_vdd at the start of 5 cycles (mode 1 locked at 0.812 V and mode 2 at 0.342 V, outside vwin; Icarus runs of those two cases on a copy of commit b788be2). The logic's [[fault]], tests/faults/midpoint_half_count.patch, applied to a copy of commit b788be2 gives failures = 50 in 20 cases (doc/logic.md).

## Pump characteristic and agreement with the transistors

The charge tables below come from the fit inside the loop bench (design runs of `signoff sim signoff/boltmodepll.toml loop --corner C` on commit 7c67540, schematic, one ngspice run at a time). Each point is the net charge into the filter per reference cycle, averaged over three cycles after twelve, with the skew measured at the detector inputs. The divider's path runs 15.7 to 18.7 ps later than the reference's, so the set skews land that much later.

| Corner | Start of the table | Static skew | Slope within 20 ps of it | Charge per cycle (fC) against skew (ps) |
|---|---|---|---|---|
| typ | N = 30, mode 1, code 12, 0.6808 V | −2.46 ps | 0.963 of the DC current | −82.8: −4.824, −33.4: −1.962, −6.5: −0.287, −2.6: −0.008, +2.5: +0.391, +13.3: +0.869, +17.6: +1.142, +22.2: +1.565, +33.6: +2.236, +58.1: +3.731, +117.9: +6.929, +188.3: +10.721, +268.3: +15.023 |
| slow | N = 30, mode 2, code 7, 0.4452 V | +6.69 ps | 0.836 | −81.4: −2.452, −31.5: −1.097, −6.3: −0.350, +3.8: −0.070, +6.9: +0.005, +13.4: +0.157, +18.3: +0.283, +23.8: +0.442, +33.7: +0.763, +58.8: +1.458, +118.5: +2.998, +188.9: +4.810, +268.9: +6.924 |
| fast | N = 30, mode 1, code 10, 0.5816 V | +7.98 ps | 0.962 | −84.8: −4.709, −34.8: −2.213, −9.3: −0.800, +0.8: −0.428, +7.6: −0.038, +11.1: +0.319, +15.3: +0.736, +20.8: +0.738, +30.9: +1.414, +55.5: +2.730, +115.2: +5.400, +186.7: +8.963, +266.7: +13.061 |

Beyond 30 ps the pump delivers 0.85 (slow), 0.91 (typ) and 0.83 (fast) of its DC current per ps of skew. Just above the static skew the table is steeper than that at typ and fast (0.078 and 0.10 fC a ps against a DC current of 0.060 fC a ps), and at fast it rests at 0.74 fC from 15 to 21 ps before it climbs again. The runs at the static skew itself read +0.005, −0.008 and −0.038 fC. On the cp bench's input paths at code 8 the same fit reads static skews of +3.59, −1.25 and +3.36 ps, so the input paths and the code move the zero by up to 4.6 ps.

Each run needs its first dozen cycles. After hold falls the pump's charge per pulse starts at about 0.55 of its final value and comes within 3% of it after about ten cycles (design runs of boltmodepll.charge at slow on the CI run's fit, 30 cycles at −1, +19 and +119 ps). A settling run with hold released sixteen cycles before the step instead of four settles exactly as before (doc/failures.md, "Model against transistors"), so this slow rise plays no part in the step response.

With the pump taken from the table, the model follows the settling run at every corner (the same loop bench runs, repeated on commit 65909b9 with every figure of this table unchanged):

| Corner | Peak, transistors and model | Settling, transistors and model | Settled error over the same span, transistors and model | agreement_pct |
|---|---|---|---|---|
| typ | 250.1 and 249.9 ps | 665.0 and 675.0 ns | −5.41 and −6.56 ps | 1.50 |
| slow | 250.0 and 250.3 ps | 495.0 and 535.0 ns | −4.21 and −6.15 ps | 8.08 |
| fast | 249.8 and 250.6 ps | 355.0 and 355.0 ns | +1.89 and +0.40 ps | 0.30 |

At N = 29 the loop bench measures its own table at that modulus's start, and the static skew moves with the lock voltage: +8.11 ps at typ (mode 1, code 9, 0.4923 V, 0.953 of the DC current near it), +1.72 ps at slow (mode 1, code 11, 0.6162 V, 1.030) and +8.37 ps at fast (mode 0, code 9, 0.6021 V, 0.960). Design runs of `signoff sim signoff/boltmodepll.toml loop --corner C --at n=29` on commit 3905911 (schematic) give:

| Corner, N = 29 | Peak, transistors and model | Settling, transistors and model | Settled error over the same span, transistors and model | agreement_pct |
|---|---|---|---|---|
| typ | 250.8 and 250.5 ps | 435.0 and 450.0 ns | −1.46 and −2.60 ps | 3.45 |
| slow | 249.8 and 250.1 ps | 645.0 and 665.0 ns | −5.54 and −6.83 ps | 3.10 |
| fast | 249.8 and 250.6 ps | 395.0 and 405.0 ns | +2.75 and +0.94 ps | 2.53 |

With the N = 30 table the same runs gave 39.1% at typ, where the table's zero sat 10.6 ps from N = 29's (doc/failures.md).

The settled errors are means over the last 300 ns of the settling run's record and over the same span after the step in the model. Both loops are still on their slow tail there (the error heads for the static skew with the time constant of R1 and C1), so these figures are not the static skew. Moving the table by −1 and +1 ps moved the model's settling from 530 to 560 and 505 ns at slow, from 350 to 365 and 330 ns at fast and from 675 to 715 and 640 ns at typ, 4 to 6% a ps (model steps on the CI run's fits from 8c07137 with the tables of the charge sweep, against that run's transistor records), so a static skew wrong by 3 ps would take most of the row's 20%. The transistor run's CPU at each corner was 1488, 1496 and 1506 s (slow, typ, fast) for the whole bench.

## What the model leaves out

- Noise of any kind. Every edge is exact, so the model gives no jitter.
- Pump mismatch and static skew over vctrl. The currents and the charge table are those of the file at every vctrl, up to the 0.1 V compliance limit, and the table is measured at the N = 30 lock voltage only.
- The pump's memory of its recent pulses. After hold falls its charge per pulse takes about ten cycles to settle, and the model delivers the settled charge from the first pulse.
- The oscillator's amplitude and start-up. A mode change or enable takes effect at once, with continuous phase.
- The divider's erratic counts above div_fmax, which become a division by 16.
- Metastability. The halvers and the logic see clean edges with fixed delays.
- Varactor capacitance that moves with vctrl, and any ripple at the oscillator's harmonics.
