# Noise budget

The noise budget estimates the PLL's integrated rms jitter from 10 kHz to 100 MHz from device noise. ngspice devices are silent in a transient, so no transient run of boltmodepll shows random jitter. Every jitter and phase noise figure in this document is therefore an estimate from the kit's `.noise` densities and the oscillator's measured impulse sensitivity, passed through the fitted loop. The reference's own noise is left out.

The budget is its own bench, `budget` (`benches/model.py --stage budget`, code in `boltmodepll/budget.py`), so that the model bench, which a fault on a model row reruns at every corner, no longer carries it. The bench fits the blocks at its corner as the model bench does, but leaves out the four parts of the fit that the budget never reads: the divider's runs (bias start, delay and highest input), the bias block's start-up, lockdet's window and the pump's leakage in hold. At each corner it takes the lock point and trimmed pump code of N = 29 and of N = 30 from that fit (the same loop as `model.bw_mhz`), computes five terms for each, and prints the modulus with the larger total as the jitter row and the larger free-running L(1 MHz) as the oscillator's row.

| Figure | Meaning |
|---|---|
| `budget.jitter_ps` | root sum of squares of the five terms at the worse modulus (row `jitter`, at most 1.5 ps) |
| `budget.osc_pn_dbc` | free-running oscillator L(1 MHz) with the tail and bias path, the higher of the lock points of N = 29 and N = 30 (row `osc_phase_noise`, at most −105 dBc/Hz) |
| `budget.budget_vco_ps` | oscillator |
| `budget.budget_pump_ps` | charge pump, without its bias |
| `budget.budget_resistor_ps` | filter resistor R1 and the oscillator's series resistor R3 |
| `budget.budget_detdiv_ps` | detector and divider |
| `budget.budget_bias_ps` | bias currents into the oscillator's tail and the pump |

The fitted figures that the budget uses (vmid_v, cvar_pf, r1_kohm, c1_pf, c2_pf, pfd_reset_ps, pfd_offset_ps) are printed too, and are the model bench's at the same corner, because the runs behind them are the same.

To run it:

```
make budget CORNER=typ
```

runs the budget bench through `signoff sim` into `build/budget_typ`, prints every term at both moduli, and draws the phase noise by source (doc/phase_noise.png from typ, build/budget_CORNER/phase_noise.png otherwise) with `tools/phase_noise_plot.py` from the bench's `budget.json`.

## Results

The runs below were made while the budget was still part of the model bench (design runs of `make budget CORNER=C`, which then ran `signoff sim signoff/boltmodepll.toml model --corner C`), schematic level with div23_cml's extracted cell as the oscillator buffer's load (the configuration's layout key), typ on commit 8b34eb1 (the same figures as its first run on aedc8b1), slow and fast on commit 7d93bdd (the budget's arithmetic is the same on all three). All figures are estimates from device noise, rms jitter from 10 kHz to 100 MHz.

| Corner, N | Mode, lock voltage, code | Oscillator | Pump | Resistors | Detector and divider | Bias | Total |
|---|---|---|---|---|---|---|---|
| typ, 29 | 1, 0.491 V, 8 | 0.096 ps | 0.360 ps | 0.350 ps | 0.037 ps | 0.766 ps | **0.922 ps** |
| typ, 30 | 1, 0.679 V, 11 | 0.078 ps | 0.288 ps | 0.248 ps | 0.035 ps | 0.285 ps | 0.483 ps |
| slow, 29 | 1, 0.615 V, 10 | 0.099 ps | 0.412 ps | 0.339 ps | 0.052 ps | 0.341 ps | 0.643 ps |
| slow, 30 | 2, 0.444 V, 6 | 0.216 ps | 0.557 ps | 0.557 ps | 0.052 ps | 0.820 ps | **1.158 ps** |
| fast, 29 | 0, 0.601 V, 8 | 0.067 ps | 0.286 ps | 0.302 ps | 0.024 ps | 0.618 ps | **0.748 ps** |
| fast, 30 | 1, 0.581 V, 9 | 0.069 ps | 0.278 ps | 0.282 ps | 0.025 ps | 0.610 ps | 0.731 ps |

