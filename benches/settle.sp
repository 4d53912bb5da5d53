* Dhavek hold settling and output common mode
* ----------------------------------------------------------------------------
* settle.sp   hold settling, output common mode, switch stress
* ----------------------------------------------------------------------------
.include spice/dhv_sh.spice

* supplies and references
vdd     vdd  0  {vdd}
vocm    vocm 0  {vocm}
iib     ib   0  {ibias}

* clock, 5 MHz, last hold stretched to 300 ns
vclk    clks 0  pwl(0 {vdd} 99.75n {vdd} 100.25n 0 199.75n 0 200.25n {vdd}
+               299.75n {vdd} 300.25n 0 399.75n 0 400.25n {vdd}
+               499.75n {vdd} 500.25n 0 599.75n 0 600.25n {vdd}
+               699.75n {vdd} 700.25n 0 799.75n 0 800.25n {vdd}
+               899.75n {vdd} 900.25n 0 999.75n 0 1000.25n {vdd}
+               1099.75n {vdd} 1100.25n 0 1199.75n 0 1200.25n {vdd}
+               1299.75n {vdd} 1300.25n 0 1600n 0)
rclk    clks clk 50

* full-scale samples, changed in mid-hold: +, -, +, -, + after -, + after +,
* then - after + into the stretched hold
vinp    sinp 0  pwl(0 {vocm+0.2} 149.5n {vocm+0.2} 150.5n {vocm-0.2}
+               349.5n {vocm-0.2} 350.5n {vocm+0.2} 549.5n {vocm+0.2} 550.5n {vocm-0.2}
+               749.5n {vocm-0.2} 750.5n {vocm+0.2} 1149.5n {vocm+0.2} 1150.5n {vocm-0.2}
+               1600n {vocm-0.2})
vinn    sinn 0  pwl(0 {vocm-0.2} 149.5n {vocm-0.2} 150.5n {vocm+0.2}
+               349.5n {vocm+0.2} 350.5n {vocm-0.2} 549.5n {vocm-0.2} 550.5n {vocm+0.2}
+               749.5n {vocm+0.2} 750.5n {vocm-0.2} 1149.5n {vocm-0.2} 1150.5n {vocm+0.2}
+               1600n {vocm+0.2})
rinp    sinp inp 200
rinn    sinn inn 200

* logic pins parked, code 0
vcal    cal_mode 0 0
vrst    amp_rst  0 0
vcclk   comp_clk 0 0
vt0     t0 0 0
vt1     t1 0 0
vt2     t2 0 0
vt3     t3 0 0
vt4     t4 0 0
vt5     t5 0 0

* macro and converter load
xdut    inp inn outp outn vocm ib clk cal_mode amp_rst comp_clk dec
+       t0 t1 t2 t3 t4 t5 vdd 0 dhv_sh_analog
cloadp  outp 0 1p
cloadn  outn 0 1p

* operating point
* The plain Newton solve fails at every corner, and at fs, 1.08 V, -40 C the
* gmin stepping after it failed as well, so the solve starts with gmin
* stepping. With cal_mode and comp_clk parked, the boost-enable latch and the
* comparator's output latch could hold either state. Both are set, boost_en
* cleared as calibration leaves it.
.option noopiter
.ic v(xdut.xphase.boost_en)=0 v(xdut.xphase.boost_en_b)={vdd}
.ic v(dec)=0 v(xdut.decb)={vdd}

.tran 0.1n 1600n 0 1n

* settling of the stretched hold
.meas tran held60   find par('v(outp)-v(outn)') at=1360n
.meas tran heldend  find par('v(outp)-v(outn)') at=1599n
.meas tran err_signed_mv param='(held60-heldend)*1e3'
.meas tran err_mv   param='abs(err_signed_mv)'
.meas tran held_v   param='heldend'

* memory of the previous sample, and gain against the sampled 0.4 V
.meas tran after_minus find par('v(outp)-v(outn)') at=960n
.meas tran after_plus  find par('v(outp)-v(outn)') at=1160n
.meas tran memory_signed_mv param='(after_minus-after_plus)*1e3'
.meas tran memory_mv param='abs(memory_signed_mv)'
.meas tran gain_error_pct param='(after_plus/0.4-1)*100'

* output common mode at the end of ordinary holds, and 100 ns into the last
.meas tran cm3      find par('(v(outp)+v(outn))/2') at=799.5n
.meas tran cm2      find par('(v(outp)+v(outn))/2') at=999.5n
.meas tran cm4      find par('(v(outp)+v(outn))/2') at=1199.5n
.meas tran cm5      find par('(v(outp)+v(outn))/2') at=1399.5n
.meas tran cmerr3_mv param='(cm3-vocm_ref)*1e3'
.meas tran cmerr2_mv param='(cm2-vocm_ref)*1e3'
.meas tran cmerr4_mv param='(cm4-vocm_ref)*1e3'
.meas tran cmerr5_mv param='(cm5-vocm_ref)*1e3'
.meas tran vocm_err_mv param='max(max(abs(cmerr2_mv), abs(cmerr3_mv)), max(abs(cmerr4_mv), abs(cmerr5_mv)))'
.param vocm_ref={vocm}

* peak gate-to-terminal voltage of the boosted switches
.meas tran vgt1 max par('max(v(xdut.xs1p.boot)-v(inp), v(xdut.xs1p.boot)-v(xdut.xp))') from=300n to=1600n
.meas tran vgt2 max par('max(v(xdut.xs1n.boot)-v(inn), v(xdut.xs1n.boot)-v(xdut.xn))') from=300n to=1600n
.meas tran vgt3 max par('max(v(xdut.xs2p.boot)-v(outp), v(xdut.xs2p.boot)-v(xdut.xp))') from=300n to=1600n
.meas tran vgt4 max par('max(v(xdut.xs2n.boot)-v(outn), v(xdut.xs2n.boot)-v(xdut.xn))') from=300n to=1600n
.meas tran vgt5 max par('max(max(v(xdut.xs3.boot)-v(xdut.sp), v(xdut.xs3.boot)-v(xdut.sn)), v(xdut.xs3.boot)-v(vocm))') from=300n to=1600n
.meas tran vgt6 max par('max(v(xdut.xrst.boot)-v(xdut.a1), v(xdut.xrst.boot)-v(xdut.a2))') from=300n to=1600n
.meas tran vgt_refsw_v param='max(vgt5, vgt6)'
.meas tran vgt_peak_v param='max(max(max(vgt1, vgt2), max(vgt3, vgt4)), vgt_refsw_v)'
.end
