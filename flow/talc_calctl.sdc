# CLOCK
# The carrier runs at 500 kHz (2 us). The logic is constrained at 100 ns, twenty times faster, to
# keep a wide margin on the carrier's trim and on the clock buffer's duty cycle.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORTS
# Budgets count from the mean clock arrival at the registers once the tree is built, because the
# analog part (and the COMP latch) runs on the same carrier buffer. Inputs get half the period, as
# COMP has on the carrier, where it settles half a period before the edge that takes it. RSTN,
# CALEN and FTRIM are static over many periods.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 50 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
