# Detector, charge pump and loop filter

This note covers the reference buffer (refbuf), the phase-frequency detector (pfd), the charge pump (cp) and the loop filter (lpf). All four are xschem leaf cells of sg13_lv devices, rppd and cap_cmim, with an estimated wire load on every internal net. You run their bench with `signoff sim signoff/boltmodepll.toml cp --corner typ` after `make netlist`. It uses the real bias block for iref and vmid.

## refbuf

Two inverters (4 transistors) square the 200 MHz reference. The first (1u/2u) keeps the input load small and the second (2u/4u) drives the pfd ref input and the div2_tspc clock.

## pfd

The detector is a precharged (dynamic) design, one half for ref and up and one for fb and dn. In each half an armed node `a` is precharged while the clock is low. The rising clock edge then discharges the dynamic node `b` through two series NMOS, and `up` (or `dn`) rises. A reset inverter on each side drives a two-NMOS stack on both armed nodes, so once both sides have fired the armed nodes fall and `b` is restored. The armed node stays low until its clock falls, so a clock that is still high cannot set the output again.

The reset pulse must stay between 80 and 150 ps at every corner. A loop of gates alone moves from 0.72 to 1.42 of its typical delay over the corners, which is wider than that range allows. `b` is therefore restored through a 1.8 kΩ rppd (0.5 µm × 3.2 µm) from a wide PMOS, so that a good part of the pulse is an RC delay that moves by about 10% only.

The first output stage on `b` is 3u/3u. Its equal widths put its threshold low, so it trips early on the slow restore of `b`, and with the rppd it sets the pulse length. It drives a 3u/6u inverter whose output is the complement (`upb`, `dnb`), and a 2u/4u inverter after that gives the true output. The complement therefore switches one stage ahead of the true output, 22 to 45 ps earlier over the corners.

An earlier version took the complement through a pass gate that stood in for one inverter delay. Without it, the output chain's rise and fall delays differ by about 20 ps more at typical, all of it gate delay. With the old first stage (2u/4u) and 1.3 kΩ, the pulse grew to 175 ps at the slow corner, and resizing the stages alone kept the slow-to-fast ratio near 1.75, which left about 4 ps of margin at each end. The longer rppd and the 3u/3u first stage bring the ratio back to 1.68.

The cell has 30 transistors and two rppd.

## cp

The pump takes its unit current from the 20 µA that the bias block sources into the iref pin. There, four self-cascoded units form the diode. The pump has 5 µA units, binary weighted by code0 to code3 (5 to 75 µA). Since iref is vmid across an rppd of the filter's unit, Icp·R moves only with vdd.

Two NMOS arrays of these units carry the same code. The dn array sinks the down current from the steering node `tdn`. The up array feeds the diode of a 1:1 PMOS mirror, whose output is the up current. The PMOS side therefore needs no code switches and no inverted code bits. Each array has one code switch per bit at the foot of its lower halves and one wide upper half shared by all bits. Both arrays move alike with the code, so the sharing changes the gain per code a little but not the up/down balance.

| Part | Size | Reason |
|---|---|---|
| NMOS unit, lower half | 3u/2u per unit | in weak inversion at typ, the iref pin sits near 0.37 V |
| NMOS upper half | 24u/0.5u × 4 (diode), × 15 (each array) | one device per array, shared by the bits |
| code switches | 8u per unit, one per array | under 1 mV of drop, so the iref diode needs no copy of them |
| foot switch | 2u × 64 | under 1 mV at 150 µA, opens in hold |
| up mirror | PMOS 10u/3u × 15, diode 10.09u/3u × 15 | 3u long for output resistance in weak inversion; the diode is 0.9% wider, see below |
| steering switches | NMOS 8u, PMOS 8u | 75 µA with 15 to 20 mV of drop |
| dump amplifier | NMOS pair 10u/0.5u and PMOS pair 20u/0.5u, 100 µA tails | complementary inputs follow vctrl from 0.25 V to vdd − 0.30 V |
| dump capacitor | cap_cmim 25u × 25u, 0.94 pF | holds the dump node within 8 mV through a 75 µA pulse of 100 ps |

The up array's drain is the mirror diode, about 0.8 V, while the dn array's drain follows vctrl. That gives the up current a systematic excess of 1.2 to 1.8% at code 1 in mid-window. Making the mirror diode 0.9% wider than its output cancels about half of it.

Each array has its own code switches. With one switch shared by both arrays, an idle bit's two lower halves joined the arrays' middle nodes through its floating source, and current passed from one array to the other. At the slow corner that moved the code 1 current by 5% or more.

Each polarity is steered by two switches. When up is low the up current flows into the dump node, and when dn is low the dn current is drawn from it. The dump amplifier is a single-stage OTA with an NMOS and a PMOS input pair in parallel, connected as a unity-gain buffer, which holds the dump node at vctrl. The current sources therefore see the same drain voltage whichever way they are steered, and no charge is shared at switching. The amplifier's tails run from iref directly, so the amplifier stays on in hold.

