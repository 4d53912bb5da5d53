* Dhavek supply and common-mode rejection of the held output
* ----------------------------------------------------------------------------
* rejection.sp   held output against supply and input common mode, static
* ----------------------------------------------------------------------------
.include spice/dhv_sh.spice

* supplies and references, the second macro 10 mV higher
vdd     vdd   0  {vdd}
vddb    vddb  0  {vdd + 0.01}
vocm    vocm  0  {vocm}
iiba    iba   0  {ibias}
iibb    ibb   0  {ibias}
iibc    ibc   0  {ibias}

* clock, 5 MHz, high for track, first hold at 100 ns
vclk    clks  0  pulse({vdd} 0 99.75n 0.5n 0.5n 99.5n 200n)
rclk    clks  clk 50

* 0.2 V differential on vocm, and on vocm + 50 mV for the third macro
vinp    sinp  0  {vocm + 0.1}
vinn    sinn  0  {vocm - 0.1}
vinpc   sinpc 0  {vocm + 0.15}
vinnc   sinnc 0  {vocm - 0.05}
rinpa   sinp  inpa 200
rinna   sinn  inna 200
rinpb   sinp  inpb 200
rinnb   sinn  innb 200
rinpc   sinpc inpc 200
rinnc   sinnc innc 200

* logic pins parked, code 0
vlow    low 0 0

* three macros and their converter loads
xa      inpa inna outpa outna vocm iba clk low low low deca
+       low low low low low low vdd  0 dhv_sh_analog
xb      inpb innb outpb outnb vocm ibb clk low low low decb
+       low low low low low low vddb 0 dhv_sh_analog
xc      inpc innc outpc outnc vocm ibc clk low low low decc
+       low low low low low low vdd  0 dhv_sh_analog
cloadpa outpa 0 1p
cloadna outna 0 1p
cloadpb outpb 0 1p
cloadnb outnb 0 1p
cloadpc outpc 0 1p
cloadnc outnc 0 1p

.tran 0.1n 600n 0 1n

* held values 60 ns into the third hold
.meas tran helda find par('v(outpa)-v(outna)') at=560n
.meas tran heldb find par('v(outpb)-v(outnb)') at=560n
.meas tran heldc find par('v(outpc)-v(outnc)') at=560n
.meas tran supply_shift_uv param='(heldb-helda)*1e6'
.meas tran cm_shift_uv     param='(heldc-helda)*1e6'
.meas tran psrr_db param='20*log10(0.01/max(abs(heldb-helda), 1e-9))'
.meas tran cmrr_db param='20*log10(0.05/max(abs(heldc-helda), 1e-9))'
.end
