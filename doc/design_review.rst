.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and what covers them
.. ----------------------------------------------------------------------------

=====================
Dhavek design review
=====================

1 Scope
=======

The plan was reviewed against the requirements before any circuit was drawn. Each finding below was worked as a
concrete case, and the plan was changed where a fix is given. A second reading of the plan added the cases of
section 3. "Not yet" names the work package that brings the missing test.

2 Findings of the plan review
=============================

The findings are listed in the following table.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| R1  | A shorted output keeps the held value on  | serious  | rst_o also shorts a1 to a2, in track and in   | settle bench, alternating full-scale      |
|     | the Miller capacitors, so an alternating  |          | every calibration reset                       | samples (hold_settling); cal bench        |
|     | full-scale sample starts hold far off     |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R2  | Slew rate and bandwidth conflict at       | serious  | Input pair near gm/ID = 15, slew rate taken   | settle at ss_cold (corner run); headroom  |
|     | ss_cold when gm/ID is lowered for slew    |          | from the settling budget                      | figures of the ol bench                   |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R3  | Amplifier benches without the trim DAC's  | serious  | Every amplifier bench simulates dhv_core      | ol, loop_dm, loop_cm1, loop_cm2, startup  |
|     | 63 Iu overstate the first-stage loop      |          | (amplifier, trim at code 0, bias)             |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R4  | The hold connection could be read as      | minor    | Connection table: the inp capacitor between   | settle, cal and function benches          |
|     | positive feedback                         |          | in- and outp, the inn capacitor between in+   | (dhv_sh netlist)                          |
|     |                                           |          | and outn                                      |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R5  | vr1 cannot be probed on an extracted      | minor    | vr1 is a port of dhv_amp                      | startup bench; on the extracted netlist   |
|     | amplifier                                 |          |                                               | not yet (layout package)                  |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R6  | Two's-complement pins on a bit-steered    | serious  | Unit 32 steered by the inverse of trim[5],    | offset bench, row trim_monotonic (codes   |
|     | DAC put code 0 at one end of the range    |          | N = code + 32, first trial N = 32             | -32, -1, 0, +31); logic bench not yet     |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R7  | Bootstrapped gates see more than vdd      | serious  | Bottom plates leave hold at the output common | settle bench, row bootstrap_stress        |
|     | against a floating bottom plate at        |          | mode (rst_o closes before phi2 opens), boost  | (vgt_peak_v); bootsw bench                |
|     | ff_cold                                   |          | held below vdd                                |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R8  | A calibration that never ran passes the   | serious  | cal_start latched; the cal bench prints its   | cal bench (cal_time, cal_offset,          |
|     | cal rows                                  |          | figures only after cal_done rose in time and  | cal_code_holds); caltest bench            |
|     |                                           |          | a trim pin moved before it                    |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R9  | The trim step follows temperature while   | serious  | Iu derived so that Iu / gm1 is constant       | offset_drift bench, row                   |
|     | the code holds                            |          |                                               | cal_temperature_drift (9 mV trimmed at    |
|     |                                           |          |                                               | -40 C read at 125 C, and the reverse)     |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R10 | A live input leaks into calibration       | minor    | phi1 open and bottom plates parked during     | cal bench: the near-Nyquist input runs    |
|     |                                           |          | calibration                                   | through the whole calibration             |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R11 | The trimmed offset misses 1.5 mV at 125 C | serious  | Step held near 0.65 mV by R9; budget written  | offset_trimmed and cal_offset at ss_hot   |
|     | with a step that grows                    |          | at ss_hot with 1/beta                         | and ff_hot (corner run)                   |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R12 | An rhigh nulling resistor loses its zero  | serious  | Changed in design (section 4): the Miller     | loop_dm at every corner                   |
|     | at ff_hot                                 |          | capacitors return to the cascode sources, so  |                                           |
|     |                                           |          | there is no right-half-plane zero to null     |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R13 | The gain-droop SFDR argument was 5 dB     | minor    | Budget a3 below 6.3e-3 /V2 in the closed-loop | function_sfdr at tt; the model's DC sweep |
|     | optimistic                                |          | DC sweep                                      | not yet (model package)                   |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| R14 | Ten calibration transients dominate the   | minor    | Only the logic, rst_o and the comparator      | wall time printed by the CI script        |
|     | CI time                                   |          | switch in calibration                         |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

