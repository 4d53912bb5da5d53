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
Miller amplifier in hold, driving the converter's 1 pF per side. The summing-node and reset switches have boosted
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
   opens the input switches, and phi2 flips the capacitors onto the outputs. The hold starts about 3.9 ns after
   the falling edge at tt (model bench, fitted delay, signoff run of commit e60512b) and the output is valid from 60 ns after that edge until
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
   cal_done rises at 26.8 us at every corner (limit 28 us, extracted amplifier, signoff run of commit e60512b). The input may run during calibration, because the
   input switches are open while the amplifier integrates its offset.

4 Electrical characteristics
============================

Every row of the specification and of the project is listed in the following table, with its limit, its value at
the nominal tt run and its worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, where the
row has them, its fixed-seed mismatch samples. The last column names what was simulated: the macro with the drawn
amplifier's capacitance extraction and the other cells from their schematics, the schematics alone, the real-number
model with parameters from the same corner's transistor runs, or the logic in Icarus and OpenROAD. Every value
comes from the `signoff run` of commit e60512b, and the table is generated by doc/characteristics.py.

.. include:: characteristics.rst

The loop margins are read twice. In the calibration configuration the summing nodes sit at vocm and the margin is
read at the crossover. In the hold network the summing nodes float on Cs, the opened network can have a
right-half-plane pole, and the margin is 2 asin(dmin/2), where dmin is the closest approach of the return ratio to
-1. The row takes the worse of the two. rail_same_stress is not met (section 9).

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
record. The parameters found at each corner in the signoff run of commit e60512b are listed in the following table.

.. include:: model_parameters.rst

6 Noise
=======

The held noise is an estimate, because ngspice has no periodic noise analysis. The noise bench adds the kT/C of
the sampling capacitors to a .noise run of the hold phase with the amplifier extracted, and gives 117 uV rms at tt
and 144 uV rms at ff_hot in the signoff run of commit e60512b (a stretch row of 200 uV rms).

7 Supply and common-mode rejection
==================================

The rejection bench holds 0.2 V differential in three macros side by side: one as usual, one on a supply 10 mV
higher, and one with the input common mode 50 mV higher. The differences of the held values 60 ns into the third
hold give the static rejection of the held output, listed in the following table. The bench has no row, so the
sign-off run leaves it out, and `make datasheet` runs it at the five corners. The values are from that run on
commit e60512b, with the amplifier extracted.

.. include:: rejection.rst

8 Yield
=======

make yield runs 200 fixed-seed mismatch samples at 1.08 V, slow, -40 C. Each sample finds its trim code by DC and
then runs the settle transient at that code. On the circuit of commit e60512b all 200 samples met settling
(0.8 mV), hold memory (0.8 mV), trimmed offset (1.5 mV) and output common mode (20 mV), a share of 1.0 against
the stretch row of 0.97. The worst output common mode was 9.75 mV (sample 16, mean 4.52 mV) and the worst
trimmed offset 0.633 mV (sample 86).

9 Open items
============

Items not met are listed in the following table; signoff/pending holds the same items.

==================  ========================================================================================
item                state
==================  ========================================================================================
rail_same_stress    1.71 V at ff_cold against 1.45 V with the input common mode near vdd (both inputs at vdd,
                    or inp at vdd with inn at 0.45 V); the summing nodes fall below ground in hold and the
                    phi1e pass PMOS, its gate at vdd, sees over 1.45 V. Three repairs have been tried; the
                    reset switch was repaired on the way
rail_cm_windup      after such a sample the output common mode at the end of the next hold is still 87 to
                    100 mV off vocm, though the held difference now meets rail_same_memory (0.50 mV)
crossing memory     at ss_passive_bcs (make crossings) the memory after such a sample reads 2.76 mV against
                    0.8 mV, by the same windup (crossing_rail_same_memory)
phase_overstress    23 devices of the phase generator see up to 1.81 V, because its long-channel delay stages
                    overshoot the rails; a rebuild is on a branch, and its fast stages stop the simulator's
                    step control in a few mismatch runs, so it is not merged
CI CPU time         221.1 CPU minutes (1961 s) in the clean-clone run of commit beb26e5 with nothing else
                    on the machine, against the aim of 200 (201.0 on commit 10187fd, before the output tie)
==================  ========================================================================================

10 Layout
=========

The hold amplifier is drawn by layout/dhv_amp.tcl in Magic. It is 64.4 x 204.4 um (13,132 um2, signoff/dhv_amp.toml
in the CI run of commit 7ddf30a) with 809 fF of wiring capacitance in its extraction. The input pair is a common-centroid quad with dummies, the loads, sinks and sense pairs are
interdigitated, the Miller and averager capacitors are placed symmetrically, and the cell has guard rings and
substrate ties, with every port labelled on metal. signoff/dhv_amp.toml holds the drawn amplifier at zero DRC
errors and an LVS match, and the project's own measurements of LU.b and of the wide-metal spacing rules find no
violation. The other cells are not drawn yet.

The slow common-mode path adds two rows, its pair and mirror each in ABBA order, the pair with dummies.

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
