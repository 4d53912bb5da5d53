* Dhavek trim held across temperature and supply
* ----------------------------------------------------------------------------
* offset_drift.sp   trim code held across temperature and supply
* ----------------------------------------------------------------------------
.include spice/dhv_core.spice

* supplies and references
vdd     vdd   0  {vdd}
vocm    vocm  0  {vocm}
iib     ib    0  {ibias}
vhigh   high  0  {vdd}
btemp   tdie  0  v = temper

* trim pins, set by the search below
vt0     t0    0  0
vt1     t1    0  0
vt2     t2    0  0
vt3     t3    0  0
vt4     t4    0  0
vt5     t5    0  0

* 9 mV of input offset added, so the code sits 14 steps from mid-scale and a
* step that moved with temperature would show in the residual
voffp   shiftp vocm  4.5m
voffn   shiftn vocm -4.5m
einp    inp   shiftp outn outp 0.5
einn    inn   shiftn outp outn 0.5
xcore   inp inn outp outn a1 a2 vr1 vocm ib t0 t1 t2 t3 t4 t5 vdd 0 dhv_core
cloadp  outp  0  1p
cloadn  outn  0  1p

.control
* Scalars live in the const plot, which every op plot can see.
setplot const
let high = 0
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
let residual = vector(4)
let codes = vector(4)
let die = 0
let supply = 0
let pass = 0
let level = 32
let trial = 32
let point = 0

op
let high = v(high)
let die = v(tdie)

* ---- four passes --------------------------------------------------------------
* Pass 0 searches at -40 C and reads at 125 C, pass 1 the reverse, both at this
* corner's supply. Passes 2 and 3 do the same with 1.08 and 1.32 V at this
* corner's temperature. Points 0-5 are the search's trials, point 6 reads the
* final code.
dowhile pass lt 4
  let level = 32
  let trial = 32
  let point = 0
  dowhile point lt 7
    let searching = point lt 6
    if pass lt 2
      if (pass eq 0) eq searching
        option temp=-40
      else
        option temp=125
      end
    else
      option temp=$&die
      let supply = 1.32
      if (pass eq 2) eq searching
        let supply = 1.08
      end
      let high = supply
      alter vdd dc = supply
      alter vhigh dc = supply
    end

    let rest = level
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

    if point lt 6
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
  let residual[pass] = offset * 1e3
  let codes[pass] = level - 32
  let pass = pass + 1
end

* ---- figures -------------------------------------------------------------------
if worst_drift gt 0.1
  echo "output common mode off by $&worst_drift V, no figures"
  quit 1
end
let cold_code = codes[0]
let hot_code = codes[1]
let low_code = codes[2]
let high_code = codes[3]
let cold_to_hot_mv = residual[0]
let hot_to_cold_mv = residual[1]
let low_to_high_mv = residual[2]
let high_to_low_mv = residual[3]
let held_mv = abs(cold_to_hot_mv)
if abs(hot_to_cold_mv) gt held_mv
  let held_mv = abs(hot_to_cold_mv)
end
let supply_held_mv = abs(low_to_high_mv)
if abs(high_to_low_mv) gt supply_held_mv
  let supply_held_mv = abs(high_to_low_mv)
end
echo "cold_code = $&cold_code"
echo "hot_code = $&hot_code"
echo "cold_to_hot_mv = $&cold_to_hot_mv"
echo "hot_to_cold_mv = $&hot_to_cold_mv"
echo "held_mv = $&held_mv"
echo "low_code = $&low_code"
echo "high_code = $&high_code"
echo "low_to_high_mv = $&low_to_high_mv"
echo "high_to_low_mv = $&high_to_low_mv"
echo "supply_held_mv = $&supply_held_mv"
.endc
.end
