* Dhavek output common mode at the end of hold
* ----------------------------------------------------------------------------
* cm_hold.sp   output common mode at the end of full-scale holds
* ----------------------------------------------------------------------------
.include spice/dhv_sh.spice

* supplies and references
vdd     vdd  0  {vdd}
vocm    vocm 0  {vocm}
iib     ib   0  {ibias}

* clock, 5 MHz, five track and hold cycles
vclk    clks 0  pulse({vdd} 0 99.75n 0.5n 0.5n 99.5n 200n)
rclk    clks clk 50

* full-scale samples of alternating sign, changed in mid-hold
vinp    sinp 0  pulse({vocm+0.2} {vocm-0.2} 149.5n 1n 1n 199n 400n)
vinn    sinn 0  pulse({vocm-0.2} {vocm+0.2} 149.5n 1n 1n 199n 400n)
rinp    sinp inp 200
rinn    sinn inn 200

* logic pins parked, code 0
vcal    cal_mode 0 0
vrst    amp_rst  0 0
vcclk   comp_clk 0 0
vtrim   tz 0 0

* macro and converter load
xdut    inp inn outp outn vocm ib clk cal_mode amp_rst comp_clk dec
+       tz tz tz tz tz tz vdd 0 dhv_sh_analog
cloadp  outp 0 1p
cloadn  outn 0 1p

* operating point, as in the settle deck
.option noopiter
.ic v(xdut.xphase.boost_en)=0 v(xdut.xphase.boost_en_b)={vdd}
.ic v(dec)=0 v(xdut.decb)={vdd}

* The slow common-mode path settles over about a microsecond from the
* operating point, so the holds read are the fourth and fifth, one of each
* sign. Against the last four of seven they differ by under 0.2 mV at every
* corner. reltol 1e-3 moves the figures by under 0.01 mV. Steps of 5 ns lost
* two of 100 mismatch samples to "timestep too small" at a track start.
.option reltol=1e-3

.control
save v(outp) v(outn) v(vocm)
tran 0.1n 1000n 0 2n

* common mode at the end of each hold
* Read from vectors after the run, so that no par() measure adds a
* behavioural source to the circuit's matrix (design notes 2.10).
let common = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran cm4 find common at=799.5n
meas tran cm5 find common at=999.5n
let cmerr4_mv = cm4 * 1e3
let cmerr5_mv = cm5 * 1e3
let vocm_err_mv = abs(cmerr4_mv) gt abs(cmerr5_mv) ? abs(cmerr4_mv) : abs(cmerr5_mv)
echo "cmerr4_mv = $&cmerr4_mv"
echo "cmerr5_mv = $&cmerr5_mv"
echo "vocm_err_mv = $&vocm_err_mv"
.endc
.end
