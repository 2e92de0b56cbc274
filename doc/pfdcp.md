# Detector, charge pump and loop filter

This note covers the reference buffer (refbuf), the phase-frequency detector (pfd), the charge pump (cp) and the loop filter (lpf). All four are xschem leaf cells of sg13_lv devices, rppd and cap_cmim, with an estimated wire load on every internal net. You run their bench with `signoff sim signoff/boltmodepll.toml cp --corner typ` after `make netlist`. It uses the real bias block for iref and vmid.

## refbuf

Two inverters (4 transistors) square the 200 MHz reference. The first (1u/2u) keeps the input load small and the second (2u/4u) drives the pfd ref input and the div2_tspc clock.

## pfd

| Port | Direction | Function |
|---|---|---|
| ref, fb | input | reference and feedback clocks, compared on their rising edges |
| hold | input | active high, parks the detector in reset |
| up, upb | output | up pulse and its complement |
| dn, dnb | output | down pulse and its complement |
| vdd, vss | supply | |

The detector is a precharged (dynamic) design, one half for ref and up and one for fb and dn. In each half an armed node `a` is precharged while the clock is low. The rising clock edge then discharges the dynamic node `b` through two series NMOS, and `up` (or `dn`) rises. An inverter on `b` drives node `x`, which blocks the precharge while its half has fired. The armed node stays low until its clock falls, so a clock that is still high cannot set the output again.

Each half's `x` also passes through two small inverters (0.5u/1u) to `xd`. The two `xd` nodes drive a two-NMOS reset stack on each armed node, so once both halves have fired, and after the delay of those inverters, the armed nodes fall. `b` is then restored from a 4u PMOS through a one-square rppd (0.5 µm × 0.5 µm).

An inverter (2u/4u) on `b` feeds the output splitter. One branch is a transmission gate (1u/2u) that is always on, the other an inverter (2u/4u), and each drives a 4u/8u output inverter, which gives `upb` and `up` (`dnb` and `dn` in the other half). All four outputs are therefore two stages from `b`, the pass gate stands in for the inverter's delay, and the four steering switches of the pump move together. The widths of the splitter set the static offset of detector and pump together with the pump's steering switches (doc/failures.md).

Hold (active high) parks the detector in reset. A PMOS in series with each precharge path opens and an NMOS holds each armed node low, so `b` stays restored and up and dn stay low whatever the clocks do. Both pump currents then flow into the pump's dump node, and vctrl sees only the off leakage of the output switches. When hold falls, each armed node precharges as soon as its clock is low, and the next rising edge sets the output. No bias node has to recharge, so the pump gives its full current from that first edge.

The reset pulse must stay between 80 and 150 ps at every corner. It is 198 ps at typ, 280 ps at slow and 141 ps at fast, so it misses that range at typ and slow. Its slow-to-fast ratio of 1.98 is close to the 1.96 that doc/failures.md gives for a loop of gates alone, since the one-square rppd adds little RC delay to the restore of `b`.

The cell has 50 transistors and two rppd.

## cp

| Port | Direction | Function |
|---|---|---|
| up, upb, dn, dnb | input | steering from the pfd |
| code3 to code0 | input | pump current, 5 µA a step (5 to 75 µA) |
| preset | input | active high, drives vctrl to vmid |
| vmid | input | mid-supply reference from the bias block |
| iref | bidirectional | 20 µA unit reference sourced by the bias block into the pump's diode |
| vctrl | bidirectional | pump output onto the loop filter |
| vdd, vss | supply | |

The pump takes its unit current from the 20 µA that the bias block sources into the iref pin. There, four self-cascoded units form the diode. The pump has 5 µA units, binary weighted by code0 to code3. Since iref is vmid across an rppd of the filter's unit, Icp·R moves only with vdd.

Two NMOS arrays of these units carry the same code. Their gates connect straight to iref, so both currents flow at all times and the pump has no hold input. The dn array sinks the down current from the steering node `tdn`. The up array feeds the diode of a 1:1 PMOS mirror, whose output `tup` gives the up current. The PMOS side therefore needs no code switches and no inverted code bits. Each array has its own code switch per bit at the foot of its lower halves and one wide upper half shared by all bits.

| Part | Size | Reason |
|---|---|---|
| NMOS unit, lower half | 3u/2u per unit | in weak inversion at typ, the iref pin sits near 0.37 V |
| NMOS upper half | 24u/0.5u × 4 (diode), × 15 (each array) | one device per array, shared by the bits |
| code switches | 8u/0.13u per unit, one set per array | under 1 mV of drop, so the iref diode needs no copy of them |
| up mirror | PMOS 2.5u/0.75u × 15, diode and output alike | a small drain on `tup`, and the up current within 4% over the window |
| steering switches | NMOS 8u/0.13u, PMOS 4u/0.13u | one pair for each polarity; the PMOS width balances the up and down charge per cycle |
| dump buffer | NMOS pair 20u/1u on 20 µA, PMOS pair 40u/1u on 20 µA steered off above vmid, PMOS output 12u/1u × 4 on a 40 µA sink, Miller 1.9 pF with 1.75 kΩ | holds dump within 1.5 mV of vctrl from 0.35 to 0.80 V at every corner |
| preset amplifier | NMOS pair 10u/0.5u, PMOS pair 20u/0.5u, tails of 100 µA | runs only in preset, where it drives the filter to vmid |
| dump capacitor | cap_cmim 25u × 25u, 0.94 pF | holds the dump node through a 75 µA pulse of 100 ps |