Hold (active high) pulls the gates of both arrays to ground and opens the foot switch below all the code switches. Either step alone leaves 100 to 380 nA at 125 °C. Preset (active high) switches the amplifier input from vctrl to vmid and closes a single NMOS from the dump node onto vctrl, which drives the filter to vmid. A single NMOS also passes vmid, which lies below vdd/2 at every corner. The vctrl input keeps a transmission gate, because it must follow vctrl across the whole window.

The cell has 49 transistor instances (262 with multipliers) and one cap_cmim. The previous version had 81, with PMOS units and code switches per bit and a gate per bit for hold.

## lpf

| Part | Size | Value |
|---|---|---|
| R | four rppd 1u × 10.4u in series | 11.0 kΩ |
| C1 | cap_cmim 74u × 74u, m = 4 | 32.9 pF |
| C2 | cap_cmim 16.3u × 16.3u | 0.40 pF |

R is 11.0 kΩ at typical (9.8 kΩ fast, 12.3 kΩ slow). The zero at 1/(2πRC1) is 0.44 MHz, well below the 4 MHz bandwidth. With the varactors' 0.7 pF beside C2, the ripple pole is near 14 MHz. The R-C1 node is named `vz`, so a loop bench can set it by `.ic` as `xlpf.vz`. R is four segments of the same 1 µm × 10.4 µm unit, in the same orientation, that makes up the bias block's R_ref (ten segments, five of them drawn). The contacts are therefore in the same proportion, and R/R_ref is 0.4 at every corner. The rppd of pfd, lpf and bias have their body on vss, so no deck needs a global substrate node.

## Measured figures

The cp bench was simulated on the schematics (netlists from `make netlist`) through `signoff sim` at each corner. It took about 3 minutes a corner on one core. Currents are operating points with vctrl held by a bench source and every control bit driven by a kit inverter. The mismatch is the worst over codes 1, 8 and 15 at vctrl = 0.25 V, 0.55 V and vdd − 0.30 V. The reset pulse is the overlap of up and dn when ref and fb arrive together, and the leakage is the worst vctrl current with hold high at code 15.

| Figure | typ | slow | fast |
|---|---|---|---|
| iref from the bias block (µA) | 20.18 | 17.39 | 23.64 |
| icp_up_ua, code 8, vctrl 0.55 V | 40.58 | 35.13 | 47.21 |
| icp_dn_ua, code 8, vctrl 0.55 V | 40.64 | 35.25 | 47.03 |
| mismatch_pct | −2.48 | 3.12 | −2.43 |
| leak_na | 0.59 | 21.4 | 0.95 |
| reset_ps | 109.1 | 142.7 | 85.2 |
| complement_skew_ps | −31.7 | −44.9 | −22.5 |
| preset_mv, after 1.5 µs of preset from 0.25 V | −4.3 | −6.7 | −2.4 |
| preset_early_mv, after 160 ns | −25.4 | −31.7 | −19.7 |

The pump current follows iref (vmid / R_ref), so it is lower at the slow corner, where the resistors are 10% high, and higher at the fast corner. The product with the filter's R moves only with vdd.

The worst mismatch is at code 1 and vctrl = 0.25 V at slow (+3.1%), and at code 15 and the top of the window at typ and fast (−2.5%). The leakage at slow is the drain junction leakage of the up mirror output (150 µm of PMOS drain on `tup`) at 125 °C; a head switch in series with the mirror did not change it. The previous version leaked 15 nA there.

With ref leading by 300 ps, up is wider than dn by 264 ps at typical, and with fb leading dn is wider by 352 ps. The difference is the skew between the two bench input paths (refbuf against one kit inverter), not the detector.

## Limits and open points

- In preset the amplifier drives vctrl directly, but vz follows through R·C1 (363 ns). After the 160 ns preset of the start-up sequence, vctrl is 24 to 38 mV below vmid and vz is still about 200 mV away. Preset must therefore stay high through the mode search (about 1.5 µs in all), after which vctrl is within 8 mV of vmid.
- The reset pulse has 7 ps of margin at the slow corner and 5 ps at the fast corner. These margins come from schematics with estimated wire loads and must be checked again after extraction.
- The pump does not come out of hold. MPH, a PMOS with its gate on hold, must pass the iref gate voltage (about 0.4 V at typ) onto the array gates, and a PMOS cannot pass a level that low, so the array gates stay at 0 V and the pump gives no current. The bench solves its operating points with hold already low, so it never showed this; the first whole-loop run did. The fix is an NMOS pass device gated by holdb, which was simulated for 330 ns of the whole loop (the array gates reach 0.36 V about 100 ns after the release and the loop corrects) but is not applied yet, because the whole lock_tr run that must judge it takes about 70 CPU-minutes. A transient release of hold must be added to the bench.
- The up mirror's gate node carries about 900 µm² of PMOS gate. After hold is released or the code changes, the up current settles with the diode's gm, estimated at about 80 ns at code 1 and 10 ns at code 8. This was not simulated.
- The bench has no mismatch samples yet. Mismatch of the unit devices adds to the systematic up/down figures above.
