# Oscillator

The oscillator is vco_core (xschem/vco_core.sch) on the transformer model (spice/transformer.spice), joined in spice/vco.spice with both centre taps on vdd. Its bands are the lower, primary-dominant root of the coupled tanks in three ring states: both rings open (mode 0), ring A shorted (mode 1) and both shorted (mode 2).

## Transformer

Each winding is two halves around its centre tap, coupled with khalf = 0.6 as in a symmetric spiral. Each half has L/(2(1 + khalf)), so the whole winding has L, and each ring couples to each half with kp·√((1 + khalf)/2), which is kp to the whole winding. Series resistance gives Q = 10 at 6 GHz; the shunt capacitors are the coil's capacitance to substrate.

| Parameter | Value | Note |
|---|---|---|
| l1, l2 | 1 nH | primary and secondary, whole winding |
| la, lb | 0.5 nH | rings |
| kp | 0.27 (kp² = 0.073) | ring A to both windings +kp; ring B to the primary +kp, to the secondary −kp |
| k12 | 0 | no direct primary-secondary coupling; rings not coupled to each other |
| khalf | 0.6 | between the halves of a winding |
| q, fq | 10 at 6 GHz | series R: 3.77 Ω per winding, 1.88 Ω per ring |
| c1sub, c2sub | 30 fF | each end of a winding to vss |
| casub, cbsub | 15 fF | each end of a ring to vss |

kp² was lowered from 0.08 to 0.073 because mode 2 sat too far above mode 1: the overlap of modes 1 and 2 at the slow corner rose from 64 to 117 MHz in the predictions and to 97 MHz measured, while mode 2 still reaches 6.39 GHz at slow.

## Core

| Device | Size | Reason |
|---|---|---|
| MXP, MXN | 64/0.13 µm, 16 fingers | cross-coupled pair; the modes need 2.6 to 4.1 mS by the mode solver, and 64 µm starts every mode at every corner; minimum length keeps the tank capacitance low |
| MTAIL, MDXC | 30 × 4/0.26 µm from one unit | 3 mA tail from ib_xc (100 µA) |
| MGP, MGN | 8/0.26 µm | gm pair, secondary gates, primary drains, 0.5 mA from ib_gm (20 × 25 µA) |
| MVPH, MVNH, MVPL, MVNL | 18 × 2/0.5 µm each, rfmode=1 | varactors, two banks a side |
| CCPH, CCNH, CCPL, CCNL | cmim 28 × 28 µm (1.18 pF) | varactor coupling |
| RSV | rppd 1 × 3.6 µm (995 Ω) | from vctrl to the varactor node vvar, keeps the varactors' 2f0 current off vctrl |
| RGPH … RGNL | rppd 0.5 × 40 µm (21 kΩ) | varactor gate bias |
| RTOP, RMID, RBOT | rppd 0.5 µm wide, 3.6, 14.5 and 40 µm | bank biases 1.085 V and 0.793 V at vdd = 1.2 V, 38 µA |
| C1 | cmim 18 × 18 µm (0.49 pF) across the primary | sets the mode-0 centre |
| C2 | cmim 17 × 17 µm (0.43 pF) across the secondary | secondary about 1.3 times above the primary |
| MSA, MSB | 1600/0.13 µm, 320 fingers | ring switches, gate on ring_a / ring_b |
| RAP, RAN, RBP, RBN | rppd 0.5 × 20 µm (10.5 kΩ) | hold each ring at vss |

The varactor gates are AC-coupled and biased below vdd because with the gates on the tank the steep part of the C-V curve fell near vctrl = 0.75 V. Two equal banks with biases 0.29 V apart spread the transition across the control window and keep the peak gain near 1.4 GHz/V. The divider ratio tracks vdd, as does the window's top.

A floating ring has no DC path, and the operating point left it near 1.1 V with its switch almost off; the 10.5 kΩ resistors to vss fix the ring at 0 V. The gm pair's polarity was chosen so that in mode 1 it lowers the conductance the lower root needs, rather than raising it.

en low pulls both mirror gates to vss and opens the bias divider.

The varactors draw a current at twice the oscillation frequency (2f0) from their control node, because the two sides' currents cancel at f0 but add at 2f0. Their sources and drains therefore sit on an internal node, vvar, which RSV joins to the vctrl port. The whole 0.40 pF C2 of the loop filter sits at the pump output, so RSV and C2 divide the ripple on vvar by about twenty before it reaches the pump's switches. Without RSV, that ripple moved the pump's net charge per reference cycle with the oscillator's phase at the steering edges, and in lock that phase is fixed, so the static phase error depended on where the loop happened to lock.

