# SAR logic constraints, 26 MHz

current_design sar_logic

# clock
set clk_period 38.46
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n dec}]
set_load 0.010 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built, so the
# budgets below are the time that the analog blocks and the system see at the pins.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set half_period [expr {$clk_period / 2}]

# The comparator's SR latch settles dec at most 15 ns after the strobe edge, and dec is registered
# on the next falling edge. It cannot move sooner than the latch delay of about 0.5 ns.
set_input_delay {*}$outside -max 15.0 [get_ports dec]
set_input_delay {*}$outside -min 0.5 [get_ports dec]

# hi, lo and track are launched on the falling edge and must reach their pins within 1 ns. That
# leaves the drivers 0.5 ns of their 1.5 ns and the array its 17.7 ns of settling.
set_output_delay {*}$outside -max [expr {$half_period - 1.0}] [get_ports {hi[*] lo[*] track}]
set_output_delay {*}$outside -min 0.0 [get_ports {hi[*] lo[*] track}]

# half a cycle for the wiring to the system and its register's setup
set_output_delay {*}$outside -max $half_period [get_ports {dout[*] dvalid}]
set_output_delay {*}$outside -min 0.0 [get_ports {dout[*] dvalid}]

# cmp_clk is the comparator's strobe straight from the clock gate, so it takes no output delay.
# The dec budget above already counts from the same clock edge.

# rst_n only clears the two-stage synchroniser, whose release is asynchronous to clk by design.
# Its recovery check therefore gives way to a bound of one cycle for the assertion to reach both
# stages.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $clk_period
# A removal miss at the synchroniser delays the release by one cycle at most, so no hold check applies.
set_false_path -hold -from [get_ports rst_n]
