* Dhavek boosted reference switch
* ----------------------------------------------------------------------------
* refsw.sp   boosted switch resistance, droop and gate stress
* ----------------------------------------------------------------------------

* supplies
vdd     vdd  0  {vdd}
vocm    vocm 0  {vocm}

* switch phases, four clocked closures at 5 MHz, then held 26 us
vph     sph  0  pwl(0 0 50n 0 50.5n {vdd} 150n {vdd} 150.5n 0 250n 0 250.5n {vdd}
+               350n {vdd} 350.5n 0 450n 0 450.5n {vdd} 550n {vdd} 550.5n 0
+               650n 0 650.5n {vdd} 750n {vdd} 750.5n 0 850n 0 850.5n {vdd}
+               26.85u {vdd} 26.8505u 0)
vphb    sphb 0  pwl(0 {vdd} 50n {vdd} 50.5n 0 150n 0 150.5n {vdd} 250n {vdd} 250.5n 0
+               350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 550n 0 550.5n {vdd}
+               650n {vdd} 650.5n 0 750n 0 750.5n {vdd} 850n {vdd} 850.5n 0
+               26.85u 0 26.8505u {vdd})
rph     sph  ph  200
rphb    sphb phb 200

* booster held off, as in calibration
voff    soff  0 0
voffb   soffb 0 {vdd}
roff    soff  off  200
roffb   soffb offb 200

* ============================================================================
* summing-node use at 0.575, 0.6 and 0.625 V, 5 uA drawn through each path
* ============================================================================
vla1    la1 0 0.575
vla2    la2 0 0.6
vla3    la3 0 0.625
xa1     sa1 la1 ta1 la1 ph phb ph phb vocm vdd 0 dhv_refsw
xa2     sa2 la2 ta2 la2 ph phb ph phb vocm vdd 0 dhv_refsw
xa3     sa3 la3 ta3 la3 ph phb ph phb vocm vdd 0 dhv_refsw

* sampling capacitor and route on each summing node
xcsa1   sa1 0 cap_cmim w=25.8u l=25.8u
xcta1   ta1 0 cap_cmim w=25.8u l=25.8u
xcsa2   sa2 0 cap_cmim w=25.8u l=25.8u
xcta2   ta2 0 cap_cmim w=25.8u l=25.8u
xcsa3   sa3 0 cap_cmim w=25.8u l=25.8u
xcta3   ta3 0 cap_cmim w=25.8u l=25.8u
xcwsa1  sa1 0 cparasitic c=20f
xcwta1  ta1 0 cparasitic c=20f
xcwsa2  sa2 0 cparasitic c=20f
xcwta2  ta2 0 cparasitic c=20f
xcwsa3  sa3 0 cparasitic c=20f
xcwta3  ta3 0 cparasitic c=20f

* current in the last clocked closure and at the end of the held one
isa1    sa1 0 pwl(0 0 700n 0 702n 5u 745n 5u 747n 0 26.8u 0 26.802u 5u 26.845u 5u 26.847u 0)
ita1    ta1 0 pwl(0 0 700n 0 702n 5u 745n 5u 747n 0 26.8u 0 26.802u 5u 26.845u 5u 26.847u 0)
isa2    sa2 0 pwl(0 0 700n 0 702n 5u 745n 5u 747n 0 26.8u 0 26.802u 5u 26.845u 5u 26.847u 0)
ita2    ta2 0 pwl(0 0 700n 0 702n 5u 745n 5u 747n 0 26.8u 0 26.802u 5u 26.845u 5u 26.847u 0)
isa3    sa3 0 pwl(0 0 700n 0 702n 5u 745n 5u 747n 0 26.8u 0 26.802u 5u 26.845u 5u 26.847u 0)
ita3    ta3 0 pwl(0 0 700n 0 702n 5u 745n 5u 747n 0 26.8u 0 26.802u 5u 26.845u 5u 26.847u 0)

