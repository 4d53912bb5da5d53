* ----------------------------------------------------------------------------
* dhv_core.spice   hold amplifier with trim and bias
* ----------------------------------------------------------------------------

.subckt dhv_core_open inp inn outp outn a1 a2 vr1 cmo1 cmg1 cmo2 cmg2 vocm ib
+ t0 t1 t2 t3 t4 t5 vdd vss
xamp    inp inn outp outn a1 a2 vr1 cmo1 cmg1 cmo2 cmg2 vocm ibn_amp vdd vss
+       dhv_amp
xtrim   a1 a2 t0 t1 t2 t3 t4 t5 vocm ibn_trim vdd vss dhv_trim
xbias   ib ibn_amp ibn_trim vdd vss dhv_bias
.ends dhv_core_open

* both common-mode loops closed
.subckt dhv_core inp inn outp outn a1 a2 vr1 vocm ib t0 t1 t2 t3 t4 t5 vdd vss
xopen   inp inn outp outn a1 a2 vr1 cmg1 cmg1 cmg2 cmg2 vocm ib
+       t0 t1 t2 t3 t4 t5 vdd vss dhv_core_open
.ends dhv_core
