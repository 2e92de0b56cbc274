# Divider chain

## Structure

The multi-modulus divider is a chain of four 2/3 cells with N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 31). Cell 0 (div23_cml) runs at the oscillator rate from vco_buf's CML outputs, cml2cmos turns its inverted output into a rail clock, and three div23_tspc cells follow. The last cell's modin is tied high. spice/mmd.spice wires the chain.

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

div23_cml has four CML latches with rppd loads and no tail devices. The clock comes in through two 0.3 pF cap_cmim and is biased through 30 kΩ rppd from the diode that takes ib_cml (4 µm, 25 µA/µm). Each latch's track and hold clock devices are copies of that diode with their sources on vss, so they set the latch current and switch it. This frees the cell from vco_buf's output common mode (about 0.71 V at the slow corner, which starved the tail mirrors of the earlier cell) and gives the stacked swallow pair in l1 one more level of headroom.

| Latch | Clock devices | Data and hold pairs | Loads | Current (slow / typ / fast) |
|---|---|---|---|---|
| l1, l2 (prescaler loop) | 9 µm | 5 µm | 0.5 × 1.6 µm rppd, about 0.9 kΩ | 0.45 mA each at typ |
| l3, l4 (end of cycle) | 6 µm | 3.3 µm | 0.5 × 2.6 µm rppd, about 1.4 kΩ | 0.3 mA each at typ |
| whole cell | | | | 1.53 / 1.81 / 1.97 mA |

The swallow is a 4 µm differential pair on l4 between l1's track clock device and its data pair. modin and p are rail-level and act through a pair of switches under the l3 and l4 data pairs: with the bit high, a 4 µm pass device in triode feeds the data pair; with it low, a 2 µm device takes the whole track current and forces the latch. modout is l3's positive output, at CML level and unused in the chain. The outputs swing about 0.4 V a side (0.72 to 1.13 V at the slow corner, 0.70 to 1.21 V at typ).

