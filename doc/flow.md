# Layout flow of the control logic

pll_ctrl (doc/logic.md) is placed and routed by the stock OpenROAD-flow-scripts (ORFS) flow for ihp-sg13g2 in $FLOW_HOME, unchanged. The project supplies only a design configuration, an SDC and four short Tcl hooks in flow/, and flow/run.sh runs the flow's own Makefile on them. Every file that the flow writes goes into a work folder under build/.

![Routed pll_ctrl, Metal1 to Metal5 and TopMetal1](pll_ctrl_layout.png)

The picture is the routed block of the design run below (612.6 µm square), drawn by `make flow-picture FLOW_WORK=build/flow_run2/spec/flow/typ/orfs` with layout/snapshot.py in KLayout (its routing layers, 800 pixels wide). Metal1 to Metal5 and the TopMetal1 power stripes are shown. The flow placed most ports on the bottom edge and a few on the left.

## Running

```
make flow                       # flow into build/flow, then doc/pll_ctrl_layout.png
sh flow/run.sh build/flow_try   # flow alone, into any folder
signoff sim signoff/boltmodepll.toml flow --out build/flow_run2
```

flow/run.sh needs FLOW_HOME, and it clears the work folder's logs, objects, reports and results first, so every report is from one run. It runs on two cores. Set FLOW_CORES to use more, but note that the detailed router's result may then differ from the runs quoted here, which were made on two cores only. On two cores the flow is repeatable. A second run of flow/run.sh on 85c11a8 wrote the same final DEF, byte for byte, and the trial run of the padded placement gave the same figures as the design run below.

| File | Contents |
|---|---|
| flow/config.mk | design configuration: sources, corners, floorplan, clock tree, hooks |
| flow/constraint.sdc | clocks, derates, port budgets and clock-domain crossings |
| flow/post_cts.tcl | timing repair after the clock tree (POST_CTS_TCL) |
| flow/make_tracks.tcl | routing tracks on the cells' grid (MAKE_TRACKS) |
| flow/fastroute.tcl | global routing layers and capacity (FASTROUTE_TCL) |
| flow/corner_report.tcl | worst setup and hold slack at each corner (POST_FINAL_REPORT_TCL) |
| flow/run.sh | the make call |
| benches/flow.py | the flow bench |

## Settings

The sources are read with read_slang (SYNTH_HDL_FRONTEND = slang), which is built into this Yosys and reads all nine files of rtl/ in one call. The flow then flattens the design.

| Variable | Value | Reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the kit's 1.08 V 125 °C and 1.32 V −40 °C libraries | the flow repairs and reports both corners in one session, not only the typical library |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair leaves room for the change from estimated to extracted wiring |
| ABC_AREA | 1 | area mapping gives 10,940 cells against 12,682 from the speed script, and the routing time falls with the cell count |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.62 | room for the padding below |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | a site either side of every cell eases pin access on Metal2, and the flow took 10.9 min against 13.6 min without it at 55% (doc/failures.md, "Flow") |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 60 µm, 100 µm | the libraries' fanout limit of 8 binds the clock tree too (`signoff help closing`, ihp-sg13g2) |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the hook sets clock_tree_built, reads the SDC again so that the clocks are propagated, then repairs timing and legalises |
| MAKE_TRACKS | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid, which slows detailed routing (`signoff help closing`, ihp-sg13g2) |
| FASTROUTE_TCL | Metal2 to Metal5, layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the kit's fillers without decap cells (`signoff help closing`, ihp-sg13g2) |
| POST_FINAL_REPORT_TCL | flow/corner_report.tcl | the flow's own reports give only the worst slack over both corners |

The post-CTS hook takes the SDC's path from PLL_CTRL_SDC, because the flow unsets SDC_FILE before that step.

## Constraints

Both clocks are defined on their ports. clk is 10 ns (100 MHz). fbclk is 100 MHz in lock, but it runs faster while a mode above the target is counted, so it is timed at 8 ns (125 MHz). The falling-edge counters make half-period paths in the fbclk domain, which are timed against 4 ns.

Every cell and net is derated by 5%, early and late (set_timing_derate −early 0.95, −late 1.05). After the clock tree is built, the clocks are propagated.

| Ports | Constraint | Reason |
|---|---|---|
| addr, wdata, we, re | input delay 2.0 ns max, 0.1 ns min, on clk | register bus from a clk-synchronous host |
| every output | output delay 2.0 ns max, 0 ns min, on clk, 10 fF load | the outputs are flops on clk |
| rst_n, phase_ok, in_lo, in_hi | max delay 5 ns, no hold check | asynchronous, each enters a two-flop synchroniser |
| every input | driven by sg13g2_buf_4 | |

