# Lock detector and control window

Two small leaf cells report the loop's state to the control logic. `lockdet` watches the detector's up and dn pulses and raises `phase_ok` for every reference cycle in which the feedback edge arrived close to the reference edge. `vwin` compares vctrl with two thresholds that sit 105 mV inside the pump's compliance window, so the logic can see whether the lock voltage leaves room for temperature drift. Both are xschem schematics of sg13_lv devices and rppd resistors with an estimated wire load on every internal net. Their sheets in xschem/ are the sources, and `make netlist` writes their netlists.

In the loop (`spice/pll.spice`), lockdet takes `up` and `dn` from the detector and the squared reference `ref`, and vwin takes vctrl and is enabled by `bias_en`. The pll subcircuit brings `phase_ok`, `in_lo` and `in_hi` out after `vctrl`.

## lockdet

| Port | Dir | Meaning |
|---|---|---|
| up, dn | in | detector outputs, each loaded by a NOR input, a NAND input and their wiring (table below) |
| ref | in | squared reference, loaded by one 0.6u/0.3u inverter |
| phase_ok | out | high while the last two reference cycles both passed |
| vdd, vss | supply | |

### Operation

The detector resets both outputs together, one reset pulse after the later of them rose. The later output therefore rises exactly as long after the first as the feedback edge came after the reference edge (or before it), and both outputs end within the reset pulse plus the window after the first rose when the later one rose within the window. lockdet tests the rises, so it needs no copy of the detector's reset loop.

A NOR of up and dn pulls `nany` low on the first output to rise, and a 5u/0.5u inverter turns that fall into the sampling clock `k`. The sampler is a flop of the TSPC kind that the divider uses, with a NAND of up and dn as its input stage. Its output `bads` is high when up and dn had not both risen at the rise of `k`. The window is the delay of the NOR and the `k` inverter less that of the NAND's NMOS stacks. The stacks use 0.3u/0.3u devices, so that the data path slows with the corner about as much as the clock path does. There is one stack in each order, so either output can be the later one. The input stage's clocked PMOS keeps `sx` from rising while `k` is high, so the end of the pulses cannot reach `bads`.

Two more TSPC flops, clocked by the inverted reference, take the result at the falling reference edge, half a period away from the logic clock's edges. The first gives `ok`, which is low when `bads` or `k` was still high. A `k` that is still high half a period after the edge means an output that never ended, as after a lost feedback clock, so phase_ok falls even though the sampler's dynamic nodes are no longer refreshed. The input stage of the second flop is a NAND of `ok`, the result of the cycle before, and `gax`, the input stage of the first flop, which carries the cycle now ending. Its output `nok` is therefore low only when both cycles passed, and an inverter gives phase_ok. A single failing cycle keeps phase_ok low for two whole reference periods, and the 100 MHz logic sees it whatever its phase.

| Part | Size | Reason |
|---|---|---|
| NOR on up and dn | NMOS 1.7u on up and 2.3u on dn, PMOS 0.5u + 0.5u | Either output alone pulls `nany` down quickly. With 2u on both, the window was 8 ps wider with fb leading than with ref leading, and the unequal widths make the two sides agree. The PMOS only restore `nany` between cycles. |
| k inverter | 5u/0.5u | a fast rise of `k` into the sampler's 3u stack |
| sampler input stage | PMOS 0.3u, NMOS stacks 0.3u/0.3u in both orders | their delay against the clock path sets the window |
| sampler second stage | NMOS 3u + 3u, PMOS 0.3u | a fast fall of `sy` once `k` rises, so the decision is sharp |
| sampler output stage | 0.3u | |
| reference inverter | 0.6u/0.3u | a small load on ref beside the detector, and the clock of both result flops |
| result flops | 0.3u to 0.4u | the reference runs at all times, so dynamic storage for half a period is safe |
| output inverter | 1u/0.5u | drives the logic's input |

The cell has 45 transistors and 26 wire loads, and no resistor.

Each of up and dn carries about twice the gate width of a kit inverter (up 0.8u PMOS, 1.7u NMOS and two 0.3u/0.3u NMOS; dn the same with 2.3u), and dn carries 0.6u more NMOS gate than up.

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

