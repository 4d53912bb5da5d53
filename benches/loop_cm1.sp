* Dhavek first-stage common-mode loop
* ----------------------------------------------------------------------------
* loop_cm1.sp   first-stage loop gain, opened at cmo1, calibration and hold
* ----------------------------------------------------------------------------
.include benches/cm_loop.inc

* amplifier at code 0, loop 1 opened
xcal    snc spc outpc outnc a1c a2c vr1c brko_cal brkg_cal cmo2c cmo2c vocm ibc
+       0 0 0 0 0 0 vdd 0 dhv_core_open
xhold   snh sph outph outnh a1h a2h vr1h brko_hold brkg_hold cmo2h cmo2h vocm ibh
+       0 0 0 0 0 0 vdd 0 dhv_core_open
.end
