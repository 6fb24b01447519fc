# Kalvar test sequencer constraints

current_design kalvar_seq

set clk_period 20.0

# clock from the gated test clock at 50 MHz
create_clock -name tclk -period $clk_period [get_ports clk]

# The tester's jitter shortens only setup, so hold takes a small uncertainty beside the derate.
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator output and the glue gate's bias_hi and enable take a quarter of the period.
# cmp and bias_hi are asynchronous and pass two-flop synchronisers, so this only bounds their wiring.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_input_delay [expr {0.25 * $clk_period}] -clock tclk [get_ports {enable cmp bias_hi}]

# The detector's test multiplexer decodes force_en and tap_sel within a quarter of the period.
set_output_delay [expr {0.25 * $clk_period}] -clock tclk [get_ports {force_en tap_sel[*]}]
set_load 0.02 [get_ports {force_en tap_sel[*]}]

# The pad driver and the tester's strobe take half the period from scan_out, which also
# carries the pad input and its wire (about 60 fF).
set_output_delay [expr {0.5 * $clk_period}] -clock tclk [get_ports scan_out]
set_load 0.06 [get_ports scan_out]
