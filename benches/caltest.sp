* Dhavek calibration logic start and hold races
* ----------------------------------------------------------------------------
* caltest.sp   calibration logic alone, start races and code hold
* ----------------------------------------------------------------------------
.include spice/dhv_cal_io.spice

* supplies
vdd     vdd   0  {vdd}
vhalf   half  0  {vdd/2}

* clock, 5 MHz, rising edges on whole multiples of 200 ns
vclk    clks  0  pulse(0 {vdd} 0 0.5n 0.5n 99.5n 200n)
rclk    clks  clk 50

* reset released on rising edges at 1 us and 34 us
vreset  resets 0 pwl(0 {vdd} 1000n {vdd} 1000.5n 0
+                    33000n 0 33000.5n {vdd} 34000n {vdd} 34000.5n 0)
rreset  resets reset 50

* cal_start held from the first release, again after cal_done, then a 20 ns pulse
vstart  starts 0 pwl(0 0 1000n 0 1000.5n {vdd} 29000n {vdd} 29000.5n 0
+                    30000n 0 30000.5n {vdd} 30100n {vdd} 30100.5n 0
+                    34050n 0 34050.5n {vdd} 34070n {vdd} 34070.5n 0)
rstart  starts cal_start 50

* comparator stand-in, dec high while N is above the target
bnval   nval  0  v = 32 * (1 - v(trim5) / {vdd}) + 16 * v(trim4) / {vdd} + 8 * v(trim3) / {vdd}
+                  + 4 * v(trim2) / {vdd} + 2 * v(trim1) / {vdd} + v(trim0) / {vdd}
vtarget target 0 pwl(0 45.5 29500n 45.5 29501n 18.5)
bdec    decs  0  v = {vdd} * (0.5 + 0.5 * tanh(20 * (v(nval) - v(target))))
rdec    decs  dec 200

* signed code read from the pins
bcode   code  0  v = -32 * (v(trim5) > {vdd/2}) + 16 * (v(trim4) > {vdd/2}) + 8 * (v(trim3) > {vdd/2})
+                  + 4 * (v(trim2) > {vdd/2}) + 2 * (v(trim1) > {vdd/2}) + (v(trim0) > {vdd/2})

* logic and its loads, comparator clock into a StrongARM-sized gate load
xdut    clk reset cal_start dec cal_mode amp_rst comp_clk
+       trim0 trim1 trim2 trim3 trim4 trim5 cal_done vdd 0 dhv_cal_io
ccmode  cal_mode 0 10f
camprst amp_rst  0 10f
ccclk   comp_clk 0 40f
ctrim0  trim0    0 10f
ctrim1  trim1    0 10f
ctrim2  trim2    0 10f
ctrim3  trim3    0 10f
ctrim4  trim4    0 10f
ctrim5  trim5    0 10f
cdone   cal_done 0 10f

.control
save v(half) v(cal_done) v(comp_clk) v(cal_mode) v(amp_rst) v(code) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 1n 62u 0 10n

* cal_done from each release
let threshold = v(half)[0]
meas tran tdone_same when v(cal_done)=threshold rise=1
meas tran tdone_late when v(cal_done)=threshold rise=1 td=34u
let done_same_us = (tdone_same - 1u) * 1e6
let done_late_us = (tdone_late - 34u) * 1e6

* final codes
meas tran code_same find v(code) at=32.9u
meas tran code_late find v(code) at=61.9u

* comparator decisions in the first calibration
let count = length(time)
let compare = v(comp_clk) gt threshold
let first = time lt 33u
let rises = (compare[1,count-1] - compare[0,count-2]) gt 0.5
let decisions_same = mean(rises * first[1,count-1]) * (count - 1)

* pin changes while cal_done is high, up to the second reset
let held = ((time gt tdone_same + 5n) and (time lt 33u)) or (time gt tdone_late + 5n)
let moves = 0
foreach pin trim0 trim1 trim2 trim3 trim4 trim5
  let level = v($pin) gt threshold
  let moves = moves + mean(abs(level[1,count-1] - level[0,count-2]) * held[1,count-1]) * (count - 1)
end

* parked while reset is held, released after calibration
meas tran mode_first find v(cal_mode) at=0.5u
meas tran amp_first find v(amp_rst) at=0.5u
meas tran mode_second find v(cal_mode) at=33.5u
meas tran amp_second find v(amp_rst) at=33.5u
meas tran mode_after find v(cal_mode) at=32.9u
let park_errors = (mode_first lt threshold) + (amp_first lt threshold) + (mode_second lt threshold)
let park_errors = park_errors + (amp_second lt threshold) + (mode_after gt threshold)

echo "done_same_us = $&done_same_us"
echo "done_late_us = $&done_late_us"
echo "decisions_same = $&decisions_same"
echo "code_moves_after_done = $&moves"
echo "park_errors = $&park_errors"
.endc
.end
