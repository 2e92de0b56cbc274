# First divider cell bench

div23_cml is the 2/3 cell that runs at the oscillator's full rate (see doc/divider.md for its latches). It is the one block of the IP that is drawn, so it has its own sign-off configuration, `signoff/div23_cml.toml`, with one row: cml_fmax, the highest input frequency at which the cell divides by 2 and by 3 without a miscount. The row asks for at least 6.6 GHz at every corner on the extracted cell.

## Testbench

`benches/cml.py` drives the cell as the PLL does. A sine pair with a mean of 0.9 V feeds vco_buf through 50 Ω a side, and vco_buf's outputs drive the cell's clock and also clkout with its 200 fF spine. The bias cell supplies ib_buf and ib_cml from a settled start, as in the divider bench. cml2cmos takes the cell's outputs as `spice/mmd.spice` wires them (outn to its positive input, outp to its negative one, en high from a kit inverter), and its rail output clk1 drives div23_tspc_first, its load in the chain. modout is left open, as in mmd.spice. p and modin come from kit inverters tied to the rails.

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

The corners are typ, slow and fast. Two parameters serve design work and rename the figure so that no row reads it. `--at fin_mhz=7400` runs a single point and prints `fmax_7400mhz_ghz`. `--at start_cycles=64` lengthens the start-up and prints `fmax_start64_ghz`. Every point's run folder holds `waves.txt` with the clock, clk1 and the outputs of the four latches (l1p, l1n, outp, outn, modout, l3n, l4p, l4n). The unit tests are in `tests/test_cml_bench.py`.

The operating point pins the bias cell's nodes to the values that `settle_bias` found, except ib_cml and the cell's clock bias (kp, kn). The stand-in diode of `settle_bias` sits 15 mV below the drawn cell's diode at the slow corner, and a pinned clock bias then recovers through 31 kΩ and 0.3 pF over about 10 ns, which is longer than a run.

## Results

Design runs of `signoff sim signoff/div23_cml.toml cml --corner CORNER` on the cell of c4647e8 (the first-cut sizes in doc/divider.md); the CI run on a7f36b0 gave the same extracted figures. The schematic column comes from `--schematic` runs on the same cells before the bench gained its two spare output periods. The extracted netlist comes from build/layout/div23_cml.gds with parasitics "c" (291 fF of wiring, 2,104 µm²). The schematic has no estimated wire loads.

| Corner | Schematic | Extracted | First miscount, extracted | CPU, extracted |
|---|---|---|---|---|
| typ | 9.0 (top of the sweep) | 5.6 GHz | 5.7 GHz | 295 s |
| slow | 7.4 GHz | 0 | divide by 3 at 5.0 GHz | 197 s |
| fast | 9.0 (top of the sweep) | 6.1 GHz | 6.2 GHz | 503 s |

On the extracted cell l4 toggles only 0.14 to 0.18 V a side, so l1 never swallows and the cell divides by 2 where it should divide by 3. The row is open and listed in signoff/pending. On the schematic the limit at typ and slow is cml2cmos: in divide by 3, clk1's one-cycle high pulse peaks at 0.54 V at 7.4 GHz at slow while the latches still divide right up to 8.0 GHz.

A cell with doubled devices and currents and halved loads (18 µm clock devices in l1 and l2, rppd loads of 0.5 × 0.8 µm and 0.5 × 1.3 µm) gave 8.5, 5.6 and 9.0 or more GHz extracted at typ, slow and fast. At slow its schematic free-runs: at 5.0 GHz and 0.15 V a side l1 in divide by 2 runs at 3.7 GHz instead of 2.5 GHz, because the clock no longer pulls the faster latches in, and the oscillator's range at slow starts at 5.27 GHz. That attempt and the next are in doc/failures.md.
