# boltmodepll

boltmodepll is a 5.8/6.0 GHz integer-N charge-pump PLL on IHP SG13G2 at transistor level. It makes the core clock of a many-core accelerator from a 200 MHz reference, with N = 29 (5.8 GHz) or N = 30 (6.0 GHz), from one 1.2 V supply (1.14 to 1.26 V) over -40 to 125 °C. The oscillator is a transformer-coupled LC design whose coarse bands are chosen by shorting floating rings around the transformer, which changes the inductance and coupling that the tank sees. MOS varactors tune within a band. The loop bandwidth is about 4 MHz.

```
 ref_in ─ refbuf ─┬─ div2_tspc ─ clk (100 MHz, logic clock)
                  │
                  └─ pfd ─ up/dn ─ cp ─ vctrl ─ lpf
                      ▲                  │
                      │        vco (vco_core + transformer) ◄ ring_a, ring_b
                      │                  │
                      │               vco_buf ─── clkout ─ clk_out (200 fF spine)
                      │                  │
                      └─ fb ─ refbuf ─ mmd: div23_cml ─ cml2cmos ─ 3 × div23_tspc  (N = 16 + p)
                          └ div2_tspc ─ fbclk (counter clock)
 bias ─ ib_xc, ib_gm, ib_buf, ib_cml, iref = vmid / R_ref, vmid
```

Every leaf cell is an xschem schematic of sg13_lv devices, the kit's rppd resistors and cap_cmim capacitors, with an estimated wire load (cap_cpara) on each internal net. The kit's MOS models compute junction areas and perimeters from width and finger count. The levels above the leaves are hand-written SPICE in `spice/`. The coils of the transformer are pi models with a Q of 10 at 6 GHz and stated coupling factors, outside every drawn cell, because the kit has no inductor model.

## Results

Each figure comes from the schematic (transistor level with estimated wire loads) and names its bench. The rows come from `signoff run` in CI (`.ci/run` in a fresh clone with an empty HOME) on commit 674881b, whose circuits and benches are those of this commit. The pump figures come from `signoff sim signoff/boltmodepll.toml cp` on the same circuits (design runs), because no row uses that bench yet. `signoff sim signoff/boltmodepll.toml BENCH --corner CORNER` repeats any of them.

| Row (limit) | typ | slow | fast | Bench |
|---|---|---|---|---|
| tuning_low, lowest frequency (at most 5.76 GHz) | 5.398 GHz | 5.294 GHz | 5.507 GHz | vco |
| tuning_high, highest frequency (at least 6.04 GHz) | 6.633 GHz | 6.394 GHz | 6.872 GHz | vco |
| mode_overlap, smallest adjacent overlap (at least 0) | 175 MHz | 97 MHz | 226 MHz | vco |
| divider_count, miscount at 6.6 GHz (at most 0) | 0 | fails (open) | 0 | divider |
| bias_start, bias within 5% (at most 500 ns) | 63 ns | 55 ns | 61 ns | bias |
| lock_typ, whole transistor loop settling (at most 1000 ns) | 710 ns | not run | not run | lock_tr |

Other figures:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| mode 0, 1, 2 ranges over vctrl 0.25 V to vdd - 0.30 V | 5.40-5.91, 5.60-6.12, 5.95-6.63 GHz | 5.29-5.71, 5.49-5.92, 5.82-6.39 GHz | 5.51-6.08, 5.73-6.31, 6.09-6.87 GHz | vco |
| peak oscillator gain | 1.39 GHz/V | 1.29 GHz/V | 1.58 GHz/V | vco |
| varactor capacitance on vctrl | 1100 fF | 1054 fF | 1148 fF | vco |
| pump current at code 8, up / down | 41.2 / 41.0 µA | 35.5 / 35.5 µA | 48.6 / 47.9 µA | cp |
| worst up/down mismatch over the window | 5.0% | 5.4% | 5.4% | cp |
| static offset of detector and pump, no mismatch (at most 5 ps) | −0.9 ps | +2.8 ps | −1.7 ps | cp |
| release from hold (at most 10 ns) | 8.75 ns | 1.61 ns | 6.05 ns | cp |
| pump leakage in hold (at most 50 nA at slow) | 0.10 nA | 0.71 nA | 0.26 nA | cp |
| detector reset pulse (80 to 150 ps planned) | 192 ps | 274 ps | 137 ps | cp |
| pump unit reference iref | 20.2 µA | 17.4 µA | 23.6 µA | cp |

