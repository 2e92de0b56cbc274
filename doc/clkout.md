# Output buffer

`clkout` turns the buffered oscillator (`vco_buf` outp, outn) into a CMOS clock on the 200 fF clk_out spine.

## Inverter bound at 6 GHz

The swing that a chain of inverters can deliver at 6 GHz is set by the gain of one stage at that frequency, so it was measured before the chain was sized. The unit is an sg13_lv inverter of 4/0.13 µm PMOS (2 fingers) and 2/0.13 µm NMOS, the 2:1 ratio of the chain. Fanout 1 loads its output with one copy of the unit, and fanout 2 with two, each of them loaded by one more copy. The delay is the mean of the rise and fall delays at vdd/2 from an input shaped by one unit inverter (50 ps source edges through 50 Ω). The small-signal gain is |vout/vin| of an AC run at 6 GHz with the input at the trip point. The large-signal gain is the fundamental of the output over that of a 6 GHz sine around the trip point, over 4 periods after 20.

Run with `signoff sim signoff/boltmodepll.toml inverter --corner <corner>` (schematic level, kit devices only).

| Corner | Trip point | Delay FO1 | Delay FO2 | Small-signal gain FO1 / FO2 | Gain FO1 at 50 / 150 / 300 / 450 mV peak | Gain FO2 at 50 / 150 / 300 / 450 mV peak |
|---|---|---|---|---|---|---|
| slow | 0.577 V | 29.8 ps | 33.7 ps | 1.17 / 0.70 | 1.25 / 1.30 / 1.31 / 1.23 | 0.76 / 0.79 / 0.81 / 0.84 |
| typ | 0.611 V | 22.4 ps | 27.2 ps | 1.61 / 0.95 | 1.70 / 1.68 / 1.64 / 1.41 | 1.02 / 0.98 / 1.03 / 1.02 |
| fast | 0.648 V | 16.5 ps | 21.5 ps | 2.32 / 1.36 | 2.34 / 2.21 / 2.02 / 1.58 | 1.36 / 1.30 / 1.29 / 1.24 |

At the slow corner a stage is a near-linear amplifier at 6 GHz whose gain is about 1.25 divided by its fanout, and it compresses only above about 0.4 V peak at its input. At fanout 1 and 450 mV peak in, the output swings 1.02 V peak-to-peak (89% of vdd), at fanout 2 only 0.74 V (65%). A taper of fanout F per stage therefore keeps the swing it is given only for F up to about 1.25 at slow, and every AC coupling multiplies the swing by its divider ratio on top. The swing at clk_out at slow is bounded by the swing at the taper's first gate times the product of 1.25/F over the stages and of the coupling ratios. At typ the same stage holds its swing up to fanout 2, and at fast up to about 2.5, so the chain reaches the rails there.

At the same time the DC gain of each stage stays near 8 at every corner. A DC-coupled chain thus multiplies the offset between one stage's output mean and the next stage's trip point by about 8 a stage while passing the 6 GHz signal at a gain near 1, and at slow the clock is lost in a few stages.