* ============================================================================
* reset use, ends pulled apart through 10 kohm while open
* ============================================================================
vlo     lo 0 0.35
vhi     hi 0 0.85
rpb1    lo pb1 10k
rpb2    hi pb2 10k
rqb1    hi qb1 10k
rqb2    lo qb2 10k
xb      pb1 pb2 qb1 qb2 ph phb ph phb 0 vocm vdd 0 dhv_rstsw
cpb1    pb1 0 1.1p
cpb2    pb2 0 1.1p
cqb1    qb1 0 0.2p
cqb2    qb2 0 0.2p

* booster off, ends at the rails
rpc1    0   pc1 10k
rpc2    vdd pc2 10k
rqc1    vdd qc1 10k
rqc2    0   qc2 10k
xc      pc1 pc2 qc1 qc2 ph phb off offb vocm vdd 0 dhv_refsw
cpc1    pc1 0 1.1p
cpc2    pc2 0 1.1p
cqc1    qc1 0 0.2p
cqc2    qc2 0 0.2p

* reset cell, booster off, ends at the rails
rpd1    0   pd1 10k
rpd2    vdd pd2 10k
rqd1    vdd qd1 10k
rqd2    0   qd2 10k
xd      pd1 pd2 qd1 qd2 ph phb off offb 0 vocm vdd 0 dhv_rstsw
cpd1    pd1 0 1.1p
cpd2    pd2 0 1.1p
cqd1    qd1 0 0.2p
cqd2    qd2 0 0.2p

.tran 0.1n 27u 0 2n

* ============================================================================
* on-resistance, clocked and after 26 us held
* ============================================================================
.meas tran dsa1 find par('v(la1)-v(sa1)') at=740n
.meas tran dta1 find par('v(la1)-v(ta1)') at=740n
.meas tran dsa2 find par('v(la2)-v(sa2)') at=740n
.meas tran dta2 find par('v(la2)-v(ta2)') at=740n
.meas tran dsa3 find par('v(la3)-v(sa3)') at=740n
.meas tran dta3 find par('v(la3)-v(ta3)') at=740n
.meas tran ron_max_ohm param='max(max(max(dsa1, dta1), max(dsa2, dta2)), max(dsa3, dta3))/5u'
.meas tran ron_min_ohm param='min(min(min(dsa1, dta1), min(dsa2, dta2)), min(dsa3, dta3))/5u'

.meas tran hsa1 find par('v(la1)-v(sa1)') at=26.84u
.meas tran hta1 find par('v(la1)-v(ta1)') at=26.84u
.meas tran hsa2 find par('v(la2)-v(sa2)') at=26.84u
.meas tran hta2 find par('v(la2)-v(ta2)') at=26.84u
.meas tran hsa3 find par('v(la3)-v(sa3)') at=26.84u
.meas tran hta3 find par('v(la3)-v(ta3)') at=26.84u
.meas tran ron_held_ohm param='max(max(max(hsa1, hta1), max(hsa2, hta2)), max(hsa3, hta3))/5u'

* boosted gate above vocm
.meas tran boost_v      find par('v(xa2.boot)-v(vocm)') at=740n
.meas tran boost_held_v find par('v(xa2.boot)-v(vocm)') at=26.84u

