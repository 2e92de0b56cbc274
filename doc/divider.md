# Divider chain

## Structure

The multi-modulus divider is a chain of four 2/3 cells with N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 31). Cell 0 (div23_cml) runs at the oscillator rate from div_buf, a CML buffer on vco_buf's outputs, cml2cmos turns its inverted output into a rail clock (clk1), and three TSPC cells follow. The first of them (div23_tspc_first) runs at half the input rate and drives the CML cell's modin, so it has its own schematic. The other two are div23_tspc. The last cell's modin is tied high. spice/mmd.spice wires the chain.

| Port | Direction | Meaning |
|---|---|---|
| ckp, ckn | in | CML clock from vco_buf |
| p0 to p3 | in | modulus bits, CMOS, p0 drives the CML cell |
| fb | out | one rising edge per N input cycles, rail level |
| ib | in | ib_cml, 100 µA sourced into the CML cell's clock bias diode |
| en | in | enables cml2cmos |
| vdd, vss | supply | |

fb is the modout of the second TSPC cell. Every modout rises once per division period, but the first TSPC cell's modout is the one most exposed to a glitch when its latches are slow (a latch-level model with delays showed it first), while the second cell's stays clean and gives a pulse about four input cycles wide, long enough for the detector and the feedback halver.

## Cells

div_buf is a copy of vco_buf's output stage. Its 150 fF cap_cmim couple vco_buf's outputs onto a 20 µm NMOS pair whose gates sit at 0.77 vdd on an rppd divider, and the pair switches 2 mA into 500 Ω rppd loads. The tail mirrors a 4/0.5 µm diode fed from vdd through a 6.2 kΩ rppd, so the buffer needs no bias line of its own. Its purpose is isolation. When div23_cml hung directly on vco_buf, the swallow's kick on its clock input reached clkout, which shares vco_buf's outputs (doc/clkout.md, Divider load on vco_buf). Behind div_buf the kick has to cross the buffer pair's gate-drain capacitance. vco_buf now drives 28 fF a side into div_buf instead of the 58 fF of the drawn div23_cml, and div23_cml is driven by a stage equal to the one that drove it before. signoff/div23_cml.toml still drives the cell from vco_buf in its own bench, because the two stages are the same.

div23_cml has four CML latches with rppd loads and no tail devices. The clock comes in through two 0.3 pF cap_cmim and is biased through 30 kΩ rppd from the diode that takes ib_cml (3.4 µm in two fingers, 29 µA/µm). Every device is drawn in fingers (four in the clock devices, two in the others), and the schematic carries the same finger counts, because narrow fingers carry less current than their share of a single wide finger (doc/layout.md). Each latch's track and hold clock devices are copies of that diode with their sources on vss, so they set the latch current and switch it. This frees the cell from vco_buf's output common mode (about 0.71 V at the slow corner, which starved the tail mirrors of the earlier cell) and gives the stacked swallow pair in l1 one more level of headroom.

| Latch | Clock devices | Data and hold pairs | Loads | Current (slow / typ / fast) |
|---|---|---|---|---|
| l1, l2 (prescaler loop) | 9 µm | 5 µm | 0.5 × 2.0 µm rppd, about 1.1 kΩ | 0.45 mA each at typ |
| l3, l4 (end of cycle) | 6 µm | 3.3 µm | 0.5 × 2.6 µm rppd, about 1.4 kΩ | 0.3 mA each at typ |
| whole cell | | | | 1.53 / 1.81 / 1.97 mA |

The swallow is a 4 µm differential pair on l4 between l1's track clock device and its data pair. modin and p are rail-level and act through a pair of switches under the l3 and l4 data pairs: with the bit high, a 4 µm pass device in triode feeds the data pair; with it low, a 2 µm device takes the whole track current and forces the latch. The force device of l3 is driven by a 3 µm / 1 µm inverter of modin inside the cell. It must follow modin within a fraction of an input cycle both ways: late on the rising edge, it holds modout low through l3's capture phase, and late on the falling edge, it leaves l3 without current at its reset, so l3 keeps its state and l1 swallows twice. Its threshold, 0.60 V at slow (DC sweep with the slow models), stays above the 0.50 to 0.56 V at which modin floats after div23_tspc_first's slow fall. In the drawing the static pb track runs between the modin and modinb tracks, which leaves 1.8 fF between them, against 3.8 fF when they ran side by side. modout is l3's positive output, at CML level and unused in the chain. l3 and l4 swing about 0.4 V a side (0.72 to 1.13 V at the slow corner, 0.70 to 1.21 V at typ), and l1 and l2 about 0.5 V. The l1 and l2 loads set the gain of their hold pairs, which must exceed one at the bias point with no clock, so that the balanced state of the prescaler loop is unstable. With 1.6 µm loads the schematic sat balanced at 5.0 GHz and 0.15 V a side at slow and also with the source off. With 2.0 µm loads and the source off it free-runs at slow, its outputs at about 4.5 GHz (9 GHz input equivalent), and the clock still pulls it in at the low point.

