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
                      └─ fb ─ refbuf ─ mmd: div23_cml ─ cml2cmos ─ div23_tspc_first ─ 2 × div23_tspc
                          └ div2_tspc ─ fbclk (counter clock) ─────────────►┘     (N = 16 + p)
 bias ─ ib_xc, ib_gm, ib_buf, ib_cml, iref = vmid / R_ref, vmid
```

Every leaf cell is an xschem schematic of sg13_lv devices, the kit's rppd resistors and cap_cmim capacitors, with an estimated wire load (cap_cpara) on each internal net. The exception is div23_cml, the first divider cell, which is also drawn (layout/div23_cml.tcl, doc/layout.md) and whose schematic therefore carries no wire estimate. The kit's MOS models compute junction areas and perimeters from width and finger count. The levels above the leaves are hand-written SPICE in `spice/`. The coils of the transformer are pi models with a Q of 10 at 6 GHz and stated coupling factors, outside every drawn cell, because the kit has no inductor model.

## Results

Every figure below names its bench, its level and its run. Schematic figures come from the leaf schematics at transistor level with estimated wire loads (div23_cml without, because it is drawn), model figures from the models fitted to them at the same corner, and extracted figures from div23_cml's drawn and extracted cell. Unless a row says otherwise, the run is the fresh-clone `.ci/run` on commit 8c07137. The benches are deterministic, so a later commit that changes no circuit or bench reruns the same figures. The loop's configuration still simulates div23_cml's schematic, because with the extracted cell the divider chain miscounts at slow and typ (doc/layout.md).

| Row (limit) | typ | slow | fast | Bench, level |
|---|---|---|---|---|
| tuning_low, lowest frequency (at most 5.76 GHz) | 5.375 GHz | 5.273 GHz | 5.483 GHz | vco, schematic |
| tuning_high, highest frequency (at least 6.04 GHz) | 6.601 GHz | 6.366 GHz | 6.837 GHz | vco, schematic |
| mode_overlap, smallest adjacent overlap (at least 0) | 181.7 MHz | 102.7 MHz | 234.5 MHz | vco, schematic |
| divider_count, miscount at 6.6 and 6.2 GHz and at the lowest mode less 3% (at most 0) | 0 | no count (open) | 0 | divider, schematic |
| bias_start, bias within 5% (at most 500 ns) | 63.2 ns | 54.5 ns | 60.6 ns | bias, schematic |
| ref_spur, worst of 10 mismatch samples (at most −40 dBc, stretch −45) | −68.1 dBc | −60.3 dBc | −66.8 dBc | pfdcp, schematic |
| static_phase_error, 10 mismatch samples (within ±25 ps) | −13.1 to +16.2 ps | −17.2 to +22.6 ps | −8.2 to +15.1 ps | pfdcp, schematic |
| bandwidth, worst of N = 29 and 30 and three readings (2.5 to 6 MHz) | 4.75 MHz | 2.71 MHz | 5.54 MHz | model |
| peaking (at most 2 dB) | 1.12 dB | 1.25 dB | 1.25 dB | model |
| cold_start, worst of N = 29 and 30 (at most 5 µs) | 3.60 µs | 4.60 µs | 3.18 µs | model (real-number model around the RTL) |
| divider_margin (at least 0) | ≥ 10.0% | 7.5% | ≥ 10.0% | model (divider fitted on the schematic) |
| lock_typ, whole transistor loop from a 250 ps step (at most 1000 ns) | 190 ns (code 12, 0.6968 V) | | | lock_tr, schematic |
| lock_settle (at most 1000 ns) | 665 ns | 495 ns | 355 ns | loop, settling run with fitted oscillator and divider |
| lock_count (at most 0) | 0 | 0 | 0 | loop, ten transistor cycles |
| lock_correction (at least 0.3 mV) | 1.83 mV | 0.92 mV | 1.28 mV | loop, ten transistor cycles |
| model_agreement (at most 20%) | 5.3% | 82.8% (open) | 23.9% (open) | loop |
| duty_cycle (45 to 55%) | 51.0% | 54.6% | 50.9% | loop, ten transistor cycles |
| power (at most 36 mW, typ only) | 23.20 mW | | | loop, ten transistor cycles |
| dj_pp (stretch, at most 2 ps) | 1.70 ps | 9.55 ps | 3.34 ps | loop, ten transistor cycles |
| output_swing (stretch, at least 90%) | 95.4% | 14.6% | 100.5% | loop, ten transistor cycles |
| logic_failures, logic_cases | 0 failures in 15 cases | | | logic, real-number model |
| reset_unknown, reset_checked | 0 of 12 | | | reset, Icarus |
| cml_fmax, div23_cml alone (at least 6.6 GHz) | 8.8 GHz | 7.2 GHz | 9.0 GHz (top of the sweep) | cml, extracted (signoff/div23_cml.toml) |
| div23_cml area and wiring (reported only) | 1,510 µm², 178 fF | | | signoff lvs and pex, extracted |

divider_count gives no count at slow because the bench's lowest point, 5.12 GHz, finds the divider chain stopped. The resized div23_cml schematic stays balanced in divide by 2 there, while the drawn cell does divide at that input (doc/layout.md, doc/failures.md).

clkout is now a seven-stage AC-coupled taper with a duty loop that holds the mean of clk_out at vdd/2 (doc/clkout.md). That gives 95% of vdd at typ but only 15% at slow, where the duty sits at 54.6%, near the row's edge. The dump buffer's input pairs have more area for their offset, which brings the worst slow sample of static_phase_error to +22.6 ps. The pump's current still settles over more than the reset pulse (pump_turn_on in signoff/pending), so the model's boost and tail still disagree with the transistors at slow and fast.

lock_tr repeats its pre-run until the oscillator starts within 0.5 MHz of the target. In the CI run at typ, N = 30, the third pre-run started 0.015 MHz low. At N = 29 (outside CI, doc/loop.md) the loop locks but holds about 10 ps behind the reference and does not settle.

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

`.ci/run` installs what it needs and calls `make check`. signoff starts the benches in the order of the rows, several at a time, so lock_tr starts after the pfdcp samples and the model bench, about 15 minutes in. Each bench prints the CPU time of its simulators as its last line (`cpu: ... s in child processes`). In the CI run on 8c07137 they were, in seconds:

| Bench | typ | slow | fast |
|---|---|---|---|
| vco | 211 | 202 | 206 |
| divider | 679 | 481 (stops at its low point) | 694 |
| bias | 3 | 4 | 2 |
| pfdcp, 10 samples | 1819 | 1778 | 1697 |
| model | 1269 | 1317 | 1261 |
| loop | 2659 | 2665 | 2620 |
| lock_tr, N = 30 | 3101 (main run 2013) | | |
| cml (signoff/div23_cml.toml), extracted | 1724 | 1195 | 1800 |

logic and reset run in Icarus for a few minutes and print no CPU line. These are the figures of the CI run on 8c07137, in which signoff ran up to about 20 simulator processes at once on 8 cores, so the CPU times are larger than on a quiet machine. The whole adds up to about 6 hours of CPU, and lock_tr, on one core once its sweep is done, is the longest path. `.ci/run` on commit 8c07137 in a fresh clone with an empty HOME took 88 minutes on this machine. signoff/boltmodepll.toml ended SIGNOFF OPEN with 20 of 28 rows passed, and signoff/div23_cml.toml ended SIGNOFF PASS (DRC, LVS, extraction, cml_fmax at every corner and the layout fault).

## Sign-off

`signoff` judges the design against the specification's limits, which are kept in `signoff/boltmodepll.limits.toml` and `signoff/div23_cml.limits.toml` (locked copies). `signoff/boltmodepll.toml` adds the cells, the benches and the simulator settings. `signoff/div23_cml.toml` judges the drawn cell: DRC in the kit's KLayout deck, LVS, extraction and its own bench on the extracted netlist. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason. That list also holds every part of the specification that is not built yet. `make pending` prints it.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic into `build/netlist/` |
| `make vco CORNER=slow MODE=2` | oscillator bench: each mode's tuning curve beside the det(Ypas + Yact) = 0, unequal-tank and equal-tank predictions |
| `make divider CORNER=typ` | divider chain at 6.6 GHz and 6.2 GHz, moduli 16, 29, 30 and 31, driven at the tank's smallest swing |
| `make bias CORNER=typ` | bias start-up from a supply and enable ramp |
| `make cp CORNER=typ` | pump currents, up/down mismatch, detector reset pulse, release from hold, leakage in hold, static offset with vctrl held |
| `make leaves CORNER=typ` | lockdet's window and hold, vwin's thresholds, both cells' currents |
| `make inverter CORNER=slow` | delay and 6 GHz gain of an sg13_lv inverter at fanout 1 and 2, the bound on clkout's swing |
| `make clkout CORNER=slow` | vco_buf loaded by the divider chain, driving clkout into the 200 fF spine at 5.8 and 6.0 GHz: duty, swing, power and the duty loop's settling |
| `make model CORNER=typ` | block fits at the corner, the loop model's bandwidth and peaking at N = 29 and 30 with the trimmed code, divider margin, and the real-number model's cold start |
| `make loop CORNER=fast N=29` | the model stage, then the settling run with fitted oscillator and divider, ten transistor cycles and the model's phase step against the settling run |
| `make lock_tr CORNER=typ N=30` | whole transistor loop from a 250 ps phase error |
| `make synth` | Yosys synthesis check of pll_ctrl (no latches) |
| `make logic`, `make reset` | the logic's self-checking bench around the real-number model, and its reset test in Icarus |
| `make test` | the project's own tests (pytest) |
| `make check` | tests, synthesis check, sign-off and the open items |
| `make layout` | draws div23_cml with its Magic script into `build/layout/` (GDS and a picture) |
| `make cml CORNER=slow` | div23_cml alone, extracted, driven by vco_buf and loaded by cml2cmos: the highest input it divides by 2 and by 3 |
| `make budget`, `make datasheet` | not built yet; they stop with an error |

CORNER is typ, slow or fast, MODE is 0, 1 or 2 and N is 29 or 30. Any other value stops the target with an error.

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

The reference documents are cited by title and section. The oscillator follows Analysis and Design of Multi-Port Oscillators for mm-Wave Imaging Systems (Chapter 3.2), whose Table 3.1 gives the shorted-ring factor with the wrong sign; `boltmodepll/modes.py` uses L(1 − kp²).
