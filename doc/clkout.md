# Output buffer

`clkout` turns the buffered oscillator (`vco_buf` outp, outn) into a CMOS clock on the 200 fF clk_out spine and holds its duty cycle with a slow loop.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | from `vco_buf` outp, outn |
| clk_out | out | clock into 200 fF of spine |
| vdd, vss | supply | |

## Design

Two CML stages raise the buffered oscillator to about 0.55 V on one output (qp). A taper of seven inverters, each AC-coupled and held at its own trip point by an rppd from its output to its input, carries it to the spine. A duty loop compares the mean of clk_out with vdd/2 and moves the driver's bias point until the two agree, so the crossings of vdd/2 stay near 50% as long as clk_out is close to a square wave (at typ and fast; at slow the waveform's shape leaves the crossings about 1.4% off, see the results). clkout shares vco_buf's outputs only with div_buf, the divider's clock buffer, so the divider's swallow hardly reaches them (see Divider load on vco_buf).

The CML stages are those of the first cut. The inputs are AC-coupled through 150 fF onto the first NMOS pair, whose gates sit at 0.9 vdd on an rppd divider with 20.8 kΩ feeds, because the `vco_buf` output common mode (0.64 V at slow) leaves no room for a tail under a DC-coupled pair. The first stage drives the second directly. Both tails mirror one 1 µm diode fed by a 5.2 kΩ rppd from vdd.

The taper is sized from the inverter bound below. Every stage has a fanout of 1.3 to 1.4 (2.5, 3.5, 5, 7, 9, 12 and 16 units of 4/0.13 µm PMOS and 2/0.13 µm NMOS), and the 16-unit driver sees the 200 fF spine at about fanout 1.3. At the slow corner such a stage, lightly loaded, passes its swing at a gain near 1, where a fanout-2 stage loses a fifth of it. Each coupling capacitor is 10 to 14 times the gate it drives (290 fF to 2.2 pF, 5000 µm² in all), so it passes more than 0.9 of the swing. No stage is DC-coupled to the next. A DC-coupled stage multiplies the offset between the previous output's mean and its own trip point by its DC gain of about 8 while passing the 6 GHz swing at a gain near 1, and at slow such a taper lost the clock (see doc/failures.md). Each self-bias resistor is sized so that its stage's coupling time constant (CC times RF) is 0.8 to 1.5 ns: 5.2, 3.9 and 2.6 kΩ on the three small stages, 1.3 kΩ, 1 kΩ, 0.8 kΩ and 0.65 kΩ on the large ones. Below the corner 1/(2π·CC·RF), a self-biased stage passes a slow change of its input mean with a gain of about 2π·f·CC·RF, and above it with its mean gain, which is 1.5 to 8 at slow where the swing is small. With 3 to 6 ns time constants every stage amplified the reference-rate content that the divider's swallow leaves on the buffer outputs (about 1% of their swing, once a reference cycle) by 4 to 7, and at slow clk_out dropped several pulses after every reference edge. At 0.8 to 1.5 ns the gain at 200 MHz is 1 to 2 a stage. The price is swing at slow, because the Miller-divided resistor also loads each gate at 6 GHz.

The duty loop has five parts:

| Part | Devices | Size | Reason |
|---|---|---|---|
| averager | RA, CA | 20 kΩ, 54 fF | mean of clk_out with a 1.1 ns time constant, 20 mV of 6 GHz ripple |
| reference | RH1, RH2, CH | 2 × 40 kΩ, 54 fF | vdd/2 from equal rppd legs, so it tracks vdd and the resistor corner cancels |
| error amplifier | MA1, MA2, MLA, MLB, MTA | NMOS pair 4/0.5 µm, PMOS mirror 2/0.5 µm, tail 0.3/0.13 µm from the tail mirror | 20 µA five-transistor amplifier, output vt |
| integrator | CI, RZ | 490 fF, 5 kΩ | integrates the error; RZ adds a zero at 2.5 ns that keeps the loop damped |
| trim | MTP, MTN | 4/0.5 µm, 2/0.5 µm | inverter from vt onto the driver's gate node g7, up to about 0.2 mA |

