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
| NMOS upper half | 24u/0.5u × 4 (diode), 360u/0.5u in 30 fingers (each array) | one device per array, shared by the bits; even fingers share drains, which halves the junction on `tdn` |
| code switches | 8u/0.13u per unit, one set per array | under 1 mV of drop, so the iref diode needs no copy of them |
| up mirror | PMOS 120u/2.25u in 16 fingers, diode and output alike | `tup` follows vctrl over the whole window, so the output needs a long channel to keep the mismatch within 5% |
| steering switches | transmission gates, output side up: NMOS 4u and PMOS 3u, dn: NMOS 8u and PMOS 9u; dump side 0.87 of these, up: NMOS 3.5u and PMOS 2.6u, dn: NMOS 7u and PMOS 7.8u (all 0.13u) | the output widths set the static phase error near zero with vctrl free; the narrower dump side keeps it near zero from N = 29's lock voltage (0.51 V at typ) to N = 30's (0.70 V) |
| dump buffer | NMOS pair 40u/1u on 20 µA, PMOS pair 80u/1u on 20 µA steered off above vmid, its NMOS loads 2u/8u, PMOS output 12u/1u × 4 on a 40 µA sink, Miller 1.9 pF with 1.75 kΩ | holds dump within 0.8 mV of vctrl from 0.35 to 0.75 V at slow; the pairs and the PMOS pair's loads have the area their offset needs, since every mV of offset is about 6.5 ps of static error |
| preset amplifier | NMOS pair 10u/0.5u, PMOS pair 20u/0.5u, tails of 100 µA | runs only in preset, where it drives the filter to vmid |
| dump capacitor | cap_cmim 25u × 25u, 0.94 pF | holds the dump node through a 75 µA pulse of 100 ps |

Each array has its own code switches. With one switch shared by both arrays, an idle bit's two lower halves joined the arrays' middle nodes through its floating source, and current passed from one array to the other.

Each polarity is steered by two transmission gates. When up is low the up current flows into the dump node, and when dn is low the dn current is drawn from it. A PMOS switch alone on `tup` is near its threshold at the low end of the window at the slow corner, so `tup` sat about 0.26 V above vctrl and took about 1 ns to settle after each steering edge. With the NMOS half beside it, `tup` stays within about 45 mV of vctrl and dump. The switch nodes still carry a large capacitance, mostly the gate overlap and drain junction of the shared upper half on `tdn` and of the mirror output on `tup`, so any difference between dump and vctrl is charge that moves onto vctrl at every steering edge. With vctrl free this is about 6.5 ps of static phase error for each millivolt of buffer offset at the slow corner (design runs of the pfdcp decks with 2 mV in series with the buffer input). The dump node is therefore held by a two-stage buffer in normal operation. Its NMOS and PMOS input pairs sum their mirror outputs at one high-impedance node `gb`, which drives a PMOS common-source output onto dump. The NMOS pair's load runs at the same current density as the output device, so its diode node and `gb` sit at the same voltage and the pair has no systematic offset. The PMOS pair works at the low end of the window, and its tail is steered away above vmid so that it does not pull against the NMOS pair there. A 1.9 pF Miller capacitor with a 1.75 kΩ rppd in series compensates the buffer into the 1 pF on dump. In operating points with the pump idle, dump is within 1.5 mV of vctrl from 0.35 to 0.80 V at typ, slow and fast, and within 8.6 mV at the window's ends (design runs, schematic).

Preset (active high) switches the amplifier input from vctrl to vmid and closes a single NMOS from the dump node onto vctrl, which drives the filter to vmid. The two-stage buffer cannot drive the filter's 33 pF stably, so in preset it is turned off (its tails and output sink open, `gb` pulled to vdd) and a one-stage amplifier with NMOS and PMOS input pairs of 100 µA each drives dump instead. Outside preset the one-stage amplifier's tails are open. A single NMOS passes vmid, which lies below vdd/2 at every corner. The vctrl input keeps a transmission gate, because it must follow vctrl across the whole window.

