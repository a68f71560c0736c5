current_design chop_sequencer

# CLOCK
# The stock flow takes the synthesis target from a variable named clk_period,
# so the name must stay.
set clk_period 813.8
create_clock -name clk -period $clk_period [get_ports clk]

# The falling-edge flops are clocked through inverters on clk, so their paths
# to and from the rising-edge flops are timed over half a period.

# PORTS
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]   ;# kit buffer on vddd and its wire

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