RSV is as long as the loop allows. Its pole with the capacitance behind it must stay at least 25 times above the 4 MHz bandwidth at every corner. That capacitance is largest at the bottom of the control window, where the varactors put about 1.1 pF on vvar (1.39 to 1.42 pF with the 0.30 pF of C2 that an earlier split placed there ; AC at 10 MHz on the schematic at each corner, plus the 5 fF wire estimate), so the table below, made with the split, is the worst case. A longer resistor would take the slow corner below 100 MHz, and a shorter one leaves more ripple on vctrl (3.6 mV with 1 × 3.0 µm, 841 Ω, in a 20 ns hold run made like those below).

| Corner | RSV | Capacitance behind RSV | Pole | Phase margin without and with RSV | Filter resistor jitter without and with RSV |
|---|---|---|---|---|---|
| typ | 995 Ω | 1.41 pF | 114 MHz | 66.1° and 64.9° | 243 and 254 fs |
| slow | 1102 Ω | 1.39 pF | 104 MHz | 65.2° and 63.9° | 279 and 293 fs |
| fast | 899 Ω | 1.42 pF | 124 MHz | 66.3° and 65.3° | 214 and 224 fs |

RSV is the value of a 1 × 3.6 µm rppd in an operating point at each corner. The margins and jitter come from the linear loop model with the largest capacitance behind RSV, 52 µA × 0.886 GHz/V and N = 30, and R1 following the rppd corner. The jitter is an estimate from the thermal noise of R1 and RSV through the closed loop from 10 kHz to 1 GHz. RSV raises the filter's term by 0.4 dB at every corner.

| Run | 2f0 at vctrl (pump end) | 2f0 at vvar | vctrl peak to peak | Pump charge per cycle against oscillator phase | Mean charge per cycle |
|---|---|---|---|---|---|
| without RSV (varactors and all of C2 on vctrl) | 26.4 mV | same node | 61.7 mV | 0.76 fC peak to peak (19 ps at 40 µA) | −0.09 fC |
| with RSV, 0.10 pF of C2 at the pump and 0.30 pF on vvar | 3.0 mV | 30.5 mV | 11.7 mV | 0.08 fC peak to peak (1.9 ps at 40 µA) | −0.66 fC |
| with RSV and all 0.40 pF of C2 at the pump (as built) | 1.37 mV | not saved | not taken | 0.05 fC peak to peak (1.2 ps at 40 µA) | −0.35 fC |

Each row is one 128 ns run of the whole transistor PLL at typ (design runs on the schematics, mode 1, N = 30, pump code 8, both filter nodes started at 0.669 V). The detector's fb input is fed by a second copy of the reference buffer, so the pump works at zero skew with the loop open (fb leads ref by 1.5 ps at the detector), and a 0 V probe reads the pump's output current. The 2f0 amplitudes are taken in hold over 10 to 20 ns. Hold falls at 20 ns, and the charge per cycle is taken over the 15 reference cycles from 50 ns, each averaged over one oscillator period at both ends of the cycle. The oscillator runs 12 MHz below 30 × 200 MHz, so its 2f0 phase at the detector's edges slides by about 40° a cycle and takes every value in these cycles. The phase term is the peak-to-peak value of a sine in the 2f0 phase fitted together with a slow drift.

The mean charge per cycle at zero skew is the pump's systematic offset. With 0.10 pF at the pump it moved by 0.57 fC (14 ps at 40 µA), because the pump node then carried little more than the pump's own capacitance and vctrl moved 14 to 18 mV during each reset pulse. Moving all of C2 back to the pump output halved that shift (−0.35 fC, about 7 ps at 50 µA) and lowered the ripple at the pump to 1.37 mV, so that is the design as built. The two runs' vctrl differ by 1.5 mV, which at the pump's 2.2 to 2.9 ps per mV (doc/pfdcp.md) accounts for at most 0.17 fC. Most of the shift is therefore the ripple's average effect on the steering edges, which partly cancelled the pump's offset before RSV. With RSV, the loop's static error is expected to come closer to the pump's own figure in the pfdcp bench, which has no oscillator.

RSV leaves the tuning curves alone. The vco bench at typ, run on the schematics with and without RSV, gives the same fmin_ghz and fmax_ghz (5.398 and 6.632) and overlap_mhz 173.3 against 173.1 (design runs). Its cvctrl_ff reads 1386 fF instead of 1401 fF, because RSV in series lowers the apparent capacitance at 10 MHz by about 1%.