The row `jitter` (at most 1.5 ps) was met at every corner: the jitter figure was 0.922 ps at typ, 1.158 ps at slow and 0.748 ps at fast, the worst being slow at N = 30.

With div_buf between vco_buf and div23_cml (the oscillator's load changes a little), the fresh-clone CI run on 7446938 gives, at the worse modulus of each corner (the modulus is not printed by the bench):

| Corner | Oscillator | Pump | Resistors | Detector and divider | Bias | Total |
|---|---|---|---|---|---|---|
| typ | 0.096 ps | 0.359 ps | 0.349 ps | 0.037 ps | 0.760 ps | **0.916 ps** |
| slow | 0.215 ps | 0.555 ps | 0.555 ps | 0.053 ps | 0.825 ps | **1.160 ps** |
| fast | 0.066 ps | 0.286 ps | 0.301 ps | 0.024 ps | 0.615 ps | **0.746 ps** |

The detector and divider term still counts ten stages on the feedback edge, not eleven with div_buf (design review D4).

| Corner, N | Free-running L(1 MHz), core's sources only | Γrms/q_max | Γdc/q_max | Pushing into ib_xc | Budget CPU | Whole bench CPU |
|---|---|---|---|---|---|---|
| typ, 29 | −111.4 dBc/Hz | 1.74 rad/pC | −0.106 rad/pC | 0.89 MHz/µA | 322 s (both moduli) | 1049 s |
| typ, 30 | −113.0 dBc/Hz | 1.46 rad/pC | −0.081 rad/pC | 0.33 MHz/µA | | |
| slow, 29 | −112.4 dBc/Hz | 1.38 rad/pC | −0.062 rad/pC | 0.27 MHz/µA | 313 s | 1071 s |
| slow, 30 | −105.5 dBc/Hz | 2.87 rad/pC | −0.099 rad/pC | 0.68 MHz/µA | | |
| fast, 29 | −113.9 dBc/Hz | 1.50 rad/pC | −0.134 rad/pC | 0.89 MHz/µA | 326 s | 1088 s |
| fast, 30 | −113.0 dBc/Hz | 1.63 rad/pC | −0.124 rad/pC | 0.96 MHz/µA | | |

Those L(1 MHz) figures count only the sources that reach the held primary (the core's devices, the transformer's losses through the gm pair, the buffer and its loads). They leave out the tail and bias path, which the budget counts in its bias term, so they are not the osc_phase_noise row's figure (below).

### The budget bench

The budget bench's design run at typ (`signoff sim signoff/boltmodepll.toml budget --corner typ` on commit d2695c2, schematic with the extracted div23_cml, one ngspice run at a time) gives the same terms as the model bench's run on e6650a8, because its fit runs the same decks for every figure it uses:

| Figure | Budget bench, d2695c2 | Model bench with the budget, e6650a8 |
|---|---|---|
| jitter_ps (at most 1.5) | **0.9155** (N = 29) | 0.9155 |
| budget_vco_ps, pump, resistor, detdiv, bias | 0.0955, 0.3586, 0.3487, 0.0367, 0.7599 | the same |
| osc_pn_dbc (at most −105) | **−91.58** (N = 29, mode 1, 0.4935 V), missed | not printed |
| L(1 MHz) with the tail and bias path, N = 30 | −100.6 dBc/Hz (mode 1) | |
| L(1 MHz) from the core's sources, N = 29 and 30 | −111.5 and −113.1 dBc/Hz | −111.5 and −113.1 dBc/Hz |
| CPU | 973 s (fit 563 s, budget 410 s) | 1259 s (fit 849 s, budget 406 s, cold start the rest) |

osc_pn_dbc adds to the core's phase noise the tail and bias path as a free-running oscillator sees it: the tail current noise referred to ib_xc (the tail devices and the bias block, 91% of it from the bias block at 1 MHz), times the square of the measured pushing, over f², so L = (S_φ,core + pushing² S_ib,xc / f²) / 2. At typ, N = 29, the pushing is 0.89 MHz/µA, and that path sets the figure 20 dB above the core's own. It is the same path that makes the bias term the largest in the jitter, which the loop suppresses below its bandwidth. The row misses by 13.4 dB at typ. Design review Z7 proposes an RC on the tail mirror's gates (a corner near 200 kHz) to cut it. The budget bench was run at typ only here.

At slow_cold the budget bench stops (design run on 4f06e9d, 916 CPU-s, one ngspice run at a time): N = 30 locks in mode 2 at 0.406 V, where the primary swings 0.050 V a side, and there the impulse sensitivity run's doubled kick 9 shifted the phase by 23.2 mrad against the 11.7 mrad that twice its single gives at its phase, so the 4 fC kicks are not small against the swing and the bench fails rather than print a figure. N = 29 (mode 1 at 0.561 V, 0.157 V a side) passes the same checks. jitter and osc_phase_noise are therefore not measured at slow_cold. fast_hot, slow and fast were not run with the budget bench.

The first form of osc_pn_dbc (commit 6587a1b) printed the core-only figure, −111.47 dBc/Hz at typ (design run of the budget bench on 6587a1b, 972 CPU-s), which leaves out the tail path that the row names.

doc/phase_noise.png shows each term's output phase noise and the total at typ, N = 29 (the run on 8b34eb1; its caption says schematic, and div23_cml was its extracted cell there, as above).

## Against the plan

| Term | Plan | Worst here (corner, N) |
|---|---|---|
| Oscillator | 0.35 ps | 0.216 ps (slow, 30) |
| Pump | 0.4 ps | 0.557 ps (slow, 30) |
| Filter resistor | 0.45 ps | 0.557 ps (slow, 30) |
| Divider and detector | 0.3 ps | 0.052 ps (slow) |
| Bias | 0.2 ps | 0.820 ps (slow, 30) |
| Total | 0.8 ps against 1.5 ps | 1.158 ps (slow, 30) |

The total stays under the specification's 1.5 ps, but it is above the plan's 0.8 ps at slow, because the bias term is four times its planned 0.2 ps and the pump and resistor terms exceed theirs at slow, N = 30, where the loop runs at the lowest code (6) with the highest oscillator gain (1.27 GHz/V). The bias term is the largest one at the worse modulus of every corner. About 91% of the oscillator's tail current noise at 1 MHz comes from the bias block's ib_xc output, which the 30:1 tail mirror passes on unfiltered, and the tail's pushing reaches 0.9 MHz per µA into ib_xc at typ, N = 29. A low-pass filter on the tail mirror's gate (an rppd and a cap_cmim inside vco_core) or a smaller mirror ratio would cut the largest term. Neither was tried here. As a hand estimate (not simulated), removing the bias block's share would leave about 0.3 of the bias term, and the total at slow, N = 30, would fall from 1.16 to about 0.86 ps.

The resistor term spans 0.25 to 0.56 ps over the corners and moduli, inside the 0.23 to 0.64 ps that the design review estimated (its item R12) for 4kT·R1 through the oscillator gain.

## Loop transfer functions

Each term enters the output phase through its own transfer function of the fitted loop (`boltmodepll/loopmodel.py`, see doc/loopmodel.md): the open-loop gain G = Icp/(2π) Z(s) 2π Kvco/(s N) e^(−sT/2) with the filter, the varactor capacitance behind R3 and the pump's load as fitted at the corner.

| Source | Output phase over the source |
|---|---|
| oscillator phase | 1/(1 + G) |
| current into the pump node | Z(s) 2π Kvco/s / (1 + G) |
| EMF in series with R1 | Z(s)/(R1 + 1/(s C1)) · 1/(1 + s R3 Cvar) · 2π Kvco/s / (1 + G) |
| EMF in series with R3 | (1/(s Cvar)) / (Za + R3 + 1/(s Cvar)) · 2π Kvco/s / (1 + G), Za the pump node's impedance without Cvar |
| detector input phase | N G/(1 + G) |
| oscillator frequency (Hz) | 2π/s · 1/(1 + G) |

The output phase noise S_φ(f) (one-sided, rad²/Hz) is integrated from 10 kHz to 100 MHz, and the jitter is σ_t = √(∫ S_φ df) / (2π N f_ref).

## Oscillator

The oscillator term follows the impulse sensitivity function (ISF) of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators", which the thesis cites as its reference 26), in the form that the thesis "Analysis and Design of Multi-Port Oscillators for mm-Wave Imaging Systems" gives in Section 2.5, equation 2.31:

L(Δf) = 10 log( Γrms²/q_max² · (i_n²/Δf) / (2 Δω²) ) for white sources, with Γ's DC value weighting each flicker source.

Equation 2.31 writes the white part as Γrms²/(4 q_max² Δω²). For a one-sided i_n²/Δf, a phase that moves by Γ(ωt) Δq/q_max for a charge Δq gives S_φ = Γrms²/q_max² · (i_n²/Δf)/Δω² and L = S_φ/2, which is the form above. The budget uses it, so it is 3 dB more pessimistic than the thesis's form.

The ISF is measured, not assumed. A kick-free transient of vco_core with its transformer, bias, vco_buf and vco_buf's real loads (div23_cml and clkout as in the oscillator bench, from $SIGNOFF_NETLIST) runs at the lock voltage through the oscillator bench's control resistor for 46 ns. Its rising zero crossings of p1p − p1n then time the kicks of a second, otherwise identical transient: a current source across the primary (p1n to p1p) delivers 20 triangular kicks of 4 fC (3 ps up, 3 ps down) at 20 evenly spaced phases of the cycle in a fixed shuffled order, one every 1.6 ns from 2.5 ns on, plus three kicks of 8 fC that repeat the phases of three singles in the window after them, and two windows without a kick. The phase shift of each kick is the change in the mean offset of the kicked run's crossings against the kick-free run's, read from 0.9 ns after the kick to the next window, when the amplitude that the kick disturbed has mostly settled. Γ(x)/q_max is the phase shift per coulomb, fitted with four harmonics over the 20 single kicks. Both runs take 100 steps a period (trapezoidal), because only their difference is used.

The run checks itself and fails the bench when it is not linear or not settled:

- each doubled kick must shift twice as far as its single, within 15% of twice the typical shift;
- each window without a kick must move by less than 15% of the typical shift.

The noise sources are read at eight bias points across one cycle of the reference run. At each point the tank nodes (p1p, p1n, p2p, p2n) are held at their instantaneous voltages by sources, the rest of the oscillator (core, transformer, bias, buffer and loads) finds its operating point, and `.noise` gives every device's current density into the held primary as a differential current, (i(p1p) − i(p1n))/2. White densities are taken at the oscillation frequency, flicker densities (each MOS device's flicker generator) at 10 kHz to 100 MHz. Each source's density follows the cycle, so its white part enters as the mean of Γ²/q_max² · S over the cycle and its flicker part as the square of the mean of Γ/q_max · √S.

