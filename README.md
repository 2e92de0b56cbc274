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

Every leaf cell is an xschem schematic of sg13_lv devices, the kit's rppd resistors and cap_cmim capacitors, with an estimated wire load (cap_cpara) on each internal net. The kit's MOS models compute junction areas and perimeters from width and finger count. The levels above the leaves are hand-written SPICE in `spice/`. The coils of the transformer are pi models with a Q of 10 at 6 GHz and stated coupling factors, outside every drawn cell, because the kit has no inductor model.

## Results

Every figure below comes from the schematics (transistor level with estimated wire loads) or from the models fitted to them at the same corner, and names its bench. Unless marked otherwise they were read from the bench logs of `.ci/run` in a fresh clone with an empty HOME on commit 6b11e0a, started at 23:21. That run had not finished when this text was written: lock_tr was still in its main run, so lock_typ has no figure from it, and the divider bench at typ had stopped on a bench fault (an fb edge after the record's last clock crossing), which was mended afterwards and rerun with `signoff sim` at every corner. No block is drawn yet, so no figure comes from an extracted layout.

| Row (limit) | typ | slow | fast | Bench, level |
|---|---|---|---|---|
| tuning_low, lowest frequency (at most 5.76 GHz) | 5.376 GHz | 5.274 GHz | 5.484 GHz | vco, schematic |
| tuning_high, highest frequency (at least 6.04 GHz) | 6.602 GHz | 6.367 GHz | 6.839 GHz | vco, schematic |
| mode_overlap, smallest adjacent overlap (at least 0) | 181.5 MHz | 102.4 MHz | 234.3 MHz | vco, schematic |
| divider_count, miscount at 6.6 and 6.2 GHz at the tank's swing (at most 0) | see below | 0 | 0 | divider, schematic |
| bias_start, bias within 5% (at most 500 ns) | 63.2 ns | 54.5 ns | 60.6 ns | bias, schematic |
| ref_spur, worst of 10 mismatch samples (at most −40 dBc, stretch −45) | −61.6 dBc | −56.4 dBc | −62.9 dBc | pfdcp, schematic |
| static_phase_error, worst of 10 samples (within ±25 ps) | +35.9 ps | +64.9 ps | +41.4 ps | pfdcp, schematic, old pump (see below) |
| bandwidth, worst of N = 29 and 30 and three readings (2.5 to 6 MHz) | 4.94 MHz | 3.22 MHz | 7.36 MHz (open) | model |
| peaking (at most 2 dB) | 1.11 dB | 1.08 dB | 1.06 dB | model |
| cold_start, worst of N = 29 and 30 (at most 5 µs) | 3.56 µs | 4.44 µs | 3.12 µs | model (real-number model around the RTL) |
| divider_margin (at least 0) | ≥ 10.0% | 7.5% | ≥ 10.0% | model (divider fitted on the schematic) |
| lock_settle (at most 1000 ns) | 465 ns | misses (open) | misses (open) | loop, settling run with fitted oscillator and divider |
| logic_failures, logic_cases | 0 failures in 15 cases | | | logic, real-number model |
| reset_unknown, reset_checked | 0 of 12 | | | reset, Icarus |

The divider bench at typ in that run stopped on N = 29 at 6.6 GHz because an fb edge fell after the record's last clock crossing; the bench now counts only fb edges with a clock crossing after them. Its reruns with `signoff sim` are in the table of doc/divider.md.

The settling runs at slow and fast end 64.4 ps and 31.6 ps from zero, because the detector and pump hold a static error there (the pfdcp bench's samples above). A loop bench that fails at a corner voids all its figures there, so lock_count, lock_correction, duty_cycle and model_agreement stay open for slow and fast. At typ the same CI run's loop bench gave, on its ten transistor cycles started in lock (mode 1, 0.6794 V, code 11): count_error = 0, correction_mv = 1.69, duty_pct = 48.7, swing_pct = 61.8, power_mw = 16.9 (power row, at most 36 mW), dj_pp_ps = 2.22 (stretch, 2 ps) and ripple_2f0_mv = 1.43, and agreement_pct = 22.6 between the real-number model's phase step and the settling run (open).

The lock_tr bench runs the whole PLL, every analog block as transistors, at typ and N = 30, at the code the logic's trim picks from the count at vmid. In the CI run it chose mode 1, a lock voltage of 0.6847 V (0.847 GHz/V), code 11, and released hold 20 ns before a 250 ps step. The error fell from 225.8 ps 50 ns after the step to 77.1 ps at 250 ns, about 220 s of CPU a 50 ns segment, which puts the main run near 80 minutes of one core. The whole transistor PLL costs about 28% more a time point than last time, because lockdet and vwin are now in it. The last completed lock_tr run (design run at 21:02 on the circuits before lockdet, vwin and RSV, code 10) settled in 730 ns.

After that CI run started, the pump's steering switches became transmission gates and its up mirror longer (doc/pfdcp.md). On this commit's schematics the pfdcp bench gives a static error of −14.9 to +17.4 ps at typ, −17.8 to +24.8 ps at slow and −10.9 to +14.8 ps at fast over its 10 samples, and −60.1 dBc of spur at worst (`signoff sim ... pfdcp --samples 10`, design runs), so static_phase_error is met there, the slow corner by 0.2 ps. The model bench with that pump gives bw_mhz 5.34 / 3.02 / 7.09, peaking_db 1.07 / 1.12 / 1.08, lock_us 3.56 / 4.53 / 3.15 and div_margin_pct ≥ 10 / 7.5 / ≥ 10 at typ / slow / fast (design runs at 00:40), so bandwidth is still open at fast. The loop and lock_tr benches have not been run with it.

Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, xschem, Yosys with read_slang, Icarus Verilog 13, GNU make, Python 3.11 with `venv`, and `signoff`, the project's sign-off tool. The Makefile makes a Python environment in `build/venv` from `requirements.txt` on first use.

Run the whole transistor loop at the typical corner (N = 30), from a 250 ps phase error to lock:

```
make lock_tr CORNER=typ
```

Run the tests, then `signoff run` on each configuration in `signoff/`, then print the open items:

```
make check
```

`.ci/run` installs what it needs and calls `make check`. signoff runs the benches in the order of the rows, so lock_tr starts after the pfdcp samples and the model bench, about 15 minutes in, and its main run then takes over an hour of one core; a whole CI run takes about 100 minutes on this machine, over the 90 minutes planned.

## Sign-off

`signoff` judges the design against the specification's limits, which are kept in `signoff/boltmodepll.limits.toml` (a locked copy). `signoff/boltmodepll.toml` adds the cells, the benches and the simulator settings. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason. That list also holds every part of the specification that is not built yet. `make pending` prints it.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic into `build/netlist/` |
| `make schematics` | places the sheets that generators in `tools/schematics/` own again (pfd, cp, div23_tspc_first, lockdet, vwin) |
| `make vco CORNER=slow MODE=2` | oscillator bench: each mode's tuning curve beside the det(Ypas + Yact) = 0, unequal-tank and equal-tank predictions |
| `make divider CORNER=typ` | divider chain at 6.6 GHz and 6.2 GHz, moduli 16, 29, 30 and 31, driven at the tank's smallest swing |
| `make bias CORNER=typ` | bias start-up from a supply and enable ramp |
| `make cp CORNER=typ` | pump currents, up/down mismatch, detector reset pulse, release from hold, leakage in hold, static offset with vctrl held |
| `make leaves CORNER=typ` | lockdet's window and hold, vwin's thresholds, both cells' currents |
| `make model CORNER=typ` | block fits at the corner, the loop model's bandwidth and peaking at N = 29 and 30 with the trimmed code, divider margin, and the real-number model's cold start |
| `make loop CORNER=fast N=29` | the model stage, then the settling run with fitted oscillator and divider, ten transistor cycles and the model's phase step against the settling run |
| `make lock_tr CORNER=typ N=30` | whole transistor loop from a 250 ps phase error |
| `make synth` | Yosys synthesis check of pll_ctrl (no latches) |
| `make logic`, `make reset` | the logic's self-checking bench around the real-number model, and its reset test in Icarus |
| `make test` | the project's own tests (pytest) |
| `make check` | tests, synthesis check, sign-off and the open items |
| `make budget`, `make layout`, `make datasheet` | not built yet; they stop with an error |

CORNER is typ, slow or fast, MODE is 0, 1 or 2 and N is 29 or 30. Any other value stops the target with an error.

## Documents

| Document | Contents |
|---|---|
| `doc/vco.md` | oscillator, transformer values, switch sizing, the control input's series resistor, measured curves |
| `doc/divider.md` | divider chain |
| `doc/pfdcp.md` | detector, pump, filter, reference buffer, and the pfdcp bench |
| `doc/leaves.md` | lock detector and control-window comparator |
| `doc/bias.md` | bias, oscillator buffer, output buffer |
| `doc/logic.md` | pll_ctrl: ports, registers, sequence, trim, lock and failure rules |
| `doc/model.md` | real-number block models and the logic bench's cases |
| `doc/loopmodel.md` | block fits, the Python loop model and the model bench |
| `doc/loop.md` | loop parameters, the lock_tr method and the loop bench |
| `doc/design_review.rst` | faults found in the plan and in the changes, their fixes and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |

The reference documents are cited by title and section. The oscillator follows Analysis and Design of Multi-Port Oscillators for mm-Wave Imaging Systems (Chapter 3.2), whose Table 3.1 gives the shorted-ring factor with the wrong sign; `boltmodepll/modes.py` uses L(1 − kp²).
