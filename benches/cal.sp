* Dhavek calibration from reset
* ----------------------------------------------------------------------------
* cal.sp   power-up calibration, code hold and held offset
* ----------------------------------------------------------------------------
.include benches/macro_drive.inc

* near-Nyquist 0.8 Vppd input while calibrating, zero once the code is held,
* so any leak of the input into the decisions shows in the held offset
binp    sinp  0  v = v(vocm) + (time < 28u ? 0.2 * sin(2 * pi * 2.421875e6 * time) : 0)
binn    sinn  0  v = v(vocm) - (time < 28u ? 0.2 * sin(2 * pi * 2.421875e6 * time) : 0)
rinp    sinp  inp 200
rinn    sinn  inn 200

* cal_start with the reset release, then again after cal_done
vstart  starts 0 pwl(0 0 1000n 0 1000.5n {vdd} 2000n {vdd} 2000.5n 0
+                    29000n 0 29000.5n {vdd} 29100n {vdd} 29100.5n 0)
rstart  starts cal_start 50

* The calibration transient runs at reltol 1e-3 against 1e-4 elsewhere; the
* held offset moved by 51 nV and the run took half the time.
.option reltol=1e-3

.control
save v(outp) v(outn) v(clk) v(cal_done) v(half) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
save v(vocm) v(xdut.xanalog.sp) v(xdut.xanalog.sn) v(xdut.xanalog.a1) v(xdut.xanalog.a2)
save v(xdut.xanalog.xs3.boot) v(xdut.xanalog.xrst.boot)
tran 0.5n 31u 0 5n

* calibration must have run: cal_done in time, trim pins moved before it
let threshold = v(half)[0]
meas tran tdone when v(cal_done)=threshold rise=1
meas tran tmoved when v(trim4)=threshold rise=1
let done_us = tdone * 1e6
let moved_before_done = tmoved lt tdone
echo "done_us = $&done_us"
echo "moved_before_done = $&moved_before_done"

* trim pin changes after cal_done
let count = length(time)
let after = time gt tdone
let moves = 0
foreach pin trim0 trim1 trim2 trim3 trim4 trim5
  let level = v($pin) gt threshold
  let change = abs(level[1,count-1] - level[0,count-2]) * after[1,count-1]
  let moves = moves + mean(change) * length(change)
end

* held offset, 60 ns into the last four holds
let difference = v(outp) - v(outn)
meas tran held1 find difference at=30.16u
meas tran held2 find difference at=30.36u
meas tran held3 find difference at=30.56u
meas tran held4 find difference at=30.76u
let offset = (held1 + held2 + held3 + held4) / 4 * 1e3

* peak gate-to-terminal voltage of the reference switches
* The window opens at 100 ns because the logic bridges start low, so for the
* first nanoseconds after the operating point the boosters run from an
* unsettled start. A real power-up ramps the supply under reset.
let summing_gate = v(xdut.xanalog.xs3.boot)
let reset_gate = v(xdut.xanalog.xrst.boot)
let vgt_peak_v = 0
foreach node xdut.xanalog.sp xdut.xanalog.sn vocm
  let gap = abs(summing_gate - v($node))
  meas tran stress max gap from=100n to=31u
  let vgt_peak_v = stress gt vgt_peak_v ? stress : vgt_peak_v
end
foreach node xdut.xanalog.a1 xdut.xanalog.a2
  let gap = abs(reset_gate - v($node))
  meas tran stress max gap from=100n to=31u
  let vgt_peak_v = stress gt vgt_peak_v ? stress : vgt_peak_v
end
echo "vgt_peak_v = $&vgt_peak_v"

* figures only from a calibration that ran and ended before the second cal_start
if moved_before_done & (tdone lt 28.5u)
  let offset_mv = abs(offset)
  echo "code_moves = $&moves"
  echo "offset_signed_mv = $&offset"
  echo "offset_mv = $&offset_mv"
end
.endc
.end
