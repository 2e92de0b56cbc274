# Control logic

pll_ctrl starts the PLL, picks the oscillator mode, trims the pump current and watches the lock. It is synthesisable SystemVerilog in rtl/, clocked by clk (the reference halved, 100 MHz). The halved feedback fbclk clocks only the frequency counters and the cycle-slip monitor. rst_n clears every flop asynchronously and is released through a two-flop synchroniser on clk. The fbclk side takes its reset from that synchronised clk-side reset through its own synchroniser. fbclk is stopped during reset (vco_en is low), so this gives the fbclk flops a reset edge even when rst_n is low from power-up, and a stopped fbclk leaves only its own counters in reset.

| File | Module | Contents |
|---|---|---|
| rtl/pll_ctrl.sv | pll_ctrl | top, input synchronisers, reset synchronisers |
| rtl/ctrl_sequencer.sv | ctrl_sequencer | start-up, search, trim, closure, reserve check, lock and failure paths |
| rtl/ctrl_registers.sv | ctrl_registers | register bus and the reset values of the table |
| rtl/mode_math.sv | mode_math | gain at lock (after four pipeline stages) and reach of a mode (after eight) |
| rtl/trim_search.sv | trim_search | pump code from the gain at lock, a four-step binary search |
| rtl/freq_counter.sv | freq_counter | both-edge fbclk counter with window synchronisers, toggle handshake and timeout |
| rtl/slip_monitor.sv | slip_monitor | running clk/fbclk cycle difference |
| rtl/sync_bits.sv | sync_bits | two-flop synchroniser |
| rtl/reset_sync.sv | reset_sync | asynchronous assert, synchronised release |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | logic clock, 100 MHz |
| fbclk | in | 1 | feedback halved, 100 MHz in lock, counter only |
| rst_n | in | 1 | asynchronous reset, active low |
| phase_ok | in | 1 | from lockdet, synchronised inside |
| in_lo, in_hi | in | 1 | from vwin, synchronised inside |
| addr, wdata | in | 4, 8 | register address and write data |
| we, re | in | 1 | register write and read strobes, sampled on clk |
| rdata | out | 8 | read data, registered, valid the cycle after re |
| bias_en | out | 1 | bias enable, high once reset is released |
| vco_en | out | 1 | oscillator, divider and buffer enable, high once the bias wait is over |
| ring_a, ring_b | out | 1 | mode select: 00 mode 0, 10 mode 1, 11 mode 2 |
| p | out | 4 | divider modulus, N − 16 |
| cp_code | out | 4 | pump current in 5 µA steps (1 to 15) |
| cp_hold | out | 1 | both pump currents off |
| preset | out | 1 | dump amplifier drives vctrl to vmid |
| locked | out | 1 | lock flag |
| lol | out | 1 | loss of lock, sticky |
| no_mode | out | 1 | no mode reaches the target and locks inside the pump window, loop parked |

Every output is a flop with a defined reset value, so none is unknown after reset.

## Registers

Writes take effect on the clk edge where we is high. Because the reset release is synchronised, a write is accepted from the third clk cycle after rst_n rises. A read returns the addressed register on rdata one cycle after re.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | p | 3:0 | 14 | divider modulus N − 16. A write restarts preset, search and trim |
| 0x1 | control (write) | 0 | | 1 restarts preset, search and trim |
| | | 1 | | 1 clears the sticky flags lol and window_out |
| 0x1 | status (read) | 0 | 0 | locked |
| | | 1 | 0 | lol (sticky) |
| | | 2 | 0 | no_mode |
| | | 3 | 0 | window_out (sticky): vctrl outside the vwin window while locked, a lock that stands without its reserve included |
| | | 4 | 0 | in_lo, synchronised |
| | | 5 | 0 | in_hi, synchronised |
| | | 7:6 | 0 | mode in use |
| 0x2 | code (read) | 3:0 | 8 | cp_code in use |
| | | 5:4 | 0 | modes tried in the present search (0 to 3) |
| 0x3 | count (read) | 7:0 | 0 | last 128-cycle both-edge count minus 128, clipped to 0..255 (128 at the target) |
| 0x4, 0x5, 0x6 | f0[0..2] | 7:0 | 71, 88, 120 | frequency of mode 0, 1, 2 at vmid: 4800 MHz + 12.5 MHz × value |
| 0x7, 0x8, 0x9 | gain0[0..2] | 7:0 | 117, 121, 171 | gain K0 of mode 0, 1, 2 at vmid: 8 MHz/V × value |
| 0xA, 0xB, 0xC | slope[0..2] | 7:0 signed | −67, −66, −10 | gain slope K1 of mode 0, 1, 2: 2 MHz/V × value per 100 MHz above vmid |
| 0xD | span_up | 7:0 | 174 | control window above vmid, vdd − 0.30 V − vmid: 2 mV × value |
| 0xE | span_down | 7:0 | 151 | control window below vmid, vmid − 0.25 V: 2 mV × value |
| 0xF | reserve | 7:0 | 54 | reserve kept from each window edge: 2 mV × value |

