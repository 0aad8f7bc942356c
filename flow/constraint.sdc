# hipramp controller constraints

# clock
# The platform reads clk_period from this line for synthesis.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# comparator input
# The comparator is clocked by clk, so its output may move right at the edge.
set port_delay [expr {0.2 * $clk_period}]
set_input_delay -max $port_delay -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# controls and code
# The analog blocks sample the controls a fifth of the period before the next edge.
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous presets
# Raising pd or lowering rst_n sets the synchroniser and clears the sequencer
# at once. The release passes both synchroniser stages before pd_a falls, and
# until then every sequencer register holds or reloads a fixed value. So the
# release is bounded to one period rather than timed against the tree, and it
# has no hold check.
set presets [get_ports {rst_n pd}]
set_input_delay 0.0 -clock clk $presets
set_max_delay $clk_period -from $presets -ignore_clock_latency
set_false_path -hold -from $presets
