# Sequencer at 50 MHz

set period 20.0
set io_delay [expr {0.2 * $period}]

create_clock -name CLK -period $period [get_ports CLK]

# Ports
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock CLK $inputs
set_output_delay $io_delay -clock CLK [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
