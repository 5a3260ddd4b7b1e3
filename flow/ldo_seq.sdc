# ldo_seq timing constraints

# Clock
create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set inputs [get_ports {EN RSTN VIN_OK CMP}]
set outputs [get_ports {BIAS_EN PD PGOOD FAULT}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {CLK EN RSTN VIN_OK CMP}]
set_load 0.01 $outputs

# Bound the asynchronous inputs
# EN and CMP have no phase to CLK and each is caught by a two-register
# synchroniser. EN, RSTN and VIN_OK also reach the asynchronous resets through
# one AND gate, and the reset is released safely in any cycle. The input delay
# of 0 only gives the paths a start: the max delay replaces the clock's setup
# and recovery checks, so only wire and gate delay up to the register pin is
# bounded, and hold and removal are not checked.
set_input_delay 0 -clock clk $inputs
set_max_delay 10 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# Bound the outputs
# BIAS_EN, PD, PGOOD and FAULT go to the analog macro, which has no clock.
# The output delay of 0 ends the paths, and the max delay bounds the delay
# from the CLK port (and from CMP for PGOOD) instead of a clock edge. Hold is
# not checked.
set_output_delay 0 -clock clk $outputs
set_max_delay 10 -to $outputs
set_false_path -hold -to $outputs
