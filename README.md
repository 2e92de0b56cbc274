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

Every figure below names its bench, its level and its run. Schematic figures come from the leaf schematics at transistor level with estimated wire loads, model figures from the models fitted to them at the same corner, and extracted figures from div23_cml's drawn and extracted cell, which the loop's configuration simulates in place of its schematic: every bench that lists div23_cml (vco, divider, model, budget, loop, lock_tr) runs the extracted cell with its wiring capacitance. Unless a row says otherwise, the run is the fresh-clone `.ci/run` on commit 32b7190 with an empty HOME, which ended SIGNOFF OPEN on both configurations: every row it missed stands in signoff/pending with its reason. The benches are deterministic, so a later commit that changes no circuit or bench reruns the same figures. doc/datasheet.md is generated from the same run's table, which leaves a row's figures out at every corner when one corner gave no value.

The corners are typ (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs), fast (ff, 1.26 V, −40 °C, passives bcs), slow_cold (ss, 1.14 V, −40 °C, passives wcs) and fast_hot (ff, 1.14 V, 125 °C, passives bcs). At slow_cold the beta multiplier gives 63 µA per 100 µA, so the oscillator swings too little for the divider and the output clock, and at fast_hot lockdet gives no window. osc_swing misses at four corners and osc_phase_noise at three, because the oscillator has no amplitude calibration and its tail carries the bias block's noise (design review Z1, Z3, Z7 and Z14).

| Row (limit) | typ | slow | fast | slow_cold | fast_hot | Bench, level |
|---|---|---|---|---|---|---|
| tuning_low (at most 5.76 GHz) | 5.374 GHz | 5.272 | 5.482 | 5.259 | 5.506 | vco, schematic |
| tuning_high (at least 6.04 GHz) | 6.598 GHz | 6.363 | 6.835 | 6.364 | 6.718 | vco, schematic |
| mode_overlap (at least 0) | 181.4 MHz | 102.6 | 234.1 | −4.1, missed | 70.2 | vco, schematic |
| osc_swing (at least 0.30 V) | 0.164 V, missed | 0.141, missed | 0.271, missed | 0.057, missed | 0.398 | vco, schematic |
| divider_count (at most 0) | 0 | 0 | 0 | 6, missed | 0 | divider, schematic |
| bias_start (at most 500 ns) | 63.2 ns | 54.5 | 60.6 | 87.9 | 42.5 | bias, schematic |
| lock_window (40 to 80 ps) | 36.26 ps, missed | 48.28 | 26.20, missed | 68.25 | no window | leaves, schematic |
| ref_spur, worst of 10 samples (at most −40 dBc) | −67.7 dBc | −60.6 | −67.0 | −60.6 | | pfdcp, schematic |
| static_phase_error, 10 samples (±25 ps) | −11.7 to +18.2 ps | −21.9 to +19.5 | −11.3 to +13.5 | −17.8 to +24.4 | | pfdcp, schematic |
| bandwidth, modes whose lock can stand (2.5 to 6 MHz) | 5.066 MHz | 2.783 | 5.526 | 5.484 | 2.964 | model |
| peaking, every closable mode (at most 2 dB) | 1.289 dB | 1.525 | 1.434 | 1.154 | 1.660 | model |
| cold_start, slowest of six start phases (at most 5 µs) | 3.715 µs | 4.455 | 4.355 | 4.535 | not run | model |
| divider_margin (at least 0) | 10.0% | 5.0 | 10.0 | −2.5, missed | −2.5, missed | model |
| jitter (at most 1.5 ps) | 0.863 ps | 0.913 | 0.738 | bench stops | 0.415 | budget, estimate from device noise |
| osc_phase_noise at 1 MHz (at most −105 dBc/Hz) | −91.7, missed | −92.2, missed | −91.5, missed | bench stops | −108.4 | budget, estimate from device noise |
| lock_typ (at most 1000 ns) | 190 ns (code 12) | | | | | lock_tr, schematic |
| lock_settle (at most 1000 ns) | 585 ns | 515 | 465 | bench stops | | loop |
| lock_count (at most 0) | 0 | 0 | 0 | bench stops | | loop, ten transistor cycles |
| lock_correction (at least 0.3 mV) | 1.88 mV | 1.23 | 1.14 | bench stops | | loop, ten transistor cycles |
| model_agreement (at most 20%) | 1.71% | 5.83 | 2.15 | bench stops | | loop |
| duty_cycle (45 to 55%) | 50.88% | 51.45 | 50.83 | bench stops | | loop, ten transistor cycles |
| power (at most 34 mW, typ only) | 25.55 mW | | | | | loop, ten transistor cycles |
| dj_pp (stretch, at most 2 ps) | 1.86 ps | 2.64 | 3.09 | bench stops | | loop |
| output_swing (stretch, at least 90%) | 95.5% | 17.9 | 100.5 | bench stops | | loop |
| logic_failures, logic_cases | 0 in 20 cases | | | | | logic, real-number model |
| reset_unknown, reset_checked | 0 of 12 | | | | | reset, Icarus |
| flow slack, setup and hold (at least 0) | slow library 2.218 and 0.228 ns, fast library 3.312 and 0.095 ns | | | | | flow, pll_ctrl routed |
| flow_violations (at most 0) | 0 | | | | | flow |
| logic_power (at most 2 mW) | not built | | | | | flow |
| cml_fmax, div23_cml alone (at least 6.6 GHz) | | | | 6.1 GHz, missed | | cml, extracted (signoff/div23_cml.toml; the other corners are met) |