cml2cmos is an NMOS pair (4 µm) with a PMOS mirror load (6 µm) and two inverters (4/4 µm, then 8/4 µm into clk1). The tail is a 3 µm device gated by en, so the current follows the corner: 0.55 mA at slow, 0.8 mA at typ, 1.1 mA at fast. When en is low, a small PMOS pulls the amplifier node high so that no inverter idles at mid-rail. The amplifier node rises slowly through the mirror and falls fast, so it spends more than half of each cycle low. The first inverter's 4 µm NMOS puts its threshold low on that waveform. clk1 is then high for 57% of each divide-by-2 period at the slow corner (55% at typ and fast), where the earlier 2 µm NMOS gave 39%. The TSPC cells evaluate while their clock is high, and 39% left the first one too little time.

div23_tspc has two rising-edge TSPC flops (Yuan-Svensson form) and a static swallow gate, 25 MOS in all. The out flop samples nand(out, sb) with sb = nand(modout, p). modout changes just after a rising edge, so sb has the whole cycle to reach the out flop; the earlier cell took sb from a falling-edge flop and left it half a cycle, which was too short at 3.3 GHz. The modout flop samples modin and not out. Its first stage is a clocked inverter of out, and modin gates the precharged second stage in series with that inverter's output. modin rises only after this cell's out (the next cell's clock) has risen and the inverter output has fallen, so the evaluation never sees a false high; modin falls one next-cell delay after the edge that samples it, which is the hold margin. As before, out rises at the edge where modout rises, each modout is one clock wide, and the last cell's modin is tied high.

| div23_tspc stage | Devices | Widths (all 0.13 µm long) |
|---|---|---|
| out flop, first stage | nand(out, sb), clocked pull-up | PMOS 2 µm, NMOS 1 µm |
| out flop, second and third stage | precharge, evaluate stack, C2MOS output | 2 µm, 1.5 µm, 3 µm / 2 µm |
| swallow gate | nand(modout, p) | 1 µm |
| modout flop, first stage | clocked inverter of out | 1.5 µm / 0.8 µm |
| modout flop, second stage | precharge, evaluate stack of modin, inverter output and ck | 2 µm, 2 µm |
| modout flop, third stage | C2MOS output | 3 µm / 2 µm |

The cell presents about 14 µm of gate to its clock.

Both precharge devices (yO and yM) are 2 µm and the modout output stage is 3 µm / 2 µm. With 1 µm precharge devices the precharged nodes reached only about 0.8 V within a short clock-low phase at the slow corner, the first cell's modout fell late, sb came back high only 52 ps before the next clock edge, and the cell swallowed twice.

div23_tspc_first is div23_tspc with two changes, 28 MOS in all. The swallow gate takes its own copy of modout (ms) from a small C2MOS stage, so sb returns high early in the next clock period whatever loads modout. The modout output stage keeps the 3 µm pull-up but has a deliberately weak pull-down (two 0.6 µm devices). modout then rises within one input cycle into the CML cell's modin and falls late, so the modin pulse lasts a little over two input cycles at every corner. The CML cell samples modin in one particular track phase, and the loop from its output through cml2cmos and this cell back to its modin takes 1.0 input cycle at the fast corner and 5.0 GHz but 2.4 cycles at the slow corner and 6.9 GHz. Only a pulse that long covers that phase over the whole range. Note that modout is a dynamic node while the clock is low. After its slow fall it floats between 0.3 and 0.45 V at the slow corner until the next clock-high phase pulls it to 0 V, which is about 0.1 V below the threshold of the CML cell's modin inverter.

| div23_tspc_first stage | Widths (all 0.13 µm long) | Change from div23_tspc |
|---|---|---|
| swallow copy (ms) | 1.5 µm / 1 µm, 1 µm | new stage, drives the swallow gate |
| modout output | 3 µm / 0.6 µm, 0.6 µm | pull-down 2 µm, 2 µm |

div2_tspc is one TSPC flop with its output fed back.

| Cell | MOS | Notes |
|---|---|---|
| div_buf | 4 | 20 µm pair, tail of 20 diode units (m = 20), plus 2 cap_cmim and 7 rppd; about 2 mA |
| div23_cml | 35 | plus 2 cap_cmim and 6 rppd; 1.8 mA at typical |
| cml2cmos | 10 | 4 µm pair, 0.8 mA tail at typical |
| div23_tspc | 25 | 0.8 to 3 µm, cells 2 and 3 |
| div23_tspc_first | 28 | cell 1 |
| mmd total | 127 | |
| div2_tspc | 9 | |

## Results

The bench benches/divider.py drives a sine through 50 Ω into vco_buf, takes the CML current from the bias block, sets the p bits and en through sg13g2_inv_1 cells, and counts the input cycles between fb rising edges for N = 16, 29, 30 and 31 after two start-up periods. It counts at three inputs, 6.6 GHz at 0.20 V amplitude a side, 6.2 GHz at 0.15 V a side, and the corner's lowest oscillator frequency less 3% at 0.15 V a side (5.116, 5.215 and 5.319 GHz at slow, typ and fast, from the bottom of mode 0 in the vco bench on the schematics of c4647e8), and count_error is the largest miscount over all three. The low point is there because the CML cell's self-oscillation and the tank's small swing set the lowest input the chain divides. The amplitude follows the smallest primary swing in the block fits of the model bench at each corner. That swing is 0.15 V a side at the bottom of mode 2 at the slow corner, and above 6.2 GHz it stays more than 0.15 V plus 0.125 V/GHz in every mode and corner (see Input swing). The source's 0.9 V mean differs from the tank's (vdd), which does not matter because vco_buf's coupling capacitors remove it. A coarse supply-ramp run settles the bias and vco_buf (its inputs at the sine's 0.9 V mean) first. Their node voltages, except ib_cml, and the TSPC clocks at 0 V go into the counting runs as .ic without uic, which holds them for the operating point only: with .nodeset alone the operating point failed at the slow corner for N = 29, with the old CML cell as well. ib_cml and the CML cell's clock bias (kp, kn) are left to the operating point, because the stand-in diode of the settle run sits 15 mV off the drawn cell's and a pinned clock bias relaxes through 31 kΩ and 0.3 pF over about 10 ns. clkout and div2_tspc load the chain when the netlist holds them; otherwise estimated capacitances stand in and the bench says so. Each count is the number of input cycles between fb rising edges, taken on the clock's rising or falling crossings, whichever lies farther from every fb edge. A fb edge that sits on a crossing would otherwise count N + 1 and N − 1 in turn on a divider that divides right (N = 16 at the slow corner and 6.8 GHz counted 17 with fb periods of 16.00 ± 0.02 cycles). Only fb edges with a clock crossing after them are counted, because the record can stop just after an fb edge (at typ, 6.6 GHz and 0.20 V a side, N = 31 put its ninth edge 24 ps after the last rising crossing, and leaving out the record's last input period was not enough for N = 29 in the CI run on 6b11e0a). With that rule the bench gives count_error = 0 at slow, typ and fast (`signoff sim signoff/boltmodepll.toml divider --corner C`, runs at 00:05 on the circuits of 6b11e0a).

You run it with `signoff sim signoff/boltmodepll.toml divider --corner slow`. With `--at fin_mhz=6900` it counts at that input alone, with the amplitude from the same rule, and `--at swing_mv=350` sets a fixed amplitude. `--at n=29` counts that modulus alone. The figure's name then carries the setting (count_error_6900mhz, count_error_6900mhz_350mv).

The present bench on the schematics, estimated wire loads:

| Corner | vco_buf | 6.6 GHz, 0.20 V a side | 6.2 GHz, 0.15 V a side | Figure |
|---|---|---|---|---|
| slow | as drawn | N = 16 gives no fb edge | not reached | bench fails |
| typ | as drawn | every modulus right | N = 16 gives no fb edge | bench fails |
| fast | as drawn | every modulus right | N = 16 gives no fb edge | bench fails |
| slow | coupling capacitors 7.2 × 7.2 µm | every modulus right | every modulus right | count_error = 0 |
| typ | coupling capacitors 7.2 × 7.2 µm | every modulus right | every modulus right | count_error = 0 |
| fast | coupling capacitors 7.2 × 7.2 µm | every modulus right | every modulus right | count_error = 0 |

The rows as drawn come from `signoff sim ... divider` at that corner. The rows with the larger coupling capacitors ran benches/divider.py with each corner's models on a copy of the leaf netlists that differs from build/netlist in vco_buf's two cap_cmim alone, because vco_buf's schematic belongs to the oscillator work (see Input swing).

The earlier bench drove every input at 0.35 V a side. Its counts, schematic, estimated wire loads:

| Corner, input | N = 16 | N = 29 | N = 30 | N = 31 | Figure |
|---|---|---|---|---|---|
| slow, 6.6 GHz | 16 16 16 16 16 16 | 29 29 29 29 29 | 30 30 30 30 30 | 31 31 31 31 31 | count_error = 0 |
| typ, 6.6 GHz | 16 16 16 16 16 | 29 29 29 29 29 29 | 30 30 30 30 30 30 | 31 31 31 31 31 31 | count_error = 0 |
| fast, 6.6 GHz | 16 16 16 16 16 | 29 29 29 29 29 29 | 30 30 30 30 30 30 | 31 31 31 31 31 31 | count_error = 0 |
| fast, 7.2 GHz | 16 16 16 16 16 | 29 29 29 29 29 29 | 30 30 30 30 30 30 | 31 31 31 31 31 31 | count_error_7g2 = 0 |
| slow, 6.9 GHz | 16 16 16 16 16 16 | 29 29 29 29 29 | 30 30 30 30 30 | 31 31 31 31 31 | count_error_6900mhz = 0 |
| fast, 5.5 GHz | 16 16 16 16 16 | 29 29 29 29 29 29 | 30 30 30 30 30 30 | 31 31 31 31 31 31 | count_error_5500mhz = 0 |

At 0.35 V a side, every modulus divided right from the lowest to 5% above the highest frequency that any mode reaches at slow (5.29 to 6.39 GHz), typ (5.40 to 6.63 GHz) and fast (5.51 to 6.87 GHz). The same deck with the cells as built, run with each corner's models from a scratch folder, also counted right at 5.2 GHz at slow (N = 29, 31), 5.3 GHz at typ (N = 29, 31) and 5.0 GHz at fast (N = 16, 29). The highest input was not searched above 6.9 GHz at slow, and at typ every modulus also counted right at 6.96 GHz (same deck, cells as built).

### slow_cold and fast_hot

At the two crossings that the locked limits add, the low point is 5.101 GHz at slow_cold and 5.340 GHz at fast_hot, 3% under the bottom of mode 0 in the vco bench there (5.2588 and 5.5055 GHz, design runs on 6587a1b). Design runs of `signoff sim signoff/boltmodepll.toml divider --corner C` on commit 5a8c7a9 (schematic with the extracted div23_cml) give:

| Corner | 6.6 GHz, 0.20 V a side | 6.2 GHz, 0.15 V a side | low point, 0.15 V a side | count_error | CPU |
|---|---|---|---|---|---|
| slow_cold | N = 29 counts 31 to 35, N = 31 counts 35 once; 16 and 30 right | N = 29 counts 33 and 29 in turn; 16, 30 and 31 right | every modulus right at 5.10 GHz | **6**, missed | 635 s |
| fast_hot | every modulus right | every modulus right | every modulus right at 5.34 GHz | 0, met | 601 s |

At slow_cold the chain now gives a feedback edge at every input (before div_buf it gave none at 6.2 and 6.6 GHz, doc/crossings.md), but the moduli that swallow on the first cell's divide-by-3 miscount above 6 GHz, where div23_cml alone divides up to 6.1 GHz (cml design run at slow_cold on d2695c2, doc/cml.md). The tank gives less than the bench's source there: 0.157 V a side at 5.8 GHz in mode 1 and 0.056 V at 6.0 GHz in mode 2 (doc/vco.md).

### On the drawn div23_cml

signoff/boltmodepll.toml carries div23_cml's layout key, so the bench runs the chain with the extracted cell and the other cells as schematics. Design runs of `signoff sim signoff/boltmodepll.toml divider --corner C` on the cell of d796fb3 (every modulus counted in every period):

| Corner | 6.6 GHz, 0.20 V a side | 6.2 GHz, 0.15 V a side | Low point, 0.15 V a side | 5% above the highest mode | Figure | CPU |
|---|---|---|---|---|---|---|
| slow | every modulus right | every modulus right | 5.116 GHz, every modulus right | 6.69 GHz, every modulus right | count_error = 0 | 559 s |
| typ | every modulus right | every modulus right | 5.215 GHz, every modulus right | 6.93 GHz, every modulus right | count_error = 0 | 563 s |
| fast | every modulus right | every modulus right | 5.319 GHz, every modulus right | 7.18 GHz, every modulus right | count_error = 0 | 553 s |

With div_buf between vco_buf and div23_cml, the same bench counted every modulus right at 6.6 GHz (0.20 V a side), 6.2 GHz and the low point (0.15 V a side) at every corner, count_error = 0 (design runs on 1f76f9a at slow, 542 s of CPU, and on dfb85c0, whose circuits are the same, at typ and fast, 528 and 546 s). The inputs 5% above the highest mode were not run with div_buf. The model bench at slow with div_buf fits div_fmax at 6.681 GHz and gives div_margin_pct 5.0 over the 6.363 GHz top of mode 2, bandwidth 2.613 MHz, peaking 1.311 dB and cold_start 4.575 µs (design run of `signoff sim signoff/boltmodepll.toml model --corner slow` on 0fb3b9c, whose circuits are those of 1f76f9a, 745 s of CPU).

The inputs 5% above each corner's highest mode are `--at fin_mhz=6690`, `6930` and `7180` runs of the same bench on the same cell, each giving count_error_6690mhz (and so on) = 0.

On the cell of 47eabf8 the same bench counted N = 29 and 31 wrong at slow and typ (count_error 8 at slow, 2 at typ, 0 at fast). The schematic of that cell also failed at slow, where fb never toggled at the low point. Two changes mended them, both in doc/failures.md under Drawn div23_cml with the trials that did not:

| Change | Cause | Extracted, before | Extracted, after |
|---|---|---|---|
| l1 and l2 loads 2.0 µm instead of 1.6 µm (4218c8e) | hold-pair gain below one without the clock, the latches sat balanced at 5.12 GHz at slow (schematic) | count_error 8 / 2 / 0 at slow / typ / fast | 3 / 2 / 0 (N = 29 and 31 at 6.6 GHz and N = 29 at 5.116 GHz miss at slow) |
| modin inverter 3 µm / 1 µm with pb between the modin and modinb tracks (d796fb3) | modinb lagged modin by 0.3 to 0.8 input cycles at slow, so l3 lost its current at the reset after a capture (double swallow) and its capture phase at slow | 3 / 2 / 0 | 0 / 0 / 0 |

With the 4218c8e loads alone the bench on the schematic (no layout key) counted every modulus right at every input at slow, typ and fast (count_error = 0, design runs on 4218c8e, 433 to 455 s of CPU each), which the CI run on 8c07137 failed at slow.

Two hazards remain at slow, where the chain is closest to its limits. modin from div23_tspc_first floats at 0.50 to 0.56 V for about three cycles after its slow fall, about 0.05 to 0.1 V under the 0.60 V threshold of the cell's modin inverter (a 2 µm / 1.5 µm inverter with a 0.56 V threshold swallowed twice at slow). And at 6.2 to 6.6 GHz modin reaches the cell about 1.6 input cycles after outp falls, while l3's track phase starts about 2.25 cycles after it, so a further half cycle of delay in cml2cmos or div23_tspc_first would lose the swallow.

## Input swing

In the whole PLL at the slow corner, mode 2, the chain gave no feedback edge while the bench at 0.35 V a side counted right. A 25 ns hold run of spice/pll.spice (lock_tr's deck, every block as transistors, N = 30, vctrl 0.424 V, schematics) with the divider's nodes saved shows why. Its last 10 ns are compared here with the second half of the bench's deck at 5.988 GHz, N = 30, slow:

| Node | Whole PLL, slow, mode 2 | Bench deck, 0.35 V a side | Bench deck, 0.165 V a side |
|---|---|---|---|
| tank or source, one side | 0.97 to 1.30 V | 0.55 to 1.25 V | 0.97 to 1.30 V |
| vco_buf input gates | 0.815 to 0.937 V | not saved | not saved |
| ckp | 0.60 to 0.76 V | 0.50 to 0.84 V | 0.60 to 0.76 V |
| div23_cml clock bias (kp) | 0.565 to 0.695 V | 0.486 to 0.765 V | 0.565 to 0.695 V |
| div23_cml out0p | 0.870 to 0.894 V | 0.633 to 1.032 V | 0.870 to 0.894 V |
| clk1, fb | 0 V | full swing | 0 V |
| ib_cml | 0.631 V | 0.631 V | 0.631 V |

ib_cml, the supply, en and the p bits are the same in both decks, and the TSPC cells are never clocked. The tank's swing is the difference. vco_buf couples the tank through 19 fF of cap_cmim (3.6 × 3.6 µm) onto its 20 µm input gates, so its gates see 37% of the tank's swing and its outputs carry 0.16 V peak to peak a side. The CML cell's latches then stay in their balanced state. At 5.988 GHz and the slow corner the bench's deck gave no fb edge at 0.165 and 0.20 V a side and counted 30 in every period at 0.25 V.

Mode 2 has the smallest swing because both rings are shorted. The model bench's fits give, as amplitude a side of the primary, 0.15 to 0.27 V at slow, 0.17 to 0.27 V at typ and 0.20 to 0.30 V at fast in mode 2, and 0.25 V or more in modes 0 and 1.

The proposed fix is in vco_buf: coupling capacitors of 7.2 × 7.2 µm (78 fF), four times the area, so the gates see 70% of the tank's swing and ckp carries 0.29 V peak to peak. The same 25 ns run with that change divides by 30 (five fb edges, 29.99 to 30.01 input cycles apart). The added load lowers the tank from 5.988 to 5.966 GHz and its swing from 0.165 to 0.156 V a side, so the oscillator's curves and the block fits must be measured again. With the change the chain at slow also counted N = 30 right at 5.988 GHz and 0.15 V a side, and miscounted at 6.6 GHz and 0.15 V (N = 29 gave 31 35 31 33) and at 0.12 V, where the tank never runs.

## Swallow timing at the slow corner

The first cut miscounted every modulus at the slow corner and 6.6 GHz (N = 16 counted 3 13 8 5 11 16 16). The bench's deck was run with probes on clk1, the first TSPC cell's internal nodes (xo, yO, sb, xm, yM), its modout (mod1) and the CML cell's latches, with each corner's models, at the stated input and modulus.

- clk1 was high for 119 ps of each 303 ps divide-by-2 period (39%). The converter's amplifier node rises slowly through the PMOS mirror and falls fast, and the first inverter's threshold sat high on that waveform. The TSPC cell evaluates while its clock is high, so its out (clk2) swung only 0.1 to 0.85 V and the cell lost edges even at N = 16.
- With clk1 at 57% (attempt 1), the first cell's swallow failed next. Its 1 µm precharge devices left yO and yM near 0.8 V after a 130 ps clock-low phase, so modout fell late, sb came back high only 52 ps before the next clk1 edge, xo was still partly high at that edge, and out stalled at 0.5 V. The cell then swallowed twice (N = 30 counted 30 30 31 32 32 at 6.8 GHz). With 2 µm precharge devices sb is back 165 to 171 ps before the edge.
- The remaining limit is the CML cell's capture of mod1. The loop from the CML output through cml2cmos (145 ps at slow), the first TSPC cell's modout (150 ps) and the CML cell's modin inverter (69 ps) is 2.5 input cycles at 6.8 GHz. The modin pulse must cover the CML cell's l3 track phase about 2.5 to 2.95 cycles after the CML output edge. At slow and high input the pulse starts too late, and at fast and low input (the same loop is 1.0 to 1.2 cycles) it ends too early unless it is longer than two input cycles. This is why div23_tspc_first's modout falls late.

## Attempts

Highest input at which every modulus counted right at the slow corner, and the other corners' figures, from the bench's deck at the stated inputs. Attempts 2 to 5 each add to the one before, and every cell not named is as in the first cut:

| Attempt | Change | Slow | typ and fast | Outcome |
|---|---|---|---|---|
| 1 | cml2cmos first inverter NMOS 2 → 4 µm | 6.75 GHz; N = 29 fails at 6.8 (CML cell misses mod1) | N = 31 right at 6.96 (typ) and 7.2 GHz (fast) | kept |
| 2 | plus div23_tspc modout output 3 µm / 2 µm | N = 29 right at 6.8, N = 30 and 31 not (first cell swallows twice) | N = 29 and 31 right at 7.2 (fast), 29 and 30 at 6.96 (typ) | kept |
| 3 | plus 2 µm precharge devices in div23_tspc | 6.8 GHz; N = 16 and 30 right at 6.9, N = 29 and 31 not | every modulus right at 6.96 (typ) and 7.2 (fast), but N = 29 counted 28 at fast from 5.4 to 6.0 GHz (mod1 1.72 cycles wide) | kept for cells 2 and 3 |
| 4 | plus 3 µm modout evaluate stack | N = 29 counted 33 at 6.9 (cell 2 misclocked) | not run | dropped |
| 5 | plus a swallow copy and a 0.6 µm modout pull-down in every TSPC cell | 6.9 GHz for N = 29, 30 and 31 | every modulus right at 6.96 (typ), 7.2 and 5.0 to 6.0 GHz (fast) | dropped: fb floats near 0.58 V after its slow fall, and N = 16 at slow, 6.6 GHz counted 16 5 1 10 |
| 6 | as 5, but the pull-down strong and gated by ck and by ck through two inverters | N = 16 fails at 6.6 (cell 2's yM no longer discharges) | right at fast 5.0 and 5.5 GHz | dropped |
| 7 | attempt 5's modout stage in div23_tspc_first only, cells 2 and 3 as first cut | N = 30 fails at 6.75 | right at fast 5.0 and 5.5 GHz | dropped |
| 8 | attempt 5's modout stage in div23_tspc_first, cells 2 and 3 as attempt 3 | 6.9 GHz for every modulus | every modulus right at 6.6 and 7.2 GHz (fast), 6.6 GHz (typ) and 5.5 GHz (fast) | built |

A 6 µm / 4 µm first inverter in cml2cmos gave clk1 44% and N = 29 failed at 7.0 GHz; 4 µm / 3 µm with attempt 3 failed N = 30 and 31 at 6.8 GHz, so the evaluate phase wants clk1 high for more than half the period.

clk1 is taken from the inverted CML output (out0n on the converter's positive input). With out0p, the first TSPC cell's modout overlapped the one l3 track phase that could capture it for only about 40 ps, and at typ N = 29 and 31 counted 28 and 30. Inverting clk1 moves the pulse by one input cycle relative to cell 0's state.

The CML cell alone divides by 2 at 7.5 GHz and by 3 at 7.0 GHz at the slow corner (first-cut cell runs with ideal 100 µA bias), so it is not the limit.

## Current

Average supply current of the mmd alone (its own supply in the bench's deck, N = 30, 6.0 GHz input, over the last two thirds of a three-period run):

| Corner | First cut | As built |
|---|---|---|
| typ | 2.83 mA | 2.88 mA |
| fast | 3.18 mA | 3.24 mA |

The CML cell takes most of it. The 4 µm NMOS in cml2cmos, the larger TSPC devices and the swallow copy add about 0.05 mA.

## Open

- div23_cml is drawn (doc/layout.md) and the divider rows of signoff/boltmodepll.toml run on its extracted cell. The figures above the section On the drawn div23_cml come from the schematics with estimated wire loads (2 fF a node, 4 fF on kp and kn) and from earlier cells.

- vco_buf's coupling capacitors are now 7.2 × 7.2 µm. The bench figures above at 0.15 V a side were taken with that change on a copy of the netlist (design runs); the fits' divider search still drives 0.35 V a side, so div_fmax is overstated.
- The model bench's divider search and delay run still drive the deck at 0.35 V a side.

- The first TSPC cell's modout is dynamic while clk1 is low and, after its deliberately slow fall, floats at 0.3 to 0.45 V at the slow corner until the next clk1-high phase. That is about 0.1 V below the CML cell's modin inverter threshold. A static stretch of the pulse would remove it, but two added gate delays push the pulse start past the slow corner's limit.
- The highest input was not searched above 6.9 GHz at slow, nor above 7.2 GHz at fast.
- div23_cml draws 1.81 mA at typ, not the 1.5 mA budget. Its current comes from the clock devices and grows with the clock swing and the corner (1.53 mA at slow); 0.82 times the clock widths gave 1.55 mA at typ but only 1.29 mA at slow, where divide-by-3 then failed at 6.6 GHz.
- cml2cmos's tail current is not from the bias block and spans 0.55 to 1.1 mA over the corners.
- div23_tspc's sheet is still the first cut's grid with resized devices; div23_tspc_first is placed by signal flow.