The cell has 67 transistor instances (178 with multipliers), one rppd and two cap_cmim.

## lpf

| Part | Size | Value |
|---|---|---|
| R | four rppd 1u × 10.4u in series | 11.0 kΩ |
| C1 | cap_cmim 74u × 74u, m = 4 | 32.9 pF |
| C2 | cap_cmim 16.3u × 16.3u | 0.40 pF |

R is 11.0 kΩ at typical (9.8 kΩ fast, 12.3 kΩ slow). The zero at 1/(2πRC1) is 0.44 MHz, well below the 4 MHz bandwidth. With the varactors' 0.7 pF beside C2, the ripple pole is near 14 MHz. The R-C1 node is named `vz`, so a loop bench can set it by `.ic` as `xlpf.vz`. R is four segments of the same 1 µm × 10.4 µm unit, in the same orientation, that makes up the bias block's R_ref (ten segments, five of them drawn). The contacts are therefore in the same proportion, and R/R_ref is 0.4 at every corner. The rppd of pfd, lpf and bias have their body on vss, so no deck needs a global substrate node.

## Measured figures

Every figure in this section comes from the cp bench (benches/cp.py) on the schematics of refbuf, pfd, cp, lpf and bias, one `signoff sim signoff/boltmodepll.toml cp --corner CORNER --at workers=W` run at each of typ, slow and fast on the circuits of commit 8e4a1e0 (W is 2 at typ and fast and 1 at slow; it only sets how many decks run at once). The detector, pump, filter and bias are transistors throughout, and every control bit comes from a kit inverter. A run makes sixteen ngspice decks and runs up to three at a time, each on one thread. The runs of a corner add up to about 25 CPU-minutes, and with three at a time a corner takes about 9 minutes. The bench needs lockdet and vco_core in its cells, because lockdet loads up, dn and ref as in the PLL and the stand-in takes vco_core's series rppd.

The bench measures the following.

- Pump currents are operating points with vctrl held by a bench source, at codes 1, 8 and 15 and at the bottom, middle and top of the control window (0.25 V, the middle, vdd − 0.30 V). The middle is 0.575 V at typ, 0.545 V at slow and 0.605 V at fast. The mismatch is the worst over those nine points.
- The detector runs with ref and fb through identical paths (50 Ω, a refbuf and two kit inverters of load each), first aligned, then with ref leading by 300 ps, then with fb leading by 300 ps, on the pump and a floating filter. The reset pulse is the overlap of up and dn when the inputs are aligned.
- For release_ns, hold falls through its kit inverter 1 ns before a reference edge, with fb held low and vctrl held at the middle of the window. up rises at that edge and stays high. The figure is the time from hold's 50% crossing at the pfd pin until the current into the vctrl source stays within 5% of its mean over the last 5 ns of a 30 ns run. A release at another phase of the reference waits up to one more period for its edge.
- For hold_leak_na, hold is high at code 15 while both clocks run with ref leading by 300 ps. The current into the vctrl source is averaged over six reference cycles at each of the three window points, and the worst magnitude is printed.
- For offset_ps, ref and fb arrive through the identical paths at code 8 with hold low and vctrl held at the lock voltage. Each of three runs holds fb at one skew against ref (−30, 0 and +30 ps at the sources), skips three cycles and integrates the vctrl current over the next five whole reference periods. A line fitted to the charge per cycle against the skew measured at the pfd inputs gives offset_ps (the fb-minus-ref skew of zero charge, positive when fb lags), charge_fc (the charge per cycle at zero skew, positive into vctrl) and offset_gain_ua (the slope). Steps are 1 ps. The lock voltage is 0.67 V at typ, where the lock_tr bench found mode 1 at 6.0 GHz (0.669 V). doc/vco.md gives no 6.0 GHz lock voltage at the slow and fast corners, so those take the middle of the window.
- For settle_ps, one run at code 8 with vctrl held at the lock voltage gives a lone up pulse (fb 1.5 ns late) and, two periods later, a lone dn pulse (fb 1.5 ns early). settle_up_ps and settle_dn_ps are the times from the rising 50% crossing of up or dn at the pump until the current into vctrl stays within 5% of its DC value (the operating point at the same code and voltage) up to 1.2 ns after that edge. settle_ps is the larger, and settle_share is settle_ps over the shortest reset pulse of the same run. The pump settles fast enough when settle_share is at most one third at every corner.
- For skew_gain_5 and skew_gain_20, five runs at code 8 hold fb at −20, −5, 0, +5 and +20 ps against ref at the sources, with vctrl free on the filter and a 0.8 pF cap_cmim behind an rppd of vco_core's series resistor standing in for the oscillator, starting at the lock voltage. The charge per cycle over three cycles after two, against the skew measured at the detector inputs, gives the charge per ps of skew between the ±5 ps runs and between the ±20 ps runs, each over the mean DC current at the lock voltage. The loop sees these, not the DC current, as its pump gain near lock.