Before RSV, an estimated wire of 5 Ω and 0.5 nH between the pump and the varactors raised the 2f0 ripple at the pump end to 38 to 62 mV in design runs. That wire now lies in series with RSV, whose 1 kΩ outweighs the wire's 38 Ω at 12 GHz.

## Switches

| Corner | r_on | c_off across the ring | Shorted-ring Q | Open-ring resonance |
|---|---|---|---|---|
| typ | 0.388 Ω | 511 fF | 8.3 | 9.96 GHz |
| slow | 0.532 Ω | 524 fF | 7.8 | 9.83 GHz |
| fast | 0.329 Ω | 508 fF | 8.5 | 9.99 GHz |

c_off includes the ring's own capacitance to substrate. Both aims (Q of at least 8, resonance above 9 GHz) are met at typ and fast; at slow the Q is 7.8, 2.5% short.

## Measured curves

Run by benches/vco.py at each corner with the real bias, vco_buf, div_buf, div23_cml and clkout, the buffer loaded by the clock inputs of div_buf (which drives div23_cml) and clkout, and clkout by 200 fF of spine. Putting div_buf between vco_buf and div23_cml moved mode 2 at slow from 5.7979 to 5.7947 GHz at the bottom and from 6.3672 to 6.3631 GHz at the top (design runs of `signoff sim signoff/boltmodepll.toml vco --corner slow --at mode=2` on commits 87ebf0c and 1f76f9a). With div_buf the whole bench gives tuning_low 5.2721, 5.3742 and 5.4818 GHz, tuning_high 6.3631, 6.598 and 6.8349 GHz and mode_overlap 102.6, 181.4 and 234.1 MHz at slow, typ and fast (design runs on 0fb3b9c and 84dda67, which differ from 1f76f9a in docs only). Each point starts from a 100 mV kick on the primary, runs 7 ns with 3 ps steps and is measured over the last 2 ns. A point whose swing a side still moves by more than 2% a ns between the last two nanoseconds is run again to 28 ns for its swing, and a point whose swing still falls by more than 2% a ns at 28 ns is a ring-down, not an oscillation, so it is left out of its mode's range, gain and curve. The predictions use the core's small-signal capacitances from an AC run at each vctrl, the switch's r_on and c_off, and the gm pair's transconductance. The bench also writes every oscillating point to tuning.csv in its run folder (mode, vctrl_v, frequency_ghz, swing_v, the swing being half the primary's differential peak to peak, and side_swing_v, the smaller side's swing), and `tools/plots.py tuning` draws doc/tuning.png for the datasheet from the three corners' files (its runs predate div_buf and are named in its caption).

| Corner | Mode 0 (GHz) | Mode 1 (GHz) | Mode 2 (GHz) | Overlap 0-1, 1-2 (MHz) | Peak gain (GHz/V) |
|---|---|---|---|---|---|
| typ | 5.398 to 5.905 | 5.604 to 6.122 | 5.947 to 6.631 | 301, 175 | 1.39 |
| slow | 5.293 to 5.712 | 5.488 to 5.917 | 5.820 to 6.392 | 224, 97 | 1.29 |
| fast | 5.506 to 6.082 | 5.727 to 6.314 | 6.088 to 6.871 | 355, 226 | 1.58 |

The locked rows read fmin_ghz 5.398, 5.293 and 5.506 (at most 5.76), fmax_ghz 6.631, 6.392 and 6.871 (at least 6.04) and overlap_mhz 175, 97 and 226 (at least 0) at typ, slow and fast. One corner of the bench takes 4.5 to 5.3 CPU-minutes.

The measured frequency runs 0.3 to 1.6% above the det(Ypas + Yact) prediction, most at the low end of the window. The prediction takes the varactors' small-signal capacitance, while the swing of 0.3 to 0.8 V averages the C-V curve over a wider span. The unequal-tank form lies within 1% of the measured curves; the equal-tank form misses mode 1 by about 4% because the secondary sits 1.3 times higher.

Started from a kick on the secondary alone, every mode at every corner oscillated on the lower root, with the secondary swinging 0.17 to 0.18 V in mode 1 and nearly nothing in modes 0 and 2, where the secondary is decoupled.

The varactors put 1.05 to 1.15 pF on vctrl at 10 MHz (largest over the window), against the 0.7 pF the loop filter was sized for. These runs predate RSV; the fit now reads the capacitance behind it.

## Crossings slow_cold and fast_hot

