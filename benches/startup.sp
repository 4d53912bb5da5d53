* Dhavek common-mode start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp   macro start-up under reset, clk low or following vdd
* ----------------------------------------------------------------------------
.include spice/dhv_sh.spice
.param clk_high=0

* supply ramp and references
vdd     vdd    0  pwl(0 0 {tramp} {vdd})
vocm    vocm   0  {vocm}
iib     ib     0  {ibias}
vramp   ramp   0  {tramp}

* reset held; clk low, or following the supply
bclk    clks   0  v = {clk_high} * v(vdd)
rclk    clks   clk 50
breset  resets 0  v = v(vdd)
rreset  resets reset 50
vstart  cal_start 0 0

* inputs at vocm through the source resistance
rinp    vocm   inp 200
rinn    vocm   inn 200

* macro and converter load
xdut    inp inn outp outn vocm ib clk reset cal_start cal_done
+       trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 dhv_sh
cloadp  outp   0  1p
cloadn  outn   0  1p

* step guard
* The co-simulated logic cannot step back in time, so a time step that ngspice
* rejects just after reset crosses the logic's threshold at half the supply
* stops the run (time reversal in the Icarus shim). The edges of this source
* hold the steps under a quarter of a nanosecond from 0.4 to 0.7 tramp.
vguard  guard  0  pulse(0 0 {0.4*tramp} {tramp/4000} {tramp/4000} {tramp/4000} {tramp/1000} 300)
rguard  guard  0  1g

.control
save v(ramp) v(vocm) v(outp) v(outn) v(xdut.xanalog.a1) v(xdut.xanalog.a2) v(xdut.xanalog.vr1)
tran 10n 120u 0 100n
let read = v(ramp)[0] + 10u
let first_error = 500 * (v(xdut.xanalog.a1) + v(xdut.xanalog.a2)) - 1000 * v(xdut.xanalog.vr1)
let output_error = 500 * (v(outp) + v(outn)) - 1000 * v(vocm)
meas tran first_mv find first_error at=$&read
meas tran output_mv find output_error at=$&read
let err_mv = max(abs(first_mv), abs(output_mv))
echo "err_mv = $&err_mv"
.endc
.end
