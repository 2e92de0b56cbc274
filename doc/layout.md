# div23_cml layout

div23_cml, the first 2/3 divider cell, is the one block of the IP that is drawn. layout/div23_cml.tcl draws it in Magic with the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim) and places and wires every shape by explicit coordinates. `make layout` runs the script in build/layout/, adds the EXTBlock layer that Magic leaves out of rppd (layout/extblock.py), and writes build/layout/div23_cml.gds and a picture, build/layout/div23_cml.png. Nothing it writes is committed. doc/div23_cml_layout.png is a copy of that picture.

![div23_cml layout](div23_cml_layout.png)

## Floorplan

The clock enters on the left and the four latches sit side by side to its right, in the order l1, l2, l3, l4, with the two modulus inverters between l3 and l4. Each latch is one column, from the bottom up:

| Row, bottom to top | Contents |
|---|---|
| vss rail | 1.35 um Metal1 on the bottom side of the substrate ring |
| row A | track and hold clock devices, T H H T T H H T, dummies at both ends |
| channel K | kp and kn clock tracks, the swallow and modulus gate tracks |
| row B | l1's swallow pair (P N N P), or l3's and l4's modulus switches (pass, force, pass) |
| channel G | the gate tracks of the data and hold pairs |
| row C | data pair P N N P and hold pair P N N P, dummies at both ends and between the pairs |
| channel D | the latch's two output tracks |
| loads | the two rppd loads side by side over the pairs |
| vdd rail | 1.4 um Metal1 |

The two 14 um cap_cmim sit side by side at the left. Their top plates (TopMetal1) are the ckp and ckn inputs and their bottom plates drop to kp and kn. The 60 um bias resistors are folded into two 30 um segments each under the capacitors, and the ib diode (two 2 um fingers) sits between them and l1. A psd ring with Metal1 ties the substrate to vss around the whole cell. Ports are labelled on metal in the top cell: ckp and ckn on TopMetal1, vdd and vss on their rails, ib, outp, outn, modout, modin and p on their Metal3 tracks.

Horizontal wires are Metal3 and the jumps between rows are Metal4. Each device's diffusion stubs are the generator's own Metal2, so every source and drain joins its track by one via. The return from l4 to the swallow pair in l1 crosses three latches, so it runs in Metal5 over the loads, where it couples least.

## Matching

Each device is split into single-finger devices of equal width, and each pair is interdigitated P N N P, common-centroid about its own middle. The data and hold pairs share one row with a dummy at each end and one between them, and the four clock devices of a latch sit T H H T T H H T with a dummy at each end. Every dummy has its gate, source and drain on vss, so it adds no junction capacitance to a tail node. The two loads of a latch sit side by side at the same height over the pairs. The complements of each differential wire run a track apart, not side by side. An earlier version ran kp beside kn, and l4p beside l4n over 55 um, and put 15 to 17 fF between each pair of complements.

## Extraction

Magic extracts the flattened layout with capacitance only (`parasitics = "c"` in signoff/div23_cml.toml) and netgen matches it with the schematic. The kit's DRC deck finds no error and LVS matches 47 devices and 10 ports (`signoff run signoff/div23_cml.toml --only drc,lvs`, layout of this commit). The area is 2,103.6 um² (93.6 x 22.8 um).

Extraction adds 291 fF of wiring in all. The schematic carried 2 fF a node as estimated wire loads, which the drawn cell no longer has. The latch outputs get 15 to 28 fF each:

| Net | Wiring, fF | Largest parts, fF |
|---|---|---|
| l1p | 21.8 | wl1 5.0, vss 4.1, sl1 3.7, outp 3.5 |
| l1n | 17.3 | outp 3.5, outn 3.5, hl1 2.8, wl1 2.6 |
| outp | 21.5 | l1n 3.5, l1p 3.5, vss 2.9, hl2 2.9 |
| outn | 18.0 | vss 3.8, l1n 3.5, hl2 2.4, sl2 2.4 |
| modout | 19.4 | gl3 4.3, vss 3.2, sl3 3.1, l3n 2.4 |
| l3n | 15.7 | modout 2.4, vss 2.4, hl3 1.9, l4p 1.8 |
| l4p | 27.9 | l4n 4.8, vss 4.5, gl4 3.6, sl4 3.1 |
| l4n | 19.8 | l4p 4.8, vss 4.6, kn 2.4, hl4 2.1 |
| kp | 26.5 | vss 9.4, kn 3.4, modinb 3.0, pb 2.8 |
| kn | 32.9 | vss 8.1, kp 3.4, modinb 3.2, pb 3.2 |

Most of each output's wiring is the coupling between a device's drain stub and the neighbouring source stubs on the tail nodes, and the length of the tracks across a 11.55 um latch and to the next latch. This is about ten times the schematic's estimate, and the cell as sized for the estimate does not divide on it.

## Schematic against extracted

fmax from benches/cml.py (divide by 2 and by 3 from 5.0 GHz up, source at the oscillator's smallest swing), design runs of `signoff sim signoff/div23_cml.toml cml --corner CORNER` on the cell of c4647e8 (the CI run on a7f36b0 gave the same extracted figures). The schematic column comes from `--schematic` runs on the same cells before the bench gained its two spare output periods:

| Figure | Corner | Schematic, no wire loads | Extracted |
|---|---|---|---|
| cml.fmax_ghz | typ | 9.0 or more | 5.6 |
| cml.fmax_ghz | slow | 7.4 | 0 (divide by 3 fails at 5.0 GHz) |
| cml.fmax_ghz | fast | 9.0 or more | 6.1 |

On the extracted cell l4 hardly toggles (0.14 to 0.18 V a side), so the swallow never acts. signoff/boltmodepll.toml therefore still simulates the schematic of div23_cml, and the loop's rows stand on it. doc/failures.md records the sizings tried on the drawn wiring.

## Layout fault

tests/faults/layout_swapped_clock.patch takes l2's track and hold clock devices from the wrong clock tracks, a slip in one line of the script. signoff/div23_cml.toml plants it, rebuilds the layout with `make layout` and expects LVS to fail.