| Figure | typ | slow | fast |
|---|---|---|---|
| iref from the bias block (µA) | 20.18 | 17.39 | 23.64 |
| icp_up_ua, code 8, middle of the window | 40.95 | 35.35 | 48.07 |
| icp_dn_ua, code 8, middle of the window | 40.57 | 35.08 | 47.39 |
| mismatch_pct | +4.07 | −4.76 | +4.50 |
| reset_ps | 190.5 | 272.8 | 136.2 |
| complement_skew_ps | 15.0 | 17.8 | 9.9 |
| ref_lead_ps, up minus dn width with ref 300 ps ahead | 302.1 | 301.6 | 302.2 |
| fb_lead_ps, dn minus up width with fb 300 ps ahead | 305.9 | 307.0 | 304.9 |
| preset_mv, after 1.5 µs of preset from 0.25 V | −3.09 | −5.52 | −1.21 |
| preset_early_mv, after 160 ns | −25.97 | −32.40 | −20.21 |
| release_ns (at most 10 ns) | 1.52 | 1.79 | 1.36 |
| hold_leak_na (at most 50 nA at slow) | 0.196 | 1.430 | 0.467 |
| offset_ps, vctrl held | −8.42 | −4.73 | −14.32 |
| charge_fc | +0.437 | +0.195 | +0.869 |
| offset_gain_ua | 51.9 | 41.2 | 60.7 |
| settle_up_ps | 291.2 | 434.5 | 184.1 |
| settle_dn_ps | 345.4 | 444.2 | 112.1 |
| settle_share, settle_ps over reset_min_ps (at most 1/3) | 1.81 | 1.63 | 1.35 |
| skew_gain_5, vctrl free | 0.955 | 0.818 | 0.885 |
| skew_gain_20, vctrl free | 0.990 | 0.837 | 0.924 |
| lock voltage for the offset and the pump's settling (V) | 0.67 | 0.545 | 0.605 |
| CPU (s) | 1615 | 1751 | 1704 |

At slow_cold and fast_hot the cp bench takes 0.41 V and 0.56 V, the 6.0 GHz points of mode 2 and mode 1, the modes whose ranges are centred nearest 6.0 GHz there in the vco bench's curves (design runs on 6587a1b). The cp bench was not run at those corners with them.

The pump current follows iref (vmid / R_ref), so it is lower at the slow corner, where the resistors are 10% high, and higher at the fast corner. The product with the filter's R moves only with vdd.

The up current falls toward the top of the window while the down current rises slightly, because `tup` follows vctrl and the mirror output works at a smaller source-drain voltage than its diode there. The worst mismatch is at the ends of the window and stays within 4.8% at every corner.

With identical input paths, the difference of the up and dn widths follows the input skew to within 3.2 ps either way.

The pump does not settle within a third of the reset pulse at any corner. After its steering edge the current into a held vctrl overshoots, by up to 1.46 times DC at slow (dn, 50 ps), and takes 110 to 440 ps to stay within 5%. With vctrl free the charge per ps of skew near lock is 0.82 of DC at slow, 0.88 at fast and 0.95 at typ. doc/failures.md gives the cause and the trials.

