.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures, their causes and fixes
.. ----------------------------------------------------------------------------

====================
Dhavek design notes
====================

Each note gives a failure met while the circuits and benches were designed, its cause and its fix. A figure
before a fix comes from a `signoff sim` run of the named bench on the working tree of the time, which was not
committed. A figure after a fix comes from the CI run of commit 44df161 unless the note says otherwise.

1 Hold amplifier
================

1.1 Follower bench settled with every node at ground
   A DC follower closed through 1 T ohm has a second stable state with the input pair off and both outputs at
   ground, and gmin swamps the 1 T ohm path. The ol bench now holds the inputs at vocm with a slow differential
   servo. The offset bench met the same state with a direct unity-gain connection and read 0.00016 mV per trim
   step. It now feeds back only the output difference, with the input common mode held at vocm, and prints no
   figure when the output common mode is more than 0.1 V from vocm.

1.2 First-stage common mode 10 to 19 mV off vr1
   The a1-side sense devices drained to vdd while the vr1 side drained into the cmo1 diode, so channel-length
   modulation unbalanced the differential-difference pair and starved the output loop. A matching diode (cmx)
   was added on the a1 side, and the controlled loads were sized for the current they really carry.

1.3 Output common-mode loop unstable, then under 20 dB
   Long controlled sinks put a pole near 5 MHz on cmo2, and the loop gain was only (gm/ID) I_ctrl Rout. Short
   controlled sinks (L = 0.5 um), more current in the cmo2 branch and a fixed 6 uA sink give 30 dB at tt.

1.4 Gain 59.9 dB and beta fu 28 MHz at ss_hot
   The cascode had 85 mV across it. The tail was raised from 40 to 50 uA and the cascode bias diode made less
   dense.

1.5 No triode-MOS nulling resistor
   A triode MOS in series with the Miller capacitor at a1 cannot track 1/gm2 at 1.08 V. With its gate at vss a
   PMOS spans 1.3 k ohm (ff_hot) to 171 k ohm (ss_cold), an NMOS with its gate at vdd is nearly off, and a gate
   drive that tracks would have to sit below ground at ss_cold. The Miller capacitors return to the cascode
   sources (c1, c2) instead, which removes the right-half-plane zero without a resistor. pm_differential is 66
   to 74 deg over the five corners on the schematic.

1.6 Trim step 0.97 mV at ff_hot against 0.73 mV at ff_cold
   The Iu diode node sat at 0.11 V, so the subtraction mirror entered triode. The unit sources and their diode
   are now 8 um long and the mirror is wider.

1.7 Common-mode loops short of margin in the hold network
   In hold the summing nodes follow the output common mode through Cs, and the tail node follows them. The
   cascode bias diode XMC2 returned to the tail, so vcas and the cascode sources c1 and c2 followed as well
   (0.75 of the output common mode at low frequency, 0.44 at 25 MHz). The Miller capacitors return to c1 and
   c2, so the common-mode current that they feed back to a1 and a2 fell by that fraction. The tail's output
   conductance mattered less. With an ideal tail current source, loop 1 at tt moved only from 30 to 35 deg,
   while an AC ground on vcas moved it to 45 deg and loop 2 from 37 to 46 deg. XMC2 now returns to a replica of
   the tail (XMC3, gate on vocm, fed by XMC4), so vcas no longer follows the summing nodes. The sense pairs
   XMD1 to XMD4 are four times wider, which adds 2 to 3 dB to loop 1.

   The output loop's return ratio flattens at -6 to -8 dB between 30 and 150 MHz, because the Miller
   capacitors hold the output common-mode impedance near 1/gm5 above the first-stage pole. The poles of the
   sense chain (cmo2 near 50 MHz, then da) turn its phase through -180 deg near 150 MHz, which sets the
   modulus margin in both networks. The averager bypass capacitors are not a feedforward path there. Without
   them loop 2 drops to 8 deg. XCD (150 fF on da) lowers the flat part, at a cost of about 4 deg in loop 1.

   Both rows are still missed. The figures below come from `signoff sim` runs of the schematic before and
   after the change. The hold margin sets pm_deg at every corner. The last rows are the overshoot
   (overshoot_pct) and the error 60 ns into hold (cm_err60_mv) after the 20 mV vocm step.

   ==================  =========  ==========  =========
   figure              corner     before      after
   ==================  =========  ==========  =========
   loop_cm1.pm_deg     tt         30.0        39.5
   loop_cm1.pm_deg     ss_cold    32.7        40.1
   loop_cm1.pm_deg     ff_cold    23.9        34.5
   loop_cm1.pm_deg     ss_hot     not run     44.4
   loop_cm1.pm_deg     ff_hot     not run     43.0
   loop_cm2.pm_deg     tt         36.6        39.9
   loop_cm2.pm_deg     ss_cold    33.7        37.6
   loop_cm2.pm_deg     ff_cold    34.7        37.3
   loop_cm2.pm_deg     ss_hot     not run     43.5
   loop_cm2.pm_deg     ff_hot     not run     42.4
   hold_cm_step.over   tt         32.9 %      29.9 %
   hold_cm_step.over   ss_cold    32.0 %      27.8 %
   hold_cm_step.over   ff_cold    44.4 %      38.5 %
   hold_cm_step.err60  tt         5.0 mV      2.3 mV
   hold_cm_step.err60  ss_cold    25.2 mV     2.7 mV
   hold_cm_step.err60  ff_cold    2.5 mV      0.05 mV
   ==================  =========  ==========  =========

   The following attempts were withdrawn.

   * A 2 pF snubber in series with 500 ohm from avg raised every hold margin to 50 to 53 deg at the cold
     corners (40 to 52 deg hot). Returned to vss, it divided the feedback but not vocm, and the 20 mV vocm step
     overshot by 318 %. Returned to vocm, the overshoot was 10 %, but the averager's time constant grew to
     about 240 ns, and at ss_cold the output common mode was 44 to 57 mV low at the end of every hold.
   * A capacitor of 2 to 4 pF on vcas, with XMC2 still on the tail, gave 26 to 38 deg at the hot corners.
   * 0.3 pF on cmo1 or on cmo2 put a second low pole in the loop (18 and 3 deg in hold at tt).
   * Doubling the sense current (XMD5, XMD6) without scaling XMD7 railed loop 1 (a1 at 0.80 V, outputs at
     0.07 V at tt).
   * XMD5 and XMD6 at L = 2 um carried 12.5 uA instead of 8 uA, since their reference diode is 1 um long.

