# Sequencer through the stock flow

The sequencer (rtl/*.sv, top `sequencer`) is placed and routed by the stock OpenROAD-flow-scripts flow of the installed ihp-sg13g2 platform. flow/run.sh runs it from $FLOW_HOME with flow/config.mk into build/flow, which it empties first, and then prints the figures that flow/figures.py reads from the flow's own reports. `make flow` runs the script, and so does the bench flow of signoff/coreclock.toml, whose rows are held at its one corner because the flow times the slow and fast Liberty corners itself. The flow's `make lvs` fails as installed and is not used.

## Settings

Synthesis reads the SystemVerilog through Yosys's read_slang (SYNTH_HDL_FRONTEND = slang). The rest are the platform's defaults except for these:

| setting | value | why |
|---|---|---|
| CORNERS | slow fast | the flow repairs and times both, sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C |
| derate | 5%, early and late, cells and nets | set_timing_derate in the SDC, which every step reads |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.2 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 50%, 0.6 | |
| cell padding | one site each side | the router's time fell by a quarter |
| pins | top and bottom edges | a pin on the left edge left a spacing violation against VDD for sixteen router iterations |
| MAKE_TRACKS | 0.48 in x, 0.42 in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 holds on the clock tree too |
| FILL_CELLS | sg13g2_fill_1, 2, 4 and 8 | no decap cells |

The tree built on q[3] names its buffers and nets after the port bit. OpenRCX writes those names escaped and the SPEF reader then misses them, which left that tree without parasitics in the final timing. flow/clock_names.tcl replaces the brackets after clock tree synthesis, and figures.py fails when the final log shows a SPEF name that was not found.

## Clocks and crossings

The SDC is flow/sequencer.sdc. It names ports only, and the crossings by their clocks, so that it does not depend on the names synthesis gives to registers.

| clock | source | period (ns) | registers |
|---|---|---|---|
| refclk | port clk | 20 | everything but the two below |
| tick | port tick | 12 | ref_monitor |
| count_msb | port q[3], falling edge | 12 | the upper eight count bits in count_window |

A period of 12 ns for tick and q[3] covers a ring of up to 2.67 GHz, since both are a sixteenth of div2.

| from | to | signals | constraint |
|---|---|---|---|
| refclk | tick | beat, lor_ack into two-flop synchronisers | 12 ns maximum delay, no hold check |
| tick | refclk | beat_ack, lor_toggle, lor into two-flop synchronisers, and lor to hold, locked and gate | 12 ns maximum delay, no hold check |
| count_msb | refclk | upper count bits, read two cycles after cnt_en falls | 20 ns maximum delay, no hold check |
| refclk | count_msb | cnt_clr to the upper bits' asynchronous clear | recovery within 20 ns, removal not checked |

Every maximum delay ignores clock latency. cnt_clr is released one reference cycle before cnt_en rises, and q[3] then falls first sixteen div2 edges later, so the recovery bound holds with room. The cleared prescaler holds q[3] low for at least a reference cycle before the release, so there is no edge to check removal against.

## Ports

Every input is driven by sg13g2_buf_4 and every output carries 10 fF.

| ports | delay (ns), maximum and minimum | against |
|---|---|---|
| reg_write, reg_addr, reg_wdata | 4.0, 1.0 | rising refclk |
| wide | 2.0, 0.2 | falling refclk, which leaves half a cycle to the sampling flop |
| rst_n | 4.0, 1.0, then at most 10 ns to the synchronisers and en, no hold check | rising refclk |
| q[3:0] | 4.0, 1.0, then at most 20 ns to the count register, no hold check | rising refclk |
| every output | 4.0, 0.0 | rising refclk |

## Figures

From `taskset -c 1,2 signoff sim signoff/coreclock.toml flow --out build/scratch/flow` on the RTL of 7e661e4, two cores:

| figure | value |
|---|---|
| setup slack, slow | 1.409 ns |
| setup slack, fast | 1.768 ns |
| hold slack, slow | 0.331 ns |
| hold slack, fast | 0.103 ns |
| derate | 5% |
| detailed-route violations | 0 |
| cell area | 69150 µm² (4697 cells, 501 of them flip-flops, fillers excluded) |
| die | 392.6 × 392.6 µm, 154111 µm² |
| time | 269 s wall, 452 CPU s |

The same settings took 384 s and 637 CPU s in an earlier run of flow/run.sh while the machine was busier. The router gave the same violation counts at every iteration in both runs, so the difference is the load. Detailed routing takes about two thirds of the CPU time.

The worst setup path is rst_n to en under its own 10 ns bound. In refclk it is the half-cycle input wide, with 8.17 ns at the slow corner, and in tick and count_msb more than 10 ns. The worst hold path is a register pair of gain_calc at the fast corner.

## How the bench reads them

Each figure comes from a file that the run itself wrote. A missing file, a report cut short, a line that does not parse or a slack of an untimed design ends the bench with an error and no figures.

| figure | file in build/flow | read |
|---|---|---|
| setup_slack_*_ns, hold_slack_*_ns | reports/.../6_corner_slack.rpt | the table of worst slack by corner that flow/final_reports.tcl writes in the final report step (sta::worst_slack for each corner), after that step's path reports; the report must end with its closing line |
| derate_pct | reports/.../6_final_constraints.sdc | the constraints as the final report step held them (write_sdc), smallest early and late derate over cells and nets |
| route_violations | logs/.../5_2_route.json | detailedroute__route__drc_errors, after the last iteration |
| cell_area_um2, die_area_um2 | logs/.../6_report.json | finish__design__instance__area__stdcell (fillers excluded), finish__design__die__area |
| none | logs/.../6_report.log | extraction finished, and no SPEF name missed |

run.sh adds cpu_time_s and wall_time_s. tests/test_flow_figures.py feeds figures.py a slack report cut in its last line (tests/cases/flow_corner_slack_truncated.rpt), missing files, a missing corner, an untimed corner, a missing late derate and an unannotated net, and each fails.
