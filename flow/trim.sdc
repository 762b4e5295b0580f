# ---------------------------------------------------------------------------
# trim.sdc  timing constraints of the trim logic at 40 MHz
# ---------------------------------------------------------------------------

set period 25.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# The flow sources this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# CMP settles half a clock after LATCH leaves this block and holds until the
# next LATCH. LATCH leaves about 2.4 ns after the clock edge at the slow corner
# (tree, clock to output, output buffer), so 3 ns are added to the half clock.
set_input_delay -clock clk -max [expr {$period / 2.0 + 3.0}] [get_ports CMP]
set_input_delay -clock clk -min 0.5 [get_ports CMP]

# Codes and detector controls have the 2-clock apply step to settle at the
# analog top. A fifth of a clock is asked of them here.
set_output_delay -clock clk -max [expr {$period * 0.2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# START and RST_N are asynchronous and land on two-stage synchronizers, so
# their paths keep only a one-period bound and no hold check
set_input_delay -clock clk 0.0 [get_ports {START RST_N}]
set_max_delay -ignore_clock_latency $period -from [get_ports {START RST_N}]
set_false_path -hold -from [get_ports {START RST_N}]
