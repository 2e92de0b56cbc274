# div23_cml layout

div23_cml, the first 2/3 divider cell, is the one block of the IP that is drawn. layout/div23_cml.tcl draws it in Magic with the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim) and places and wires every shape by explicit coordinates. `make layout` runs the script in an empty build/layout/, adds the EXTBlock layer that Magic leaves out of rppd (layout/extblock.py), and writes build/layout/div23_cml.gds and a picture, build/layout/div23_cml.png, 1000 pixels wide (layout/snapshot.py). Nothing it writes is committed. doc/div23_cml_layout.png is a copy of that picture.

![div23_cml layout](div23_cml_layout.png)

## Floorplan

The latch ring is folded about the middle of the cell. l1 and l2 sit side by side above the middle, l4 under l1 and l3 under l2, so each latch output reaches the next latch in its own half or straight across the middle (l1 to l2 and l3 to l4 sideways, l2 down to l3, l4 up to l1's swallow pair). kp and kn run along the middle, and every latch has its clock devices next to them. Each latch is one column of 6.2 µm, and each half is built outward from the middle:

| Row, from the middle outward | Contents |
|---|---|
| clock channel | kp and kn, shared by both halves |
| clock row | track and hold clock devices, four fingers each, with the vss track over them |
| steering channel | gate tracks of the steering devices: l4p and l4n above, p, pb, modin and modinb below |
| steering row | force device under the latch's left hold device, pass device under its right one (l2 has none) |
| gate channel | the four gate tracks of the data and hold pairs |
| data row | data pair and hold pair, two fingers each, in the order data, hold, hold, data |
| loads | the two rppd loads, each straight over a hold device's drain |
| vdd rail | 1.2 µm Metal1 at the edge of each half |

The two 14 µm cap_cmim are stacked at the left, ckp's above the middle and ckn's below it. Their top plates (TopMetal1) are the inputs, and each bottom plate drops onto its clock track from its edge next to the middle. The two 60 µm bias resistors lie under the capacitors as five 12 µm segments each, folded at alternate ends. Their clock ends sit at the capacitors' right edge, so kp and kn start there, and their far ends join ib, which runs to the bias diode at the left end of the upper clock row, where it sees the same surroundings as the clock devices it mirrors. The two modulus inverters sit at the lower right next to the lower vdd rail, with their PMOS in one n-well. A psd ring with Metal1 ties the substrate to vss around the whole cell, and the vss tracks over both clock rows reach it at both ends. A Metal4 strap at the right joins the two vdd rails. Ports are labelled on metal in the top cell: ckp and ckn on TopMetal1, vdd and vss on a rail and on the ring, ib, outp, outn, modout, modin and p on their Metal3 tracks.

Horizontal wires are Metal3 and vertical ones Metal4. Every source and drain strip of a device carries the generator's Metal2 and joins a Metal3 track that runs over the device by one via. Gates join their tracks by short Metal2 jogs. Inside a latch column seven Metal4 lines stand at fixed offsets: the two outputs, the data pair's tail, the tails of the two clock devices, and two lines that cross the middle (l4p and l4n up to l1, outp and outn down to l3). Each gate track ends at the last gate or line it joins, and no output track runs beside its complement.

## Devices and matching

Every device is one generator call with its fingers side by side on shared diffusion, so the fingers of a device form one island with its drains between fingers (two-finger devices have one drain strip between two source strips). Each device is symmetric about its own centre. In each latch the data pair and the hold pair sit data, hold, hold, data, so each pair is symmetric about the latch's centre, and the two loads stand at the same height over the two hold devices. The clock devices have four fingers, the latch devices two, and the modulus inverters one.

| Device | Schematic | Drawn |
|---|---|---|
| l1, l2 clock devices | 9 µm, ng=4 | 4 × 2.25 µm |
| l3, l4 clock devices | 6 µm, ng=4 | 4 × 1.5 µm |
| l1, l2 data and hold pairs | 5 µm, ng=2 | 2 × 2.5 µm |
| l3, l4 data and hold pairs | 3.3 µm, ng=2 | 2 × 1.65 µm |
| swallow pair, pass devices | 4 µm, ng=2 | 2 × 2 µm |
| force devices | 2 µm, ng=2 | 2 × 1 µm |
| bias diode | 3.4 µm, ng=2 | 2 × 1.7 µm |
| modin inverter | 3 µm / 1 µm | one finger each |
| l1, l2 loads | rppd 0.5 × 2.0 µm | as drawn |
| l3, l4 loads | rppd 0.5 × 2.6 µm | as drawn |

The schematic carries the same finger counts (ng), because a narrow finger carries less current than its share of a wide one. With the first sizes (a 4 µm diode, one finger each in the schematic) the drawn 9 µm clock device in 2.25 µm fingers took 194 µA at the slow corner where the schematic's single finger took 231 µA. The 3.4 µm diode restores about 235 µA, the current the cell was designed for. More current than that did not help. It makes divide by 3 start cleanly at 6.2 GHz, but the weak clock then steers less of each clock device's current, and divide by 2 at 5.0 GHz stays in its balanced state. doc/failures.md lists the trials.

## Wiring the latches can afford

Before the redraw the schematic was run at slow with the kit's cap_cpara added on each of the eight latch outputs (l1p, l1n, outp, outn, modout, l3n, l4p, l4n), through the cml bench's `wire_ff` parameter, which copies the cell's subcircuit into the deck with the wire loads added and leaves the product sheet as it is. These were design runs of `signoff sim signoff/div23_cml.toml cml --corner slow --schematic --at wire_ff=N` on the schematic of e1c8bd0 (single fingers, 4 µm diode, 6 µm clock devices in l3 and l4):

| Wiring added on each latch output | fmax at slow, schematic |
|---|---|
| 0 fF | 7.4 GHz (earlier bench, doc/cml.md) |
| 4 fF | 7.1 GHz |
| 6 fF | 7.0 GHz |
| 8 fF | 6.8 GHz |

The period grows about 1.5 ps per fF at slow in these 0.1 GHz steps, so the schematic affords up to about 8 fF on each output with 0.2 GHz to spare. That sweep loads the outputs alone. The drawn cell also carries 5 to 10 fF on each tail and 16 fF on each clock input, which the sweep leaves out. The loads were not lowered for speed, because a lower load resistance raises the cell's self-oscillation and with it the lowest input it divides.

## Extraction

Magic extracts the flattened layout with capacitance only (`parasitics = "c"`) and netgen matches it with the schematic. The kit's DRC deck finds no error and LVS matches every device and port (`signoff run signoff/div23_cml.toml --only drc,lvs,pex` on d796fb3). The area is 1,526.6 µm² (41.5 × 36.8 µm), against 2,103.6 µm² for the first drawing, and extraction adds 179 fF of wiring in all, against 291 fF. The cell of 47eabf8 was 1,510.0 µm². The upper half has since grown by 0.4 µm for the 2.0 µm loads of l1 and l2, and the modin inverter sits 1.6 µm further from the lower rail for its wider devices. The steering gate tracks under l3 and l4 run p, modin, pb, modinb from the middle outward, so that a static track lies between modin and modinb.

Wiring per net, the sum of its capacitance to ground and to every other net, from the same extraction (the latch and clock nets are as on 47eabf8 within 0.1 fF):

| Net | Wiring, fF | First drawing, fF | Largest parts, fF |
|---|---|---|---|
| l1p | 10.3 | 21.8 | hl1 2.0, outn 1.9, wl1 1.6, sl1 1.3 |
| l1n | 6.6 | 17.3 | wl1 1.8, hl1 1.7, outn 1.1, vss 0.8 |
| outp | 9.6 | 21.5 | sl2 2.0, vss 1.9, hl2 1.7, l1p 1.3 |
| outn | 10.7 | 18.0 | vss 2.0, hl2 2.0, l1p 1.9, sl2 1.8 |
| modout | 6.6 | 19.4 | hl3 1.5, gl3 1.4, vss 0.9, l3n 0.8 |
| l3n | 6.1 | 15.7 | gl3 1.6, hl3 1.2, vss 1.0, modout 0.8 |
| l4p | 7.7 | 27.9 | vss 1.7, hl4 1.5, gl4 1.5, sl4 1.0 |
| l4n | 6.9 | 19.8 | gl4 1.7, vss 1.2, hl4 1.2, l4p 0.7 |
| kp | 16.1 | 26.5 | vss 7.6, kn 3.8, ib 1.7, ckp 1.0 |
| kn | 15.9 | 32.9 | vss 7.8, kp 3.8, ib 1.4, ckn 1.0 |
| modin | 6.6 | | modinb 1.8, p 1.7, pb 1.6, vss 0.9 |
| modinb | 6.9 | | vss 2.2, modin 1.8, pb 1.6, vdd 0.8 |

The latch outputs carry 6.1 to 10.7 fF, and at most 1.3 fF of it lies between complements. l1p carries the force device's drain and l2's outputs the longest lines, the gate tracks across both columns and the lines down to l3. The tails (sl, hl, wl and gl nets) carry 5.4 to 10.0 fF each, mostly to vss and to their own latch's outputs. Much of what is left on each output sits inside the devices, between a drain strip and the source strips beside it.

## Schematic against extracted

fmax from benches/cml.py (divide by 2 and by 3 from 5.0 GHz up, source at the oscillator's smallest swing). The extracted figures are design runs of `signoff sim signoff/div23_cml.toml cml --corner CORNER`, the schematic figures `--schematic` runs of the same bench on the same sheet.

| Corner | Schematic, no wire loads | Extracted | Extracted, 47eabf8 | First drawing, extracted |
|---|---|---|---|---|
| slow | divides at 5.0 GHz (d796fb3; 0 on 47eabf8, divide by 2 stayed balanced) | 7.1 GHz (d796fb3, 578 s of CPU) | 7.2 GHz | 0 (divide by 3 failed at 5.0 GHz) |
| typ | 9.0 GHz on 47eabf8 (top of the sweep) | 8.8 GHz (d796fb3, 951 s of CPU) | 8.8 GHz | 5.6 GHz |
| fast | 9.0 GHz on 47eabf8 (top of the sweep) | 9.0 GHz (d796fb3, top of the sweep, 1008 s of CPU) | 9.0 GHz (top of the sweep) | 6.1 GHz |

The extracted cell meets the row's 6.6 GHz at every corner, 0.4 GHz above the 6.69 GHz that the highest mode plus 5% reaches at slow. The slow schematic run is a single point (`--at fin_mhz=5000`): divide by 2 leaves its balanced state within 2.5 input cycles, as the extracted cell does, where the schematic of 47eabf8 stayed within ±0.06 V for the whole run. The first drawing's column is from design runs on c4647e8.

signoff/boltmodepll.toml gives div23_cml its layout (`layout = "build/layout/div23_cml.gds"`, `parasitics = "c"`), so vco, divider, model, loop and lock_tr simulate the extracted cell, and every make target of those benches builds the layout first. The oscillator bench with the extracted cell on vco_buf gives the schematic's tuning range within 1 MHz (design runs of `signoff sim signoff/boltmodepll.toml vco --corner C`, at slow on d796fb3, at typ and fast on 47eabf8; the CI run on 8c07137 gave 6.366 GHz and 102.7 MHz at slow on the schematic):

| Figure | slow | typ | fast |
|---|---|---|---|
| tuning_low, extracted div23_cml | 5.2746 GHz | 5.3765 GHz | 5.4838 GHz |
| tuning_high, extracted div23_cml | 6.3672 GHz | 6.6023 GHz | 6.8387 GHz |
| mode_overlap, extracted div23_cml | 102.4 MHz | 181.5 MHz | 234.3 MHz |

With the cell of d796fb3 the divider chain counts every modulus right at every corner, from the low point to 5% above the highest mode (doc/divider.md). On the cell of 47eabf8 it swallowed two or more cycles in an output period at slow and typ, so N = 29 and 31 miscounted there.

The loop bench at slow, ten transistor cycles at N = 30 (code 7), with the extracted cell against its schematic. Extracted: design run of `signoff sim signoff/boltmodepll.toml loop --corner slow` on d796fb3 (1540 s of CPU). Schematic: `--schematic` design run of the same bench on the same commit (1281 s of CPU).

| Row | Schematic | Extracted |
|---|---|---|
| lock_count | 0 (30 in every cycle) | 0 (30 in every cycle) |
| lock_correction (feedback 20 ps behind) | 0.918 mV toward a faster oscillator | 0.924 mV toward a faster oscillator |
| duty_cycle (45 to 55%) | 54.0% | 56.4% (missed) |
| dj_pp (stretch, 2 ps) | 9.30 ps | 14.97 ps |
| output_swing (stretch, 90%) | 15.4% | 12.3% |
| model_agreement (20%) | 82.8% | 83.8% |
| lock_settle | 495 ns | 495 ns |
| div_fmax_ghz of the fit (0.35 V a side) | 7.002 GHz, 10.0% above it | 6.686 GHz, 5.0% above the 6.367 GHz highest mode |

With the extracted cell the duty of clk_out at slow moves from 54.0% to 56.4% and leaves the row's 45 to 55%, and dj_pp and output_swing move the wrong way too. clkout takes the same vco_buf outputs as div23_cml, so the drawn cell's load on them (its clock tracks carry 16 fF each behind the 0.3 pF coupling capacitors, where the schematic carries none) reaches clk_out. The clkout bench at slow shows the same move (design runs of `signoff sim signoff/boltmodepll.toml clkout --corner slow` on d796fb3, with and without `--schematic`): at 6.0 GHz the duty is 53.4% extracted against 52.0% schematic and dj_pp 5.04 against 3.19 ps, at 5.8 GHz 52.2% against 51.0% and 2.61 against 1.27 ps. The fit's divider search, which still drives 0.35 V a side, finds 6.686 GHz on the extracted cell against 7.002 GHz on the schematic, so divider_margin falls from 10.0% to 5.0% at slow. The loop bench was not run at typ and fast with the extracted cell in these design runs, nor the model bench or lock_tr at any corner, and model_agreement in the table above still comes from the lone-pulse pump model. The fresh-clone CI run on 2b0e404, which adds the charge-table pump model, the narrower dump switches and the lower trim target, runs every one of them on the extracted cell: duty_cycle 51.0, 56.4 and 50.9%, model_agreement 2.56, 7.41 and 0.24%, lock_count 0, divider_margin at least 10.0, 5.0 and at least 10.0% at typ, slow and fast, and lock_typ 210 ns (README).

## Layout fault

tests/faults/layout_swapped_clock.patch joins l2's track clock device to kp and its hold clock device to kn, the tracks of l1's own clock devices, a slip in one line of the script. signoff/div23_cml.toml plants it, rebuilds the layout with `make layout` and expects LVS to fail.
