# Crossings

The three sign-off corners move process, supply, temperature and the passives together: slow is ss at 1.14 V and 125 °C with res, cap and hbt at wcs, and fast is ff at 1.26 V and −40 °C with bcs. The specification allows 1.14 to 1.26 V and −40 to 125 °C with any process and passive corner, so four crossings are run once outside CI, each with every block's shortest bench:

| Crossing | Process | vdd | Temperature | res, cap, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | −40 °C | wcs |
| fast_hot | ff | 1.14 V | 125 °C | bcs |
| slow_bcs | ss | 1.14 V | 125 °C | bcs |
| fast_wcs | ff | 1.26 V | −40 °C | wcs |

slow_bcs and fast_wcs are the slow and fast corners with the passives turned against the transistors.

## Running

```
make -j 2 crossings
```

runs every bench at every crossing and writes each run's log to `build/crossings/BENCH-CROSSING.log` and its folder to `build/crossings/BENCH-CROSSING/`. A run whose rows miss is kept, and the target prints every row line at the end. It fails where a run gave no figures, which on 2e86051 are the divider at slow_cold and slow_bcs and the leaves bench at fast_hot (below). The set took about two and a half CPU-hours here, most of it in the cp bench (930 to 1010 s a crossing), the cml bench (up to 970 s) and the divider bench (about 400 s).

The corners come from crossings/boltmodepll.toml and crossings/div23_cml.toml. Each includes the project's configuration of the same name and adds, as `[[corner]]` entries, the crossings that its locked limits lack: slow_bcs and fast_wcs for the loop, whose limits now hold slow_cold and fast_hot, and fast_hot, slow_bcs and fast_wcs for div23_cml, whose limits hold slow_cold. `signoff validate` accepts both. They are outside signoff/, so `make signoff` and CI never run them, and the locked limits are unchanged. A bench is run at a crossing with `signoff sim crossings/boltmodepll.toml BENCH --corner slow_cold`.

Some benches need a setting at a corner they do not know:

| Bench | Setting at a crossing | Reason |
|---|---|---|
| cp | `--at lock_mv=545`, or 605 at fast_wcs | The bench keeps a lock voltage for typ, slow and fast only. The crossings take the middle of the control window at their supply, as slow and fast do. |
| divider | `--at fin_mhz=6600,6200,LOW` | The bench's lowest input is 3% under the corner's lowest mode frequency, which the vco bench at the same crossing gives (fmin_ghz). |
| pfdcp | `--samples 0` | One run without mismatch in place of ten samples. signoff sim takes no single sample (0, or 2 and more), so the run is the nominal device set. |
| cp, leaves, pfdcp, cml | `--at workers=1` | one ngspice process a run, so that `-j` alone sets the load |

Every figure below is from the design runs of `make crossings` on commit 2e86051, which has the circuits of 143d154. The runs were made target by target with the same rules, two at a time. The extra divider and cml runs at single inputs are `signoff sim` runs on the same commit with the `--at` settings given beside them. Blocks are schematics with estimated wire loads, except div23_cml, which is its extracted layout in the vco, divider, clkout and cml benches. These runs predate div_buf, the divider's clock buffer that now sits between vco_buf and div23_cml, so the vco, divider and clkout benches at the crossings have not been run with it. The typ, slow and fast columns are the figures of the block documents, for comparison.

## Results

### bias

| Figure | Limit | typ | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| start_ns (bias_start) | at most 500 | 63.2 | 54.5 | 60.6 | 87.9 | 42.5 | 48.2 | 69.6 |
| ib_xc_ua | | 100.2 | 118.4 | 95.1 | 63.0 | 166.8 | 156.2 | 71.8 |
| iref_ua | | 20.09 | 17.29 | 23.54 | 17.27 | 21.55 | 21.22 | 19.38 |
| iref_replica_ratio | | 0.996 | 1.010 | 0.995 | 0.982 | 1.033 | 1.019 | 0.996 |

