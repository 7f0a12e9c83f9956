current_design noaquad_sequencer

# the fastest tester clock that the sequencer supports, 100 MHz
set clk_period 10.0
set clk_io_pct 0.2

create_clock -name tester_clock -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock tester_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock tester_clock [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
