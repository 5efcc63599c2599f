current_design spals_testctl

# CLOCKS
# 1.25 ns is the counter's budget on the slow library; the fastest ring
# (ff at -40 C) runs at 1.946 ns
create_clock -name loop_clk -period 1.25 [get_ports loop_clk]
create_clock -name ref_clk -period 100 [get_ports ref_clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORTS
set_input_delay 20 -clock ref_clk [get_ports {rst_n test_en}]
set_output_delay 20 -clock ref_clk [get_ports done]
set_output_delay 20 -clock ref_clk [get_ports {count[*]}]

# FALSE PATHS
# rst_n and test_en clear every flop asynchronously. At the release each
# flop holds 0 with 0 at its input, except the enable synchroniser's first
# stage, which resolves the release itself.
set_false_path -from [get_ports {rst_n test_en}]

# The only path from ref_clk to loop_clk is window into the window
# synchroniser's first stage.
set_false_path -from [get_clocks ref_clk] -to [get_clocks loop_clk]

# COUNT is held data: it settles within three loop_clk edges after the
# window closes and is read after DONE, one REF_CLK cycle later.
set_false_path -from [get_clocks loop_clk] -to [get_ports {count[*]}]