The beta multiplier's current falls with the resistor and rises with temperature, and the sign-off corners move the two against each other. At the crossings they add up, so ib_xc (four units) spans 63 to 167 µA against 95 to 118 µA at the corners. Every current of the oscillator, its buffer and div23_cml follows it. iref, which the pump copies, follows vmid over R_ref and stays within 17.3 to 21.6 µA.

### inverter

The inverter bench gives the bound that clkout's stages work against (doc/clkout.md).

| Figure | typ | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| trip_v | 0.611 | 0.577 | 0.648 | 0.572 | 0.590 | 0.577 | 0.648 |
| delay_fo1_ps | 22.4 | 29.8 | 16.5 | 28.9 | 20.8 | 29.8 | 16.5 |
| gain_small_fo1 | 1.61 | 1.17 | 2.32 | 0.73 | 2.08 | 1.17 | 2.32 |
| gain_small_fo2 | 0.95 | 0.70 | 1.36 | 0.44 | 1.22 | 0.70 | 1.36 |

At slow_cold a kit-length sg13_lv inverter has less than unit gain at 6 GHz even at fanout 1 (0.73), against 1.17 at slow. The passives do not move the inverter, so slow_bcs and fast_wcs repeat slow and fast.

### vco

| Figure | Limit | typ | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| fmin_ghz (tuning_low) | at most 5.76 | 5.398 | 5.293 | 5.506 | 5.261 | 5.507 | 5.639 | 5.144 |
| fmax_ghz (tuning_high) | at least 6.04 | 6.631 | 6.392 | 6.871 | 6.368 | 6.721 | 6.850 | 6.338 |
| overlap_mhz (mode_overlap) | at least 0 | 175 | 97 | 226 | 151.6 | 70.3 | 29.7 | 242.9 |

The three rows hold at every crossing. At slow_bcs, with the capacitors at bcs, the bands sit highest and the overlap of two modes falls to 29.7 MHz. At slow_cold the tail current is 63% of nominal and the primary swings only 0.07 V a side at the bottom of mode 2 and 0.10 to 0.14 V a side at 6.0 GHz, where mode 1 ends at 5.929 GHz and N = 30 needs mode 2. The divider bench's source assumes at least 0.15 V a side there (doc/divider.md), so slow_cold also has a divider run at that swing (below).

### leaves

| Figure | Planned | typ | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| window_ps | 40 | 40.15 | 53.40 | 28.16 | 68.25 | no window | 43.43 | 29.38 |
| vwin_lo_v | 0.2958 vdd | 0.3573 | 0.3397 | 0.3748 | 0.3397 | 0.3391 | 0.3394 | 0.3751 |
| vwin_hi_v | 0.6625 vdd | 0.7980 | 0.7587 | 0.8375 | 0.7587 | 0.7578 | 0.7581 | 0.8379 |

vwin's thresholds are fractions of vdd and do not move with temperature or the passives, so every crossing at 1.14 V repeats slow and fast_wcs repeats fast. The fast_hot thresholds were read from the bench's own vwin runs with boltmodepll.leaves (vwin_figures), because the bench stopped in its lockdet part before printing.

At fast_hot lockdet never raises phase_ok, so the bench stops ("phase_ok was already low before the failing cycle") and prints no figure. A probe run of the bench's ref-leading deck with lockdet's inner nodes saved (ngspice on the deck that the bench wrote, first 30 ns) shows the cause. With the two detector outputs rising together, the sampling clock `k` rises at about the time that the NAND stage's node `sx` is only half discharged, and the dynamic node `sy` is left at 0.47 V, so `bads` stays high in every cycle. The data path (0.3u/0.3u NMOS stacks) has lost its lead over the clock path (the NOR and the 5u/0.5u inverter), and the window is zero or negative there. At slow_cold the same difference gives 68 ps. The control logic would therefore never see phase_ok at fast_hot.

### clkout

The clkout bench drives vco_buf at 0.33 V a side and loads clk_out with the 200 fF spine (doc/clkout.md). The specification's duty_cycle row (45 to 55%) and the stretch output_swing row (at least 90%) read these figures from the loop bench. This bench is their block-level check.

