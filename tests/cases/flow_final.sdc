###############################################################################
# Created by write_sdc
###############################################################################
current_design dhv_cal
create_clock -name clk -period 200.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late 1.1000 [get_cells {count[0]$_DFFE_PP0P_}]
###############################################################################
# Design Rules
###############################################################################
set_max_fanout 8.0000 [current_design]