The reset values of addresses 0x4 to 0xF are localparams at the top of rtl/ctrl_registers.sv. They are the table that boltmodepll.fit.fitted_table derives from the typical fit of the schematic (`signoff sim build/model/model.toml model --corner typ`, run build/model/run_typ), and the model bench prints the same values as its table lines. f0 is each fitted curve's frequency at vmid (0.553 V). K0 and K1 are a least-squares line of the gain against frequency over 200 MHz either side of f0, because the gain peaks near vmid and a line through the gain at vmid would overstate it at the lock points. The spans follow from vmid and the control window of 0.25 V to vdd − 0.30 V, and the reserve from vwin_lo (0.357 V). When the fit changes, write the values of fitted_table into the localparams and rerun the logic bench.

The table serves the search alone. The trim takes its gain from a line of its own, which is not a register (see Trim rule).

## Arithmetic

All decisions use integers in the frequency unit u = 100/128 MHz (0.78125 MHz), in which the target N × 200 MHz is 256 N, a 128-cycle both-edge count c stands for N c, and the table frequency is f0u = 6144 + 16 f0. The offset of a mode from the target is

- from the table: Δ = 256 N − 6144 − 16 f0
- from a 128-cycle both-edge count c: Δ = N (256 − c)
- from a 64-cycle both-edge count h: Δ = N (256 − 2 h)

The mean gain between vmid and the lock point, in units of 1/128 MHz/V, is S = 1024 K0 + K1 Δ, with K0 and K1 the register values of the mode. The gain that the trim assumes at lock, in units of 1/64 MHz/V, is G = 512 T0 + T Δ, with T0 and T from the part of the mode's trim line that holds Δ (T0_down and T_down when Δ < 0, T0_up and T_up from 0 up to the knee, T0_far and T_far from the knee on).

A mode reaches the target within a span s (in 2 mV units) when S > 0 and 50000 |Δ| ≤ S s. The span is span_up when Δ ≥ 0 and span_down when Δ < 0. It reaches the target in the window when this holds with s = span, and with reserve when it holds with s = span − reserve (0 if negative). The test is the trapezoid rule on a gain that moves linearly with frequency.

## Trim rule

The trim sets the pump code from the gain it assumes at lock, G = 512 T0 + T Δ, where Δ comes from the 128-cycle both-edge count of the mode that is closed, c256 = rising plus falling fbclk edges in 128 clk cycles (256 at the target). The code is the integer in 1 to 15 nearest to P N / (30 × 5 µA × K), with K = G / 64 MHz/V and the aim P = 49.8 µA × 0.886 GHz/V:

- if G ≤ 0, the code is 15
- otherwise the code is 1 plus the number of j in 1 to 14 for which (2 j + 1) × 150 × G ≤ 5647718 N

A tie rounds up. The trim lines are localparams in rtl/mode_math.sv. Each mode has a line below vmid's frequency (Δ < 0), one from vmid's frequency up to its knee (0 ≤ Δ < knee) and one from the knee on (Δ ≥ knee), each with its own T0 and slope. Only mode 1 has a far line; the knee of modes 0 and 2 (65535) is beyond any Δ, so their up line holds at every offset above vmid.

