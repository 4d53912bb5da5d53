* ----------------------------------------------------------------------------
* dhv_sh.spice   sample-and-hold macro with calibration logic
* ----------------------------------------------------------------------------
.include spice/dhv_core.spice
.include spice/dhv_cal_io.spice

* ============================================================================
* analog part, logic signals as ports
* ============================================================================
.subckt dhv_sh_analog inp inn outp outn vocm ib clk cal_mode amp_rst comp_clk dec
+ t0 t1 t2 t3 t4 t5 vdd vss

* phases
xphase  clk cal_mode amp_rst phi1e phi1e_b phi1e_boost phi1e_boost_b park
+       phi1 phi1_b phi2 phi2_b rst_o rst_o_b rst_boost rst_boost_b vdd vss dhv_phase

* input switches, track
xs1p    inp   xp  phi1 phi1_b vdd vss dhv_bootsw
xs1n    inn   xn  phi1 phi1_b vdd vss dhv_bootsw

* flip-around switches, hold
xs2p    outp  xp  phi2 phi2_b vdd vss dhv_bootsw
xs2n    outn  xn  phi2 phi2_b vdd vss dhv_bootsw

* sampling capacitors, top plate on the summing node
xcsp    sp  xp  cap_cmim w=25.8u l=25.8u
xcsn    sn  xn  cap_cmim w=25.8u l=25.8u
xcbp    xp  vss cparasitic c=40f
xcbn    xn  vss cparasitic c=40f

* bottom plates parked at vocm before phi1 closes
xpkp    xp  vocm park vss dhv_park
xpkn    xn  vocm park vss dhv_park

* summing nodes to vocm, bottom-plate phase
xs3     sp  vocm sn vocm phi1e phi1e_b phi1e_boost phi1e_boost_b vocm vdd vss dhv_refsw
xcwsp   sp  vss cparasitic c=20f
xcwsn   sn  vss cparasitic c=20f

* amplifier reset, outputs and Miller nodes
xrst    outp outn a1 a2 rst_o rst_o_b rst_boost rst_boost_b cal_mode vocm vdd vss dhv_rstsw

* hold amplifier, inp capacitor on in-, inn capacitor on in+
xcore   sn sp outp outn a1 a2 vr1 vocm ib t0 t1 t2 t3 t4 t5 vdd vss dhv_core
xcwop   outp vss cparasitic c=30f
xcwon   outn vss cparasitic c=30f

* offset comparator
xcomp   outp outn comp_clk dec decb vdd vss dhv_comp
.ends dhv_sh_analog

* ============================================================================
* macro
* ============================================================================
.subckt dhv_sh inp inn outp outn vocm ib clk reset cal_start cal_done
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
xanalog inp inn outp outn vocm ib clk cal_mode amp_rst comp_clk dec
+       trim0 trim1 trim2 trim3 trim4 trim5 vdd vss dhv_sh_analog
xcal    clk reset cal_start dec cal_mode amp_rst comp_clk
+       trim0 trim1 trim2 trim3 trim4 trim5 cal_done vdd vss dhv_cal_io
.ends dhv_sh
