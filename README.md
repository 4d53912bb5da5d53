# Dhavek

Dhavek is a fully differential sample-and-hold macro for a 12-bit SAR converter on IHP SG13G2 at 1.2 V. It
samples at 5 MS/s with bottom-plate timing on 1 pF cap_cmim per side, flips the capacitors around a two-stage
Miller amplifier in hold, and drives the converter's 1 pF per side. The amplifier is compensated through its
cascode sources and through a damped Miller branch to its first-stage nodes. The summing-node switches and the
reset of the amplifier's first-stage nodes have boosted gates referenced to vocm, so they stay on at mid-rail at
1.08 V. At power-up the macro measures its own amplifier offset with a StrongARM comparator and sets a signed
6-bit trim code in a current DAC on the first-stage nodes.

The output common mode is held by a fast loop through the second-stage sinks and a slow loop that sets the fast
loop's DC point, so it stays within a few millivolts of vocm over mismatch at every corner. At the start of track
the bottom plates are parked at vocm before the input switches close, and every boosted gate is lifted only after
its node has reached its reference level. In track the outputs are shorted by a plain pass gate and, outside
calibration, tied to vocm, so that a sample with its input common mode at a rail leaves no wound-up loop to
disturb the next held difference. Inputs at opposite rails keep every switch under 1.45 V. An input common mode
well above vocm (both inputs near vdd, or one at vdd and the other near 0.45 V) still takes the summing-node pass
PMOS past that limit, and leaves the next hold's output common mode 70 to 90 mV off, both on the pending list.
The held noise estimate meets its 200 uV stretch row at tt and at the cold corners only, and is listed as well.

## 1 Block diagram

```
            200R        phi1              Cs 1 pF
  inp  ---/\/\/---[ bootsw ]--- xp ---------||--------- sp ---[ refsw phi1e ]--- vocm
                                +--[ park ]-- vocm       |
                                |                        |
                    [ bootsw phi2 ]                       |    +-------------------------+
                                |                        +--->| in-               outp |---+--- outp  1 pF
                               outp                           |      dhv_core           |   |
                                                         +--->| in+               outn |---+--- outn  1 pF
  inn  (mirror image: xn, sn on in+, phi2 to outn) ------+    | dhv_amp  dhv_trim  bias |   |
                                                              +----------+--------------+   |
                                   rstsw on rst_o: outp-outn-vocm, a1-a2    |  trim[5:0]    |
  clk ------> dhv_phase --> park phi1e phi1 phi2 rst_o                      |               v
  reset, cal_start --> dhv_cal (SystemVerilog) --> trim[5:0], cal_done <----+--- dhv_comp <-+
  ib   ------> dhv_bias --> amplifier and trim DAC currents
```

## 2 Results

The hold amplifier is drawn (`layout/dhv_amp.tcl`) and every bench simulates its Magic extraction (capacitance
only). The other cells are simulated from their xschem netlists with junction areas and estimated wire loads. The
real-number model (`model/dhv_sh_model.sv`) takes its parameters from transistor runs at each corner, the
calibration logic has its own self-checking bench and reset test in Icarus, and it goes through the stock
OpenROAD flow. Rows that are not met are listed in `signoff/pending`. The datasheet (`doc/datasheet.rst`) lists
every row of the specification and of the project, with its typical and worst value and what was simulated.

The table below gives the specification's rows. The typical column is the nominal tt run, and the worst column is
the worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, where the row has them, its
fixed-seed mismatch samples. Every figure is from the `signoff run signoff/dhavek.toml` of `.ci/run` on a clean
clone of commit 7829b50 (extracted amplifier, verdict SIGNOFF OPEN, 2799 s on 8 cores and 304.9 CPU minutes),
and the datasheet's tables and curves were drawn from the same run.

