# Output buffer

`clkout` turns the buffered oscillator (`vco_buf` outp, outn) into a CMOS clock on the 200 fF clk_out spine and holds its duty cycle with a slow loop.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | from `vco_buf` outp, outn |
| clk_out | out | clock into 200 fF of spine |
| vdd, vss | supply | |

## Design

Two CML stages raise the buffered oscillator to about 0.55 V on one output (qp). A taper of seven inverters, each AC-coupled and held at its own trip point by an rppd from its output to its input, carries it to the spine. A duty loop compares the mean of clk_out with vdd/2 and moves the driver's bias point until the two agree, so the crossings of vdd/2 stay near 50% whatever the swing.

The CML stages are those of the first cut. The inputs are AC-coupled through 150 fF onto the first NMOS pair, whose gates sit at 0.9 vdd on an rppd divider with 20.8 kΩ feeds, because the `vco_buf` output common mode (0.64 V at slow) leaves no room for a tail under a DC-coupled pair. The first stage drives the second directly. Both tails mirror one 1 µm diode fed by a 5.2 kΩ rppd from vdd.

The taper is sized from the inverter bound below. Every stage has a fanout of 1.3 to 1.4 (2.5, 3.5, 5, 7, 9, 12 and 16 units of 4/0.13 µm PMOS and 2/0.13 µm NMOS), and the 16-unit driver sees the 200 fF spine at about fanout 1.3. At the slow corner such a stage passes its swing at a gain near 1 and grows a large one, where a fanout-2 stage loses a fifth of it. Each coupling capacitor is 10 to 14 times the gate it drives (290 fF to 2.2 pF, 5000 µm² in all), so it passes more than 0.9 of the swing. No stage is DC-coupled to the next. A DC-coupled stage multiplies the offset between the previous output's mean and its own trip point by its DC gain of about 8 while passing the 6 GHz swing at a gain near 1, and at slow such a taper lost the clock (see doc/failures.md). The self-bias resistors are 10.4 kΩ on the three small stages, whose gates would otherwise be loaded at 6 GHz, 5.2 kΩ on the fourth and 2.6 kΩ on the three large ones, so every coupling node settles in 1 to 3 ns.

The duty loop has four parts:

| Part | Devices | Size | Reason |
|---|---|---|---|
| averager | RA, CA | 20 kΩ, 54 fF | mean of clk_out with a 1.1 ns time constant, 20 mV of 6 GHz ripple |
| reference | RH1, RH2, CH | 2 × 40 kΩ, 54 fF | vdd/2 from equal rppd legs, so it tracks vdd and the resistor corner cancels |
| error amplifier | MA1, MA2, MLA, MLB, MTA | NMOS pair 4/0.5 µm, PMOS mirror 2/0.5 µm, tail 0.3/0.13 µm from the tail mirror | 20 µA five-transistor amplifier, output vt |
| integrator | CI, RZ | 490 fF, 5 kΩ | integrates the error; RZ puts a zero near the driver's self-bias pole so the loop is not underdamped |
| trim | MTP, MTN | 2/1 µm, 1/1 µm | weak inverter from vt onto the driver's gate node g7 |

The trim inverter turns vt into a current of a few µA at g7. With no DC path through the driver's gate, that current flows through the driver's 2.6 kΩ self-bias resistor RF7, so it sets the difference between the means of clk_out and g7 and thereby moves the driver's crossing. A rising vt pulls g7 down and raises the mean of clk_out, and the amplifier lowers vt when the average is above vdd/2. The trim is a current source of high output resistance because an rppd from the amplifier's output to g7, tried first, loaded the amplifier down to a DC gain of about 1.5 and left the mean of clk_out 78 mV below vdd/2 at slow.

At the operating point there is no clock, and the loop puts clk_out itself at vdd/2, with every inverter at its trip point. That is also where the mean of a symmetric clock lies, so the loop starts near its final state, and the ten transistor cycles of the loop bench need no .ic for the cell. When the oscillator starts, the growing swing shifts the mean of every stage's output, and the coupling capacitors hand these shifts down the taper. The loop and the taper settle together within about 30 ns at slow for a tank swing that grows over 5 ns, and within 5 ns at typ and fast.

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
