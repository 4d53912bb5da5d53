* Dhavek held noise estimate
* ----------------------------------------------------------------------------
* noise.sp   track kT/C and hold-phase amplifier noise
* ----------------------------------------------------------------------------
.include spice/dhv_core.spice

* supplies and references
vdd     vdd   0  {vdd}
vocm    vocm  0  {vocm} ac 1
iib     ib    0  {ibias}

* ---- track: source and switch resistance onto each sampling capacitor ------
* 200 ohm source plus 150 ohm switch, an estimate of the bootstrapped switch
vtrack  trs   0  {vocm} ac 1
rtp     trs   tp 350
rtn     trs   tn 350
xctp    tp    0  cap_cmim w=25.8u l=25.8u
xctn    tn    0  cap_cmim w=25.8u l=25.8u

* ---- hold: capacitors flipped onto the outputs, phi2 switches closed -------
xcore   sn sp outp outn a1 a2 vr1 vocm ib 0 0 0 0 0 0 vdd 0 dhv_core
xcsp    sp    botp cap_cmim w=25.8u l=25.8u
xcsn    sn    botn cap_cmim w=25.8u l=25.8u
xs2p    outp  botp vdd 0 vdd 0 dhv_bootsw
xs2n    outn  botn vdd 0 vdd 0 dhv_bootsw
xcbp    botp  0  cparasitic c=40f
xcbn    botn  0  cparasitic c=40f
xcwsp   sp    0  cparasitic c=20f
xcwsn   sn    0  cparasitic c=20f
xcwop   outp  0  cparasitic c=30f
xcwon   outn  0  cparasitic c=30f
cconvp  outp  0  1p
cconvn  outn  0  1p

* Only switching charges the boost capacitors, so their DC level is given
* through 1 Gohm at 0.82 vdd above the output, as in the loop benches.
bboostp boostp 0 v = v(outp) + 0.82 * v(vdd)
bboostn boostn 0 v = v(outn) + 0.82 * v(vdd)
rboostp boostp xs2p.boot 1g noisy=0
rboostn boostn xs2n.boot 1g noisy=0

* The summing nodes float in hold, so they are biased at vocm through
* 1 Gohm, with a slow servo on the output difference to remove the offset.
* The bias is noiseless, and its corner at 160 Hz lies below the band.
eservo  servo 0 outp outn 0.5
rservo  servo servof 1g noisy=0
cservo  servof 0 1
bbiasp  biasp 0 v = v(vocm) + v(servof)
bbiasn  biasn 0 v = v(vocm) - v(servof)
rbiasp  sp    biasp 1g noisy=0
rbiasn  sn    biasn 1g noisy=0

.control
setplot const
let track = 0
let hold = 0

* The hold network also has a dead state with the pair starved, so the
* operating point is checked before any figure.
op
let output_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
let first_cm_mv = 1000 * ((v(a1) + v(a2)) / 2 - v(vr1))
let output_dm_mv = 1000 * (v(outp) - v(outn))
echo "output_cm_mv = $&output_cm_mv"
echo "first_cm_mv = $&first_cm_mv"
echo "output_dm_mv = $&output_dm_mv"
if (abs(output_cm_mv) gt 50) | (abs(first_cm_mv) gt 50) | (abs(output_dm_mv) gt 10)
  echo "operating point off its working state, no figures"
  quit 1
end

noise v(tp,tn) vtrack dec 20 1k 100g
let track = onoise_total

noise v(outp,outn) vocm dec 40 1k 10g
let hold = onoise_total

let track_uv = track * 1e6
let hold_uv = hold * 1e6
let held_uv = sqrt(track^2 + hold^2) * 1e6
echo "track_uv = $&track_uv"
echo "hold_uv = $&hold_uv"
echo "held_uv = $&held_uv"
.endc
.end
