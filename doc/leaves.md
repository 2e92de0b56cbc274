# Lock detector and control window

Two small leaf cells report the loop's state to the control logic. `lockdet` watches the detector's up and dn pulses and raises `phase_ok` for every reference cycle in which the feedback edge arrived close to the reference edge. `vwin` compares vctrl with two thresholds that sit 105 mV inside the pump's compliance window, so the logic can see whether the lock voltage leaves room for temperature drift. Both are xschem schematics of sg13_lv devices and rppd resistors with an estimated wire load on every internal net. Their sheets are placed by `tools/schematics/lockdet_gen.py` and `tools/schematics/vwin_gen.py`, which are the sources to edit. You regenerate a sheet with `python3 tools/schematics/lockdet_gen.py xschem/lockdet.sch` (or `vwin_gen.py` and `xschem/vwin.sch`) and then run `make netlist`.

In the loop (`spice/pll.spice`), lockdet takes `up` and `dn` from the detector and the squared reference `ref`, and vwin takes vctrl and is enabled by `bias_en`. The pll subcircuit brings `phase_ok`, `in_lo` and `in_hi` out after `vctrl`.

## lockdet

| Port | Dir | Meaning |
|---|---|---|
| up, dn | in | detector outputs, each loaded by one input of the size of a kit inverter |
| ref | in | squared reference, loaded by one 0.6u/0.3u inverter |
| phase_ok | out | high while the last two reference cycles both passed |
| vdd, vss | supply | |

### Operation

Each detector output has its own path. The output's rising edge starts a copy of the detector's reset path, and a static flop samples the inverted output when that copy has finished, plus a margin of about 40 ps at typ. An output that is still high then means that its pulse was longer than the reset pulse by more than the margin, so the feedback edge came late (up) or early (dn) by more than the window. Because the detector resets both outputs together, the width of the leading output is the skew between the reference and feedback edges plus the reset pulse. Each path times only its own output, so the window does not depend on which input came first. A first cut that started one copy from the OR of up and dn gave a window that moved by 10 to 20 ps with the sign of the skew, since the OR gate's delay depends on whether one or both of its inputs switch.

The replica copies the detector's reset loop device for device. A falling node with the detector's b-node stack and load (4u PMOS through one square of rppd, two 1.5u NMOS in series, and the p and x inverters as load) drives the three reset inverters (2u/0.5u, 1u/0.5u, 1u/0.5u) and the two-NMOS reset stack of the armed node (2u each), which carries the gates of the b restore as its load. The armed node's fall then drives the sampling clock `k` and its complement `kb`. The rise of `k` closes the master of the flop. The size of the `k` inverter sets the margin.

The two results `oku` and `okd` meet in a NAND, whose output `bad` is high for a failing cycle. Two flops of the TSPC kind that the divider uses, clocked by the inverted reference, then take `bad` at the falling reference edge, which is half a period away from the logic clock's edges. The first gives `good` for the cycle that has just ended, and the second keeps the cycle before as `badold`. phase_ok is low while either of the two cycles failed, so a single failing cycle keeps phase_ok low for two whole reference periods, and the 100 MHz logic sees it whatever its phase.

| Part | Size | Reason |
|---|---|---|
| input inverters on up and dn | 1.12u/0.74u | the load of the kit inverter that the pump bench places on each of up and dn, so the detector's balance holds |
| replica input buffer | 4u/2u | a clock edge as sharp as the detector's squared input |
| replica b node | 4u PMOS, rppd 0.5u × 0.5u, 1.5u + 1.5u NMOS, p inverter 4u/2u as load | as in the detector |
| replica reset delay | 2u/0.5u, 1u/0.5u, 1u/0.5u | as in the detector |
| replica armed node | 0.5u + 0.5u PMOS, 2u + 2u NMOS, b restore as load | as in the detector |
| sampling clock k, kb | 1u/0.5u, 2u/1u | the k inverter sets the margin, about 40 ps at typ |
| sampling flop | 1u/0.5u gates, 0.5u/0.3u keepers | static, so a stopped output (fb lost) holds its result |
| result NAND | 1u | |
| reference inverters | 0.6u/0.3u, 1u/0.5u, 2u/1u | a small load on ref beside the detector, then clocks for both flops |
| result flops | the divider's TSPC sizes (1u, 0.6u, 0.8u, 1u) | the reference runs at all times, so dynamic storage is safe |
| output NOR | 2u PMOS, 0.5u NMOS | drives the logic's input |