The tail devices and the bias block inject through whichever side of the pair conducts, so their low-frequency noise reaches the phase through the tail current's pushing rather than through Γ's DC value. They are counted in the bias term.

## Pump

The pump's output current noise into a held vctrl comes from `.noise` of cp with its bias at the lock voltage and the trimmed code, in two states: both switches off, and both switches on (the state of the detector's reset pulse). In lock each reference cycle has both currents on for the reset pulse and off for the rest, so the budget uses the duty-weighted density d·S_on + (1 − d)·S_off with d = reset pulse / 5 ns from the fit. Using S_on alone would charge the pump's noise for the whole cycle, which it never carries in lock. The bias block's share of the pump noise is moved to the bias term.

## Resistors

The filter resistor's EMF comes from `.noise` of the lpf cell itself, held at the lock voltage: the short-circuit current density times |R1 + 1/(s C1)|². The bench prints it against 4kT·R1 as a check. The oscillator's series rppd (R3) is read the same way, and both go into the resistor term.

## Detector and divider

Each edge's jitter is estimated from refbuf's output stage at the middle of a falling edge (input low, output held at vdd/2 with the reference edge's loads: pfd, div2_tspc and lockdet). The node integrates the switching device's white current noise S_i for the first half of the edge, τ = C (vdd/2)/I, so

σ_t² = S_i τ / (2 I²) = S_i C vdd / (4 I³),

with S_i from `.noise`, I the held current and C from the node's AC admittance. Every gate-equivalent stage on a reference cycle's edges is charged this jitter: four on the ref path (refbuf, pfd) and ten on the fb path (div23_cml, cml2cmos, two TSPC cells, refbuf, pfd). The detector's input phase then has the one-sided density 2 (2π f_ref)² σ_t² / f_ref, which reaches the output through N G/(1 + G). This is the coarsest term of the budget: the CML and TSPC cells are not simulated for their own noise.

## Bias

The oscillator's tail current noise is read at the bias points as the common-mode current into the held primary, referred to the ib_xc input by the noise analysis's own gain from a current source there (the tail devices and the bias block only; the pair's own noise circulates between the held nodes). The kicked run ends with a 2 µA step into ib_xc, and the slope of its phase against the reference over 1.5 to 3.5 ns after the step gives the pushing in Hz per ampere. The frequency noise pushing² · S_ib,xc reaches the output as frequency noise through 1/(1 + G). The pump's bias share (above) is added.

## Integration and the worst modulus

Every term is computed at N = 29 and at N = 30, each at its own lock point (mode, lock voltage, oscillator gain, trimmed pump code and pump current as the model bench's bandwidth figures use them), on 400 offsets spaced logarithmically from 10 kHz to 100 MHz. A term's jitter is its own integral, the total is the integral of the sum (the root sum of squares of the terms, since the sources are independent), and the modulus with the larger total is printed as `budget.jitter_ps` with its terms. A nan, a negative density or a missing input fails the bench, never a zero.

tests/test_budget.py checks the arithmetic against closed forms. With C2, Cvar, R3 and the detector delay at zero, the output phase over R1's EMF is 2π Kvco s/(s² + a R1 s + a/C1) with a = Icp Kvco/N, and the white 4kT R1 through it integrates to σ_φ² = 4π² k T Kvco N / Icp over all frequencies, independent of R1. The budget's transfer and integration match it within 1% for three values of R1, and halving Icp doubles the variance. The tests also recover a known Γ(x) from synthetic kicks, fail a kick response that grows with the square of the charge, pick the worse modulus whichever order the cases come in, and fail on a missing term, a nan or negative density and a garbled or truncated ngspice raw file.

## What is estimated and left out

- The reference's own noise is left out, and so is supply noise.
- osc_pn_dbc leaves out the varactors' gate-bias resistors (four 21 kΩ with 1.18 pF, a pole near 5 MHz), the bank-bias string and the supply, which also move the frequency (design review Z14 estimates the resistors alone at about −96 to −100 dBc/Hz by hand), so it errs on the optimistic side.
- clkout's own noise after the oscillator, which adds to the jitter at clk_out, is left out.
- The oscillator's noise is taken as a differential current into the primary. The secondary's loss noise reaches it only through the gm pair at the held secondary, and the common-mode sensitivity is not measured.
- The kick response keeps settling after the 0.9 to 1.7 ns it is read in (the windows without a kick moved by up to 11.7% of the typical shift), so Γ is uncertain by about 10%. The doubled kicks came within 1 to 13% of twice their single's shift (of twice the typical shift).
- The tail devices' white noise is counted twice, once through Γ and once through the pushing, and the gm pair's tail noise is charged the cross-coupled tail's pushing. Both err on the pessimistic side.
- The detector and divider term charges every gate-equivalent stage the jitter of refbuf's output stage; the CML and TSPC cells' own noise and every gate's flicker noise are not simulated.
- The pump's noise is taken as a stationary density weighted by the reset pulse's duty; its folding by the reference-rate sampling is not modelled.
- The oscillator transients take 100 steps a period; runs at 150 moved the kick shifts by 2 to 5% and the pushing by 2.4% (dev runs at typ, mode 1, 0.60 V).
