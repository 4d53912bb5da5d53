.. ----------------------------------------------------------------------------
.. datasheet.rst   Dhavek sample-and-hold macro datasheet
.. ----------------------------------------------------------------------------

==================================================
Dhavek fully differential sample-and-hold, SG13G2
==================================================

1 Description
=============

Dhavek is a fully differential sample-and-hold macro for a 12-bit SAR converter on IHP SG13G2 at 1.2 V. It
samples at 5 MS/s with bottom-plate timing on 1 pF cap_cmim per side and flips the capacitors around a two-stage
Miller amplifier in hold, driving the converter's 1 pF per side. The amplifier is compensated through its cascode
sources and through a Miller branch of 1 pF and 1 kohm to each first-stage node, which damps the hold loop, and
1 pF across its outputs narrows its noise band. The summing-node and reset switches have boosted
gates referenced to vocm, so they stay on at mid-rail at 1.08 V. At power-up the macro measures its own amplifier
offset with a StrongARM comparator and sets a signed 6-bit trim code in a current DAC on the first-stage nodes.
The output common mode is held by a fast loop through the second-stage sinks and a slow loop that sets the fast
loop's DC point. At the start of track the bottom plates are parked at vocm before the input switches close, and
every boosted gate is lifted only after its node has reached its reference level. In track, outside calibration,
the outputs are also tied to vocm, so a sample with its input common mode at a rail leaves no wound-up loop to
disturb the next held difference.

The block diagram is shown below.

::

            200R        phi1              Cs 1 pF
  inp  ---/\/\/---[ bootsw ]--- xp ---------||--------- sp ---[ refsw phi1e ]--- vocm
                                +--[ park ]-- vocm        |
                                |                        |
                    [ bootsw phi2 ]                       |    +-------------------------+
                                |                        +--->| in-               outp |---+--- outp  1 pF
                               outp                           |      dhv_core           |   |
                                                         +--->| in+               outn |---+--- outn  1 pF
  inn  (mirror image: xn, sn on in+, phi2 to outn) ------+    | dhv_amp  dhv_trim  bias |   |
                                                              +----------+--------------+   |
                                               rst_o: outp-outn-vocm, a1-a2 |  trim[5:0]    |
  clk ------> dhv_phase --> park phi1e phi1 phi2 rst_o                      |               v
  reset, cal_start --> dhv_cal (SystemVerilog) --> trim[5:0], cal_done <----+--- dhv_comp <-+
  ib   ------> dhv_bias --> amplifier and trim DAC currents

2 Pins
======

The macro dhv_sh has the pins listed in the following table.

==========  =========  ================================================================================
pin         direction  description
==========  =========  ================================================================================
inp, inn    input      differential input, 0.6 V common mode, 0.8 Vppd full scale, 200 ohm per side
outp, outn  output     held differential output into 1 pF per side, common mode at vocm
vocm        input      output common mode and amplifier reset level, 0.6 V; the trim divider draws 1.5 uA,
                       and in track the output tie carries about 6 uA on average with peaks near 1 mA
ib          input      reference current, 10 uA drawn out of the pin
clk         input      5 MHz, 50 % duty, high for track
reset       input      active high, asserted asynchronously, released on a rising clk edge inside
cal_start   input      a rising edge, or a high level at the reset release, starts calibration
cal_done    output     asserted one clk cycle after the final code is on the trim pins
trim[5:0]   output     trim code in two's complement, held from cal_done until reset
vdd, vss    supply     1.08 to 1.32 V, vss at 0 V
==========  =========  ================================================================================


3 Timing
========

3.1 Sampling
   The macro tracks while clk is high. On the falling edge phi1e opens the summing-node switches first, then phi1
   opens the input switches, and phi2 flips the capacitors onto the outputs. The hold starts about 5.4 ns after
   the falling edge at tt (model bench, fitted delay, CI run of commit 7829b50) and the output is valid from 60 ns after that edge until
   clk rises. At the rising edge rst_o shorts the outputs together and the first-stage nodes as well, and ties
   the outputs to vocm outside calibration, so the converter must take its sample before that edge. The valid window is 60 to 100 ns after the falling edge at
   5 MHz. After the rising edge the park switches pull the bottom plates toward vocm for 3.5 to 8.3 ns, phi1
   closes once they have opened, and the summing-node switches and the first-stage reset are boosted 1.6 to 4.3 ns after their
   nodes are driven. In calibration the bottom plates stay parked.

3.2 Calibration
   While reset is held the summing nodes sit at vocm and the amplifier is shorted, whatever clk does. Reset is
   released on a rising clk edge through a two-stage synchroniser. A cal_start raised with the release, or a
   pulse of any width after it, starts the search, which takes six decisions of 4 reset, 16 integrate and 1
   compare cycles. cal_done rises 129 cycles (25.8 us) after a cal_start on the release edge, and the code and
   cal_done then hold until reset, a second cal_start included. In the cal bench, with reset released at 1 us,
   cal_done rises at 26.8 us at every corner (limit 28 us, extracted amplifier, CI run of commit 7829b50). The input may run during calibration, because the
   input switches are open while the amplifier integrates its offset.