The crossings follow doc/logic.md, "Synthesis". Each bit that crosses enters a two-flop synchroniser (window, done toggle, Gray-coded fbclk count, reset), or belongs to the count bus, which is held while the synchronised toggle qualifies it. The crossings are bounded by max delays measured without clock latency, and have no hold check. Clock groups and full false paths are avoided because they would leave the crossings without any bound.

| Paths | Max delay | Reason |
|---|---|---|
| clk to fbclk, fbclk to clk | 4 ns | half an fbclk period into a synchroniser's first stage, so that the Gray bits' skew stays well inside one fbclk cycle |
| rise_count and fall_count to count, in both counters | 10 ns | the count bus and its adder settle after the last counted edge, and count is taken at least two clk cycles after the done toggle |

The count bus needs its own bound. The adder of the rising and falling counts lies between the fbclk registers and the clk register, so under the 4 ns bound it left only 0.31 ns of slack at slow (doc/failures.md, "Flow").

## Results

Design run of `signoff sim signoff/boltmodepll.toml flow --out build/flow_run2` on commit db49adc, run folder build/flow_run2/spec/flow/typ, on two cores. The slacks are from OpenSTA in the flow's final step, with parasitics extracted by OpenRCX from the routed layout using the platform's rules.

| Figure | Value |
|---|---|
| cells after synthesis | 10,940 |
| cells after routing (no fill) | 11,357 |
| flops | 1,373 |
| cell area | 164,239 µm² |
| core area | 331,498 µm² (die 612.6 µm square) |
| utilisation | 49.5% |
| routed wire | 316 mm |
| run time | 10.9 min (detailed routing 8.4 min, global routing 0.4 min, placement 0.7 min) |

| Row | Figure | Value | Limit | Met |
|---|---|---|---|---|
| flow_setup_slow | flow.setup_slack_slow_ns | 2.363 ns | at least 0 | yes |
| flow_hold_slow | flow.hold_slack_slow_ns | 0.245 ns | at least 0 | yes |
| flow_setup_fast | flow.setup_slack_fast_ns | 3.364 ns | at least 0 | yes |
| flow_hold_fast | flow.hold_slack_fast_ns | 0.101 ns | at least 0 | yes |
| flow_violations | flow.violations | 0 | at most 0 | yes |

The design run of the same command on 85c11a8, at 55% utilisation without padding, met the five rows too (2.213, 0.228, 3.300 and 0.095 ns, no violation) with 11,341 cells in 13.6 min.

The worst setup path at slow is the recovery check of the fbclk reset on a falling-edge counter flop, a half-period path. The worst clk register path, from a count into the sequencer's offset arithmetic, has 3.13 ns of slack at slow. The worst hold path at fast is a clk register path with 0.10 ns, which is the repair margin. The router finished with no DRC violation, after one antenna repair pass that placed 7 diodes, and the final antenna check found no violating net or pin.

OpenSTA's vectorless power estimate of this layout at the typical library (1.2 V, 25 °C, extracted parasitics, fbclk at 125 MHz) is 30.1 mW with its default input activity. With every data input held and only the clocks running it is 13.4 mW, of which the flops' clock pins and the clock tree take all but a little. These are estimates with assumed activity and were not simulated.

## Bench

`signoff sim signoff/boltmodepll.toml flow` runs flow/run.sh into the run folder's orfs/ folder and reads the flow's own reports. It has no corners because the flow times the kit's slow and fast libraries itself.

| Figure | Source |
|---|---|
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | reports/…/6_corner_slack.rpt, checked against the worst slacks in logs/…/6_report.json |
| route_drc | the last violation count in logs/…/5_2_route.log, which must equal the entries of reports/…/5_route_drc.rpt |
| antenna_nets, antenna_pins | the last antenna check in logs/…/5_2_route.log |
| violations | route_drc plus antenna_nets |
| cells, core_area_um2, minutes | logs/…/6_report.json and the bench's clock |

A failed flow, a missing report, a report line that cannot be parsed, a slack that is not a number or is the timer's "no path", or two reports that disagree stop the bench with a non-zero exit and print no figure. The parser's tests are in tests/test_flow_bench.py, with report excerpts in tests/cases/flow/.

## Not run

- The flow's `make lvs` fails as installed and was not used, so the routed netlist was not compared with the layout.
- No sign-off DRC of the GDS was run. The violation count is the detailed router's own DRC and OpenROAD's antenna check.
- The slacks were not checked by a separate timer or at the typical library.
