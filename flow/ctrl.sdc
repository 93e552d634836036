current_design ctrl

# VIRTUAL CLOCK
set period 100.0
set io_fraction 0.2
create_clock -name vclk -period $period

# PORTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay [expr {$period * $io_fraction}] -clock vclk [all_inputs]
set_output_delay [expr {$period * $io_fraction}] -clock vclk [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
