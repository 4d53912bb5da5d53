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
xrst    op   on   a1 a2 rst_o rst_o_b rst_boost rst_boost_b vocm vdd 0 dhv_rstsw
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

* ============================================================================
* widest node span inside the generator, after start-up
* ============================================================================
* Every node of xdut is listed here, so a node added to the cell must be added
* to this list as well.
.meas tran hi_clk           max v(clk)               from=50n
.meas tran lo_clk           min v(clk)               from=50n
.meas tran hi_cal_mode      max v(cal_mode)          from=50n
.meas tran lo_cal_mode      min v(cal_mode)          from=50n
.meas tran hi_amp_rst       max v(amp_rst)           from=50n
.meas tran lo_amp_rst       min v(amp_rst)           from=50n
.meas tran hi_phi1e         max v(phi1e)             from=50n
.meas tran lo_phi1e         min v(phi1e)             from=50n
.meas tran hi_phi1e_b       max v(phi1e_b)           from=50n
.meas tran lo_phi1e_b       min v(phi1e_b)           from=50n
.meas tran hi_phi1e_boost   max v(phi1e_boost)       from=50n
.meas tran lo_phi1e_boost   min v(phi1e_boost)       from=50n
.meas tran hi_phi1e_boost_b max v(phi1e_boost_b)     from=50n
.meas tran lo_phi1e_boost_b min v(phi1e_boost_b)     from=50n
.meas tran hi_park          max v(park)              from=50n
.meas tran lo_park          min v(park)              from=50n
.meas tran hi_phi1          max v(phi1)              from=50n
.meas tran lo_phi1          min v(phi1)              from=50n
.meas tran hi_phi1_b        max v(phi1_b)            from=50n
.meas tran lo_phi1_b        min v(phi1_b)            from=50n
.meas tran hi_phi2          max v(phi2)              from=50n
.meas tran lo_phi2          min v(phi2)              from=50n
.meas tran hi_phi2_b        max v(phi2_b)            from=50n
.meas tran lo_phi2_b        min v(phi2_b)            from=50n
.meas tran hi_rst_o         max v(rst_o)             from=50n
.meas tran lo_rst_o         min v(rst_o)             from=50n
.meas tran hi_rst_o_b       max v(rst_o_b)           from=50n
.meas tran lo_rst_o_b       min v(rst_o_b)           from=50n
.meas tran hi_rst_boost     max v(rst_boost)         from=50n
.meas tran lo_rst_boost     min v(rst_boost)         from=50n
.meas tran hi_rst_boost_b   max v(rst_boost_b)       from=50n
.meas tran lo_rst_boost_b   min v(rst_boost_b)       from=50n
.meas tran hi_cal_b         max v(xdut.cal_b)        from=50n
.meas tran lo_cal_b         min v(xdut.cal_b)        from=50n
.meas tran hi_clk_gate_b    max v(xdut.clk_gate_b)   from=50n
.meas tran lo_clk_gate_b    min v(xdut.clk_gate_b)   from=50n
.meas tran hi_stack2        max v(xdut.stack2)       from=50n
.meas tran lo_stack2        min v(xdut.stack2)       from=50n
.meas tran hi_phi1e_core    max v(xdut.phi1e_core)   from=50n
.meas tran lo_phi1e_core    min v(xdut.phi1e_core)   from=50n
.meas tran hi_phi2_late     max v(xdut.phi2_late)    from=50n
.meas tran lo_phi2_late     min v(xdut.phi2_late)    from=50n
.meas tran hi_stack4        max v(xdut.stack4)       from=50n
.meas tran lo_stack4        min v(xdut.stack4)       from=50n
.meas tran hi_stack5p       max v(xdut.stack5p)      from=50n
.meas tran lo_stack5p       min v(xdut.stack5p)      from=50n
.meas tran hi_phi1e_mid     max v(xdut.phi1e_mid)    from=50n
.meas tran lo_phi1e_mid     min v(xdut.phi1e_mid)    from=50n
.meas tran hi_stack5n       max v(xdut.stack5n)      from=50n
.meas tran lo_stack5n       min v(xdut.stack5n)      from=50n
.meas tran hi_phi1e_late    max v(xdut.phi1e_late)   from=50n
.meas tran lo_phi1e_late    min v(xdut.phi1e_late)   from=50n
.meas tran hi_stack15p      max v(xdut.stack15p)     from=50n
.meas tran lo_stack15p      min v(xdut.stack15p)     from=50n
.meas tran hi_park_mid      max v(xdut.park_mid)     from=50n
.meas tran lo_park_mid      min v(xdut.park_mid)     from=50n
.meas tran hi_stack15       max v(xdut.stack15)      from=50n
.meas tran lo_stack15       min v(xdut.stack15)      from=50n
.meas tran hi_stack15n      max v(xdut.stack15n)     from=50n
.meas tran lo_stack15n      min v(xdut.stack15n)     from=50n
.meas tran hi_park_end      max v(xdut.park_end)     from=50n
.meas tran lo_park_end      min v(xdut.park_end)     from=50n
.meas tran hi_stack17p      max v(xdut.stack17p)     from=50n
.meas tran lo_stack17p      min v(xdut.stack17p)     from=50n
.meas tran hi_ready_mid     max v(xdut.ready_mid)    from=50n
.meas tran lo_ready_mid     min v(xdut.ready_mid)    from=50n
.meas tran hi_stack17n      max v(xdut.stack17n)     from=50n
.meas tran lo_stack17n      min v(xdut.stack17n)     from=50n
.meas tran hi_ready         max v(xdut.ready)        from=50n
.meas tran lo_ready         min v(xdut.ready)        from=50n
.meas tran hi_phi1_core_b   max v(xdut.phi1_core_b)  from=50n
.meas tran lo_phi1_core_b   min v(xdut.phi1_core_b)  from=50n
.meas tran hi_stack7        max v(xdut.stack7)       from=50n
.meas tran lo_stack7        min v(xdut.stack7)       from=50n
.meas tran hi_phi1_core     max v(xdut.phi1_core)    from=50n
.meas tran lo_phi1_core     min v(xdut.phi1_core)    from=50n
.meas tran hi_stack19p      max v(xdut.stack19p)     from=50n
.meas tran lo_stack19p      min v(xdut.stack19p)     from=50n
.meas tran hi_boost_mid     max v(xdut.boost_mid)    from=50n
.meas tran lo_boost_mid     min v(xdut.boost_mid)    from=50n
.meas tran hi_stack19n      max v(xdut.stack19n)     from=50n
.meas tran lo_stack19n      min v(xdut.stack19n)     from=50n
.meas tran hi_boost_ready   max v(xdut.boost_ready)  from=50n
.meas tran lo_boost_ready   min v(xdut.boost_ready)  from=50n
.meas tran hi_rst_core      max v(xdut.rst_core)     from=50n
.meas tran lo_rst_core      min v(xdut.rst_core)     from=50n
.meas tran hi_stack9        max v(xdut.stack9)       from=50n
.meas tran lo_stack9        min v(xdut.stack9)       from=50n
.meas tran hi_stack11p      max v(xdut.stack11p)     from=50n
.meas tran lo_stack11p      min v(xdut.stack11p)     from=50n
.meas tran hi_rst_mid       max v(xdut.rst_mid)      from=50n
.meas tran lo_rst_mid       min v(xdut.rst_mid)      from=50n
.meas tran hi_stack11n      max v(xdut.stack11n)     from=50n
.meas tran lo_stack11n      min v(xdut.stack11n)     from=50n
.meas tran hi_rst_delayed   max v(xdut.rst_delayed)  from=50n
.meas tran lo_rst_delayed   min v(xdut.rst_delayed)  from=50n
.meas tran hi_phi2_core     max v(xdut.phi2_core)    from=50n
.meas tran lo_phi2_core     min v(xdut.phi2_core)    from=50n
.meas tran hi_stack13p      max v(xdut.stack13p)     from=50n
.meas tran lo_stack13p      min v(xdut.stack13p)     from=50n
.meas tran hi_phi2_mid      max v(xdut.phi2_mid)     from=50n
.meas tran lo_phi2_mid      min v(xdut.phi2_mid)     from=50n
.meas tran hi_stack13n      max v(xdut.stack13n)     from=50n
.meas tran lo_stack13n      min v(xdut.stack13n)     from=50n
.meas tran hi_phi1e_n       max v(xdut.phi1e_n)      from=50n
.meas tran lo_phi1e_n       min v(xdut.phi1e_n)      from=50n
.meas tran hi_phi1e_p       max v(xdut.phi1e_p)      from=50n
.meas tran lo_phi1e_p       min v(xdut.phi1e_p)      from=50n
.meas tran hi_phi1e_boost_n max v(xdut.phi1e_boost_n) from=50n
.meas tran lo_phi1e_boost_n min v(xdut.phi1e_boost_n) from=50n
.meas tran hi_stack25       max v(xdut.stack25)      from=50n
.meas tran lo_stack25       min v(xdut.stack25)      from=50n
.meas tran hi_stack25p      max v(xdut.stack25p)     from=50n
.meas tran lo_stack25p      min v(xdut.stack25p)     from=50n
.meas tran hi_phi1e_boost_p max v(xdut.phi1e_boost_p) from=50n
.meas tran lo_phi1e_boost_p min v(xdut.phi1e_boost_p) from=50n
.meas tran hi_park_core     max v(xdut.park_core)    from=50n
.meas tran lo_park_core     min v(xdut.park_core)    from=50n
.meas tran hi_stack70       max v(xdut.stack70)      from=50n
.meas tran lo_stack70       min v(xdut.stack70)      from=50n
.meas tran hi_park_n        max v(xdut.park_n)       from=50n
.meas tran lo_park_n        min v(xdut.park_n)       from=50n
.meas tran hi_phi1_n        max v(xdut.phi1_n)       from=50n
.meas tran lo_phi1_n        min v(xdut.phi1_n)       from=50n
.meas tran hi_stack30       max v(xdut.stack30)      from=50n
.meas tran lo_stack30       min v(xdut.stack30)      from=50n
.meas tran hi_phi1_p        max v(xdut.phi1_p)       from=50n
.meas tran lo_phi1_p        min v(xdut.phi1_p)       from=50n
.meas tran hi_phi2_n        max v(xdut.phi2_n)       from=50n
.meas tran lo_phi2_n        min v(xdut.phi2_n)       from=50n
.meas tran hi_phi2_p        max v(xdut.phi2_p)       from=50n
.meas tran lo_phi2_p        min v(xdut.phi2_p)       from=50n
.meas tran hi_rst_o_n       max v(xdut.rst_o_n)      from=50n
.meas tran lo_rst_o_n       min v(xdut.rst_o_n)      from=50n
.meas tran hi_stack50a      max v(xdut.stack50a)     from=50n
.meas tran lo_stack50a      min v(xdut.stack50a)     from=50n
.meas tran hi_stack50b      max v(xdut.stack50b)     from=50n
.meas tran lo_stack50b      min v(xdut.stack50b)     from=50n
.meas tran hi_stack50p      max v(xdut.stack50p)     from=50n
.meas tran lo_stack50p      min v(xdut.stack50p)     from=50n
.meas tran hi_rst_o_p       max v(xdut.rst_o_p)      from=50n
.meas tran lo_rst_o_p       min v(xdut.rst_o_p)      from=50n
.meas tran hi_boost_en      max v(xdut.boost_en)     from=50n
.meas tran lo_boost_en      min v(xdut.boost_en)     from=50n
.meas tran hi_boost_en_b    max v(xdut.boost_en_b)   from=50n
.meas tran lo_boost_en_b    min v(xdut.boost_en_b)   from=50n
.meas tran hi_stack64       max v(xdut.stack64)      from=50n
.meas tran lo_stack64       min v(xdut.stack64)      from=50n
.meas tran hi_stack65       max v(xdut.stack65)      from=50n
.meas tran lo_stack65       min v(xdut.stack65)      from=50n
.meas tran hi_stack66p      max v(xdut.stack66p)     from=50n
.meas tran lo_stack66p      min v(xdut.stack66p)     from=50n
.meas tran hi_rst_wait      max v(xdut.rst_wait)     from=50n
.meas tran lo_rst_wait      min v(xdut.rst_wait)     from=50n
.meas tran hi_stack66n      max v(xdut.stack66n)     from=50n
.meas tran lo_stack66n      min v(xdut.stack66n)     from=50n
.meas tran hi_rst_late      max v(xdut.rst_late)     from=50n
.meas tran lo_rst_late      min v(xdut.rst_late)     from=50n
.meas tran hi_rst_boost_n   max v(xdut.rst_boost_n)  from=50n
.meas tran lo_rst_boost_n   min v(xdut.rst_boost_n)  from=50n
.meas tran hi_stack60       max v(xdut.stack60)      from=50n
.meas tran lo_stack60       min v(xdut.stack60)      from=50n
.meas tran hi_stack60c      max v(xdut.stack60c)     from=50n
.meas tran lo_stack60c      min v(xdut.stack60c)     from=50n
.meas tran hi_rst_boost_p   max v(xdut.rst_boost_p)  from=50n
.meas tran lo_rst_boost_p   min v(xdut.rst_boost_p)  from=50n

