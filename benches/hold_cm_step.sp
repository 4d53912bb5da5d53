* Dhavek common-mode step in hold
* ----------------------------------------------------------------------------
* hold_cm_step.sp   vocm step at the start of hold, both loops closed
* ----------------------------------------------------------------------------
.include spice/dhv_sh.spice
.param cmstep=0.02

* Two macros see the same clock and input. One gets a 20 mV vocm step just
* after phi1e opens, so the difference of their output common modes is the
* step response of the hold network alone.
vdd     vdd    0  {vdd}
vocmr   vocmr  0  {vocm}
vocms   vocmss 0  pwl(0 {vocm} 302n {vocm} 303n {vocm+cmstep})
rvocms  vocmss vocms 50
iibr    ibr    0  {ibias}
iibs    ibs    0  {ibias}

* clock, hold from 300 ns stretched to 3 us
vclk    clks 0  pwl(0 {vdd} 99.75n {vdd} 100.25n 0 199.75n 0 200.25n {vdd}
+               299.75n {vdd} 300.25n 0 3000n 0)
rclk    clks clk 50

* full-scale sample, then the opposite one
vinp    sinp 0  pwl(0 {vocm-0.2} 149.5n {vocm-0.2} 150.5n {vocm+0.2})
vinn    sinn 0  pwl(0 {vocm+0.2} 149.5n {vocm+0.2} 150.5n {vocm-0.2})
rinpr   sinp inpr 200
rinnr   sinn innr 200
rinps   sinp inps 200
rinns   sinn inns 200

* logic pins parked, code 0
vcal    cal_mode 0 0
vrst    amp_rst  0 0
vcclk   comp_clk 0 0
vtrim   tz 0 0

* macros and converter loads
xref    inpr innr outpr outnr vocmr ibr clk cal_mode amp_rst comp_clk decr
+       tz tz tz tz tz tz vdd 0 dhv_sh_analog
xstep   inps inns outps outns vocms ibs clk cal_mode amp_rst comp_clk decs
+       tz tz tz tz tz tz vdd 0 dhv_sh_analog
cloadpr outpr 0 1p
cloadnr outnr 0 1p
cloadps outps 0 1p
cloadns outns 0 1p

* operating point, as in the settle deck
.option noopiter
.ic v(xref.xphase.boost_en)=0 v(xref.xphase.boost_en_b)={vdd} v(decr)=0 v(xref.decb)={vdd}
.ic v(xstep.xphase.boost_en)=0 v(xstep.xphase.boost_en_b)={vdd} v(decs)=0 v(xstep.decb)={vdd}

* The slow common-mode path finishes the step over about two microseconds,
* so the final value is read 2.7 us after the step.
.tran 0.1n 3000n 0 2n
.meas tran cm60     find par('(v(outps)+v(outns))/2-v(vocms)') at=360n
.meas tran cm_err60_mv param='abs(cm60)*1e3'
.meas tran cm_err60_signed_mv param='cm60*1e3'
.meas tran peak     max par('(v(outps)+v(outns)-v(outpr)-v(outnr))/2') from=303n to=3000n
.meas tran final    find par('(v(outps)+v(outns)-v(outpr)-v(outnr))/2') at=2999n
.meas tran overshoot_pct param='100*(peak-final)/cmstep'
.meas tran follow_pct param='100*final/cmstep'
.end
