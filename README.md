# boltmodepll

boltmodepll is a 5.8/6.0 GHz integer-N charge-pump PLL on IHP SG13G2 at transistor level. It makes the core clock of a many-core accelerator from a 200 MHz reference, with N = 29 (5.8 GHz) or N = 30 (6.0 GHz), from one 1.2 V supply (1.14 to 1.26 V) over -40 to 125 °C. The oscillator is a transformer-coupled LC design whose coarse bands are chosen by shorting floating rings around the transformer, which changes the inductance and coupling that the tank sees. MOS varactors tune within a band. The loop bandwidth is about 4 MHz.

```
 ref_in ─ refbuf ─┬─ div2_tspc ─ clk (100 MHz) ─────────────────────────────┐
                  │                                                         │
                  └─ pfd ─ up/dn ─┬─ cp ─ vctrl ─ lpf                       pll_ctrl (rtl/)
                      ▲           │         └─ vwin ─ in_lo, in_hi ───────► │ sequencer, mode search,
                      │           └─ lockdet ─ phase_ok ──────────────────► │ trim, lock, registers
                      │                  │                                  │
                      │        vco (vco_core + transformer) ◄ ring_a, ring_b ◄┤ p, cp_code, cp_hold,
                      │                  │                                  │ preset, bias_en, vco_en
                      │               vco_buf ─── clkout ─ clk_out (200 fF spine)
                      │                  │                                  │
                      └─ fb ─ refbuf ─ mmd: div_buf ─ div23_cml ─ cml2cmos ─ div23_tspc_first ─ 2 × div23_tspc
                          └ div2_tspc ─ fbclk (counter clock) ─────────────►┘     (N = 16 + p)
 bias ─ ib_xc, ib_gm, ib_buf, ib_cml, iref = vmid / R_ref, vmid
```

Every leaf cell is an xschem schematic of sg13_lv devices, the kit's rppd resistors and cap_cmim capacitors, with an estimated wire load (cap_cpara) on each internal net. The exception is div23_cml, the first divider cell, which is also drawn (layout/div23_cml.tcl, doc/layout.md) and whose schematic therefore carries no wire estimate. The kit's MOS models compute junction areas and perimeters from width and finger count. The levels above the leaves are hand-written SPICE in `spice/`. The coils of the transformer are pi models with a Q of 10 at 6 GHz and stated coupling factors, outside every drawn cell, because the kit has no inductor model.

## Results

Every figure below names its bench, its level and its run. Schematic figures come from the leaf schematics at transistor level with estimated wire loads, model figures from the models fitted to them at the same corner, and extracted figures from div23_cml's drawn and extracted cell, which the loop's configuration simulates in place of its schematic: every bench that lists div23_cml (vco, divider, model, loop, lock_tr) runs the extracted cell with its wiring capacitance. Unless a row says otherwise, the run is the fresh-clone `.ci/run` on commit 7446938, which ended SIGNOFF PASS on both configurations. The benches are deterministic, so a later commit that changes no circuit or bench reruns the same figures. doc/datasheet.md holds the same run's figures, generated from its table.

The specification's limits now hold five corners, with slow_cold (ss, 1.14 V, −40 °C, passives wcs) and fast_hot (ff, 1.14 V, 125 °C, passives bcs) added, and four new rows: lock_window, osc_swing, osc_phase_noise and logic_power. The jitter row now reads the budget bench. The table below is still the run on 7446938 at the three old corners, before the mode search and the trim were changed, and the design runs at the new corners are in doc/crossings.md, doc/logic.md and signoff/pending. At the new corners the oscillator swings too little at slow_cold for the divider and the output clock, and lockdet gives no window at fast_hot. osc_swing misses at four corners and osc_phase_noise at typ, because the oscillator has no amplitude calibration and its tail carries the bias block's noise (design review Z1, Z7 and Z14). Each miss is a row of signoff/pending with its figure and run.