3 Cases of the second reading
=============================

The following cases were found by reading the plan and the requirements, without simulation.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| S1  | A converter that samples on the rising    | serious  | The output is specified valid from 60 ns      | pin table of the README; the model's      |
|     | clk edge reads a shorted output, because  |          | after clk falls until clk rises, and must be  | return to zero in track is not yet built  |
|     | rst_o shorts outp to outn on that edge    |          | sampled before that edge                      | (pending)                                 |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| S2  | cal_start raised with the release of      | serious  | The start request is set by the cal_start     | caltest bench (cal_start with and 50 ns   |
|     | reset, or just after it, is lost while    |          | level, cleared only by the reset pin, and     | after the release); cal and function      |
|     | the reset synchroniser still holds the    |          | synchronised to clk                           | benches raise cal_start with the release  |
|     | logic                                     |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| S3  | Output common mode read at the end of a   | serious  | output_cm is read at the end of ordinary      | settle bench (vocm_err_mv)                |
|     | stretched 300 ns hold hides a slow loop   |          | 100 ns holds and 100 ns into the stretched    |                                           |
|     |                                           |          | hold                                          |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

4 Changes made during design
============================

The following departures from the plan were made while the circuits were designed. Each was worked through
the same cases as the findings above.

+-------------------------------------------+-----------------------------------------------------------------------+
| change                                    | reason and check                                                      |
+===========================================+=======================================================================+
| Cascode (indirect) Miller compensation    | A triode MOS in series with Cc at a1 cannot track 1/gm2 at 1.08 V:    |
| in place of a triode-MOS nulling resistor | its gate would have to sit below ground at ss_cold. Returning Cc to   |
| (R12)                                     | the cascode sources removes the zero. loop_dm runs at every corner.   |
+-------------------------------------------+-----------------------------------------------------------------------+
| loop_cm1 and loop_cm2 open their loop     | In hold the summing nodes follow the output common mode through Cs,   |
| in the calibration configuration and in   | and with one loop opened the rest of the circuit can have a right-    |
| the hold network, and report the worse    | half-plane pole, where a margin read at crossover is not valid. The   |
|                                           | hold margin is the closest approach of the return ratio to -1, and    |
|                                           | hold_cm_step gives the closed loops a vocm step in hold (F2).         |
+-------------------------------------------+-----------------------------------------------------------------------+
| startup ramps the supply with reset held, | In hold the floating summing nodes were kicked to 1.14 V by the       |
| with clk low and with clk high            | ramp, a 31 mV error. Reset now parks the analog part as in            |
|                                           | calibration whatever clk does, and the whole macro with its logic is  |
|                                           | ramped in both cases (F6).                                            |
+-------------------------------------------+-----------------------------------------------------------------------+
| Boosted NMOS switches (dhv_refsw) beside  | CMOS gates at mid-rail read 17 to 33 k ohm at ss_cold and left the    |
| the phi1e and rst_o transmission gates,   | outputs unreset in track. The boosted gates sit near vocm + 0.85 vdd. |
| reset boost held off in calibration       | In calibration the outputs rail before rst_o closes, so the reset     |
|                                           | booster follows rst_boost, which stays low from cal_mode until the    |
|                                           | first hold after it. The refsw, settle, phase and cal benches cover   |
|                                           | it.                                                                   |
+-------------------------------------------+-----------------------------------------------------------------------+
| Miller branch, 1 pF and 1 kohm, from each | Noise bench read an idle amplifier. In hold the loop rang near 150    |
| output to a1, a2, and 1 pF across the     | MHz. noise, loop_dm, hold_cm_step (design notes 1.14)                 |
| outputs                                   |                                                                       |
+-------------------------------------------+-----------------------------------------------------------------------+
| function_sfdr's fall with the Miller      | First read as a slew-limited harmonic. At reltol 1e-4 the deck        |
| branch is the bench's floor               | reads 103.0 dB (tt) and 95.8 dB (ss_cold); settle bounds the step     |
|                                           | error at 0.035 mV (design notes 4.13)                                 |
+-------------------------------------------+-----------------------------------------------------------------------+

