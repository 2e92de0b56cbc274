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
                      └─ fb ─ mmd: div23_cml ─ cml2cmos ─ 3 × div23_tspc  (N = 16 + p)
                               └ fb ─ div2_tspc ─ fbclk (counter clock)
 bias ─ ib_xc, ib_gm, ib_buf, ib_cml, iref = vmid / R_ref, vmid
```

Every leaf cell is an xschem schematic of sg13_lv devices, the kit's rppd resistors and cap_cmim capacitors, with an estimated wire load (cap_cpara) on each internal net. The kit's MOS models compute junction areas and perimeters from width and finger count. The levels above the leaves are hand-written SPICE in `spice/`. The coils of the transformer are pi models with a Q of 10 at 6 GHz and stated coupling factors, outside every drawn cell, because the kit has no inductor model.

## Results

RESULTS_TABLE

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

`.ci/run` installs what it needs and calls `make check`.

## Sign-off

`signoff` judges the design against the specification's limits, which are kept in `signoff/boltmodepll.limits.toml` (a locked copy). `signoff/boltmodepll.toml` adds the cells, the benches and the simulator settings. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason. That list also holds every part of the specification that is not built yet. `make pending` prints it.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic into `build/netlist/` |
| `make vco CORNER=slow MODE=2` | oscillator bench: each mode's tuning curve beside the det(Ypas + Yact) = 0, unequal-tank and equal-tank predictions |
| `make divider CORNER=typ` | divider chain at 6.6 GHz, moduli 16, 29, 30 and 31 |
| `make bias CORNER=typ` | bias start-up from a supply and enable ramp |
| `make cp CORNER=typ` | pump currents, up/down mismatch, leakage, detector reset pulse |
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