The locked limits add slow_cold (ss, 1.14 V, −40 °C, passives wcs) and fast_hot (ff, 1.14 V, 125 °C, passives bcs). Design runs of `signoff sim signoff/boltmodepll.toml vco --corner C` on commit 5a8c7a9 (slow_cold, 272 CPU-s) and 4f06e9d (fast_hot, 191 CPU-s, the same bench), schematic with the extracted div23_cml, give the following. At fast_hot no point moved by more than 0.3% a ns, so no point was run longer.

| Corner | Mode 0 (GHz) | Mode 1 (GHz) | Mode 2 (GHz) | Overlap 0-1, 1-2 (MHz) | Peak gain (GHz/V) |
|---|---|---|---|---|---|
| slow_cold | 5.259 to 5.734 | 5.450 to 5.926 | 5.931 to 6.364 (0.348 to 0.840 V) | 284, −4.1 | 1.49 |
| fast_hot | 5.506 to 5.944 | 5.732 to 6.185 | 6.114 to 6.718 | 212, 70.2 | 1.58 |

tuning_low (5.2588 and 5.5055 GHz) and tuning_high (6.3643 and 6.718 GHz) are met at both. mode_overlap is missed at slow_cold by 4.1 MHz. There the tail runs at 63% of its current (ib_xc 63 µA, bias bench at slow_cold), and mode 2, which needs the most conductance (4.0 mS by the mode solver at 0.545 V), does not sustain at the bottom of the window: at 0.25 V its swing fell from 41 mV to 3 mV a side over 28 ns, so its 5.775 GHz was a ring-down's frequency, and mode 2 starts at 0.348 V (5.931 GHz, 32 mV a side after 28 ns), above mode 1's top (5.926 GHz). The first run of the same bench on 6587a1b, before the ring-down rule, read 151.5 MHz from that point.

## Swing at the lock points

The vco bench prints swing_v, the smallest peak swing a side at the primary wherever a mode reaches 5.8 or 6.0 GHz inside the control window (row osc_swing, at least 0.30 V). A side's peak swing is half the peak to peak of p1p or of p1n over the last 2 ns of a tuning run, the smaller side counting. At a crossing the swing is interpolated linearly in frequency between the two oscillating tuning points that bracket it, so the figure needs no run of its own where the swings have settled. A crossing whose bracketing points still move by more than 2% a ns (after the 28 ns run where one was needed) leaves swing_v unprinted, and the row then reads not measured. The tail is the circuit's as drawn, a mirror of ib_xc: there is no amplitude calibration yet, so no bench sets the tail from the swing.

| Corner | Crossings (mode, frequency, vctrl, swing a side) | swing_v | Run |
|---|---|---|---|
| slow_cold | mode 1 at 5.8 GHz, 0.566 V, 0.157 V; mode 2 at 6.0 GHz, 0.412 V, 0.056 V (its upper point still fell 1.9% a ns) | **0.0565 V**, missed | vco on 5a8c7a9 |
| fast_hot | mode 0 at 5.8 GHz, 0.601 V, 0.475 V; mode 1 at 5.8 GHz, 0.355 V, 0.398 V; mode 1 at 6.0 GHz, 0.562 V, 0.431 V | **0.3976 V**, met | vco on 4f06e9d |

typ, slow and fast were not run with swing_v. The noise budget's runs on 7d93bdd found the primary at slow, N = 30 (mode 2), swinging 0.32 V as half its differential peak to peak, about 0.16 V a side, so osc_swing is expected to miss at slow as well.

## Temperature

Mode 1 at the tt process and vdd = 1.2 V was simulated at −40, 27 and 125 °C with the same bench (SIGNOFF_MODE=1, headers of the tt corner with .temp changed).

| Temperature | Range (GHz) | vctrl at 6.0 GHz |
|---|---|---|
| −40 °C | 5.584 to 6.143 | 0.643 V |
| 27 °C | 5.604 to 6.122 | 0.658 V |
| 125 °C | 5.608 to 6.062 | 0.748 V |

A loop locked at 6.0 GHz at 27 °C moves vctrl by −15 mV when cooled to −40 °C and by +90 mV when heated to 125 °C, and it keeps 0.15 V to the top of the window at 125 °C.

## Open points

- Phase noise is not measured in this bench. The budget bench estimates the free-running L(1 MHz) at the lock points (doc/budget.md).
- The predictions should take the varactors' large-signal capacitance to come within 1% at the low end of the window.
- The secondary-dominant root is not listed by the mode solver, so the secondary-kick check compares against the lower root only.
