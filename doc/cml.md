# First divider cell bench

div23_cml is the 2/3 cell that runs at the oscillator's full rate (see doc/divider.md for its latches). It is the one block of the IP that is drawn, so it has its own sign-off configuration, `signoff/div23_cml.toml`, with one row: cml_fmax, the highest input frequency at which the cell divides by 2 and by 3 without a miscount. The row asks for at least 6.6 GHz at every corner on the extracted cell.

## Testbench

`benches/cml.py` drives the cell as the PLL does. signoff gives the bench div23_cml alone, extracted from build/layout/div23_cml.gds (or its schematic with `--schematic`), so the row is judged on that block. Its source and load are fixtures that the bench reads from their schematic netlists in build/netlist (vco_buf, bias, cml2cmos, div23_tspc_first and clkout, written by `make netlist`) and appends to signoff's netlist in the run folder. A missing fixture stops the bench. A sine pair with a mean of 0.9 V feeds vco_buf through 50 Ω a side, and vco_buf's outputs drive the cell's clock and also clkout with its 200 fF spine. The bias cell supplies ib_buf and ib_cml from a settled start, as in the divider bench. cml2cmos takes the cell's outputs as `spice/mmd.spice` wires them (outn to its positive input, outp to its negative one, en high from a kit inverter), and its rail output clk1 drives div23_tspc_first, its load in the chain. modout is left open, as in mmd.spice. p and modin come from kit inverters tied to the rails.

| Modulus | p | modin |
|---|---|---|
| 2 | low | high |
| 3 | high | high |

With p low, l4 is held and l1 never swallows a cycle. With both high, l3 and l4 pass the end-of-cycle state to l1 every output period.

The source amplitude follows the divider bench's smallest tank swing (`source_swing` in benches/divider.py) up to 6.6 GHz, where it is 0.20 V a side. Above 6.6 GHz it is held at 0.20 V. The fit's slope would otherwise keep raising the drive, and the cell would be credited with swing that the tank never gives beyond the row's limit.

Each point runs 24 input cycles to start, then counts input cycles between rising edges of clk1 over 16 output periods. The count uses the divider bench's rule that takes the clock's rising or falling crossings, whichever lies farther from every divided edge. A point passes only if all 16 counts equal the modulus for both moduli. An output that never crosses mid-rail is a miscount at that point. A failed simulation or a missing waveform stops the bench with a non-zero exit.

The sweep runs from 5.0 GHz to 9.0 GHz in 0.1 GHz steps, four simulations at a time, and stops above the first failing point. `fmax_ghz` is the top of the passing range that starts at 5.0 GHz. It is 0 if 5.0 GHz fails, and 9.0 means no miscount up to the top of the sweep.

## Running

```
signoff sim signoff/div23_cml.toml cml --corner typ --out build/cml/typ
```

The corners are typ, slow and fast. Three parameters serve design work and rename the figure so that no row reads it. `--at fin_mhz=7400` runs a single point and prints `fmax_7400mhz_ghz`. `--at start_cycles=64` lengthens the start-up and prints `fmax_start64_ghz`. `--at wire_ff=6` copies the cell's subcircuit into each deck with 6 fF of the kit's cap_cpara on each of the eight latch outputs and prints `fmax_wire6ff_ghz`, which shows what wiring the schematic affords. `--at workers=2` runs two simulations at a time instead of four and leaves the figure's name alone. Every point's run folder holds `waves.txt` with the clock, clk1 and the outputs of the four latches (l1p, l1n, outp, outn, modout, l3n, l4p, l4n). The unit tests are in `tests/test_cml_bench.py`.

The operating point pins the bias cell's nodes to the values that `settle_bias` found, except ib_cml and the cell's clock bias (kp, kn). The stand-in diode of `settle_bias` sits 15 mV below the drawn cell's diode at the slow corner, and a pinned clock bias then recovers through 31 kΩ and 0.3 pF over about 10 ns, which is longer than a run.

## Results

Design runs of `signoff sim signoff/div23_cml.toml cml --corner CORNER`, extracted from build/layout/div23_cml.gds with parasitics "c" (179 fF of wiring, 1,526.6 µm², doc/layout.md). The cell of d796fb3 has 2.0 µm loads in l1 and l2 and a 3 µm / 1 µm modin inverter. Its runs used `--at workers=2` (one worker at slow), which leaves the figure as it is. The 47eabf8 column is the cell before both changes.

| Corner | Extracted | First miscount | CPU | Extracted, 47eabf8 | Schematic |
|---|---|---|---|---|---|
| slow | 7.1 GHz (d796fb3) | divide by 3 at 7.2 GHz | 578 s | 7.2 GHz | divides at 5.0 GHz (d796fb3, `--at fin_mhz=5000`); 0 on 47eabf8 |
| typ | 8.8 GHz (d796fb3) | divide by 3 at 8.9 GHz | 951 s | 8.8 GHz | 9.0 GHz on 47eabf8 (top of the sweep) |
| fast | 9.0 GHz (d796fb3, top of the sweep) | none | 1008 s | 9.0 GHz (top of the sweep) | 9.0 GHz on 47eabf8 (top of the sweep) |

At slow_cold, a corner of the cell's locked limits, the extracted cell divides up to 6.1 GHz (design run of `signoff sim signoff/div23_cml.toml cml --corner slow_cold --at workers=2` on d2695c2, 415 CPU-s): divide by 3 counts nothing at 6.2 GHz with 0.15 V a side, while divide by 2 still counts right at 6.4 GHz. cml_fmax misses there by 0.5 GHz. The bias gives ib_cml 63 µA at slow_cold against 118 µA at slow (bias bench), so the cell's latches run at about half the slow corner's current.

The row asks for 6.6 GHz, and the extracted cell meets it at typ, slow and fast. Every point from 5.0 GHz up to fmax divides by 2 and by 3 in all 16 counted periods. The points that decide the slow figure lie at both ends of the source's smallest swing (0.15 V a side up to 6.2 GHz). At 5.0 GHz divide by 2 leaves its balanced state within 2.5 input cycles on the extracted cell and on the schematic alike. With the 1.6 µm loads of 47eabf8 the extracted cell took 11 cycles, only through its own small asymmetry, and the schematic started exactly balanced and stayed there, so l1 and l2 now have the hold-pair gain to leave that state without the clock (doc/failures.md).

The first drawing (every device in single fingers, the four latches in one row) gave 5.6 GHz at typ, 0 at slow (divide by 3 failed at 5.0 GHz) and 6.1 GHz at fast, in design runs on c4647e8 reproduced by the CI run on a7f36b0.