5 Faults at the low supply edge
===============================

The landed circuit was simulated at the corners named below. Every locked row had passed at five corners on the
schematic, but the macro did not hold the right value at 1.08 V, slow, -40 C. The faults are listed in the
following table.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| F1  | dhv_tgate reads 17.4 kohm at 0.6 V and    | serious  | dhv_refsw: a boosted NMOS switch, its gate    | hold_memory at every corner and over ten  |
|     | 33.4 kohm at 0.575 V at ss_cold. The      |          | lifted to vocm plus the boost, in parallel    | samples at ss_cold; refsw_resistance,     |
|     | outputs are not reset in track, and a     |          | with the CMOS gate, for the phi1e and rst_o   | refsw_stress; function_sfdr_low_supply    |
|     | +0.4 V sample held after -0.4 V reads     |          | switches (section 6)                          |                                           |
|     | 14.3 mV low (settle, ss_cold). The        |          |                                               |                                           |
|     | function bench gives 35.5 dB SFDR there   |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F2  | Both common-mode loops ring in the hold   | serious  | The common-mode loops redesigned together in  | pm_cm_first_stage and pm_cm_output as the |
|     | network: output CM, Cs, input CM, tail    |          | the hold network (section 6 and the design    | worse of calibration and hold;            |
|     | and a1/a2 form a positive path. Hold      |          | notes)                                        | hold_cm_error, hold_cm_overshoot          |
|     | margins 24 to 37 deg by the modulus       |          |                                               |                                           |
|     | margin; a 20 mV vocm step overshoots 32   |          |                                               |                                           |
|     | to 44 %                                   |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F3  | Output CM 7.06 to 21.10 mV over 20        | serious  | Output loop gain raised and its mirror sized  | output_cm_mismatch (ten samples at        |
|     | samples at ss_cold; XME7 (0.5 x 0.5 um)   |          | for matching                                  | ss_cold)                                  |
|     | mirrored 26 times, 30 dB of loop gain     |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F4  | The trim step follows the supply: 0.566   | minor    | The replica unbalance is divided from vocm    | trim_supply_drift (trim at 1.08 V, read   |
|     | mV at 1.08 V, 0.730 mV at 1.32 V, so a    |          | instead of vdd                                | at 1.32 V, and the reverse)               |
|     | code found at 1.08 V is 2.88 mV off at    |          |                                               |                                           |
|     | 1.32 V (offset_drift, tt)                 |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F5  | loop_dm put 150 ohm where the phi2 switch | minor    | dhv_bootsw held closed, its boost capacitor   | loop_dm                                   |
|     | is                                        |          | given its DC level through 1 Gohm             |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F6  | With clk low at power-up the summing      | minor    | While reset is held the calibration logic     | startup (clk low) and startup_clock_high, |
|     | nodes float in hold and take a 31 mV      |          | parks the analog part with cal_mode and       | whole macro with its logic; reset_parks   |
|     | error                                     |          | amp_rst high, whatever clk does               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

In `signoff run signoff/dhavek.toml` on commit 9bab83c, with the amplifier extracted, every row named above is
met except hold_cm_overshoot (25.4 % at ff_cold against 20 %), which is on the pending list. Its excess is a slow
hump from the output loop's lag doublet, not ringing, and both common-mode loops keep 52 deg or more in hold. The
repairs are described in the design notes (1.7, 1.8, 1.9, 1.10, 1.12 and 2.5).

settle.err_mv compares a hold with its own final value, so it could not see F1. The settle bench now also holds the
same +0.4 V input after a -0.4 V and after a +0.4 V sample (hold_memory) and prints the held value against the
sampled input as gain_error_pct.

6 Review of the fixes for F1 and F2
===================================