In release_ns, up rises about 1.3 ns after hold falls, which is the wait for the reference edge, and the current is then within 5% at once, at every corner.

offset_gain_ua is 16 to 26% above the mean code 8 pump current in the middle of the window at the same corner. The offset depends on the edge rates at the detector inputs, not only on the skew of their 50% crossings. A design run of the same typ deck with one kit inverter of load on fb instead of two moved it by about 3 ps. In the loop, fb passes through a copy of refbuf (spice/pll.spice) and carries the same div2_tspc load as ref, so the bench and the loop see the same input edges.

## Reference spur and static phase error

The pfdcp bench (benches/pfdcp.py) judges the specification's reference spur and static phase error rows. Each sample is one run of the script, which makes its own oscillator, operating point and transient decks at the corner and seed that signoff sets. You run it with

    signoff sim signoff/boltmodepll.toml pfdcp --corner typ --samples 4 -j 1

after `make netlist`. `--at n=29` and `--at code=8` change the modulus (default 30) and the pump code (default 10, the trimmed code).

### Mismatch

For a sample run signoff writes a header whose `.lib` lines select the kit's mismatch sections (for example `mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`) and adds `.option seed=N` with N = SIGNOFF_SEED. The kit draws each device's offsets with agauss when the deck is read, in the order of the instances. Every deck of one sample therefore starts with the same blocks in the same order, so that the pump in the operating point deck and in every transient deck is the same draw. The oscillator decks start with the oscillator and the bias, the pump decks with the bias, the pump and the filter. Whatever differs between decks (sources, loads, the stand-in capacitor) comes after them. The same seed gives the same figures (typ sample 1 gave mismatch_pct +1.373 and static_error_ps +31.381 in two separate signoff runs), and another seed gives others (sample 2 gave −2.024 and −2.247 twice).

### Method

1. Oscillator. vco_core on its transformer (spice/vco.spice) with the bias block runs 5 ns from a 50 mV kick, with vctrl fed through a 1 kΩ rppd and 15 fF (cap_cmim) on each tank node for the input of vco_buf, which is not a cell of this bench. The frequency is taken over the last 2 ns. The window's ends of each mode choose the mode whose range holds N × 200 MHz nearest its centre. A secant point and a pair 25 mV either side of the refined estimate give the lock voltage and the oscillator gain (kvco).
2. Pump currents. Operating points with vctrl held at the lock voltage give the up and down currents at the code, their mismatch and the dump node's offset from vctrl with both currents off.
3. Oscillator load. With the oscillator at rest at the lock voltage, an operating point gives its leakage on vctrl and a 10 MHz small-signal run its capacitance on vctrl. A cap_cmim of the same capacitance, sized against a 27 µm reference cap_cmim in the same run, stands in for the oscillator in the pump decks.
4. Zero charge. ref and fb arrive through identical paths (50 Ω, refbuf, two kit inverters of load), as in spice/pll.spice, on the detector, the pump at the code, the filter and the stand-in. lockdet hangs on up, dn and ref as in the PLL. vctrl starts at the lock voltage and is free. A 0 V source between the pump's output and vctrl measures the pump's charge per reference cycle after two skipped cycles, at source skews of −20, 0 and +20 ps. The skew of zero charge (oscillator leakage included) is interpolated between the two points that bracket it, in the skew measured at the detector inputs. A fourth run at that estimate refines it.
5. Spur. The fourth run goes on for two more cycles. The 200 MHz component V1 of vctrl over those two cycles, after a drift fitted to the mean of each cycle is taken out, gives beta = kvco × V1 / 200 MHz and spur_dbc = 20 log10(beta / 2).

vctrl is left free because the pump's charge per cycle depends on how far vctrl moves during the pulses. With the oscillator's capacitance behind its series rppd, vctrl moves by 14 to 18 mV peak to peak during each reset pulse, and the switch nodes tup and tdn carry part of that change from one steering edge to the next. The cp bench's offset_ps is taken with vctrl held, so it does not show this part. With the transmission gates it reads −4.5 to −16.5 ps, while the same pump with vctrl free is within 5 ps (results below), because the widths of the gates' halves were set against the free case that the loop sees. In design runs of the first cut at slow without mismatch, vctrl held by a source gave +11.6 ps, while vctrl free gave +30.7 ps.