| Mode | T0_down | T_down | T0_up | T_up | Knee | T0_far | T_far | G 100 MHz below vmid | G at vmid | G 100 MHz above vmid | G 200 MHz above vmid |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 175 | 0 | 175 | −188 | none | | | 1400 MHz/V | 1400 MHz/V | 1024 MHz/V | 648 MHz/V |
| 1 | 98 | 24 | 141 | −92 | 160 (125 MHz) | 132 | −124 | 736 MHz/V | 1128 MHz/V (784 just below) | 944 MHz/V | 560 MHz/V |
| 2 | 114 | −4 | 114 | 0 | none | | | 920 MHz/V | 912 MHz/V | 912 MHz/V | 912 MHz/V |

Mode 0 never locks below vmid's frequency and mode 2 never above it at any fitted corner, so those sides keep the other side's T0 with no slope. For example, at N = 30 mode 1 reading c = 252 gives Δ = 120, G = 61152 (956 MHz/V) and code 9; reading 248 gives Δ = 240, past the knee, G = 37824 (591 MHz/V) and code 15; and at N = 29 mode 1 reading 261 gives Δ = −145, G = 46696 (730 MHz/V) and code 12. The slopes must stay within ±400, so that G fits mode_math's 26 bits.

G is the gain for which the aim gives a good code, not the oscillator's gain. Both the oscillator's gain at lock and the pump's charge per ps of skew move with the lock point and the corner, and a count does not tell them apart. At ff, 125 °C and 1.20 V, mode 1 at N = 29 locks at 0.408 V with 0.713 GHz/V, and the pump there gives 0.75 of its DC current per ps of skew at code 11. At ff, −40 °C and 1.26 V (fast) the same mode and modulus lock at 0.407 V with 0.921 GHz/V and 0.95 of the DC current. A T0 of its own on each side lets mode 1's lower line sit near 0.75 GHz/V, where mode 1 locks below vmid's frequency on fast silicon at 125 °C, without moving the codes above vmid.

Mode 1's far line serves typical silicon at 120 to 125 °C. There the bands sit about 70 MHz under their 27 °C position, mode 1 at N = 30 reads 247 to 249 and locks near vwin_hi, at the top of its curve, where its gain has fallen to 0.47 to 0.50 GHz/V (tt, 125 °C: 0.749 V and 0.502 GHz/V at 1.14 V, 0.778 V and 0.484 GHz/V at 1.17 V; 0.798 V and 0.481 GHz/V at 1.20 V and 120 °C). Fast silicon at 125 °C and 1.26 V reads mode 1 at N = 30 as 251 to 253 (Δ 90 to 150) with 0.863 GHz/V and needs code 11 or less there (5.60 MHz at 251). The up line, fitted to hold both, assumes 740 to 830 MHz/V at the hot typical counts and gives codes 11 and 12 (2.48 to 2.53 MHz at code 11); the far line gives codes 14 and 15 (3.10 to 3.44 MHz). The knee lies between the two: no fitted corner reads mode 1 from Δ = 160 on except typical silicon, which at 27 °C reads 249 to 251 at N = 30 (Δ 150 to 210) with 0.744 GHz/V and gets codes 11 to 14 (3.89 to 5.03 MHz).

`build/venv/bin/python tools/trim_sweep.py fit` searched T0 and the slope of each part of each mode's line on the fits in tests/cases/trim, with the knees of mode_math, for the largest worst-case distance of the bandwidth from 2.5 and 6 MHz (peaking above 2 dB counting as a miss), then over two counts either side, then for the largest mean distance. It judges every mode whose lock point lies in the pump window (0.25 V to vdd − 0.30 V) at N = 29 and 30, each with the count at vmid and one count either side, which covers the start phases (a phase moves the reading by about half a count). The bandwidth counts where the lock can stand (fit.standing_modes: inside vwin or within 10 mV outside it, an allowance for vwin's offset and the fit's lock voltage, or outside it with no mode on its reserve side that locks inside) and the peaking everywhere, as in the model bench. The fits hold the five corners; typ_hot (tt, 1.20 V, 125 °C), typ_hot_1v14 and typ_hot_1v17 (tt, 125 °C, 1.14 and 1.17 V) and typ_120c (tt, 1.20 V, 120 °C); and fast silicon at 125 °C with the passives at bcs at 1.20 and 1.26 V (fast_hot_mid, fast_hot_high), so that fast_hot, fast_hot_mid and fast_hot_high span the supply range at ff and 125 °C. The search kept the lines below vmid and up to the knee as they were (the fit's mode 2 line below vmid, T0 111 and slope −8, has the same worst case and was not taken).