4 Electrical characteristics
============================

Every row of the specification and of the project is listed in the following table, with its limit, its value at
the nominal tt run and its worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, where the
row has them, its fixed-seed mismatch samples. The last column names what was simulated: the macro with the drawn
amplifier's capacitance extraction and the other cells from their schematics, the schematics alone, the real-number
model with parameters from the same corner's transistor runs, or the logic in Icarus and OpenROAD. Every value
comes from the `signoff run` in the clean-clone CI run of commit 7829b50, and the table is generated by doc/characteristics.py.

.. include:: characteristics.rst

The common-mode loop margins are read twice. In the calibration configuration the summing nodes sit at vocm and
the margin is read at the crossover. In the hold network the summing nodes float on Cs, the opened network can
have a right-half-plane pole, and the margin is 2 asin(dmin/2), where dmin is the closest approach of the return
ratio to -1. The common-mode rows take the worse of the two. The differential row is read at the crossover of the
hold network. Read as 2 asin(dmin/2) it is below 50 deg (37.7 to 40.5 deg over the five corners, dmin 0.65 to
0.69 at 35 to 67 MHz, from the loop_dm records of the same run), because its return ratio passes close to -1
above the crossover. rail_same_stress is not met, and the noise stretch row is met at tt and at the cold corners
only (sections 6 and 9).

function_sfdr reads 82.3 dB at tt and 73.4 dB at ss_cold against 66 dB. At 60 ns these figures are the function
bench's floor at reltol 1e-3, because the settle bench puts the settling error of a full-scale step under 0.04 mV
at every corner (0.0352 mV at worst, ss_hot), where a -73 dBc harmonic would need about 0.09 mV (CI run of
commit 7829b50, macro with the extracted amplifier; design notes 4.13).

5 Model
=======

model/dhv_sh_model.sv is a real-number SystemVerilog model for the chip's simulations. It contains the calibration
logic rtl/dhv_cal.sv itself, decides each comparison from the sign of the trimmed offset, and holds

   vout = (1 + g) vs + a3 vs^3 + vos + code step + vhold

where vs is the differential input at the falling clk edge, vos the amplifier offset that calibration sees, step
the trim step and vhold the held offset that calibration cannot see (switch charge). After a delay the output
slews at the slew rate until the remaining step is slew times tau, then settles with tau. In track it returns to
zero differential with tau, since the outputs are shorted at the rising clk edge. The output common mode is vocm
plus its error. The parameters are listed in the following table.

===========  ======  ===============================================================
parameter    unit    taken from
===========  ======  ===============================================================
OFFSET       V       closed-loop DC sweep of dhv_core at code 0, at vdiff = 0
TRIM_STEP    V       same deck, codes -32 and +31
A3           1/V2    odd cubic fit of the closed-loop DC sweep, -0.4 to 0.4 V
GAIN_ERROR           line fit of five held values of the macro's transient
HOLD_OFFSET  V       the same fit, less OFFSET + code TRIM_STEP
DELAY, TAU   ns      least-squares fit of a full-scale hold
SLEW         V/ns    the same fit
CM_ERROR     V       mean output common mode 60 ns into hold, against vocm
===========  ======  ===============================================================