The trim inverter turns vt into a current at g7. With no DC path through the driver's gate, that current flows through the driver's 0.65 kΩ self-bias resistor RF7, so it sets the difference between the means of clk_out and g7 and thereby moves the driver's crossing. A rising vt pulls g7 down and raises the mean of clk_out, and the amplifier lowers vt when the average is above vdd/2. The trim is a transistor, with an output resistance far above RF7, because an rppd from the amplifier's output to g7, tried first, loaded the amplifier down to a DC gain of about 1.5 and left the mean of clk_out 78 mV below vdd/2 at slow.

At the operating point there is no clock, and the loop puts clk_out itself at vdd/2, with every inverter at its trip point. That is also where the mean of a symmetric clock lies, so the loop starts near its final state, and the ten transistor cycles of the loop bench need no .ic for the cell. When the oscillator starts, the growing swing shifts the mean of every stage's output, and the coupling capacitors hand these shifts down the taper. The settling is given with the results.

The cell has 28 MOS devices, 20 rppd, 12 cap_cmim (5250 µm² of capacitor) and 25 wire estimates (cap_cpara, 2 to 6 fF a net, more along the taper).

## Inverter bound at 6 GHz

The swing that a chain of inverters can deliver at 6 GHz is set by the gain of one stage at that frequency, so it was measured before the chain was sized. The unit is an sg13_lv inverter of 4/0.13 µm PMOS (2 fingers) and 2/0.13 µm NMOS, the 2:1 ratio of the chain. Fanout 1 loads its output with one copy of the unit, and fanout 2 with two, each of them loaded by one more copy. The delay is the mean of the rise and fall delays at vdd/2 from an input shaped by one unit inverter (50 ps source edges through 50 Ω). The small-signal gain is |vout/vin| of an AC run at 6 GHz with the input at the trip point. The large-signal gain is the fundamental of the output over that of a 6 GHz sine around the trip point, over 4 periods after 20.

Run with `signoff sim signoff/boltmodepll.toml inverter --corner <corner>` (schematic level, kit devices only). These are design runs on commit 081ae01.

| Corner | Trip point | Delay FO1 | Delay FO2 | Small-signal gain FO1 / FO2 | Gain FO1 at 50 / 150 / 300 / 450 mV peak | Gain FO2 at 50 / 150 / 300 / 450 mV peak |
|---|---|---|---|---|---|---|
| slow | 0.577 V | 29.8 ps | 33.7 ps | 1.17 / 0.70 | 1.25 / 1.30 / 1.31 / 1.23 | 0.76 / 0.79 / 0.81 / 0.84 |
| typ | 0.611 V | 22.4 ps | 27.2 ps | 1.61 / 0.95 | 1.70 / 1.68 / 1.64 / 1.41 | 1.02 / 0.98 / 1.03 / 1.02 |
| fast | 0.648 V | 16.5 ps | 21.5 ps | 2.32 / 1.36 | 2.34 / 2.21 / 2.02 / 1.58 | 1.36 / 1.30 / 1.29 / 1.24 |

At the slow corner a stage is a near-linear amplifier at 6 GHz whose gain is about 1.25 divided by its fanout, and it compresses only above about 0.4 V peak at its input. At fanout 1 and 450 mV peak in, the output swings 1.02 V peak-to-peak (89% of vdd), at fanout 2 only 0.74 V (65%). A taper of fanout F per stage therefore keeps the swing it is given only for F up to about 1.25 at slow, and every AC coupling multiplies the swing by its divider ratio on top. The swing at clk_out at slow is bounded by the swing at the taper's first gate times the product of 1.25/F over the stages and of the coupling ratios. At typ the same stage holds its swing up to fanout 2, and at fast up to about 2.5, so the chain reaches the rails there.

At the same time the DC gain of each stage stays near 8 at every corner. A DC-coupled chain thus multiplies the offset between one stage's output mean and the next stage's trip point by about 8 a stage while passing the 6 GHz signal at a gain near 1, and at slow the clock is lost in a few stages.