The next table gives the loop model on those fits (boltmodepll.loopmodel, each lock point with its own oscillator gain and pump gain, doc/loopmodel.md), from `tools/trim_sweep.py report` with the lines above, against mode 1 without its far line, the trim before it. The worst case is the standing case nearest an end of 2.5 to 6 MHz on a logarithmic scale.

| Corner | Bandwidth where the lock can stand | Worst case | Inside the row by | Peaking at most | Worst case without the far line |
|---|---|---|---|---|---|
| typ | 3.182 to 5.026 MHz | N = 30, mode 1, code 14 | 19.4% under 6 MHz | 1.289 dB | 3.182 MHz, N = 29, mode 0, code 10 |
| slow | 2.782 to 4.921 MHz | N = 29, mode 1, code 9 | 11.3% over 2.5 MHz | 1.586 dB | the same |
| fast | 3.483 to 5.526 MHz | N = 30, mode 1, code 8 | 8.6% under 6 MHz | 1.434 dB | the same |
| slow_cold | 3.049 to 4.206 MHz | N = 30, mode 2, code 10 | 22.0% over 2.5 MHz | 1.218 dB | the same |
| fast_hot | 2.964 to 4.333 MHz | N = 29, mode 0, code 7 | 18.6% over 2.5 MHz | 1.660 dB | the same |
| typ_hot | 2.985 to 4.139 MHz | N = 29, mode 1, code 8 | 19.4% over 2.5 MHz | 1.720 dB | 2.448 MHz, N = 30, mode 1, code 11 |
| fast_hot_mid | 3.050 to 4.475 MHz | N = 29, mode 1, code 12 | 22.0% over 2.5 MHz | 1.759 dB | the same |
| fast_hot_high | 3.895 to 5.080 MHz | N = 30, mode 1, code 10 | 18.1% under 6 MHz | 1.523 dB | the same |
| typ_hot_1v14 | 3.209 to 4.755 MHz | N = 29, mode 1, code 11 | 26.2% under 6 MHz | 1.701 dB | 2.529 MHz, N = 30, mode 1, code 11 |
| typ_hot_1v17 | 3.040 to 4.216 MHz | N = 29, mode 1, code 8 | 21.6% over 2.5 MHz | 1.685 dB | 2.477 MHz, N = 30, mode 1, code 11 |
| typ_120c | 2.997 to 4.158 MHz | N = 29, mode 1, code 8 | 19.9% over 2.5 MHz | 1.655 dB | 2.486 MHz, N = 30, mode 1, code 11 |

Two counts either side of the count at vmid, mode 1 reaches 3.5% outside the row up to the knee, 1.8% outside it beyond the knee and 20.3% outside it below vmid, so the margin covers one count of reading error and not two.