| row | limit | typical | worst (where) | bench |
|---|---|---|---|---|
| hold_settling (settle.err_mv) | at most 0.8 mV | 0.0143 mV | 0.0352 mV (ss_hot) | settle |
| offset_trimmed (offset.trimmed_mv) | at most 1.5 mV | | 0.654 mV (tt sample 3) | offset, 20 samples |
| offset_untrimmed, stretch (offset.untrimmed_mv) | at most 20 mV | | 3.86 mV (ff_cold sample 3) | offset, 20 samples |
| cal_offset (cal.offset_mv), input running during calibration | at most 1.5 mV | | 0.717 mV (tt sample 2) | cal, 2 samples |
| cal_code_holds (cal.code_moves) | at most 0 | | 0 (every sample) | cal, 2 samples |
| dc_gain (ol.gain_db) | at least 60 dB | 67.5 dB | 63.2 dB (ff_hot) | ol |
| pm_differential (loop_dm.pm_deg), read at the crossover | at least 50 deg | 62.8 deg | 61.4 deg (ff_cold) | loop_dm |
| pm_cm_first_stage (loop_cm1.pm_deg), worse of calibration and hold | at least 50 deg | 58.1 deg | 57.7 deg (ff_cold) | loop_cm1 |
| pm_cm_output (loop_cm2.pm_deg), worse of calibration and hold | at least 50 deg | 55.9 deg | 55.4 deg (ff_cold) | loop_cm2 |
| startup (startup.err_mv), reset held, clk low | at most 20 mV | 2.82 mV | 12.1 mV (ss_cold) | startup, whole macro |
| output_cm (settle.vocm_err_mv) | at most 20 mV | 1.15 mV | 5.06 mV (ss_cold) | settle |
| supply_current (function.idd_ua) | at most 1200 uA, tt | 434 uA | | function |
| function_sfdr (function.sfdr_db) | at least 66 dB, tt | 82.3 dB | | function |
| noise, stretch (noise.held_uv, an estimate) | at most 200 uV rms | 175 uV | 214 uV (ff_hot), unmet | noise |
| sfdr (model.sfdr_db), model with this corner's parameters | at least 66 dB | 113.2 dB | 101.5 dB (ss_hot) | model |
| model_match (model.match_mv), 16 shared held samples | at most 0.5 mV | 0.0102 mV | 0.0275 mV (ss_hot) | model |
| logic_bench (logic.failures), 11,337 checks on the model, Icarus | at most 0 | 0 | | logic |
| logic_reset (logic.unknown_outputs), RTL in Icarus | at most 0 | 0 | | logic |
| flow_slack (flow.worst_slack_ns), routed, slow and fast Liberty | at least 0 ns | 0.126 ns (fast, hold) | | flow |
| flow_derate (flow.derate_pct) | at least 5 % | 5 % | | flow |
| flow_violations (flow.violations) | at most 0 | 0 | | flow |

The common-mode loop margins are read twice. In the calibration configuration the summing nodes sit at vocm and
the margin is read at the crossover. In the hold network the summing nodes float on Cs, the opened network can
have a right-half-plane pole, and the margin is 2 asin(dmin/2), where dmin is the closest approach of the return
ratio to -1. The common-mode rows take the worse of the two. The differential row is read at the crossover of the
hold network. Read as 2 asin(dmin/2) it is below 50 deg (37.7 to 40.5 deg over the five corners, dmin 0.65 to
0.69 at 35 to 67 MHz, from the loop_dm records of the same run), because its return ratio passes close to -1
above the crossover.

The held noise is over 200 uV at ss_hot (204.7 uV) and ff_hot (213.8 uV). function_sfdr reads 82.3 dB at tt and
73.4 dB at ss_cold against 66 dB. At 60 ns these figures are the function bench's floor at reltol 1e-3, because
the settle bench puts the settling error of a full-scale step under 0.04 mV at every corner (0.035 mV at worst,
ss_hot), where a -73 dBc harmonic would need about 0.09 mV. These figures come from the CI run of commit 7829b50,
macro with the extracted amplifier.

The project adds its own rows for what the design reviews found. The main ones are listed below, from the same
CI run of commit 7829b50. The refsw, bootsw, phase and comp_offset rows simulate those cells' schematics alone; the
others simulate the macro with the extracted amplifier. rail_same_stress is not met and is on the pending list.