cml2cmos is an NMOS pair (4 µm) with a PMOS mirror load (6 µm) and two inverters (4/2 µm, then 8/4 µm into the first TSPC cell's clock). The tail is a 3 µm device gated by en, so the current follows the corner: 0.55 mA at slow, 0.8 mA at typ, 1.1 mA at fast. When en is low, a small PMOS pulls the amplifier node high so that no inverter idles at mid-rail. The mirror width sets the duty cycle at the slow corner: 8 µm stretched the high phase of the divide-by-3 output to 2.7 of 3 input cycles, 4 µm lost the divide-by-2 output, and 6 µm gives 2.2 of 3 and 0.6 of 2.

div23_tspc has two rising-edge TSPC flops (Yuan-Svensson form) and a static swallow gate, 25 MOS in all. The out flop samples nand(out, sb) with sb = nand(modout, p). modout changes just after a rising edge, so sb has the whole cycle to reach the out flop; the earlier cell took sb from a falling-edge flop and left it half a cycle, which was too short at 3.3 GHz. The modout flop samples modin and not out. Its first stage is a clocked inverter of out, and modin gates the precharged second stage in series with that inverter's output. modin rises only after this cell's out (the next cell's clock) has risen and the inverter output has fallen, so the evaluation never sees a false high; modin falls one next-cell delay after the edge that samples it, which is the hold margin. As before, out rises at the edge where modout rises, each modout is one clock wide, and the last cell's modin is tied high.

| div23_tspc stage | Devices | Widths (all 0.13 µm long) |
|---|---|---|
| out flop, first stage | nand(out, sb), clocked pull-up | PMOS 2 µm, NMOS 1 µm |
| out flop, second and third stage | precharge, evaluate stack, C2MOS output | 1 µm, 1.5 µm, 3 µm / 2 µm |
| swallow gate | nand(modout, p) | 1 µm |
| modout flop, first stage | clocked inverter of out | 1.5 µm / 0.8 µm |
| modout flop, second stage | precharge, evaluate stack of modin, inverter output and ck | 1 µm, 2 µm |
| modout flop, third stage | C2MOS output | 1.5 µm / 1 µm |

The cell presents about 12 µm of gate to its clock. div2_tspc is one TSPC flop with its output fed back.

| Cell | MOS | Notes |
|---|---|---|
| div23_cml | 35 | plus 2 cap_cmim and 6 rppd; 1.8 mA at typical |
| cml2cmos | 10 | 4 µm pair, 0.8 mA tail at typical |
| div23_tspc | 25 | 0.8 to 3 µm, one schematic for all three cells |
| mmd total | 120 | with 25 per div23_tspc |
| div2_tspc | 9 | |

## Results

The bench benches/divider.py drives a 6.6 GHz sine (0.9 V common mode, 0.35 V amplitude a side) through 50 Ω into vco_buf, takes the CML current from the bias block, sets the p bits and en through sg13g2_inv_1 cells, and counts the input cycles between fb rising edges for N = 16, 29, 30 and 31 after two start-up periods. A coarse supply-ramp run settles the bias and vco_buf (its inputs at the sine's 0.9 V mean) first. Their node voltages, the CML cell's clock bias nodes at ib_cml's voltage and the TSPC clocks at 0 V go into the counting runs as .ic without uic, which holds them for the operating point only: with .nodeset alone the operating point failed at the slow corner for N = 29, with the old CML cell as well. clkout and div2_tspc load the chain when the netlist holds them; otherwise estimated capacitances stand in and the bench says so.

With the 25-MOS div23_tspc, the inverted clk1 and the netlists as they stand, the bench's script was run with each corner's header from a private folder rather than through signoff sim:

| Modulus | Counted at typ, 6.6 GHz | Counted at fast, 6.6 GHz |
|---|---|---|
| 16 | 16 16 16 16 16 | 16 16 16 16 16 |
| 29 | 29 29 29 29 29 29 | 29 29 29 29 29 29 |
| 30 | 30 30 30 30 30 30 | 30 30 30 30 30 30 |
| 31 | 31 31 31 31 31 31 | 31 31 31 31 31 31 |

count_error = 0 at typ (4 min 24 s of CPU) and at fast (4 min 41 s). At the slow corner the same script counted N = 16 as 3 13 8 5 11 16 16 and N = 29 as 32 34 30 34 34, then failed on N = 30 because the clock ran out before the last divided edge, so the slow corner has no count_error yet. With the earlier 35-MOS cell, N = 30 and 31 counted 28 and 29 at typ because its swallow flop left sb half a cycle.

Runs of three div23_tspc cells alone show the first cell's limit. The clock comes from a 50 Ω pulse source with 50 ps edges through sg13g2_inv_1 and sg13g2_inv_4; the first cell's modout drives an inverter the size of the CML cell's modin input, and the second cell's modout drives a div2_tspc and 3 fF as fb does. N = 8 + p1 + 2 p2 + 4 p3 is counted from the second cell's modout over five or six periods: N = 8 divides the first cell by 2 only, N = 9 adds one divide by 3 a period.

| Corner | First-cell clock | N = 8 | N = 9 |
|---|---|---|---|
| typ | 3.3, 3.6, 4.2 GHz | right | right |
| fast | 3.6, 4.5, 5.0 GHz | right | right |
| slow | 2.8, 3.0 GHz | right | right |
| slow | 3.3 GHz | 8 10 8 2 8 8 | 10 10 9 10 |

Higher clocks were not tried at typ and fast. At the slow corner and 3.3 GHz the precharged nodes reach only about 0.9 V and out swings 0.1 to 1.1 V, so modout falls late and the first cell sometimes swallows twice.

clk1 is taken from the inverted CML output (out0n on the converter's positive input). With out0p, the first TSPC cell's modout (1.7 input cycles wide) overlapped the one l3 track phase that could capture it for only about 40 ps: modout of cell 0 peaked at 0.99 V instead of 1.2 V, l4 never switched, and at typ N = 29 and 31 counted 28 and 30 (count_error = 1, signoff sim, bench divider, run before the change). Inverting clk1 moves the pulse by one input cycle relative to cell 0's state, so that a whole track phase falls inside it.

Runs of the bench's decks from a scratch folder, with the inverted clk1 and the netlists of the cells as they stand (the typ signoff run was made before the change):

| Corner, input | N = 16 | N = 29 | N = 30 | N = 31 |
|---|---|---|---|---|
| typ, 6.6 GHz | 16 16 16 16 16 | 29 29 29 29 29 29 | 30 30 30 30 30 30 | 31 31 31 31 31 31 |
| fast, 7.2 GHz | 16 16 16 16 16 | 29 29 29 29 29 29 | 30 30 30 30 30 30 | 31 31 31 31 31 31 |

At the slow corner, before the clk1 change:

| Modulus | Counted at slow, 6.6 GHz |
|---|---|
| 16 | 16 16 16 16 16 |
| 29 | 24 24 24 24 24 24 24 |
| 30 | 24 24 24 24 24 24 24 |
| 31 | 24 24 24 24 24 24 24 24 |

count_error = 7 at the slow corner (signoff sim, bench divider, 7 min 6 s of CPU). A rerun of N = 29 with more probes showed the CML cell dividing by 2 throughout and clk1 a clean 3.3 GHz rail clock, while the first TSPC cell's modout (modin of the CML cell) never rose above 0.02 V; so the CML cell never swallowed. The count 24 = 16 + 8 means that only the last cell, whose modin is tied high, swallowed; the second TSPC cell did not either, which is left to the TSPC redesign.

Runs of div23_cml with cml2cmos and one div23_tspc cell as load, clocked through vco_buf from a 0.9 V ± 0.35 V sine through 50 Ω, with p and modin from sg13g2_inv_1 cells and ideal 100 µA into each ib. A modulus counts as working when every CML output period and every converter output period over the last 32 input cycles is within 0.25 cycles of 2 or 3. These runs drive the converter from outp; in the chain it takes outn, so its high and low phases trade places.

| Corner | Input | Divide by 2 | Divide by 3 | clk1 high time, cycles (/2, /3) |
|---|---|---|---|---|
| slow | 6.5, 6.6 GHz | yes | yes | 0.6, 2.2 |
| slow | 6.8 GHz | yes | yes | 0.4, 2.2 |
| slow | 7.0 GHz | CML yes, converter no | yes | none, 2.3 |
| slow | 7.5 GHz | CML yes, converter no | no | |
| typ | 6.9, 8.0 GHz | yes | yes | 0.9, 2.0 to 2.1 |
| typ | 9.0 GHz | yes | yes | 0.6, 2.2 |
| fast | 7.2, 8.5, 9.5 GHz | yes | yes | 0.9 to 1.0, 2.0 to 2.1 |

The highest working input is therefore 6.8 GHz at the slow corner, set by cml2cmos (the CML cell alone divides by 2 at 7.5 GHz and by 3 at 7.0 GHz), and at least 9.0 GHz at typ and 9.5 GHz at fast. The slow-corner margin over the 6.5 GHz target is about 5%.

## Open

- div23_tspc at the slow corner: the first cell works to 3.0 GHz, short of the 3.3 GHz the bench needs at 6.6 GHz input (3.25 GHz in the plan), and the bench fails there.
- Signoff runs of the divider bench with the inverted clk1: count_error at typ and count_error_7g2 at fast. Cell 0 samples mod1 with a margin of well under one input cycle, since the pulse is only 1.7 cycles wide; a modout pulse of two full cycles from the first TSPC cell would widen it.
- div23_cml draws 1.81 mA at typ, not the 1.5 mA budget. Its current comes from the clock devices and grows with the clock swing and the corner (1.53 mA at slow); 0.82 times the clock widths gave 1.55 mA at typ but only 1.29 mA at slow, where divide-by-3 then failed at 6.6 GHz.
- cml2cmos sets the slow-corner limit (6.8 GHz input) and distorts the duty cycle there; its tail current is not from the bias block and spans 0.55 to 1.1 mA over the corners.
