# Design failures

Each entry is a design that did not work when it was simulated, with its cause and the fix. Entries marked open are not fixed yet and also stand in signoff/pending.

## Oscillator

- Rings did not short in modes 1 and 2 (bands moved under 0.5%). The floating ring had no DC path, so the operating point left it near 1.1 V and the switch had almost no gate drive. Fix: a 10.5 kohm rppd from each ring end to vss; the ring then sits at 0 V and the switch sees the full vdd.
- With the varactor gates on the tank (DC at vdd), the steep part of the C-V curve fell near vctrl = 0.75 V, leaving the lower half of the control window nearly flat and 2.2 GHz/V at the top. Fix: varactors AC-coupled through cmim with their gates biased from an rppd divider below vdd.
- One varactor bank still gave a 2.5 GHz/V peak in mode 2, because the curve stays steep over about 0.2 V. Fix: two equal banks with gate biases 0.29 V apart, which spreads the transition over the window (peak 1.39 GHz/V at typ, 1.58 at fast).
- A 24 um cross-coupled pair at 1.5 mA a side barely cancelled the tank loss (swing under 0.25 V, still growing after 16 ns): its overdrive was near 0.3 V. Fix: 64 um, which starts every mode at every corner.
- With kp^2 = 0.08 mode 2 sat 8% above mode 1 and their overlap at the slow corner was only 64 MHz (predicted). Fix: kp^2 = 0.073, which lowers mode 2 and also reduces the open rings' pull on modes 0 and 1; slow overlap 97 MHz measured.
- Mode 2 does not oscillate at the bottom of the window at slow_cold (ss, 1.14 V, −40 °C, passives wcs): at 0.25 V its swing a side fell from 41 mV at 4 ns to 3 mV at 28 ns, at 0.348 V it settled near 32 mV (vco design run on 5a8c7a9). The vco bench had measured the frequency of that ring-down (5.775 GHz) and read mode_overlap 151.5 MHz from it (design run on 6587a1b). Cause: the beta multiplier gives ib_xc 63 µA there (bias bench at slow_cold), so the tail runs at 63% of its current while mode 2 needs the most conductance (4.0 mS by the mode solver at 0.545 V). Fix of the bench: a point whose swing still falls by more than 2% a ns after a 28 ns run stays out of its mode's range, and mode_overlap now reads −4.1 MHz at slow_cold (missed). Not mended in the circuit: a tail set from the swing (the amplitude calibration) rather than from the beta multiplier's current.
- osc_swing misses at slow_cold: 0.0565 V a side at 6.0 GHz in mode 2 and 0.157 V at 5.8 GHz in mode 1, against at least 0.30 V (vco design run on 5a8c7a9); at fast_hot it reads 0.3976 V (met, run on 4f06e9d). Same cause as the line above, and the tail is the circuit's mirror of ib_xc, since there is no amplitude calibration yet.

## Mode predictions

- Ring reduction with the thesis sign. Analysis and Design of Multi-Port Oscillators for mm-Wave Imaging Systems, eq. 3.14, adds the reflected term, which gives L(1 + kp^2) as in its Table 3.1. A terminated ring carries V = -Z_L I, so the reduction is Z11 - Z12 (Z22 + Z_L)^-1 Z21; with the minus sign a shorted ring gives L(1 - kp^2) and a test catches the plus sign.
- Root search hit a pole. Scanning Im(G) with G = det(Y)/Y22 made brentq converge on a zero of Y22 (NaN in the lossless case). The scan now uses Im(det(Y) conj(Y22)), which has the sign of Im(G) and no poles, and skips zeros where Y22 vanishes.
- Secondary root lost at weak coupling. Without loss and with |k| below about 0.03, the root sits within about k^2 of a zero of Y22, inside one grid step, and the two sign changes cancelled (74 of 900 random cases). The grid is now split just either side of each zero of Im(Y22); all 900 cases then match eq. 3.10 to 1e-9.
- Spurious third root. Strongly coupled lossy transformers (k12 near 0.3, Q = 30) gave a real-G solution between the two modes at large G where a mode returns to the left half-plane. The growth rate d(Re s)/dG is now taken from Y22 / (d det / ds), checked against Newton tracking of the natural frequency, and roots with negative growth are dropped.

## Bias and oscillator buffer

- iref amplifier offset: the first 5-transistor amplifier (PMOS loads 4u/1u) put x 18 mV below vmid, so iref came out 2.5% low. Its output sits 0.35 V above the diode side and the narrow loads ran at the edge of saturation, so their output resistance was low. Loads of 16u/2u (0.1 V overdrive) brought iref to within 0.1% of vmid / R_ref at typ.
- Beta multiplier current against Rs: the core current in this range falls nearly as 1/Rs, not 1/Rs^2 (moderate inversion), so the first 7 um resistor gave 3.7 times the target. Rs was set by simulation: rppd w 1u, l 20.5u for 25 uA per unit.
- iref follower out of headroom: with vmid forced across R_ref by an NMOS follower, the follower's drain sat only 10 to 60 mV above its source at the slow corner (PMOS diode Vsg 0.62 V at 1.14 V), the amplifier output went to the rail and iref came out 3% low. Forcing vmid/2 (the 3/13 tap of the same divider) across half of R_ref with a PMOS-input amplifier left 0.3 V on the follower; iref is within 1% of vmid / R_ref at all three corners.
- clkout, inverter chain at 6 GHz: an AC-coupled self-biased inverter chain does not grow a 0.4 V swing at 6 GHz (a fanout-1 stage gains about 1.2 at mid-rail overdrive with Vth near 0.5 V), and DC-coupled stages drift off their trip point until the output sticks. vco_buf was changed to AC-coupled inputs with a 0.92 V gate bias for 0.67 V per side, and two complementary inverter paths with quarter-strength cross-coupling hold each other at 50% duty (typ and fast).
- clkout cross-coupling latches at the slow corner: at ss, 125 C, 1.14 V a fanout-1 inverter delay is 32 ps, so the 0.7 V input is no longer amplified at 6 GHz and the cross-coupled pairs latch; clk_out stops. Weaker or fewer cross-couplers and fully AC-coupled chains were tried: the latter toggles at slow (45% duty) but with only 0.15 V of swing. Open.
- clkout duty-cycle loop: an integrating loop from clk_out back to the first stage's bias limit-cycled at 160 MHz while the chain gain was marginal, and settled at 35 to 40% duty when slowed down; dropped in favour of the cross-coupled paths.

## Output buffer

- First cut under the real divider load: with the real `div23_cml` on the `vco_buf` outputs (instead of an equivalent clock pair) the buffer swing falls to 0.49 V per side at typ, and the cross-coupled inverter paths stop at typ as well as at slow (clk_out stuck high). Fix: two AC-coupled CML gain stages ahead of the inverters, so the first inverter sees 0.6 to 0.7 V.
- Inverter speed at the slow corner: an 11-stage fanout-1 ring gives 36.5 ps a stage at ss, 125 C, 1.14 V (26 ps at typ), a self-biased fanout-1 inverter has unity gain at 5.7 GHz, and a 6.4 GHz rail-to-rail square into a fanout-2 taper is lost after two stages. No inverter chain amplifies at 6 GHz there, so the slow output stays at about 0.3 V peak-to-peak; only the CML stages give gain. Open until the seven-stage taper below, whose stages run at fanout 1.3 to 1.4.
- Bazes self-biased amplifier as the converter: its output sat at 0.66 to 1.01 V at slow with 0.35 V of swing (the PMOS tail out-pulled the NMOS tail under large drive). Dropped.
- DC-coupled CML pre-amplifier: with the input common mode at 0.64 V (slow) the tail node fell to 0.1 V and the pair carried 0.7 mA instead of 2 mA. Fix: AC-couple the inputs (150 fF) and bias the gates at 0.9 vdd.
- One CML stage straight into the driver: 0.3 to 0.37 V on the spine for 6 mW, because the 36/18 driver needs more than 1 V at its gate. Replaced by a second CML stage and a three-inverter taper.
- Every stage AC-coupled with the cross-couplers kept: the cross-coupled inverters still latch, and the coupling capacitors turn the latch into a 400 MHz relaxation oscillation at slow. Dropped the cross-coupling.
- Complementary CML pre-drivers (NMOS pair for the driver PMOS, PMOS pair for the driver NMOS): nothing sets the output DC level, and clk_out sat at vdd at slow and typ. Dropped.
- Slow settling of the self-bias: 20 kohm feedback resistors with 0.7 pF coupling capacitors took over 15 ns to settle at slow, and 10 ns runs showed a drifting duty (60% falling to 42%). Feedback resistors cut to 5.2 kohm, and duty is measured after 15 ns or more.
- Swing at slow with a three-inverter taper (third design review, W1): clk_out swung 11.5% of vdd at slow in the loop bench, and its duty missed (44.7%). The inverter bench (doc/clkout.md) shows why: at ss, 1.14 V, 125 °C an sg13_lv inverter gains about 1.25 divided by its fanout at 6 GHz, so the fanout-2 to 3.5 stages and three coupling dividers shrank the swing at every stage. Fix: a taper of seven stages at fanout 1.3 to 1.4 with coupling capacitors 10 to 14 times their gates, and a duty loop.
- DC-coupled taper with the duty loop on its first stage (draft netlist, clkout bench at slow): six DC-coupled inverters after one self-biased stage passed the 6 GHz swing at a gain near 1 but multiplied every mean offset by about 8 a stage, so clk_out sat at a rail for nanoseconds at a time and the loop relaxation-oscillated between the rails. This is the case of review item Y1. Fix: no DC-coupled stage in the taper.
- Duty loop trimming through an rppd (draft, clkout bench at slow): a 10 kΩ rppd from the error amplifier's output to the driver's gate node loaded the amplifier to a DC gain of about 1.5, and the mean of clk_out stayed 78 mV below vdd/2 at 6.0 GHz (44.8% duty). Fix: a weak long-channel inverter from the amplifier output onto the gate node, a current source of high output resistance.
- Pairs of one self-biased and one DC-coupled inverter (draft, clkout bench at slow): 96% swing at 5.8 GHz, but while the tank swing grew the DC-coupled inverter amplified the first one's shifting mean, c2 sat at ground and clk_out stuck high for several ns. Fix: every stage AC-coupled (80% swing at slow).
- Duty loop without a zero (draft, clkout bench at slow): the driver's coupling node (2.2 pF with its self-bias resistor) adds a pole near 5 to 10 ns, and the integrating loop rang with a 30 ns period and had not settled after 40 ns. Fix: RZ in series with the integrating capacitor.
- Every self-bias resistor at 2.6 kΩ (draft, clkout bench at slow): the taper settled in 17.5 ns but swung only 42% at slow, because the Miller-divided resistor loads the small gates at 6 GHz. Then 10.4 kΩ on the three small stages and 2.6 kΩ on the large ones (80% swing at slow with only the first divider cell as load), which the next note replaced.
- Reference-rate upset at slow (loop bench at slow on 8a10661): clk_out dropped 4 to 5 pulses 0.8 and 1.8 ns after every reference edge, duty_pct read 96.9% and swing_pct −44%, while typ was clean (51.0%, 106%). The divider's swallow moves the buffer outputs by about 1% once a reference cycle. Each self-biased stage, with a coupling time constant of 3 to 6 ns, passed that 200 MHz content with a gain of 4 to 7, seven times over, and the same ringing followed the oscillator's start for about 30 ns (also with the duty loop opened). The clkout bench with only the first divider cell dividing by 2 had hidden it, so the bench now loads vco_buf with the whole divider at N = 29 or 30, and it reproduced the upset at slow (duty 81% worst, swing 10% at 6.0 GHz). Tried at slow, 6.0 GHz, N = 30: a fourth 2.5-unit stage and 750 Ω CML loads for more gain (worse, duty 2 to 25% in 4 ns windows); time constants near 2 ns (swing 55%, duty 37 to 64%); 0.8 to 2.2 ns with smaller first coupling capacitors (swing 45%, duty 44 to 55%). Fix: time constants of 0.8 to 1.5 ns and a stronger trim for the 0.65 kΩ driver resistor; duty 52.3 to 53.1% in every 4 ns window from 4 ns on, but a swing of only 25% at slow.
- Duty at slow with the mean-sensing loop (loop bench at slow on a4118f9): the loop holds the mean of clk_out at vdd/2, but with 0.21 V of swing the waveform is not symmetric about its mean, and the crossings sit at 55.8% (duty_cycle missed by 0.8%; 54.6% in the CI run on 8c07137, with the resized div23_cml schematic and the enlarged dump buffer); swing_pct 14.4%, dj_pp_ps 13.6. The clkout bench with a pure sine gave 52.3 to 53.1%, so the tank's own waveform adds about 3%. Open: a mean at vdd/2 means 50% crossings only for a near-square clk_out, so the slow corner needs either more swing under the reference-rate disturbance or a loop that senses the crossings.
- Worst-period duty with the drawn div23_cml (clkout bench at slow, 6.0 GHz, design runs on 87ebf0c with and without `--schematic`): the drawn cell's clock input is 58 fF a side against 45 fF on the schematic, equal on both phases within 0.7 fF, and vco_buf's phases stay balanced (0.07 ps, 50.00% differential duty). The mean duty of clk_out stayed at 50.96% (50.91% on the schematic), but once a reference cycle the swallow's kick on the divider's clock input moved vco_buf's outputs by about 1.4 mV of common mode and 0.5% of amplitude, and clk_out's duty ran from 47.7 to 53.4% within 2 ns (duty_pct 53.42 against 52.03, dj_pp_ps 5.04 against 3.19). A scratch copy with the divider on its own vco_buf gave 50.79 to 50.82% in every period. Fix: div_buf, a copy of vco_buf's output stage, between vco_buf and div23_cml (1f76f9a). The clkout bench at slow then gives duty_pct 50.98 (mean 50.87), dj_pp_ps 0.18 and swing_pct 24.5 at 6.0 GHz (design run on 1f76f9a). The loop bench at slow then gives duty_pct 51.45 against 56.4% in the CI run on 2b0e404, swing_pct 17.9 against 12.3 and dj_pp_ps 2.79 against 14.76 (design run on 1f76f9a, div23_cml extracted).

