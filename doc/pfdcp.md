# Detector, charge pump and loop filter

This note covers the reference buffer (refbuf), the phase-frequency detector (pfd), the charge pump (cp) and the loop filter (lpf). All four are xschem leaf cells of sg13_lv devices, rppd and cap_cmim, with an estimated wire load on every internal net. You run their bench with `signoff sim signoff/boltmodepll.toml cp --corner typ` after `make netlist`. It uses the real bias block for iref and vmid.

## refbuf

Two inverters (4 transistors) square the 200 MHz reference. The first (1u/2u) keeps the input load small and the second (2u/4u) drives the pfd ref input and the div2_tspc clock.

## pfd

The detector is a precharged (dynamic) design, one half for ref and up and one for fb and dn. In each half an armed node `a` is precharged while the clock is low. The rising clock edge then discharges the dynamic node `b` through two series NMOS, and `up` (or `dn`) rises. A reset inverter on each side drives a two-NMOS stack on both armed nodes, so once both sides have fired the armed nodes fall and `b` is restored. The armed node stays low until its clock falls, so a clock that is still high cannot set the output again.

The reset pulse must stay between 80 and 150 ps at every corner. A loop of gates alone moves from 0.72 to 1.42 of its typical delay over the corners, which is wider than that range allows. `b` is therefore restored through a 1.3 kΩ rppd from a wide PMOS, so that about a third of the pulse is an RC delay that moves by about 10% only.

The complementary outputs come from one 2u/4u stage on `b`. The true output goes through two more inverters, and the complement goes through a pass gate and one inverter, so both arrive within 16 ps of each other at typical.

The cell has 38 transistors and two rppd.

## cp

The pump mirrors its unit current from the 20 µA that the bias block sources into the iref pin, where four self-cascoded units form the diode. The pump has 5 µA units, binary weighted by code0 to code3 (5 to 75 µA). Since iref is vmid across an rppd of the filter's width, Icp·R moves only with vdd.

| Part | Size | Reason |
|---|---|---|
| NMOS unit | 3u/2u under 24u/0.5u, same gate | a self-cascoded pair, within 3% from 0.2 V of drain at the slow corner |
| PMOS unit | 8u/2u | long for output resistance, 0.3 V of headroom at the top of the window |
| code switches | 2u per unit, NMOS and PMOS | about 5 mV of drop |
| steering switches | NMOS 8u, PMOS 8u | 75 µA with 15 to 20 mV of drop |
| dump amplifier | NMOS pair 10u/0.5u and PMOS pair 20u/0.5u, 100 µA tails | complementary inputs follow vctrl from 0.25 V to vdd − 0.30 V |
| dump capacitor | cap_cmim 25u × 25u, 0.94 pF | holds the dump node within 8 mV through a 75 µA pulse of 100 ps |

Each polarity is steered by two switches. When up is low the up current flows into the dump node, and when dn is low the dn current is drawn from it. The dump amplifier is a single-stage OTA with an NMOS and a PMOS input pair in parallel, connected as a unity-gain buffer, which holds the dump node at vctrl. The current sources therefore see the same drain voltage whichever way they are steered, and no charge is shared at switching.

Hold (active high) pulls the source bias lines to the rails and also opens every code switch, because the off sinks alone leak about 100 nA at 125 °C through a closed dn switch. With both in series the leakage stays below 20 nA. Preset (active high) switches the amplifier input from vctrl to vmid and closes a transmission gate from the dump node onto vctrl, which drives the filter to vmid.

The cell has 81 transistor instances (217 with multipliers) and one cap_cmim.

## lpf

| Part | Size | Value |
|---|---|---|
| R | rppd 1u × 42.3u | 11.0 kΩ |
| C1 | cap_cmim 74u × 74u, m = 4 | 32.9 pF |
| C2 | cap_cmim 16.3u × 16.3u | 0.40 pF |

The zero at 1/(2πRC1) is 0.44 MHz, well below the 4 MHz bandwidth. With the varactors' 0.7 pF beside C2, the ripple pole is near 14 MHz. The R-C1 node is named `vz`, so a loop bench can set it by `.ic` as `xlpf.vz`. R has the same 1 µm width as the bias block's R_ref.

## Measured figures

The cp bench was simulated on the schematics (netlists from `make netlist`) through `signoff sim` at each corner, with the bench added to a copy of the configuration. It took about 2.5 minutes a corner on one core. Currents are operating points with vctrl held by a bench source and every control bit driven by a kit inverter. The mismatch is the worst over codes 1, 8 and 15 at vctrl = 0.25 V, 0.55 V and vdd − 0.30 V. The reset pulse is the overlap of up and dn when ref and fb arrive together, and the leakage is the worst vctrl current with hold high at code 15.

| Figure | typ | slow | fast |
|---|---|---|---|
| iref from the bias block (µA) | 20.15 | 17.37 | 23.60 |
| icp_up_ua, code 8, vctrl 0.55 V | 40.80 | 35.11 | 48.04 |
| icp_dn_ua, code 8, vctrl 0.55 V | 40.57 | 35.01 | 47.48 |
| mismatch_pct | 2.48 | 3.33 | 2.84 |
| leak_na | −0.39 | 15.3 | −0.42 |
| reset_ps | 108.9 | 139.5 | 85.1 |
| complement_skew_ps | −15.5 | −24.5 | −11.9 |
| preset_mv, after 1.5 µs of preset from 0.25 V | −4.3 | −7.2 | −2.1 |
| preset_early_mv, after 160 ns | −31.3 | −38.1 | −24.1 |

The pump current follows iref (vmid / R_ref), so it is lower at the slow corner, where the resistors are 10% high, and higher at the fast corner. The product with the filter's R moves only with vdd.

With ref leading by 300 ps, up is wider than dn by 274 ps at typical, and with fb leading dn is wider by 364 ps. The 45 ps difference is the skew between the two bench input paths (refbuf against one kit inverter), not the detector.

## Limits and open points

- In preset the amplifier drives vctrl directly, but vz follows through R·C1 (363 ns). After the 160 ns preset of the start-up sequence, vctrl is 24 to 38 mV below vmid and vz is still about 200 mV away. Preset must therefore stay high through the mode search (about 1.5 µs in all), after which vctrl is within 8 mV of vmid.
- The reset pulse has 10 ps of margin at the slow corner and 5 ps at the fast corner. These margins come from schematics with estimated wire loads and must be checked again after extraction.
- The bench has no mismatch samples yet. Mismatch of the unit devices adds to the systematic up/down figures above.
