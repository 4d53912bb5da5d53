* Dhavek held values for the model
* ----------------------------------------------------------------------------
* model_tran.sp   held values of a level sequence at a fixed code
* ----------------------------------------------------------------------------
.include spice/dhv_sh.spice

* supplies and references
vdd     vdd   0  {vdd}
vocm    vocm  0  {vocm}
iib     ib    0  {ibias}

* clock, 5 MHz, high for track, first hold at 100 ns
vclk    clks  0  pulse({vdd} 0 99.75n 0.5n 0.5n 99.5n 200n)
rclk    clks  clk 50

* differential levels, each stepped in mid-hold; the model bench writes
* its sequence here
vdiff   drive 0  pwl(0 0 5u 0)
binp    sinp  0  v = v(vocm) + v(drive) / 2
binn    sinn  0  v = v(vocm) - v(drive) / 2
rinp    sinp  inp 200
rinn    sinn  inn 200

* logic pins parked, trim code set by the model bench
vcal    cal_mode 0 0
vrst    amp_rst  0 0
vcclk   comp_clk 0 0
vt0     t0 0 0
vt1     t1 0 0
vt2     t2 0 0
vt3     t3 0 0
vt4     t4 0 0
vt5     t5 0 0

* macro and converter load
xdut    inp inn outp outn vocm ib clk cal_mode amp_rst comp_clk dec
+       t0 t1 t2 t3 t4 t5 vdd 0 dhv_sh_analog
cloadp  outp  0  1p
cloadn  outn  0  1p

* The truncation-error tolerance at twice ngspice's default: the step count
* fell by 18 % and the held values moved by at most 1.7 uV (design notes 4.7).
* reltol 3e-4 against 1e-4 elsewhere cuts the steps by a further quarter and
* moves the held values by a few microvolts, 5e-4 by up to 7.6 uV
* (design notes 4.10).
.option trtol=14
.option reltol=3e-4

.control
save v(outp) v(outn) v(clk) v(vocm)
tran 1n 5u
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(vocm)
wrdata model_tran.dat difference common v(clk)
.endc
.end
