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

Every figure below comes from the schematics (transistor level with estimated wire loads, div23_cml without) or from the models fitted to them at the same corner, and names its bench. They are design runs of `signoff sim signoff/boltmodepll.toml BENCH --corner CORNER` on the commits named, whose benches and cells are those of this commit; the benches are deterministic, so `.ci/run` on this commit reruns the same figures. The one drawn block, div23_cml, has its own rows in `signoff/div23_cml.toml`, marked extracted in the table. The loop's configuration still simulates its schematic, because the extracted cell misses cml_fmax (doc/layout.md).

| Row (limit) | typ | slow | fast | Bench, level, run |
|---|---|---|---|---|
| tuning_low, lowest frequency (at most 5.76 GHz) | 5.376 GHz | 5.274 GHz | 5.483 GHz | vco, schematic, c4647e8 |
| tuning_high, highest frequency (at least 6.04 GHz) | 6.602 GHz | 6.367 GHz | 6.838 GHz | vco, schematic, c4647e8 |
| mode_overlap, smallest adjacent overlap (at least 0) | 181.6 MHz | 102.5 MHz | 234.3 MHz | vco, schematic, c4647e8 |
| divider_count, miscount at 6.6 and 6.2 GHz at the tank's swing (at most 0) | 0 | 0 | 0 | divider, schematic, c4647e8 |
| bias_start, bias within 5% (at most 500 ns) | 63.2 ns | 54.5 ns | 60.6 ns | bias, schematic, 6a1cae5 |
| ref_spur, worst of 10 mismatch samples (at most −40 dBc, stretch −45) | −68.0 dBc | −60.2 dBc | −66.8 dBc | pfdcp, schematic, ec6e244 |
| static_phase_error, 10 mismatch samples (within ±25 ps) | −14.8 to +17.5 ps | −16.7 to +26.4 ps (open) | −10.0 to +15.8 ps | pfdcp, schematic, ec6e244 |
| bandwidth, worst of N = 29 and 30 and three readings (2.5 to 6 MHz) | 4.74 MHz | 2.75 MHz | 5.46 MHz | model, c4647e8 |
| peaking (at most 2 dB) | 1.08 dB | 1.20 dB | 1.20 dB | model, c4647e8 |
| cold_start, worst of N = 29 and 30 (at most 5 µs) | 3.61 µs | 4.57 µs | 3.19 µs | model (real-number model around the RTL), c4647e8 |
| divider_margin (at least 0) | ≥ 10.0% | 7.5% | ≥ 10.0% | model (divider fitted on the schematic), c4647e8 |
| lock_typ, whole transistor loop from a 250 ps step (at most 1000 ns) | 210 ns (code 12, 0.6949 V) | | | lock_tr, schematic, c4647e8 |
| lock_settle (at most 1000 ns) | 655 ns | 445 ns | 355 ns | loop, settling run with fitted oscillator and divider, c4647e8 |
| lock_count (at most 0) | 0 | 0 | 0 | loop, ten transistor cycles, c4647e8 |
| lock_correction (at least 0.3 mV) | 1.81 mV | 0.93 mV | 1.24 mV | loop, ten transistor cycles, c4647e8 |
| model_agreement (at most 20%) | 4.6% | 82.0% (open) | 31.0% (open) | loop, c4647e8 |
| duty_cycle (45 to 55%) | 48.8% | 44.7% (open) | 50.3% | loop, ten transistor cycles, c4647e8 |
| power (at most 36 mW, typ only) | 16.98 mW | | | loop, ten transistor cycles, c4647e8 |
| dj_pp (stretch, at most 2 ps) | 1.76 ps | 8.16 ps | 3.29 ps | loop, ten transistor cycles, c4647e8 |
| output_swing (stretch, at least 90%) | 62.1% | 11.5% | 100.0% | loop, ten transistor cycles, c4647e8 |
| logic_failures, logic_cases | 0 failures in 15 cases | | | logic, real-number model, fb48ea5 |
| reset_unknown, reset_checked | 0 of 12 | | | reset, Icarus |
| cml_fmax, div23_cml alone (at least 6.6 GHz) | 5.6 GHz (open) | 0 (open) | 6.1 GHz (open) | cml, extracted, design runs on c4647e8, reproduced by the CI run on a7f36b0 |
| div23_cml area and wiring (reported only) | 2,103.6 µm², 291 fF | | | signoff lvs and pex, extracted, CI run on a7f36b0 |

The fit now reads the pump's charge per ps of skew with vctrl free, as in the loop, rather than held by a source, which had overstated it by 7 to 26% (doc/model.md). Near lock the pump delivers about its DC current at typ but a fifth less at slow and a tenth less at fast, because its current is still settling when the reset pulse ends (doc/failures.md). The trim's target is now 54.5 µA × 0.886 GHz/V and mode 0's gain0 132, which puts every corner, modulus and count reading between 2.75 and 5.46 MHz (model bench design runs on c4647e8, doc/logic.md).

model_agreement compares the real-number model's 250 ps phase step with the settling run: settling 625 against 655 ns at typ, 810 against 445 ns at slow and 465 against 355 ns at fast, model against transistors (loop bench design runs on c4647e8). The peaks agree within 0.2%, but at slow and fast the transistor detector and pump recover from the undershoot faster than the model and settle at a small positive error.

lock_tr now starts its main run from a second pre-run, so the step is a pure phase step: the first pre-run at the swept lock voltage ran 8.3 MHz below the target at typ (doc/loop.md).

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

`.ci/run` installs what it needs and calls `make check`. signoff starts the benches in the order of the rows, several at a time, so lock_tr starts after the pfdcp samples and the model bench, about 15 minutes in. Each bench prints the CPU time of its simulators as its last line (`cpu: ... s in child processes`). On the design runs named in the results table they were, in seconds:

| Bench | typ | slow | fast |
|---|---|---|---|
| vco | 119 | 116 | 121 |
| divider | 237 | 229 | 242 |
| bias | 4 | 3 | 2 |
| pfdcp, 10 samples | 2012 | 2091 | 1987 |
| model | 796 | 828 | 796 |
| loop | 1517 | 1445 | 1521 |
| lock_tr, N = 30 | 2250 | | |
| cml (signoff/div23_cml.toml), extracted | 295 | 197 | 503 |

logic and reset run in Icarus for a few minutes and print no CPU line. The whole adds up to about 5 hours of CPU, and lock_tr, on one core once its sweep is done, is the longest path. `.ci/run` on commit a7f36b0 in a fresh clone with an empty HOME took 109 minutes on this machine, with a design exploration of four ngspice processes beside it; commit 63d9551 alone had taken 73. signoff/boltmodepll.toml ended SIGNOFF OPEN with 19 of 28 rows passed and every figure of the design runs on c4647e8 reproduced; lock_tr's main run took 2308 s of ngspice CPU there. signoff/div23_cml.toml then failed on cml_fmax's schematic item, which had no row in signoff/pending. Commit 056a3d8 adds that row, and on it `make test synth`, `make layout` and `signoff run signoff/div23_cml.toml` in a fresh clone with an empty HOME ended SIGNOFF OPEN; the whole `.ci/run` was not run again on it.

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