Every figure below comes from one `signoff sim signoff/boltmodepll.toml leaves --corner CORNER` run at each corner on the schematics (estimated wire loads, no mismatch), run folders `build/lockslim/typ`, `build/lockslim/slow` and `build/lockslim/fast`. A corner took 2.0 minutes at typ, 2.2 at slow and 1.4 at fast, with two ngspice processes at a time.

| Figure | typ | slow | fast |
|---|---|---|---|
| window_ps, narrower side | 40.15 | 53.40 | 28.16 |
| window_ref_ps, ref leading | 40.29 | 53.40 | 28.16 |
| window_fb_ps, fb leading | 40.15 | 53.67 | 28.25 |
| hold_cycles after one far cycle | 2 | 2 | 2 |
| lockdet_ua, supply at 200 MHz in lock | 20.66 | 19.92 | 21.69 |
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

At the two corners that the locked limits add, design runs of `signoff sim signoff/boltmodepll.toml leaves --corner C --at workers=1` on commit 9ea5085 (schematic) give, at slow_cold, window_ps 68.25 (68.25 with ref leading, 76.45 with fb leading), hold_cycles 2, lockdet_ua 19.07, vwin_lo_v 0.3397, vwin_hi_v 0.7587, vwin_ua 14.64 and vwin_off_na 0.02 (144 CPU-s). At fast_hot the bench stops with "phase_ok was already low before the failing cycle" and prints no figure (93 CPU-s), as in the crossings' run (doc/failures.md), so lock_window (40 to 80 ps) is met at slow_cold and not measured at fast_hot.

The window is the difference between two gate paths, so it grows from 28 ps at fast to 53 ps at slow. The earlier cell, which compared each output with a copy of the reset loop, gave 33, 38 and 61 ps. The two sides agree within 0.3 ps.

The ramp crossings lie 2.6 to 3.3 mV beyond the static thresholds, on the side the ramp was moving, and the hysteresis figures are about twice that. The comparators therefore lag the 0.1 mV/ns ramp by about 30 ns and have no hysteresis of their own. Charge coupled back onto vctrl is under 1 fC, which moves the 34 pF filter by less than 20 µV.

Placed in the whole PLL, the two cells make a time point of the transistor deck about 28% dearer, against about 45% with the earlier lockdet on the same netlists. These figures come from an 8 ns oscillator run of lock_tr's deck at typ (2470 time points, mode 1 at 0.67 V), run with both cells, with the earlier lockdet in place of this one and without either, two decks at a time on a loaded machine (design runs, `build/lockslim/cost`). The Newton iterations hardly change (7535 with the cells, 7528 without), but the ngspice CPU time of one deck varied by up to 40% from run to run, so each figure is the median of the ratios within pairs that ran together. This cell's deck took 0.84 of the earlier one's time (four pairs, 0.78 to 0.87), the deck with both cells 1.28 of the time without them (five pairs, 1.22 to 1.44) and the deck with the earlier lockdet 1.45 (four pairs, 1.35 to 1.66).

## Limits and open points

- The window is 40 ps at typ but 53 ps at slow and 28 ps at fast, because it is a difference of gate delays. At slow, 128 reference cycles after the error first falls inside 53 ps, the slowest pole (346 ns) leaves about 8.4 ps, inside the model's 10 ps check. Longer sampler stacks (0.4u) pulled slow and typ together in the probe runs, but at slow in the bench the data path then lost to the clock at zero skew and phase_ok never rose, so the stacks stay at 0.3u.
- vwin's thresholds are fractions of vdd. Their static values leave 87 mV (low) and 85 mV (high) of reserve at the slow corner (1.14 V) instead of 105 mV, and 123 and 125 mV at the fast corner (1.26 V). Temperature does not move them.
- lockdet puts one 0.6u/0.3u inverter on ref and nothing on fb, so the detector's inputs are loaded slightly unequally in the loop. up and dn carry about twice the gate of the kit inverter that the pump bench assumes, and dn 0.6u of NMOS gate more than up. The static offset has not been rerun with either.
- No mismatch samples were run. The window and the thresholds are systematic figures.
- Every flop is dynamic. The result flops rely on the reference running. A lost feedback clock (up held high) keeps `k` high, so phase_ok stays low. While the detector is held in reset there are no pulses, the sampler is not clocked and its output leaks, so phase_ok means nothing until the loop is closed again. The logic looks at phase_ok only after closure.
- The two cells add about 28% to the CPU time of every whole-transistor PLL run.