| Figure | Row | typ | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| duty_pct_5g8 | 45 to 55 | 50.89 | 51.00 | 65.53 | 50.94 | 51.31 | 51.04 |
| duty_pct_6g0 | 45 to 55 | 50.90 | 50.90 | 71.38 | 50.92 | 51.96 | 50.96 |
| swing_pct_5g8 | at least 90 (stretch) | 96.2 | 100.9 | 0.92 | 95.16 | 21.01 | 102.09 |
| swing_pct_6g0 | at least 90 (stretch) | 95.6 | 100.9 | 0.41 | 94.90 | 17.34 | 102.05 |
| power_mw_6g0 | | 11.86 | 16.43 | 3.38 | 11.96 | 5.59 | 16.02 |
| dj_pp_ps_6g0 | | 0.55 | 0.42 | 32.90 | 0.19 | 1.88 | 0.54 |

At slow_cold clk_out does not toggle: it swings 0.4 to 0.9% of vdd around 0.57 V, so the duty figures there describe noise on a flat level. The AC-coupled taper cannot restore the swing with inverters whose gain at 6 GHz is below one (inverter bench above), and the cell draws 3.4 mW against 11.9 mW at typ. At slow_bcs the swing is 17 to 21%, close to the 12.3% that the loop bench gives at slow, and the duty holds.

### pfdcp

One run at each crossing without mismatch, at code 10 and N = 30, with the detector, pump and filter on transistors and the oscillator's gain from its own runs in the bench. The rows are judged over ten samples in CI. In the design runs on 7f3ff80 the ten samples gave static errors of −11.7 to +18.2, −21.9 to +19.5 and −11.3 to +13.5 ps and spurs of −70.3 to −67.7, −62.9 to −60.6 and −68.9 to −67.0 dBc at typ, slow and fast (doc/pfdcp.md), with about 6 ps of systematic error or less.

| Figure | Limit | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| static_error_ps (static_phase_error) | −25 to 25 | +5.58 | −2.24 | +0.13 | −0.08 |
| spur_dbc (ref_spur) | at most −40 | −61.84 | −71.11 | −64.22 | −70.43 |
| mode, lock_v | | 2, 0.387 V | 1, 0.561 V | 1, 0.391 V | 2, 0.607 V |
| kvco_ghz_per_v | | 1.134 | 0.951 | 0.962 | 0.962 |
| icp_up_ua, icp_dn_ua | | 43.48, 42.59 | 55.31, 54.66 | 54.03, 52.99 | 49.27, 48.56 |
| mismatch_pct | | 2.07 | 1.19 | 1.94 | 1.46 |
| slope_ua | | 23.62 | 39.93 | 31.92 | 31.21 |
| CPU (s) | | 110 | 100 | 102 | 99 |

Both rows hold without mismatch at every crossing. slow_cold has the largest systematic error (+5.6 ps) and the highest spur, close to the slow corner's, so the same bench was also run there with the ten samples of CI (`signoff sim crossings/boltmodepll.toml pfdcp --corner slow_cold --samples 10 -j 1 --at workers=1`, 1072 s of CPU). static_phase_error spans −17.76 to +24.35 ps (sample 10), inside the ±25 ps limit by 0.65 ps, and ref_spur −63.01 to −60.60 dBc. Both rows hold there, the static error with less margin than at slow (−21.9 ps worst on 7f3ff80).

### divider

The divider bench counts every modulus (16, 29, 30 and 31) at 6.6 GHz, 6.2 GHz and 3% under the crossing's lowest mode frequency, with the source swing of doc/divider.md (0.15 V a side up to 6.2 GHz, 0.2 V at 6.6 GHz). Given inputs, it prints one figure for each (count_error_6600mhz and so on) in place of count_error, so signoff lists the divider_count row as not measured and the figures below are held to the row by hand (largest miscount 0).