The proposed fixes were given, with the requirements and the plan, to a reviewer who had no part in them. The
proposal for F1 was a vocm-referenced bootstrapped NMOS in place of dhv_tgate. The proposal for F2 was a longer tail,
a wider control range for the first-stage loop, the output loop's crossover at a third of the first loop's, and the
hold network judged by the modulus margin. The cases below were worked by hand and in scratch decks at the corners
named.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| V1  | The tail has 170 mV at ss_cold, 48 mV     | serious  | The longer tail was dropped                   | loop_cm1 in hold                          |
|     | above Vdsat, and the pair sits at 95 mV   |          |                                               |                                           |
|     | against 115 mV. L = 2 um lowers its gds   |          |                                               |                                           |
|     | by 18 %, and loop 1 in hold moves only    |          |                                               |                                           |
|     | from 32.8 to 35.3 deg (modulus)           |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V2  | A loop 2 slowed 3.3 times falls to 20.7   | serious  | The loops are designed together in the hold   | loop_cm1, loop_cm2, output_cm             |
|     | dB and 33 mV of output CM error, and the  |          | network, not by separating bandwidths         |                                           |
|     | loops still cross together in hold. A     |          |                                               |                                           |
|     | pole on cmg2 takes loop 1 in hold to      |          |                                               |                                           |
|     | -14 deg                                   |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V3  | Loop 2's gain rises again from 60 to 160  | serious  | The high-frequency path removed               | loop_cm2 prints the closest approach in   |
|     | MHz, so the closest approach to -1 is     |          |                                               | hold (hold_closest)                       |
|     | 0.52 even in calibration (30 deg)         |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V4  | In calibration the outputs rail (1.29 V   | serious  | The rst_o booster is held off while cal_mode  | refsw_stress; settle.vgt_peak_v           |
|     | and 0.0 V at ff_cold) before rst_o        |          | is high, so calibration resets through the    |                                           |
|     | closes, so a gate near 1.55 V would see   |          | CMOS path alone (800 ns of reset)             |                                           |
|     | over 1.45 V                               |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V5  | A switch whose phase is high from         | minor    | The CMOS gate in parallel defines the node    | startup, startup_clock_high               |
|     | power-up is never boosted (0.76 V gate    |          | until the first clocked cycle                 |                                           |
|     | at ss_cold after 15 us)                   |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V6  | The boosted gate droops while phi1e is    | minor    | None needed, the CMOS path holds the level;   | refsw bench prints the resistance after   |
|     | held for 26 us in calibration (1.41 to    |          | the resistance is still under 5 kohm          | 26 us on                                  |
|     | 1.21 V at ss_hot)                         |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V7  | A hold-network AC deck with 1 Gohm DC     | minor    | The hold benches print their operating point  | loop_cm1, loop_cm2                        |
|     | paths can sit on a dead operating point   |          | and the claim of no dead state is limited to  |                                           |
|     | (outputs 0 V, a1 1.03 V)                  |          | track and calibration, which start hold       |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

The reviewer found no fault in the modulus-margin method: 2 asin(dmin/2) never exceeds the phase margin, and with a
decaying closed-loop step it stays valid when the opened network has a right-half-plane pole. Charge injection at
the opening of phi1e was estimated at 1 to 2 mV common mode and 0.04 mV differential, and the added switch
capacitance changes the feedback factor by under 1 %.

7 Faults of the drawn-amplifier macro
=====================================