The running oscillator is not part of the pump decks. It carries about 65 mV peak to peak at twice its frequency on vctrl, and it runs free of the reference, so that ripple meets each steering edge at another phase. In one design run at typ without mismatch, with the oscillator running 17 MHz above 6.0 GHz, the pump's charge per cycle moved between +0.1 and +1.8 fC over five cycles (smoothed over one oscillator period at each end of the cycle). In the locked loop that phase is fixed, so this term moves the static error over a range of about 35 ps, depending on the phase at which the loop locks. This bench does not include it (see the open points).

The bench prints the following figures.

| Figure | Unit | Meaning |
|---|---|---|
| mode, lock_v, kvco_ghz_per_v | –, V, GHz/V | chosen mode, lock voltage and oscillator gain |
| code, icp_up_ua, icp_dn_ua, mismatch_pct | –, µA, µA, % | pump code and currents at the lock voltage |
| dump_offset_mv | mV | dump minus vctrl with both currents off |
| cvco_pf | pF | oscillator's capacitance on vctrl at rest |
| slope_ua | µA | charge per cycle against skew at the crossing |
| ripple_mv | mV | V1, the 200 MHz component of vctrl in lock |
| static_error_ps | ps | fb minus ref skew of zero pump charge at the detector inputs, positive when fb lags |
| spur_dbc | dBc | reference spur |

### Results

Every figure below comes from the schematics of refbuf, pfd, cp, lpf, bias and vco_core (with the transformer model and its series rppd on vctrl), transistors throughout, from `signoff sim signoff/boltmodepll.toml pfdcp --corner CORNER --samples S -j 1` at N = 30 and code 10. The rows marked "none" are the runs with `--samples 0`, which give the systematic part. The rows ask for 10 samples at each corner, so the mismatch set is partial.

| Corner, sample | lock_v (V) | kvco (GHz/V) | mismatch_pct | dump_offset_mv | slope_ua | ripple_mv | static_error_ps | spur_dbc |
|---|---|---|---|---|---|---|---|---|
| typ, none | 0.6788 | 0.852 | −0.21 | −0.08 | 41.6 | 0.137 | −1.8 | −70.7 |
| slow, none | 0.4338 | 1.235 | +1.75 | −0.35 | 25.5 | 0.260 | +3.7 | −61.9 |
| fast, none | 0.5763 | 1.173 | +1.54 | +0.81 | 45.8 | 0.123 | +1.8 | −68.8 |
| slow 1 | 0.4331 | 1.221 | +1.54 | +0.97 | 25.9 | 0.232 | −13.3 | −63.0 |
| slow 2 | 0.4366 | 1.246 | +0.78 | +0.43 | 26.4 | 0.234 | −16.3 | −62.8 |
| slow 3 | 0.4274 | 1.210 | +2.24 | −1.51 | 26.0 | 0.284 | +3.0 | −61.3 |

The mode is 1 at typ and fast and 2 at slow, where mode 1 tops out at 5.91 GHz. The oscillator's capacitance behind its series rppd (cvco_pf) is 0.81 pF at typ, 1.15 pF at slow and 0.97 pF at fast.

Without mismatch the static error is within the 5 ps that the plan allows for the systematic part at every corner. The steering transmission gates and the widths of their PMOS halves set it (see cp above). The spur is −62 to −71 dBc, against −40 dBc and the −45 dBc stretch. V1 comes from the pulse that vctrl carries during each reset, although the pump's net charge per cycle is zero.