The cell has 118 transistors, 4 rppd and 65 wire loads.

## vwin

| Port | Dir | Meaning |
|---|---|---|
| vctrl | in | loop filter node, loaded only by two gates |
| en | in | enable, active high; low turns every current off and holds both outputs low |
| in_lo | out | high while vctrl is above 0.2958 vdd (0.355 V at 1.2 V) |
| in_hi | out | high while vctrl is below 0.6625 vdd (0.795 V at 1.2 V) |
| vdd, vss | supply | |

### Operation

A string of three rppd from a 10u PMOS switch to vss sets both thresholds as fixed fractions of vdd (240 kΩ in all, 5 µA at typ). The fractions put the thresholds exactly 105 mV inside the control window at 1.2 V. A PMOS diode with 146 kΩ of rppd to a switched NMOS makes about 4.7 µA of bias, which is mirrored to the comparators' tails and second stages. Both comparators are continuous-time two-stage amplifiers without a latch, so vctrl sees only the gate of one input device of each, and their outputs settle once vctrl stops moving. The low comparator uses a PMOS pair because its threshold sits near 0.35 V, and the high comparator an NMOS pair because its threshold sits near 0.8 V. In each, vctrl drives the device on the diode side of the mirror, whose drain hardly moves when the comparator switches, so little charge couples back onto vctrl. The second stage runs at the mirror's current density, so neither comparator has a systematic offset. A NOR with the inverted enable gives each CMOS output.

| Part | Size | Reason |
|---|---|---|
| divider | rppd 0.5u × 155.5u, 169.4u, 136.6u | taps at 0.6625 and 0.2958 of vdd |
| divider switch | PMOS 10u/0.13u | about 1 mV of drop at 5 µA |
| bias | PMOS diode 4u/1u, rppd 0.5u × 280u, NMOS diode 2u/1u | about 4.7 µA, mirrored 1:2 to the tails and 1:4 to the second stages |
| input pairs | 2u/0.5u | about 7 fF on vctrl for both comparators together |
| mirrors | NMOS 1u/1u, PMOS 2u/1u | |
| tails | 2u/1u | 2.3 µA each |
| second stages | 1u/1u load against the mirror's density | balanced at half the tail current |
| output NORs | 1u PMOS, 0.5u NMOS | CMOS levels for the logic |

The cell has 34 transistors, 4 rppd and 18 wire loads.

## Bench

You run the bench with `signoff sim signoff/boltmodepll.toml leaves --corner CORNER` after `make netlist`. It uses the schematics of refbuf, div2_tspc, pfd, cp, bias, lockdet and vwin and prints the figures below (no row uses them). `boltmodepll.leaves` holds the measurements, and the model stage calls its `lockdet_window` and `vwin_thresholds` to fill its parameter file.

For lockdet, ref and fb come from 200 MHz sources with 50 ps edges through 50 Ω and a refbuf each, loaded by a div2_tspc as in the loop, and the detector drives the pump with vctrl held by a source in the middle of the window. Each run starts with three aligned cycles, one cycle with the feedback 150 ps off (which gives hold_cycles) and three aligned cycles, then sweeps the skew by one step a cycle with its magnitude growing. phase_ok is read 300 ps before each reference edge, and a run must show it fall exactly once. Two runs take the ref-leading and fb-leading sides in 5 ps steps from 15 to 90 ps, and two more repeat each side in 1 ps steps between the coarse bounds. Skews are measured at the detector inputs. window_ps is the narrower side, each side being the middle of the last passing and the first failing skew.

For vwin, en rises through a kit inverter at 200 ns and vctrl then ramps from 0.2 V to vdd − 0.2 V in 8 µs (0.1 mV/ns) and back. Each output drives a kit inverter. vwin_lo_v and vwin_hi_v are vctrl where in_lo rises and in_hi falls on the rising ramp, which is what `vwin_thresholds` returns. The hysteresis figures are those crossings minus the crossings on the falling ramp. A DC sweep in 0.25 mV steps gives the static thresholds. vwin_cap_ff is the current into vctrl over the ramp rate, and vwin_kick_fc is the peak-to-peak charge into vctrl beyond that capacitance over the rising ramp, both comparators switching.

