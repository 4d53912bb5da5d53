* Dhavek switch stress and memory with the input common mode at a rail
* ----------------------------------------------------------------------------
* rail_same.sp   stress and memory, input common mode at a rail
* ----------------------------------------------------------------------------
.include spice/dhv_sh.spice

* supplies and references
vdd     vdd  0  {vdd}
vocm    vocm 0  {vocm}
iib     ib   0  {ibias}

* clock, 5 MHz, high for track
vclk    clks 0  pulse({vdd} 0 99.75n 0.5n 0.5n 99.5n 200n)
rclk    clks clk 50

* samples, changed in mid-hold: both inputs at vss, both at vdd, +0.4 V after
* that, +0.4 V after +0.4 V, inp at vdd with inn at 0.45 V, +0.4 V after that
vinp    sinp 0  pwl(0 0 149.5n 0 150.5n {vdd} 349.5n {vdd} 350.5n {vocm+0.2}
+               749.5n {vocm+0.2} 750.5n {vdd} 949.5n {vdd} 950.5n {vocm+0.2} 1170n {vocm+0.2})
vinn    sinn 0  pwl(0 0 149.5n 0 150.5n {vdd} 349.5n {vdd} 350.5n {vocm-0.2}
+               749.5n {vocm-0.2} 750.5n 0.45 949.5n 0.45 950.5n {vocm-0.2} 1170n {vocm-0.2})
rinp    sinp inp 200
rinn    sinn inn 200

* logic pins parked, code 0
vcal    cal_mode 0 0
vrst    amp_rst  0 0
vcclk   comp_clk 0 0
vtrim   tz 0 0

* macro and converter load
xdut    inp inn outp outn vocm ib clk cal_mode amp_rst comp_clk dec
+       tz tz tz tz tz tz vdd 0 dhv_sh_analog
cloadp  outp 0 1p
cloadn  outn 0 1p

* operating point, as in the settle deck
.option noopiter
.ic v(xdut.xphase.boost_en)=0 v(xdut.xphase.boost_en_b)={vdd}
.ic v(dec)=0 v(xdut.decb)={vdd}

.tran 0.1n 1170n 0 1n

* ============================================================================
* memory of a sample with the input common mode at a rail, 60 ns into hold
* ============================================================================
.meas tran after_same  find par('v(outp)-v(outn)') at=560n
.meas tran after_plus  find par('v(outp)-v(outn)') at=760n
.meas tran after_mixed find par('v(outp)-v(outn)') at=1160n
.meas tran memory_same_mv  param='(after_same-after_plus)*1e3'
.meas tran memory_mixed_mv param='(after_mixed-after_plus)*1e3'
.meas tran memory_mv param='max(abs(memory_same_mv), abs(memory_mixed_mv))'
.meas tran cm_after_same_mv find par('((v(outp)+v(outn))/2-v(vocm))*1e3') at=599.5n

* ============================================================================
* gate to drain and to source, every device of every switch
* ============================================================================
.func gt(g, a, b) {max(abs(g-a), abs(g-b))}
.func bootsw(vin, vout, ph, phb, boot, top, bot, pg, mid, vd)
+ {max(max(max(gt(boot, vin, vout), gt(boot, top, vd)), max(gt(phb, bot, 0), gt(pg, boot, top))),
+      max(max(gt(ph, pg, vd), gt(ph, pg, bot)), max(max(gt(boot, pg, bot), gt(boot, bot, vin)),
+          max(gt(vd, boot, mid), gt(phb, mid, 0)))))}
.func refsw(pa, pb, qa, qb, en, enb, boot)
+ {max(max(gt(boot, pa, pb), gt(boot, qa, qb)),
+      max(max(gt(en, pa, pb), gt(enb, pa, pb)), max(gt(en, qa, qb), gt(enb, qa, qb))))}
.func rstsw(pa, pb, qa, qb, en, enb, cen, cenb, boot, vc)
+ {max(max(gt(boot, qa, qb), max(max(gt(cen, pa, vc), gt(cenb, pa, vc)), max(gt(cen, pb, vc), gt(cenb, pb, vc)))),
+      max(max(gt(en, pa, pb), gt(enb, pa, pb)), max(gt(en, qa, qb), gt(enb, qa, qb))))}
.func booster(bst, bstb, boot, top, bot, pg, mid, ref, vd)
+ {max(max(max(gt(boot, top, vd), gt(bstb, bot, 0)), max(gt(pg, boot, top), gt(bst, pg, vd))),
+      max(max(gt(bst, pg, bot), gt(boot, pg, bot)), max(gt(boot, bot, ref),
+          max(gt(vd, boot, mid), gt(bstb, mid, 0)))))}