The model bench (benches/model_bench.py) runs these decks at each corner, runs the model's calibration to find the
code, runs the transistors at that code on one warm-up, five fitting and sixteen shared held samples, and then runs
the model on the same sequence and on a coherent 4096-sample record of a 0.8 Vppd sine at 2039/4096 of the clock.
model.match_mv is the largest difference of the sixteen shared held values, and model.sfdr_db the SFDR of the
record. The parameters found at each corner in the CI run of commit 7829b50 are listed in the following table.
The Miller branch of the hold amplifier halves the slew rate against compensation through the cascode sources
alone (SLEW 21.86 V/us at tt, against 50.4 V/us without it in the signoff run of commit e60512b; both fitted to
the extracted amplifier's transient).

.. include:: model_parameters.rst

6 Noise
=======

The held noise is an estimate, because ngspice has no periodic noise analysis. The noise bench adds the kT/C of the
sampling capacitors (the source and switch resistance onto 1 pF per side in track) to a .noise run of the hold
network in its working state. That network has the capacitors flipped onto the outputs through the closed phi2
switches, the amplifier extracted and 1 pF per output. The floating summing nodes are biased at vocm through
noiseless 1 Gohm with a slow servo on the output difference, and the bench gives no figure unless the output and
first-stage common modes sit within 50 mV of vocm and vr1. The figures of the CI run of commit 7829b50 are listed
in the following table, in uV rms.

=======  ==========  =====  =====
corner   track kT/C  hold   held
=======  ==========  =====  =====
tt       91.7        148.6  174.6
ss_cold  77.2        125.1  147.0
ss_hot   100.9       178.1  204.7
ff_cold  85.1        138.8  162.8
ff_hot   111.2       182.6  213.8
=======  ==========  =====  =====

The stretch row of 200 uV rms is met at tt and at the cold corners and missed at ss_hot and ff_hot (section 9).
At tt the input pair and the first-stage loads give 57 % of the hold noise power and the second stage with its
sinks 25 % (scratch runs on the schematic with each group made noiseless, design notes 1.14).

7 Supply and common-mode rejection
==================================

The rejection bench holds 0.2 V differential in three macros side by side: one as usual, one on a supply 10 mV
higher, and one with the input common mode 50 mV higher. The differences of the held values 60 ns into the third
hold give the static rejection of the held output, listed in the following table. The bench has no row, so the
sign-off run leaves it out, and `make datasheet` runs it at the five corners. The values are from that run on
commit 7829b50, with the amplifier extracted.

.. include:: rejection.rst

8 Yield
=======

make yield runs 200 fixed-seed mismatch samples at 1.08 V, slow, -40 C. Each sample finds its trim code by DC and
then runs the settle transient at that code. On the circuit of commit e60512b all 200 samples met settling
(0.8 mV), hold memory (0.8 mV), trimmed offset (1.5 mV) and output common mode (20 mV), a share of 1.0 against
the stretch row of 0.97. The worst output common mode was 9.75 mV (sample 16, mean 4.52 mV) and the worst
trimmed offset 0.633 mV (sample 86). The yield run has not been repeated on the Miller branch of commit 7829b50.

9 Open items
============

Items not met are listed in the following table; signoff/pending holds the same items.

==================  ========================================================================================
item                state
==================  ========================================================================================
rail_same_stress    1.67 V at ff_cold against 1.45 V with the input common mode near vdd (both inputs at vdd,
                    or inp at vdd with inn at 0.45 V); the summing nodes fall below ground in hold and the
                    phi1e pass PMOS, its gate at vdd, sees over 1.45 V. Three repairs have been tried; the
                    reset switch was repaired on the way
rail_cm_windup      after such a sample the output common mode at the end of the next hold is still 73 to
                    86 mV off vocm, though the held difference meets rail_same_memory (0.48 mV)
crossing memory     at ss_passive_bcs (make crossings) the memory after such a sample read 2.76 mV on commit
                    1f44473 and 1.56 mV on commit 7829b50 (that case alone) against 0.8 mV, by the same windup
                    (crossing_rail_same_memory)
phase_overstress    23 devices of the phase generator see up to 1.81 V, because its long-channel delay stages
                    overshoot the rails; a rebuild is on a branch, and its fast stages stop the simulator's
                    step control in a few mismatch runs, so it is not merged
CI CPU time         304.9 CPU minutes (2799 s) in the clean-clone run of commit 7829b50, against the aim of
                    200 (221.1 on commit beb26e5); same-day runs of five decks took -0.5 to +5.3 % more
                    Newton iterations with the Miller branch than without it (design notes 4.12)
noise               held noise 204.7 uV at ss_hot and 213.8 uV at ff_hot against the stretch row of 200 uV,
                    after three designs of the hold compensation (noise_stretch)
==================  ========================================================================================

10 Layout
=========

The hold amplifier is drawn by layout/dhv_amp.tcl in Magic. It is 64.4 x 270.2 um (17,399 um2, signoff/dhv_amp.toml
in the CI run of commit 7829b50) with 877 fF of wiring capacitance in its extraction. The input pair is a common-centroid quad with dummies, the loads, sinks and sense pairs are
interdigitated, the Miller and averager capacitors are placed symmetrically, and the cell has guard rings and
substrate ties, with every port labelled on metal. signoff/dhv_amp.toml holds the drawn amplifier at zero DRC
errors and an LVS match, and the project's own measurements of LU.b and of the wide-metal spacing rules find no
violation. The other cells are not drawn yet.

The slow common-mode path adds two rows, its pair and mirror each in ABBA order, the pair with dummies. The
Miller branch capacitors and the capacitor across the outputs sit above the small capacitors, and the branch
resistors are rppd strips beside the averager resistors.

.. image:: plots/dhv_amp_layout.png

11 Planted faults
=================

Each planted fault is a patch that the sign-off run applies to a copy of the project. The faults and what catches
them are listed in the following table.

=======================  ===========  =================================================  =====================
fault                    block        slip                                               caught by
=======================  ===========  =================================================  =====================
trim_msb_polarity        dhv_trim     MSB steered by trim[5] instead of its inverse      trim_monotonic
amp_bias_quarter         dhv_bias     amplifier branch copied from the trim branch,      hold_settling (settle)
                                      2.5 uA instead of 10 uA
refsw_boost_cap_small    dhv_refsw    boost capacitor 24 fF instead of 0.2 pF            hold_memory (settle)
request_cleared_by_sync  dhv_cal      start request pipe cleared by reset_sync           logic_bench
amp_layout_slip          dhv_amp      XM4 cascode sources routed onto the c1 track       lvs (dhv_amp.toml)
=======================  ===========  =================================================  =====================

12 Curves
=========

The curves below are drawn by doc/datasheet_plots.py and benches/held_spectrum.py from the runs named in their
titles.

.. image:: plots/function.png

.. image:: plots/settling.png

.. image:: plots/loop_gains.png

.. image:: plots/offset_trim.png
