* Dhavek output common-mode loop
* ----------------------------------------------------------------------------
* loop_cm2.sp   output loop gain, opened at cmo2, calibration and hold
* ----------------------------------------------------------------------------
.include benches/cm_loop.inc

* amplifier at code 0, loop 2 opened
xcal    snc spc outpc outnc a1c a2c vr1c cmo1c cmo1c brko_cal brkg_cal vocm ibc
+       0 0 0 0 0 0 vdd 0 dhv_core_open
xhold   snh sph outph outnh a1h a2h vr1h cmo1h cmo1h brko_hold brkg_hold vocm ibh
+       0 0 0 0 0 0 vdd 0 dhv_core_open
.end