Each array has its own code switches. With one switch shared by both arrays, an idle bit's two lower halves joined the arrays' middle nodes through its floating source, and current passed from one array to the other.

Each polarity is steered by two switches. When up is low the up current flows into the dump node, and when dn is low the dn current is drawn from it. The switch nodes `tup` and `tdn` carry about 130 fF, so any difference between dump and vctrl is charge that moves onto vctrl at every steering edge, 2.2 to 2.9 ps of static offset for each millivolt. The dump node is therefore held by a two-stage buffer in normal operation. Its NMOS and PMOS input pairs sum their mirror outputs at one high-impedance node `gb`, which drives a PMOS common-source output onto dump. The NMOS pair's load runs at the same current density as the output device, so its diode node and `gb` sit at the same voltage and the pair has no systematic offset. The PMOS pair works at the low end of the window, and its tail is steered away above vmid so that it does not pull against the NMOS pair there. A 1.9 pF Miller capacitor with a 1.75 kΩ rppd in series compensates the buffer into the 1 pF on dump. In operating points with the pump idle, dump is within 1.5 mV of vctrl from 0.35 to 0.80 V at typ, slow and fast, and within 8.6 mV at the window's ends (design runs, schematic).

Preset (active high) switches the amplifier input from vctrl to vmid and closes a single NMOS from the dump node onto vctrl, which drives the filter to vmid. The two-stage buffer cannot drive the filter's 33 pF stably, so in preset it is turned off (its tails and output sink open, `gb` pulled to vdd) and a one-stage amplifier with NMOS and PMOS input pairs of 100 µA each drives dump instead. Outside preset the one-stage amplifier's tails are open. A single NMOS passes vmid, which lies below vdd/2 at every corner. The vctrl input keeps a transmission gate, because it must follow vctrl across the whole window.

The cell has 63 transistor instances (230 with multipliers), one rppd and two cap_cmim.

## lpf

| Part | Size | Value |
|---|---|---|
| R | four rppd 1u × 10.4u in series | 11.0 kΩ |
| C1 | cap_cmim 74u × 74u, m = 4 | 32.9 pF |
| C2 | cap_cmim 16.3u × 16.3u | 0.40 pF |

R is 11.0 kΩ at typical (9.8 kΩ fast, 12.3 kΩ slow). The zero at 1/(2πRC1) is 0.44 MHz, well below the 4 MHz bandwidth. With the varactors' 0.7 pF beside C2, the ripple pole is near 14 MHz. The R-C1 node is named `vz`, so a loop bench can set it by `.ic` as `xlpf.vz`. R is four segments of the same 1 µm × 10.4 µm unit, in the same orientation, that makes up the bias block's R_ref (ten segments, five of them drawn). The contacts are therefore in the same proportion, and R/R_ref is 0.4 at every corner. The rppd of pfd, lpf and bias have their body on vss, so no deck needs a global substrate node.

## Measured figures

Every figure in this section comes from the cp bench (benches/cp.py) on the schematics of refbuf, pfd, cp, lpf and bias, one `signoff sim signoff/boltmodepll.toml cp --corner CORNER` run at each of typ, slow and fast on the circuits of commit 674881b. The detector, pump, filter and bias are transistors throughout, and every control bit comes from a kit inverter. A run makes ten ngspice decks and runs up to three at a time, each on one thread. The ten runs of a corner add up to 9 to 11 minutes, and with three at a time a corner takes about 4 minutes.

The bench measures the following.