.meas tran vgt_xs1p_v max par('bootsw(v(inp), v(xdut.xp), v(xdut.phi1), v(xdut.phi1_b), v(xdut.xs1p.boot), v(xdut.xs1p.top), v(xdut.xs1p.bot), v(xdut.xs1p.pg), v(xdut.xs1p.mid), v(vdd))')
+ from=50n to=1170n
.meas tran vgt_xs1n_v max par('bootsw(v(inn), v(xdut.xn), v(xdut.phi1), v(xdut.phi1_b), v(xdut.xs1n.boot), v(xdut.xs1n.top), v(xdut.xs1n.bot), v(xdut.xs1n.pg), v(xdut.xs1n.mid), v(vdd))')
+ from=50n to=1170n
.meas tran vgt_xs2p_v max par('bootsw(v(outp), v(xdut.xp), v(xdut.phi2), v(xdut.phi2_b), v(xdut.xs2p.boot), v(xdut.xs2p.top), v(xdut.xs2p.bot), v(xdut.xs2p.pg), v(xdut.xs2p.mid), v(vdd))')
+ from=50n to=1170n
.meas tran vgt_xs2n_v max par('bootsw(v(outn), v(xdut.xn), v(xdut.phi2), v(xdut.phi2_b), v(xdut.xs2n.boot), v(xdut.xs2n.top), v(xdut.xs2n.bot), v(xdut.xs2n.pg), v(xdut.xs2n.mid), v(vdd))')
+ from=50n to=1170n
.meas tran vgt_xs3_sw_v max par('refsw(v(xdut.sp), v(vocm), v(xdut.sn), v(vocm), v(xdut.phi1e), v(xdut.phi1e_b), v(xdut.xs3.boot))')
+ from=50n to=1170n
.meas tran vgt_xs3_boost_v max par('booster(v(xdut.phi1e_boost), v(xdut.phi1e_boost_b), v(xdut.xs3.boot), v(xdut.xs3.top), v(xdut.xs3.bot), v(xdut.xs3.pg), v(xdut.xs3.mid), v(vocm), v(vdd))')
+ from=50n to=1170n
.meas tran vgt_xrst_sw_v max par('rstsw(v(outp), v(outn), v(xdut.a1), v(xdut.a2), v(xdut.rst_o), v(xdut.rst_o_b), v(xdut.xrst.cen), v(xdut.xrst.cenb), v(xdut.xrst.boot), v(vocm))')
+ from=50n to=1170n
.meas tran vgt_xrst_boost_v max par('booster(v(xdut.rst_boost), v(xdut.rst_boost_b), v(xdut.xrst.boot), v(xdut.xrst.top), v(xdut.xrst.bot), v(xdut.xrst.pg), v(xdut.xrst.mid), v(vocm), v(vdd))')
+ from=50n to=1170n
.meas tran vgt_park_v max par('max(gt(v(xdut.park), v(xdut.xp), v(vocm)), gt(v(xdut.park), v(xdut.xn), v(vocm)))')
+ from=50n to=1170n
.meas tran vgt_bootsw_v param='max(max(vgt_xs1p_v, vgt_xs1n_v), max(vgt_xs2p_v, vgt_xs2n_v))'
.meas tran vgt_refsw_v param='max(max(vgt_xs3_sw_v, vgt_xs3_boost_v), max(vgt_xrst_sw_v, vgt_xrst_boost_v))'
.meas tran vgt_peak_v param='max(max(vgt_bootsw_v, vgt_refsw_v), vgt_park_v)'
.end
