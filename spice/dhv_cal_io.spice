* ----------------------------------------------------------------------------
* dhv_cal_io.spice   calibration logic with its pin buffers
* ----------------------------------------------------------------------------
.subckt dhv_cal_io clk reset cal_start dec cal_mode amp_rst comp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done vdd vss

* input buffers
xiclk1  clk_b    clk       vdd vss sg13g2_inv_1
xiclk2  clk_i    clk_b     vdd vss sg13g2_inv_2
xirst1  reset_b  reset     vdd vss sg13g2_inv_1
xirst2  reset_i  reset_b   vdd vss sg13g2_inv_1
xista1  start_b  cal_start vdd vss sg13g2_inv_1
xista2  start_i  start_b   vdd vss sg13g2_inv_1
xidec1  dec_b    dec       vdd vss sg13g2_inv_1
xidec2  dec_i    dec_b     vdd vss sg13g2_inv_1

* analog to digital
* The bridges are referenced to ground, so vss must be the 0 V node.
ain     [%vd(clk_i vss) %vd(reset_i vss) %vd(start_i vss) %vd(dec_i vss)]
+       [d_clk d_reset d_start d_dec] cal_in
.model  cal_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer in Icarus
* Ports map in declaration order with code[5] first. signoff fills in $ROOT
* and links the file into the run folder because ngspice lowercases sim_args.
acal    [d_clk d_reset d_start d_dec]
+       [d_mode d_amp_rst d_comp_clk d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+       cal_logic
.model  cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dhv_cal.vvp"]

* digital to analog, 0.5 ns edges, inverted: each bridge stands for the
* logic's inner node, and one kit inverter per pin is its output stage
aout    [d_mode d_amp_rst d_comp_clk d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+       [mode_b amp_rst_b comp_clk_b code5_b code4_b code3_b code2_b code1_b code0_b done_b]
+       cal_out
.model  cal_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

* output stages, four times for the comparator clock
xomod2  cal_mode   mode_b     vdd vss sg13g2_inv_2
xoars2  amp_rst    amp_rst_b  vdd vss sg13g2_inv_2
xoccl2  comp_clk   comp_clk_b vdd vss sg13g2_inv_4
xot52   trim5      code5_b    vdd vss sg13g2_inv_2
xot42   trim4      code4_b    vdd vss sg13g2_inv_2
xot32   trim3      code3_b    vdd vss sg13g2_inv_2
xot22   trim2      code2_b    vdd vss sg13g2_inv_2
xot12   trim1      code1_b    vdd vss sg13g2_inv_2
xot02   trim0      code0_b    vdd vss sg13g2_inv_2
xodon2  cal_done   done_b     vdd vss sg13g2_inv_2
.ends dhv_cal_io