With mismatch the error spreads by about ±20 ps at slow. Design runs of the same pump decks with the lock voltage and oscillator capacitance fixed (one skew point each, the crossing taken with a slope of 27 µA at slow, 46 µA at typ and 56 µA at fast) gave −12.1, −14.7, +3.0, +20.4, +1.4 and −7.6 ps for seeds 1 to 6 at slow, −3.1, −13.4 and −3.9 ps for seeds 1 to 3 at typ, and −5.7, −9.2 and +1.9 ps at fast. Note that these seeds draw other offsets than the bench's samples, because the oscillator decks come first there. The spread follows the dump buffer's offset at about 6.5 ps a millivolt (cp above) and the detector's pulse-end skew. In the slow seed that gave +20.4 ps, up ended 12 ps before dn in the same cycle, while their rising edges were within 1 ps.

One sample took about 150 s of wall time with two ngspice processes at once.

With all of C2 at the pump output behind RSV, as the design now stands, the bench gives the figures below (design runs at 00:15 to 00:40 on the schematics of this commit, `--samples 0` and `--samples 10`). Every sample meets the static error row, the slow corner by only 0.2 ps.

| Corner | static_error_ps, no mismatch | static_error_ps, 10 samples | spur_dbc, 10 samples |
|---|---|---|---|
| typ | −0.83 | −14.9 to +17.4 | −70.7 to −68.0 |
| slow | | −17.8 to +24.8 | −62.5 to −60.1 |
| fast | +1.98 | −10.9 to +14.8 | −68.9 to −66.7 |

The cp bench at typ on the same schematics gives 40.9 µA up and 40.6 µA down at code 8, 4.1% mismatch, release from hold in 1.5 ns, 0.11 nA of hold leakage and a 188.5 ps reset pulse.

With the dump buffer's input pairs doubled (40u/1u and 80u/1u) and the PMOS pair's loads at 2u/8u, the bench gives the figures below (`signoff sim signoff/boltmodepll.toml pfdcp --corner CORNER --samples 10 -j 2 --at workers=1`, or `-j 3` at slow, design runs on the circuits of commit 8e4a1e0, schematic level). `--at workers=1` runs each sample's decks one at a time, so that `-j` alone sets how many ngspice processes run.

| Corner | lock_v (V) | mismatch_pct | dump_offset_mv | slope_ua | static_error_ps, 10 samples | spur_dbc, 10 samples | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ | 0.666 to 0.675 | −1.54 to +0.95 | −2.01 to +1.31 | 34.0 to 40.2 | −13.1 to +16.2 | −70.5 to −68.1 | 1663 |
| slow | 0.427 to 0.439 | +0.57 to +2.76 | −1.26 to +0.78 | 21.3 to 24.5 | −17.2 to +22.6 | −62.6 to −60.3 | 1622 |
| fast | 0.568 to 0.578 | −0.06 to +2.85 | −0.62 to +1.52 | 38.6 to 44.6 | −8.2 to +15.1 | −68.8 to −66.8 | 1707 |

Both rows hold at every corner, the static error at slow by 2.4 ps. The pump code is 10, so the DC current is 42 to 45 µA at slow, but the slope is only about half of it. Over the ten slow samples a least-squares fit gives about 14.5 ps of static error per mV of dump offset and 2.9 ps per % of current mismatch, with 8 ps rms left to the detector's own pulse-end mismatch. Both the low slope and the large share of the dump offset come from the capacitance of the switch nodes tup and tdn, which follow vctrl while their switches are on and give the charge back to dump afterwards (doc/failures.md, pump turn-on).

With every dump switch at 0.87 of its output switch, the bench gives the figures below (the same command with `-j 1`, design runs on the schematics of commit 7f3ff80). The systematic part comes from the bench's own free decks without mismatch, run at a fixed vctrl and code (trace runs with the kit's nominal sections, not `--samples 0`).

| Corner | static_error_ps, no mismatch, before and after | static_error_ps, 10 samples | spur_dbc, 10 samples | slope_ua | CPU (s) |
|---|---|---|---|---|---|
| typ | +5.3 → +1.4 at 0.512 V, code 9; +6.9 → +4.2 at 0.60 V, code 10; −3.5 → −0.6 at 0.697 V, code 12 | −11.7 to +18.2 | −70.3 to −67.7 | 35.7 to 42.0 | 1155 |
| slow | +3.1 → −1.4 at 0.431 V, code 10 | −21.9 to +19.5 | −62.9 to −60.6 | 22.7 to 24.8 | 1137 |
| fast | +3.5 → +1.3 at 0.571 V, code 10 | −11.3 to +13.5 | −68.9 to −67.0 | 40.3 to 45.5 | 1070 |