| row | limit | typical | worst (where) | bench |
|---|---|---|---|---|
| output_cm_mismatch (cm_hold.vocm_err_mv) | at most 20 mV | | 12.5 mV (ff_hot sample 1) | cm_hold, 20 samples at each corner |
| output_loop_gain (loop_cm2.cal_dc_db), at 10 Hz | at least 40 dB | 57.4 dB | 53.0 dB (ss_hot) | loop_cm2 |
| hold_memory (settle.memory_mv), +0.4 V after -0.4 V against after +0.4 V | at most 0.8 mV | 0.0015 mV | 0.0021 mV (ff_hot) | settle |
| hold_memory_mismatch, hold_settling_mismatch | at most 0.8 mV | | 0.0065, 0.0123 mV | settle, 10 samples at ss_cold |
| function_sfdr_low_supply (function.sfdr_db) | at least 66 dB | | 73.4 dB (ss_cold) | function at ss_cold |
| hold_cm_error (hold_cm_step.cm_err60_mv) | at most 20 mV | 0.35 mV | 6.81 mV (ff_hot) | hold_cm_step |
| hold_cm_overshoot (hold_cm_step.overshoot_pct), final value 2.7 us after the step | at most 20 % | 16.3 % | 19.9 % (ss_hot) | hold_cm_step |
| rail_stress (rail.vgt_peak_v), each input at 0 V and at vdd | at most 1.45 V | 1.28 V | 1.43 V (ff_hot) | rail |
| rail_memory (rail.memory_mv), +0.4 V right after a rail sample | at most 0.8 mV | 0.0083 mV | 0.0307 mV (ff_cold) | rail |
| rail_same_stress (rail_same.vgt_peak_v), both inputs at one rail, then inp at vdd with inn at 0.45 V | at most 1.45 V | 1.55 V | 1.67 V (ff_cold), unmet | rail_same |
| rail_same_memory (rail_same.memory_mv), +0.4 V right after those samples | at most 0.8 mV | 0.142 mV | 0.482 mV (ss_hot) | rail_same |
| trim_supply_drift (offset_drift.supply_held_mv) | at most 1.5 mV | 0.947 mV | 0.947 mV (tt) | offset_drift |
| cal_temperature_drift (offset_drift.held_mv) | at most 1.5 mV | 0.324 mV | 0.386 mV (ss_hot) | offset_drift |
| startup_clock_high (startup.err_mv), clk following the supply | at most 20 mV | 2.82 mV | 12.1 mV (ss_cold) | startup, whole macro |
| bootstrap_stress (settle.vgt_peak_v) | at most 1.45 V | 1.07 V | 1.15 V (ff_cold) | settle |
| refsw_resistance (refsw.ron_max_ohm) | at most 5000 ohm | 462 ohm | 817 ohm (ss_cold) | refsw |
| refsw_stress (refsw.vgt_peak_v) | at most 1.45 V | 1.22 V | 1.34 V (ss_cold) | refsw |
| trim_step (offset.step_mv) | 0.5 to 0.8 mV | 0.595 mV | 0.566 to 0.632 mV | offset |
| cal_time (cal.done_us) | at most 28 us | 26.8 us | 26.8 us | cal |
| switch_resistance (bootsw.ron_max_ohm) | at most 150 ohm | 17.5 ohm | 27.4 ohm (ss_hot) | bootsw |
| phase_gap_min, phase_gap_max | 0.3 to 1.5 ns | 0.64 to 0.85 ns | 0.43 (ff_cold) to 1.35 ns (ss_hot) | phase |
| comparator_offset (sigma) | at most 20 mV | 5.29 mV | | comp_offset, 20 samples at tt |

The drawn amplifier has its own configuration, `signoff/dhv_amp.toml` (kind analog: zero DRC errors, LVS match,
capacitance extraction, one DC row on the amplifier alone and the planted layout fault). It is 64.4 x 270.2 um
(17,399 um2 in the CI run of commit 7829b50) with 877 fF of wiring capacitance in its extraction. The project's own
measurements of LU.b and of the wide-metal spacing rules (`make rules`) find no violation on it.

![hold amplifier layout](doc/plots/dhv_amp_layout.png)

The held samples and their spectrum are plotted below, from the record of the function bench in the CI run of
commit 7829b50 (tt, extracted amplifier). `make sim` redraws the plot from a new run. The datasheet's other curves (settling of a
full-scale step against the model, loop gains, offset before and after trim) come from the same run through
`make datasheet`, and its supply and common-mode rejection from a `signoff sim` run of the rejection bench,
which has no row and so does not run in CI.

