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
| cell padding | two sites each side | room for the router at the Metal1 pins |
| pins | top and bottom edges | a pin on the left edge left a spacing violation against VDD for sixteen router iterations |
| MAKE_TRACKS | 0.48 in x, 0.42 in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3, and 0.5 on Metal2 | Metal2 carries the pin access, and at 0.3 the global router left Metal4 almost empty |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 holds on the clock tree too |
| FILL_CELLS | sg13g2_fill_1, 2, 4 and 8 | no decap cells |

The tree built on q[3] names its buffers and nets after the port bit. OpenRCX writes those names escaped and the SPEF reader then misses them, which left that tree without parasitics in the final timing. flow/clock_names.tcl replaces the brackets after clock tree synthesis, and figures.py fails when the final log shows a SPEF name that was not found.

## Clocks and crossings

The SDC is flow/sequencer.sdc. It names ports only, and the crossings by their clocks, so that it does not depend on the names synthesis gives to registers.

| clock | source | period (ns) | registers |
|---|---|---|---|
| refclk | port clk | 20 | everything but the two below |
| tick | port tick | 12 | ref_monitor, whose second edge counter runs on the falling edge |
| count_msb | port q[3], falling edge | 12 | the upper eight count bits in count_window |

A period of 12 ns for tick and q[3] covers a ring of up to 2.67 GHz, since both are a sixteenth of div2. tick is the top bit of a divide-by-16 and is high for half its period, so its falling edge lies 6 ns after the rising one. The falling-edge counter is cleared through ref_monitor's reset synchroniser, which runs on the rising edge, so its recovery and removal are checked at that half period within the tick clock.

| from | to | signals | constraint |
|---|---|---|---|
| refclk | tick | beat, lor_ack into two-flop synchronisers | 12 ns maximum delay, no hold check |
| tick | refclk | beat_ack, lor_toggle, lor and the Gray counts rise_gray and fall_gray into two-flop synchronisers, and lor to hold, locked, gate and status bit 0 of reg_rdata | 6 ns maximum delay, no hold check |
| count_msb | refclk | upper count bits into the count register and the gap check, read two cycles after cnt_en falls | 20 ns maximum delay, no hold check |
| refclk | count_msb | cnt_clr to the upper bits' asynchronous clear | recovery within 20 ns, removal not checked |

Every maximum delay ignores clock latency.

rise_gray and fall_gray each change by one bit on every rising or falling edge of tick, and the reference side must never see bits of two successive counts at once. Their skew must therefore stay below one tick period. OpenSTA has no set_bus_skew (read_sdc stops at it as an invalid command), so the bound is the maximum delay from tick to refclk, which at 6 ns is half the shortest tick period and leaves the other half for the skew of the tick tree. The bound covers every path from tick to refclk, because the SDC names clocks rather than the registers of the two buses. Synthesis merges the top bit of each binary counter with the top Gray bit, which stays a register output, so every Gray bit still runs from a flip-flop straight to its synchroniser.

cnt_clr is released one reference cycle before cnt_en rises, and q[3] then falls first sixteen div2 edges later, so the recovery bound holds with room. The cleared prescaler holds q[3] low for at least a reference cycle before the release, so there is no edge to check removal against.

## Ports

Every input is driven by sg13g2_buf_4 and every output carries 10 fF.

| ports | delay (ns), maximum and minimum | against |
|---|---|---|
| reg_write, reg_addr, reg_wdata | 4.0, 1.0 | rising refclk |
| wide | 2.0, 0.2 | falling refclk, which leaves half a cycle to the sampling flop |
| rst_n | 4.0, 1.0, then at most 10 ns to the synchronisers and en, no hold check | rising refclk |
| q[3:0] | 4.0, 1.0, then at most 20 ns to the count register and the gap check, no hold check | rising refclk |
| every output | 4.0, 0.0 | rising refclk |

## Figures

From `signoff sim signoff/coreclock.toml flow --out build/scratch/flow_after` on commit 51bbeb9 and its RTL, two cores:

| figure | value |
|---|---|
| setup slack, slow | 0.499 ns |
| setup slack, fast | 1.403 ns |
| hold slack, slow | 0.332 ns |
| hold slack, fast | 0.104 ns |
| derate | 5% |
| detailed-route violations | 0 |
| cell area | 79414 µm² (5159 cells, 561 of them flip-flops, fillers excluded) |
| die | 410.0 × 410.0 µm, 168059 µm² |
| time | 492 s wall, 870 CPU s |

Detailed routing took 637 of the 870 CPU s, with 1275, 274, 212, 1 and 0 violations after its five iterations. The CPU time of one setting varies with the load on the machine. With one site of padding and no Metal2 adjustment the same RTL took 1075 CPU s with two threads and 1031 s with one, against 870 s and 752 s for these settings, and the first iteration left 1567 violations (CI cost, Savings after d1440d2).

The worst setup path at both corners is rst_n to en, whose 10 ns bound less the 4 ns output delay leaves 6 ns after the clock edge, of which the input delay takes 4 ns. At the slow corner lor to reg_rdata[0], the status register's locked bit under the 6 ns bound from tick less the 4 ns output delay, has the same 0.499 ns. The worst path of each other kind at the slow corner is:

| path | check | slack, slow (ns) |
|---|---|---|
| rst_sync[1] of ref_monitor to the falling-edge counter's clear | recovery at half a tick period | 4.20 |
| a Gray bit of ref_monitor to its first synchroniser stage in count_window | 6 ns maximum delay | 5.40 |
| wide to its sampling flop | half a refclk cycle | 7.90 |
| upper count bits to the gap flag | 20 ns maximum delay | 10.21 |

Each of the ten Gray bits is timed on its own path, from its register on the rising or falling edge of tick to its first synchroniser stage. The bits arrive 0.26 to 0.36 ns after their clock edge at the slow corner and 0.11 to 0.15 ns at the fast corner, so the data paths of one bus differ by less than 0.1 ns against the 12 ns of a tick period. flow/final_reports.tcl writes every endpoint of each crossing at each corner to reports/.../6_crossings.rpt, which the bench does not read. The worst hold path runs from the second synchroniser stage of rise_gray to the register of its last value in count_window, at the fast corner, and sits 4 ps above the flow's hold margin of 0.1 ns.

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
