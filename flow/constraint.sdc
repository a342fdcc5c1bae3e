current_design gibmix_seq

# clock
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports
# clk and pd come from the microcontroller's logic. The outputs drive the
# enable switches of the bias tree and the LO buffer (a few fF of gate) or the
# READY pin over a route of some hundred microns, so 50 fF covers them.
set outputs [get_ports {en_bias en_lo ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk pd}]
set_load 0.05 $outputs

# The outputs are levels that no register of the macro samples, so half a
# period is left to the route and the switches, which is ample.
set_output_delay -max [expr {$period / 2}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# pd is asynchronous to clk and its release is synchronised by two registers,
# so it keeps only a bound of one period to the clock gate and every clear,
# and no hold check.
set_input_delay 0 -clock clk [get_ports pd]
set_max_delay -ignore_clock_latency $period -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