## Divider chain

- div23_cml, swallow input: a swallow transistor in parallel with the track pair, weighted 2.5:1, did not force the latch. A CML low level (0.85 to 0.9 V) still conducts against a track-pair source near 0.3 V, so the latch sat balanced and never toggled. Fix: the swallow is a differential pair (l4p, l4n) stacked between the track clock device and the input pair.
- div23_cml, latch gain: 2 um pairs at 0.5 mA ran with about 0.4 V overdrive, so the hold pair's loop gain was below 1 and the outputs stayed near mid-swing. Fix: 6 um pairs, 14 um clock devices (the tail keeps about 0.2 V with the clock common mode near 0.9 V) and 0.6 mA in the full-rate latches.
- cml2cmos: a diff pair with a PMOS mirror load misses edges at 3.25 GHz in the slow corner. A cap_cmim-coupled inverter self-biased by an rppd (20 and 100 kohm tried) was worse: after each divide-by-3 cycle its second stage stayed short of the rails and two clock edges were lost (N = 29 counted 33 at typ). The mirror-load version is kept; the slow corner stays open.
- div23_tspc, swallow at 3.3 GHz: the swallow flop samples modout on the falling edge and sb must reach the out flop's first stage before the next rising edge. In the first TSPC cell sb falls about 50 ps after that edge (the PMOS-stack evaluation of the falling-edge flop is slow), so p1 is ignored and N = 30 and 31 count 28 and 29. Wider swallow-flop devices did not help; open. A likely fix is an NMOS-evaluated rising-edge flop on an inverted clock, or taking the swallow from a latch as in the CML cell.
- divider bench, operating point: the bias block's zero-current state and the TSPC chain's dynamic loops left ngspice without an operating point. Fix: a coarse supply-ramp run settles the bias first and its node voltages go in as .nodeset, with the TSPC clocks and modout nets set low by .nodeset.
- div23 chain, which modout is fb: a latch-level model with delays showed the first TSPC cell's modout can glitch when its latches are slow, while the second cell's modout stays clean. fb is therefore the second TSPC cell's modout (rising once per period, about 4 input cycles wide).
- div23_tspc, swallow flop on an inverted clock (NMOS-evaluated rising-edge flop after a clock inverter) was also tried in a short N = 30 run: the first TSPC cell still did not swallow, so the fault is not only the PMOS-stack delay. The cell-level timing of modout, sb and out around the swallow edge needs a closer look at 3.3 GHz.

## CML divider cell and converter

- div23_cml, tail sources under a DC-coupled clock: vco_buf's outputs sit at about 0.71 V common mode at the slow corner, so the clock devices left the tail mirrors about 0.1 V and the cell drew 1.29 mA instead of 1.8 mA, with 0.23 V of output swing. Fix: the clock is coupled through cap_cmim and biased from the ib_cml diode through rppd, and the clock devices are the current sources (no tail device), which frees one level of headroom.
- div23_cml, rail-level force devices in parallel with the L3 and L4 data pairs: their 6 um drains loaded modout and l4p, and the swallow signal l4 barely crossed zero at 6.5 GHz slow. Fix: a complementary pair of rail-gated switches under each data pair (4 um pass, 2 um force), so the force device gets the whole track current and can be small.
- div23_cml, level shift of l4 (a shared rppd above the L4 loads) for the stacked swallow pair: no gain at 7 GHz slow, since the clock device under L1 already ran near 0.1 V; dropped.
- div23_cml, smaller loads in L3 and L4 (0.33 V swing instead of 0.4 V) for speed: divide-by-3 failed at 7 GHz slow, the latch gain was too low. Kept at 0.4 V.
- div23_cml, 1.5 mA at typ: scaling the clock devices by 0.82 gave 1.55 mA at typ but 1.29 mA at slow, and divide-by-3 failed at 6.6 GHz slow. The cell stays at 1.8 mA typ (1.53 mA slow).
- cml2cmos, output inverter too small for the first TSPC cell at 3.3 GHz slow (clk1 peaked at 0.45 V with a 4/2 um inverter). Fix: 8/4 um output inverter and 4/2 um first inverter (the mirror and tail were then resized for the duty cycle, below).
- cml2cmos, duty cycle at the slow corner: with an 8 um PMOS mirror the divide-by-3 output stayed high for 2.7 of 3 input cycles (a 45 ps low phase for the first TSPC cell), because the mirror diode turns off slowly and its gate averages the input. A 4 um mirror, a skewed first inverter or a 10 kohm rppd across the mirror diode each lost the divide-by-2 output at 6.6 GHz. Fix: 6 um mirror with a 3 um tail (0.55 mA at slow): 2.2 of 3 and 0.6 of 2 cycles high.
- divider bench, operating point at the slow corner: N = 29 failed its operating point with .nodeset hints (with the old CML cell too), and so did noopiter, more gmin and source steps, and rshunt. A start with uic and .ic left the AC-coupled nodes far off (the clock bias of the CML cell rose to 1.4 V and took 12 ns to return) and fb stuck for 80 cycles. Fix: the settle run also holds vco_buf, and its node voltages go in as .ic without uic, which pins them for the operating point only.
- mmd, clk1 polarity: with clk1 from out0p, the first TSPC cell's modout (modin of cell 0) rose about 1.2 input cycles after cell 0's output edge and lasted 1.7 cycles, so l3 never captured it and p0 was never swallowed (typ: N = 29 and 31 counted 28 and 30). Fix: clk1 from the inverted CML output (converter inputs swapped in mmd.spice); typ 6.6 GHz and fast 7.2 GHz then counted every modulus right.

## TSPC divider cells

- div23_tspc, mirrored cell (out held low on the swallow, modout = modin and out): modin is then sampled one clock after the next cell's clock edge, so the next cell's clock-to-output plus its modout flop must fit in one 3.3 GHz cycle. modin fell too late at typ and the first cell swallowed twice (N = 9 counted 10 in a three-cell run). Fix: keep modout = modin and not out, which samples modin two clocks after that edge with the next cell's delay as hold margin.
- div23_tspc, modout flop with nor(modinb, out) in the first stage: the three-PMOS stack could not raise its node within the ck-low half at the slow corner (0.68 V at the sampling edge), so the first cell never swallowed at 3.3 GHz. Fix: the first stage is a clocked inverter of out, and modin gates the precharged second stage; modin can only rise after out has risen and the inverter output has fallen, so the evaluation sees no false high. This also removed the modin inverter.
- div23_tspc, wider devices at the slow corner (first-stage pull-ups 3 to 4 um, output 5 to 6 um): the toggle got slower, not faster, because the cell clocks the next copy of itself and every width adds to its own load; the precharged nodes then stayed at 0.8 V. Not fixed; the slow corner at 3.3 GHz stays open.
- Three-cell run, operating point: with the clock source starting low and any p = 1 past the first cell, the operating point went to NaN (every stage-3 output floats while ck is low). Starting the clock high converged. The divider bench's own start-up handled it at typ and fast.
- cml2cmos duty at slow: clk1 was high for 39% of its period and N = 16 miscounted. Cause: the amplifier node rises slowly through the mirror and the first inverter's threshold sat high. Fix: a 4 um inverter NMOS, giving 57%. A 6u/4u inverter gave 44% and failed N = 29 at 7.0 GHz, and 4u/3u failed N = 30 and 31 at 6.8 GHz.
- A stronger modout with 1 um precharge devices swallowed twice at slow and 6.8 GHz, because sb came back high only 52 ps before the next edge. Fix: 2 um precharge devices, which give 165 ps.
- Fast corner, low input: N = 29 counted 28 from 5.4 to 6.0 GHz (the first cut already failed at 5.0 GHz). Cause: mod1 was 1.72 to 1.86 input cycles wide against a loop delay of only 1.0 to 1.2 cycles, so it ended before the CML cell's capture phase. Fix: a first TSPC cell of its own (div23_tspc_first) with a weak modout pull-down, so the modin pulse runs a little over two input cycles.
- The same weak pull-down in every cell left fb floating near 0.58 V and N = 16 counted 16, 5, 1, 10 at slow. Fix: only the first cell has it. A strong pull-down gated by a delayed clock stopped cell 2 at slow and was dropped.
- The divider bench counted N + 1 and N - 1 in turn on a divider that divides right, because an fb edge sat on a clock crossing. Fix: count on whichever clock crossing lies farther from the fb edges.
- No feedback edge in the whole PLL at slow in mode 2, while the divider bench counted right. Cause: the bench drove 0.35 V a side, but the tank gives 0.15 to 0.165 V there, and vco_buf's 19 fF coupling passed only 37% of it, so div23_cml stayed balanced. Fix: the bench follows the smallest tank swing (0.20 V a side at 6.6 GHz, 0.15 V at 6.2 GHz), and vco_buf's coupling capacitors are 7.2 × 7.2 µm (80 fF), which pass about 70%.
- The divider bench stopped at typ on N = 29 at 6.6 GHz with 'the clock stops before the last divided edge' in the CI run on 6b11e0a. Cause: dropping the record's last input period did not guarantee a clock crossing after the last fb edge. Fix: only fb edges with a clock crossing after them are counted.

