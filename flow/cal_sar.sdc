current_design cal_sar

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# jitter of the 50 MHz source and its 100 ps edges; hold gets the skew alone
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set data_inputs [get_ports {rst_n enable cmp[*]}]
set code_outputs [get_ports {code1[*] code2[*] code3[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.005 $code_outputs
set_load 0.015 [get_ports cmp_clk]
set_load 0.020 [get_ports done]

# 5% on-chip variation on every cell and net
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp: the StrongARM latches resolve within half a cycle after cmp_clk, and hold until the next strobe
set_input_delay {*}$outside -max 10.0 [get_ports {cmp[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {cmp[*]}]

# enable is asynchronous and caught by the two-stage synchroniser, so only its wire to the first stage is timed
set_input_delay {*}$outside -max 10.0 [get_ports enable]
set_input_delay {*}$outside -min 0.0 [get_ports enable]

# rst_n clears every register at once, and is released on clk by the driver outside
set_input_delay {*}$outside -max 5.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# the DAC switch buffers take a quarter of the cycle, and the DAC settles over the four cycles before its strobe
set_output_delay {*}$outside -max 5.0 $code_outputs
set_output_delay {*}$outside -min 0.0 $code_outputs

# cmp_clk reaches three comparators through kit buffers, inside the cmp budget
set_output_delay {*}$outside -max 5.0 [get_ports cmp_clk]
set_output_delay {*}$outside -min 0.0 [get_ports cmp_clk]

# done crosses a pad and the board
set_output_delay {*}$outside -max 10.0 [get_ports done]
set_output_delay {*}$outside -min 0.0 [get_ports done]
