* ----------------------------------------------------------------------------
* cm_loop.inc   common-mode loop networks, calibration and hold
* ----------------------------------------------------------------------------
* The bench places two dhv_core_open instances, xcal and xhold, opens the
* same loop in both at brko_cal/brkg_cal and brko_hold/brkg_hold, and ties
* the other loop. Injection sources: vinjc, iinjc, vinjh, iinjh.
.include spice/dhv_core.spice

* supplies and references
vdd     vdd  0 {vdd}
vcm     vocm 0 {vocm}
iib     ibc  0 {ibias}
iibh    ibh  0 {ibias}

* double injection into both networks
vinjc   brkg_cal brko_cal dc 0 ac 1
iinjc   0 brko_cal dc 0 ac 0
vinjh   brkg_hold brko_hold dc 0 ac 1
iinjh   0 brko_hold dc 0 ac 0

* ---- calibration: summing nodes at vocm through the phi1e switches ---------
* phi1e is held from the reset park on, so its booster may never have charged
* and the operating point is left to set the boost node.
xs3c    spc vocm snc vocm vdd 0 vdd 0 vocm vdd 0 dhv_refsw
cconvpc outpc 0 1p
cconvnc outnc 0 1p

* ---- hold: capacitors flipped onto the outputs, phi2 switches closed ---------
xcsp    sph botp cap_cmim w=25.8u l=25.8u
xcsn    snh botn cap_cmim w=25.8u l=25.8u
xs2p    outph botp vdd 0 vdd 0 dhv_bootsw
xs2n    outnh botn vdd 0 vdd 0 dhv_bootsw
xcbp    botp 0 cparasitic c=40f
xcbn    botn 0 cparasitic c=40f
xcwsp   sph  0 cparasitic c=20f
xcwsn   snh  0 cparasitic c=20f
cconvph outph 0 1p
cconvnh outnh 0 1p

* Only switching charges the boost capacitors, so their DC level is given
* through 1 Gohm at 0.82 vdd above the output, the boost that the bootsw
* bench measures (0.81 to 0.85 vdd over the corners).
bboostp boostp 0 v = v(outph) + 0.82 * v(vdd)
bboostn boostn 0 v = v(outnh) + 0.82 * v(vdd)
rboostp boostp xs2p.boot 1g
rboostn boostn xs2n.boot 1g

* Summing nodes biased at vocm through 1 Gohm. A slow servo on the bias
* removes the offset, which would otherwise saturate the open DC loop.
eservo  servo 0 outph outnh 0.5
rservo  servo servof 1g
cservo  servof 0 1
bbiasp  biasp 0 v = v(vocm) + v(servof)
bbiasn  biasn 0 v = v(vocm) - v(servof)
rbiasp  sph biasp 1g
rbiasn  snh biasn 1g

.control
* The hold network also has a dead state with the pair starved, so the
* operating point is checked before any figure.
op
let cal_cm_mv = 1000 * ((v(outpc) + v(outnc)) / 2 - v(vocm))
let hold_cm_mv = 1000 * ((v(outph) + v(outnh)) / 2 - v(vocm))
let hold_first_mv = 1000 * ((v(a1h) + v(a2h)) / 2 - v(vr1h))
echo "cal_output_cm_mv = $&cal_cm_mv"
echo "hold_output_cm_mv = $&hold_cm_mv"
echo "hold_first_cm_mv = $&hold_first_mv"
if (abs(cal_cm_mv) gt 100) | (abs(hold_cm_mv) gt 100) | (abs(hold_first_mv) gt 100)
  echo "operating point off its working state, no figures"
  quit 1
end

ac dec 40 10 1g
let tvc = -v(brko_cal) / v(brkg_cal)
let tvh = -v(brko_hold) / v(brkg_hold)

alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
alter @vinjh[acmag] = 0
alter @iinjh[acmag] = 1
ac dec 40 10 1g
let iright = -i(vinjc)
let tic = -(iright - 1) / iright
let iright = -i(vinjh)
let tih = -(iright - 1) / iright

* Calibration: the opened network is stable, so the margin is read at the
* crossover. Hold: the opened network can have a right-half-plane pole
* through Cs and the tail, so the margin is the closest approach of the
* return ratio to -1, as the angle that gives that distance on the unit circle.
let loop_cal = (ac1.tvc * tic - 1) / (ac1.tvc + tic + 2)
let loop_hold = (ac1.tvh * tih - 1) / (ac1.tvh + tih + 2)
let cal_db = db(loop_cal)
let cal_deg = 180 / pi * cph(loop_cal)
let hold_db = db(loop_hold)
let hold_deg = 180 / pi * cph(loop_hold)
wrdata loop_cm.dat cal_db cal_deg hold_db hold_deg
meas ac ugf_hz when cal_db=0 fall=1
meas ac phase_deg find cal_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let cal_pm_deg = 180 + phase_deg
let cal_dc_db = cal_db[0]
let distance = mag(1 + loop_hold)
let closest = vecmin(distance)
let half = min(closest, 1.9999) / 2
let hold_pm_deg = 360 / pi * atan(half / sqrt(1 - half * half))
let hold_dc_db = db(loop_hold[0])
let pm_deg = min(cal_pm_deg, hold_pm_deg)
echo "ugf_mhz = $&ugf_mhz"
echo "cal_pm_deg = $&cal_pm_deg"
echo "cal_dc_db = $&cal_dc_db"
echo "hold_closest = $&closest"
echo "hold_pm_deg = $&hold_pm_deg"
echo "hold_dc_db = $&hold_dc_db"
echo "pm_deg = $&pm_deg"
.endc