## Detector, pump and filter

- PFD reset through a NAND and three output inverters gave a 315 ps reset pulse. The gates here take 40 to 60 ps each with their wire loads, and the loop had six of them. Fix: the reset AND is a series NMOS stack on each armed node, gated by a dedicated reset inverter on each side, so the loop is three stages.
- A short reset pulse never reached the outputs. A weak first output stage (0.5u/1u) loaded by both output paths ate pulses of about 120 ps, so up stayed low while b pulsed. Fix: the first output stage is 2u/4u and b drives only it and the reset inverter.
- A gate-only reset loop cannot hold 80 to 150 ps at every corner. Its delay moves by 0.72 to 1.42 of typical (ratio 1.96 against the 1.875 that the range allows). Fix: b is restored through a 1.3 kohm rppd from a wide PMOS, so part of the pulse is an RC that moves only about 10%; the bench now gives 85 ps (fast), 109 ps (typical) and 140 ps (slow). A resistor placed on the reset-stack gates instead added a whole extra node and about 45 ps, so it was dropped.
- Uncascoded NMOS sinks moved 25% over the control window. sg13_lv_nmos output conductance stays high even at L = 4 um. Fix: each 5 uA unit is a self-cascoded pair (3u/2u under 24u/0.5u) that stays within 3% from 0.25 V up, at 0.2 V of drain at the slow corner.
- Sink compliance at 0.25 V failed at the slow corner (+8.5% mismatch). The first unit (1u/2u under 8u/0.5u) and 4u steering switch left too little headroom at 125 C. Fix: three times wider units and an 8u NMOS steering switch; mismatch 3.3%.
- Hold leaked 100 nA at the slow corner with dn high. The off sinks (gate at 0 V, 360 um of 0.5 um channel) leak through the on steering switch at 125 C. Fix: hold also opens every code switch (NAND of the code bit and not hold), which stacks two off devices; 15 nA.

## Static offset of detector and pump

Each figure below is the skew of fb against ref at the detector inputs at which the pump's net charge per reference cycle is zero (design runs of a detector, pump and bias deck with vctrl held by a source at 0.67 V and code 8, schematic, typ unless named). The first cut gave 26.4 ps in that deck and held 18.4 to 19.2 ps in the whole loop.