The macro with the extracted amplifier, every locked row met at five corners, was simulated beyond its rows:
mismatch samples of the settle deck at the four outer corners, the function deck at ss_cold with mismatch, the
short benches at the skewed process corners and inputs beyond full scale. Settling, hold memory and SFDR held
everywhere. The faults found are listed in the following table.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| F7  | Output CM 7.4 to 21.8 mV below vocm over  | serious  | A slow second path of the output loop sets    | output_cm_mismatch, 20 samples at each of |
|     | ten settle samples at ff_hot (mean 13.6,  |          | XME8's DC current; the fast pair is smaller   | the five corners (cm_hold);               |
|     | sigma 4.6 mV); make yield sample 74 reads |          | and the averager bypass larger (design notes  | output_loop_gain; make yield prints each  |
|     | 21.4 mV at ss_cold. The systematic part   |          | 1.13, section 8)                              | sample's output CM and a share over all   |
|     | runs from +6.0 (ss_cold) to -12.9 mV      |          |                                               | four figures                              |
|     | (ff_hot), and output_cm_mismatch ran only |          |                                               |                                           |
|     | at ss_cold                                |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F8  | With inputs toward the rails the phi1e    | serious  | Boosted gates lifted only after their nodes   | rail_stress and rail_memory at every      |
|     | switch sees 1.512 V and the reset switch  |          | reach the reference: rst_boost delayed, park  | corner (rail bench, samples at the rails) |
|     | 1.494 V gate to terminal at ff_cold, over |          | switches hold the bottom plates at vocm       |                                           |
|     | 1.45 V. rst_boost lifts with rst_o, and   |          | before phi1, phi1e_boost follows phi1,        |                                           |
|     | the bottom plates jump after the summing- |          | booster ground switches widened (design notes |                                           |
|     | node gate is boosted                      |          | 2.6, section 9)                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F9  | At fs, 1.08 V, -40 C the settle and       | serious  | The simulator, not the circuit: every DC      | make crossings with sf and fs at 1.08 and |
|     | hold_cm_step decks stop with "Transient   |          | method fails on the deck's form (each .meas   | 1.32 V, -40 and 125 C, every block's      |
|     | op failed", although a plain .op of the   |          | probe adds a source), and two latches parked  | shortest bench and every whole-macro deck |
|     | same circuit converges                    |          | by cal_mode and comp_clk have no defined      |                                           |
|     |                                           |          | start. The whole-macro decks start with gmin  |                                           |
|     |                                           |          | stepping and set both latches (design notes   |                                           |
|     |                                           |          | 6.4)                                          |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F10 | The model keeps a held sample when reset  | minor    | The model decays with TAU on reset or         | logic_bench: reset and cal_mode mid-hold, |
|     | or cal_mode rises mid-hold, while the     |          | cal_mode and holds only when both are low     | 11,337 checks                             |
|     | macro's outputs collapse to vocm          |          | (design notes 8.4)                            |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| F11 | dhv_tgate is listed in four               | minor    | Removed; the bottom plates are parked by      | every netlist of the macro                |
|     | configurations but instantiated nowhere   |          | dhv_park, an NMOS alone (section 9)           |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

8 Review of the output common-mode loop proposal
================================================

The proposal for F7 was given, with the requirements and the plan, to a reviewer who had no part in it: keep the
fast path, make XME8 a plain diode, and add a slow five-transistor amplifier driving an NMOS sink on cmo2. The
cases below were simulated on the schematic at the five corners. The loop that was built follows the fixes.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| V8  | The loop needs current into cmo2 at every | serious  | The slow path sets XME8's DC current through  | output_cm, output_cm_mismatch,            |
|     | corner (2.0 uA at tt, 4.8 at ss_cold),    |          | a replica diode (XMG2) fed by a PMOS source,  | hold_cm_error                             |
|     | but the slow device can only sink, and at |          | a two-way actuator of 4.7 to 6.4 uA with its  |                                           |
|     | its lowest gate level it still sinks 0.3  |          | range centred                                 |                                           |
|     | to 4.8 uA. The output CM sits 38 to 52 mV |          |                                               |                                           |
|     | high, hold_cm_error reads 53 to 67 mV     |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V9  | Re-centring by narrowing XME8 lowers the  | serious  | XME8 keeps its size and its lag coupling      | pm_cm_output, hold_cm_overshoot           |
|     | cmo2 conductance: the crossover rises to  |          | (XRE1, XCE1); only its DC current moves       |                                           |
|     | 12 to 17 MHz and the hold margin falls to |          |                                               |                                           |
|     | 45 to 49 deg, overshoot 21 to 27 %        |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V10 | The slow amplifier's gain was 23 to 31 dB | serious  | The slow source's gate voltage equals the     | output_loop_gain (at least 40 dB);        |
|     | and its output sat away from the mirror   |          | mirror diode's by design (yslow within 30 mV  | ol.output_cm_error_mv                     |
|     | diode, leaving -6.0 to +8.9 mV of         |          | of df at every corner); loop DC gain 53 to 61 |                                           |
|     | systematic output CM                      |          | dB                                            |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V11 | The slow path averages the whole clock    | serious  | A 6 us run checked the cm_hold readings       | cm_hold, hold_cm_step (design notes 1.13) |
|     | period and settles over microseconds, so  |          | (within 0.54 mV); hold_cm_step reads its      |                                           |
|     | a reading at 1.4 us or a step's final     |          | final value 2.7 us after the step             |                                           |
|     | value at 300 ns is not the steady state   |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