No count-only line holds mode 0 at slow_bcs (ss, 1.14 V, 125 °C, bcs) as well. There mode 0 at N = 30 locks at 0.739 V with 0.428 GHz/V and reads 249 to 251, the counts at which mode 0 at N = 29 at fast_hot_high locks at 0.730 V with 0.768 GHz/V, and the two need codes that no one line gives: code 15 gives 2.78 MHz at slow_bcs and 6.56 MHz at fast_hot_high. With the lines above slow_bcs gives 1.796 to 2.121 MHz and up to 2.240 dB there (mode 0 is its search's backup, not its choice, since mode 1 locks inside vwin), and 2.429 MHz in mode 0 at N = 29 (crossings_trim in signoff/pending).

## Sequence

| Step | Cycles | Outputs | Leaves when |
|---|---|---|---|
| bias and plan | 16 | bias_en 1, vco_en 0, cp_hold 1, preset 0 | the bias wait is over and the table has been judged |
| preset | 16 | vco_en 1, cp_hold 1, preset 1, rings of the mode to be counted | always, to a count, or straight to closed for a backup that has locked |
| first count | 64 + 16 to the midpoint decision, or 128 + 6 | as preset | midpoint decision or full count |
| second count | 128 + 6 | rings of the second mode | count is in |
| judge and trim | 16 | | code is set |
| closed | up to 300 | cp_hold 0, preset 0 | lock condition met, or failure |
| locked | | locked 1 | lol or restart |
| no mode | | no_mode 1, cp_hold 1, preset 1 | restart |

The plan judges the three modes by the table at N while the bias settles (after a restart it takes 13 cycles). A mode is a candidate when it reaches the target in the window. Candidates that reach it with reserve come first, and within each group the smaller |Δ| comes first (the lower mode on a tie). The first candidate is the mode counted first. With no candidate, no_mode is set at once.

The first count opens two windows together, 64 and 128 cycles long. When the 64-cycle count h is in, the mode is judged with reserve on that reading. If it fails, the 128-cycle window is dropped and the neighbour toward the target (mode + 1 when Δ ≥ 0, mode − 1 when Δ < 0) is counted for 128 cycles. The mode that is left becomes the backup when its reading still reaches the target in the window, and is ruled out for this search when it does not. If there is no such neighbour, the mode keeps its 128-cycle count and is closed when its reading reaches the target in the window, and no_mode is set when it does not. At the slow corner with N = 30, the typical table predicts mode 1, which reads about 5.69 GHz at vmid there (about 310 MHz short of the target, where the table allows about 210 MHz inside the reserve), so the search moves to mode 2 after 0.80 µs.

The midpoint test judges the reading against the mode's reach and not against the target count. A reading at vmid is expected to be off the target by as much as the lock voltage is off vmid (mode 1 at N = 30 reads about 62.9 of 64 at typical and locks at 0.654 V, 144 mV inside vwin_hi), so a fixed distance from the target would reject the right mode. The reserve serves as the margin here, so that a mode which only just reaches the target by the table's gain is left after 0.8 µs for its neighbour rather than failing 3 µs after closure.

A reading h above 128 is judged as h + 1, that is Δ = N (254 − 2 h). The count opens while preset is still raising vctrl, because the preset amplifier drives vctrl while vz follows through R1·C1 (about 300 ns). In the model's cold starts vctrl is 42 to 48 mV short of vmid when the count opens at every corner, so the reading comes out about half a count low. For a mode above the target that makes the mode look nearer than it is. One count covers this bias with half a count to spare for the count's own quantisation. A reading at or below 128 is already pessimistic and is judged as read. At the fast corner with N = 29, mode 1 runs at 6.025 GHz at vmid (132.97 of 64) and locks at 0.372 V, 3 mV below vwin_lo. Judged as read, its midpoint count of 132 passed, and the reserve move after closure put the lock at 6.7 µs. With the extra count the search leaves mode 1 at the midpoint and locks in mode 0 at 4.34 µs. The cost falls on a mode that only just keeps its reserve, which is now left for its neighbour and locks about 0.8 µs later than it would have.

A second count (a neighbour, a mode on the reserve side, a backup, or a next-nearest mode after a failure) must reach the target in the window by its own 128-cycle reading. A mode that does not is ruled out for this search, and the search returns to the backup if there is one, or sets no_mode if not. A second count is not judged with reserve, because a count at vmid with the table's gain cannot resolve the reserve (the lock voltage is known to about 100 mV), and the reserve is checked on vctrl once the loop has settled. The 128-cycle count of the mode that is closed sets the trim.

Closing the loop lowers preset and cp_hold. The lock condition is phase_ok high for 64 consecutive clk cycles with the running cycle difference within ±1.

## Reserve check

Each time the lock condition is met, in_lo and in_hi are checked. With both high, locked rises. If either is low, vctrl sits within the reserve of a window edge, and a lock there lacks the margin that temperature needs (about 105 mV of lock voltage). A lock inside vwin is preferred, so the logic keeps this lock as the backup, with its mode and code, and moves to the mode on the reserve side (mode − 1 when in_lo is low, mode + 1 when in_hi is low). That mode is judged by its own count and lock alone, and the table plays no part. It relocks through preset, a 128-cycle count, trim and closure, and vwin is checked again at its lock condition. Its count must reach the target in the window, or the mode is ruled out and the loop returns to the backup without closing it. A failed closure there also returns to the backup.

A mode is spent once it has been closed in this search or ruled out by its own count, and the logic never moves to a spent mode on the reserve side. A mode that was only left at the midpoint is not spent, so it can be closed later. When the mode on the reserve side is spent or does not exist, the lock stands without its reserve: locked rises and window_out is set at once.

A return to a backup that has locked skips the count and trim. After preset the loop closes at once with the backup's code, and its lock condition raises locked whatever vwin shows. A backup left at the midpoint is counted, trimmed and closed like any second mode.

no_mode therefore rises only when no mode reaches the target and locks: the plan finds no candidate, a count leaves no mode that reaches the target in the window and no backup, or closures fail with no backup left (see the failure rule below).

After locked, vwin leaving its window sets window_out and nothing else.

## Lock and loss of lock

A slip monitor compares a free-running clk count with a Gray-coded fbclk count synchronised into clk. Its baseline is taken once phase_ok has held for 8 consecutive clk cycles after closure, and is never cleared after that until the next closure. Cycles gained or lost while the loop pulls in from vmid (up to about 100 MHz off) therefore do not count, and a loop that never shows phase_ok is caught by the 3 µs timer instead. The running difference must stay within ±1. When it reaches 2, lol is set and stays set until it is cleared through the control register or by reset.

The difference counts fbclk cycles, each two reference cycles, so lol needs two fbclk cycles (four reference cycles) lost or gained after the baseline, give or take one fbclk cycle for where the synchroniser samples.

| Event | Before the first lock in a mode | After locked |
|---|---|---|
| running difference reaches 2 after the baseline | lol set, failure | lol set, locked cleared, search restarts |
| no lock condition 300 cycles (3 µs) after closure | failure | |
| vwin outside its window at the lock condition | reserve check: a move to the reserve side, or locked with window_out | window_out set |

A failure returns to the backup when there is one. Otherwise it moves to the next candidate of the plan that has not been counted, through preset and a 128-cycle count, if only one mode has been closed so far in this search, and sets no_mode if not. With no_mode the loop stays parked (cp_hold and preset high) and locked never rises. A write to p or a restart through the control register starts a new search from the plan and clears no_mode.

## Counter

Each frequency counter has a rising-edge counter and a falling-edge counter in the fbclk domain. Each has its own two-flop window synchroniser from the clk-domain window flop. When both synchronised windows are low, the fbclk side toggles a done flag, which returns through a two-flop synchroniser. If it has not returned 8 clk cycles after the window closed, the count is taken as 0, so a stopped fbclk cannot hang the search. At 100 MHz the handshake takes 5 to 7 cycles.

## Cold-start budget

At the slow corner with N = 30 the typical table predicts mode 1, which tops out at 5.92 GHz there, so mode 2 is needed.

| Step | µs |
|---|---|
| reset release and bias | 0.17 |
| preset | 0.16 |
| first count, abandoned at the midpoint | 0.80 |
| neighbour count | 1.34 |
| judge and trim | 0.16 |
| settling from vmid (planned) | 1.6 |
| lock detection | 0.64 |
| total | 4.87 |

The steps up to closure (2.63 µs) come from an Icarus run of the RTL in a simple behavioural loop with every mode 2.5% slow, N = 30. When the predicted mode is kept, the loop closes 1.83 µs after reset release. The trim starts from the gain at lock while the reach of a second mode is still being judged, and its code is dropped if the mode fails. The settling figure is the plan's, and the model's cold-start run gives the measured total at each corner.

The table below is the real-number model's cold start at the fast corner with N = 29 (model, parameters fitted to the schematic at fast in build/model/run_fast, run with boltmodepll.svmodel.run). Mode 1 locks there 3 mV below vwin_lo. The first column is the RTL that judged the midpoint reading as read, the second the RTL in rtl/.

| Step | µs, reading as read | µs, above-target reading + 1 |
|---|---|---|
| reset release, bias and plan | 0.19 | 0.19 |
| preset | 0.16 | 0.16 |
| first count, mode 1 (reads 132 of 64) | 1.35, full count | 0.80, left at the midpoint |
| judge and trim | 0.14 | |
| closed in mode 1 until the lock condition at 0.372 V | 1.58 | |
| reserve move, preset | 0.16 | |
| count of mode 0 | 1.35 | 1.35 |
| judge and trim | 0.14 | 0.14 |
| closed in mode 0 until locked | 1.63 | 1.70 |
| total | 6.70 | 4.34 |

Each closed step is about 1 µs of pull-in from an arbitrary phase plus the 64-cycle lock condition.

### Start phase

The oscillator's phase when the first count opens is not set by the logic, and a reading that falls near a count boundary comes out one count apart for different phases. The model's cold start therefore runs six start phases, with 0, 5, 10, 15, 20 and 25 cycles added to the oscillator's phase when it starts (one count interval at N = 30), and the model bench's lock_us is the slowest of them. The table gives the slowest start at each corner and N from design runs of boltmodepll.svmodel.cold_starts on the RTL of commit b788be2 (model, parameters of the model bench's fits on commit e6650a8, schematic with the extracted div23_cml). The model bench made no parameters at fast_hot, where lockdet gives no window, so that corner has no cold start.

| Corner | N = 29, slowest start | N = 30, slowest start | Modes locked |
|---|---|---|---|
| typ | 3.455 µs (25 cycles) | 3.705 µs (0 cycles) | mode 1 at both N |
| slow | 3.925 µs (10) | 4.575 µs (0) | mode 1 at N = 29, mode 2 at N = 30 |
| fast | 4.315 µs (15) | 3.515 µs (25) | at N = 29 mode 1 from starts 0 and 5 (midpoint 131), mode 0 from the others (midpoint 132); mode 1 at N = 30 |
| slow_cold | 3.755 µs (10) | 4.605 µs (15) | mode 1 at N = 29, mode 2 at N = 30 |
| typ_hot (tt, 1.20 V, 125 °C) | 3.895 µs (0) | 3.575 µs (0) | mode 1 at both N |

Every start at these corners locks with one closure (a second one would take it past 6 µs), in a mode whose lock point on the fit's curve lies inside vwin. On typical silicon at 125 °C the bands sit about 70 MHz under their 27 °C position, and at N = 30 mode 1 and mode 2 can both lock within about 20 mV of a vwin threshold. On the typ_hot fit mode 1 reads 124 at every start and locks at 0.783 V, 15 mV inside vwin_hi. Where the reading falls on a count boundary instead (the logic bench's hot_bands and hot_low_vdd cases on the typical fit), a start that closes a mode outside vwin first needs a move to the reserve side and a second closure, and locks 7.08 to 7.75 µs after release, over the 5 µs of the cold-start row. A count cannot settle the choice before closure there: a 128-cycle count resolves 23 MHz, about 25 mV of lock voltage on the table's gain, and the reset table's gain of mode 1 is 19% above the typ_hot fit's (gain0 121 against 102).

## Synthesis

`make synth` runs rtl/synth.ys in Yosys. It reads rtl/ with read_slang, runs synth -top pll_ctrl, and fails on any latch or any problem that check reports. The RTL uses only flops with asynchronous reset and has no initial block. The generic netlist has 9636 cells, of which 1446 are flops (`make synth` on commit b788be2), and `verilator --lint-only -Wall` reports nothing.

Every register-to-register path holds at most one adder or comparator of up to about 30 bits, so that the logic meets 100 MHz at the slow corner. Mapped onto the kit's slow library (1.08 V, 125 °C) by Yosys and ABC and timed by OpenSTA with a 5% late derate, ideal clocks and no wires, the worst clk path has 2.46 ns of slack (7.34 ns) and the worst fbclk path (125 MHz) has 3.06 ns. The mapped logic is 8485 cells and 0.14 mm². These figures were taken before the reserve check lost its fallback to the first mode (19 flops fewer), before the midpoint's extra count (150 generic cells more, a 10-bit comparison and a multiplexer ahead of the subtraction) before the backup and the spent modes of the reserve check (64 generic cells and 4 flops more) and before mode 1's far trim line (a 16-bit comparison with the knee ahead of each mode's line select; `make synth` passes its latch and check tests, cell count not read), and were not rerun. They are estimates before placement and do not stand for the flow's figures.