1.8 Output common mode 15 mV high at ss_cold
   XMD5 and XMD6 sit at 0.2 V (a1 less the sense pair's Vgs) against the 0.43 V of the ibn diode at ss_cold,
   so they carried 6.5 uA instead of 8 uA. Loop 1 then held a1 17 mV under vr1, XM5 carried 137 uA against its
   106 uA design value, and the output loop had to sink the difference. Wider sense pairs raise sa and add
   loop gain, the wider XME1 and XME2 add 1 to 2 dB to loop 2, and XME8 was trimmed to 2.2 um to centre the
   output common mode. The systematic error (ol.output_cm_error_mv) is now 4.9 mV at ss_cold, -2.9 mV at tt,
   -1.0 mV at ff_cold, -6.5 mV at ss_hot and -13.7 mV at ff_hot (before 14.9, 3.0, 2.5, 2.5 and -11.9 mV).
   The hot corners still miss 5 mV. Over ten mismatch samples at ss_cold, settle.vocm_err_mv reads 1.7 to
   12.7 mV (before 8.9 to 32.0 mV).
1.9 Trim step followed the supply
   The replica unbalance was divided from vdd (0.0361 vdd), so the step was 0.566 mV at 1.08 V and 0.730 mV at
   1.32 V, and a code found at 1.08 V read 2.88 mV off at 1.32 V (offset_drift, tt, before the fix). The divider
   now hangs from vocm (0.072 vocm across XR2, 1.5 uA drawn from vocm) and the replica pair's other gate sits at
   vocm. After the fix the same case reads 0.79 mV at tt, 0.71 mV at ss_cold and 0.41 mV at ff_hot, and the step
   is 0.55 to 0.73 mV over 20 mismatch samples at the five corners (signoff sim of offset_drift and offset on the
   working tree of commit f5c5add). One of the 20 ss_cold samples is not monotonic across the MSB (codes -1 and
   0); the same bench on the earlier divider showed several. The trimmed offset of that sample still meets
   1.5 mV, so the search absorbs the step, but the MSB unit's matching is the first place to look if a later
   sample misses.

1.10 Common-mode loops at 35 to 40 deg after the first repair
   Loop 1 came closest to -1 at 30 MHz in hold at ff_cold (\|T\| = -3.5 dB, -145 deg). Its phase showed a second
   pole near 25 MHz, which is the cmo1 node: XMD7 carried 8 uA into the gates of XMK1, XMK2 and its own, about
   0.3 pF. XMD5 and XMD6 now carry 16 uA, and XMD7 and XMD8 are twice as wide, so the loop gain is unchanged and
   the pole is higher (loop 1 from 34.5 to 41.2 deg at ff_cold with this change alone).

   Loop 2 kept its flat part at -8 dB. XME8 now takes its gate from ibn through XRE1 (500 kohm) and is coupled to
   cmo2 by XCE1 (300 fF). At DC XME8 is the same fixed sink as before, so the loop's DC gain and its balance are
   unchanged. Above about 1 MHz it loads cmo2 as a diode, which lowers the chain gain by about 10 dB and moves the
   cmo2 pole up. The lag doublet sits near 0.3 and 1 MHz, well under the crossover of 5 to 12 MHz. XCD was raised
   to 300 fF, which sets the phase near 150 MHz (150 fF gave 47.3 deg at ff_cold, 450 fF gave 49.5 deg). The
   added cap_cmim area is about 300 um2, and XCW9 carries the XCE1 bottom plate.

   The loop figures come from `signoff sim` runs of the final schematic, the others from the same schematic
   before the XCE1 bottom plate was added to XCW9.

   ======================  ==========  ==========  =========
   figure                  corner      before      after
   ======================  ==========  ==========  =========
   loop_cm1.pm_deg         tt          39.5        51.6
   loop_cm1.pm_deg         ss_cold     40.1        51.6
   loop_cm1.pm_deg         ff_cold     34.5        50.7
   loop_cm1.pm_deg         ss_hot      44.4        53.1
   loop_cm1.pm_deg         ff_hot      43.0        52.9
   loop_cm2.pm_deg         tt          39.9        52.6
   loop_cm2.pm_deg         ss_cold     37.6        52.0
   loop_cm2.pm_deg         ff_cold     37.3        51.2
   loop_cm2.pm_deg         ss_hot      43.5        54.1
   loop_cm2.pm_deg         ff_hot      42.4        52.1
   hold_cm_step.over       tt          29.9 %      14.0 %
   hold_cm_step.over       ss_cold     27.8 %      12.0 %
   hold_cm_step.over       ff_cold     38.5 %      17.0 %
   hold_cm_step.err60      ss_cold     2.7 mV      9.1 mV
   ol.output_cm_error_mv   ss_cold     4.9 mV      5.9 mV
   ol.output_cm_error_mv   ff_hot      -13.7 mV    -13.1 mV
   settle.vocm_err_mv      ss_cold     5.0 mV      21.0 mV
   settle.vocm_err_mv      ss_cold     1.7 to      16.8 to
                           10 samples  12.7 mV     33.3 mV
   ======================  ==========  ==========  =========

   In the tree with the old transmission gates the output common mode in the settle bench was 15 to 21 mV low
   at ss_cold after this change, because the outputs were not reset in track (note 2.5) and the large cmo2 swing
   at the start of each hold was coupled onto sinkg. With the boosted switches in place the same bench reads
   7.07 mV at ss_cold and 1.04 to 17.1 mV over ten mismatch samples (`signoff sim` of commit 34c1b14), so
   output_cm and output_cm_mismatch are met, with 2.9 mV to spare in the worst sample. With XRE1 at 100 kohm the
   error had been 14.8 mV, but both loops fell to 46 to 48 deg at ff_cold, so 500 kohm was kept.

1.11 Operating point lost in two mismatch samples
   With the boosted switches, two of ten mismatch samples of the settle deck at ss_cold found no operating point
   ("trouble with node ib" at the first time point, after gmin and source stepping failed). The boost nodes of
   the switches that are closed at time zero are held only by junctions and channels that are off. A 1 Tohm shunt
   on every node (rshunt in the spice options of every configuration) gives them a DC path and all ten samples
   converge. Its current is under 2 pA at every node, far below any leakage that the figures depend on.

1.12 Output loop at 49.8 deg once extracted
   On the extracted amplifier loop_cm2 read 49.8 deg at ff_hot (52.1 deg on the schematic), with the closest
   approach set near 150 MHz by XCD. Less capacitance on da helped at both fast corners in scratch runs of the
   extracted deck (ff_hot 49.8, 51.8 and 52.5 deg for 300, 225 and 200 fF, ff_cold 51.1 to 53.5 deg), and loop 1
   moved by under 1 deg. XCD is now 200 fF (11.5 x 11.5 um). Both loops then read 52.3 to 55.5 deg at the five
   corners on the extracted netlist (`signoff sim` of commit 9bab83c).

1.13 Output common mode over mismatch at every corner
   Ten mismatch samples of the settle deck at ff_hot read 7.4 to 21.8 mV below vocm, and make yield found 21.4 mV
   at ss_cold. The loop's accuracy was set by the transconductance of XME1 and XME2 (about 0.1 mS into cmo2)
   against the currents that meet at cmo2: XME6 (8 uA), the fixed sink XME8 (5.5 uA) and the diode XME7, whose
   mismatch against XMS3 and XMS4 is multiplied 26 times. With about 30 dB of loop gain, 0.1 uA of error at cmo2
   is 1 mV of output common mode. The same ratio set the systematic part, +6.0 mV at ss_cold and -12.9 mV at
   ff_hot (ol.output_cm_error_mv, extracted, before the change).

   A slow second path now sets the DC current of XME8. XMF1 and XMF2 (8 x 2 um, 0.4 uA in all) compare avg with
   vocm into the mirror XMF4 and XMF5 (2 x 8 um), whose output yslow carries the gate capacitor XMF6 (12 x 12 um)
   and drives XMG1, a PMOS source of 4.7 to 6.4 uA into the diode XMG2. XRE1 now returns to XMG2 instead of ibn, so
   XME8 mirrors XMG2 at DC and is still coupled to cmo2 by XCE1 above 1 MHz. The fast path near the crossover is
   therefore the one judged before. The loop's DC gain rises from 29 to 32 dB to 53 to 61 dB, the output common
   mode then rests on the slow pair's offset, and yslow sits within 30 mV of the mirror's diode at every corner,
   so the pair has no built-in offset. The mismatch of XME1 to XME8, XMS3 and XMS4 and the second stage is divided
   by the slow path's gain, so XME7 keeps its size.

   The slow pair's gate capacitance on avg cut the averager's mid-band gain, and a 20 mV vocm step in hold
   overshot by 24 % at ss_cold on the schematic. XME1 and XME2 are now 8 x 0.5 um instead of 32 x 1 um (their
   offset is inside the slow loop), and XCA1 and XCA2 are 290 fF instead of 200 fF. Both changes raise the
   mid-band gain that suppresses the slow hump of the hold network, and the smaller pair also lowers the
   capacitance on da, so the output loop's margin rose as well. The schematic figures at ss_cold and ff_cold
   were as follows (`signoff sim` of the working tree before commit 01274e2, overshoot read 300 ns after the step
   as the deck then did, DC gain from loop_cm2).

   ===========================================  =============  ============  =============
   circuit                                      overshoot (%)  pm_cm_output  DC gain (dB)
   ===========================================  =============  ============  =============
   before                                       12.2, 16.0     49.2, 48.5    31.0, 31.8
   slow path, XME1 32 x 1 um, XCA 200 fF        19.9, 23.8     50.1, 49.6    58.6, 61.4
   slow path, XME1 8 x 0.5 um, XCA 290 fF       6.6, 8.1       50.7, 49.9    58.2, 61.1
   ===========================================  =============  ============  =============

   On the extracted amplifier at the five corners, pm_cm_output is 54.5 to 56.1 deg (before 52.3 to 55.5),
   pm_cm_first_stage 52.9 to 54.6 deg (before 52.8 to 54.5) and the overshoot 11.0 to 16.6 % (before 17.8 to
   25.5 %), read 2.7 us after the step. The aim of 60 deg was not reached: the closest approach near 150 MHz is
   set by XCD, and 300 fF there gave about 2 deg more on the schematic at the cost of 1 % of overshoot. The
   systematic output common mode is -1.2 to +0.9 mV (ol, extracted), and over 20 mismatch samples at each of
   the five corners cm_hold reads at most 5.7 mV (ss_cold sample 15), with a sigma of 1.2 to 1.6 mV of the signed
   error (`signoff sim` of cm_hold on commit 01274e2's circuit).

   The following were tried and withdrawn.

   * The plan as first proposed: XME8 made a plain diode and a slow NMOS sink on cmo2. The review (design review,
     section 8) showed that the loop needed current into cmo2 at every corner, so the sink sat at its floor and the
     output common mode was 38 to 52 mV high. A PMOS source into cmo2 in its place centred the error but lowered
     the fast path's gain where XME8 had become a diode, and the overshoot rose to 24 to 28 %.
   * A tail of 40 x 2 um for the input pair, to weaken the positive path through Cs and the tail. The tail current
     rose from 50 to about 75 uA and the ss_cold operating point was lost.
   * A slow path with its crossover near 0.8 MHz (a 4 x 4 um gate capacitor) raised the overshoot to 42 % at
     ss_cold; the slow path must stay below about 0.1 MHz.

   The slow path settles over about a microsecond from the operating point. A 6 us run of the cm_hold deck moved
   the end-of-hold common mode by at most 0.54 mV (ss_cold) against the holds that the row reads at 0.8 to 1.4 us,
   and the cm_hold nominal figures agree with the settle deck's within 0.3 mV at the five corners. The
   hold_cm_step deck now reads its final value 2.7 us after the step. At 300 ns after the step the follow was 101
   to 107 % and the overshoot read 3 to 7 points lower than against the true final value.

   In the CI run of commit f74324a, with the rail repair (2.6, 2.7) in place, the end-of-hold output common mode of
   cm_hold over 20 samples per corner has a mean of 0.6 to 2.4 mV and a sigma of 1.26 to 1.33 mV (last hold),
   output_cm_mismatch reads at most 6.71 mV (ss_cold sample 10), the overshoot 16.3 to 18.6 % and pm_cm_output
   54.5 to 56.1 deg.

1.14 Held noise read on an amplifier that was off
   The noise bench biased the floating summing nodes through 1 Tohm, against rshunt's 1 Tohm to ground, so they
   sat near vocm/2 and the operating point had the input pair off and both outputs at ground. Its 117 uV at tt
   came from an amplifier that was not running, and nothing in the deck checked the operating point. The bench
   now builds the hold network of the loop benches (Cs, the closed phi2 switches with their boost held, the wire
   loads and 1 pF per output), biases the summing nodes through noiseless 1 Gohm with the slow servo on the
   output difference, and prints no figure unless the output and first-stage common modes are within 50 mV of
   vocm and vr1 and the output difference within 10 mV. On the circuit of commit 6981c55 it then read the figures
   below (`signoff sim`, extracted amplifier, hold .noise and held noise with kT/C, uV rms).

   =======  =====  =====
   corner   hold   held
   =======  =====  =====
   tt       359.1  370.7
   ss_cold  314.3  323.7
   ss_hot   400.0  412.6
   ff_cold  331.4  342.2
   ff_hot   416.9  431.4
   =======  =====  =====

   Over 80 % of the noise power at tt lay between 50 and 200 MHz, where the density rose from about 16 to about
   30 nV/rtHz. The differential loop gain in hold flattened at -3 to -6 dB from 70 to 170 MHz and crossed
   -180 deg near 150 MHz, where the return ratio came within 0.42 of -1. The cascode compensation has an inner
   loop through Cc, the cascode source and the second stage. The pole at the cascode source, gm of XM3 over Cc
   (about 70 MHz), lies far below that loop's crossover, so the loop rings near 150 MHz. Above the crossover the
   pair's current also reaches the output through Cc directly, so the loop gain stays near gm1 / (2 pi f CL)
   instead of falling away. With each group of devices made noiseless in turn (a copy of the kit's MOS parameters
   with zero thermal and flicker coefficients, scratch runs on the schematic at tt), the noise power split as
   XMK1 and XMK2 22 %, cascodes 18 %, pair 14 %, XML1 and XML2 12 %, second stage and sinks 21 %, trim DAC 11 %
   and the rest 2 %. The PMOS loads carry the kit's thermal-noise factor of 1.85.

   A 1 pF capacitor (XCM1, XCM2) in series with 1 kohm of rppd (XRZ1, XRZ2) now runs from each output to its
   first-stage node. This Miller branch has no pole at the cascode source, so it damps the inner loop, and the
   resistor, above 1/gm of XM5 (about 0.6 kohm at tt and 0.7 kohm at ff_hot), keeps its zero in the left
   half-plane. A 1 pF capacitor across the outputs (XCL) narrows the band in which the second stage's noise
   reaches the output and leaves the common-mode loops alone. Its bottom plate adds about 3 fF to outn against
   outp in the extraction. The figures before and after, on the extracted amplifier, are given in the following
   table (nominal `signoff sim` runs of commit 6981c55 and of commit 7829b50, ranges over the five corners).

   ==========================  ==============  ==============
   figure                      before          after
   ==========================  ==============  ==============
   noise.held_uv (uV rms)      323.7 - 431.4   147.0 - 213.8
   loop_dm.pm_deg (deg)        61.3 - 69.8     61.4 - 65.6
   loop_dm.ugf_mhz             35.2 - 73.1     15.9 - 31.2
   loop_cm1.pm_deg (deg)       52.8 - 54.6     57.7 - 58.5
   loop_cm2.pm_deg (deg)       54.5 - 56.1     55.4 - 56.3
   settle.err_mv               0.0012 - 0.026  0.0020 - 0.035
   hold_cm_step.overshoot_pct  16.7 - 18.6     14.3 - 19.9
   hold_cm_step.cm_err60_mv    1.9 - 4.8       0.35 - 6.8
   rail_same.vgt_peak_v (V)    1.41 - 1.71     1.38 - 1.67
   rail_same.cm_after_same_mv  87 - 100        73 - 86
   rail_same.memory_mv         0.26 - 0.50     0.07 - 0.48
   ==========================  ==============  ==============

   The held noise now meets 200 uV at tt (174.6), ss_cold (147.0) and ff_cold (162.8) and misses it at ss_hot
   (204.7) and ff_hot (213.8). Split as before on the schematic at tt, the hold noise power is now pair 23 %, XMK1
   and XMK2 22 %, XML1 and XML2 11 %, second stage and sinks 25 %, cascodes 5 %, trim DAC 5 % and the rest 9 %,
   mostly the resistors. With the held noise halved, the signal-to-noise ratio of a 0.8 Vppd sine rose from 56.3
   to 62.4 dB at ff_hot. The Miller branch halves the slew rate (the model bench fits 21.86 V/us at tt against
   50.4 V/us). function_sfdr reads 82.3 dB at tt and 73.4 dB at ss_cold (103.5 and 106.9 dB before, 66 dB
   required), the function bench's floor at reltol 1e-3 and not a harmonic of the circuit (4.13). The
   overshoot after the vocm step is 19.85 % at ss_hot against 20 %, because the Miller branch loads the output
   common mode as well. The crossing case ss_passive_bcs of rail_same_memory reads 1.56 mV (`signoff sim` of the
   crossings configuration on the same tree), against 2.76 mV before.

   Three designs were simulated, the last of them the one above. The first two used ideal resistors and
   capacitors added to copies of the schematic or of the extracted netlist, in scratch copies of the benches'
   run folders, and a 2 V step through 0.1 pF onto each summing node (about 0.2 V at each output) stood in for
   the settle deck where noted.

   * A series RC between a1 and a2 (2 to 8 kohm with 0.5 to 4 pF), which damps the differential mode alone.
     The best held noise at tt was 267 uV (4 kohm, 2 pF), and that resistor gave a fifth of it. The doublet that
     it forms near the crossover slowed the step (0.94 mV 60 ns into hold at ss_hot), and a smaller capacitor
     left 285 uV or more.
   * A larger Miller branch with more load: 1.7 pF and 500 ohm, the cascode capacitors cut to 0.5 pF and 1 pF
     across the outputs. It read 163, 197 and 194.5 uV at tt, ss_hot and ff_hot, but hold_cm_step overshot by
     21.3 % at ss_cold and 21.9 % at ss_hot on the extracted netlist. The same branch with 1 to 2 pF from each
     output to ground read 18 to 21 % on the schematic, which runs about 6 points below the extracted amplifier
     there, and rail_same_memory rose to 0.81 mV at ss_hot. Branches of 2 to 2.2 pF without the cascode
     capacitors, with 1 to 2 pF of load, gave 189 to 201 uV at the hot corners on the schematic, settled within
     0.08 to 0.64 mV at ss_hot and overshot by up to 20.9 %.
   * The branch kept, 1 pF with 1 kohm, and 1 pF across the outputs: 204.7 and 213.8 uV at the hot corners.
     On the extracted netlist with ideal additions, 0.9 pF would buy about 0.3 points of overshoot for 2 to 3 %
     more noise, and 1.5 pF across the outputs 2 % less noise for a settle error of 0.48 to 0.67 mV at ss_hot.

   Lower noise would need a larger first stage with larger capacitors to keep the bandwidth. With the tail,
   pair, cascodes, loads and capacitors doubled (scratch, schematic) the held noise was 159, 194 and 191 uV at tt,
   ss_hot and ff_hot, but the first-stage common mode moved by 20.7 mV at ff_hot, and the trim DAC and both
   common-mode loops would need resizing, so it was not taken further. The loads cannot be made quieter at the
   same current, because at ff_hot XML1 has 0.36 V across it against a saturation voltage of 0.27 V. The stretch
   row is listed as unmet after these three attempts.

2 Switches, phases and comparator
=================================

2.1 Bootstrapped switch resistance spread 10.5 ohm at ss_cold
   A 48 um switch with a 20 x 20 um boost capacitor varied too much over the input range. A 64 um switch (ng = 16)
   with a 23 x 23 um capacitor keeps the boost at 0.81 to 0.85 vdd and the spread at 6.8 ohm.

2.2 Comparator always decided one way
   The NAND latch was driven straight from the StrongARM's latch nodes, so its input load depended on the held
   state and every decision came out the same (wrong_decisions = 3). Two inverters per side now buffer the
   latch nodes.

2.3 Phase pulse on leaving calibration
   The first phase generator gated the clock low in calibration and masked phi1e and phi2. Leaving calibration
   during track would then have pulsed phi2 for about 0.7 ns (found by reading the logic, not in simulation).
   The clock is now held high in calibration and only phi1 and rst_o are gated. The calibration logic changes
   cal_mode on rising clk edges only, which is during track.

2.4 Phase gap 1.28 ns at ss_hot
   rst_o now comes straight from a NAND, two gates shorter, and the phi2 delay inverters were shortened from
   L = 0.8 um to 0.7 um.

2.5 Summing nodes and outputs not reset in track at ss_cold
   The phi1e switches (sp and sn to vocm) and the rst_o switches (outp to outn, a1 to a2) were CMOS
   transmission gates. At 1.08 V, slow, -40 C both devices sit near threshold at mid-rail, and a gate read
   17.4 k ohm at 0.6 V and 33.4 k ohm at 0.575 V. A +0.4 V sample held after a -0.4 V sample then read
   14.3 mV below the same sample held after a +0.4 V sample (settle.memory_mv), and function.sfdr_db was
   35.9 dB at ss_cold. Each pair of switches is now one dhv_refsw cell, two 2 um NMOS switches on one booster
   in parallel with the former transmission gates. The booster charges a 0.2 pF cap_cmim to vdd and lifts its
   bottom plate onto vocm, never onto a signal, so the gates sit near vocm + 0.85 vdd. The reset booster is
   clocked by its own phase (rst_boost), because the outputs rail in calibration and a boosted gate on the
   output short would see more than 1.45 V. cal_mode clears a latch in dhv_phase that enables rst_boost, and
   only the next phi2 sets it again, since calibration ends in track with the outputs still railed. The
   transmission gates alone reset the amplifier until then, and hold the levels while a booster has not
   charged or droops. In `signoff sim` runs of the working tree, settle.memory_mv now reads 0.0078 mV at
   ss_cold, and the summing-node path reads 833 ohm at ss_cold (refsw.ron_max_ohm).

2.6 Boosted switches overstressed by inputs at the rails
   With each input sampled at 0 V and at vdd (2.64 Vppd at 1.32 V), the boosted and bootstrapped switches saw up
   to 1.65 V between gate and terminal, against 1.45 V. Three causes were found. rst_boost lifted the reset gate
   together with rst_o, while outp and outn still sat at the held levels. phi1 closed only about 80 ps after
   phi1e, so the summing-node gate was already boosted when the bottom plates jumped from the last sample to the
   new input and dragged sp or sn down to about 0.06 V. Inside every booster, bot fell about 0.3 V below vss while
   the gate charged, so XMK and XMPG saw vdd plus that undershoot at every closing, whatever the input.

   A boosted gate is now lifted only after the node it switches has reached its reference level. rst_boost waits
   1.6 to 4 ns after rst_o (rst_late), so the pass pairs pull the outputs together first. At the start of track the
   phi1e pass pairs close alone, and new park switches (dhv_park on park) pull xp and xn toward vocm for 3.5 to
   8.3 ns. phi1 closes after park has opened again, and the summing-node boost (phi1e_boost) follows phi1 by 1.8
   to 4.3 ns, once sp and sn are back at vocm. The park switch and the unboosted phi1e pass pair in series are
   too slow to bring the plates to vocm at the slow corners (xp at 0.30 V when phi1 closes after a 0 V sample at
   ss_cold), so the late boost, not the park, keeps the summing-node switch under 1.45 V. phi1e_boost
   falls with phi1e, so the sampling edge is unchanged. XMBG is 24 um in dhv_bootsw and 8 um in dhv_refsw, so bot
   stays within 0.07 V of vss until XMB takes over.

   The figures below come from the rail bench (rail.vgt_peak_v and rail.memory_mv, extracted amplifier, every other
   cell a schematic), run with `signoff sim` on the tree before the change and on the final one.

   =========  ==========  ==========  ===========  ===========
   corner     vgt before  vgt after   memory       memory
                                      before       after
   =========  ==========  ==========  ===========  ===========
   tt         1.558 V     1.278 V     0.0060 mV    0.0049 mV
   ss_cold    1.474 V     1.208 V     0.0079 mV    0.0048 mV
   ss_hot     1.498 V     1.157 V     0.0180 mV    0.0222 mV
   ff_cold    1.619 V     1.394 V     0.0184 mV    0.0184 mV
   ff_hot     1.654 V     1.429 V     0.0133 mV    0.0102 mV
   =========  ==========  ==========  ===========  ===========

   The ff_hot figure is set at the start of hold, not by a boosted gate. A sample taken with inn at vdd leaves sn
   near 2 vocm - vdd (-0.11 V at 1.32 V) when phi2 connects xn to outn, and the PMOS of the open phi1e pass pair
   then sees vdd on its gate. That margin belongs to flip-around sampling with vocm at 0.6 V, and the same device read
   1.39 V at ff_cold before the change.

2.7 Rail repair found short by its review
   The review of 2.6 (design review, section 9) found three more ways past 1.45 V. Calibration held phi1e and its
   boost for its whole length and parked the bottom plates only for the first few nanoseconds, so leaving
   calibration closed phi1 under a boosted summing-node switch with no park before it: with the inputs swapped
   at the rails during calibration, xs3 saw 1.563 V at ff_cold. The park chain now starts from phi1e_core and
   cal_b together, so park stays closed through calibration, and phi1e_boost is phi1e_core and (boost_ready or
   cal_mode), so leaving calibration drops the boost, parks, closes phi1 and boosts again as a track start
   does. The same case then reads 1.04 to 1.15 V at the five corners.

   The park transmission gate's PMOS, its gate at vdd, saw 1.505 V at ff_cold, because the falling phi1 gate
   kicks the floating bottom plate about 0.19 V below ground at the start of hold. The park switch is now an
   NMOS alone (dhv_park, 4 um), since that kick is always downward, and dhv_tgate has no use left and is
   removed. rail.vgt_peak_v now includes the park devices, which read 1.08 to 1.32 V.

   With both inputs at the same rail the summing nodes sit near 2 vocm - vin in hold (-0.12 V for both at 1.32 V,
   lower with the kick), the amplifier's input pair is off, and the outputs fall toward ground. Devices of xs3
   and of the reset switch then see 1.55 to 1.72 V (rail_same bench, five corners). The held value of
   an ordinary sample afterwards is still right. This is not repaired: it needs a sampling scheme whose summing
   nodes do not follow the input common mode, or the outputs held at vocm before rst_boost lifts the reset gate.
   rail_same_stress is on the pending list with its figure.

   Attempt 1, withdrawn: the PMOS of both pass pairs of dhv_refsw removed, since the off PMOS with its gate at vdd
   looked like the device under stress. rail_same still read 1.73 V at ff_cold (1.64 V at ss_cold), and rail
   rose to 1.52 V at ss_cold and 1.51 V at tt (`signoff sim` of rail and rail_same at ff_cold, ss_cold and tt on a
   scratch copy of commit 573f0c1), so the overstressed device is not the pass-pair PMOS alone and the change was
   not kept.

   The figures come from `signoff sim` of phase, rail, rail_same and refsw at the five corners on the working
   tree before the merge of this change (extracted amplifier, every other cell a schematic). The phase rows are
   met (gaps 0.44 to 1.35 ns), rail_stress reads 1.20 to 1.43 V and rail_memory 0.002 to 0.047 mV.

2.8 Both inputs at one rail
   Waveforms of rail_same at ff_cold showed the mechanism of 2.7. Once both inputs were sampled at 1.32 V, the
   outputs fell to ground within 50 ns of hold and dragged the floating summing nodes to -0.37 V, where the
   junctions of xs3 caught them. Two devices then went past 1.45 V. The phi1e pass PMOS, its gate at vdd
   through the whole hold, read 1.71 V. The reset switch's boosted gate rose 1.75 ns into track, while both
   outputs were still at ground, because the cell only shorts outp to outn and nothing pulls their common mode
   up quickly, and it read 1.72 V.

   The reset is now a cell of its own, dhv_rstsw. Its output short is a plain CMOS pass gate, and only the
   first-stage short, whose nodes stay near vr1, keeps the boosted NMOS. With a1 and a2 shorted the outputs carry
   no differential drive in track, so the pass gate's resistance at mid-rail only sets how fast the outputs meet.
   The reset cell's devices then read at most 1.38 V in rail_same, and hold_memory stays at 0.014 mV or less. The phi1e
   pass PMOS is not repaired, and rail_same_stress stays on the pending list after three attempts.

   Attempt 2, withdrawn: xs3 with NMOS pass devices only, and the output short without its boosted device.
   rail_same read 1.39 V at ff_cold, but rail rose to 1.52 V at ss_cold. There the NMOS pass device, with 0.48 V
   of gate drive at vocm, could not hold sn while park moved the bottom plate, and phi1 then lifted sn to 1.52 V
   under the boosted gate, which was still at ground. The pass PMOS is needed at the slow corners.

   Attempt 3, withdrawn after its review (design review, section 10): dhv_rstsw as above, and a clamp on each
   summing node, an NMOS from vdd with its gate one threshold above ground. rail_same then read 1.25 to 1.41 V
   at the five corners. But the clamp must not conduct when a full-scale step pulls a summing node to 0.17 V for
   a nanosecond at the start of hold, and it must supply about 0.4 pC within a nanosecond when the reset shorts
   saturated outputs while phi2 is still closed. The first gave 0.62 mV of held error at 0.6 V differential at
   ff_hot (a3 about -1.25e-3 /V2), and the second still took the pass PMOS to 1.54 V at ff_hot with inp at vdd
   and inn at 0.45 V. No diode-like clamp spans both, so it was removed. That second case is now part of the
   rail_same bench.

   The cause common to these cases is an input common mode far from vocm, which flip-around sampling passes to
   the summing nodes in hold (2 vocm - vin). Two ways remain open: a pass PMOS whose off gate sits below vdd (it
   needs to be off only up to the summing node's normal range), or a phase order in which phi1e ties the summing
   nodes to vocm before rst_o shorts the outputs. The same overload leaves the output common-mode loop wound up
   (cmg2 driven low while the outputs sit at ground), so the next sample holds with its output common mode 130 to
   300 mV off and 1 to 3.7 mV of memory. rail_same now measures that memory (rail_same_memory), and it is on the
   pending list.

   The figures come from `signoff sim` of rail, rail_same, settle, refsw, phase, hold_cm_step and cm_hold at the
   five corners (nominal, extracted amplifier, every other cell a schematic) on commits 6684315 (with the clamp)
   and 8442851 (without it), against the clean-clone CI run of commit 6847b25, and from the review's scratch runs
   of commit 6684315. The rows as they stand are from the CI run of commit f20caa4.

2.9 Phase generator nodes past the rails
   Saving every node of rail_same (2.8) showed that the phase generator overshoots the rails every cycle, whatever
   the input. Its delay stages were inverters and NANDs of long-channel devices (0.7 to 3 um) driven by fast
   minimum-length edges. The long driver's channel charge and gate-to-drain capacitance kicked its output past the
   rails before the slow stage could answer: park_mid reached -0.48 and +1.77 V at ff_cold, and devices of the
   park, reset-boost and summing-boost chains saw 1.55 to 1.81 V at ff_cold and up to 1.65 V at tt. No row looked
   at them, since the stress rows cover the switches only.

   A rebuild was made on the branch rs (commit b68c7ca) and is not merged. Each delay stage there switches with
   minimum-length devices at its output and reaches the rail through an always-on long device (its gate tied to
   the opposite rail), and a MOS capacitor loads the delay node. A fast input edge then couples only through a
   minimum gate. The branch's phase bench gains stress_v, the widest span of any node inside the cell over the
   run, at least vdd to ground, which bounds every device's gate-to-terminal voltage (phase_stress, at most
   1.45 V). Every delay is at least as long as before.

   Four steps of the rebuild failed first. With the long device between the switch and the slow node, its
   channel charge was drawn from the node when its source jumped, 70 to 100 mV past the rail, so the long device
   now sits at the rail. Slow nodes that drove gates with two or more inputs were kicked by those gates' channel
   charge (rst_late +0.15 V), so every slow node now drives a minimum inverter first. Series-stack nodes left
   floating at a rail were pushed 0.15 to 0.23 V past it, so the input that turns off last sits next to the
   output, the clock gate has a keeper, and MOS capacitors hold the stacks where no order works. The new stage's
   delay spreads more over the corners than the long inverters did, and the phi1-to-phi2 gap reached 1.54 ns at
   ss_hot, so each slow node carries only the capacitor that turns on late in its timed edge, and the reset to
   phi2 chain is timed by a PMOS edge.

   The figures come from `signoff sim` of phase at the five corners on the cell before the change and on that
   branch.

   ==========  =============  ============  ============  ============  ================  ================
   corner      stress_v       stress_v      gap_min       gap_max       park to phi1      boost wait
               before         after         after         after         after (before)    after (before)
   ==========  =============  ============  ============  ============  ================  ================
   tt          2.048 V        1.302 V       0.785 ns      0.926 ns      1.173 (1.140) ns  2.911 (2.803) ns
   ss_cold     1.764 V        1.220 V       1.183 ns      1.297 ns      1.443 (1.335) ns  3.183 (2.542) ns
   ss_hot      1.831 V        1.182 V       1.369 ns      1.440 ns      2.063 (1.859) ns  5.204 (4.618) ns
   ff_cold     2.251 V        1.418 V       0.500 ns      0.652 ns      0.777 (0.717) ns  1.968 (1.929) ns
   ff_hot      2.321 V        1.404 V       0.665 ns      0.854 ns      1.462 (1.021) ns  3.925 (3.483) ns
   ==========  =============  ============  ============  ============  ================  ================

   The rows of settle, rail and rail_same at the five corners moved by at most 2 uV in settling, 0.29 mV in output
   common mode, 0.013 mV in memory and 0.011 V in switch stress against the same runs before the change.
   `signoff sim` of phase at the twelve corners of the crossings configuration met every gap row there, with
   stress_v at most 1.432 V. phase_stress is not yet a row of that configuration, and make crossings was not
   rerun on this circuit.

   The clean-clone CI run of commit b68c7ca stopped two of its mismatch runs of the whole macro with "timestep
   too small, trouble with node ib" at the start of a track phase: cal at ss_cold sample 1 (22.2 us) and cm_hold
   at ff_cold sample 4 (605 ns). Both stop again at the same instants once the branch is merged onto commit
   7dae0e9 (commit f7d46b5 on branch ph2, `signoff sim` of cal at ss_cold with two samples and of cm_hold at
   ff_cold with four). Waveforms of every node at the two stops show no circuit event behind them.

   * In cal the chain is held by calibration, and the stop falls 2.5 ns after a clock edge that moves no phase
     output. No node of the macro moves faster than 0.5 mV/ns there, and the step had doubled from 17 ps to
     0.95 ns since the edge. From that point no step down to 6e-21 s is accepted.
   * In cm_hold the stop falls 5 ns into track, while park_end rises to end the park pulse. The last accepted
     point agrees within 41 mV with a run at 0.5 ns maximum step, yet no step from it down to 2.5e-21 s is
     accepted. With an iteration limit of 100 (itl4) the run stops at the same point after the same number of
     iterations, so Newton's iteration count is not what fails.
   * cm_hold at ff_cold sample 4 finishes at every other maximum step tried, 26 values from 1 to 5 ns, with
     vocm_err 0.27 to 0.31 mV. Only 2 ns, the bench's own value, stops.
   * The node named in the message is only the first free node of the matrix. With the sources moved below the
     macro the same run names xdut.xphase.cal_b, and cal at a 5.1 ns maximum step names no node at all.
   * Fixed seeds draw the mismatch of every device in netlist order, and the phase generator is the first cell
     of the macro. Any change of a cell's device count therefore gives every later cell other draws for the same
     sample number, and a sample can only be compared with itself on one netlist. The old generator with 28 idle
     devices appended, which gives every later cell the stopped run's draws, finishes cm_hold at ff_cold sample 4.

   The rebuild was merged onto main once more together with the output tie of 2.10 (commit f2e4f99). cm_hold at
   the five corners with 20 samples each then stopped in two runs of 100, tt sample 9 at 812 ns and tt sample 15
   at 607.5 ns. In sample 15 the last accepted step was 1.07 ns long, and park_end moved 0.45 V in it as the
   minimum inverter behind the slow park_mid node switched. Both runs finish with the truncation-error tolerance
   at 3 in place of 7 (trtol), with vocm_err within 0.1 mV of a neighbouring sample's, but each run then takes a
   third longer, which CI's CPU time cannot carry across cal and cm_hold. The old generator, with its long-channel
   stages and slower edges, finished all 100 cm_hold runs with the tie (`signoff sim` of the tree of commit
   df84a78). So the stops follow the rebuilt stages' fast edges after slow ramps, in ngspice's step control. The
   rebuild was taken off main again (commit eab1a6d) and stays on branch ph2, and the overshoot stays a listed
   fault (phase_overstress). A rebuild whose fast stages do not follow a slow ramp directly, or a deck option
   whose cost has been measured across every macro bench, is the way left open.

2.10 Common-mode loops wound up by a rail sample
   After a sample with the input common mode near vdd, the outputs collapse to ground in hold (2.8), and both
   common-mode loops wind up: cmg1 rises to 1.05 V and a1 to 1.25 V, and cmg2 falls to 0.2 V. Waveforms of
   rail_same at ff_cold on commit 7dae0e9 showed how this reached the next sample. In the following track the
   outputs, shorted together but not to any level, came back by slewing at about 8.6 mV/ns, because the current
   through the Miller capacitors held a1 high. They reached vocm only 70 ns into track and overshot by 90 mV.
   cmo2's return had also kicked sinkg 70 mV above ref8 through XCE1, and it relaxes through the 500 kohm XRE1
   for hundreds of nanoseconds. In the next hold the fast path was saturated, the output common mode rose to
   250 mV above vocm, and the +0.4 V sample held with outp at 1.04 V, near the top of its swing, 2.65 mV short
   (rail_same_memory, at most 0.8 mV).

   The amplifier reset (dhv_rstsw) now also ties both outputs to vocm through a pass gate on each side while
   rst_o is high outside calibration. The outputs then return at once, and the loops recover with the outputs
   held at vocm. With 2 and 4 um devices rail_same_memory read 0.38 to 1.06 mV (1.06 mV at ss_hot, where the pass gate
   at mid-rail is weakest against the output sinks). With 8 and 16 um it reads 0.26 to 0.50 mV. The tie gates
   are driven inside the cell from rst_o_b and cal_mode. A first drive from rst_o and rst_o_b loaded rst_o and
   widened the phi1e to rst_o gap at ss_hot, and a first gating without cal_mode closed the tie under reset,
   where it hid the output loop from the startup row (design review, section 11). With cal_mode the startup
   deck at tt with cmg2 held at ground reads 552.8 mV again, as it did before the tie.

   Two other cures were tried in scratch runs and dropped. A shorter XRE1 (100 and 50 kohm in place of 500
   kohm, ff_cold, no tie) made the memory 79 and 36 mV, because sinkg then follows cmo2 down during the collapse
   and cmg2 reaches ground. A tie held only for the first 5, 20 or 60 ns of track (ideal pulse, ss_hot) left
   0.69, 1.22 and 0.57 mV, against 0.47 mV for the whole track on the same tree (with the phase rebuild of 2.9),
   so the tie must last through track.

   The tie is not a full cure. The output common mode at the end of the first hold after a rail sample still
   reads 87 to 100 mV off vocm (250 to 290 mV before), and a scratch run at tt still finds 39 mV one hold later.
   Some node inside the amplifier stays wound, probably sinkg and the slow path, which the tie cannot reach. It
   is listed as rail_cm_windup, and the way left open is to reset sinkg to ref8 and hold the slow path in track,
   inside the amplifier when it is redrawn.

   The tie also widens the spread of the output common mode over mismatch, since in track it holds the averaged
   output at vocm whatever the loop's own offset, and the hold then starts from that level. In cm_hold the
   largest error over the 20 samples of each corner rose from 3.1 to 5.1 mV (CI run of commit 10187fd) to 5.0
   to 8.1 mV (8.08 mV at ff_hot sample 16, sign-off run of commit e60512b), against the limit of 20 mV and the
   aim of 10 mV. On the tree of commit df84a78, whose draws differ, one sample reached 11.9 mV at ff_hot, and a
   longer scratch run of it read -7.8 to -8.0 mV at the end of every hold from 1 to 6 us, so that is a steady
   state and not a start-up transient. settle's output_cm at ss_cold rose from 3.21 to 4.66 mV.
   rail_same_stress moved from 1.854 to 1.705 V at ff_cold, since the outputs now reach vocm as soon as rst_o
   closes, while phi2 still joins them to the bottom plates.

   With the first tie, cm_hold at ss_cold sample 20 stopped with "timestep too small" at 612 ns, as the summing-node
   boost fired in track (the step-control stop of 2.9). The deck now reads the common mode from vectors after the
   run in place of par() measures, which add behavioural sources to the matrix, and that run then finished (3.21
   mV). This changes the matrix, not the step control, so it is no cure: it only moved the one stop, and the same
   sample finished with four other perturbations as well (reltol 1e-4, a 1 ns maximum step, gmin 1e-13, a 1 pF
   capacitor on ib), within 0.15 mV of each other. No run of the circuit as landed has stopped (cm_hold 100 of 100
   in the CI runs of commits ae82bbf and beb26e5).

   rail_same_memory now reads 0.26 to 0.50 mV (0.50 mV at ss_cold), and every other row of the macro is met as
   before, in the `signoff run signoff/dhavek.toml` of commit e60512b (its verdict read FAIL only because the
   rail_same_memory row was still on the pending list, and the row has since been removed). The other figures
   come from `signoff sim` of rail_same, startup, phase and refsw at the five corners on the work trees between
   commits 7dae0e9 and e60512b, of cm_hold at the five corners with 20 samples on the trees of commits df84a78 and
   128c86a (the second with the phase rebuild of 2.9, so its samples are other draws), and from scratch copies
   of those run folders. Every run named in this section simulates the macro with the amplifier's capacitance
   extraction and the other cells from their schematics, except the shorter-XRE1 runs, which used the amplifier's
   schematic.

3 Calibration logic
===================

3.1 Start request set falsely at reset release
   The first start latch was level-sensitive (cleared by reset, set by cal_start). In gates its enable (reset or
   cal_start) closes as its data rises, so a plain reset release could set it. The request is now a flop
   clocked by cal_start with D = 1 and cleared by the reset pin, ORed with the cal_start level and synchronised
   by two flops that only the reset pin clears.

3.2 Trim pins moved after cal_done
   cal_done and the final code changed on the same clock edge, and the output buffers of the code pins are
   slower than that of cal_done, so the cal bench counted a pin change after cal_done. cal_done now rises one
   cycle after the final code.

3.3 Code bit order through d_cosim
   d_cosim with Icarus maps vector ports most significant bit first, so the output vector is wired code[5]
   down to code[0].

3.4 Late cal_done reported as missing
   The logic bench first read each search result two cycles after the expected cal_done edge. A calibration that
   started two cycles late then finished on the very edge of the check, and was reported as never done instead of
   late. The result is now read five cycles after the expected edge, so a late cal_done is reported with its time.

4 Benches
=========

4.1 Search variables lost between operating points
   Each op in a .control block starts a new plot, and vectors made by let belong to the plot that was current.
   The offset search lost its state after the first point. Its variables now live in the const plot.

4.2 Comparator offset row voided by its own mismatch
   The comparator bench measured decision time, sign and offset in one deck. Under mismatch the plus and minus
   1 mV cases decide the wrong way, their crossing measures find nothing, and every sample run was voided. The
   offset ramp now has its own bench (comp_offset), and the decision bench runs at the nominal point only.

4.3 Trim pins from one level source withdrawn
   The offset and offset_drift benches were changed to drive the trim pins from one level source through
   floor() in behavioural sources, to avoid decoding the level twice in .control. At tt the figures were
   unchanged, but in the CI run of commit 82c8aa1 ten mismatch samples of offset_trimmed ended on a wrong code
   (1.97 mV at ff_cold sample 12, with an untrimmed 2.10 mV). The change was reverted and the pins are again
   set one by one by alter.

4.4 One co-simulated logic per ngspice run
   The startup bench first ran the whole macro twice in one deck (clk high, then clk low after an alter), and then
   two macros side by side. The second d_cosim instance loaded no ports ("mismatched XSPICE/co-simulator input
   counts: 4/0"), so the logic was dead in the second case. The clock level is now a deck parameter: the locked
   startup row runs with clk held low, and the project row startup_clock_high sets clk_high = 1.

4.5 Common-mode loops opened where the summing nodes are held
   loop_cm1 and loop_cm2 held the amplifier inputs at vocm, which is the calibration configuration only. In hold
   the summing nodes float on Cs and the margins were 24 to 37 deg. Each bench now opens the same loop in two
   copies of the core, one as in calibration and one in the hold network with the phi2 switches closed, and
   reports the worse margin. In hold the opened network can have a right-half-plane pole, so the margin there is
   the closest approach of the return ratio to -1 (2 asin(dmin/2)), which never exceeds the phase margin.

4.6 CI CPU time 291 minutes
   The CI run of commit f6e16cd took 291 CPU minutes against an aim of 200, 206 of them in the fifteen runs of the
   cal deck. ngspice caps its time step at the print step of a tran line unless a maximum step is given, so the
   cal deck's 0.5 ns print step forced about 62,000 of its 91,000 points through calibration, where the phases
   are parked and the circuit is quiet. The function, startup, refsw, settle, hold_cm_step and comp_offset
   decks had the same cap or an explicit one finer than their figures need. Each now gives a maximum step of its
   own. The figures before and after, from single runs of the CI's run decks at one thread (cal, function) or
   `signoff sim` runs of the working tree (the rest), are given in the table below.

   ============  ===========  ==========================  ======================  ======================  ============
   deck          step (ns)    figure                      before                  after                   run time
   ============  ===========  ==========================  ======================  ======================  ============
   cal           0.5 to 5     offset_signed_mv, tt        -0.198815               -0.198852               781 to 450 s
   function      0.5 to 5     sfdr_db, tt                 102.83                  103.53                  1357 to 1010 s
   startup       10 to 100    err_mv, tt, three runs      2.81624, 2.81615,       2.81624, 2.81615,       about 70 to 20 s
                                                          2.81623                 2.81623
   settle        0.2 to 1     err_mv, memory_mv, tt       0.00057, 0.0076         0.00234, 0.0100         65 to 34 s
   settle        0.2 to 1     err_mv, memory_mv, ss_cold  0.00010, 0.0021         0.00055, 0.0110         73 to 39 s
   hold_cm_step  0.2 to 1     overshoot_pct, ff_cold      25.399                  25.458                  47 to 26 s
   refsw         0.5 to 2     ron_max_ohm, tt             464.78                  464.67                  about 45 to 14 s
   comp_offset   0.05 to 0.2  sigma over 20 samples, tt   5.28504 mV              5.28496 mV              about 14 to 11 s
   ============  ===========  ==========================  ======================  ======================  ============

   The settle figures move by up to 10 uV, against a limit of 800 uV. The function bench's SFDR read 110.31 dB
   with a 2 ns step (1128 s), so it moves by 7.5 dB at 103 to 110 dB, which shows that the simulator's own
   error sets the spurs at that level; the figure is judged against 66 dB. A maximum step of 20 ns in cal (530 s) and of 50 ns in caltest (62 s against 44 s)
   were slower and were not kept, and KLU saved 11 % in cal and was not kept.

   The CI run of commit 36ee959, with these steps and the model, logic and flow benches added, took about 238
   CPU minutes by the sum of its run times, 121 of them in cal. The cal deck now also sets reltol to 1e-3 (1e-4
   elsewhere): at tt the held offset moved from -0.198852 to -0.198903 mV, vgt_peak_v from 1.18593 to 1.18557 V
   and cal_done not at all, and the run took 243 s against 450 s. The comparator decides on tens of millivolts
   after integration, so the search does not depend on the tolerance. Over the ten mismatch samples of the cal
   row, the CI run of commit 5911aae differs from that of f6e16cd by at most 1.5 uV (ss_hot sample 2, 0.4607
   against 0.4592 mV), and the cal_done times and code-hold counts are the same.

   The CI run of commit 5911aae on a clean clone, with ../shared beside it and an empty HOME, took 2196 s of
   wall time on 8 cores and 194.9 CPU minutes in its children (193.6 user, 1.3 system), against the aim of 200.
   The same run of commit d943c5d, whose circuits and benches are those of 5911aae, took 2383 s and 212.1 CPU
   minutes (210.7 user, 1.4 system), with the machine otherwise idle. The aim is therefore not met reliably and
   stays on the pending list. By the sum of its run times, that run spent 80 minutes in cal, 39 in function and
   33 in the two circuit faults, which rerun the model bench at five corners.

4.7 CI CPU time, second pass
   The two CI runs of 4.6 took 194.9 and 212.1 CPU minutes with the same circuits. ngspice's own counts
   (`rusage all`) on one-thread runs of the CI's run decks at tt, on a machine shared with other runs, show
   where the time goes. In the cal deck 89 % of the analysis time and in the model bench's transient 90 % is
   the loading of the devices, almost all of it in the PSP model. Factoring and solving the matrix take 7 %.
   The time therefore follows the transistor count times the Newton iterations.

   ==================  ==========  ========  ========  ==========
   deck at tt          iterations  accepted  rejected  analysis
   ==================  ==========  ========  ========  ==========
   cal                 89,032      20,362    5,002     208 s
   function            344,269     76,505    28,479    879 s
   model transient     50,327      11,921    3,258     109 s
   ==================  ==========  ========  ========  ==========

   Each change below was run on those decks, and its figures were compared with the run before it.

   - Truncation-error tolerance (trtol) 14, twice the default: the model transient's iterations fell to 41,425
     (-18 %) and its held values moved by at most 1.7 uV. cal and function did not change by 0.1 %, because
     their steps are set by the clock edges and the maximum step. It is set in model_tran.sp only.
   - trtol 14 with a 2 ns maximum step in the model transient: -25 %, with held values moved by 10 uV.
     Trapezoidal integration there: -22 %, with held values moved by 9.5 uV and the fitted delay changed. Neither
     was kept.
   - itl4 of 30 and 40: no change in the model transient or in cal, so the rejected steps are not Newton
     failures. A tanh clock in place of the pulse in the first 6 us of cal: 13,889 iterations against 12,347.
     Neither was kept.
   - KLU: the cal deck's factor and solve time fell from 13.9 to 9.9 s (2 % of the run), function ran 4 %
     faster and the model transient 6 %, and the offset deck's eleven DC points took 6.3 s against 8.3 s at tt
     with the same figures. But KLU changes how ngspice finds an operating point. In the configuration's [spice]
     options it failed two decks: ngspice has no noise analysis with KLU, and offset_drift found no operating
     point. Set in the decks, it lost the cal deck's operating point at ff_cold and the model bench's DC deck in
     the amp_bias_quarter fault at ss_cold (CI run of commit bae0c14). Kept in the offset deck alone, it lost
     6 of its 105 runs ("Transient op failed") and needed ngspice's transient fallback in others (CI run of
     commit 4214d7a). It is used nowhere.
   - Fewer transistors. The model transient with the schematic amplifier (40 devices) took 64 s against 102 s
     with the drawn one (173 fingers). A redraw with 139 fingers cut the model transient by 8 % (mean of three
     runs of each side by side) but lost an operating point, and was withdrawn (5.3).
   - The logic's output pins each went through two kit inverters after the dac bridge. The bridge now drives
     one inverter (inv_2, or inv_4 for the comparator clock) with inverted levels, and stands for the logic's
     inner node. This takes 20 of the 463 transistors out of the cal and function decks.
   - The function deck at reltol 1e-3, as the cal deck. In its first 6 us it needed 12,327 iterations against
     21,117 at 1e-4. At tt the SFDR read 105.41 dB and at ss_cold 103.56 dB, against 103.5 and 104.9 dB at
     1e-4 in the CI run of 5911aae: the simulator's own floor (4.6), against a limit of 66 dB. Running only
     the calibration at 1e-3 is not possible in one run: after `stop`, `option reltol=1e-4` and `resume`,
     ngspice ended the run with "Too many iterations without convergence".

   Kept are the single output inverters, trtol 14 in model_tran.sp and reltol 1e-3 in function.sp. At tt the
   cal deck's held offset reads -0.198897 mV against -0.198903 mV, cal_done 26.8024 us against 26.8028 us,
   and the supply current 423.121 uA against 423.139 uA. The CI run of commit 68c4b8a on a clean clone, with
   ../shared beside it and an empty HOME, ended SIGNOFF OPEN as before (spec 52 of 53, faults 3 of 4, both on
   the pending list). It took 1369 s of wall time on 8 cores and 146.9 CPU minutes in its children (145.9
   user, 1.1 system). The sums of its run times and those of the CI run of d943c5d are given in the
   following table.

   ============================  ======  ========  =======
   bench or fault                runs    d943c5d   68c4b8a
   ============================  ======  ========  =======
   cal                           15      79.8      60.2
   function                      2       38.5      14.4
   offset                        105     14.8      13.9
   refsw_boost_cap_small, model  6       17.9      13.3
   amp_bias_quarter, model       6       14.9      10.5
   model                         5       12.7      9.7
   settle                        15      13.0      9.3
   comp_offset                   20      4.2       3.1
   phase                         5       3.1       2.5
   all                                   223.5     155.2
   ============================  ======  ========  =======

   The times are in minutes. settle, comp_offset and phase did not change between the two commits, and ran
   19 to 28 % faster, so part of the fall is the machine. The function deck took 28.9 minutes at reltol 1e-4
   in the CI run of 4214d7a, an hour before, so reltol 1e-3 halves it. Scaling d943c5d's run by the work
   alone (cal by its 4 % fewer transistors, function by one half, the model bench and the two circuit faults by
   18 % fewer iterations in 90 % of their time) gives about 194 minutes of run time, or about 184 CPU
   minutes, against the aim of 200. The same CI run of commit 96e2a48, which changed only documents, plots
   and the pending list, ended the same way and took 1478 s and 156.5 CPU minutes (155.3 user, 1.1 system).
   The aim is met in both runs, and by that estimate on the slowest machine seen so far too.

4.8 Start-up run stopped by the co-simulated logic
   With the new output loop, the startup deck with a 1 us ramp stopped at ff_hot, and after the phase change at
   ss_cold, with "time reversal in Icarus Shim VPI" about 0.5 us into the ramp, when reset crosses the logic's
   threshold at half the supply (`signoff sim` of startup on the working trees of commits 01274e2 and 8a752fd).
   d_cosim runs the logic when a time step is accepted and cannot take it back, so a step that ngspice rejects
   after that moment leaves the logic ahead of the analog time. reltol 1e-3 cleared the ff_hot case but not the
   ss_cold one, and a maximum step of 50 or 20 ns, a 0.1 pF load on reset and trapezoidal integration did not
   help. The deck now has a guard source with 300 pulses of zero height from 0.4 to 0.7 tramp, whose edges hold
   the steps under tramp/4000 (0.25 ns for the 1 us ramp) while the logic's inputs cross. All fifteen startup
   runs then finish without a "behind" message from the shim, and the figures are those of the runs that had
   finished before (12.14 mV worst, ss_cold). The circuit is unchanged.

4.9 CI time with the new rows
   The rows of the output common mode at every corner add 100 cm_hold runs of 1.4 us each, and the rail, rail_same,
   longer hold_cm_step and guarded startup runs add about 10 CPU minutes more. The clean-clone CI run of commit
   f74324a ended with rc 0 (dhavek SIGNOFF OPEN, dhv_amp SIGNOFF PASS) in 3614 s and 260.7 CPU minutes, and the run
   of ea746fa in 2552 s and 222.3 CPU minutes, but make yield (4 cores) and make crossings (3 to 4 cores) ran on
   the same 8 cores at the same time, and each cm_hold run then took 41 s against about 20 s with the machine
   less loaded. From the CI run of 68c4b8a (146 CPU minutes) and about 20 s a run for cm_hold, a run alone is
   estimated at 185 to 195 CPU minutes, close to the aim of 200. It has not been timed alone, so the aim is on the
   pending list. If it is over, a shorter cm_hold deck is the first place to look, and its agreement with the
   settle deck must then be checked again.

4.10 CI time, run near alone
   The clean-clone CI run of commit 6847b25 took 2233 s and 228.2 CPU minutes (1.2 more in the kernel), while
   for part of it up to three other one-thread simulations shared the eight cores. So the aim of 200 minutes was
   missed. The wall time of each run folder shows where the time went: cal 69 minutes (15 runs), cm_hold 42
   (100 runs of 25 s), the model bench 13 in the sign-off rows and 26 more in two faults, function 20, settle 13,
   offset 13 and startup 10.

   cal, function, offset and the model rows are the specification's, and trtol 14 did not change the cal deck's
   time at tt (283 s against 291 s, the same figures), as in 4.7. Two cuts were made instead.

   - cm_hold runs five cycles and reads the fourth and fifth holds, one of each sign, in place of the last four
     of seven. At the five corners (nominal) and in three mismatch samples at ff_hot the worst of the two is
     within 0.2 mV of the worst of the four (2.70 against 2.88 mV at ss_cold, the largest gap). The third hold
     would be 1.7 mV short at ss_cold, because the slow path is still moving.
   - The faults amp_bias_quarter and refsw_boost_cap_small named sfdr and model_match, which run the model bench
     at five corners (13 CPU minutes each). They now name the settle rows that catch them directly: the quarter
     bias misses hold_settling at three corners (6.88 mV at ss_hot) and the small boost capacitor misses
     hold_memory at ss_cold (16.9 mV), in `signoff sim` of settle on patched copies of commit 6684315. Each costs
     five settle runs, about 4.5 CPU minutes.

   The clean-clone CI run of commit 7ddf30a, with both cuts, ended with rc 0 (dhavek SIGNOFF OPEN, dhv_amp SIGNOFF
   PASS) in 2084 s and 218.4 CPU minutes. The faults took 164 s against 468 s, but another simulation used two of
   the eight cores for most of the run, and the wall time of each cal run rose from 277 to 339 s, so the run does
   not show what the cuts save. The clean-clone CI run of commit f20caa4 (the same circuits and benches), with
   nothing else on the machine, ended the same way in 1841 s and 211.0 CPU minutes, so the aim is still missed by
   11 minutes and stays on the pending list. Next in line are the model bench's transient (about 150 s at each
   corner) and the stretched hold of hold_cm_step, both without dropping a row or a corner.

   The model bench's transient ran its 22 holds to 4.5 us at reltol 1e-4, with about 585 accepted steps a cycle,
   nearly half of them in the first 50 ns of track. It now ends 10 ns after the read of the last hold (4.37 us,
   which leaves out the last track) and runs at reltol 3e-4, set in model_tran.sp. The levels, the fit and the
   rows are unchanged. `signoff sim` runs of the model bench at the five corners were made on commit 7dae0e9
   (before) and commit 259a574 (after), one thread each and at most two at once, while other simulations shared
   the machine. Their figures are given in the following table, before and after, with the CPU time of the whole run
   (extraction, DC deck and model included) in seconds.

   =======  ==============  =============  ===================  =================
   corner   steps           CPU (s)        match_mv             sfdr_db
   =======  ==============  =============  ===================  =================
   tt       12,876 / 9,099  154.8 / 100.1  0.013414 / 0.014384  113.391 / 113.391
   ss_cold  12,506 / 8,861  153.5 / 105.8  0.018056 / 0.018093  109.957 / 109.959
   ss_hot   12,153 / 8,497  152.9 / 98.5   0.021639 / 0.022918  103.686 / 103.689
   ff_cold  13,483 / 9,597  171.5 / 104.9  0.007829 / 0.007896  117.344 / 117.344
   ff_hot   12,992 / 9,275  168.2 / 105.5  0.017936 / 0.018918  110.678 / 110.678
   =======  ==============  =============  ===================  =================

   The steps fell by 29 % at every corner and the five runs by 286 CPU seconds, about 4.8 CPU minutes of a CI run.
   The sixteen shared held values moved by at most 1.9 uV at tt and at the cold corners and by 5.1 and 5.2 uV at
   ss_hot and ff_hot, and the fitting holds by up to 9.7 uV (-0.4 V at ff_hot), which moved the fitted hold offset
   by 2.7 uV there. The changes below were also run and were not kept.

   - reltol 5e-4 (commit 80c0738, five corners, with three fitting holds): 7,128 steps at tt, but the shared held
     values moved by up to 7.6 uV (ff_hot). reltol 1e-3 at tt alone: 5,850 steps and moves of up to 5.4 uV.
   - Three fitting holds (0.4, -0.4 and 0 V) save two cycles, but the line fit is worse at the hot corners. On the
     records of the runs of 7dae0e9, model_match reads 26.5 against 21.6 uV at ss_hot and 22.0 against 17.9 uV at
     ff_hot, and the runs of commit 494f69e gave 28.1 and 23.3 uV.
   - Without the warm-up hold, the first hold after the operating point is the full-scale step, and it settles
     differently. At tt the settling fit gave a delay of 5.1 ns against 3.9 ns and an rms error of 13.2 against
     6.6 mV.

   hold_cm_step was not changed. Its runs of commit 7dae0e9 took 48.2 to 52.7 CPU seconds each. The slow
   common-mode path still moves the output common mode by about 2 uV after 2.75 us, so an earlier final read
   changes overshoot_pct (16.802 % read at 2.7 us against 16.815 % at tt) to save about 7 % of the steps. A
   maximum step of 5 ns in place of 2 ns cut the accepted steps at tt from 2,282 to 1,417, but moved cm_err60_mv
   from 4.531 to 4.550 mV and overshoot_pct to 16.875 %, and 10 ns moved overshoot_pct to 16.917 %.

   The clean-clone CI run of commit ae82bbf, with the model bench's cut and the output tie of 2.10, ended with rc 0
   (dhavek SIGNOFF OPEN, 57 of 58 spec items, faults 4 of 4 in 163 s, dhv_amp SIGNOFF PASS) in 2218 s and 209.8
   CPU minutes (1.1 more in the kernel). The crossings run of 6.8 used two of the eight cores throughout, so the
   figure is not one of a run alone. The clean-clone CI run of commit beb26e5 (docs and pending text only after
   ae82bbf), with nothing else on the machine, ended the same way (faults 4 of 4 in 185 s) in 1961 s and 221.1
   CPU minutes (1.2 more in the kernel), against 201.0 for commit 10187fd before the tie. The per-bench times of
   the two runs were not compared, so where the extra time goes is not known, and the aim stays on the pending
   list.

4.11 Differential margin read at the crossover only
   The README and the datasheet said that every loop margin in the hold network is 2 asin(dmin/2) and that each
   row takes the worse of its two readings. loop_cm1 and loop_cm2 do read both, but loop_dm reads the
   differential row at the crossover alone, so its 66.4 deg at tt looked like a well-damped loop while its return
   ratio came within 0.42 of -1 near 150 MHz (1.14). The documents now say which reading each row takes.

4.12 CI time with the Miller branch
   The clean-clone CI run of commit 7829b50, with nothing else on the machine, ended with rc 0 (dhavek SIGNOFF
   OPEN, dhv_amp SIGNOFF PASS) in 2799 s and 304.9 CPU minutes (1.7 more in the kernel), against 221.1 for commit
   beb26e5. From the times of its run folders, cal took 106 minutes (15 runs of 424 s, against 69 minutes in the
   run of 6847b25), function 31, settle 21, the two settle faults 27 and startup 15. Copies of five of its run
   folders were run again with the amplifier of commit 6981c55 in place of the new one, on the same machine and
   at the same time as their new twins, with ngspice's own counts. The Newton iterations are listed in the
   following table.

   ==========================  ===============  ===============
   deck                        before           after
   ==========================  ===============  ===============
   cal, tt                     110,924          110,412
   settle, tt                  22,528           22,586
   function, tt                245,289          246,668
   startup, ss_cold, 100 us    15,560           16,381
   cm_hold, ss_cold sample 1   6,620            6,738
   ==========================  ===============  ===============

   The cal deck took 332 s before and 343 s after in that pair of runs. The new amplifier adds four rppd strips and
   three capacitors and no transistor, and the decks do -0.5 to +5.3 % more Newton iterations than before, so the
   circuit accounts for a few percent of the rise and the machine for the rest. The aim stays on the pending list.

4.13 Integration error read as a third harmonic
   With the Miller branch of 1.14, function_sfdr fell from 103.5 to 82.3 dB at tt and from 106.9 to 73.4 dB at
   ss_cold (CI run of commit 7829b50), and the same tt record read 80 ns into hold gave 103.3 dB. Note 1.14, the
   README and the datasheet first put this down to the halved slew rate: a settling error that depends on the step,
   left 60 ns into hold and seen as a third harmonic. That was wrong. A later scratch run of the whole macro with the
   extracted amplifier of commit 7829b50 at tt (the sine of function.sp through 200 ohm per side, 1 pF per output, 64
   held samples after 8 warm-up samples, read a fixed time after each falling clk edge) gave the SFDR in the first
   two rows of the table below. The last two rows are copies of function.sp on commit 753e18c (the same circuit,
   macro with the extracted amplifier) with reltol 1e-4 and no largest step on the tran line, so that its 0.5 ns
   print step is the largest step, run with the run decks of `signoff sim` (53.5 minutes each, one thread) and read
   by benches/held_spectrum.py at each delay.

   ===============================================  ========  ========  ========  ========
   run                                              60 ns     70 ns     80 ns     95 ns
   ===============================================  ========  ========  ========  ========
   scratch, tt, reltol 1e-4, step by truncation     92.6 dB   92.0 dB   91.8 dB   91.7 dB
   scratch, tt, reltol 1e-3, 5 ns largest step      82.6 dB   90.1 dB   106.5 dB  100.9 dB
   function.sp, tt, reltol 1e-4, 0.5 ns step        103.0 dB  109.8 dB  108.6 dB  102.5 dB
   function.sp, ss_cold, reltol 1e-4, 0.5 ns step   95.8 dB   98.6 dB   101.8 dB  106.8 dB
   ===============================================  ========  ========  ========  ========

   The circuit is the same in every row, so the harmonic at 60 ns is the integration error of function.sp at reltol
   1e-3 with its 5 ns largest step, the simulator's floor of 4.7, lower on this amplifier than before. In the
   function.sp runs at reltol 1e-4 the third harmonic (bin 29 of the 64-sample record) reads -109.0 dBc at tt and
   -112.8 dBc at ss_cold 60 ns into hold, and the largest spur is bin 2. The scratch run at reltol 1e-4 read 95.0 dB
   at ss_hot 60 ns into hold. The settle bench bounds any step-dependent error as well: a full-scale step settles to
   within 0.0352 mV 60 ns into hold at every corner (worst at ss_hot, CI run of commit 7829b50), and a third harmonic
   at -73 dBc of the 0.4 V differential amplitude would need about 0.09 mV.

   The documents now give the function_sfdr figures as the bench's floor at reltol 1e-3. function.sp keeps that
   tolerance, which halves its run. The floor leaves 7.4 dB to the limit at ss_cold, so if it falls further the
   deck's tolerance, not the circuit, is to be tightened first. ss_hot, ff_cold and ff_hot were not run with
   function.sp at reltol 1e-4.

5 Layout
========

5.1 Hold amplifier floorplan
   dhv_amp is drawn by layout/dhv_amp.tcl as a stack of rows, each in its own ring (p+ substrate ties around the
   NMOS rows, n-taps in NWell around the PMOS rows). From the bottom: the Miller capacitors mirrored about the
   centre line, the sinks and the tail side by side, the input pair as one ABBA row of 20 fingers with a dummy
   at each end and the cascodes outside it, the second stage and the loads, the loop PMOS, the sense pairs in
   ABBA order with dummies, the bias row, the rhigh strips of the averager side by side, and the small
   capacitors. XM1 and XM2 are drawn as 10 fingers of 1.5 um each and XMD1 to XMD4 as 4 fingers of 8 um, the
   same totals as the device list, which LVS merges. The cell is 64.4 x 173.2 um (11,157 um2), with 705 fF of
   wiring capacitance, most of it on the supplies. The differential pairs of nets differ by 3 to 6 fF (outp
   60.5 against outn 66.1 fF), because XRE1 and the vdd strap sit on one side.

5.2 Magic's own MIM.e report
   Magic's DRC reports six MIM.e spacings (cap_cmim to unrelated Metal6) where the TopMetal1 tabs leave the
   capacitor plates. The kit's KLayout deck, which the drc check runs, finds no violation there, so the report
   is taken as Magic not seeing the connection across the hierarchy. It is printed by `make layout` and not
   gated.

5.3 Fewer fingers tried and withdrawn
   The amplifier is drawn with 173 fingers, and each is a transistor of the extraction and a PSP evaluation in
   every bench (4.7). Two redraws with fewer fingers were tried and withdrawn.

   The first gave most devices the widest finger their row allowed (90 transistors). In a `signoff run` of
   dhv_amp.toml on that working tree the amplifier alone drew 255 uA instead of 330 uA at tt, and its output
   common mode sat 37.6 mV below vocm at tt and 94.0 mV below at ff_cold, against 20 mV. Cause: in the kit's
   model the current per width depends on the finger width (one 4 um finger of XMB1 against two of 2 um moved
   the supply current by 12 %), and two ratios of the amplifier rest on equal fingers. XM5 and XM6 are ten
   10 um fingers each against the one of the replica XMR2, and every NMOS mirror of ibn uses 2 um fingers like
   XMB1. Redrawing one group at a time on the schematic at tt showed that the output group alone moved the
   supply current from 331 to 252 uA and the mirror group moved the output common mode by 5 mV.

   The second redrew only devices whose finger width sets no ratio with another: the input pair (four 3.75 um
   fingers each), the cascodes (two 10 um), the sense pairs (two 16 um per device) and XME4 to XME6 (two 4 um),
   139 transistors in all. DRC, LVS and the amplifier's own rows passed, and at tt the amplifier alone drew
   332.4 uA with its output common mode at -13.9 mV, against 331.2 uA and -13.5 mV. The model transient took
   8 % less time. The CI run of commit bae0c14 then lost the cal run at ff_cold: the transient's operating
   point failed in dynamic and true gmin stepping and in source stepping ("Transient op failed, timestep too
   small"). Without KLU (4.7) the nominal run converged by source stepping and mismatch sample 2 failed in the
   same way. With the drawn amplifier of 173 fingers, the same deck converges at once by dynamic gmin stepping.
   More gmin or source steps, itl1 of 1000 and the logic bridges' unknown level at either rail did not help.
   The operating point at the start of that deck has the outputs near ground and a1, a2 near 1 V, a state that
   the transient leaves within nanoseconds, and the redraw made it harder to find. The 173-finger layout was
   restored, with its figures, and the saving was not kept.

5.4 Hold amplifier with the slow common-mode path
   The slow path adds two rows between the bias row and the averager resistors. The NMOS row holds XMF1 and XMF2
   in ABBA order (two 4 um fingers each) with a dummy at each end, the tail XMF3 and the replica diode XMG2. The
   PMOS row holds the mirror XMF4 and XMF5 in ABBA order (two 1 um fingers each), the gate capacitor XMF6 and XMG1
   (four 4 um fingers). XRE1 now ends on ref8 instead of ibn, the fast pair XME1 and XME2 is drawn as four 2 x 0.5 um
   fingers each in its ABBA row, and the averager capacitors XCA1 and XCA2 are 14 x 14 um, so the four small
   capacitors were spaced again across the 62 um width. The cell is 64.4 x 204.4 um (13,132 um2, against 11,157
   um2), DRC and LVS clean in `signoff run signoff/dhv_amp.toml`, and the own LU.b and wide-metal measurements
   find no violation. A first draw with XME1 and XME2 at 0.25 um length failed M2.b (16 spacings of 0.115 um
   between the gate and drain rises), since this row style needs fingers of at least 0.44 um length. The
   circuit was changed to 0.5 um, which also gave the better margins (1.13).

5.5 Hold amplifier with the Miller branch
   The branch capacitors XCM1 and XCM2 (25.8 um square) sit above the four small capacitors, and their bottom
   plates are strapped in Metal5 to those of XCA1 and XCA2, which are on outp and outn. XCL (25.8 um square) sits on
   top and is strapped to both in Metal5, its top plate to XCM1 and its bottom plate to XCM2. The top plates of
   XCM1 and XCM2 come down on Metal4 spines between the small capacitors to the resistor channel, where XRZ1 and
   XRZ2 are drawn as two rppd strips of 1 x 1.8 um each, left of the averager resistors, and the a1 and a2 spines
   were extended up to that channel. XCL's TopMetal1 tab first came 1.4 um from XCM1's TopMetal1 (TM1.b asks
   1.64 um) and was moved up by 1 um. The cell is 64.4 x 270.2 um (17,399 um2 in `signoff run signoff/dhv_amp.toml`
   on commit 7829b50), DRC and LVS clean. Magic's own report lists nine MIM.e spacings, one ring around each
   capacitor as in 5.2.

6 Runs outside CI
=================

6.1 Block benches at the crossings of the ranges
   `make crossings` runs each block's shortest bench at four corners that the locked set does not cross: ss at
   1.08 V and -40 C (ss_cold), ff at 1.08 V and 125 C (ff_hot_low), ss transistors with bcs resistors and
   capacitors at 1.08 V and -40 C (ss_passive_bcs), and ff transistors with wcs passives at 1.32 V and 125 C
   (ff_passive_wcs). The run on commit 9bab83c's circuit (extracted amplifier, nominal devices, no mismatch)
   ended SIGNOFF PASS. Its figures are given in the following table. No block stopped working, so no case was
   added to CI. The lowest gain is at ff_hot_low, 1.7 dB above its limit.

   =======================  ========  ==========  ==============  ==============  =======
   row                      ss_cold   ff_hot_low  ss_passive_bcs  ff_passive_wcs  limit
   =======================  ========  ==========  ==============  ==============  =======
   switch_resistance (ohm)  27.0      23.5        30.9            15.3            150
   switch_stress (V)        0.93      0.89        0.90            1.12            1.45
   phase_gap_min (ns)       0.73      0.79        0.72            0.63            0.3
   phase_gap_max (ns)       0.91      0.96        0.89            0.77            1.5
   comparator (ns)          0.93      0.41        0.92            0.30            20
   dc_gain (dB)             68.6      61.7        68.4            63.6            60
   pm_differential (deg)    70.6      64.6        65.0            70.5            50
   pm_cm_first_stage (deg)  53.6      54.3        53.8            53.9            50
   pm_cm_output (deg)       54.2      53.7        53.9            55.1            50
   offset_trimmed (mV)      0.136     0.195       0.136           0.218           1.5
   trim_step (mV)           0.566     0.603       0.567           0.628           0.5-0.8
   hold_settling (mV)       0.0001    0.0003      0.0015          0.0065          0.8
   hold_memory (mV)         0.0021    0.0095      0.0014          0.0102          0.8
   output_cm (mV)           7.25      8.68        7.26            12.9            20
   bootstrap_stress (V)     1.17      1.11        1.15            1.33            1.45
   =======================  ========  ==========  ==============  ==============  =======

6.2 Yield at 1.08 V, slow, -40 C
   `make yield` runs benches/yield_sample.py for each of 200 fixed-seed mismatch samples at ss_cold, with the
   extracted amplifier. It finds the sample's trim code by the DC search of the offset bench, then runs that
   sample's settle transient at that code, and prints pass = 1 only when the trimmed offset is at most 1.5 mV
   and both the settling error and the hold memory are at most 0.8 mV. The first run on commit 9bab83c's
   circuit shared the machine with a CI run, and 28 samples passed the bench's 10-minute time-out, so that run
   ended without a share. The 172 samples that finished all passed (share 1.0 of 172). Their worst figures
   were 0.62 mV of trimmed offset (sample 200), 0.012 mV of settling error (sample 139) and 0.0070 mV of hold
   memory (sample 18), with an untrimmed offset of up to 4.25 mV (code -9, sample 45). The time-out was raised
   to 30 minutes and the run repeated (6.3).

   The same samples show the output common mode 60 ns into hold above 17 mV in eight samples and at 21.4 mV in
   sample 74, over the 20 mV of output_cm. The yield row does not judge it and output_cm_mismatch (ten samples)
   is met, but the output loop's margin under mismatch is thinner than its ten samples suggest, so the case
   is on the pending list.

6.3 Yield, whole run
   The repeated `make yield` on commit 1f46012 (the circuit of 9bab83c, time-out 30 minutes, alone on 8 cores,
   29 minutes) ended SIGNOFF PASS: all 200 samples passed, a share of 1.0 against the 0.97 of the stretch row,
   and yield_trimmed_offset held for every sample. No sample failed, so there are no failing figures to list.

6.4 No operating point at fs, 1.08 V, -40 C
   The crossings configuration now also holds the skewed processes sf and fs at 1.08 V and 1.32 V, each at -40 C
   and 125 C, with typical resistors and capacitors so that only the skew of NMOS against PMOS moves. It also
   runs the whole-macro decks settle, hold_cm_step, cal and function with the project's rows, cal and function
   once per corner without mismatch. The rejection deck has no row and is not run. The eight new corners took
   93 CPU minutes over every bench (cal 25, function 52), so the whole `make crossings` run of twelve corners
   comes to about 140 CPU minutes, or about 20 minutes on 8 cores, with no run longer than 7 minutes.

   At fs, 1.08 V, -40 C the settle deck found no operating point. The plain Newton solve, dynamic gmin stepping,
   true gmin stepping, source stepping and ngspice's transient operating point all failed ("Transient op failed,
   timestep too small", trouble with node ib, every node nan). The hold_cm_step deck at the same corner started
   only from the transient operating point (20.26 % of overshoot from that start, 20.19 % with the start below).
   The phase deck failed in the same way at sf, 1.32 V, -40 C and started from the transient operating point at fs,
   1.08 V, -40 C. The cause is the simulator's search, not the circuit. A `.op` of the same settle netlist
   converges by dynamic gmin stepping to a working state (ib 0.4718 V, outputs 0.6051 and 0.6031 V, a1 and a2
   0.5557 and 0.5561 V). Transients of that netlist with the clock held in track end within 20 uV of the same node
   voltages, whether they start with every node at zero, with the outputs at ground and a1 and a2 at 1 V, with the
   opposite extreme or from a 1 us supply ramp. The analog part therefore has one state there. The search fails
   with the deck's `.meas` cards and succeeds without them. Each `par()` expression is evaluated by a behavioral
   source on a node of its own, which changes the matrix but not the circuit, and any one of those cards is enough
   to make the search fail. The plain Newton solve fails in every run of both decks, at the locked corners and in
   the mismatch samples too, and dynamic gmin stepping found the operating point after it everywhere but at this
   corner.

   Two latches have no defined start in these decks, because cal_mode and comp_clk are parked low. They are
   the boost-enable latch of dhv_phase and the comparator's output latch. The operating points of the old
   decks left them in either state and in some runs at the metastable midpoint (the comparator latch in
   hold_cm_step at ff_cold and ff_hot, and both latches in mismatch sample 5 of settle at ss_cold). The circuit
   needs no change for them, because cal_mode clears boost_en at reset and the comparator latch is read only
   after a decision.

   The settle, hold_cm_step and phase decks now set `.option noopiter`, so ngspice starts with dynamic gmin
   stepping, and set both latches by `.ic`, boost_en cleared as calibration leaves it and dec low. The circuit is
   unchanged. Seven forms of the settle deck at the failing corner (the whole deck and six with a single `.meas`
   card) all failed before, and with this start all seven reach the node voltages of the `.op` to six digits. With
   the `.ic` cards alone, one of the seven converged. The figures at the five locked corners before and after the
   change (`signoff sim` of the working tree) are given in the following table. Where the old start had boost_en
   cleared (tt and ss_hot in hold_cm_step, tt, ss_hot and ff_cold in phase) the figures are unchanged. Elsewhere
   the first cycle now runs with the reset boost off, which moves hold_cm_error by up to 14 uV and phase_gap_max by
   up to 7.6 ps. The settle figures move by under 0.3 uV of settling error, 2.3 uV of output common mode and 60 uV
   of bootstrap stress, the simulator's own floor (note 4.6). No verdict changed. Over the ten mismatch samples of
   settle at ss_cold, hold memory moves by at most 0.58 uV, settling error by 0.06 uV and output common mode
   by 2.2 uV.

   ==============================  =======  =========  =========  =========  =========  =========
   figure                          run      tt         ss_cold    ss_hot     ff_cold    ff_hot
   ==============================  =======  =========  =========  =========  =========  =========
   hold_settling (uV)              before   2.344      0.555      6.258      1.742      7.146
                                   after    2.366      0.603      6.544      1.701      7.146
   hold_memory (uV)                before   9.959      10.990     1.797      6.938      6.236
                                   after    9.940      11.052     1.828      6.946      6.236
   output_cm (mV)                  before   1.5772     7.2377     5.1561     0.2417     13.0353
                                   after    1.5768     7.2391     5.1584     0.2419     13.0353
   bootstrap_stress (V)            before   1.23517    1.17108    1.16834    1.30046    1.29973
                                   after    1.23520    1.17108    1.16828    1.30046    1.29973
   hold_cm_error (mV)              before   3.2089     11.7924    1.1775     3.3940     8.7080
                                   after    3.2089     11.8056    1.1775     3.3926     8.6956
   hold_cm_overshoot (%)           before   20.6304    18.7692    17.7621    25.4581    20.7368
                                   after    20.6304    18.7678    17.7620    25.4589    20.7357
   phase_gap_min (ns)              before   0.6323     0.7281     1.0009     0.4350     0.6279
                                   after    0.6323     0.7282     1.0009     0.4350     0.6281
   phase_gap_max (ns)              before   0.7841     0.9065     1.2116     0.5419     0.7566
                                   after    0.7841     0.9132     1.2116     0.5419     0.7642
   phase_bottom_plate_lead (ns)    before   0.6323     0.7403     1.0009     0.4362     0.6279
                                   after    0.6323     0.7405     1.0009     0.4362     0.6281
   phase_reset_first (ns)          before   0.6401     0.7281     1.0158     0.4350     0.6415
                                   after    0.6401     0.7282     1.0158     0.4350     0.6417
   phase_calibration               before   0          0          0          0          0
                                   after    0          0          0          0          0
   ==============================  =======  =========  =========  =========  =========  =========

   The cal and function decks were not changed. At fs, 1.32 V, 125 C both started from the transient operating
   point, and function needed source stepping at three more of the new corners. Both decks hold reset for their
   first microsecond, so the logic defines the latches, and their figures are in line with the other corners. The
   start of the settle deck would need their figures checked at the five locked corners (about 50 CPU minutes),
   which was not run. Every other run at the new corners, the phase rerun included, found its operating point by a
   plain Newton solve or by dynamic gmin stepping. The figures at the new corners are given in the following two
   tables. The phase figures come from a rerun with the new start, the others from the first run. The gain is
   lowest at fs, 1.08 V, 125 C (61.8 dB), 1.8 dB above its limit.

   =========================  ============  ============  ============  ============  =======
   row                        sf_cold_low   sf_hot_low    sf_cold_high  sf_hot_high   limit
   =========================  ============  ============  ============  ============  =======
   switch_resistance (ohm)    26.4          26.8          13.9          16.7          150
   switch_stress (V)          0.91          0.91          1.12          1.12          1.45
   phase_gap_min (ns)         0.64          0.88          0.48          0.69          0.3
   phase_gap_max (ns)         0.82          1.08          0.60          0.83          1.5
   comparator (ns)            0.63          0.54          0.39          0.38          20
   dc_gain (dB)               68.0          62.9          69.9          64.2          60
   pm_differential (deg)      67.3          67.7          67.2          68.7          50
   pm_cm_first_stage (deg)    53.5          54.3          52.7          53.6          50
   pm_cm_output (deg)         53.9          55.0          54.1          53.8          50
   offset_trimmed (mV)        0.139         0.169         0.178         0.199         1.5
   trim_step (mV)             0.575         0.585         0.612         0.613         0.5-0.8
   hold_settling (mV)         0.00086       0.01114       0.00154       0.02297       0.8
   hold_memory (mV)           0.01113       0.00058       0.00853       0.00001       0.8
   output_cm (mV)             4.60          7.57          1.24          12.07         20
   bootstrap_stress (V)       1.15          1.14          1.33          1.33          1.45
   hold_cm_error (mV)         9.36          3.19          5.90          7.54          20
   hold_cm_overshoot (%)      20.8          18.3          23.2          20.9          20
   cal_offset (mV)            0.174         0.170         0.210         0.191         1.5
   cal_code_holds             0             0             0             0             0
   cal_time (us)              26.80         26.80         26.80         26.80         28
   function_sfdr (dB)         103.8         86.6          103.7         87.2          66
   =========================  ============  ============  ============  ============  =======

   =========================  ============  ============  ============  ============  =======
   row                        fs_cold_low   fs_hot_low    fs_cold_high  fs_hot_high   limit
   =========================  ============  ============  ============  ============  =======
   switch_resistance (ohm)    22.7          23.8          13.0          15.9          150
   switch_stress (V)          0.91          0.91          1.11          1.11          1.45
   phase_gap_min (ns)         0.64          0.87          0.46          0.67          0.3
   phase_gap_max (ns)         0.81          1.07          0.58          0.81          1.5
   comparator (ns)            0.61          0.52          0.36          0.36          20
   dc_gain (dB)               67.7          61.8          70.1          65.2          60
   pm_differential (deg)      66.7          63.9          66.5          68.1          50
   pm_cm_first_stage (deg)    53.6          55.2          52.8          53.9          50
   pm_cm_output (deg)         53.7          55.1          53.9          54.7          50
   offset_trimmed (mV)        0.162         0.203         0.190         0.220         1.5
   trim_step (mV)             0.587         0.593         0.621         0.620         0.5-0.8
   hold_settling (mV)         0.00183       0.00443       0.00182       0.01651       0.8
   hold_memory (mV)           0.00949       0.00165       0.00701       0.00439       0.8
   output_cm (mV)             4.56          6.76          0.96          11.74         20
   bootstrap_stress (V)       1.14          1.14          1.32          1.32          1.45
   hold_cm_error (mV)         9.23          2.65          5.39          7.41          20
   hold_cm_overshoot (%)      20.2          16.6          22.6          19.3          20
   cal_offset (mV)            0.202         0.213         0.223         0.217         1.5
   cal_code_holds             0             0             0             0             0
   cal_time (us)              27.00         27.00         26.80         27.00         28
   function_sfdr (dB)         105.2         87.3          110.8         88.1          66
   =========================  ============  ============  ============  ============  =======

   hold_cm_overshoot misses its 20 % at five of the eight corners, by up to 3.2 points (sf, 1.32 V, -40 C).
   The row is unmet at the locked corners as well (25.5 % at ff_cold) and stands on the pending list. The
   output loop is being redesigned, so these figures will be rerun on the final circuit. No other row is
   missed, and no block stopped working with the new start.

6.5 Yield on the slow common-mode path
   `make yield` was rerun on the final circuit (the slow common-mode path of 1.13 and the rail repair of 2.6 and
   2.7, the tree of commit 573f0c1, which f74324a only documents). It ended SIGNOFF PASS after 75 minutes on 4
   cores, with make crossings and a CI run on the same machine. All 200 samples met hold settling, hold memory
   and trimmed offset (yield 1.0 against 0.97), and all 200 also met output_cm (yield_with_output_cm 1.0). The
   worst figures were 0.0253 mV of settling error (sample 95), 0.0174 mV of hold memory (sample 20), 0.633 mV
   of trimmed offset (sample 86) and 9.90 mV of output common mode (sample 140), with a mean of 4.28 mV over the
   200 samples (before 21.4 mV worst, sample 74). The largest untrimmed offset was 4.67 mV (code -9, sample 104).
   No sample failed.

6.6 Crossings on the final circuit
   `make crossings` was rerun on the final circuit (the tree of commit 573f0c1) with the eight sf and fs corners
   of 6.4 and the benches cm_hold, rail, startup and refsw added. The `signoff run` of the configuration was
   stopped during the function deck, because with CI and make yield on the same machine it would not have ended
   in the session. Its finished runs (block benches, settle, hold_cm_step and cal at all twelve corners) are given
   below, with cm_hold, rail, startup and refsw from a `signoff sim` of the same configuration and tree. The
   function deck was not rerun at the crossings on this circuit (6.4 gives it on the previous output loop, 86.6
   dB worst). Every row shown is met at every crossing. The closest are rail_stress, 1.448 V at ff_passive_wcs
   against 1.45 V, and dc_gain, 61.7 dB at ff_hot_low against 60 dB. hold_cm_overshoot, which missed at five of
   the skewed corners on the previous loop, reads 14.0 to 18.6 %. The corners are named ss_cold, ff_hot_low,
   ss_passive_bcs and ff_passive_wcs as in 6.1, and sf and fs at cold (c) or hot (h) and 1.08 V (l) or 1.32 V
   (h). startup is read with the 1 us ramp only.

   ========================  ========  ========  ========  ========
   row                       ss_cold   ff_hot_l  ss_bcs    ff_wcs  
   ========================  ========  ========  ========  ========
   switch_resistance (ohm)   26.69     23.70     30.39     15.60   
   switch_stress (V)         0.9299    0.8849    0.9053    1.099   
   phase_gap_min (ns)        0.7394    0.7986    0.7283    0.6498  
   phase_gap_max (ns)        1.055     1.046     1.044     0.8183  
   comparator (ns)           0.9346    0.4136    0.9201    0.2977  
   dc_gain (dB)              68.57     61.71     68.37     63.62   
   pm_differential (deg)     69.83     63.50     64.05     69.60   
   pm_cm_first_stage (deg)   53.72     54.94     53.89     53.93   
   pm_cm_output (deg)        55.23     55.29     54.83     55.67   
   offset_trimmed (mV)       0.1357    0.1954    0.1360    0.2175  
   trim_step (mV)            0.5661    0.6030    0.5673    0.6278  
   hold_settling (mV)        0.00021   0.0121    0.00106   0.0330  
   hold_memory (mV)          0.00944   0.00133   0.0118    0.00443 
   output_cm (mV)            3.476     0.1930    3.024     1.883   
   bootstrap_stress (V)      1.093     0.9236    1.062     1.153   
   hold_cm_error (mV)        3.977     2.063     4.465     2.154   
   hold_cm_overshoot (%)     18.57     14.00     18.62     15.65   
   cal_offset (mV)           0.1612    0.2251    0.1693    0.2431  
   cal_time (us)             26.80     26.80     26.80     26.80   
   output_cm_hold (mV)       3.211     0.1253    2.864     1.739   
   rail_stress (V)           1.216     1.130     1.203     1.448   
   rail_memory (mV)          0.00171   0.0475    0.0458    0.0349  
   startup (mV)              12.14     7.352     12.18     5.497   
   refsw_resistance (ohm)    816.8     488.5     872.5     315.2   
   refsw_stress (V)          1.336     1.092     1.339     1.328   
   ========================  ========  ========  ========  ========

   ========================  ========  ========  ========  ========
   row                       sf_c_l    sf_h_l    sf_c_h    sf_h_h  
   ========================  ========  ========  ========  ========
   switch_resistance (ohm)   26.11     26.68     13.87     16.80   
   switch_stress (V)         0.9174    0.9157    1.119     1.113   
   phase_gap_min (ns)        0.6459    0.8900    0.4879    0.6985  
   phase_gap_max (ns)        0.9494    1.208     0.6675    0.9086  
   comparator (ns)           0.6311    0.5385    0.3866    0.3763  
   dc_gain (dB)              68.04     62.89     69.88     64.24   
   pm_differential (deg)     66.38     66.61     66.19     67.80   
   pm_cm_first_stage (deg)   53.54     54.37     52.77     53.66   
   pm_cm_output (deg)        54.91     55.79     55.04     55.76   
   offset_trimmed (mV)       0.1395    0.1687    0.1784    0.1993  
   trim_step (mV)            0.5747    0.5849    0.6119    0.6126  
   hold_settling (mV)        0.00010   0.00928   0.00231   0.0244  
   hold_memory (mV)          0.0113    0.00547   0.00972   0.00800 
   output_cm (mV)            1.920     1.701     2.691     3.113   
   bootstrap_stress (V)      1.047     0.9536    1.179     1.160   
   hold_cm_error (mV)        4.346     2.570     5.274     4.020   
   hold_cm_overshoot (%)     16.79     16.27     17.71     18.42   
   cal_offset (mV)           0.1671    0.1903    0.2117    0.2237  
   cal_time (us)             26.80     26.80     26.80     26.80   
   output_cm_hold (mV)       1.800     1.494     2.609     2.997   
   rail_stress (V)           1.181     1.149     1.403     1.429   
   rail_memory (mV)          0.0461    0.0634    0.0372    0.0635  
   startup (mV)              8.839     4.643     3.115     8.614   
   refsw_resistance (ohm)    656.2     596.9     363.7     374.7   
   refsw_stress (V)          1.260     1.140     1.345     1.333   
   ========================  ========  ========  ========  ========

   ========================  ========  ========  ========  ========
   row                       fs_c_l    fs_h_l    fs_c_h    fs_h_h  
   ========================  ========  ========  ========  ========
   switch_resistance (ohm)   22.46     23.81     13.09     16.15   
   switch_stress (V)         0.9084    0.9052    1.106     1.095   
   phase_gap_min (ns)        0.6459    0.9111    0.4768    0.7032  
   phase_gap_max (ns)        0.9050    1.177     0.6266    0.8871  
   comparator (ns)           0.6056    0.5179    0.3564    0.3598  
   dc_gain (dB)              67.71     61.80     70.09     65.23   
   pm_differential (deg)     65.76     62.42     65.48     67.13   
   pm_cm_first_stage (deg)   53.71     55.30     52.83     53.94   
   pm_cm_output (deg)        54.72     55.75     54.90     55.64   
   offset_trimmed (mV)       0.1624    0.2034    0.1901    0.2198  
   trim_step (mV)            0.5869    0.5925    0.6213    0.6197  
   hold_settling (mV)        0.00209   0.00595   0.00376   0.0264  
   hold_memory (mV)          0.0102    0.00220   0.00843   0.00046 
   output_cm (mV)            1.326     0.8575    1.866     2.156   
   bootstrap_stress (V)      1.034     0.9492    1.170     1.151   
   hold_cm_error (mV)        3.881     2.052     4.523     3.528   
   hold_cm_overshoot (%)     16.01     14.96     16.78     16.33   
   cal_offset (mV)           0.1931    0.2320    0.2249    0.2498  
   cal_time (us)             27.00     27.00     26.80     27.00   
   output_cm_hold (mV)       1.230     0.7540    1.822     2.090   
   rail_stress (V)           1.203     1.148     1.416     1.421   
   rail_memory (mV)          0.0275    0.0606    0.0343    0.0481  
   startup (mV)              13.16     10.16     0.6532    3.859   
   refsw_resistance (ohm)    635.3     587.6     339.6     359.9   
   refsw_stress (V)          1.208     1.098     1.339     1.331   
   ========================  ========  ========  ========  ========


6.7 Yield with the output tie
   `make yield` was rerun on the circuit of commit e60512b (the reset cell of 2.8 and the output tie of 2.10),
   `signoff run yield/dhavek-yield.toml` on three cores beside other runs, 4442 s, with the amplifier's capacitance
   extraction and the other cells from their schematics. It ended SIGNOFF PASS. All 200
   samples met hold settling, hold memory, trimmed offset and output common mode together (yield 1.0 and
   yield_with_output_cm 1.0). The worst figures were 0.0171 mV of settling error (sample 95), 0.0139 mV of hold
   memory (sample 31), 0.633 mV of trimmed offset (sample 86) and 9.75 mV of output common mode (sample 16), with
   a mean of 4.52 mV and a standard deviation of 1.78 mV over the 200 samples (before, on commit 573f0c1, 9.90 mV
   worst and 4.28 mV mean). The largest untrimmed offset was 4.67 mV (code -9, sample 104). No sample failed.

6.8 Crossings with the output tie
   `make crossings` was rerun on commit 1f44473 (the circuit of e60512b), `signoff run
   signoff/crossings/dhavek-crossings.toml` on two cores beside other runs, 8246 s for the spec group, with
   the amplifier's capacitance extraction and the other cells from their schematics. The rail_same
   bench and its memory row were added to the configuration with the tie. The run ended SIGNOFF FAIL, with 27 of
   28 rows met at all twelve crossings. rail_same_memory reads 2.76 mV at ss_passive_bcs against 0.8 mV, and 0.07
   to 0.76 mV at the other eleven (0.755 mV at fs_hot_low, 0.706 mV at ff_hot_low). At ss_cold, which differs
   only in its wcs passives, it reads 0.50 mV. The bcs rhigh shortens XRE1, which lets sinkg follow cmo2 down
   during the collapsed hold, the same mechanism that the shorter XRE1 of 2.10 showed, so the case is listed with
   rail_cm_windup (crossing_rail_same_memory in the pending list) and waits for the amplifier's own repair. It is
   not mended here.

   The closest of the rows that are met are rail_stress (1.435 V at ff_passive_wcs against 1.45 V), dc_gain (61.7
   dB at ff_hot_low against 60 dB) and hold_cm_overshoot (18.75 % at sf_hot_high against 20 %). function_sfdr is
   88.3 dB worst (sf_hot_high), startup 13.2 mV worst (fs_cold_low), output_cm 4.66 mV worst (ss_cold) and
   hold_settling 0.035 mV worst (ff_passive_wcs). The phase rebuild's phase_stress row is not in this
   configuration, since the rebuild is not on main.

7 Logic flow
============

7.1 Calibration logic through the stock OpenROAD flow
   `make flow` runs benches/flow_bench.py, which runs flow/run_flow.sh and reads the flow's reports; the bench
   entry flow of signoff/dhavek.toml runs the same command. The script takes rtl/dhv_cal.sv through the
   installed OpenROAD-flow-scripts on ihp-sg13g2 (slang front end, NUM_CORES = 2) from a fresh build/flow, with
   CORNERS = slow fast, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty, and setup and
   hold margins of 0.1 ns. The SDC sets clk at 200 ns and a 5 % derate (set_timing_derate -early 0.95 -late
   1.05), which the bench reads back from the final SDC. The flow builds the clock tree with CTS_CLUSTER_SIZE = 8
   and CTS_BUF_DISTANCE = 100 under the Liberty fanout limit of 8, routes on tracks of 0.48 by 0.42 um on Metal1
   to Metal5 with a global layer adjustment of 0.3, and fills with sg13g2_fill cells only. A hook after the final
   report writes the routed slack of each corner (OpenRCX parasitics), a check_antennas count and a count of
   unrouted nets.

   The pin cal_start clocks start_seen, which catches a pulse shorter than a clk period. It has its own clock
   in the SDC, so the flop and its clear stay timed, where a false path would have left them out. Its paths
   into clk pass only through the request_pipe synchroniser, and keep a 20 ns bound (set_max_delay
   -ignore_clock_latency) with no hold check. The reset pin reaches only flops that a second stage resolves
   (reset_pipe, request_pipe) and start_seen, so its paths also keep a 20 ns bound, without a removal check.
   The synchronised reset is timed as an ordinary recovery and removal path of clk. dec has an input delay of
   50 ns, and the outputs to the analog cells must settle within 50 ns of the rising clk edge.

   The run on the working tree of this note, alone on two threads, took 2 min 9 s of wall time and 194 s of CPU
   time, most of it in detailed routing. Its design figures are given in the following table.

   ======================  ===================================================================
   item                    value
   ======================  ===================================================================
   die                     110 x 110 um, core 75 x 75 um inside the platform's 17.5 um margin
   standard cells          171: 30 flops, 17 clock buffers and inverters, 20 repair buffers
   cell area               2,785 um2, 52 % of the core, with 731 fill cells beside
   routed wire             3,642 um, 1,011 vias
   ======================  ===================================================================

   The routed slack at each corner is given in the table below. The 20 ns bounds set the worst setup slack,
   and the clk paths of the state machine have more than 48 ns. The worst slack of the run is the hold slack
   of 0.126 ns at the fast corner, into state[1].

   ======  ==========  =========
   corner  setup (ns)  hold (ns)
   ======  ==========  =========
   slow    19.386      0.373
   fast    19.751      0.126
   ======  ==========  =========

   The bench printed worst_slack_ns = 0.1261, derate_pct = 5 and violations = 0 (no routing DRC, antenna or
   unrouted net), and all three rows were met in `signoff sim signoff/dhavek.toml flow --corner tt`. The
   sign-off tool's advice to count port budgets from the mean clock arrival, with the SDC sourced again after
   the clock tree, is not followed: the logic has no configuration of kind block whose timing check would judge
   them, and the port paths here keep more than 48 ns of slack.

8 Model
=======

8.1 Settling fit off by 30 mV
   The first model settled from the falling clk edge, and the fit of its slew and time constant to the
   transistors' full-scale hold left an rms error of 25 to 37 mV at every corner. The transistors' hold starts
   about 3.6 ns after the edge, once rst_o has opened and phi2 has closed. The model now waits a fitted DELAY
   before it slews, and at tt the fit gives 3.6 ns, 51.7 V/us and 2.40 ns with an rms error of 9.1 mV, the rest
   being the amplifier's small overshoot. The held values 60 ns into hold do not depend on it: model.match_mv
   read 0.0115 mV at tt with and without the delay.

8.2 Transistor record of the model bench
   The model bench's transient first ran with a 0.1 ns step (55,000 forced points over 5.5 us) and took about 7
   minutes at tt. With a 1 ns maximum step it took 128 s, and the held values moved by at most 3.9 uV. The
   bench now runs 22 holds (one warm-up, five for the fit, sixteen shared) instead of 27.

8.3 Bias-mirror fault not counted at ss_cold
   The planted fault amp_bias_quarter copies the trim branch of dhv_bias onto the amplifier branch, so dhv_amp
   runs on 2.5 uA instead of 10 uA. The model bench catches it at ss_hot (model.sfdr_db 51.1 dB, model.match_mv
   4.63 mV) and passes it at tt (68.8 dB, 0.47 mV). At ss_cold the faulted amplifier's output common mode sits
   146 mV off vocm at zero drive, and the bench refuses figures from that operating point, so the sign-off run
   of commit 36ee959 counted an error there rather than a catch and failed the fault. The fault stays, listed as
   a miss in the pending list. A second circuit fault, refsw_boost_cap_small, sizes the reference switches'
   boost capacitor at 24 fF instead of 0.2 pF; the summing-node switch then leans on its pass pair at ss_cold,
   the held values carry a memory of the previous sample, and model.match_mv reads 9.04 mV there (0.011 mV at
   tt) in `signoff sim` runs of the patched working tree.

   With the slow common-mode path (1.13) the faulted amplifier holds its output common mode at ss_cold as well,
   the model bench gives figures there, and sfdr reads 47.7 dB at ss_cold (three of five corners under 66 dB) in
   the `signoff run` of commit cfe7e6f, so the fault is caught and its row is off the pending list.

8.4 Held sample kept through reset
   The model changed its held target only on clk edges, so a reset asserted during hold left the sample on its
   outputs until the next rising clk edge. In the macro, reset sets the synchroniser at once, which raises
   cal_mode and amp_rst without waiting for clk, and the outputs collapse to vocm within nanoseconds. The model
   now starts the track decay, with the same TAU, when reset or cal_mode rises, and a falling clk edge starts a
   hold only with both low. Ordinary operation is unchanged. The held values of model_tb over 621 levels at one
   fitted parameter set were identical bit for bit before and after, so the model bench's figures do not move.
   The logic bench now asserts reset 40 ns and 90 ns into a hold, forces the model's cal_mode net 40 ns into a
   hold (the logic raises cal_mode without reset only on a rising clk edge), and starts a calibration with a
   cal_start pulse 40 ns into a hold. The difference must fall to 1/e of the expected held value one TAU after
   the break, and from 12 TAU after it until the next falling edge with both low it must stay within the track
   tolerance of 10 uV, with the common mode within 1 uV of vocm plus its error. A 0.4 V hold needs about 11 TAU
   to come within 10 uV, so 5 TAU would not do. Ordinary holds are then checked again. The check count rose from
   11,222 to 11,337. On the old model 6 of the new checks fail, and the planted fault request_cleared_by_sync
   still gives 71 failures, as before.