Each sample moved by about as much as the systematic part. Against the CI run on 8c07137 (same seeds) the ten slow samples shifted by −3.1 to −6.6 ps, so the worst sample is now sample 8 at −21.9 ps, 3.1 ps inside the row, where sample 10 held +22.6 ps before.

The cp bench on the same schematics (`signoff sim signoff/boltmodepll.toml cp --corner CORNER -j 1 --at workers=1`, design runs on 7f3ff80) gives the figures below. The slow column before the change is benches/cp.py run on the same header with the old pump swapped into the netlist (trace run, not through signoff).

| Figure | typ | slow, before | slow | fast |
|---|---|---|---|---|
| icp_up_ua, icp_dn_ua (code 8) | 40.95, 40.57 | 35.35, 35.08 | 35.35, 35.08 | 48.07, 47.39 |
| mismatch_pct, worst over the window | +4.07 | −4.76 | −4.76 | +4.50 |
| reset_ps | 191.0 | 272.8 | 273.5 | 136.6 |
| release_ns | 1.588 | 1.791 | 1.908 | 1.381 |
| hold_leak_na | 0.196 | 1.430 | 1.430 | 0.467 |
| offset_ps, vctrl held by a source | −7.39 | −4.73 | −9.76 | −16.04 |
| offset_gain_ua | 54.57 | 41.16 | 43.07 | 62.48 |
| settle_up_ps, settle_dn_ps | 344.2, 405.2 | 434.5, 444.2 | 553.5, 480.0 | 208.8, 149.1 |
| skew_gain_5, skew_gain_20 | 1.001, 1.038 | 0.818, 0.837 | 0.853, 0.874 | 0.908, 0.949 |

The DC currents do not change. The narrower dump switches raise the charge per ps of skew at slow by about 4%, but the up current now stays outside 5% of DC for 554 ps after a lone edge at slow, 119 ps longer than before, and dn for 36 ps longer. offset_ps holds vctrl with a source, which takes up the charge that the switch nodes trade with vctrl, so it does not describe the locked loop (doc/failures.md, Model against transistors). The pfdcp figures above do.

## Limits and open points

- The reset pulse misses the 80 to 150 ps range at typ (189 ps) and slow (272 ps). The two reset-delay inverters that let both b nodes discharge before reset make it longer than in the first cut. The slow-to-fast ratio of 2.0 also leaves no room for the range, which allows 1.875. A longer pulse scales the static error that pump mismatch causes.
- In preset the amplifier drives vctrl directly, but vz follows through R·C1 (363 ns). After the 160 ns preset of the start-up sequence, vctrl is 19 to 31 mV below vmid. Preset must therefore stay high through the mode search (about 1.5 µs in all), after which vctrl is within 7 mV of vmid.
- release_ns is measured at one phase of the reference only, with hold falling 1 ns before an edge.
- The static phase error is within ±25 ps in every sample of the runs above, but the spread at slow reaches −17 to +23 ps. The dump buffer's offset (about 14.5 ps a millivolt at slow) and the detector's pulse-end skew make most of it. Smaller switch-node capacitance would shrink both the offset's weight and the pump's gain deficit. A shorter reset pulse was not tried, because with the present pump it lowers the slope further at slow.
- The oscillator's second harmonic on vctrl (about 65 mV peak to peak at the varactors) changes the pump's charge with the oscillator's phase at the steering edges, by about 1.7 fC a cycle peak to peak at typ, about 35 ps of static error. The pfdcp figures leave it out, since the oscillator runs free of the reference in this bench. Only a locked run such as lock_tr includes it, at the phase where that loop locks.
- The static error at slow holds by 2.4 ps. The pump's switch-node capacitance halves the slope there and doubles the weight of every offset, so mending the pump's turn-on is the next step (doc/failures.md).