The lock_tr bench runs the whole PLL with every analog block as transistors at the typical corner, N = 30. It measures the oscillator's tuning in hold, sets both filter nodes by .ic to the lock voltage of the chosen mode, and aligns the reference with the feedback edges found in a pre-run. Hold is released 20 ns before the step, so the pump is live while the reference still sits on the feedback edges. At the step the reference moves 250 ps ahead. The main run goes in 50 ns segments with steps of 3.3 ps or less and stops once the error has stayed within 10 ps for 300 ns, or at the step plus 1.32 µs. It prints settle_ns, the error at the step, the oscillator's frequency error at the start, the lock voltage, the main run's CPU time, its time-point count and where it stopped. Row lock_typ is judged only at the typical corner, as the specification allows.

In the CI run lock_tr chose mode 1, found the lock voltage at 0.669 V (0.911 GHz/V) and started the oscillator 7.95 MHz below 6.0 GHz. With the pump live before the step, the error was under 0.5 ps on the six aligned edges, 249.0 ps at the step, and it then fell by about a fifth every 50 ns. It stayed within 10 ps from 710 ns after the step, ended at 3.4 ps, and the main run stopped at 1097.6 ns. The main run took 2634 s of ngspice CPU time for 335 058 time points (7.9 ms a point), one thread. A design run of the same circuits (`signoff sim`) gave the same settle_ns, end error and time-point count, with 2844 s of CPU on a busier machine. N = 29 was not run. The CI run took 52 minutes on this machine's 8 cores, of which lock_tr took 51 minutes on one core.

The slow-corner miss of divider_count and every row not built yet are listed, with their reasons, in `signoff/pending`.

Figures marked "schematic" come from transistor-level simulation of the schematics with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. No figure here comes from a model.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, xschem, GNU make, Python 3.11 with `venv`, and `signoff`, the project's sign-off tool. The Makefile makes a Python environment in `build/venv` from `requirements.txt` on first use.

Run the whole transistor loop at the typical corner (N = 30), from a 250 ps phase error to lock:

```
make lock_tr CORNER=typ
```

Run the tests, then `signoff run` on each configuration in `signoff/`, then print the open items:

```
make check
```

`.ci/run` installs what it needs and calls `make check`. A whole CI run takes about 52 minutes on this machine, most of it the lock_tr bench on one core; the other benches run beside it.

## Sign-off

`signoff` judges the design against the specification's limits, which are kept in `signoff/boltmodepll.limits.toml` (a locked copy). `signoff/boltmodepll.toml` adds the cells, the benches and the simulator settings. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason. That list also holds every part of the specification that is not built yet. `make pending` prints it.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic into `build/netlist/` |
| `make schematics` | places `xschem/pfd.sch` and `xschem/cp.sch` again from their generators in `tools/schematics/`, which are the sources of those two sheets |
| `make vco CORNER=slow MODE=2` | oscillator bench: each mode's tuning curve beside the det(Ypas + Yact) = 0, unequal-tank and equal-tank predictions |
| `make divider CORNER=typ` | divider chain at 6.6 GHz, moduli 16, 29, 30 and 31 |
| `make bias CORNER=typ` | bias start-up from a supply and enable ramp |
| `make cp CORNER=typ` | pump currents, up/down mismatch, detector reset pulse, release from hold, leakage in hold, static offset of detector and pump |
| `make lock_tr CORNER=typ N=30` | whole transistor loop from a 250 ps phase error |
| `make test` | the project's own tests (pytest) |
| `make check` | tests, sign-off and the open items |
| `make loop`, `make model`, `make budget`, `make layout`, `make datasheet` | not built yet; they stop with an error |

CORNER is typ, slow or fast, MODE is 0, 1 or 2 and N is 29 or 30. Any other value stops the target with an error.

## Documents

| Document | Contents |
|---|---|
| `doc/vco.md` | oscillator, transformer values, switch sizing, measured curves |
| `doc/divider.md` | divider chain |
| `doc/pfdcp.md` | detector, pump, filter, reference buffer |
| `doc/bias.md` | bias, oscillator buffer, output buffer |
| `doc/loop.md` | loop parameters and the lock_tr method |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |

The reference documents are cited by title and section. The oscillator follows Analysis and Design of Multi-Port Oscillators for mm-Wave Imaging Systems (Chapter 3.2), whose Table 3.1 gives the shorted-ring factor with the wrong sign; `boltmodepll/modes.py` uses L(1 − kp²).
