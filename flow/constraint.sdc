# Nanrail trim logic constraints

# Clock
# The tester clocks the search at 10 kHz, which no path could miss, so the clock is
# constrained at 20 ns to give the slack figures a meaning.
set period 20.0
create_clock -name clock -period $period [get_ports clock]
set_clock_uncertainty 0.1 [get_clocks clock]

# Ports
set inputs [get_ports {start point[*] cmp reset}]
set outputs [get_ports {trim[*] trim_high[*] trim_low[*] tm done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -clock clock -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clock -min 1.0 $inputs
set_output_delay -clock clock -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clock -min 0.0 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