The reviewer found no second stable state in start-up (startup at tt and ff_hot), a small wind-up of the slow node in
calibration (1.6 mV at the end of a reset) and no effect of the gate capacitor's leakage (0.2 mV at ff_hot). It did
not run the extracted netlist, mismatch samples or the skewed corners.

9 Review of the rail repair
===========================

The repair of F8 (design notes 2.6) adds two phases and the park switches, so it was given, with the requirements
and the plan, to a reviewer who had no part in it. The cases were simulated with scratch decks at the five
corners, extracted amplifier and schematic switches.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| V12 | Leaving calibration closes phi1 at once   | serious  | The park chain starts from phi1e_core and     | phase_calibration; the case was run once  |
|     | under a boosted summing-node switch, with |          | cal_b, so park stays closed in calibration,   | as a scratch deck, not kept as a row      |
|     | no park before it, and park is held only  |          | and phi1e_boost waits for boost_ready once    |                                           |
|     | for the first nanoseconds of calibration. |          | cal_mode falls (design notes 2.7). The same   |                                           |
|     | With the inputs swapped at the rails      |          | case reads 1.04 to 1.15 V                     |                                           |
|     | during calibration, xs3 sees 1.563 V at   |          |                                               |                                           |
|     | ff_cold (1.449 to 1.518 V elsewhere)      |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V13 | The park transmission gate's PMOS sees    | serious  | The park switch is an NMOS alone (dhv_park),  | rail_stress                               |
|     | 1.505 V at ff_cold: the falling phi1 gate |          | and rail.vgt_peak_v includes it (1.08 to 1.32 |                                           |
|     | kicks the floating bottom plate 0.19 V    |          | V)                                            |                                           |
|     | below ground at the start of hold, and    |          |                                               |                                           |
|     | rail.vgt_peak_v left the park devices out |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V14 | With both inputs at the same rail the     | serious  | None kept: dropping the pass-pair PMOS did    | rail_same_stress (pending)                |
|     | summing nodes sit near 2 vocm - vin in    |          | not lower it (design notes 2.7). It needs     |                                           |
|     | hold, the outputs fall toward ground, and |          | summing nodes that do not follow the input    |                                           |
|     | devices of xs3 and of the reset switch    |          | common mode, or the outputs held at vocm      |                                           |
|     | see 1.55 to 1.72 V                        |          | before the reset boost. Listed as pending     |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V15 | Park and the unboosted phi1e pass pair    | minor    | The claim corrected; the late boost, not the  | rail_stress                               |
|     | are too slow at the slow corners (35 ns   |          | park, keeps xs3 under 1.45 V                  |                                           |
|     | against 5 ns of park at ss_cold), so the  |          |                                               |                                           |
|     | note's claim that the jump at phi1 is at  |          |                                               |                                           |
|     | most vdd - vocm was false                 |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

The reviewer found no fault in the track settling (33 uV at ff_hot against 0.4 mV), in the park's charge injection
(rail_memory at most 0.051 mV) or in the gaps between park, phi1 and phi2 (park opens 0.72 to 1.85 ns before phi1
closes). It also saw that with reset held through start-up the summing-node boost is never charged, so the first
calibration after power-up runs with that switch unboosted. The cal rows, which start the same way, are met, so
no change was made.