| Input | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| 6.6 GHz, 0.2 V | no fb edge at N = 16 | 0 | 0 | 0 |
| 6.2 GHz, 0.15 V | no fb edge at N = 16 | 0 | no fb edge at N = 16 | 0 |
| lowest, 0.15 V | 2 at 5.103 GHz (N = 29 counts 31, N = 31 counts 33) | 0 at 5.342 GHz | no fb edge at N = 16 (5.470 GHz) | 0 at 4.990 GHz |

Two more runs at each slow crossing use the swing that the tank gives there (vco bench above):

| Crossing | Input | Largest miscount |
|---|---|---|
| slow_cold | 6.0 GHz, 0.12 V (mode 2 at N = 30) | no fb edge at N = 16 |
| slow_cold | 5.8 GHz, 0.30 V (mode 1 at N = 29) | 0 |
| slow_bcs | 6.2 GHz, 0.55 V | 0 |
| slow_bcs | 5.47 GHz, 0.55 V | 0 |

At slow_bcs the tank swings at least 0.55 V a side in every mode, far above the bench's 0.15 V, and with that swing the chain counts every modulus right. The failures at 0.15 V there say that the chain needs more drive at slow_bcs than at slow, not that the loop would miscount.

At slow_cold the chain fails at the swing the bench assumes and at the swing the tank gives at 6.0 GHz. The bias gives ib_cml and ib_buf of 63 µA there against 118 µA at slow, so div23_cml and vco_buf run at about half the slow corner's current, with the cold thresholds on top. div23_cml alone still divides by 2 at 6.2 and 6.3 GHz there (cml bench below), so the missing feedback edge at N = 16 and 6.2 GHz comes from behind it (cml2cmos or the TSPC cells), and the miscounts at 5.1 GHz are swallow errors of the chain. Neither was taken further. At 5.8 GHz with mode 1's 0.30 V the chain counts every modulus right, so N = 29 is divided at slow_cold, but with the chain as it is the loop could not lock at N = 30 there (not run on the whole loop).

### cml

The cml bench (signoff/div23_cml.toml, the drawn cell extracted) sweeps from 5.0 GHz up with the same source swing and reports the highest input below the first miscount.

| Figure | Limit | typ | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| fmax_ghz (cml_fmax) | at least 6.6 | 8.8 | 7.1 | 9.0 | 6.1 | 0 | 0 | 9.0 (top of the sweep) |
| CPU (s) | | 951 | 578 | 1008 | 336 | 27 | 26 | 969 |

At slow_cold the cell divides by 2 and by 3 in every period from 5.0 to 6.1 GHz at 0.15 V a side and loses divide by 3 at 6.2 GHz, so cml_fmax misses by 0.5 GHz. At slow_bcs it gives no output at 5.0 GHz and 0.15 V, which is the drive problem of the divider bench above; the chain with the drawn cell counts right at 0.55 V. At fast_hot the cell is not held by the 0.15 V drive at 5.0 GHz (it counts 3 and 4 where it should count 2), which is below the 5.5 GHz bottom of the tank's range there, and the bench stops at its first point.
Single points at fast_hot (`--at fin_mhz=5500,6000,6600`) divide by 2 and by 3 in every period at 5.5, 6.0 and 6.6 GHz, so the cell covers the tank's range there and the row's 6.6 GHz.

### cp

The cp bench holds vctrl with a source in the middle of the window (0.545 V at 1.14 V, 0.605 V at fast_wcs) and runs the pump at code 8. The typ, slow and fast columns are the design runs on 7f3ff80 in doc/pfdcp.md (settle_share and CPU from 8e4a1e0).

