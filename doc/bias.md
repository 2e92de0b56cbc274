# Bias, VCO buffer and output buffer

This note covers the leaf cells `bias`, which supplies every analog block, and `vco_buf`, which isolates the tank from the divider and the output. `clkout`, which turns the buffered oscillator into a rail clock on the spine, is described in doc/clkout.md. All figures are from schematic simulation with estimated wire loads.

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

The output buffer has its own note, doc/clkout.md: the inverter bound at 6 GHz, the seven-stage taper and the duty loop, with their runs.

## Open items

- The tails of `clkout` follow vdd over an rppd, not a reference current.
- The `vco_buf` output common mode (0.66 to 0.86 V) and its swing are the inputs of `div23_cml`, and that cell should be checked against them.
- The `bias` outputs have no cascodes, and their output resistance at the pins was not simulated.