## Results

Every figure below comes from one `signoff sim signoff/boltmodepll.toml leaves --corner CORNER` run at each corner on the schematics (estimated wire loads, no mismatch), run folders `build/leaves/typ`, `build/leaves/slow` and `build/leaves/fast`. A corner took 3.5 minutes at typ and fast and 5.2 minutes at slow, with two ngspice processes at a time.

| Figure | typ | slow | fast |
|---|---|---|---|
| window_ps, narrower side | 38.18 | 60.70 | 32.97 |
| window_ref_ps, ref leading | 40.30 | 61.89 | 33.45 |
| window_fb_ps, fb leading | 38.18 | 60.70 | 32.97 |
| hold_cycles after one far cycle | 2 | 2 | 2 |
| lockdet_ua, supply at 200 MHz in lock | 95.4 | 88.9 | 98.9 |
| vwin_lo_v, in_lo rises on the ramp (planned 0.355 V) | 0.3573 | 0.3397 | 0.3748 |
| vwin_hi_v, in_hi falls on the ramp (planned vdd − 0.405 V) | 0.7980 | 0.7587 | 0.8375 |
| planned vdd − 0.405 V | 0.795 | 0.735 | 0.855 |
| vwin_lo_dc_v, static | 0.3547 | 0.3368 | 0.3726 |
| vwin_hi_dc_v, static | 0.7949 | 0.7554 | 0.8349 |
| vwin_hysteresis_lo_mv | 5.48 | 6.23 | 4.81 |
| vwin_hysteresis_hi_mv | 5.80 | 6.45 | 5.16 |
| vwin_cap_ff, load on vctrl | 7.06 | 6.99 | 7.10 |
| vwin_kick_fc | 0.445 | 0.378 | 0.520 |
| vwin_ua, supply | 19.24 | 16.01 | 24.09 |
| vwin_off_na, supply with en low | 0.89 | 11.39 | 0.51 |

The window follows the detector's reset pulse (192, 274 and 137 ps at typ, slow and fast, from the cp bench), as the replica should, but its margin over the reset pulse is built from gate delays too, so it grows from 33 ps at fast to 61 ps at slow. The two sides agree within 2.4 ps.

The ramp crossings lie 2.6 to 3.3 mV beyond the static thresholds, on the side the ramp was moving, and the hysteresis figures are about twice that. The comparators therefore lag the 0.1 mV/ns ramp by about 30 ns and have no hysteresis of their own. Charge coupled back onto vctrl is under 1 fC, which moves the 34 pF filter by less than 20 µV.

Placed in the whole PLL, the two cells make a time point of the transistor deck 37% dearer. The same 8 ns oscillator run of lock_tr's deck at typ (2470 time points, mode 1 at 0.67 V) took 43.97 s of ngspice CPU with them and 32.20 s without them (design runs, `build/leaves/cost`).

## Limits and open points

- The window is 38 ps at typ but 61 ps at slow and 33 ps at fast, because its margin over the replica is made of gate delays. At slow, 128 reference cycles after the error first falls inside 61 ps, the slowest pole (346 ns) leaves about 9.4 ps, close to the model's 10 ps check.
- vwin's thresholds are fractions of vdd. Their static values leave 87 mV (low) and 85 mV (high) of reserve at the slow corner (1.14 V) instead of 105 mV, and 123 and 125 mV at the fast corner (1.26 V). Temperature does not move them.
- lockdet puts one 0.6u/0.3u inverter on ref and nothing on fb, so the detector's inputs are loaded slightly unequally in the loop. The static offset has not been rerun with it. up and dn carry the same kit-inverter load that the pump bench already assumes.
- No mismatch samples were run. The window and the thresholds are systematic figures.
- The result flops are dynamic and rely on the reference running. The sampling flops are static, so a lost feedback clock (up held high) keeps phase_ok low.
- The two cells add about 37% to the CPU time of every whole-transistor PLL run.
