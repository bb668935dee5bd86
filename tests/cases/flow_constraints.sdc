###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
create_clock -name refclk -period 20.0000 [get_ports {clk}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {refclk}]\
    -to [get_clocks {tick}] 12.0000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
