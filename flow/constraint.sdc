# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of the calibration logic
# ----------------------------------------------------------------------------
current_design dhv_cal

# ---- clocks ----------------------------------------------------------------
set clk_period 200.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# start_seen is clocked by the cal_start pin so that it catches a pulse shorter than a clk period. The pin gets
# a clock of its own, so that this flop and its clear stay timed, rather than a false path that leaves them out.
create_clock -name cal_start -period $clk_period [get_ports cal_start]

# ---- on-chip variation -----------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- electrical limits -----------------------------------------------------
set_max_fanout 8 [current_design]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---- comparator decision ---------------------------------------------------
# dec is taken on the clk edge after comp_clk rises, once the comparator has decided (20 ns at most).
set_input_delay -max 50.0 -clock clk [get_ports dec]
set_input_delay -min 0.0  -clock clk [get_ports dec]

# ---- analog outputs --------------------------------------------------------
# The analog cells and the pins take these levels in track, so each must settle within a quarter period of
# the rising clk edge.
set analog_outputs [get_ports {cal_mode amp_rst comp_clk code[*] cal_done}]
set_output_delay -max [expr {0.75 * $clk_period}] -clock clk $analog_outputs
set_output_delay -min 0.0 -clock clk $analog_outputs

# ---- asynchronous reset ----------------------------------------------------
# The reset pin clears only reset_pipe and request_pipe, whose second stages resolve a late release, and
# start_seen, whose lost edge the cal_start level covers. Its release may fall anywhere in a clk period, so its
# paths keep a 20 ns bound in place of recovery and have no removal check.
set_input_delay 0.0 -clock clk [get_ports reset]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]

# ---- start request crossing ------------------------------------------------
# cal_start and start_seen reach the clk domain only through request_pipe, a two-flop synchroniser, so the
# crossing keeps a 20 ns bound in place of a setup check and has no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks cal_start] -to [get_clocks clk]
set_false_path -hold -from [get_clocks cal_start] -to [get_clocks clk]