| Row (limit) | typ | slow | fast | Bench, level |
|---|---|---|---|---|
| tuning_low, lowest frequency (at most 5.76 GHz) | 5.374 GHz | 5.272 GHz | 5.482 GHz | vco, schematic with extracted div23_cml |
| tuning_high, highest frequency (at least 6.04 GHz) | 6.598 GHz | 6.363 GHz | 6.835 GHz | vco, schematic with extracted div23_cml |
| mode_overlap, smallest adjacent overlap (at least 0) | 181.4 MHz | 102.6 MHz | 234.1 MHz | vco, schematic with extracted div23_cml |
| divider_count, miscount at 6.6 and 6.2 GHz and at the lowest mode less 3% (at most 0) | 0 | 0 | 0 | divider, schematic with extracted div23_cml |
| bias_start, bias within 5% (at most 500 ns) | 63.2 ns | 54.5 ns | 60.6 ns | bias, schematic |
| ref_spur, worst of 10 mismatch samples (at most −40 dBc, stretch −45) | −67.7 dBc | −60.6 dBc | −67.0 dBc | pfdcp, schematic |
| static_phase_error, 10 mismatch samples (within ±25 ps) | −11.7 to +18.2 ps | −21.9 to +19.5 ps | −11.3 to +13.5 ps | pfdcp, schematic |
| bandwidth, worst of N = 29 and 30 and three readings (2.5 to 6 MHz) | 3.62 MHz | 2.61 MHz | 5.63 MHz | model |
| peaking (at most 2 dB) | 1.21 dB | 1.31 dB | 1.27 dB | model |
| jitter, 10 kHz to 100 MHz, worst of N = 29 and 30 (at most 1.5 ps) | 0.916 ps | 1.160 ps | 0.746 ps | model, an estimate from device noise (noise budget, doc/budget.md); the reference's own noise is left out |
| cold_start, worst of N = 29 and 30 (at most 5 µs) | 3.71 µs | 4.58 µs | 3.25 µs | model (real-number model around the RTL) |
| divider_margin (at least 0) | ≥ 10.0% | 5.0% | ≥ 10.0% | model (divider fitted on the extracted div23_cml) |
| lock_typ, whole transistor loop from a 250 ps step (at most 1000 ns) | 220 ns (code 11, 0.6990 V) | | | lock_tr, schematic with extracted div23_cml |
| lock_settle (at most 1000 ns) | 625 ns | 665 ns | 425 ns | loop, settling run with fitted oscillator and divider |
| lock_count (at most 0) | 0 | 0 | 0 | loop, ten transistor cycles |
| lock_correction (at least 0.3 mV) | 1.78 mV | 0.84 mV | 1.22 mV | loop, ten transistor cycles |
| model_agreement (at most 20%) | 1.6% | 8.3% | 0.03% | loop |
| duty_cycle (45 to 55%) | 50.9% | 51.5% | 50.8% | loop, ten transistor cycles |
| power (at most 36 mW, typ only) | 25.53 mW | | | loop, ten transistor cycles (the analog loop; pll_ctrl is not in it) |
| dj_pp (stretch, at most 2 ps) | 1.75 ps | 2.79 ps | 3.04 ps | loop, ten transistor cycles |
| output_swing (stretch, at least 90%) | 95.5% | 17.9% | 100.5% | loop, ten transistor cycles |
| logic_failures, logic_cases | 0 failures in 15 cases | | | logic, real-number model |
| reset_unknown, reset_checked | 0 of 12 | | | reset, Icarus |
| flow_setup_slow, flow_hold_slow (at least 0) | 2.363 ns, 0.245 ns | | | flow, pll_ctrl routed, the flow's own timing of the slow library with a 5% derate |
| flow_setup_fast, flow_hold_fast (at least 0) | 3.364 ns, 0.101 ns | | | flow, the same for the fast library |
| flow_violations, routing and antenna (at most 0) | 0 | | | flow |
| cml_fmax, div23_cml alone (at least 6.6 GHz) | 8.8 GHz | 7.1 GHz | 9.0 GHz (top of the sweep) | cml, extracted (signoff/div23_cml.toml) |
| div23_cml area and wiring (reported only) | 1,526.6 µm², 178.7 fF | | | signoff lvs and pex, extracted (area from the run on d9f7432, wiring from the design runs on d796fb3) |

Four faults, each planted by a patch to a copy, are caught in the same run: midpoint_half_count in the logic (logic_failures), filter_c1_single (lpf's C1 placed with m = 1, caught by peaking), bias_compensation_copied (the bias block's compensation capacitor given the filter's sizes, caught by bias_start), and layout_swapped_clock in div23_cml's layout (LVS).

div_buf, a copy of vco_buf's output stage, now clocks div23_cml. The divider's swallow kicked the vco_buf outputs that clkout shares, once each reference cycle, and at slow, where clk_out swings least, that alone moved the duty to 56.4% in the CI run on 2b0e404 (doc/clkout.md). It costs about 2.5 mW at typ. A review of div_buf found its tail below saturation (doc/design_review.rst, D1 to D5; open rows in signoff/pending).

The noise budget puts the oscillator's impulse sensitivity, from charge kicks in one transient of the transistor oscillator, and the kit's .noise of the pump, filter, detector and divider, and bias through the fitted loop; every jitter figure is an estimate from device noise, since ngspice's devices are silent in a transient (doc/budget.md, doc/phase_noise.png). The bias block's noise through the oscillator's tail mirror is its largest term.

pll_ctrl goes through the kit's stock OpenROAD flow (flow/, doc/flow.md): 11,357 cells after routing, 1,373 of them flops, 164,239 µm² of cells in a 612.6 µm square, in about 11 minutes on two cores (design run on db49adc, the same figures as the CI run). OpenSTA's vectorless estimate of its power at the typical library is 13.4 mW with only the clocks running; that was not simulated, and the power row counts the analog loop alone.

`make crossings` ran each block's shortest bench at slow and cold, fast and hot at 1.14 V, and passives against transistors (design runs on 2e86051, before div_buf; doc/crossings.md). The divider chain gives no feedback edge at slow and cold, lockdet never raises phase_ok at fast and hot, clk_out does not toggle at slow and cold, and the pump's mismatch passes 5% at two crossings. None of these is mended yet; each is a row in signoff/pending.

lock_tr repeats its pre-run until the oscillator starts within 0.5 MHz of the target. In the CI run at typ, N = 30, the third pre-run started 0.016 MHz low. At N = 29 (outside CI, design run on 143d154 with the lower trim target, code 8) the loop settles in 630 ns and ends 6.85 ps behind (doc/loop.md, doc/lock_tr.png).

Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), Yosys with read_slang, Icarus Verilog 13, GNU make, Python 3.11 with `venv`, and `signoff`, the project's sign-off tool. The Makefile makes a Python environment in `build/venv` from `requirements.txt` on first use.