- Output chain one stage apart: upb, which steers the up current, came from the second inverter after b and dn from the third, so the two steering pairs switched about 30 ps apart and their gate feedthrough into vctrl did not cancel. Fix: each side splits p into an in-phase copy through an always-on transmission gate and an inverted copy through an inverter of matched delay, and identical final inverters make up/upb and dn/dnb, so all four switch gates move together.
- The splitter alone, driven straight from p, gave triangular pulses (p peaked at 0.82 V) and a -25.6 ps offset: the transmission gate cannot drive an 8 um switch gate. Fix: the splitter drives only the final inverters.
- The later input's side ended its pulse up to 34 ps early. Its b node had not finished discharging when reset began, so it was restored from a higher level, the widths changed by 2.3 times the input skew and the offset moved with every size (-67 to +42 ps). Fix: the reset stack is driven through two inverters from x, so both b nodes reach ground before reset, and RB is cut to 0.5u x 0.5u so b returns from any level at the same rate. The detector gain then came back to 44 to 47 uA for 40 uA of pump current.
- Dump amplifier offset: the two one-stage amplifiers in parallel (NMOS and PMOS input) held dump -10.5 mV from vctrl at 0.67 V, +13 mV at 0.3 V and -43 mV at 0.85 V (operating points, typ), because each input pair sees a drain-voltage difference of about 0.2 V and each pushes against the other near the ends of its input range. Every millivolt moved the offset by 2.2 to 2.9 ps (charge sharing on the switch nodes tup and tdn, about 130 fF). Longer channels, wider loads and steering the PMOS pair's tail at vmid left the offset near -7 mV at 0.67 V. Fix: a two-stage buffer holds dump in normal operation (NMOS and PMOS input pairs summed at one high-impedance node, the PMOS pair's tail steered away above vmid, a PMOS common-source output matched in current density to the NMOS pair's load, Miller capacitor with a series rppd); the one-stage pair now runs only in preset, where it drives the filter. dump - vctrl is within 1.5 mV from 0.35 to 0.80 V at typ, slow and fast.
- Source-switched sinks (switch between the array and the cascode, so vctrl never sees a switched node) were tried to remove the charge sharing on the dn side. The 360 um cascode's source node then took about 1.5 ns to discharge from 40 uA, the dn pulses spread over the whole period and the offset went to -73 ps. Dropped.
- PMOS steering switches of 8 um left -5.5 ps with the new buffer, 16 um gave -12.4 ps and 4 um -0.4 ps; half-size dummy switches on vctrl changed nothing, so charge injection is not the cause. The switches are 4 um.
- Static skew moving with vctrl, by modulus. With vctrl free on the filter and no mismatch (pfdcp's free decks at typ), zero charge fell at +5.3 ps at 0.512 V with code 9 (N = 29's lock), +6.9 ps at 0.60 V with code 10, and −3.5 ps at 0.697 V with code 12 (N = 30's). Each polarity hands its current from the dump switch to the output switch and back at every steering edge. Either polarity's hand-over alone is worth tens of ps, and the two nearly cancel. Trials on netlist copies (zero-charge skew at 0.512 V, then at 0.697 V where run): every steering switch twice as wide +20.3 and −4.6 ps; the PMOS halves twice as wide −49.6 ps; the output NMOS halves at half width +42.2 ps; every NMOS half at half width −15.8 ps; the output switches twice as wide, dump switches kept, −23.2 ps; the up dump switches at 0.8 −16.7 and −21.7 ps; the dn dump switches at 0.8 +19.5 and +19.9 ps; both dump switches at 0.9 +1.5 and −1.7 ps. Fix: every dump switch at 0.87 of its output switch (up 2.6u PMOS and 3.5u NMOS, dn 7u NMOS and 7.8u PMOS), which gives +1.4 ps at 0.512 V, +4.2 ps at 0.60 V and −0.6 ps at 0.697 V at typ, −1.4 ps at slow (0.431 V, code 10, was +3.1) and +1.3 ps at fast (0.571 V, code 10, was +3.5). The cancelling terms remain, so mismatch still spreads the static error by about ±20 ps at slow (−21.9 to +19.5 ps over the ten pfdcp samples). The cost is a slower turn-on: after a lone up edge at slow the current stays outside 5% of DC for 554 ps instead of 435 ps (cp bench, vctrl held), which the pump turn-on note below leaves open.
- Unequal detector inputs: in the loop the divider's modout rises in about 63 ps (20 to 80%) against 23 ps for the reference after refbuf, while the offset deck drove both inputs through refbuf, so the deck did not describe the loop, and a design run of the deck with one kit inverter of load on fb instead of two moved the offset by about 3 ps. Fix: fb passes through a copy of refbuf in spice/pll.spice and carries the same div2_tspc load as ref, so both inputs see the same edge and load in the loop and in the cp bench. The whole loop then ended its run 3.4 ps from zero against -0.93 ps in the cp bench (lock_tr and cp at typ); before the change, with the earlier pump, it ended 2.2 ps from zero against +1.8 ps.
- Static error of +28.6 ps at slow with vctrl free. Cause: the up steering switches were PMOS only, and near the 0.43 V lock voltage at the slow corner each sat near threshold, so the switch node stood 0.26 V above vctrl and took about 1 ns to settle after every steering edge; holding vctrl with a source (the cp bench's offset_ps) hid it. Fix: transmission gates on both polarities.
- With the transmission gates the mirror's drain followed vctrl, and mismatch reached −7.2% at slow and +7.5% at fast. Fix: a 120u/2.25u up mirror in 16 fingers. A narrower shared upper half (180u) to cut the switch node's capacitance left dn out of saturation at 0.25 V and was dropped in favour of fingers.
- The pump's small-signal charge gain near lock is 17% (typ) to 29% (fast) above its DC current, and it has 277 fF of output capacitance; the fit left both out at first, so the model's phase-step tail was slower than the transistors' (settling 590 against 475 ns at typ). Fix: both measured by the fit and counted in the real-number and loop models. The bandwidth row at fast then failed with the old pump (7.36 MHz), because the trim sees only the oscillator's gain.

## Instance count of pump, detector, bias and filter

- cp, shared lower half for the iref diode and the pbias copy: at typ the units run in weak inversion (iref pin 0.37 V), so the upper halves' DIBL decides the split. The copy, with 0.45 V of drain against 0.18 V, took about a quarter more than iref, and every pump current came out 20% high. Fix: the pbias copy is a plain 3u/2u x4 device of its own.
- cp, one code switch per bit shared by the up and dn arrays: an idle bit's floating source joined the two arrays' middle nodes through its two lower halves, and current passed between them. At slow, code 1 dn fell 10% at vctrl = 0.25 V (mismatch 17%). Fix: each array has its own code switches.
- cp, shared upper half made 48u/1u: its middle node sat 0.32 V up at code 1 at slow, and the dn array left saturation at vctrl = 0.25 V. Fix: kept 24u/0.5u, which holds code 1 within 2.7% there.
- cp, hold by one means: pulling the array gates alone left about 100 nA at 125 C, and opening a foot switch alone left 250 to 380 nA. Fix: both, 21 nA worst at slow. That is still above the previous 15 nA; it is drain junction leakage of the up mirror output, and a head switch or a pull-up on the mirror gate did not change it. A narrower mirror (10u/3u) took it from 29 to 21 nA.
- pfd, complement taken from the middle inverter instead of a pass-gate branch: the first stage lost the load that slowed its rising edge, and the reset pulse rose to 175 ps at slow (limit 150). Resizing the output stages alone kept the slow/fast ratio near 1.75. Fix: 3u/3u first stage (low threshold on the slow restore of b) and RB 1.8 kohm (0.5u x 3.2u), giving 85 to 143 ps.

## Loop

- Behavioural PFD stopped at the operating point (convergence at the clear node). Cause: the flip-flops' constant data input came from an adc_bridge on vdd, which is low while the operating point ramps the sources, and the AND-gate reset loop never settled. Fix: constant levels from d_pullup and d_pulldown, and ic=0 on the flip-flops.
- First closed-loop run pulled vctrl down (oscillator slowed) after a step that made the feedback lag by 250 ps. Cause: the reference train started 5 ns after the first feedback edge, so the detector had a pending DN and saw the feedback leading by 4.75 ns, not lagging by 0.25 ns. Fix: the reference train starts within the first period, so its first edge comes before the first feedback edge; the bench now fails if UP or DN is high just before the step.
- The whole transistor PLL costs about 16 ms of CPU a time point at 3.3 ps steps (matrix load is 90% of it: some 400 PSP transistors and 60 rppd), so a 1.2 us lock run is about 400 000 points, near 100 CPU-minutes, not the 10 to 25 planned. Fix not found within the block's time: the lock_tr bench needs about 150 minutes in signoff, or fewer devices on the fast nodes.
- Whole transistor loop ran away after the step: feedback period 4.661 ns at 6.0024 GHz, so the transistor mmd divided by 28 with p3..p0 = 1110 (N = 30 expected); the loop answered correctly with DN and vctrl fell from 0.676 V to 0.48 V in 60 ns. Cause is in the divider chain (not found here). The bench now fails in its pre-run when feedback period times oscillator frequency does not round to N.
- A hold-mode pre-run with pump code 9 (code0 high) ran about three times slower than with code 8 and was stopped after 8 CPU-minutes. Cause: the operating point of decks from before the 1 Gohm shunt. On those circuits gmin and source stepping failed at both codes and ngspice fell back to a transient operating point, which was still running after 5 CPU-minutes at code 9. The shunt (see Integration) cured it, and codes 8 to 11 now take the same 6128 time points in 20 ns of the whole PLL in hold at typ.
- vctrl carried 26.6 mV at twice the oscillator frequency at typ in hold, and that ripple moved the pump's net charge per cycle with the oscillator's phase by 0.76 fC peak to peak (19 ps at 40 uA), so the static error depended on the phase at which the loop locked. Moving 0.30 pF of C2 beside the varactors changed nothing in the schematic (one net). Fix: a 1 kohm rppd (RSV) inside vco_core between vctrl and the varactors, with all of C2 at the pump output: 1.37 mV of 2f0 at the pump and a phase term of 0.05 fC. With only 0.10 pF left at the pump, vctrl moved 14 to 18 mV during each reset pulse and the pump's mean charge at zero skew shifted by 0.57 fC (14 ps), so that split was dropped.
- lock_tr at N = 29, typ (design run on 1a72087): with the repeated pre-run the oscillator starts 0.015 MHz from the target, and the loop locks, but it then holds the feedback about 10 ps behind the reference (10.3 ps 1.32 us after the step), so the error never stays within the 10 ps of settle_ns. Cause: the static skew of detector and pump at N = 29's lock voltage. The loop bench's settling run (transistor detector, pump, filter and bias, fitted oscillator and divider, 5.8 GHz moved to 0.512 V, code 9) held the same offset, 10.2 ps 1.34 us after the step and still rising by 0.1 ps in 50 ns, so neither the oscillator's ripple nor the divider's swallow causes it. The error is measured between the detector inputs, which the loop itself aligns, so a divider delay that changes with the modulus cannot appear in it. With vctrl free at 0.512 V, code 9, pfdcp's decks without mismatch put zero pump charge at +5.3 ps, against −3.5 ps at N = 30's 0.697 V, code 12. The suspect named first, the DC currents, points the other way: up is 1.46% above dn at 0.512 V, which would make the feedback lead, and the dump buffer is within 0.3 mV. The skew comes from the steering edges (see Static offset of detector and pump). Fix: the four dump switches at 0.87 of the output switches, +1.4 ps at 0.512 V and −0.6 ps at 0.697 V in the same decks, and 5.8 ps at the end of the same loop-bench settling run. lock_tr at N = 29 then settles in 640 ns and ends 7.5 ps behind, still falling (design run on 7f3ff80, doc/loop.md).
- lock_tr's second pre-run left N = 29 about 1.0 MHz low (−1.037 MHz in pre-run 2 of the run on 1a72087, as in the earlier run that stopped after two), because the second start used the swept gain (1.20 GHz/V) rather than the gain the pre-runs themselves showed. Fix: each further start takes the gain between the last two pre-runs; the third then starts within 0.02 MHz at typ for both moduli (N = 29 on 1a72087, N = 30 in the CI run on 8c07137).

## Control logic and models

- The fbclk counters stayed unknown after reset, so every count timed out and the search ended in no_mode. Cause: with rst_n low from time 0 and fbclk stopped, the fbclk flops never saw a reset edge. Fix: the fbclk side takes its reset from the synchronised clk-side reset.
- A gain slope of −128 became 0 because its magnitude was held in 7 bits; found by the cross-check of the RTL's trim against the model's. Fix: 8 bits.
- The trim's multiply-and-compare path had −2.09 ns of slack at the slow library. Fix: a 16-entry limit table, a binary search and an 8-stage mode arithmetic.
- A second mode's count was judged with the temperature reserve, so bands × 0.98 ended in no_mode although mode 2 locked 45 mV inside the window. Fix: a second count is judged for reach in the window, and the reserve on vctrl through vwin.
- Slips during pull-in counted toward lol. Fix: the running difference starts after 8 clk cycles of phase_ok.
- The no_mode case (bands × 0.91) locked 17 mV beyond vwin_hi and raised locked. Fix: a lock without the reserve and no untried mode on the reserve side sets no_mode and parks the loop.
- Cold start at fast, N = 29 took 6.7 µs: the midpoint count opens while preset is still raising vctrl and reads about half a count low, so mode 1 passed and then locked 3 mV below vwin_lo. Fix: a reading above the target is judged one count higher (4.3 µs).
- The first trim table assumed straight tuning curves and gave 6.25 MHz at typ, N = 29. Fix: reset values from the typical fit, with K0 and K1 a least-squares line of gain against frequency around vmid.
- With the oscillator off the divider model waited 1e30 ns, which overflows Icarus time, and the model hung at t = 0. Fix: it waits on events only.
- lockdet with one replica started from the OR of up and dn gave a window that moved 10 to 20 ps with the skew's sign; a TSPC sampler with a slow data stack decided after its clock at slow and phase_ok never rose; equal NOR widths made the window 8 ps wider with fb leading. Fix: the rise test with a NOR-clocked sampler, 0.3u/0.3u stacks and NOR NMOS of 1.7 µm on up and 2.3 µm on dn.
- Loop bench, ten cycles: vctrl fell 4.5 mV with no phase error. Cause: the oscillator's start shifts vctrl by about 17 mV through the varactors, decaying through R with about 15 ns. Fix: the cycles start on the pre-run's last aligned edge, and correction_mv is taken against the zero-error run.
- Loop bench: the whole transistor loop ran 15 to 24 MHz below the fit's curve at the fit's lock voltage. Cause not traced (the fit's held vctrl lacks the loop's ripple and start-up shift). Fix: the ten cycles' start moves once by the fitted gain, and both frequency errors are printed.
- Loop bench at slow: the step check wanted up high 200 ps after the step, but the detector answers in about 280 ps there. Fix: the check compares the order of the up and dn edges.
- Leaves bench: "timestep too small" on vctrl at a falling reference edge with the pump on an ideal voltage source. Fix: 10 ohm in series with the source. The lockdet sweep also missed its edge until the 1.4 ps path skew was subtracted.
- Bandwidth at fast over the row after the dump switch change (model design run of `signoff sim signoff/boltmodepll.toml model --corner fast` on b4f5a5f, the merge of the charge-table fit, the narrower dump switches and the drawn div23_cml): 6.094 MHz at N = 30, mode 1, code 10, against at most 6 MHz. Cause: the trim's target, 54.5 µA × 0.886 GHz/V, had been set when the pump model read less charge per ps of skew at fast, and the narrower dump switches raise it further; the codes step by 9 to 14%, so one code decides the row. Fix: the target is lowered to 49.8 µA × 0.886 GHz/V, the middle of the span (5.61 to 5.68 million) that keeps slow at or above 2.631 MHz and fast at or below 5.611 MHz on the same fits (tools/trim_sweep.py), with typ at 3.674 to 4.041 MHz.
- Mode search parked with no_mode at 6.0 GHz on typical silicon at 125 °C although modes 1 and 2 both lock there. The bands sit about 70 MHz under their 27 °C position, mode 1's midpoint count reads 123 or 124 with the oscillator's start phase, and both outcomes parked: at 124 mode 1 locked above vwin_hi and the reset table denied mode 2 the reserve, at 123 mode 2 locked below vwin_lo and mode 1, left at the midpoint, counted as tried. The logic bench's cases at six start phases showed it on commit 2aaf1de: failures = 15, hot_bands (bands × 0.988) parked at the start of 5 cycles and hot_low_vdd (mode 1 15 mV inside vwin_hi, mode 2 15 mV below vwin_lo) at four starts. Fix: the mode on the reserve side is judged by its own count and lock, a mode left at the midpoint or a lock outside vwin is kept as a backup, and a lock outside vwin stands when no mode is left on its reserve side (commit b788be2, failures = 0 in 20 cases). This reverses the earlier fix that parked such a lock, so no_mode now marks a target that no mode reaches and locks at, and the no_mode case moved from bands × 0.91, where mode 2 reaches 6.0 GHz at 0.880 V inside the pump window, to × 0.900. Starts that need the second closure lock in 7.1 to 7.7 µs, over the 5 µs row; open.
- Bandwidth under 2.5 MHz at slow_cold (2.089 MHz, N = 30, mode 2, code 6) and typ_hot (2.387 MHz, N = 30, mode 1, code 11) in the modes the search picks, and at slow (1.415 MHz, 2.107 dB, N = 29, mode 2, code 6) and typ_hot (1.784 MHz, N = 29, mode 0, code 10) in modes it can close (loop model on the fits of the model bench design runs on e6650a8 and 861c9da; the bench had judged only the picked mode). A transistor-level check of the loop at the lock point gave 2.11 MHz at fast_hot, N = 29, mode 1, code 7, where the loop model gives 2.998 MHz. Cause: the trim took the gain at lock from the register table's line, fitted on typical silicon at 27 °C, while the gain falls toward the window's ends by an amount that follows temperature (0.356 GHz/V at typ_hot, mode 0, 0.841 V, against 0.81 on the line), and its aim was swept on typ, slow and fast alone. Fix: the bench judges every mode whose lock point lies in the pump window, and the trim takes its gain from a line of its own in mode_math, one slope each side of vmid, fitted on six corners' fits for bandwidth (commit 58464c2): 2.503 to 5.862 MHz, peaking at most 1.612 dB. Open: slow and slow_cold at N = 29, mode 2 (both 9 to 15 mV above the window's bottom, reading 269 and 270, gains 0.627 and 1.691 GHz/V) leave one code that holds both, 0.1% inside the row at slow, and the loop model reads 18 to 42% above the transistor check near the window's ends. Measured with the charge table at the new code, as the bench does, the slow fit then put that case at 2.478 MHz (fresh-clone CI run on 2366ddf, stopped). That lock lies under vwin_lo beside mode 1, which locks inside vwin, so the reserve check passes through it. Fix: the bench judges the bandwidth row in the modes whose lock can stand and peaking in every closable mode (b80b7f7: 2.851 to 5.725 MHz in the CI run).
- trim_phase failed 16 of 32 checks once the trim's own line was merged (logic bench on the merge of 9a0c7d2): the testbench computed its expected code from the register table's gain0 and slope, a copy of the old trim rule. Fix: it reads the trim line from mode_math's localparams (2366ddf), so the case checks the rule the RTL carries and no second copy can drift.
- Bandwidth 2.218 MHz and peaking 2.150 dB at ff, 1.20 V, 125 °C, bcs (fast_hot_mid), N = 29, mode 1, code 8, and 7.124 MHz at ff, 1.26 V, 125 °C, bcs (fast_hot_high), N = 30, mode 1, code 14 (model bench design runs of `signoff sim crossings/boltmodepll.toml model`, schematic). The same bench put fast at 6.703 MHz (N = 30, mode 1, code 10). Cause, bench: the model bench had passed these, because its tuning points fed vctrl through the vco bench's rppd, which lets the varactors' rectified charge lift vctrl by about 20 mV for some 10 ns (a 7 ns point read about 10 MHz high and its gain up to 14% high), and because it took the pump's charge per ps of skew at N = 30's lock point and code for every lock point (1.23 of the DC current there at fast_hot_high, against 0.89 at N = 29's lock point). Fix, bench: vctrl held at the source in the fit's tuning decks, and each lock point's own gain (quadratic through three points 5 mV apart) and pump gain (charge runs about its zero at the trim's code). At fast_hot_high it then gave 0.698 GHz/V and 48.4 µA at 0.448 V and code 9 (with five tuning points and five charge runs a lock point, since cut to three and four to save CI time), against 0.682 GHz/V and 49.5 µA at 0.451 V from a transistor check of the linear loop outside this project's benches; its bandwidth there, 2.811 MHz at code 9 and 2.516 MHz at code 8, reads 7% above that check's 2.62 and 2.36 MHz, which took the impedance from an AC run of everything on vctrl. Cause, trim: one T0 a mode served both sides of vmid's frequency, and mode 1's line below it assumed about 1.0 GHz/V where fast silicon at 125 °C gives 0.70 to 0.73 GHz/V with 0.79 to 0.90 of the DC current per ps of skew, while its line above vmid read the count too steeply for fast (one code a count). Fix: each side of each mode has its own T0 and slope, fitted by tools/trim_sweep.py on eight corners' fits (five, typ_hot, fast_hot_mid and fast_hot_high, with three tuning points and four charge runs a lock point): 2.782 to 5.526 MHz where the lock can stand, peaking at most 1.759 dB, at least 8.5% inside the row within one count of the reading. On those fits the line with one T0 a mode gives 2.095 MHz and 2.234 dB at fast_hot_mid, 7.086 MHz at fast_hot_high and 6.886 MHz at fast. A crossing stays open: at slow_bcs mode 0 needs at N = 30 the codes that mode 0 at N = 29 at fast_hot_high cannot take at the same counts (crossings_trim).
- Bandwidth 2.477 MHz at tt, 1.17 V, 125 °C (typ_hot_1v17), N = 30, mode 1, code 11, and 2.529 MHz at 1.14 V (model bench design runs of `signoff sim crossings/boltmodepll.toml model` on the trim with two lines a mode, schematic); a transistor check of the linear loop outside this project's benches gave 2.45 and 2.49 MHz, so the model reads 1 to 2% above it there. Cause: mode 1 at N = 30 reads 247 to 249 on hot typical silicon and locks near vwin_hi with 0.48 to 0.50 GHz/V, while its line above vmid, held by fast silicon at 125 °C and 1.26 V one count away (0.863 GHz/V, code 11 at most), assumed 740 to 830 MHz/V there. No fit had mode 1 standing near vwin_hi on hot typical silicon: typ_hot's lock lies 8 mV above it, so its bandwidth was not counted. Fix: mode 1 has a third line from Δ = 160 on (T0 132, slope −124), codes 14 and 15 there (3.10 to 3.44 MHz on the loop model); a lock within 10 mV outside vwin now counts as standing; the fits of typ_hot_1v14, typ_hot_1v17 and typ_120c join the trim's fits. One line with a steeper slope (T0 150, −172) held them too, but with 4.4% of margin at typ_hot, N = 29.
- The lockdet run of the model bench stopped at typ_hot_1v17 with "timestep too small" on its own supply source's branch at 54.5 ns, a falling reference edge. A first fix, 1 ohm in series with that source in every lockdet deck, stopped the same deck's operating point at slow_cold ("Transient op failed, timestep too small"), so the model, loop and budget rows at slow_cold gave no value in the fresh-clone CI run on 87bcb4c. Fix: the deck runs as before, and a run that ngspice stops is repeated once with the 1 ohm; the slow_cold deck without it ran through.
- The charge sweep stopped at fast_hot with "two runs gave the same skew" once the tuning points held vctrl: the zero that the swept points gave fell on a swept skew, so the aimed run repeated it. Fix: a run that lands within 0.05 ps of a skew already run adds nothing.
- A lock-point charge run at slow_cold (N = 29, mode 1, +28 ps) started with vctrl at 0.16 V instead of 0.565 V: ngspice's gmin and source stepping had failed, and the run's charge per cycle (−0.28 fC) broke the sign order of the characteristic. Fix: a run that starts more than 5 mV from its initial vctrl is repeated once 0.5 ps away, and a second such start fails the fit. In the rerun the same run started at 0.161 V again and its repeat started right; none of the other 266 charge runs of the nine fits started off its initial vctrl.
- A lock-point charge run at fast (N = 29, mode 0) stopped in ngspice with "timestep too small" at its operating point, which failed the model bench. Fix: such a run is also repeated once 0.5 ps away, as a run that starts off its initial vctrl.
- The retry's first note printed "run skew1 failed: ngspice failed on ...", and signoff read that line as the bench's failure, so the rows at fast gave no value although the bench printed every figure. Fix: the note says the run stopped and runs again, and names no error.

## Integration

- Whole-loop run time: the transistor PLL cost about 16 ms of CPU a time point at 3.3 ps steps (some 450 device instances at about 9 us per PSP or r3_cmc evaluation, 3 Newton iterations a point), so a 1.2 us lock run took near 100 CPU-minutes against the 10 to 25 planned. Fix: fewer instances in the pump, detector, bias, filter, output buffer and TSPC cells (m and ng multipliers are free) and one kit-inverter driver for each level of the static control bits, about 350 instances in all. The run is still well over the plan's estimate; its CPU time is in the README.
- Whole-loop operating point: Newton from the initial guess ran into NaN in the dynamic divider loops, and with gmin stepping alone the operating point still failed once the divider cells changed. Fix: .option noopiter rshunt=1e9, a 1 Gohm shunt on every node (under 1 nA on vctrl), which found the operating point in about 3 s in every sweep.
- Modulus in the loop: with p = 14 and p = 13 the first-cut divider divided by 28 in the whole PLL at 5.8 and 6.0 GHz, and the pre-run check stopped the bench before any closed-loop run. The first TSPC cell never divided by 3 and the CML cell never swallowed p0. Fix: the TSPC and CML redesigns above; the chain then counts right at typ and fast.
- Pump dead after hold release, in the first whole-loop run (typ, N = 30, 1.2 us): the phase error grew by about 3 ps a cycle with up pulses up to 3.4 ns wide, and vctrl drifted down. The array gates (ng) stayed at 0 V: hold passed the iref gate voltage (about 0.4 V) onto them through a PMOS, which cannot pass a level that low, and the cp bench never saw it because its operating point was solved with hold already low. An NMOS pass device gated by holdb restarted the pump in a 330 ns run of the whole loop, but the array gates then took about 100 ns to recharge from 20 uA at every release. Fix: hold no longer touches the pump. It parks the detector in reset (a series PMOS opens each precharge path and an NMOS pulls each armed node low), so both pump currents keep flowing into the dump node, the array gates stay on iref, and a release waits for nothing but the next reference edge. The cp bench releases hold in a transient.
- CI run on b6582ae: the loop bench at typ stopped with "incomplete or empty netlist" on one tuning point. Cause: the fit's three threads each rewrote the run folder's .spiceinit in place, so one ngspice started while it was empty, without the OSDI models (an empty .spiceinit gives the same error on the same deck). Fix: .spiceinit is written once, atomically.
- Model against transistors: the fit read the pump's charge per ps of skew near lock with vctrl held by a source, 26% above the DC current at typ, 25% at fast and 7% at slow, and the model bench's bandwidth followed (7.09 MHz at fast). The settling runs, with transistor detector, pump and filter, followed a loop with about 0.8 of the DC current instead, and the pfdcp bench with vctrl free read 0.80 of it at typ. Cause: the holding source takes up the charge that the pump's switch and dump nodes trade with a moving vctrl. The same held runs put the detector's static skew at −20 ps at slow and −19 ps at fast, so the model's phase step ended 26 and 21 ps from zero there and the loop bench could not compare it. Fix: the fit's offset runs leave vctrl free on the filter and a cap_cmim of the oscillator's capacitance behind an rppd of RSV's size, and the model's pump takes one share off DC over the first 30 ps of a lone pulse and another after it.
- Pump charge per ps of skew, found with held runs of the detector and pump (code 8, skews 0 and +30 ps) and not fixed: the current is still settling when the reset pulse ends. Each steering edge kicks the switch nodes (tup by about +35 mV at typ, from the transmission gates breaking before they make and upb lagging up by 10 ps), and they relax through the switch (about 2.8 kohm) out of about 57 fF of mirror drain, about 155 ps, against reset pulses of 138 ps (fast) to 276 ps (slow). The detector adds 6 to 8% more width difference than skew. Resizing the switches and the detector's output chain in seven netlist trials only moved the pulse end along the transient (boost −0.28 to +1.25). A fix needs the pump current settled within about 90 ps of turn-on at fast: the mirror drain and cascode capacitance kept off the switch nodes, or make-before-break steering.
- Model phase step at slow and fast: the model started 41 and 71 mV above the lock voltage and settled in 940 and 635 ns against 445 and 355 ns on transistors. Cause: the testbench released hold at an fb edge; with the free-vctrl fit the detector's static skew became positive there, the model delays ref by it, and the detector lost that fb edge and saw the delayed ref alone for a whole period. Fix: hold is released half a period after the edge, as lock_tr releases it between edges.
- Logic bench on the current typical fit: fast_bands stayed in mode 1 and reserve locked in mode 1. Cause: their scale (× 1.0225) and tilt (0.4) were sized on an older typical fit, and on the current curves mode 1 then locks 14 mV inside vwin_lo, so neither case held its stated condition. Fix: both derive their scale and tilt from vwin_lo on the fitted curve (12.5 and 30 mV below it).
- lock_tr at typ settled slowly, with the error at 127 ps 150 ns after the step and no undershoot. Cause: the pre-run's oscillator ran 8.3 MHz below the target at the swept lock voltage, because the 8 ns tuning runs end while the oscillator's start still moves vctrl through the varactors, so the run was a phase and a frequency step. Fix: a second pre-run at the voltage the first one's error asks (−0.8 MHz then).

## Drawn div23_cml

- Extracted first divider cell: on the drawn cell l4 toggled 0.14 to 0.18 V a side, the swallow never acted, and divide by 3 failed at 5.0 GHz at slow (cml.fmax_ghz 0 at slow against 7.4 GHz on the schematic). Cause: the drawn wiring puts 15 to 28 fF on each latch output, about ten times the 2 fF a node that the schematic's estimated wire loads carried, and the cell's 0.9 to 1.4 kohm loads were sized for the estimate. Fixed by the compact redraw below, which keeps the loads. Attempts on the first drawing, extracted:
  - All latch devices and currents doubled and loads halved (0.8 and 1.3 um): 8.5 GHz at typ and 9.0 or more at fast, but 5.6 GHz at slow, where l4 stopped at 6.2 GHz. The schematic of that cell ran on its own rate at slow below 6 GHz (its latches near 7.4 GHz input-equivalent, the 0.15 V clock too weak to pull them in), and in the divider chain at slow the smaller swing left clk1 high for 52% of its period, so N = 16 miscounted.
  - Doubled with loads of 1.0 and 1.6 um: N = 16 counted right at slow (clk1 56% high), but N = 29 miscounted at every corner (28 at slow, 30 at typ and fast). The modin pulse from div23_tspc_first reached the cell 0.15 input cycles later and 0.12 cycles narrower than on the schematic, and l3 caught it zero times or twice. Moving clk1 to out0p, halving the modulus switches or weakening the first TSPC cell's modout pull-down each mended one corner only.
  The first-cut sizes stay in the schematic and signoff/boltmodepll.toml still simulates it, with the drawn cell open in signoff/pending.
- First layout, complementary tracks side by side: kp beside kn over 85 um and l4p beside l4n over 55 um put 15.7 and 17.4 fF between them, which a differential signal sees twice. Fix: each complement runs a track apart, and the l4 return runs in Metal5 over the loads (4.8 fF left between l4p and l4n).
- Dummies tied to the tail nodes: Magic gave each dummy with drain, gate and source on one net the whole diffusion area of that net again (6.8 um² on hl1, 8.9 um² on sl2), which the extracted netlist simulates as junction capacitance on the tails. Fix: every dummy sits on vss, joined through a Metal4 drop from the rail.
- Magic's IHP set-up writes rppd without EXTBlock, so the kit's decks see no resistor and the bodies of neighbouring loads, covered one by one, were closer than the EXTBlock spacing. Fix: layout/extblock.py covers the resistors in the top cell and merges covers closer than 0.32 um.
- Schematic generator: while the sheet was redrawn, the netlist came out with l4p merged into l4n, because the hold device's gate wire ended exactly on the end of the lower output bus in the last latch. xschem then exited with code 10 and an empty log. Fix: that bus runs past the gate wire, and the netlist is compared device by device with the previous one.
- Cell bench: the first version pinned ib_cml and the clock bias nodes at the operating point to the bias stand-in's voltage, which is 15 mV off on the drawn cell, and the bias then relaxed over about 10 ns (31 kohm and 0.3 pF), so the extracted cell started with a small swing. Fix: the bench leaves them to the operating point. It also counted 15 of 16 periods at 5.1 GHz when the first edge came late. Fix: two spare output periods in each run.
- Sizing trials on copies of the cell (not landed): pairs at 0.6 to 0.7 of the doubled cell stayed balanced at 5 GHz at slow (0.02 V swing) yet divided from 6.2 to 7 GHz. Cause: the hold pair's loop gain fell below 1. Fix: the pairs stay wide (13 µm in l1 and l2). With 8 µm pass and 4 µm force devices in l3 and l4, weak one-cycle states alternated from period to period in divide by 3 at slow and clk1 lost pulses. Fix: 4 µm pass and 2 µm force devices, which moved the slow figure of that trial from 6.6 to 7.7 GHz.
- Stale layout in a Magic run folder: the script's `load div23_cml` picked up the .mag of the previous run in the same folder and painted over it, so the bias rppd came out as 0.26 to 0.7 µm pieces, LVS still passed (resistor bodies are not compared) and extraction ran for over 15 CPU-minutes. Fix: every run starts in an empty folder, as `make layout` does.
- Divider bench on the drawn cell: benches/divider.py pinned kp and kn at the operating point to the stand-in diode's voltage, 15 mV off the drawn cell's, and they relaxed over about 10 ns. Fix: the bench leaves ib_cml, kp and kn to the operating point, as benches/cml.py does.
- Redrawn cell, placement of the loads: the first run of the compact script left four loads unconnected to vdd in LVS and put M2 slivers on their heads. Cause: Magic places an rppd PCell by its poly, which reaches 0.25 µm either side and l/2 + 0.43 µm above and below the body's centre, not by its pSD. Fix: each resistor's box corner is its centre less those amounts.
- Redrawn cell, clock devices drawn in fingers: the first compact drawing (b72980a) divided only to 5.3 GHz at slow (divide by 3 lost periods from 5.4 GHz at 0.15 V a side, cml design run) where the schematic with 8 fF on each output divided to 6.8 GHz. Cause: the latches ran 13 to 16% less current than on the schematic, because the schematic drew every device as one finger, and a 9 µm clock device in 2.25 µm fingers mirrors a 4 µm diode in 2 µm fingers at 194 µA against 231 µA for single fingers (operating point at slow, Vds 0.35 V). Fix: the schematic carries the drawn finger counts (ng), so it simulates the same currents, and the bias diode is 3.4 µm in two fingers, which gives 235 µA per 9 µm clock device at slow. The cell of ee03be5 then divided to 6.1 GHz at slow (cml design run).
- Redrawn cell, outputs beside their complements: the first compact drawing ran outp beside outn, and l4p beside l4n, on neighbouring gate tracks (2.1 to 3.5 fF between complements, which a differential swing sees twice), and every gate track ran across both latch columns. Fix: the gate tracks alternate so that no output lies beside its complement, and each track ends at the last gate or line it joins. The latch outputs went from 7.3 to 14.1 fF of wiring to 6.1 to 10.7 fF.
- Redrawn cell at 6.2 GHz and 0.15 V a side, slow (the bench's weakest clock at its highest frequency): with the 3.4 µm diode the cell began divide by 3 in a weak state (l4 reaching +0.09 V, l1 −0.25 V) and after about 25 input cycles fell into the full-swing state, losing a period on the way, so cml.fmax_ghz was 6.1 GHz (cml design runs on ee03be5 and 8f25e5b). Attempts, design runs of single points with `--at fin_mhz`:
  - l3 and l4 clock devices 7.2 µm instead of 6 µm (20% more current in the end-of-cycle latches, ca76fc3): divide by 3 started in the full-swing state at 6.2 GHz and divided at 6.7 GHz, but divide by 2 at 5.0 GHz and 0.15 V a side stayed balanced (l1 ±0.03 V) for the whole run. Dropped.
  - bias diode 3.0 µm (16% more current in every latch, on a copy of ca76fc3 with 6 µm devices in l3 and l4): divide by 3 right at 6.2 GHz, divide by 2 at 5.0 GHz balanced again. Cause: the weak clock (about ±0.13 V a side at kp and kn, from ckp and the coupling ratio) steers less of a clock device's current the higher its overdrive, so the balanced state of l1 and l2 holds at low input frequency. Dropped.
  - less clock wiring: the bias resistors' clock ends moved to the capacitors' right edge and kp and kn drawn 0.66 µm apart instead of 0.6 µm, which took kp and kn from 19.0 to 16.1 fF (3.8 fF between them instead of 5.8 fF). With the 3.4 µm diode and 6 µm clock devices the cell then left the balanced state within 11 input cycles at 5.0 GHz (27 before) and started divide by 3 in the full-swing state at 6.2 GHz (47eabf8). Kept.
- Divider chain on the redrawn cell (47eabf8, extracted), not fixed: every modulus with p0 high miscounts, N = 29 and 31 count 30 and 32 at typ and at slow 6.2 GHz, and 30 or 32 in turn at slow 6.6 GHz, while N = 16 and 30 count right (divider design runs). Cause, from the typ N = 29 deck at 6.6 GHz with the cell's nodes saved: modin from div23_tspc_first is above mid-rail for 1.84 input cycles and falls slowly through its weak pull-down. l3 catches it with outp high, l4 rises and l1 swallows a cycle, which holds outp high for one more cycle, and l3 still sees modin through the pass device at its next track phase. modout then stays high for 1.78 cycles and l4 for 1.8, so l1 swallows twice and the CML output has one 4-cycle period (1 high, 3 low) instead of a 3-cycle one. The faster drawn cell closes that loop sooner than the schematic it was timed on. One attempt, on a copy of the extracted netlist: the modin inverter skewed high (PMOS 2 µm, NMOS 0.3 µm instead of 1 µm and 0.5 µm), which shortens the time the force device is off at both ends of the modin pulse, counted N = 29 right at typ (modout high 1.3 cycles) but at slow 6.6 GHz l3 no longer caught modin at all (N = 29 counted 28). A fix must set the window in which l3 sees modin at every corner, for example by retiming modin to a known phase of the CML cell's clock, not by the width of div23_tspc_first's pulse.
- Schematic of the resized cell at slow, not fixed: with the drawn finger counts and the 3.4 µm diode the schematic divides by 2 at 5.0 GHz and 0.15 V a side not at all. Its operating point is exactly balanced and l1 and l2 stay there for the whole run (l1 ±0.006 V), so cml.fmax_ghz is 0 on the schematic at slow (`--schematic` design run on 47eabf8). The extracted cell starts from its own, slightly unbalanced operating point and leaves it within 11 input cycles. The single-finger schematic of e1c8bd0 started from a latched operating point in the wire-load sweep. So at the bottom of the range with the weakest clock the balanced state is stable or nearly so, and only the drawn cell's asymmetry starts it. That is a start-up hazard for the PLL at slow, where the oscillator can start at the bottom of mode 0 with a small swing. A fix must make the balanced state unstable without the clock (the cell free-running slowly), for example more hold-pair gain in l1 and l2, and its self-oscillation must stay low enough that the clock still pulls it in at 5 GHz.
- Schematic of the resized cell at slow, fixed: l1 and l2 loads of 0.5 × 2.0 µm rppd (about 1.1 kΩ, 0.5 V swing a side) instead of 1.6 µm. Copies of the schematic netlist run with the cml bench's decks at slow (5.0 and 5.12 GHz, 0.15 V a side, divide by 2) and with the source off: 1.6 µm loads (as drawn on 47eabf8) stay balanced with and without the clock (outp − outn +0.011 V for 13 ns). 7 µm hold pairs and 11 µm hold clock devices in l1 and l2 each divided at 5.0 and 5.12 GHz, but without the clock they stayed balanced or grew only slowly (±0.03 V after 13 ns). 1.8 µm loads stayed balanced without the clock. 2.0 µm loads, and 7 µm hold pairs with 1.8 µm loads, free-run at 4.5 and 3.6 GHz output (±0.10 to 0.14 V and ±0.2 V a side), and divide at 5.0 and 5.12 GHz. 9 µm hold pairs also free-run, but they add about 6 fF to each output. The loads are the one change of the drawing (the upper half grows by 0.4 µm). The 1.6 µm, 2.0 µm and 7 µm with 1.8 µm variants all divided by 2 and by 3 at 7.6 GHz on the schematic at slow and lost divide by 3 at 8.0 GHz. On the extracted cell with 2.0 µm loads the latches leave the balanced state at 5.0 GHz within 2.5 input cycles (11 before) and cml.fmax_ghz at slow is 7.1 GHz (7.2 before).
- Divider chain on the extracted cell, modin capture (47eabf8 and 4218c8e, extracted). Every trial below ran the divider bench's decks (N = 29 and 31 at the row's inputs) on a copy of the extracted netlist with the cell's nodes saved. At typ (N = 29, 6.6 GHz) the double swallow comes from l3's reset: after the first capture l1 swallows and outp stays high, so at l3's next track phase its data pair must pull modout low. modin is falling through 0.46 to 0.28 V then, and modinb is still at 0.07 V, so neither the pass nor the force device conducts and l3 has no current. modout stays at +0.1 V, l4 at +0.2 V, and l1 swallows again. At slow the modin inverter (1 µm / 0.5 µm, driving the 2 µm force device and 3.8 fF of coupling to the modin track beside it) lets modinb cross mid-rail 0.3 to 0.8 input cycles after modin, so the force device holds modout through most of the capture phase, and l3 reaches only −0.02 to +0.2 V from −0.55 V. Attempts:
  - l3's outp device sourced from the track clock device's drain (sL3), so that the reset bypasses the modin switches: typ counts N = 29 and 31 right at 6.6, 6.2 and 5.215 GHz, but at slow l3 never captures (N = 29 counts 28, N = 31 counts 30 at every input). The pass device's drop puts the outp device's source below the outn device's, and it takes much of the set current. Adding a 2 µm inverter NMOS, a 9 µm track clock device, a 4 µm hold clock device, or 3.4 µm loads with 5 µm hold pairs in l3 and l4 did not mend slow (28 at every input, or 28 30 40 30 32 at 6.6 GHz). Half of the outp device on sL3, or a 0.5 µm copy of it there, counted 28 and 32 in turn at 6.6 GHz.
  - The data pair on the track clock device with the pass and force devices above it on the outn side (the usual order of a CML AND gate): at slow l4 stays below zero after a capture, and N = 29 counts 33 29 31 29 31 at 6.6 GHz and 30 at 6.2 and 5.116 GHz. A 0.5 µm force device, 3.2 µm loads or 5 µm hold pairs in l3 and l4 each left 28 to 37.
  - A force device gated from vdd instead of modinb, with the inverter out of the path: the pass device, gated by modin at 1.0 to 1.1 V, never overcomes it (N = 29 counts 28).
  - div23_tspc_first's modout pull-down at 2 µm (a sharp modin fall): typ right at 6.6 and 6.2 GHz, but the pulse is then 1.25 input cycles wide at slow and ends before l3's track phase at the fast low point (N = 29 counts 28 at 5.319 GHz, fast), which is why that pull-down is weak.
  - The modin inverter at 2 µm / 1.5 µm and the static pb track laid between modin and modinb (1.9 fF between them instead of 3.8 fF): every modulus right at typ and fast at all three inputs, but at slow N = 31 counted 31 33 at 6.6 GHz and 31 35 at 6.2 GHz. modin floats at 0.50 to 0.56 V for three cycles after its slow fall, the inverter's threshold sits near 0.5 V, and l3 starts a second capture (divider design runs with the layout key, that inverter drawn on the tree of 4218c8e).
  Fix: the modin inverter at 3 µm / 1 µm. Its NMOS is twice the first one, so modinb falls within the capture phase, its PMOS three times, so the force device takes l3's current back as soon as modin falls, and the 3:1 ratio keeps the threshold above the level at which modin floats. N = 31 then counts right at 6.6 and 6.2 GHz at slow, and N = 29 at every slow input (copy of the extracted netlist), and the divider bench with the drawn inverter counts every modulus right at every corner (doc/divider.md). The threshold is 0.60 V at slow (0.59 V for the first 1 µm / 0.5 µm inverter, 0.56 V for 2 µm / 1.5 µm), so the floating modin keeps only 0.05 to 0.1 V of margin there. This mends the count without the retiming latch that would remove the dependence on div23_tspc_first's pulse: the capture window is still l3's track phase, about 2.25 input cycles after outp falls, against modin's arrival about 1.6 cycles after it at slow.
- Loop bench at slow on the extracted cell of d796fb3, not fixed: duty_cycle 56.4% against 45 to 55% (54.0% with the same commit's schematic), dj_pp 14.97 ps against 9.30 ps and output_swing 12.3% against 15.4% (loop design runs with and without `--schematic`). lock_count, lock_correction (0.924 mV) and lock_settle (495 ns) are unchanged. clkout shares vco_buf's outputs with div23_cml, so the drawn cell's load (16 fF on each clock track behind the 0.3 pF coupling capacitors) is the likely path. The clkout bench at slow (vco_buf loaded by the chain, 0.33 V a side, design runs on d796fb3 with and without `--schematic`) shows it: at 6.0 GHz the duty is 53.4% with the extracted cell against 52.0% with the schematic and dj_pp 5.04 against 3.19 ps, and at 5.8 GHz 52.2% against 51.0% and 2.61 against 1.27 ps. A fix must make div23_cml's clock input load vco_buf as the schematic does, or give clkout's duty loop the margin at slow. Measured and mended under Output buffer (div_buf between vco_buf and div23_cml).

## Pump turn-on and dump buffer offset

- Pump turn-on, open. The cp bench's lone pulses (vctrl held at the lock voltage, code 8) put 0.52 of the DC current into vctrl 50 ps after up's edge and 1.19 after 100 ps, and 1.44 and 1.41 after dn's edge, and the current stays outside 5% of DC for 429 ps (up) and 432 ps (dn) at slow, against a 273 ps reset pulse. With vctrl free on the filter and a 0.8 pF oscillator stand-in the charge per ps of skew is 0.835 of DC within ±5 ps and 0.855 within ±20 ps (design run of `signoff sim signoff/boltmodepll.toml cp --corner slow` on the circuits of e1c8bd0). Cause: the transmission gates break before they make, because their gates swing rail to rail around a switch node near mid-supply, and the switch halves inject charge at edges that do not coincide (up and upb 18 ps apart at slow). That charge lands on tup and tdn, which carry 100 to 250 fF (mostly the drain of the mirror output and of the shared upper half), and it flows out through the switch (0.4 to 1.1 kohm) for 100 to 300 ps. Trials on netlist copies at slow, code 10, vctrl held at 0.45 V (current at 50, 100 and 200 ps over its value 1.2 ns after the edge, up then dn), none of which was kept:
  - first cut: 1.01, 1.33, 1.17 and 1.66, 1.53, 1.20.
  - upper halves 180u/0.25u with the iref diode's upper half 12u/0.25u and the mirror 60u/1.125u (W/L kept, about half the drain capacitance), up switches 8u and 6u: 1.50, 1.39, 1.05 and 1.77, 1.55, 1.10; the down current then moves 8% over the window and mismatch is +8.9% at 0.25 V (code 10), since the shorter upper half leaves the self-cascode less headroom. At 94u/0.13u: 1.44, 1.42, 1.05 and 1.81, 1.44, 1.03, mismatch +19%.
  - every steering switch three times wider: 1.60, 1.36, 1.06 and 1.08, 2.97, 1.20; the channel charge grows with the switch.
  - every steering switch 1 to 2 um: 0.92, 1.13, 1.12 and 1.04, 1.17, 1.13, still 9 to 10% high at 300 ps, because the narrow switch's resistance slows the release.
  - the same narrow switches with the halved upper halves above: 1.04, 1.21, 1.14 and 1.13, 1.23, 1.14.
  - the detector's final inverters with 1.5u NMOS, so up rises before upb falls (make before break on the NMOS halves): 0.89, 0.96, 1.04 for up, but 0.75, 2.10, 1.39 for dn.
  With vctrl free the loss is larger than the held runs suggest, because tup and tdn follow vctrl while their switches are on. Each extra ps of up raises vctrl, and the switch nodes take their share of that charge, which they return to the dump node when they switch back, so it never reaches the filter. Near the slow lock voltage (0.43 V) the pfdcp bench's slope is 21.3 to 24.5 µA at code 10 against 42.4 to 45.1 µA of DC current (about 0.52), and the same switch-node charge makes the static error move by about 14.5 ps per mV of dump offset (least-squares over the ten slow samples below). Smaller switch-node capacitance is therefore worth more than any other single change to the pump.
  Sizing alone cannot take the capacitance off: with the enlarged dump buffer in place, operating points at slow (code 10, window 0.25, 0.545 and 0.84 V) give mismatch of +4.05, +0.57 and −2.57% as the design stands (−4.76% at code 15, 0.84 V). Halving the shared upper halves to 180u/0.5u with the iref diode's upper half at 12u/0.5u gives +5.20% at 0.25 V (code 10) and +5.76 and −5.47% at code 15; halving the mirror to 60u/1.125u gives −6.14% at code 15, 0.84 V; both together +5.89 and −6.86%. Each breaks the 5% mismatch at an end of the window.
  A fix needs the switch nodes kept nearly still through each edge: a small cascode between mirror or sink and the switch node (the window's ends, 0.25 V and vdd − 0.30 V, leave no headroom for it at slow with the present self-cascoded units), or steering gates driven make before break with the NMOS and PMOS halves switching together.
- Dump buffer offset: about 6.5 ps of static error per mV (doc/pfdcp.md), and the worst slow sample of the pfdcp bench reached +26.4 ps. The buffer's input pairs (20u/1u NMOS, 40u/1u PMOS) and the PMOS pair's NMOS loads (1u/4u, 4 um²) were sized for speed and systematic offset. Fix: pairs of 40u/1u and 80u/1u and loads of 2u/8u. Doubling the PMOS loads and the output device with them (24u/2u) slowed the buffer, so the dn current's overshoot after its edge grew from 1.66 to 1.85 of DC, and a 24u/2u load against the 12u/1u output device put dump 31 mV above vctrl at 0.84 V; both were dropped. With the kept sizes dump stays within 0.8 mV of vctrl from 0.35 to 0.75 V at slow (operating points, netlist copy).

## Model against transistors

- model_agreement missed at slow (82.8%) and fast (23.9%), 5.3% at typ (loop bench in the CI run on 8c07137), with the pump model fitted from lone pulses with a boost over the first 30 ps and a tail after it. At slow the transistors settled in 495 ns and the model in 905 ns, and at fast the model's error ended at +0.8 ps against +1.8 ps. Cause, found by measuring the net charge per cycle on the settling run's own circuit (boltmodepll/charge.py, design runs on the CI run's fits and netlists): the static skew there is +6.7, +8.0 and −2.5 ps at slow, fast and typ, against +3.6, +3.4 and −1.3 ps on the cp bench's input paths at code 8, and the model added the pump's DC up/down mismatch during the reset overlap on top of a static skew that already held it (0.6 µA for 273 ps at slow, about 6 ps), so its zero sat near −5 ps at slow. The fit's runs also measured two cycles after hold fell, while the pump's charge per pulse is still rising (about 0.55 of its final value in the first cycle, within 3% after ten), so the charge per ps of skew read 0.79 of the DC current at slow where the periodic state gives 0.84, and 0.91 at fast against 0.96. Fix: the model takes the net charge per cycle against skew, measured fifteen cycles after hold on the settling run's circuit at the loop's code, with its zero as the static skew, and the overlap adds nothing. The loop bench then gives agreement_pct 1.50, 8.08 and 0.30 at typ, slow and fast (design runs of `signoff sim signoff/boltmodepll.toml loop --corner C` on commit 7c67540, schematic).
- A slow rise of the pump's charge after hold was suspected of slowing the transistors' first cycles after the step, since the settling run releases hold four cycles before it. A settling run at slow with hold released sixteen cycles before the step (eighteen aligned cycles, on the CI run's fit) settled in the same 495.0 ns, within 3.2 ps of the first run at every 50 ns segment end, so the step response does not depend on it and the bench keeps its four cycles.
- model_agreement at N = 29 with the table measured at N = 30 (design runs of `signoff sim signoff/boltmodepll.toml loop --corner C --at n=29` on commit 86d784a, schematic): 39.1% at typ (settling 435 ns on transistors against 605 ns in the model, settled errors −1.46 and −10.63 ps), 9.30% at slow and 1.27% at fast. Cause: the table and its static skew were taken at the N = 30 lock voltage (0.681 V at typ) and code 12, while N = 29 locks at 0.492 V at code 9, and the static skew moves with the lock voltage (lock_tr at N = 29 holds about +10 ps at 0.51 V). Fix: the loop bench measures the table again at its own modulus's lock voltage and code when that is not N = 30. With it the static skew at N = 29 reads +8.11, +1.72 and +8.37 ps at typ, slow and fast, and agreement_pct is 3.45, 3.10 and 2.53 (design runs of the same command on commit 3905911).

## Divider clock buffer

- div_buf's tail is not saturated (review of div_buf with hand-written operating-point and transient decks on the kit's corner libraries, design review D1): at slow it sits at 0.209 V against a 0.299 V saturation voltage over the whole 6 GHz cycle and carries 1.32 mA, 66% of the 2 mA its sheet states; the same holds at typ, slow_cold, fast_hot and slow_bcs. Cause: its pair's gate bias (0.77 vdd from an rppd string) leaves the tail too little headroom for a 20 µm pair at 0.13 µm, copied from vco_buf, which has the same fault (0.177 V against 0.342 V at slow). The stage still gives div23_cml more drive than the cml bench does at every corner, so no row fails. Fix, not yet applied: the gates near 0.85 vdd and the tail doubled on a two-unit diode (a hand trial: 0.248 V against 0.249 V at slow, 1.66 mA), or the stated current and gain made the measured ones. Pending: `div_buf_tail`.
- div_buf has no enable: its diode is fed from vdd through an rppd, not from the bias block, so it draws about 2 mA whenever the supply is up, with bias_en and vco_en low (read from the sheet; not simulated). Fix, not yet applied: take its current from the bias block, as vco_buf takes ib_buf, or gate its diode with vco_en. Pending: `div_buf_enable`.

## Noise budget

- Charge kicks 0.7 ns apart (dev runs at typ, mode 1, 0.60 V): the phase kept moving for about 1.5 ns after each kick, because the amplitude that the kick disturbs relaxes slowly and pulls the frequency through the varactors meanwhile, and a ringing near 1.5 GHz rides on it. Windows without a kick moved by 7 to 12% of the typical shift. A fit of one settling exponential per kick over the whole run did not converge on a settling time. Fix: one kick every 1.6 ns, the shift read from 0.9 ns after it; windows without a kick now move by up to 11.7% (slow, N = 30, model bench design run on 7d93bdd), and the bench fails above 15%.
- Doubled kicks timed on the nominal period landed 0.3 to 0.9 rad from the phase of their single, because the oscillator's period differs from its nominal 1/(N × 200 MHz) by up to 1.4% and drifts by about 0.7% over the run while the varactor gate bias settles. Where Γ is steep the doubled kicks then missed twice the single's shift by up to 30%. Fix: a kick-free run first, whose zero crossings time the kicked run's kicks, and each doubled kick in the window right after its single; the doubled kicks now come within 1 to 13% of twice their single (model bench design runs at typ, slow and fast).

- The budget bench's first osc_pn_dbc (commit 6587a1b) took the free-running L(1 MHz) of the core's sources alone, −111.47 dBc/Hz at typ, while the osc_phase_noise row names the tail and bias path, which the budget counted only in the closed-loop bias term. Fix: the tail current noise referred to ib_xc times the measured pushing squared, over f², is added; the figure is −91.58 dBc/Hz at typ, N = 29 (budget design run on d2695c2), and the row misses. Not mended in the circuit: the tail path needs the filter on the tail mirror of design review Z7.

- The budget bench stops at slow_cold: at N = 30 the loop locks in mode 2 at 0.406 V, where the primary swings 0.050 V a side, and the impulse sensitivity run's doubled kick shifted the phase 23.2 mrad against the 11.7 mrad that twice its single gives (budget design run on 4f06e9d), so jitter and osc_phase_noise are not measured there. Cause: the same small mode-2 swing at slow_cold as osc_swing's (doc/vco.md); 4 fC kicks are small only against a swing several times larger. Not mended: a kick scaled to the swing would let the bench measure, but the swing itself is the fault.

## Flow

- Count bus held to the synchroniser bound. A first constraint set bounded every clk and fbclk crossing by 4 ns (half an fbclk period). The counter's adder of the rising and falling counts sits between the fbclk count registers and the clk result register, so that bus crossing carried 3.7 ns of logic and had 0.31 ns of slack at slow after the clock tree and 0.55 ns after routing (flow/run.sh with the speed-mapped netlist at 45% utilisation, otherwise the files of 85c11a8). The RTL takes the result at least two clk cycles after the done toggle, which changes after the last count. Fix: a 10 ns bound from the edge counts to the result registers alone. The worst setup slack at slow is now 2.21 ns, on another path.
- Long routing. The same run took 24.1 min on two cores, 19.4 min of it in detailed routing (4,852 violations after the first iteration, then one antenna repair pass), with 12,457 cells and 389 mm of wire in a core that the placement left a fifth empty. Area mapping (ABC_AREA) and 55% utilisation at a placement density of 0.62 gave 11,341 cells, 281 mm of wire and 13.6 min (9.9 min of detailed routing) in the design run on 85c11a8, and 12.7 min in a second run. 65% utilisation at a density of 0.70 was slower (14.5 min, 11.0 min of detailed routing, trial run of flow/run.sh's make call with those two values changed). Fix: one site of padding either side of every cell in global and detailed placement, at 45% utilisation, which eases pin access on Metal2 (2,519 violations after the first iteration against 3,028) and gave 10.9 min with 8.5 min of detailed routing in a trial run, and the same figures in 10.9 min in the design run on db49adc. That is still over the few minutes planned for CI, and detailed routing remains most of it.
- No slack for each corner. With CORNERS = slow fast the flow reports only the worst slack over both libraries, and its final report prints no hold slack. Fix: flow/corner_report.tcl runs after the final report and writes each corner's worst setup and hold slack, and the bench checks them against the flow's own worst slacks.

## Crossings

- lockdet never raises phase_ok at fast_hot (ff, 1.14 V, 125 °C, passives bcs): the leaves bench stops with "phase_ok was already low before the failing cycle" (design run of `make crossings` on 2e86051, schematic). A probe run of the bench's ref-leading deck with lockdet's inner nodes saved shows `k` rising while `sx` is still half discharged, which leaves the dynamic node `sy` at 0.47 V and `bads` high in every cycle, aligned edges included. Cause: the window is the delay of the NOR and the `k` inverter less that of the 0.3u/0.3u NMOS stacks, and at ff, 125 °C and 1.14 V the stacks lose their lead, while at slow_cold the same difference gives 68 ps. Not mended: the stack length sets the window at every corner, and the 0.4u trial of doc/leaves.md already lost phase_ok at slow. A window that tracks the corner (a replica of the stacks in the clock path, or a delay of the same devices) is the next step. The leaves bench still stops the same way at fast_hot, now a corner of the locked limits (design run on 9ea5085, row lock_window not measured), while slow_cold gives 68.25 ps (met).
- clk_out does not toggle at slow_cold (ss, 1.14 V, −40 °C, passives wcs): the clkout bench gives swing_pct 0.92 and 0.41 at 5.8 and 6.0 GHz (design run of `make crossings` on 2e86051). Cause: a kit-length sg13_lv inverter there has a small-signal gain at 6 GHz of 0.73 at fanout 1 and 0.44 at fanout 2 (inverter bench at the same crossing), so the AC-coupled seven-stage taper loses the signal stage by stage. It is the slow corner's swing problem (output_swing and duty_cycle in the open items) taken further by the cold threshold. Not mended: an output chain with gain at 6 GHz at ss and −40 °C is a redesign of clkout, not a crossing fix, and it must be judged at slow and slow_cold together.
- The divider chain gives no feedback edge at slow_cold (ss, 1.14 V, −40 °C, passives wcs) at 6.2 and 6.6 GHz with the bench's source (0.15 and 0.2 V a side) and at 6.0 GHz with the 0.12 V a side that the tank gives there in mode 2, and miscounts N = 29 as 31 and N = 31 as 33 at 5.1 GHz; at 5.8 GHz and 0.30 V (mode 1) it counts right (divider design runs of `make crossings` and `signoff sim crossings/boltmodepll.toml divider --corner slow_cold --at fin_mhz=...` on 2e86051). div23_cml alone (cml bench) divides up to 6.1 GHz there, below the cml_fmax row's 6.6 GHz, and still does in the cml design run at slow_cold on d2695c2, now a corner of its locked limits. Cause, in part: the bias's beta multiplier gives ib_cml and ib_buf of 63 µA at slow_cold against 118 µA at slow, because the wcs resistor and the cold mobility both lower its current, so div23_cml, vco_buf and the oscillator's tail run at about half the slow corner's current. The stage behind div23_cml that loses the edge was not found. Not mended: tails that follow a swing rather than the beta multiplier's current change every corner's figures. With div_buf in the chain the feedback edges come at every input, but N = 29 counts 31 to 35 at 6.6 GHz and 33 and 29 in turn at 6.2 GHz, and N = 31 counts 35 once at 6.6 GHz, while every modulus counts right at 5.10 GHz (count_error 6, divider design run at slow_cold on 5a8c7a9); divider_count misses there.
- The pump's up and down currents part by 7.31% at slow_bcs (ss, 1.14 V, 125 °C, passives bcs) and by 5.63% at fast_hot at an end of the window, against the 5% it was sized for (cp design runs of `make crossings` on 2e86051). At slow_bcs the bcs resistors raise iref, and with it the pump current at code 8, to 43.2 µA against 35.4 µA at slow. Not taken apart further, and not mended.
- cml_fmax reads 0 at slow_bcs and at fast_hot (cml design runs of `make crossings` on 2e86051). At slow_bcs div23_cml gives no output at 5.0 GHz with the bench's 0.15 V a side, and the divider chain none at 5.47 and 6.2 GHz at that swing, while the tank swings at least 0.55 V a side there in every mode and the chain counts every modulus right at 0.55 V. At fast_hot the cell counts 3 and 4 for divide by 2 at 5.0 GHz, below the tank's 5.51 GHz bottom there, and divides right at 5.5, 6.0 and 6.6 GHz (`--at fin_mhz=5500,6000,6600`). Both are the bench's fixed drive and lowest point against a crossing it was not set for, not a miss at the tank's own swing and range. Left as they are, since the bench's swing and lowest point are set from the slow corner's tank.
