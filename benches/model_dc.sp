* Dhavek model parameters by DC
* ----------------------------------------------------------------------------
* model_dc.sp   closed-loop transfer, offset and trim step by DC
* ----------------------------------------------------------------------------
.include spice/dhv_core.spice

* supplies and references
vdd     vdd   0  {vdd}
vocm    vocm  0  {vocm}
iib     ib    0  {ibias}
vhigh   high  0  {vdd}

* trim pins, code 0 unless altered
vt0     t0    0  0
vt1     t1    0  0
vt2     t2    0  0
vt3     t3    0  0
vt4     t4    0  0
vt5     t5    0  0

* unity feedback on the difference with a differential drive, inputs held
* at vocm in common mode, so outp - outn = vdiff + offset + a3 vdiff^3
vdiff   drive 0  0
binp    inp   0  v = v(vocm) + 0.5 * (v(drive) - v(outp) + v(outn))
binn    inn   0  v = v(vocm) - 0.5 * (v(drive) - v(outp) + v(outn))
xcore   inp inn outp outn a1 a2 vr1 vocm ib t0 t1 t2 t3 t4 t5 vdd 0 dhv_core
cloadp  outp  0  1p
cloadn  outn  0  1p

.control
setplot const
let high = 0
let offset_low = 0
let offset_high = 0
let drift = 0
let sweep_cm_mv = 0
let step_mv = 0

* ---- transfer at code 0 ------------------------------------------------------
dc vdiff -0.4 0.4 0.025
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(vocm)
wrdata model_dc.dat difference
let sweep_cm_mv = vecmax(abs(common)) * 1e3

* ---- trim ends, drive at zero -------------------------------------------------
op
let high = v(high)
let drift = abs((v(outp) + v(outn)) / 2 - v(vocm))
alter vt5 dc = high
op
let offset_low = v(outp) - v(outn)
alter vt5 dc = 0
alter vt4 dc = high
alter vt3 dc = high
alter vt2 dc = high
alter vt1 dc = high
alter vt0 dc = high
op
let offset_high = v(outp) - v(outn)
let step_mv = (offset_high - offset_low) / 63 * 1e3

* figures only from an operating point with the outputs at their common mode;
* the sweep's own common-mode error is printed, and the transient takes the
* model's common-mode error
if drift gt 0.1
  echo "output common mode off by $&drift V at zero drive, no figures"
  quit 1
end
echo "step_mv = $&step_mv"
echo "sweep_cm_mv = $&sweep_cm_mv"
.endc
.end