Run the whole transistor loop at the typical corner (N = 30), from a 250 ps phase error to lock:

```
make lock_tr CORNER=typ
```

Run the tests, then `signoff run` on each configuration in `signoff/`, then print the open items:

```
make check
```

`.ci/run` installs what it needs and calls `make check`. signoff starts the benches in the order of the rows, several at a time, so lock_tr starts after the pfdcp samples and the model bench, about 15 minutes in. Each bench prints the CPU time of its simulators as its last line (`cpu: ... s in child processes`). In the CI run on 7446938 they were, in seconds:

| Bench | typ | slow | fast |
|---|---|---|---|
| vco | 189 | 181 | 192 |
| divider | 550 | 540 | 571 |
| bias | 2 | 3 | 2 |
| pfdcp, 10 samples | 1109 | 1110 | 1103 |
| model, with the noise budget | 1292 | 1279 | 1267 |
| loop | 1704 | 1720 | 1706 |
| lock_tr, N = 30 | 2107 | | |
| cml (signoff/div23_cml.toml), extracted | 978 | 615 | 981 |

logic and reset run in Icarus for a few minutes and print no CPU line, and the flow bench runs OpenROAD on two cores for about 11 minutes. signoff ran up to about 20 simulator processes at once on 8 cores, so the CPU times are larger than on a quiet machine. `.ci/run` on commit 7446938 in a fresh clone with an empty HOME ran the tests (461 passed), the synthesis check, signoff/boltmodepll.toml (28 of 28 rows in 53 minutes, then the three faults in 15 minutes: SIGNOFF PASS) and signoff/div23_cml.toml (DRC, LVS, extraction, cml_fmax and the layout fault: SIGNOFF PASS), in 74 minutes in all. The open items it printed are the project's own rows in signoff/pending; none is a row of the specification.

The noise budget has since moved from the model bench to its own bench, budget, and the locked limits add slow_cold and fast_hot, so the model row of that table no longer holds. Design runs of single benches, three ngspice runs at a time on a machine shared with other simulations, gave these CPU times in seconds (commit in parentheses):

| Bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| vco | | 272 (5a8c7a9) | 191 (4f06e9d) |
| divider | | 635 (5a8c7a9) | 601 (5a8c7a9) |
| bias | | 3 (9ea5085) | 2 (9ea5085) |
| leaves | | 144 (9ea5085) | 93, stopped (9ea5085) |
| model, with the noise budget | 1259 (e6650a8) | | |
| model | 861 (3896073) | | |
| budget | 973 (d2695c2) | 916, stopped (4f06e9d) | |
| loop | 1784 (b4a6739) | | |
| cml (signoff/div23_cml.toml), extracted | | 415 (d2695c2) | |

The fit that the model, loop and budget benches share took 843 to 855 s of that at typ. The budget bench leaves out its divider, bias start, lockdet and leakage runs (about 270 s); doc/loopmodel.md gives the cost of each part of the fit.

## Sign-off

