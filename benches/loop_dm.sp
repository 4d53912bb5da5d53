* differential loop gain in hold
* ----------------------------------------------------------------------------
* loop_dm.sp   differential loop gain of dhv_core in hold
* ----------------------------------------------------------------------------
.include spice/dhv_core.spice

* supplies and references
vdd     vdd  0 {vdd}
vcm     vocm 0 {vocm}
iib     ib   0 {ibias}

* amplifier at code 0
xcore   inp inn outp outn a1 a2 vr1 vocm ib 0 0 0 0 0 0 vdd 0 dhv_core

* antisymmetric double injection at the outputs
vinjp   loadp outp dc 0 ac 1
vinjn   loadn outn dc 0 ac 1 180
iinjp   0 outp dc 0 ac 0
iinjn   0 outn dc 0 ac 0 180

* hold network with the phi2 switches held closed
xcsp    inn  botp cap_cmim w=25.8u l=25.8u
xcsn    inp  botn cap_cmim w=25.8u l=25.8u
xs2p    loadp botp vdd 0 vdd 0 dhv_bootsw
xs2n    loadn botn vdd 0 vdd 0 dhv_bootsw
xcbp    botp 0 cparasitic c=40f
xcbn    botn 0 cparasitic c=40f
xcip    inp  0 cparasitic c=20f
xcin    inn  0 cparasitic c=20f

* Only switching charges the boost capacitors, so their DC level is given
* through 1 Gohm at 0.82 vdd above the output, the boost that the bootsw
* bench measures (0.81 to 0.85 vdd over the corners).
bboostp boostp 0 v = v(loadp) + 0.82 * v(vdd)
bboostn boostn 0 v = v(loadn) + 0.82 * v(vdd)
rboostp boostp xs2p.boot 1g
rboostn boostn xs2n.boot 1g
cconvp  loadp 0 1p
cconvn  loadn 0 1p

* Summing nodes biased at vocm through 1 Gohm. A slow servo on the bias
* removes the offset, which would otherwise saturate the open DC loop.
eservo  servo 0 loadp loadn 0.5
rservo  servo servof 1g
cservo  servof 0 1
bbiasp  biasp 0 v = v(vocm) - v(servof)
bbiasn  biasn 0 v = v(vocm) + v(servof)
rbiasp  inp biasp 1g
rbiasn  inn biasn 1g

.control
ac dec 40 10k 1g
let vleft = v(outp) - v(outn)
let vright = v(loadp) - v(loadn)
let tv = -vleft / vright

alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 10k 1g
let iright = -(i(vinjp) - i(vinjn))
let ileft = iright - 2
let ti = -ileft / iright

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata loop_dm.dat loop_db loop_deg
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
let dc_loop_db = loop_db[0]
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "dc_loop_db = $&dc_loop_db"
.endc
.end