"bench stops" means that the bench exits at that corner and gives no figure: at slow_cold the loop bench's transistor cycles see no feedback edge, and the budget bench's impulse-sensitivity kicks are not linear against a 0.05 V swing.

Four faults, each planted by a patch to a copy, are caught in the same run: midpoint_half_count in the logic (logic_failures), filter_c1_single (lpf's C1 placed with m = 1, caught by peaking), bias_compensation_copied (the bias block's compensation capacitor given the filter's sizes, caught by bias_start), and layout_swapped_clock in div23_cml's layout (LVS).

div_buf, a copy of vco_buf's output stage, now clocks div23_cml. The divider's swallow kicked the vco_buf outputs that clkout shares, once each reference cycle, and at slow, where clk_out swings least, that alone moved the duty to 56.4% in the CI run on 2b0e404 (doc/clkout.md). It costs about 2.5 mW at typ. A review of div_buf found its tail below saturation (doc/design_review.rst, D1 to D5; open rows in signoff/pending).

The noise budget puts the oscillator's impulse sensitivity, from charge kicks in one transient of the transistor oscillator, and the kit's .noise of the pump, filter, detector and divider, and bias through the fitted loop; every jitter figure is an estimate from device noise, since ngspice's devices are silent in a transient (doc/budget.md, doc/phase_noise.png). The bias block's noise through the oscillator's tail mirror is its largest term.

pll_ctrl goes through the kit's stock OpenROAD flow (flow/, doc/flow.md): 11,357 cells after routing, 1,373 of them flops, 164,239 µm² of cells in a 612.6 µm square, in about 11 minutes on two cores (design run on db49adc, before the mode search and the trim changed; the CI run on 32b7190 gives the slacks in the table, with 12,279 cells after routing in 14.8 minutes). OpenSTA's vectorless estimate of its power at the typical library is 13.4 mW with only the clocks running; that was not simulated, and the power row counts the analog loop alone.

`make crossings` ran each block's shortest bench at slow and cold, fast and hot at 1.14 V, and passives against transistors (design runs on 2e86051, before div_buf; doc/crossings.md). The divider chain gives no feedback edge at slow and cold, lockdet never raises phase_ok at fast and hot, clk_out does not toggle at slow and cold, and the pump's mismatch passes 5% at two crossings. None of these is mended yet; each is a row in signoff/pending.

lock_tr repeats its pre-run until the oscillator starts within 0.5 MHz of the target. In the CI run at typ, N = 30, the count read 250 of 256, the third pre-run started 0.016 MHz low, and the trim gave code 12. At N = 29 (outside CI, design run on 143d154 with the lower trim target, code 8) the loop settles in 630 ns and ends 6.85 ps behind (doc/loop.md, doc/lock_tr.png).

The mode search keeps a backup: a mode left at the midpoint whose reading still reaches the target, or a mode that locked outside vwin. A move to the reserve side is judged by that mode's own count and lock, and a lock outside vwin stands when no unspent mode is left on its reserve side, so no_mode rises only when no mode reaches the target and locks inside the pump window (doc/logic.md). On typical silicon at 125 °C the starts that need a second closure take 7.1 to 7.7 µs in the logic bench, over the 5 µs row (cold_start_hot in signoff/pending). The trim takes the gain at lock from two lines a mode in mode_math, one on each side of vmid's frequency, fitted for bandwidth over every closable mode of eight corners' fits (the five, tt at 125 °C, and ff at 125 °C at 1.20 and 1.26 V), not from the register table. The model bench judges each lock point with its own oscillator gain and pump gain. The margin covers one count of reading error, not two (trim_margin), and no count-only line holds mode 0 at slow_bcs as well (crossings_trim).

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

`.ci/run` installs what it needs and calls `make check`. signoff starts the benches in the order of the rows, eight at a time, so lock_tr, the longest, starts first. Each bench prints the CPU time of its simulators as its last line (`cpu: ... s in child processes`). In the fresh-clone CI run on b80b7f7 they were, in seconds:

| Bench | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| vco | 198 | 177 | 195 | 260 | 192 |
| divider | 555 | 542 | 575 | 595 | 561 |
| bias | 2 | 2 | 2 | 2 | 2 |
| leaves | 124 | 128 | 118 | 132 | 76, stops |
| pfdcp, 10 samples | 1080 | 1098 | 1081 | 1154 | |
| model | 895 | 911 | 888 | 977 | 816 |
| budget | 964 | 915 | 945 | 948, stops | 874 |
| loop | 1792 | 1786 | 1825 | 1268, stops | |
| lock_tr, N = 30 | 1983 | | | | |
| cml (signoff/div23_cml.toml), extracted | 1126 | 734 | 1134 | 461 | |

The model, budget and loop benches each fit the blocks first (about 850 s at typ); the budget bench leaves out the divider, bias start, lockdet and leakage runs. logic and reset run in Icarus for a few minutes, and the flow bench runs OpenROAD on two cores for about 11 minutes. The run on b80b7f7, with an empty HOME, took 84 minutes and 590 CPU-minutes on 8 cores (the table's CPU figures are from it); the run on bfc9b66, with the model and budget benches' lock-point runs (model 1090 to 1329 s, budget 1103 to 1168 s a corner), took 97 minutes: the tests (531 passed), the synthesis check, signoff/boltmodepll.toml (the rows in 71 minutes, then the three faults in 19 minutes: SIGNOFF OPEN) and signoff/div23_cml.toml (DRC, LVS, extraction, cml_fmax and the layout fault: SIGNOFF OPEN, cml_fmax missed at slow_cold). The run on 32b7190 took 106 minutes, over the 100-minute target: the tests (540 passed), the synthesis check, signoff/boltmodepll.toml (the rows in 77 minutes, with the model bench at 1294 to 1556 s of CPU a corner and lock_tr at 2510 s, then the three faults in 21 minutes: SIGNOFF OPEN) and signoff/div23_cml.toml (SIGNOFF OPEN, cml_fmax missed at slow_cold). Every item it missed is a row of signoff/pending.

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
| `make crossings` | each block's shortest bench once at the crossings of the ranges (slow and cold, fast and hot at 1.14 V, passives against transistors), and the model bench at ff and 125 °C at 1.20 and 1.26 V and at tt and 125 °C, through crossings/, outside CI; it exits 1 while a crossing run gives no figures |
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
