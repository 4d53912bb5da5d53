* Dhavek amplifier offset and trim search by DC
* ----------------------------------------------------------------------------
* offset.sp   untrimmed offset, trim search and residual
* ----------------------------------------------------------------------------
.include spice/dhv_core.spice

* supplies and references
vdd     vdd   0  {vdd}
vocm    vocm  0  {vocm}
iib     ib    0  {ibias}
vhigh   high  0  {vdd}

* trim pins, set by the search below
vt0     t0    0  0
vt1     t1    0  0
vt2     t2    0  0
vt3     t3    0  0
vt4     t4    0  0
vt5     t5    0  0

* unity feedback on the difference only, inputs held at vocm in common mode,
* so outp - outn is the input-referred offset
einp    inp   vocm  outn outp 0.5
einn    inn   vocm  outp outn 0.5
xcore   inp inn outp outn a1 a2 vr1 vocm ib t0 t1 t2 t3 t4 t5 vdd 0 dhv_core
cloadp  outp  0  1p
cloadn  outn  0  1p

.control
* Scalars live in the const plot, which every op plot can see.
setplot const
let high = 0
let setting = 0
let rest = 0
let bit5 = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let offset = 0
let drift = 0
let worst_drift = 0

* ---- DC points ---------------------------------------------------------------
* Points 0-3 sweep N = 0, 31, 32, 63 (codes -32, -1, 0, +31), points 4-9 are
* the search's trials, most significant first, and point 10 is the final code.
* Pins t4..t0 carry bits 4..0 of N and t5 the inverse of bit 5.
let sweep = vector(4)
let sweep[1] = 31
let sweep[2] = 32
let sweep[3] = 63
let levels = vector(4)
let level = 32
let trial = 32
let point = 0

op
let high = v(high)

dowhile point lt 11
  let setting = level
  if point lt 4
    let setting = sweep[point]
  end

  let rest = setting
  let bit5 = floor(rest / 32)
  let rest = rest - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  alter vt5 dc = (1 - bit5) * high
  alter vt4 dc = bit4 * high
  alter vt3 dc = bit3 * high
  alter vt2 dc = bit2 * high
  alter vt1 dc = bit1 * high
  alter vt0 dc = bit0 * high
  op
  let offset = v(outp) - v(outn)
  let drift = abs((v(outp) + v(outn)) / 2 - v(vocm))
  if drift gt worst_drift
    let worst_drift = drift
  end

  if point lt 4
    let levels[point] = offset
  end
  if (point ge 4) & (point lt 10)
    if offset gt 0
      let level = level - trial
    end
    let trial = trial / 2
    if trial ge 1
      let level = level + trial
    end
  end
  let point = point + 1
end

* ---- figures -------------------------------------------------------------------
let untrimmed = levels[2] * 1e3
let untrimmed_mv = abs(untrimmed)
let trimmed = offset * 1e3
let trimmed_mv = abs(trimmed)
let code = level - 32
let step_mv = (levels[3] - levels[0]) / 63 * 1e3
let monotonic = (levels[1] gt levels[0]) * (levels[2] gt levels[1]) * (levels[3] gt levels[2])

* figures only from points with the outputs at their common mode
if worst_drift gt 0.1
  echo "output common mode off by $&worst_drift V, no figures"
  quit 1
end
echo "untrimmed_mv = $&untrimmed_mv"
echo "untrimmed_signed_mv = $&untrimmed"
echo "trimmed_mv = $&trimmed_mv"
echo "trimmed_signed_mv = $&trimmed"
echo "code = $&code"
echo "step_mv = $&step_mv"
echo "monotonic = $&monotonic"
.endc
.end
