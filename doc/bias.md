# Bias, VCO buffer and output buffer

This note covers three leaf cells: `bias`, which supplies every analog block, `vco_buf`, which isolates the tank from the divider and the output, and `clkout`, which turns the buffered oscillator into a rail clock on the spine. All figures are from schematic simulation with estimated wire loads.

## bias

| Port | Dir | Meaning |
|---|---|---|
| en | in | enable, active high; low turns every current off |
| ib_xc | out | 100 µA sourced into the oscillator tail diode (mirrored ×30) |
| ib_gm | out | 25 µA sourced into the gm-pair diode |
| ib_buf | out | 100 µA sourced into the `vco_buf` tail diode |
| ib_cml | out | 100 µA sourced into the CML divider tail diode |
| iref | out | vmid / R_ref, 20 µA, sourced into the pump's diode |
| vmid | out | 6/13 of vdd (0.46 vdd), drives MOS gates only |
| vdd, vss | supply | |

### Design

A beta multiplier (MN1, MN2 with K = 4, Rs = rppd 1 µm × 20.5 µm) sets 25 µA per PMOS unit (10 µm / 1 µm). The outputs are whole units of the same PMOS: four for each 100 µA output and one for `ib_gm`. A weak inverter senses the NMOS gate and, while it is low and en is high, pulls the PMOS gate down to start the loop. With en low, clamps hold the PMOS gates at vdd and the NMOS gate at ground, and the divider switch opens.

vmid comes from a string of 13 equal units of 1 µm × 20 µm, 6 of them below vmid, drawn as three rppd: 140 µm above vmid, and 60 µm from vmid to the 3/13 tap and from the tap to ground. The tap is half of vmid, since its two segments are equal. The string has one contact pair a segment instead of one a unit, which puts vmid 0.13 to 0.15% high over the resistor corners (35 Ω a contact against 260 Ω/sq). The pump reference forces that tap across five segments of the filter resistor's unit (1 µm × 10.4 µm, 2.76 kΩ each), so iref = (vmid/2)/(R_ref/2) with R_ref = 10 segments = 27.6 kΩ. Icp·R then moves only with vdd, as fault R9 of the "Design review of the boltmodepll plan" requires. The half-scale version keeps 0.3 V across the NMOS follower at the slow corner, which the full-scale version did not. A PMOS-input amplifier drives the follower, and its NMOS loads (2 µm / 2 µm) put the diode side near the output voltage, which removes the systematic offset. A 0.5 pF capacitor on the follower gate compensates the loop. A PMOS mirror of 40 µm / 2 µm copies the follower current to `iref`.

Every rppd has its body on vss. The bias has 27 MOS devices, 9 rppd and one cap_cmim; the string was 13 rppd before. At typ it draws 458 µA from vdd, of which 345 µA is the sourced output current.

### Results

Run with `signoff sim signoff/boltmodepll.toml bias --corner <corner>`. The bench ramps the supply from 0 to vdd in 100 ns through 0.5 Ω and raises en from a kit inverter at 150 ns. Each output feeds a diode-connected kit NMOS with the gate area it mirrors into, and vmid drives one gate. start_ns is measured from the later of supply at 95% and en at vdd/2 until every output current stays within 5% of its final value. iref_replica_ratio uses a replica of R_ref simulated at the same corner, and iref_ratio uses its typical value.

| Corner | start_ns | ib_xc µA | ib_gm µA | ib_buf µA | ib_cml µA | iref µA | vmid V | iref_ratio | iref_replica_ratio |
|---|---|---|---|---|---|---|---|---|---|
| typ | 63.2 | 100.2 | 25.0 | 100.2 | 100.2 | 20.09 | 0.5528 | 1.002 | 0.996 |
| slow | 54.5 | 118.4 | 29.5 | 118.4 | 118.4 | 17.29 | 0.5247 | 0.909 | 1.010 |
| fast | 60.6 | 95.1 | 23.8 | 95.1 | 95.1 | 23.54 | 0.5810 | 1.117 | 0.995 |

The ib_* currents move from ×0.95 to ×1.18 over the corners. iref follows vmid / R_ref to within 1% at every corner, and its spread against the typical R_ref (0.91 to 1.12) is the resistor corner that the filter resistor shares.

## vco_buf

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | oscillator primary (p1p, p1n) |
| outp, outn | out | to the `div23_cml` clock input and `clkout` |
| ib | in | 100 µA from `ib_buf` |
| vdd, vss | supply | |

