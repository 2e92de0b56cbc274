# Divider chain

## Structure

The multi-modulus divider is a chain of four 2/3 cells with N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 31). Cell 0 (div23_cml) runs at the oscillator rate from vco_buf's CML outputs, cml2cmos turns its output into a rail clock, and three div23_tspc cells follow. The last cell's modin is tied high. spice/mmd.spice wires the chain.

| Port | Direction | Meaning |
|---|---|---|
| ckp, ckn | in | CML clock from vco_buf |
| p0 to p3 | in | modulus bits, CMOS, p0 drives the CML cell |
| fb | out | one rising edge per N input cycles, rail level |
| ib | in | ib_cml, 100 µA sourced into the CML cell's mirror diode |
| en | in | enables cml2cmos |
| vdd, vss | supply | |

fb is the modout of the second TSPC cell. Every modout rises once per division period, but the first TSPC cell's modout is the one most exposed to a glitch when its latches are slow (a latch-level model with delays showed it first), while the second cell's stays clean and gives a pulse about four input cycles wide, long enough for the detector and the feedback halver.

## Cells

div23_cml has four CML latches with rppd loads, fed by a mirror of ib_cml. The prescaler loop (l1, l2) carries 0.6 mA per latch with 850 Ω loads, and the end-of-cycle latches (l3, l4) 0.3 mA with 1.67 kΩ loads, 1.8 mA in all. The swallow is a differential pair on l4 stacked between the track clock device and l1's input pair; the modin and p gates are rail-level, so they force their latch through a device twice the track width. modout is l3's positive output, at CML level and unused in the chain.

cml2cmos is an NMOS pair with a PMOS mirror load and two inverters. en switches its tail and, when low, pulls the amplifier node high so that no current flows.

div23_tspc uses three edge-triggered TSPC flops (Yuan-Svensson form) with the cell logic in each first stage: out is sampled on the clock's rising edge from nand(out, sb), modout on the rising edge from modin and not out, and sb on the falling edge from nand(modout, p). out is the complement of the latch model's output, so each cell clocks the next on the right edge. div2_tspc is one TSPC flop with its output fed back.

| Cell | MOS | Notes |
|---|---|---|
| div23_cml | 37 | 6 µm pairs, 14 µm clock devices in l1 and l2 |
| cml2cmos | 10 | 3 µm pair, 0.4 mA tail at typical |
| div23_tspc | 35 | 1 to 3 µm, one schematic for all three cells |
| mmd total | 152 | |
| div2_tspc | 9 | |

## Results

The bench benches/divider.py drives a 6.6 GHz sine (0.9 V common mode, 0.35 V amplitude a side) through 50 Ω into vco_buf, takes the CML current from the bias block, sets the p bits and en through sg13g2_inv_1 cells, and counts the input cycles between fb rising edges for N = 16, 29, 30 and 31 after two start-up periods. A coarse supply-ramp run settles the bias first, and its node voltages go into the counting runs as .nodeset. clkout and div2_tspc load the chain when the netlist holds them; otherwise estimated capacitances stand in and the bench says so.

| Modulus | Counted at typ, 6.6 GHz |
|---|---|
| 16 | 16 16 16 16 16 |
| 29 | 29 29 29 29 29 29 |
| 30 | 28 28 28 28 28 28 |
| 31 | 29 29 29 29 29 29 |

count_error = 2 at the typical corner (signoff sim, bench divider, 8 min 45 s of CPU). The slow and fast corners were not run with these sizes.

The missing two cycles are the first TSPC cell's swallow (p1). Its swallow flop samples modout on the falling clock edge and its output sb must reach the out flop before the next rising edge, half a cycle later. At 3.3 GHz sb falls about 50 ps too late, so the cell never divides by 3; the later cells, at lower rates, swallow correctly. Wider devices in the swallow flop did not close the gap in a short run.

Runs of div23_cml alone (sine clock, ideal 100 µA into ib, cml2cmos as load), with the sizes above:

| Corner | Input | Divide by 2 | Divide by 3 |
|---|---|---|---|
| typ | 6.6 GHz | yes | yes |
| typ | 8.0 GHz | yes | yes |
| slow | 6.5 and 7.0 GHz | yes | no, the output swing is about 0.25 V |

cml2cmos follows the CML cell at typ up to 4 GHz (8 GHz input) and not at 4.5 GHz. At slow it misses edges at 3.25 GHz.

## Open

- The first TSPC cell's swallow path at 3.3 GHz and above (count_error = 2 at typ).
- div23_cml divide-by-3 at the slow corner, and the 7.2 GHz fast-corner run for count_error_7g2.
- cml2cmos at the slow corner.
- The cell draws 1.8 mA, not the 1.5 mA budget, because the full-rate latches need 0.6 mA to settle.