.meas tran top1 param='max(max(max(hi_clk, hi_cal_mode), max(hi_amp_rst, hi_phi1e)), max(max(hi_phi1e_b, hi_phi1e_boost), max(hi_phi1e_boost_b, hi_park)))'
.meas tran top2 param='max(max(max(hi_phi1, hi_phi1_b), max(hi_phi2, hi_phi2_b)), max(max(hi_rst_o, hi_rst_o_b), max(hi_rst_boost, hi_rst_boost_b)))'
.meas tran top3 param='max(max(max(hi_cal_b, hi_clk_gate_b), max(hi_stack2, hi_phi1e_core)), max(max(hi_phi2_late, hi_stack4), max(hi_stack5p, hi_phi1e_mid)))'
.meas tran top4 param='max(max(max(hi_stack5n, hi_phi1e_late), max(hi_stack15p, hi_park_mid)), max(max(hi_stack15, hi_stack15n), max(hi_park_end, hi_stack17p)))'
.meas tran top5 param='max(max(max(hi_ready_mid, hi_stack17n), max(hi_ready, hi_phi1_core_b)), max(max(hi_stack7, hi_phi1_core), max(hi_stack19p, hi_boost_mid)))'
.meas tran top6 param='max(max(max(hi_stack19n, hi_boost_ready), max(hi_rst_core, hi_stack9)), max(max(hi_stack11p, hi_rst_mid), max(hi_stack11n, hi_rst_delayed)))'
.meas tran top7 param='max(max(max(hi_phi2_core, hi_stack13p), max(hi_phi2_mid, hi_stack13n)), max(max(hi_phi1e_n, hi_phi1e_p), max(hi_phi1e_boost_n, hi_stack25)))'
.meas tran top8 param='max(max(max(hi_stack25p, hi_phi1e_boost_p), max(hi_park_core, hi_stack70)), max(max(hi_park_n, hi_phi1_n), max(hi_stack30, hi_phi1_p)))'
.meas tran top9 param='max(max(max(hi_phi2_n, hi_phi2_p), max(hi_rst_o_n, hi_stack50a)), max(max(hi_stack50b, hi_stack50p), max(hi_rst_o_p, hi_boost_en)))'
.meas tran top10 param='max(max(max(hi_boost_en_b, hi_stack64), max(hi_stack65, hi_stack66p)), max(max(hi_rst_wait, hi_stack66n), max(hi_rst_late, hi_rst_boost_n)))'
.meas tran top11 param='max(max(hi_stack60, hi_stack60c), hi_rst_boost_p)'
.meas tran bottom1 param='min(min(min(lo_clk, lo_cal_mode), min(lo_amp_rst, lo_phi1e)), min(min(lo_phi1e_b, lo_phi1e_boost), min(lo_phi1e_boost_b, lo_park)))'
.meas tran bottom2 param='min(min(min(lo_phi1, lo_phi1_b), min(lo_phi2, lo_phi2_b)), min(min(lo_rst_o, lo_rst_o_b), min(lo_rst_boost, lo_rst_boost_b)))'
.meas tran bottom3 param='min(min(min(lo_cal_b, lo_clk_gate_b), min(lo_stack2, lo_phi1e_core)), min(min(lo_phi2_late, lo_stack4), min(lo_stack5p, lo_phi1e_mid)))'
.meas tran bottom4 param='min(min(min(lo_stack5n, lo_phi1e_late), min(lo_stack15p, lo_park_mid)), min(min(lo_stack15, lo_stack15n), min(lo_park_end, lo_stack17p)))'
.meas tran bottom5 param='min(min(min(lo_ready_mid, lo_stack17n), min(lo_ready, lo_phi1_core_b)), min(min(lo_stack7, lo_phi1_core), min(lo_stack19p, lo_boost_mid)))'
.meas tran bottom6 param='min(min(min(lo_stack19n, lo_boost_ready), min(lo_rst_core, lo_stack9)), min(min(lo_stack11p, lo_rst_mid), min(lo_stack11n, lo_rst_delayed)))'
.meas tran bottom7 param='min(min(min(lo_phi2_core, lo_stack13p), min(lo_phi2_mid, lo_stack13n)), min(min(lo_phi1e_n, lo_phi1e_p), min(lo_phi1e_boost_n, lo_stack25)))'
.meas tran bottom8 param='min(min(min(lo_stack25p, lo_phi1e_boost_p), min(lo_park_core, lo_stack70)), min(min(lo_park_n, lo_phi1_n), min(lo_stack30, lo_phi1_p)))'
.meas tran bottom9 param='min(min(min(lo_phi2_n, lo_phi2_p), min(lo_rst_o_n, lo_stack50a)), min(min(lo_stack50b, lo_stack50p), min(lo_rst_o_p, lo_boost_en)))'
.meas tran bottom10 param='min(min(min(lo_boost_en_b, lo_stack64), min(lo_stack65, lo_stack66p)), min(min(lo_rst_wait, lo_stack66n), min(lo_rst_late, lo_rst_boost_n)))'
.meas tran bottom11 param='min(min(lo_stack60, lo_stack60c), lo_rst_boost_p)'
.meas tran stress_v param='max(max(max(max(top1, top2), max(top3, top4)), max(max(top5, top6), max(top7, top8))), max(max(top9, top10), max(top11, vdd)))-min(min(min(min(bottom1, bottom2), min(bottom3, bottom4)), min(min(bottom5, bottom6), min(bottom7, bottom8))), min(min(bottom9, bottom10), min(bottom11, 0)))'
.end
