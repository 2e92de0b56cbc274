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

div23_cml has four CML latches with rppd loads, fed by a mirror of ib_cml. The prescaler loop (l1, l2) carries 0.6 mA a latch with 850 Ω loads, and the end-of-cycle latches (l3, l4) 0.3 mA with 1.67 kΩ loads, 1.8 mA in all. The swallow is a differential pair on l4 stacked between the track clock device and l1's input pair; the modin and p gates are rail-level, so they force their latch through a device twice the track width. modout is l3's positive output, at CML level and unused in the chain.

cml2cmos is an NMOS pair with a PMOS mirror load and two inverters. en switches its tail and pulls the amplifier node high when low, so no current flows.

div23_tspc uses three edge-triggered TSPC flops (Yuan-Svensson form) with the cell logic in each first stage: out is sampled on the clock's rising edge from nand(out, sb), modout on the rising edge from modin and not out, and sb on the falling edge from nand(modout, p). out is the complement of the latch model's output, so each cell clocks the next on the right edge. div2_tspc is one TSPC flop with its output fed back.

| Cell | MOS | Notes |
|---|---|---|
| div23_cml | 37 | 6 µm pairs, 14 µm clock devices in l1 and l2 |
| cml2cmos | 10 | 3 µm pair, 0.4 mA tail at typical |
| div23_tspc | 35 | 1 to 3 µm, one schematic for all three cells |
| mmd total | 152 | |
| div2_tspc | 9 | |

## Results

The bench benches/divider.py drives a 6.6 GHz sine through 50 Ω into vco_buf, takes the CML current from the bias block, sets the p bits and en through sg13g2_inv_1 cells, and counts the input cycles between fb rising edges for N = 16, 29, 30 and 31, after two start-up periods.

| Run | Corner | Result |
|---|---|---|
| divider bench, 6.6 GHz | typ | see the table below |
| div23_cml alone, sine clock, p = 0 and 1 | typ | divides by 2 and 3 up to 8 GHz; 9 GHz by 2 only |
| div23_cml alone | slow | divides by 2 and 3 at 6.5 and 7.0 GHz |
| div23_cml alone | fast | divides by 2 and 3 at 7.2 and 8.5 GHz |
| cml2cmos after div23_cml | typ | follows up to 4 GHz (8 GHz input), not at 4.5 GHz |
| cml2cmos after div23_cml | slow | misses edges at 3.25 GHz |
