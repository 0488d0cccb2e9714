# Wake-up sequencer constraints

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports {pins_in[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The outputs drive the control buffers of the analog blocks, which sample nothing
# on the clock. A fifth of the period is left for their wiring.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The raw enable (pins_in[1]) and reset (pins_in[2]) are asynchronous to the clock.
# They get a half-period bound without clock latency, to keep their wiring short,
# and no hold check. Among the registers the enable reaches only the first
# synchroniser stage, and at reset release every other register already holds its
# reset value at D.
set async_inputs [get_ports {pins_in[1] pins_in[2]}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from $async_inputs
set_false_path -hold -from $async_inputs

# derate, 5% on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