- Pump currents are operating points with vctrl held by a bench source, at codes 1, 8 and 15 and at the bottom, middle and top of the control window (0.25 V, the middle, vdd − 0.30 V). The middle is 0.575 V at typ, 0.545 V at slow and 0.605 V at fast. The mismatch is the worst over those nine points.
- The detector runs with ref and fb through identical paths (50 Ω, a refbuf and two kit inverters of load each), first aligned, then with ref leading by 300 ps, then with fb leading by 300 ps, on the pump and a floating filter. The reset pulse is the overlap of up and dn when the inputs are aligned.
- For release_ns, hold falls through its kit inverter 1 ns before a reference edge, with fb held low and vctrl held at the middle of the window. up rises at that edge and stays high. The figure is the time from hold's 50% crossing at the pfd pin until the current into the vctrl source stays within 5% of its mean over the last 5 ns of a 30 ns run. A release at another phase of the reference waits up to one more period for its edge.
- For hold_leak_na, hold is high at code 15 while both clocks run with ref leading by 300 ps. The current into the vctrl source is averaged over six reference cycles at each of the three window points, and the worst magnitude is printed.
- For offset_ps, ref and fb arrive through the identical paths at code 8 with hold low and vctrl held at the lock voltage. Each of three runs holds fb at one skew against ref (−30, 0 and +30 ps at the sources), skips three cycles and integrates the vctrl current over the next five whole reference periods. A line fitted to the charge per cycle against the skew measured at the pfd inputs gives offset_ps (the fb-minus-ref skew of zero charge, positive when fb lags), charge_fc (the charge per cycle at zero skew, positive into vctrl) and offset_gain_ua (the slope). Steps are 1 ps. The lock voltage is 0.67 V at typ, where the lock_tr bench found mode 1 at 6.0 GHz (0.669 V). doc/vco.md gives no 6.0 GHz lock voltage at the slow and fast corners, so those take the middle of the window.

| Figure | typ | slow | fast |
|---|---|---|---|
| iref from the bias block (µA) | 20.18 | 17.39 | 23.64 |
| icp_up_ua, code 8, middle of the window | 41.23 | 35.52 | 48.64 |
| icp_dn_ua, code 8, middle of the window | 41.03 | 35.47 | 47.93 |
| mismatch_pct | −4.98 | −5.39 | +5.36 |
| reset_ps | 191.5 | 274.2 | 137.1 |
| complement_skew_ps | 14.4 | 16.7 | 9.6 |
| ref_lead_ps, up minus dn width with ref 300 ps ahead | 302.9 | 303.0 | 302.5 |
| fb_lead_ps, dn minus up width with fb 300 ps ahead | 304.5 | 304.7 | 304.0 |
| preset_mv, after 1.5 µs of preset from 0.25 V | −3.31 | −5.88 | −1.20 |
| preset_early_mv, after 160 ns | −26.1 | −32.6 | −20.1 |
| release_ns (at most 10 ns) | 8.75 | 1.61 | 6.05 |
| hold_leak_na (at most 50 nA at slow) | 0.101 | 0.712 | 0.258 |
| offset_ps (at most 5 ps) | −0.93 | +2.82 | −1.72 |
| charge_fc | +0.045 | −0.117 | +0.104 |
| offset_gain_ua | 48.4 | 41.4 | 60.7 |
| lock voltage for the offset (V) | 0.67 | 0.545 | 0.605 |

The pump current follows iref (vmid / R_ref), so it is lower at the slow corner, where the resistors are 10% high, and higher at the fast corner. The product with the filter's R moves only with vdd.

The up current falls toward the top of the window while the down current stays nearly flat, because the mirror output works at a smaller source-drain voltage than its diode there. The worst mismatch is at the ends of the window and reaches 5.4% at slow and fast.

With identical input paths, the difference of the up and dn widths follows the input skew to within 3.2 ps either way.

In release_ns, up rises about 1.2 ns after hold falls, which is the wait for the reference edge, and the current is then within a few per cent at once. At typ and fast it then wanders by about 5% for several ns (39.3 to 41.7 µA at typ), because the release moves the whole up current off the dump node at once and the dump buffer recovers from that 40 µA step over about 15 ns, coupling through its input pairs onto vctrl. The figure stays below 10 ns at every corner, but only by 1.25 ns at typ.

offset_gain_ua is 16 to 26% above the mean code 8 pump current in the middle of the window at the same corner. The offset depends on the edge rates at the detector inputs, not only on the skew of their 50% crossings. A design run of the same typ deck with one kit inverter of load on fb instead of two moved it by about 3 ps. In the loop, fb passes through a copy of refbuf (spice/pll.spice) and carries the same div2_tspc load as ref, so the bench and the loop see the same input edges.

## Limits and open points

- The reset pulse misses the 80 to 150 ps range at typ (192 ps) and slow (274 ps). The two reset-delay inverters that let both b nodes discharge before reset make it longer than in the first cut. The slow-to-fast ratio of 2.0 also leaves no room for the range, which allows 1.875. A longer pulse scales the static error that pump mismatch causes.
- The mismatch reaches 5.4% at the ends of the window at slow and fast, against 5% planned. The up mirror's drop toward the top of the window is the larger part.
- release_ns is 8.75 ns at typ against 10 ns, set by the dump buffer's recovery from a full 40 µA step.
- In preset the amplifier drives vctrl directly, but vz follows through R·C1 (363 ns). After the 160 ns preset of the start-up sequence, vctrl is 19 to 31 mV below vmid. Preset must therefore stay high through the mode search (about 1.5 µs in all), after which vctrl is within 7 mV of vmid.
- release_ns is measured at one phase of the reference only, with hold falling 1 ns before an edge.
- The bench has no mismatch samples yet. Mismatch of the unit devices adds to the systematic up/down figures and to the offset above.