`signoff` judges the design against the specification's limits, which are kept in `signoff/boltmodepll.limits.toml` and `signoff/div23_cml.limits.toml` (locked copies). `signoff/boltmodepll.toml` adds the cells, the benches and the simulator settings. `signoff/div23_cml.toml` judges the drawn cell: DRC in the kit's KLayout deck, LVS, extraction and its own bench on the extracted netlist. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason. That list also holds every part of the specification that is not built yet. `make pending` prints it.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic into `build/netlist/` |
| `make vco CORNER=slow MODE=2` | oscillator bench: each mode's tuning curve beside the det(Ypas + Yact) = 0, unequal-tank and equal-tank predictions, and the smallest swing a side where a mode reaches 5.8 or 6.0 GHz |
| `make divider CORNER=typ` | divider chain at 6.6 GHz and 6.2 GHz, moduli 16, 29, 30 and 31, driven at the tank's smallest swing |
| `make bias CORNER=typ` | bias start-up from a supply and enable ramp |
| `make cp CORNER=typ` | pump currents, up/down mismatch, detector reset pulse, release from hold, leakage in hold, static offset with vctrl held |
| `make leaves CORNER=typ` | lockdet's window and hold, vwin's thresholds, both cells' currents |
| `make inverter CORNER=slow` | delay and 6 GHz gain of an sg13_lv inverter at fanout 1 and 2, the bound on clkout's swing |
| `make clkout CORNER=slow` | vco_buf loaded by the divider chain, driving clkout into the 200 fF spine at 5.8 and 6.0 GHz: duty, swing, power and the duty loop's settling |
| `make model CORNER=typ` | block fits at the corner, the loop model's bandwidth and peaking at N = 29 and 30 with the trimmed code, divider margin, and the real-number model's cold start |
| `make loop CORNER=fast N=29` | the block fits, then the settling run with fitted oscillator and divider, ten transistor cycles and the model's phase step against the settling run |
| `make lock_tr CORNER=typ N=30` | whole transistor loop from a 250 ps phase error (doc/lock_tr.png plots the N = 29 run) |
| `make synth` | Yosys synthesis check of pll_ctrl (no latches) |
| `make logic`, `make reset` | the logic's self-checking bench around the real-number model, and its reset test in Icarus |
| `make test` | the project's own tests (pytest) |
| `make check` | tests, synthesis check, sign-off and the open items |
| `make layout` | draws div23_cml with its Magic script into `build/layout/` (GDS and a picture) |
| `make cml CORNER=slow` | div23_cml alone, extracted, driven by vco_buf and loaded by cml2cmos: the highest input it divides by 2 and by 3 |
| `make budget CORNER=typ` | the budget bench: block fits without the divider, bias start, lockdet and leakage runs, then the noise budget (estimates from device noise), then the phase noise by source (doc/phase_noise.png from typ) |
| `make flow` | pll_ctrl through the kit's stock OpenROAD flow (flow/), with the slack of each library corner, then doc/pll_ctrl_layout.png |
| `make crossings` | each block's shortest bench once at the crossings of the ranges (slow and cold, fast and hot at 1.14 V, passives against transistors) through crossings/, outside CI; it exits 1 while a crossing run gives no figures |
| `make datasheet [RUN=folder] [COMMIT=sha]` | doc/datasheet.md from a sign-off run's spec/table.md and spec/values.csv (default build/signoff/boltmodepll/spec) |

CORNER is typ, slow, fast, slow_cold or fast_hot, MODE is 0, 1 or 2 and N is 29 or 30. Any other value stops the target with an error.

## Documents

| Document | Contents |
|---|---|
| `doc/vco.md` | oscillator, transformer values, switch sizing, the control input's series resistor, measured curves |
| `doc/divider.md` | divider chain |
| `doc/pfdcp.md` | detector, pump, filter, reference buffer, and the pfdcp bench |
| `doc/leaves.md` | lock detector and control-window comparator |
| `doc/bias.md` | bias and oscillator buffer |
| `doc/clkout.md` | output buffer: taper, duty loop, the inverter bound and measured figures |
| `doc/logic.md` | pll_ctrl: ports, registers, sequence, trim, lock and failure rules |
| `doc/model.md` | real-number block models and the logic bench's cases |
| `doc/loopmodel.md` | block fits, the Python loop model and the model bench |
| `doc/loop.md` | loop parameters, the lock_tr method and the loop bench |
| `doc/design_review.rst` | faults found in the plan and in the changes, their fixes and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/layout.md` | div23_cml's layout: floorplan, matching, what extraction changed |
| `doc/cml.md` | div23_cml's own bench and its figures |
| `doc/budget.md` | the noise budget bench: impulse sensitivity, .noise terms, transfer functions, the jitter estimate and the free-running oscillator's phase noise |
| `doc/flow.md` | pll_ctrl through the OpenROAD flow: constraints, cell count, area, slacks and run time |
| `doc/crossings.md` | each block's shortest bench at the crossings of the ranges, failures too |
| `doc/datasheet.md` | the datasheet, generated by tools/datasheet.py from a sign-off run |

The reference documents are cited by title and section. The oscillator follows Analysis and Design of Multi-Port Oscillators for mm-Wave Imaging Systems (Chapter 3.2), whose Table 3.1 gives the shorted-ring factor with the wrong sign; `boltmodepll/modes.py` uses L(1 − kp²).