## Divider load on vco_buf

clkout shares vco_buf's outputs (ckp, ckn) with the divider. The clkout bench measures that load on each phase: a 0 V source sits in each clock line to the divider, and the capacitance is Im(I/V)/ω of the fundamentals of its current and of the line's voltage over the last 5 ns. The bench also prints vco_buf's output amplitude a side (fundamental), their common mode and its second harmonic, the time by which ckp leads the inverse of ckn, and the duty cycle of ckp − ckn. duty_mean_pct, the mean duty of clk_out's periods, stands beside duty_pct, the period furthest from 50%.

Design runs of `signoff sim signoff/boltmodepll.toml clkout --corner slow` at 6.0 GHz (N = 30), the first two on commit 87ebf0c with and without `--schematic`, the third on commit 1f76f9a:

| Figure | div23_cml schematic on vco_buf | div23_cml extracted on vco_buf | div23_cml extracted behind div_buf |
|---|---|---|---|
| divider clock input, ckp / ckn | 44.8 / 45.6 fF | 58.2 / 58.9 fF | 28.2 / 28.2 fF |
| vco_buf amplitude, ckp / ckn | 269 / 268 mV | 246 / 245 mV | 295 / 295 mV |
| common mode, its 12 GHz part | 0.655 V, 23.6 mV | 0.652 V, 21.1 mV | 0.660 V, 21.5 mV |
| ckp lead, duty of ckp − ckn | −0.02 ps, 50.02% | −0.07 ps, 50.00% | −0.11 ps, 49.99% |
| duty_pct, duty_mean_pct | 52.03, 50.91% | 53.42, 50.96% | 50.98, 50.87% |
| swing_pct | 22.4 | 20.8 | 24.5 |
| dj_pp_ps | 3.19 | 5.04 | 0.18 |
| settle_ns | 38.5 | 39.5 | 8.5 |

At 5.8 GHz (N = 29) the same runs give 44.9, 58.3 and 28.3 fF on ckp, duty_pct 50.99, 52.16 and 50.75%, and dj_pp_ps 1.27, 2.61 and 0.15.

