# CLOCKS
# tick and q[3] are a sixteenth of div2, so 12 ns covers a ring of up to 2.67 GHz, above the
# 2.14 GHz that band 7 reaches at ff_cold.
create_clock -name refclk -period 20.0 [get_ports clk]
# tick is the top bit of a divide-by-16 and is high for half its period. ref_monitor also counts
# its falling edges, and the reset synchroniser on the rising edge releases that counter, so its
# recovery and removal are checked at half a period.
create_clock -name tick -period 12.0 -waveform {0.0 6.0} [get_ports tick]
create_clock -name count_msb -period 12.0 [get_ports {q[3]}]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set count_inputs [get_ports {q[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -clock refclk -max 4.0 $register_inputs
set_input_delay -clock refclk -min 1.0 $register_inputs
set_input_delay -clock refclk -max 4.0 [get_ports rst_n]
set_input_delay -clock refclk -min 1.0 [get_ports rst_n]
set_input_delay -clock refclk -max 4.0 $count_inputs
set_input_delay -clock refclk -min 1.0 $count_inputs
set_output_delay -clock refclk -max 4.0 [all_outputs]
set_output_delay -clock refclk -min 0.0 [all_outputs]

# lockdet moves wide on the falling edge of the reference and the sequencer takes it on the
# next rising edge, so wide has half a cycle.
set_input_delay -clock refclk -clock_fall -max 2.0 [get_ports wide]
set_input_delay -clock refclk -clock_fall -min 0.2 [get_ports wide]

# ASYNCHRONOUS INPUTS
# rst_n is released into a two-flop reset synchroniser in each domain, and it gates en directly.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# q counts div2 edges while a window is open and is read two reference cycles after the window
# has closed and the prescaler has stopped.
set_max_delay -ignore_clock_latency 20.0 -from $count_inputs
set_false_path -hold -from $count_inputs

# CROSSINGS
# beat and lor_ack enter two-flop synchronisers on tick.
set_max_delay -ignore_clock_latency 12.0 -from [get_clocks refclk] -to [get_clocks tick]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks tick]

# beat_ack, lor_toggle, lor and the Gray counts rise_gray and fall_gray enter two-flop
# synchronisers on refclk. lor also raises hold and clears locked and gate without the reference,
# and reaches those outputs within the same bound. OpenSTA has no set_bus_skew, so the Gray
# buses' skew is bounded by this maximum delay instead. At half the shortest tick period it leaves
# the other half for the skew of the tick tree, so every bit of one count arrives before the next
# count is launched and a sample sees at most one bit in flight.
set_max_delay -ignore_clock_latency 6.0 -from [get_clocks tick] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks tick] -to [get_clocks refclk]

# The upper count bits stop with the prescaler and are read two reference cycles after cnt_en
# has fallen.
set_max_delay -ignore_clock_latency 20.0 -from [get_clocks count_msb] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks count_msb] -to [get_clocks refclk]

# cnt_clr clears the upper bits asynchronously. It is released one reference cycle before cnt_en
# rises, and the first falling edge of q[3] comes sixteen div2 edges after that, so recovery is
# held to one reference cycle. Removal is not checked because the cleared prescaler holds q[3]
# low for at least a reference cycle before the release.
set_max_delay -ignore_clock_latency 20.0 -from [get_clocks refclk] -to [get_clocks count_msb]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks count_msb]