![held samples and spectrum](doc/plots/function.png)

![full-scale step, transistors and model](doc/plots/settling.png)

## 3 Pins

The macro `dhv_sh` (in `spice/dhv_sh.spice`) has the following pins.

| pin | direction | description |
|---|---|---|
| inp, inn | input | Differential input, 0.6 V common mode, 0.8 Vppd full scale, driven through 200 ohm per side |
| outp, outn | output | Held differential output into 1 pF per side, common mode at vocm. Valid from 60 ns after clk falls until clk rises. At the rising clk edge the outputs are shorted together, so the converter must take its sample before that edge. |
| vocm | input | Output common mode (0.6 V), also the amplifier's input reset level. The trim divider draws 1.5 uA from it. In track the outputs are tied to it, which takes about 6 uA on average at ff_hot, with switching peaks near 1 mA together with the park and summing-node switches. |
| ib | input | Reference current of 10 uA, drawn out of this pin |
| clk | input | 5 MHz, 50 % duty, high for track |
| reset | input | Active high. Assertion is asynchronous, release is synchronised to clk inside the macro. While reset is held the summing nodes sit at vocm and the amplifier is shorted, whatever clk does. |
| cal_start | input | A rising edge, or a high level at reset release, starts calibration. A pulse of any width counts, and a request made while the internal reset is still held is kept. Ignored after cal_done until reset. |
| cal_done | output | Asserted one clock cycle after the final code is on the trim pins |
| trim[5:0] | output | Trim code in two's complement, held from cal_done until reset |
| vdd, vss | supply | 1.08 to 1.32 V, vss at 0 V |

When cal_start comes with the reset release, cal_done rises 129 clock cycles later (25.8 us at 5 MHz). The macro
samples as usual once cal_done is high.

## 4 Use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, Magic, the IHP SG13G2 PDK under
`$PDK_ROOT`, OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, Matplotlib and
the klayout module, and the sign-off command `signoff`. On a fresh machine the main commands are:

```
make sim      # function bench at typical: calibration, 64 held samples, SFDR, doc/plots/function.png
make check    # own tests, netlists, amplifier layout, own rule measurements, signoff run on signoff/*.toml
make flow     # calibration logic through the stock OpenROAD flow into build/flow, with its three figures
make datasheet  # datasheet tables and curves from the last signoff run (DATASHEET_RUN, DATASHEET_LABEL)
```

Two longer runs are kept out of CI and their results are recorded in the design notes.

```
make yield      # 200 mismatch samples at 1.08 V, slow, -40 C: trim search, settling, output common mode (yield/)
make crossings  # each block's shortest bench and every whole-macro deck at the crossings, sf and fs included
```

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list `signoff/pending`, which CI prints.

## 5 Files

The repository contains the following folders.

| folder | contents |
|---|---|
| `xschem/` | leaf cells, typed as `CELL.net` and turned into `CELL.sch` by `schgen.py` |
| `spice/` | `dhv_core` (amplifier, trim DAC, bias), `dhv_sh` (the macro), `dhv_cal_io` (logic bridge) |
| `rtl/` | calibration logic `dhv_cal.sv` |
| `model/` | real-number SystemVerilog model of the macro, `dhv_sh_model.sv` |
| `flow/` | OpenROAD flow of the calibration logic: run script, design settings, SDC, tracks and corner report |
| `benches/` | ngspice testbenches, the held-sample spectrum script, the model, logic, flow and yield command benches and their SystemVerilog testbenches |
| `layout/` | Magic script of the hold amplifier, its GDS fix, the layout view and the own rule measurements |
| `signoff/` | sign-off configurations (macro, drawn amplifier, crossings), the locked limits and the pending list |
| `yield/` | the yield configuration and its locked limits |
| `tests/` | tests of the measurement code, planted faults |
| `doc/` | datasheet, design review, design notes, the datasheet's table and curve generators, plots (the layout view is drawn by `make plot-layout`, the function plot by `make sim`, the other curves and tables by `make datasheet`) |