| Figure | Limit | typ | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| icp_up_ua, icp_dn_ua | | 40.95, 40.57 | 35.35, 35.08 | 48.07, 47.39 | 34.41, 34.58 | 44.69, 44.05 | 43.19, 42.97 | 39.69, 39.06 |
| mismatch_pct, worst over the window | 5 (pump design) | +4.07 | −4.76 | +4.50 | −4.59 | +5.63 | −7.31 | +4.76 |
| reset_ps | | 191.0 | 273.5 | 136.6 | 265.2 | 170.7 | 258.5 | 144.8 |
| release_ns | at most 10 | 1.588 | 1.908 | 1.381 | 1.789 | 4.507 | 1.838 | 1.376 |
| hold_leak_na | at most 50 | 0.196 | 1.430 | 0.467 | 0.057 | 2.512 | 1.435 | 0.448 |
| offset_ps, vctrl held | | −7.39 | −9.76 | −16.04 | −0.70 | −19.70 | −5.71 | −20.67 |
| settle_share | at most 1/3 | 1.81 | 1.63 | 1.35 | 2.05 | 1.40 | 2.01 | 1.42 |
| skew_gain_5 | | 1.001 | 0.853 | 0.908 | 0.845 | 1.029 | 0.949 | 0.838 |
| CPU (s) | | 1615 | 1751 | 1704 | 1013 | 934 | 989 | 933 |

The up and down currents part by 7.3% at slow_bcs and by 5.6% at fast_hot at an end of the window, past the 5% that the pump was sized for. At slow_bcs the resistors at bcs raise iref and the pump current by about a fifth over slow (43.2 against 35.4 µA at code 8) on the slow transistors at 1.14 V. Neither case was taken apart further. Release from hold takes 4.5 ns at fast_hot against 1.4 ns at fast, inside the 10 ns limit. The settling share misses at every crossing as it does at every corner (pump_turn_on in the open items).

The pfdcp rows, which the loop sees, still hold without mismatch at slow_bcs and fast_hot (pfdcp above, 1.94 and 1.19% of mismatch at the lock voltage and code 10).

### model

The model bench runs at fast silicon and 125 °C across the supply (fast_hot at 1.14 V, fast_hot_mid at 1.20 V, fast_hot_high at 1.26 V, passives at bcs) and at typical silicon hot (typ_hot, tt, 1.20 V, 125 °C; typ_hot_1v14 and typ_hot_1v17, tt, 125 °C, 1.14 and 1.17 V; typ_120c, tt, 1.20 V, 120 °C), because the trim's bandwidth is set by the oscillator's and the pump's gains at the lock point, which move most with temperature and supply. `make crossings` runs it at fast_hot_mid, fast_hot_high, typ_hot, typ_hot_1v14, typ_hot_1v17 and typ_120c with the crossings configuration. The bandwidth is judged where the lock can stand and the peaking in every closable mode, as at the five corners (doc/loopmodel.md).

| Crossing | bw_mhz, worst | Worst case | peaking_db | Source |
|---|---|---|---|---|
| fast_hot_mid | 3.052 (3.052 to 4.475) | N = 29, mode 1, code 12 | 1.758 | model bench design run of `make crossings`'s command on 256d4f6 |
| fast_hot_high | 5.080 (3.895 to 5.080) | N = 30, mode 1, code 10 | 1.524 | model bench design run of `make crossings`'s command on 256d4f6 |
| typ_hot | 2.985 (2.985 to 4.139) | N = 29, mode 1, code 8 | 1.720 | tools/trim_sweep.py report on the saved fit |
| typ_hot_1v14 | 4.755 (3.209 to 4.755) | N = 29, mode 1, code 11 | 1.701 | tools/trim_sweep.py report on the saved fit |
| typ_hot_1v17 | 3.071 (3.071 to 4.269) | N = 30, mode 1, code 14 | 1.695 | model bench design run of `make crossings`'s command on the tree of mode 1's far trim line |
| typ_120c | 2.997 (2.997 to 4.158) | N = 29, mode 1, code 8 | 1.655 | tools/trim_sweep.py report on the saved fit |
| slow_bcs | 1.796 (1.796 to 4.635) | N = 30, mode 0, code 9 | 2.240 | tools/trim_sweep.py report on the fit of a model bench design run |

