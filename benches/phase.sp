* Dhavek phase generator
* ----------------------------------------------------------------------------
* phase.sp   phase generator gaps and calibration mode
* ----------------------------------------------------------------------------

* supplies and threshold
vdd     vdd  0  {vdd}
vhalf   half 0  {vdd/2}
vocm    vocm 0  {vocm}

* clock, track first, two samples then calibration
vclk    sclk 0  pulse({vdd} 0 100n 0.5n 0.5n 99.5n 200n)
rclk    sclk clk 50
vcal    scal 0  pwl(0 0 450n 0 450.5n {vdd})
rcal    scal cal_mode 50
vrst    srst 0  pwl(0 0 500n 0 500.5n {vdd} 700n {vdd} 700.5n 0)
rrst    srst amp_rst 50

* generator
xdut    clk cal_mode amp_rst phi1e phi1e_b phi1e_boost phi1e_boost_b park
+       phi1 phi1_b phi2 phi2_b rst_o rst_o_b rst_boost rst_boost_b vdd 0 dhv_phase

* loads, input and hold switches
rinp    vocm inp 200
rinn    vocm inn 200
xs1p    inp  xp  phi1 phi1_b vdd 0 dhv_bootsw
xs1n    inn  xn  phi1 phi1_b vdd 0 dhv_bootsw
xs2p    vocm xp  phi2 phi2_b vdd 0 dhv_bootsw
xs2n    vocm xn  phi2 phi2_b vdd 0 dhv_bootsw
xcsp    sp   xp  cap_cmim w=25.8u l=25.8u
xcsn    sn   xn  cap_cmim w=25.8u l=25.8u
xpkp    xp   vocm park 0 dhv_park
xpkn    xn   vocm park 0 dhv_park

* loads, summing node and reset switches
xs3     sp   vocm sn vocm phi1e phi1e_b phi1e_boost phi1e_boost_b vocm vdd 0 dhv_refsw
xrst    op   on   a1 a2 rst_o rst_o_b rst_boost rst_boost_b cal_mode vocm vdd 0 dhv_rstsw
cop     op   0    1p
con     on   0    1p
ca1     a1   0    0.2p
ca2     a2   0    0.2p

* route to each gate
xcw1    phi1e   0 cparasitic c=10f
xcw2    phi1e_b 0 cparasitic c=10f
xcw3    phi1    0 cparasitic c=10f
xcw4    phi1_b  0 cparasitic c=10f
xcw5    phi2    0 cparasitic c=10f
xcw6    phi2_b  0 cparasitic c=10f
xcw7    rst_o   0 cparasitic c=10f
xcw8    rst_o_b 0 cparasitic c=10f
xcw9    rst_boost   0 cparasitic c=10f
xcw10   rst_boost_b 0 cparasitic c=10f
xcw11   phi1e_boost   0 cparasitic c=10f
xcw12   phi1e_boost_b 0 cparasitic c=10f
xcw13   park    0 cparasitic c=10f

* operating point, as in the settle deck
.option noopiter
.ic v(xdut.boost_en)=0 v(xdut.boost_en_b)={vdd}

.tran 0.02n 900n 0 0.05n

* ============================================================================
* crossings of half supply, falling clock edges at 100 ns and 300 ns
* ============================================================================
.meas tran e_f1   when v(phi1e)=v(half)   fall=1
.meas tran eb_f1  when v(phi1e_b)=v(half) rise=1
.meas tran p1_f1  when v(phi1)=v(half)    fall=1
.meas tran p1b_f1 when v(phi1_b)=v(half)  rise=1
.meas tran r_f1   when v(rst_o)=v(half)   fall=1
.meas tran rb_f1  when v(rst_o_b)=v(half) rise=1
.meas tran p2_f1  when v(phi2)=v(half)    rise=1
.meas tran p2b_f1 when v(phi2_b)=v(half)  fall=1
.meas tran e_f2   when v(phi1e)=v(half)   fall=2
.meas tran eb_f2  when v(phi1e_b)=v(half) rise=2
.meas tran p1_f2  when v(phi1)=v(half)    fall=2
.meas tran p1b_f2 when v(phi1_b)=v(half)  rise=2
.meas tran r_f2   when v(rst_o)=v(half)   fall=2
.meas tran rb_f2  when v(rst_o_b)=v(half) rise=2
.meas tran p2_f2  when v(phi2)=v(half)    rise=2
.meas tran p2b_f2 when v(phi2_b)=v(half)  fall=2

* crossings at the rising clock edges at 200 ns and 400 ns
.meas tran r_r1   when v(rst_o)=v(half)   rise=1
.meas tran rb_r1  when v(rst_o_b)=v(half) fall=1
.meas tran p2_r1  when v(phi2)=v(half)    fall=1
.meas tran p2b_r1 when v(phi2_b)=v(half)  rise=1
.meas tran e_r1   when v(phi1e)=v(half)   rise=1
.meas tran eb_r1  when v(phi1e_b)=v(half) fall=1
.meas tran p1_r1  when v(phi1)=v(half)    rise=1
.meas tran p1b_r1 when v(phi1_b)=v(half)  fall=1
.meas tran r_r2   when v(rst_o)=v(half)   rise=2
.meas tran rb_r2  when v(rst_o_b)=v(half) fall=2
.meas tran p2_r2  when v(phi2)=v(half)    fall=2
.meas tran p2b_r2 when v(phi2_b)=v(half)  rise=2
.meas tran e_r2   when v(phi1e)=v(half)   rise=2
.meas tran eb_r2  when v(phi1e_b)=v(half) fall=2
.meas tran p1_r2  when v(phi1)=v(half)    rise=2
.meas tran p1b_r2 when v(phi1_b)=v(half)  fall=2

