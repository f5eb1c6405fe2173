# cal_sar at 20 MHz on the 1.2 V core supply

set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Ports
set async_inputs [get_ports {bias_ok cmp}]
set outputs [get_ports {trim[*] cal_en ramp_rst done cal_fail}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n bias_ok cmp}]
set_input_delay 0.0 -clock clk [get_ports {rst_n bias_ok cmp}]

# each output drives a level shifter's input
set_load 0.005 $outputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# Asynchronous inputs
# bias_ok and cmp come from analog blocks with no relation to clk, and each
# feeds only the first flop of its synchroniser. Their hold check is dropped.
# In place of setup, 5 ns (a tenth of the period) bounds the path to that flop,
# which keeps the flop near its pin.
set_max_delay -ignore_clock_latency 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# rst_n is asserted and released without regard to clk. On the first edge
# after release only the synchronisers' first flops can change, so a recovery
# miss costs at most one cycle and no recovery or removal check is kept.
set_false_path -from [get_ports rst_n]
