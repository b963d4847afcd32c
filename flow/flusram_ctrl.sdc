current_design flusram_ctrl

set clock_period $::env(FLUSRAM_CLOCK_NS)

create_clock -name clock -period $clock_period [get_ports CLK]

# a fifth of the period on each side for the wires and gates outside the block
set io_delay [expr {$clock_period * 0.2}]
set_input_delay $io_delay -clock clock [all_inputs -no_clocks]
set_output_delay $io_delay -clock clock [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
