# Loop integration

## Loop parameters

| Quantity | Value |
|---|---|
| Reference | 200 MHz |
| Modulus | N = 30 (6.0 GHz); p = N − 16 on p3..p0 |
| Pump current | code 8, 40 µA |
| Filter | R 11 kΩ (four rppd segments of R_ref's unit), C1 33 pF (cap_cmim), C2 0.4 pF, and 1.05 to 1.15 pF of varactor on vctrl (vco bench), against the 0.7 pF the filter was sized for |
| Filter zero, pole | 438 kHz, 13.6 MHz |
| Oscillator gain at lock, typical | 0.90 GHz/V in mode 1 at 0.676 V (transistors) |
| Crossover, phase margin | 2.3 MHz and 70° at 40 µA and 1 GHz/V (linear model) |

The pump code stays at 8. The oscillator gain measured at the typical lock voltage is 0.90 GHz/V, 10% below the planned 1 GHz/V, which is inside the ±20% that the trim allows; code 9 would restore the product, but a pre-run with code 9 ran about three times slower than with code 8 and was not finished, so it is not used yet.

## The lock_tr bench

benches/lock_tr.py runs the whole PLL (spice/pll.spice) with every block as transistors. Every control bit of the PLL comes from an sg13g2_inv_1 driven by a bench source: hold has its own, and the static bits share one inverter for each level. The operating point is found with gmin stepping and a 1 GΩ shunt on every node (.option noopiter rshunt=1e9), because Newton from the initial guess ran into NaN in the dynamic divider and detector nodes. The reference source has CMOS levels and 50 ps edges and drives ref_in through 50 Ω, and clk_out drives 200 fF of spine.

1. Tuning. With hold high and both filter nodes (xlpf.vz and vctrl) set by .ic, the PLL runs for 8 ns at each vctrl. The frequency comes from the last 5 ns of the differential tank voltage. Both ends of the control window (0.25 V and vdd − 0.30 V) are measured in each mode, and the mode whose range holds N × 200 MHz nearest its centre is chosen, unless SIGNOFF_MODE names one. Three more points give five across the window. boltmodepll.tuning fits a monotone cubic through them and gives the lock voltage and the gain there. The loop never starts from vmid.
2. Pre-run. A 54 ns run at the lock voltage, still in hold, with a 200 MHz pulse reference, gives the first seven feedback edges after 14 ns at the pfd fb input. The run fails unless the feedback period times the oscillator frequency rounds to N. The oscillator frequency between the first and the seventh edge is the starting frequency. The same run gives the delay of the reference path from the source to the pfd ref input.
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

## Block swaps

| Blocks as transistors | Outcome |
|---|---|
| none | locks; settles in 660 ns |
| all | oscillator, divider chain and reference path run in hold, but the feedback comes at 214 MHz (modulus 28 with p = 14); closed, the loop pulls vctrl down as it should for that error and cannot lock at 6.0 GHz |

Since then the error decays by about a fifth every 50 ns (a time constant near 230 ns), and the settled error is within a few ps of zero.

The other one-at-a-time swaps (detector, pump with bias, filter, reference path and divider alone, each with the other blocks as stand-ins) were not run.
