# ------------------------------------------------------------------------------
# constraint.sdc    Clock, ports and derates of the test sequencer
# ------------------------------------------------------------------------------

current_design test_sequencer

# Clock
set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.010 [get_ports tlvl]
set_load 0.020 [get_ports {done fail}]

# Inputs
# BS is valid 40 ns after CLK rises and holds until the next rising edge.
# TEST and RST_N come from the bench, launched on the rising edge like BS.
set_input_delay -clock clk -max 40.0 [get_ports bs]
set_input_delay -clock clk -min  2.0 [get_ports bs]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {test rst_n}]
set_input_delay -clock clk -min  0.0 [get_ports {test rst_n}]

# Outputs
# TLVL must be steady well before CLK rises and the next sampling phase begins.
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