The drawn cell adds 13 fF to each phase, and the two phases stay within 0.7 fF of each other. vco_buf's amplitude falls 9% under that load, but its phases stay balanced to 0.1 ps and 0.02% of duty, so a matching dummy load on one phase has nothing to correct. The mean duty of clk_out does not move either (50.91 against 50.96%). What grows is the spread from one period to the next. Once a reference cycle the swallow changes div23_cml's clock load, vco_buf's outputs move by about 1.4 mV of common mode and 0.5% of amplitude for a few cycles, and within the next 2 ns clk_out's duty runs from 47.7 to 53.4% before it relaxes (per-period duty from the extracted run's waveforms). Two scratch copies of that deck show where this happens. With the taper's nodes saved, every stage down to g7 crosses its own mean within 49.1 to 50.9% of each period, so the spread appears at clk_out, where the swing is smallest and the crossing is at vdd/2. With the divider fed from a second vco_buf on the same 50 Ω sources (and its own bias cell), clk_out's duty stayed within 50.79 to 50.82% in every period. The extracted cell therefore moves the duty_cycle row through a larger kick on the shared lines, and the loop bench reports the worst of about 300 periods.

div_buf, a copy of vco_buf's output stage between vco_buf and div23_cml (doc/divider.md), now takes the divider's clock load. vco_buf drives 28 fF a side into it, and the kick has to cross div_buf's gate-drain capacitance to reach the shared lines.

## Results

### Loop bench with div_buf

Design runs of `signoff sim signoff/boltmodepll.toml loop --corner <corner>` on commit 1f76f9a (N = 30, div23_cml extracted, every other cell at schematic level with estimated wire loads, `BOLTMODEPLL_WORKERS=1`), against the fresh-clone CI run on 2b0e404, which had div23_cml's extracted cell directly on vco_buf. The power at typ grows by 2.5 mW, about div_buf's 2 mA at 1.2 V.

| Figure | Row | slow | typ | fast | CI run on 2b0e404, slow / typ / fast |
|---|---|---|---|---|---|
| duty_pct | duty_cycle, 45 to 55% | 51.45 | 50.88 | 50.83 | 56.4 (missed) / 51.0 / 50.9 |
| swing_pct | output_swing, at least 90% (stretch) | 17.9 (missed) | 95.5 | 100.5 | 12.3 (missed) / 95.4 / 100.5 |
| dj_pp_ps | dj_pp, at most 2 ps (stretch) | 2.79 (missed) | 1.75 | 3.04 (missed) | 14.76 (missed) / 1.88 / 3.21 |
| power_mw | power, at most 36 mW at typ | 17.19 | 25.53 | 32.15 | typ 22.99 |
| settle_ns | lock_settle, at most 1000 ns | 665 | 625 | 425 | 675 / 585 / 425 |
| count_error | lock_count, 0 | 0 | 0 | 0 | 0 / 0 / 0 |
| correction_mv | lock_correction, at least 0.3 mV | 0.840 | 1.785 | 1.219 | 0.83 / 1.76 / 1.23 |
| agreement_pct | model_agreement, at most 20% | 8.27 | 1.60 | 0.03 | 7.4 / 2.6 / 0.2 |
| div_fmax_ghz | (fit) | 6.681 | 7.258 | 7.518 | |
| CPU | | 1624 s | 1594 s | 1576 s | |

duty_cycle is met at every corner, by 3.55% at slow. At fast dj_pp misses by 1.04 ps while the worst period of every 8 ns window of the lock transient lies within 0.02% of the window's mean duty, so both edges move together there and the deviation follows the oscillator's phase over the ten cycles rather than clkout. It was not taken apart further. At typ and fast every period from 8 ns on lies between 50.25 and 50.88%, and over the ten cycles between 50.81 and 50.88%.

Inside the slow run's lock transient the worst period of each 8 ns window is 60.0% from 8 to 16 ns, then 51.7% and from 24 ns on 51.4 to 51.45%, with clk_out between 0.47 and 0.68 V. So the duty loop has settled before the ten cycles, which start 47 ns after the operating point and whose periods lie between 51.27 and 51.45%.

### Loop bench on a4118f9

The figures below are design runs of `signoff sim signoff/boltmodepll.toml loop --corner <corner>` (N = 30, schematic level with estimated wire loads, `BOLTMODEPLL_WORKERS=1` or 2) on commit a4118f9, whose netlists are those of this commit. duty_pct, swing_pct, dj_pp_ps and power_mw come from the ten transistor cycles in lock (doc/loop.md), which start about 47 ns after the operating point.

| Figure | Row | slow | typ | fast |
|---|---|---|---|---|
| duty_pct | duty_cycle, 45 to 55% | 55.82 (missed) | 51.01 | not finished before this commit |
| swing_pct | output_swing, at least 90% (stretch) | 14.37 (missed) | 95.37 | |
| dj_pp_ps | dj_pp, at most 2 ps (stretch) | 13.61 (missed) | 1.80 | |
| power_mw | power, at most 36 mW at typ | 15.50 | 23.19 | |
| settle_ns | lock_settle, at most 1000 ns | 445 | 655 | |
| count_error | lock_count, 0 | 0 | 0 | |
| correction_mv | lock_correction, at least 0.3 mV | 0.926 | 1.807 | |
| agreement_pct | model_agreement, at most 20% | 82.0 (missed) | 4.58 | |
| ripple_2f0_mv | | 0.277 | 1.398 | |

The rows other than the four of clk_out follow the pump and the fit, which this change does not touch, and they equal the runs on commit c4647e8. At typ the new taper costs 6.2 mW over the first cut (23.19 against 16.98 mW).

Inside the lock run clk_out settles as follows (duty of the worst period in 8 ns windows, from the run's lock.dat):

| Corner | 0 to 8 ns | 8 to 16 ns | 16 ns to the end | clk_out levels |
|---|---|---|---|---|
| slow | start-up | 63.2% | 55.7 to 55.8% | 0.46 to 0.67 V |
| typ | start-up | 50.6% | 50.8 to 51.0% | 0.02 to 1.17 V |

So the duty loop and the taper have settled 30 ns before the first of the ten cycles at both corners, with no pulse lost after 8 ns.

The fresh-clone CI run on commit 8c07137, which adds the resized div23_cml schematic and the enlarged dump buffer to these cells, gives duty_pct 50.96, 54.57 and 50.88%, swing_pct 95.4, 14.6 and 100.5%, dj_pp_ps 1.70, 9.55 and 3.34 and power_mw 23.20 at typ, slow and fast. duty_cycle is then met at every corner, at slow by 0.43%. The run has not been taken apart to show which of the two changes moved the slow duty. div23_cml's schematic now carries its drawn finger counts, so it loads vco_buf less.

On a4118f9, at slow the loop holds the mean of clk_out at vdd/2, but the crossing duty is 55.8%. The swing there is only 0.21 V, and its waveform is not symmetric about its mean, so a mean at vdd/2 does not put the crossings at 50%. A mean-sensing duty loop holds the crossings only where the output is close to a square wave, which at slow needs more swing than this taper gives under the divider's reference-rate disturbance (doc/failures.md, output buffer).

### clkout bench

`signoff sim signoff/boltmodepll.toml clkout --corner <corner>` drives the real `vco_buf` with a 0.33 V-a-side sine through 50 Ω whose amplitude grows over 5 ns, loads it with the whole divider at N = 29 (5.8 GHz) or 30 (6.0 GHz), and loads clk_out with the 200 fF spine. It prints duty, swing, the cell's own power and dj over the last 5 ns of 40 ns, and settle_ns, the end of the last 1 ns window whose worst duty differs from the final one by more than 1%. On the final sizes it was run at slow and 6.0 GHz only as a scratch copy of its deck on the netlist of commit a4118f9 (duty 52.3 to 53.1% in every 4 ns window from 4 ns on, clk_out 0.43 to 0.71 V), and at typ and fast as design runs on commit eeb4b53:

| Corner | Frequency | duty_pct | swing_pct | power_mw (cell) | dj_pp_ps | settle_ns |
|---|---|---|---|---|---|---|
| typ | 5.8 GHz | 50.89 | 96.2 | 11.86 | 0.78 | 0 |
| typ | 6.0 GHz | 50.90 | 95.6 | 11.86 | 0.55 | 0 |
| fast | 5.8 GHz | 51.00 | 100.9 | 16.29 | 0.52 | 0 |
| fast | 6.0 GHz | 50.90 | 100.9 | 16.43 | 0.42 | 0 |

With div_buf in the chain (design runs on dfb85c0, whose circuits are those of 1f76f9a) the same bench gives:

| Corner | Frequency | duty_pct | duty_mean_pct | swing_pct | power_mw (cell) | dj_pp_ps | settle_ns | divider clock input |
|---|---|---|---|---|---|---|---|---|
| slow | 5.8 GHz | 50.75 | 50.67 | 29.9 | 5.79 | 0.15 | 8.5 | 28.3 fF |
| slow | 6.0 GHz | 50.98 | 50.87 | 24.5 | 5.59 | 0.18 | 8.5 | 28.2 fF |
| typ | 5.8 GHz | 50.79 | 50.77 | 96.2 | 11.90 | 0.02 | 0 | 31.1 fF |
| typ | 6.0 GHz | 50.80 | 50.78 | 95.7 | 11.91 | 0.01 | 0 | 30.9 fF |
| fast | 5.8 GHz | 50.81 | 50.81 | 100.9 | 16.30 | 0.02 | 0 | 34.3 fF |
| fast | 6.0 GHz | 50.82 | 50.81 | 100.9 | 16.44 | 0.01 | 0 | 34.1 fF |

The slow rows are the run on 1f76f9a in Divider load on vco_buf. The loop bench above is the run that counts.