* ============================================================================
* gate to either terminal, every device
* ============================================================================
* sw: boosted switches, tg: pass pairs, bc and bg: booster devices
.meas tran sw_a1  max par('max(max(abs(v(xa1.boot)-v(sa1)), abs(v(xa1.boot)-v(la1))), max(abs(v(xa1.boot)-v(ta1)), abs(v(xa1.boot)-v(la1))))')
+ from=200n to=27u
.meas tran tg_a1  max par('max(max(max(abs(v(ph)-v(sa1)), abs(v(ph)-v(la1))), max(abs(v(ph)-v(ta1)), abs(v(ph)-v(la1)))), max(max(abs(v(phb)-v(sa1)), abs(v(phb)-v(la1))), max(abs(v(phb)-v(ta1)), abs(v(phb)-v(la1)))))')
+ from=200n to=27u
.meas tran bc_a1  max par('max(max(max(abs(v(xa1.boot)-v(xa1.top)), abs(v(xa1.boot)-v(vdd))), max(abs(v(xa1.boot)-v(xa1.bot)), abs(v(xa1.boot)-v(vocm)))), abs(v(xa1.boot)-v(xa1.pg)))')
+ from=200n to=27u
.meas tran bg_a1  max par('max(max(max(abs(v(xa1.pg)-v(xa1.top)), abs(v(ph)-v(xa1.pg))), max(abs(v(ph)-v(xa1.bot)), abs(v(phb)-v(xa1.bot)))), max(abs(v(phb)-v(xa1.mid)), abs(v(vdd)-v(xa1.mid))))')
+ from=200n to=27u
.meas tran sw_a3  max par('max(max(abs(v(xa3.boot)-v(sa3)), abs(v(xa3.boot)-v(la3))), max(abs(v(xa3.boot)-v(ta3)), abs(v(xa3.boot)-v(la3))))')
+ from=200n to=27u
.meas tran tg_a3  max par('max(max(max(abs(v(ph)-v(sa3)), abs(v(ph)-v(la3))), max(abs(v(ph)-v(ta3)), abs(v(ph)-v(la3)))), max(max(abs(v(phb)-v(sa3)), abs(v(phb)-v(la3))), max(abs(v(phb)-v(ta3)), abs(v(phb)-v(la3)))))')
+ from=200n to=27u
.meas tran bc_a3  max par('max(max(max(abs(v(xa3.boot)-v(xa3.top)), abs(v(xa3.boot)-v(vdd))), max(abs(v(xa3.boot)-v(xa3.bot)), abs(v(xa3.boot)-v(vocm)))), abs(v(xa3.boot)-v(xa3.pg)))')
+ from=200n to=27u
.meas tran bg_a3  max par('max(max(max(abs(v(xa3.pg)-v(xa3.top)), abs(v(ph)-v(xa3.pg))), max(abs(v(ph)-v(xa3.bot)), abs(v(phb)-v(xa3.bot)))), max(abs(v(phb)-v(xa3.mid)), abs(v(vdd)-v(xa3.mid))))')
+ from=200n to=27u
.meas tran sw_b   max par('max(abs(v(xb.boot)-v(qb1)), abs(v(xb.boot)-v(qb2)))')
+ from=200n to=27u
.meas tran tg_b   max par('max(max(max(max(abs(v(ph)-v(pb1)), abs(v(ph)-v(pb2))), max(abs(v(ph)-v(qb1)), abs(v(ph)-v(qb2)))), max(max(abs(v(phb)-v(pb1)), abs(v(phb)-v(pb2))), max(abs(v(phb)-v(qb1)), abs(v(phb)-v(qb2))))), max(max(abs(v(xb.cen)-v(vocm)), abs(v(xb.cenb)-v(vocm))), max(max(abs(v(xb.cen)-v(pb1)), abs(v(xb.cen)-v(pb2))), max(abs(v(xb.cenb)-v(pb1)), abs(v(xb.cenb)-v(pb2))))))')
+ from=200n to=27u
.meas tran bc_b   max par('max(max(max(abs(v(xb.boot)-v(xb.top)), abs(v(xb.boot)-v(vdd))), max(abs(v(xb.boot)-v(xb.bot)), abs(v(xb.boot)-v(vocm)))), abs(v(xb.boot)-v(xb.pg)))')
+ from=200n to=27u
.meas tran bg_b   max par('max(max(max(abs(v(xb.pg)-v(xb.top)), abs(v(ph)-v(xb.pg))), max(abs(v(ph)-v(xb.bot)), abs(v(phb)-v(xb.bot)))), max(abs(v(phb)-v(xb.mid)), abs(v(vdd)-v(xb.mid))))')
+ from=200n to=27u
.meas tran sw_c   max par('max(max(abs(v(xc.boot)-v(pc1)), abs(v(xc.boot)-v(pc2))), max(abs(v(xc.boot)-v(qc1)), abs(v(xc.boot)-v(qc2))))')
+ from=200n to=27u
.meas tran tg_c   max par('max(max(max(abs(v(ph)-v(pc1)), abs(v(ph)-v(pc2))), max(abs(v(ph)-v(qc1)), abs(v(ph)-v(qc2)))), max(max(abs(v(phb)-v(pc1)), abs(v(phb)-v(pc2))), max(abs(v(phb)-v(qc1)), abs(v(phb)-v(qc2)))))')
+ from=200n to=27u
.meas tran bc_c   max par('max(max(max(abs(v(xc.boot)-v(xc.top)), abs(v(xc.boot)-v(vdd))), max(abs(v(xc.boot)-v(xc.bot)), abs(v(xc.boot)-v(vocm)))), abs(v(xc.boot)-v(xc.pg)))')
+ from=200n to=27u
.meas tran bg_c   max par('max(max(max(abs(v(xc.pg)-v(xc.top)), abs(v(off)-v(xc.pg))), max(abs(v(off)-v(xc.bot)), abs(v(offb)-v(xc.bot)))), max(abs(v(offb)-v(xc.mid)), abs(v(vdd)-v(xc.mid))))')
+ from=200n to=27u
* reset cell at the rails
.meas tran sw_d   max par('max(abs(v(xd.boot)-v(qd1)), abs(v(xd.boot)-v(qd2)))')
+ from=200n to=27u
.meas tran tg_d   max par('max(max(max(max(abs(v(ph)-v(pd1)), abs(v(ph)-v(pd2))), max(abs(v(ph)-v(qd1)), abs(v(ph)-v(qd2)))), max(max(abs(v(phb)-v(pd1)), abs(v(phb)-v(pd2))), max(abs(v(phb)-v(qd1)), abs(v(phb)-v(qd2))))), max(max(abs(v(xd.cen)-v(vocm)), abs(v(xd.cenb)-v(vocm))), max(max(abs(v(xd.cen)-v(pd1)), abs(v(xd.cen)-v(pd2))), max(abs(v(xd.cenb)-v(pd1)), abs(v(xd.cenb)-v(pd2))))))')
+ from=200n to=27u
.meas tran bc_d   max par('max(max(max(abs(v(xd.boot)-v(xd.top)), abs(v(xd.boot)-v(vdd))), max(abs(v(xd.boot)-v(xd.bot)), abs(v(xd.boot)-v(vocm)))), abs(v(xd.boot)-v(xd.pg)))')
+ from=200n to=27u
.meas tran bg_d   max par('max(max(max(abs(v(xd.pg)-v(xd.top)), abs(v(off)-v(xd.pg))), max(abs(v(off)-v(xd.bot)), abs(v(offb)-v(xd.bot)))), max(abs(v(offb)-v(xd.mid)), abs(v(vdd)-v(xd.mid))))')
+ from=200n to=27u
.meas tran vgt_summing_v param='max(max(sw_a1, tg_a1), max(max(bc_a1, bg_a1), max(max(sw_a3, tg_a3), max(bc_a3, bg_a3))))'
.meas tran vgt_boosted_v param='max(max(sw_b, tg_b), max(bc_b, bg_b))'
.meas tran vgt_off_v     param='max(max(max(sw_c, tg_c), max(bc_c, bg_c)), max(max(sw_d, tg_d), max(bc_d, bg_d)))'
.meas tran vgt_peak_v    param='max(max(vgt_summing_v, vgt_boosted_v), vgt_off_v)'
.end
