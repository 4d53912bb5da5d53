* dhv_amp alone at its operating point
* ----------------------------------------------------------------------------
* amp_alone.sp   dhv_amp operating point with both inputs at vocm
* ----------------------------------------------------------------------------

* supplies and references
vdd     vdd  0 {vdd}
vcm     vocm 0 {vocm}
iib     vdd  ibn {ibias}

* A unity-gain follower also holds with both outputs at ground, so the inputs
* are held at vocm through kit resistors and only the common-mode loops close,
* as dhv_core closes them.
xamp    inp inn outp outn a1 a2 vr1 cmo1 cmo1 cmo2 cmo2 vocm ibn vdd 0 dhv_amp
xrinp   vocm inp 0 rppd w=1u l=2u
xrinn   vocm inn 0 rppd w=1u l=2u

.control
op
let idd_ua = -1e6 * i(vdd)
let output_cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
echo "idd_ua = $&idd_ua"
echo "output_cm_error_mv = $&output_cm_error_mv"
.endc
.end