The tank swings about 0.7 V per side around vdd, so a DC-coupled pair would have its tail node near 0.7 V and could not swing its outputs below that. The inputs are therefore AC-coupled through 80 fF cap_cmim (7.2 × 7.2 µm) onto an NMOS pair (20 µm / 0.13 µm) whose gates are biased at 0.77 vdd by an rppd divider and 20 kΩ feeds. The series capacitor passes about 70% of the tank's swing to the gates. The first cut used 19 fF, which passed 37%, and at the slow corner in mode 2 the tank's 0.165 V a side then left div23_cml's clock too small to toggle (see doc/divider.md). The loads are 500 Ω rppd, and the tail is 20 units of the `ib` diode (4 µm / 0.5 µm), 2 mA nominal. The cell has 4 MOS devices, 6 rppd and 2 cap_cmim.

Run in a scratch deck, not in signoff. The tank was a sine of 0.7 V peak per side around vdd through 50 Ω, `ib` came from the `bias` cell, each output was loaded by an equivalent `div23_cml` clock pair (6 µm / 0.13 µm, 1.5 mA tail), by `clkout` itself and by 10 fF of wire, and `clk_out` drove 200 fF. Input capacitance is per side. It was taken from an AC run at the bias point and from the fundamental of the input current in the transient.

| Corner | Frequency | Input C (AC / large-signal) | Output swing, differential peak-to-peak | Output per side | Supply |
|---|---|---|---|---|---|
| typ | 6.0 GHz | 14.3 / 13.8 fF | 1.34 V | 0.43 to 1.10 V | 1.81 mA |
| typ | 6.9 GHz | 14.2 / 13.7 fF | 1.30 V | 0.44 to 1.09 V | 1.81 mA |
| slow | 6.5 GHz | 14.8 / 14.4 fF | 1.33 V | 0.34 to 1.01 V | 1.75 mA |
| fast | 7.2 GHz | 13.3 / 12.9 fF | 1.19 V | 0.56 to 1.16 V | 1.82 mA |

With only 0.35 V of tank swing per side the typ output is still 0.83 V peak-to-peak differential. The output common mode is 0.66 V at slow, 0.76 V at typ and 0.86 V at fast.

## clkout

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | from `vco_buf` outp, outn |
| clk_out | out | clock into 200 fF of spine |
| vdd, vss | supply | |

### Design

Two CML stages raise the swing, and a three-inverter taper drives the spine. The inputs are AC-coupled through 150 fF cap_cmim onto the first NMOS pair, whose gates sit at 0.9 vdd on an rppd divider with 20.8 kΩ feeds. The `vco_buf` output common mode is 0.64 V at the slow corner, which leaves a DC-coupled NMOS pair no room for its tail. The first stage's outputs sit near 0.85 V and drive the second pair directly. One output of the second stage drives the taper, and the other carries only its load resistor.

Each inverter of the taper is AC-coupled and held at its own trip point by a 5.2 kΩ rppd from output to input, so no stage can drift to a rail. The paths are not cross-coupled, so nothing can latch. The driver's feedback resistor puts the average of clk_out at the driver's trip point, and the driver's 2:1 width ratio puts that point near vdd/2 at the slow corner, where the swing is smallest and the duty cycle depends most on it.

| Stage | Devices | Size (W/L, µm) | Load |
|---|---|---|---|
| input coupling | CCP, CCN; RGP, RGN | 80 fF (7.2 × 7.2 µm); 20.8 kΩ to the 0.9 vdd divider | |
| first CML | M1P, M1N; MT1 | 10/0.13; 12 units | 600 Ω rppd (1 × 2.3 µm) |
| second CML | M2P, M2N; MT2 | 16/0.13; 24 units | 600 Ω rppd |
| inverter 1 | MP1/MN1 | 8/0.13, 5/0.13 | 150 fF coupling, 5.2 kΩ feedback |
| inverter 2 | MP2/MN2 | 16/0.13, 10/0.13 | 290 fF coupling, 5.2 kΩ feedback |
| driver | MPO/MNO | 40/0.13, 20/0.13 | 730 fF coupling, 5.2 kΩ feedback, 200 fF spine |

The cell has no bias port. Both tails mirror one 1 µm diode, which a 5.2 kΩ rppd feeds from vdd. The values below are from the operating point in the bench.

