# Sequencer constraints

# MCLK, 8 x 14.3 MHz
set clk_period 8.741
create_clock -name mclk -period $clk_period [get_ports mclk]
set_clock_uncertainty 0.1 [get_clocks mclk]

# Derate every cell and net by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from pads
# RSTN, DUTY and HOLD are driven off chip from MCLK, so 40% of the period goes
# to the board and the pad, and they are taken to hold for 1 ns after the edge.
set inputs [list [get_ports rstn] [get_ports duty*] [get_ports hold_in]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock mclk -max [expr {0.4 * $clk_period}] $inputs
set_input_delay -clock mclk -min 1.0 $inputs

# Outputs to the phase generator
# The phase generator is not clocked, so the output delay only bounds how late
# a request may leave after its MCLK edge: 1.5 ns, a sixth of the slot.
set outputs [all_outputs]
set_load 0.01 $outputs
set_output_delay -clock mclk -max [expr {$clk_period - 1.5}] $outputs
set_output_delay -clock mclk -min 0.0 $outputs
