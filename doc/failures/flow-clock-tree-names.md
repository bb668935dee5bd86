# Flow: clock tree on q[3] without parasitics

The first flow runs on the sequencer timed the tree of the count_msb clock without its parasitics. The tree builder named its buffers and nets after the port bit q[3]. OpenRCX wrote those names escaped in the SPEF, and the SPEF reader of the final timing did not find them, with 55 warnings in the final log and no error.

flow/clock_names.tcl now renames the tree's buffers and nets without brackets after clock tree synthesis (POST_CTS_TCL), and flow/figures.py fails when the final log shows a SPEF name that was not found, so a tree left without parasitics cannot give the flow rows. The flow bench in CI of d1440d2 read its reports with no such warning (doc/flow.md).