10 Review of the one-rail repair
================================

The third attempt at rail_same_stress (design notes 2.8: the reset switch split into dhv_rstsw, and a clamp on
each summing node) was given, with the requirements and the plan, to a reviewer who had no part in it. The cases
were simulated with scratch decks at the five corners (nominal, extracted amplifier, schematic switches), and the
stress of every device of the flattened netlist was computed from the saved node voltages.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| V16 | The phase generator's delay stages        | serious  | A rebuild on a branch meets 1.18 to 1.42 V    | pending (phase_overstress); the row       |
|     | overshoot the rails every cycle. Their    |          | but lost two CI runs to timestep too small,   | phase_stress comes with the repair        |
|     | long-channel drivers, switched by fast    |          | so it is not merged (design notes 2.9)        |                                           |
|     | edges, kick their outputs to -0.48 and    |          |                                               |                                           |
|     | +1.77 V at ff_cold, and 23 of its devices |          |                                               |                                           |
|     | see 1.45 to 1.81 V (1.65 V at tt). Found  |          |                                               |                                           |
|     | while saving every node of rail_same, and |          |                                               |                                           |
|     | again by the reviewer                     |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V17 | inp at vdd with inn at 0.40 to 0.55 V:    | serious  | None kept. The clamp cannot supply 0.4 pC in  | rail_same_stress, which now includes the  |
|     | the saturated amplifier leaves sp at 0.15 |          | a nanosecond. Open ways: phi1e closing before | case (pending)                            |
|     | V in hold, rst_o shorts the outputs while |          | rst_o, or a pass PMOS whose off gate sits     |                                           |
|     | phi2 is still closed, and sp falls to     |          | below vdd (design notes 2.8)                  |                                           |
|     | -0.23 V. The phi1e pass PMOS sees 1.544 V |          |                                               |                                           |
|     | at ff_hot with the clamp, 1.854 V at      |          |                                               |                                           |
|     | ff_cold without it                        |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V18 | After a sample with the input common mode | serious  | None yet. Anti-windup on the output common-   | rail_same_memory (pending)                |
|     | near vdd the output common-mode loop is   |          | mode loop, or a common-mode restore in track  |                                           |
|     | wound up, and the next +0.4 V sample      |          |                                               |                                           |
|     | holds 1 to 3.7 mV off with its output     |          |                                               |                                           |
|     | common mode 130 to 300 mV high. It was    |          |                                               |                                           |
|     | already in the circuit before this change |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V19 | The clamp conducts at the start of hold   | minor    | The clamp is removed                          | settle at ff_hot with and without it, a   |
|     | at ff_hot, where a full-scale step pulls  |          |                                               | scratch run of the review                 |
|     | a summing node to 0.17 V for a            |          |                                               |                                           |
|     | nanosecond: the held value shrinks by     |          |                                               |                                           |
|     | 0.62 mV at 0.6 V differential (a3 about   |          |                                               |                                           |
|     | -1.25e-3 /V2), which the model's DC sweep |          |                                               |                                           |
|     | cannot see                                |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V20 | rail_memory was not judged in a single-   | minor    | as_printed on the rail bench; rail_same now   | rail_memory, rail_same_memory             |
|     | corner signoff sim (the figure looked too |          | prints memory_mv                              |                                           |
|     | small for mV), and rail_same declared a   |          |                                               |                                           |
|     | memory figure that its deck did not print |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V21 | rail_same_stress stayed on the pending    | minor    | Removed, then listed again once the clamp was | signoff/pending                           |
|     | list while met                            |          | withdrawn                                     |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V22 | With the clamp, the seven-cycle cm_hold   | minor    | The clamp is removed, and the reviewer's runs | output_cm_mismatch                        |
|     | deck stopped with 'timestep too small' at |          | of the circuit without it finish. Holds 4 and |                                           |
|     | 1.005 us in ss_hot sample 2, just past    |          | 5 against 4 to 7 differ by 0.14 mV in sample  |                                           |
|     | the end of the five-cycle deck, so the    |          | 1                                             |                                           |
|     | shorter deck stepped around it            |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