At typ_hot_1v14, typ_hot_1v17 and typ_120c mode 1 at N = 30 reads 247 to 249 and locks at 0.749, 0.778 and 0.798 V (vwin_hi 0.758, 0.778 and 0.798 V) with 0.502, 0.484 and 0.481 GHz/V, and takes codes 14 and 15 (3.07 to 3.44 MHz). Without mode 1's far trim line it took code 11 at two of those three readings: 2.529, 2.477 and 2.486 MHz, below the row (model bench design runs at typ_hot_1v14 and typ_hot_1v17 with the trim of cff3dfa, report on the saved fit at typ_120c). A transistor check of the linear loop outside this project's benches gave 2.49 MHz at typ_hot_1v14 and 2.45 MHz at typ_hot_1v17 at code 11, so the loop model reads 1 to 2% above it there; at fast_hot_high, N = 29 it read 7% above such a check (trim_margin in the open items). At typ_hot_1v17 the model bench ran the cold start with the far line: every start at N = 30 closes mode 1 with code 15.

With one T0 a mode for both sides of vmid, the trim before the two-sided lines, the same fits give 2.095 MHz and 2.234 dB at fast_hot_mid (N = 29, mode 1, code 8) and 7.086 MHz at fast_hot_high (N = 30, mode 1, code 14). At slow_bcs mode 0 at N = 30 needs the codes that mode 0 at N = 29 at fast_hot_high cannot take at the same counts, so no count-only line holds both (doc/logic.md, trim rule, and crossings_trim in the open items).

The cold start at N = 30 misses 5 µs on typical silicon hot at one to three of six start phases: 7.225 to 7.695 µs at typ_hot (the run that saved its fit, whose RTL had the first fit of the two-sided lines), 7.855 µs at typ_hot_1v14 and 7.495 µs at typ_120c (runs with the trim of cff3dfa), 8.415 µs at typ_hot_1v17 (run with the far line), where mode 1 or mode 2 locks just outside vwin and the search moves to the other (cold_start_hot). No crossing has a lockdet window at fast and 125 °C, so their cold starts are not run. Each model run took 970 to 1640 s of CPU.

## Findings

Every row that a crossing bench judges holds at every crossing for the bias, the oscillator and the detector and pump with the oscillator's gain (bias_start, tuning_low, tuning_high, mode_overlap, ref_spur and static_phase_error without mismatch, and with ten samples at slow_cold, where the static error holds by 0.65 ps). The blocks that stop working or miss are listed below. None was mended here, because each needs a change that moves the block at every corner.

| Crossing | Block | Figure | Against |
|---|---|---|---|
| slow_cold | divider chain | no feedback edge at 6.0, 6.2 and 6.6 GHz, miscount 2 at 5.1 GHz | divider_count, 0 |
| slow_cold | div23_cml | fmax_ghz 6.1 | cml_fmax, at least 6.6 |
| slow_cold | clkout | swing_pct 0.41 to 0.92, no clock | duty_cycle 45 to 55%, output_swing at least 90% |
| fast_hot | lockdet | phase_ok never rises | lock flag for the control logic |
| fast_hot, slow_bcs | cp | mismatch_pct +5.63 and −7.31 | 5% pump design |
| fast_hot | div23_cml | fmax_ghz 0 (not held at 5.0 GHz, below the tank's range), divides at 5.5 to 6.6 GHz | cml_fmax, at least 6.6 |
| slow_bcs | divider chain, div23_cml | no output at the benches' 0.15 V a side, every count right at the tank's 0.55 V | divider_count, cml_fmax |

The divider and div23_cml cases at slow_cold follow from the bias. Its unit current is set by a beta multiplier, whose current falls with the resistor corner and rises with temperature, so at slow_cold every tail in the oscillator, vco_buf and div23_cml runs at 63% of nominal and at fast_hot at 167%. Tails that hold a swing (a current set against the load's own rppd) rather than a current are the likely remedy for the CML cells, but were not tried. doc/failures.md (Crossings) has the notes.

## Not run

- lock_tr and the loop bench at any crossing, and the model bench at slow_bcs and fast_wcs through `make crossings`: they are not the blocks' shortest benches, and the divider failure above already stops N = 30 at slow_cold.
- pfdcp with mismatch samples at fast_hot, slow_bcs and fast_wcs: one nominal run each.
- vco with one mode at a time: every run covered all three modes.