* ============================================================================
* gaps, from the last edge of one pair to the first edge of the next
* ============================================================================
.meas tran lead1 param='(min(p1_f1, p1b_f1)-max(e_f1, eb_f1))*1e9'
.meas tran lead2 param='(min(p1_f2, p1b_f2)-max(e_f2, eb_f2))*1e9'
.meas tran erst1 param='(min(r_f1, rb_f1)-max(e_f1, eb_f1))*1e9'
.meas tran erst2 param='(min(r_f2, rb_f2)-max(e_f2, eb_f2))*1e9'
.meas tran f12a  param='(min(p2_f1, p2b_f1)-max(max(p1_f1, p1b_f1), max(r_f1, rb_f1)))*1e9'
.meas tran f12b  param='(min(p2_f2, p2b_f2)-max(max(p1_f2, p1b_f2), max(r_f2, rb_f2)))*1e9'
.meas tran r2a   param='(min(p2_r1, p2b_r1)-max(r_r1, rb_r1))*1e9'
.meas tran r2b   param='(min(p2_r2, p2b_r2)-max(r_r2, rb_r2))*1e9'
.meas tran r21a  param='(min(min(e_r1, eb_r1), min(p1_r1, p1b_r1))-max(p2_r1, p2b_r1))*1e9'
.meas tran r21b  param='(min(min(e_r2, eb_r2), min(p1_r2, p1b_r2))-max(p2_r2, p2b_r2))*1e9'

.meas tran lead_ns        param='min(lead1, lead2)'
.meas tran rst_margin_ns  param='min(r2a, r2b)'
.meas tran gap_fall_min_ns param='min(min(min(lead1, lead2), min(erst1, erst2)), min(f12a, f12b))'
.meas tran gap_fall_max_ns param='max(max(max(lead1, lead2), max(erst1, erst2)), max(f12a, f12b))'
.meas tran gap_rise_min_ns param='min(min(r2a, r2b), min(r21a, r21b))'
.meas tran gap_rise_max_ns param='max(max(r2a, r2b), max(r21a, r21b))'
.meas tran gap_min_ns     param='min(gap_fall_min_ns, gap_rise_min_ns)'
.meas tran gap_max_ns     param='max(gap_fall_max_ns, gap_rise_max_ns)'

* ============================================================================
* switch gates, both off while either boosted gate is above vocm
* ============================================================================
.meas tran s1_off when v(xs1p.boot)=v(vocm) fall=1
.meas tran s2_on  when v(xs2p.boot)=v(vocm) rise=1
.meas tran s2_off when v(xs2p.boot)=v(vocm) fall=1
.meas tran s1_on  when v(xs1p.boot)=v(vocm) rise=1 td=150n
.meas tran switch_gap_ns param='min(s2_on-s1_off, s1_on-s2_off)*1e9'

* ============================================================================
* bottom plates parked before phi1, summing-node boost after it
* ============================================================================
.meas tran pk_off when v(park)=v(half) fall=1
.meas tran bst_on when v(phi1e_boost)=v(half) rise=1
.meas tran park_gap_ns   param='(min(p1_r1, p1b_r1)-pk_off)*1e9'
.meas tran boost_wait_ns param='(bst_on-max(p1_r1, p1b_r1))*1e9'

* ============================================================================
* edges into the switch gates, 10 to 90 percent
* ============================================================================
.meas tran tr_phi1b trig v(phi1_b) val='0.1*vdd' rise=1 targ v(phi1_b) val='0.9*vdd' rise=1
.meas tran tf_phi1b trig v(phi1_b) val='0.9*vdd' fall=1 targ v(phi1_b) val='0.1*vdd' fall=1
.meas tran tr_phi2  trig v(phi2)   val='0.1*vdd' rise=1 targ v(phi2)   val='0.9*vdd' rise=1
.meas tran tf_phi2  trig v(phi2)   val='0.9*vdd' fall=1 targ v(phi2)   val='0.1*vdd' fall=1
.meas tran tr_phi1e trig v(phi1e)  val='0.1*vdd' rise=1 targ v(phi1e)  val='0.9*vdd' rise=1
.meas tran tr_rsto  trig v(rst_o)  val='0.1*vdd' rise=1 targ v(rst_o)  val='0.9*vdd' rise=1
.meas tran edge_max_ns param='max(max(max(tr_phi1b, tf_phi1b), max(tr_phi2, tf_phi2)), max(tr_phi1e, tr_rsto))*1e9'

* ============================================================================
* calibration mode, from 460 ns on
* ============================================================================
.meas tran cal_e_min   min v(phi1e)  from=460n to=900n
.meas tran cal_p1_max  max v(phi1)   from=460n to=900n
.meas tran cal_p2_max  max v(phi2)   from=460n to=900n
.meas tran cal_r_lo1   max v(rst_o)  from=460n to=499n
.meas tran cal_r_hi    min v(rst_o)  from=510n to=699n
.meas tran cal_r_lo2   max v(rst_o)  from=710n to=900n
.meas tran cal_b_max   max v(rst_boost) from=460n to=900n
.meas tran cal_errors  param='(cal_e_min < 0.9*vdd) + (cal_p1_max > 0.1*vdd) + (cal_p2_max > 0.1*vdd) + (cal_r_lo1 > 0.1*vdd) + (cal_r_hi < 0.9*vdd) + (cal_r_lo2 > 0.1*vdd) + (cal_b_max > 0.1*vdd)'
.end
