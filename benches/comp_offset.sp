* Dhavek comparator offset
* ----------------------------------------------------------------------------
* comp_offset.sp   comparator input offset from a slow ramp
* ----------------------------------------------------------------------------

* supplies and threshold
vdd     vdd  0  {vdd}
vhalf   half 0  {vdd/2}

* trip point, 1 mV per decision on a 100 MHz clock
vclko   sclko 0 pulse({vdd} 0 5n 0.2n 0.2n 4.8n 10n)
xinvo   clko sclko vdd 0 sg13g2_inv_2
vramp   ramp 0 pwl(0 -60m 10n -60m 1210n 60m)
vcm     cm   0 {vocm}
eop     inpo cm ramp 0 0.5
eon     inno cm ramp 0 -0.5
xo      inpo inno clko outpo outno vdd 0 dhv_comp

.tran 0.02n 1220n 0 0.2n

* ============================================================================
* input-referred offset, the ramp value at the first high decision
* ============================================================================
.meas tran ttrip when v(outpo)=v(half) rise=1 td=20n
.meas tran offset_signed_mv param='-(-60+120*(ttrip-10n)/1200n)'
.meas tran offset_mv param='abs(offset_signed_mv)'
.end
