* Dhavek main function at typical
* ----------------------------------------------------------------------------
* function.sp   calibration, then held samples of a near-Nyquist sine
* ----------------------------------------------------------------------------
.include benches/macro_drive.inc

* 0.8 Vppd sine at 31/64 of the sample rate, 200 ohm per side
vinp    sinp  0  sin({vocm} 0.2 2.421875meg 0 0 0)
vinn    sinn  0  sin({vocm} 0.2 2.421875meg 0 0 180)
rinp    sinp  inp 200
rinn    sinn  inn 200

* cal_start with the reset release
vstart  starts 0 pwl(0 0 1000n 0 1000.5n {vdd})
rstart  starts cal_start 50

* reltol 1e-3 as in the cal deck: the run takes about half the time. The SFDR
* it reads is the simulator's floor at that tolerance, not the circuit's
* (design notes 4.7 and 4.13)
.option reltol=1e-3

.control
save v(outp) v(outn) v(clk) v(cal_done) v(half) v(trim4) i(vdd)
tran 0.5n 40.8u 0 5n

* calibration must end before the first counted hold at 28.1 us
let threshold = v(half)[0]
meas tran tdone when v(cal_done)=threshold rise=1
meas tran tmoved when v(trim4)=threshold rise=1
let done_us = tdone * 1e6
echo "done_us = $&done_us"

* mean supply current over the sampling cycles
meas tran supply avg i(vdd) from=28u to=40.8u
let idd_ua = -supply * 1e6

if (tdone lt 28u) & (tmoved lt tdone)
  echo "idd_ua = $&idd_ua"
  let difference = v(outp) - v(outn)
  wrdata function.dat difference v(clk)
end
.endc
.end