| Corner | Diode current | First tail | Second tail | Gate bias | clk_out at rest |
|---|---|---|---|---|---|
| typ | 81 µA | 0.96 mA | 1.73 mA | 1.07 V | 0.60 V |
| slow | 63 µA | 0.74 mA | 1.36 mA | 1.02 V | 0.57 V |
| fast | 103 µA | 1.24 mA | 2.16 mA | 1.13 V | 0.64 V |

The cell has 13 MOS devices, 12 rppd and 5 cap_cmim (980 µm² of capacitor).

### Results

Run in a scratch deck, not in signoff. The real `vco_buf` was driven by a 0.7 V-per-side sine around vdd through 50 Ω, and its `ib` came from the `bias` cell. Each buffer output was loaded by the real `div23_cml` clock input, with p and modin driven by kit inverters and the divider's outputs loaded by cap_cmim estimates of the `cml2cmos` input, as in the `vco` bench. clk_out drove a 200 fF cap_cmim (11.55 µm square). Each run lasts 25 ns, because the self-bias loops take about 15 ns to settle at the slow corner. Duty is measured at vdd/2 over the last 30 cycles, with the range of single cycles in brackets. The swing is the lowest and highest clk_out over those cycles, and the supply is the cell's own.

| Corner | Frequency | Duty | clk_out swing | Supply |
|---|---|---|---|---|
| typ | 5.8 GHz | 49.2% (49.2 to 49.3) | 0.17 to 1.00 V | 4.78 mA (5.7 mW) |
| typ | 6.0 GHz | 49.2% (49.2 to 49.2) | 0.21 to 0.97 V | 4.71 mA (5.7 mW) |
| slow | 5.8 GHz | 48.3% (48.3 to 48.4) | 0.45 to 0.68 V | 3.08 mA (3.5 mW) |
| slow | 6.0 GHz | 48.2% (48.2 to 48.2) | 0.46 to 0.67 V | 3.05 mA (3.5 mW) |
| fast | 5.8 GHz | 50.3% (50.2 to 50.3) | 0.00 to 1.27 V | 6.37 mA (8.0 mW) |
| fast | 6.0 GHz | 50.2% (50.2 to 50.2) | 0.00 to 1.26 V | 6.42 mA (8.1 mW) |

At the top of the oscillator range the output still toggles. At 6.4 GHz at the slow corner the duty is 48.0% with a swing from 0.48 to 0.65 V. At 6.9 GHz at the fast corner it is 50.0% with a swing from 0.04 to 1.21 V.

| Crossing | Frequency | Duty | clk_out swing | Supply |
|---|---|---|---|---|
| ss, 1.14 V, −40 °C | 6.0 GHz | 46.6% | 0.53 to 0.61 V | 2.53 mA |
| ff, 1.14 V, 125 °C | 6.0 GHz | 50.5% | 0.13 to 1.01 V | 5.24 mA |

### Limits

The duty cycle stays within 46.6% to 50.5% at every corner and crossing, but the output is a rail clock only at the fast corner. At typ it swings 0.76 V, and at the slow corner only about 0.2 V (0.08 V at slow and cold). The limit lies in the inverters, not in the CML stages. At ss, 125 °C and 1.14 V a fanout-1 inverter has 36.5 ps of delay (26 ps at typ), measured in an 11-stage ring, and a self-biased fanout-1 inverter has unity gain at 5.7 GHz. A 6.4 GHz rail-to-rail square wave fed into a fanout-2 taper is lost within two stages at that corner. So no inverter chain amplifies at 6 GHz there, and the swing that reaches the spine is what the CML stages deliver, attenuated by the taper. A CMOS driver into 200 fF at 6 GHz needs more than 1 V at its gate at the slow corner, and a CML stage gets at most about 0.8 V within its headroom.

The `vco_buf` outputs, loaded by the real `div23_cml`, swing 0.49 V per side at typ (0.52 to 0.99 V), not the 0.67 V found with the equivalent clock pair. The first cut of this cell, with cross-coupled inverter paths, stops under this load at typ as well as at slow.

At the fast corner the cell takes 8.1 mW, because both tail currents grow with the fast resistor and lower thresholds.

## Open items

- `clkout` holds the duty cycle at every corner, but its swing at the slow corner is about 0.2 V and at typ 0.76 V, so it is a rail clock only at the fast corner.
- `clkout` takes 5.7 mW at typ and 8.1 mW at fast. Its tails follow vdd over an rppd, not a reference current.
- The `vco_buf` output common mode (0.66 to 0.86 V) and its swing are the inputs of `div23_cml`, and that cell should be checked against them.
- The `bias` outputs have no cascodes, and their output resistance at the pins was not simulated.
