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
| with the amplifier inputs held at vocm    | and with one loop opened the rest of the circuit has a right-half-    |
| through 200 ohm, as in calibration        | plane pole, so double injection reads 180 deg at DC. The closed hold  |
|                                           | network was checked by a 20 mV vocm step in a scratch transient of    |
|                                           | the loop_dm network (uncommitted tree, outside CI), which settled in  |
|                                           | about 100 ns at the five corners. Its CI case is on the pending list. |
+-------------------------------------------+-----------------------------------------------------------------------+
| startup ramps the supply in track (reset  | In hold the floating summing nodes were kicked to 1.14 V by the       |
| switches closed, inputs at vocm)          | ramp, a 31 mV error. The bench covers a supply ramp with clk high. A  |
|                                           | ramp with clk low is not covered yet and is on the pending list.      |
+-------------------------------------------+-----------------------------------------------------------------------+
| Boosted NMOS switches (dhv_refsw) beside  | CMOS gates at mid-rail read 17 to 33 k ohm at ss_cold and left the    |
| the phi1e and rst_o transmission gates,   | outputs unreset in track. The boosted gates sit near vocm + 0.85 vdd. |
| reset boost held off in calibration       | In calibration the outputs rail before rst_o closes, so the reset     |
|                                           | booster follows rst_boost, which stays low from cal_mode until the    |
|                                           | first hold after it. The refsw, settle, phase and cal benches cover   |
|                                           | it.                                                                   |
+-------------------------------------------+-----------------------------------------------------------------------+