Two clock domains meet in the logic. Every crossing is a two-flop synchroniser (window, done toggle, Gray-coded fbclk count, reset) or a bus that is stable while the synchronised toggle qualifies it (the counts). A timing flow must treat clk and fbclk as asynchronous. The falling-edge counters are clocked on the falling edge of fbclk.

## Reset test

benches/reset.py compiles tb/reset_tb.sv with rtl/ in Icarus. The testbench drives every input, runs both clocks, asserts rst_n, and checks every output bit for x or z twice during reset, just after release, and 3 and 23 cycles after it. The script compares the outputs checked with the output ports declared in rtl/pll_ctrl.sv and fails when one is missing, when the simulator fails, or when a line cannot be parsed.

| Figure | Meaning | Result |
|---|---|---|
| reset.unknown | output bits found x or z in any check | 0 |
| reset.checked | outputs checked | 12 |

The results come from `signoff sim signoff/boltmodepll.toml reset --corner typ` on this RTL. A copy with rdata's reset removed gives reset.unknown = 8.

## Logic bench

The self-checking bench (benches/logic.py) runs this RTL inside the real-number block models with the typical parameters fitted to the schematic (model/typ.params), and one case on the fit at tt, 1.20 V, 125 °C (tests/cases/typ_hot.params). The cold starts and the cases at the 125 °C band position run at six start phases each. All 20 cases pass, so it prints failures = 0 (`signoff sim signoff/boltmodepll.toml logic --out build/runs/logic` on the tree of this change, with mode 1's far trim line).

Cold start at N = 30 locks in mode 1 with code 12 or 14 (readings 250 and 249) at 3.555 to 3.685 µs over the six start phases, and at N = 29 in mode 1 with code 11 at 2.675 to 3.365 µs, in the mode that the reset table predicts and inside vwin. With the bands × 0.98 at N = 30 the search leaves mode 1 at the midpoint and locks in mode 2 at 4.355 µs, and with the bands × 1.0270 at N = 29 (mode 1's lock 12.5 mV below vwin_lo) it leaves mode 1 and locks in mode 0 at 4.115 µs. With the bands × 0.900 no mode reaches 6.0 GHz inside the pump window, so no_mode is set at 5.635 µs and locked never rises. With the bands × 0.913 only mode 2 reaches the target, 30 mV above vwin_hi, and with no mode above it that lock stands (locked at 5.255 µs, window_out set).

At the 125 °C band position every start locks. With the bands × 0.988 (hot_bands) five starts read 123 at the midpoint and lock in mode 2 at 3.865 to 4.505 µs, and one start reads 124, closes mode 1, finds it above vwin_hi and moves to mode 2 (7.035 µs). With mode 1 locking 15 mV inside vwin_hi and mode 2 15 mV below vwin_lo (hot_low_vdd) two starts lock in mode 1 at once (3.565 and 3.575 µs) and four close mode 2 first and return to mode 1, which the midpoint had left (7.655 to 7.905 µs). On the typ_hot fit every start locks in mode 1 at 3.685 to 3.745 µs. doc/model.md lists every case with its result.

## Logic fault

tests/faults/midpoint_half_count.patch feeds the midpoint judgment the 64-cycle count as if it were a 128-cycle count. The reading then looks about half the target frequency and the first mode is abandoned, and ruled out, whenever the oscillator runs near the target. Applied to a copy of commit b788be2, it raises the logic bench's failures from 0 to 50, with 9 of 20 cases failing (benches/logic.py in that copy, 199 s of CPU). At N = 30 every start closes mode 2 and locks below vwin_lo, with mode 1 ruled out, so cold_n30 fails its vwin check and hot_low_vdd, hot_fit and reserve_back fail at every start. At N = 29 the search counts mode 2 and parks, so cold_n29 never locks, and rewrite_p, fast_bands, drift and reserve fail because the PLL does not lock as they need before their stimulus.