The reviewer found no fault in calibration at ss_cold and ff_cold (offset 0.162 and 0.233 mV, the code held,
reference switches at most 1.158 V), with both inputs at 0 V followed by +0.4 V (memory at most 0.02 mV), with inp
at 0 V and inn at 0.7 to 0.9 V, or in the unboosted output reset at ss_cold (0.31 and -1.67 mV of differential
output left at the end of track). It also saw the boosted NMOS gates reach 1.57 to 1.78 V against the bulk. That is
not counted as a fault: the gate is boosted only while its channel is formed at vocm, so the oxide sees the gate
against the channel, and the device is off with its gate at ground. Not run by the review: cal at tt, ss_hot and
ff_hot, calibration with inputs at the rails, start-up from a supply ramp, mismatch runs of the stress and memory
cases.

11 Review of the output tie to vocm
===================================

The output tie of design notes 2.10 changes the reset of the plan (R1, R7), so it was given, with the requirements
and the plan, to a reviewer who had no part in it, on commit a9f4e37 (tie closed whenever rst_o is high). The
cases were run with `signoff sim` at the five corners (nominal, extracted amplifier, schematic switches) and with
scratch copies of those run folders, against the same tree with the reset cell of commit 7dae0e9.

+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| id  | failing case                              | severity | fix                                           | covered by                                |
+=====+===========================================+==========+===============================================+===========================================+
| V23 | The startup deck holds reset through the  | serious  | The tie is held open while cal_mode is high   | startup; the dead-loop case at tt reads   |
|     | run, so rst_o stays high and the tie      | for the  | (commit e60512b). Calibration resets and      | 552.8 mV again, a scratch run             |
|     | pinned the outputs. With the output loop  | bench    | start-up under reset run the loop free        |                                           |
|     | killed (cmg2 at ground, or yslow at       |          |                                               |                                           |
|     | ground) startup read 42.3 mV at tt        |          |                                               |                                           |
|     | against 552.8 mV before the tie, so the   |          |                                               |                                           |
|     | row lost 13 to 16 times its sensitivity   |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V24 | The windup is only partly cured: the      | minor    | None yet. Reset sinkg to ref8 and hold the    | rail_cm_windup (pending)                  |
|     | output common mode at the end of the      | against  | slow path in track, inside the amplifier      |                                           |
|     | first hold after a rail sample reads 87   | the rows | when it is redrawn                            |                                           |
|     | to 100 mV off vocm (250 to 290 mV         |          |                                               |                                           |
|     | before), and 39 mV one hold later at tt   |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+
| V25 | The output common mode spreads more over  | minor    | None. The figure is rerun at the five corners | output_cm_mismatch                        |
|     | mismatch: at ss_cold over 20 samples the  |          | and recorded                                  |                                           |
|     | sigma of the end-of-hold error rose from  |          |                                               |                                           |
|     | 1.37 to 1.76 mV and the worst from 5.12   |          |                                               |                                           |
|     | to 6.67 mV, and settle at ss_cold read    |          |                                               |                                           |
|     | 4.69 against 3.21 mV                      |          |                                               |                                           |
+-----+-------------------------------------------+----------+-----------------------------------------------+-------------------------------------------+

The reviewer found no fault in the tie's timing against phi2 (it opens 0.48 to 1.07 ns before phi2 closes and
closes 0.39 to 0.92 ns before phi2 opens, with no overlap), in the held value (settle at five corners and ten
samples at tt as before), in the stress of the tie devices (at most 1.36 V in rail_same), in the supply current
(435.7 against 434.3 uA at tt) or in the first-stage common mode at start-up. The vocm pin now carries -6.1 to
+6.0 uA on average in track, against -2.2 to -3.8 uA, with peaks of -946 and +255 uA at ff_hot against -640 and
+156 uA. rail_same_stress was still missed on the phi1e pass PMOS (V17). Not run by the review: cal, hold_cm_step,
noise, loop_cm2, function, the phase bench, mismatch runs of rail_same, the skewed crossings and a vocm source with
a real impedance.
