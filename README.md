# Dhavek

Dhavek is a fully differential sample-and-hold macro for a 12-bit SAR converter on IHP SG13G2 at 1.2 V. It
samples at 5 MS/s with bottom-plate timing on 1 pF cap_cmim per side, flips the capacitors around a two-stage
Miller amplifier in hold, and drives the converter's 1 pF per side. At power-up it measures its own amplifier
offset with a StrongARM comparator and sets a signed 6-bit trim code in a current DAC on the first-stage nodes.

## 1 Block diagram

```
            200R        phi1              Cs 1 pF
  inp  ---/\/\/---[ bootsw ]--- xp ---------||--------- sp ---[ refsw phi1e ]--- vocm
                                |                        |
                    [ bootsw phi2 ]                       |    +-------------------------+
                                |                        +--->| in-               outp |---+--- outp  1 pF
                               outp                           |      dhv_core           |   |
                                                         +--->| in+               outn |---+--- outn  1 pF
  inn  (mirror image: xn, sn on in+, phi2 to outn) ------+    | dhv_amp  dhv_trim  bias |   |
                                                              +----------+--------------+   |
                                                    rst_o: outp-outn, a1-a2 |  trim[5:0]    |
  clk ------> dhv_phase --> phi1e phi1 phi2 rst_o                           |               v
  reset, cal_start --> dhv_cal (SystemVerilog) --> trim[5:0], cal_done <----+--- dhv_comp <-+
  ib   ------> dhv_bias --> amplifier and trim DAC currents
```

## 2 Results

Leaf cells are simulated from their xschem netlists with junction areas and estimated wire loads. No block is
drawn yet, so no figure is extracted, and the model is not built yet. Rows that are not met, or not built, are
listed in `signoff/pending`.

The table below gives the specification's rows. The typical column is the nominal tt run, and the worst column is
the worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, where the row has them, its
fixed-seed mismatch samples. Every figure is from the schematic netlists, in the `signoff run
signoff/dhavek.toml` of `.ci/run` on a clean clone of commit 44df161 (verdict SIGNOFF OPEN, 20 minutes on 8
cores).

| row | limit | typical | worst (where) | bench |
|---|---|---|---|---|
| hold_settling (settle.err_mv) | at most 0.8 mV | 0.023 mV | 0.154 mV (ss_cold) | settle |
| offset_trimmed (offset.trimmed_mv) | at most 1.5 mV | | 0.739 mV (tt sample 16) | offset, 20 samples |
| offset_untrimmed, stretch (offset.untrimmed_mv) | at most 20 mV | | 2.29 mV (ff_cold sample 8) | offset, 20 samples |
| cal_offset (cal.offset_mv), input running during calibration | at most 1.5 mV | | 0.760 mV (ff_cold sample 2) | cal, 2 samples |
| cal_code_holds (cal.code_moves) | at most 0 | | 0 (every sample) | cal, 2 samples |
| dc_gain (ol.gain_db) | at least 60 dB | 67.0 dB | 62.8 dB (ff_hot) | ol |
| pm_differential (loop_dm.pm_deg) | at least 50 deg | 70.3 deg | 66.2 deg (ff_cold) | loop_dm |
| pm_cm_first_stage (loop_cm1.pm_deg) | at least 50 deg | 66.3 deg | 60.9 deg (ff_cold) | loop_cm1 |
| pm_cm_output (loop_cm2.pm_deg) | at least 50 deg | 78.4 deg | 72.5 deg (ff_cold) | loop_cm2 |
| startup (startup.err_mv) | at most 20 mV | 3.65 mV | 13.8 mV (ss_cold, 1 us ramp) | startup |
| output_cm (settle.vocm_err_mv) | at most 20 mV | 4.52 mV | 15.0 mV (ss_cold) | settle |
| supply_current (function.idd_ua) | at most 1200 uA, tt | 390 uA | | function |
| function_sfdr (function.sfdr_db) | at least 66 dB, tt | 86.0 dB | | function |
| noise, stretch (noise.held_uv, an estimate) | at most 200 uV rms | 121 uV | 146 uV (ff_hot) | noise |
| sfdr (model.sfdr_db) | at least 66 dB | not built | | model |
| model_match (model.match_mv) | at most 0.5 mV | not built | | model |
| logic_bench, logic_reset | 0 failures, 0 unknown | not built | | logic |
| flow_slack, flow_derate, flow_violations | | not built | | flow |

The project adds its own rows for what the design review found. The main ones are listed below.

| row | limit | typical | worst (where) | bench |
|---|---|---|---|---|
| bootstrap_stress (settle.vgt_peak_v) | at most 1.45 V | 1.02 V | 1.09 V (ff_cold) | settle |
| trim_monotonic (offset.monotonic) | 1 | 1 | 1 | offset |
| trim_step (offset.step_mv) | 0.5 to 0.8 mV | 0.645 mV | 0.558 to 0.759 mV | offset |
| cal_temperature_drift (offset_drift.held_mv) | at most 1.5 mV | 0.450 mV | 0.450 mV (tt) | offset_drift |
| cal_time (cal.done_us) | at most 28 us | 26.8 us | 26.8 us | cal |
| cal_start_with_release (caltest.done_same_us) | at most 27 us | 25.8 us | 25.8 us | caltest |
| cal_start_after_release (caltest.done_late_us) | at most 27 us | 26.0 us | 26.0 us | caltest |
| switch_resistance (bootsw.ron_max_ohm) | at most 150 ohm | 17.5 ohm | 27.6 ohm (ss_hot) | bootsw |
| phase_gap_min, phase_gap_max (phase.gap_min_ns, gap_max_ns) | 0.3 to 1.5 ns | 0.60 to 0.69 ns | 0.41 (ff_cold) to 1.09 ns (ss_hot) | phase |
| comparator_offset (comp_offset.offset_signed_mv, sigma) | at most 20 mV | 5.29 mV | | comp_offset, 20 samples at tt |

The held samples and their spectrum are plotted below, from the record of the function bench in that same run
(tt, schematic). `make sim` redraws the plot from a new run.

![held samples and spectrum](doc/plots/function.png)

## 3 Pins

The macro `dhv_sh` (in `spice/dhv_sh.spice`) has the following pins.

| pin | direction | description |
|---|---|---|
| inp, inn | input | Differential input, 0.6 V common mode, 0.8 Vppd full scale, driven through 200 ohm per side |
| outp, outn | output | Held differential output into 1 pF per side, common mode at vocm. Valid from 60 ns after clk falls until clk rises. At the rising clk edge the outputs are shorted together, so the converter must take its sample before that edge. |
| vocm | input | Output common mode (0.6 V), also the amplifier's input reset level |
| ib | input | Reference current of 10 uA, drawn out of this pin |
| clk | input | 5 MHz, 50 % duty, high for track |
| reset | input | Active high. Assertion is asynchronous, release is synchronised to clk inside the macro. |
| cal_start | input | A rising edge, or a high level at reset release, starts calibration. A pulse of any width counts, and a request made while the internal reset is still held is kept. Ignored after cal_done until reset. |
| cal_done | output | Asserted one clock cycle after the final code is on the trim pins |
| trim[5:0] | output | Trim code in two's complement, held from cal_done until reset |
| vdd, vss | supply | 1.08 to 1.32 V, vss at 0 V |

When cal_start comes with the reset release, cal_done rises 129 clock cycles later (25.8 us at 5 MHz). The macro
samples as usual once cal_done is high.

## 4 Use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy and Matplotlib, and the sign-off command `signoff`. On a fresh machine the two
commands are:

```
make sim      # function bench at typical: calibration, 64 held samples, SFDR, doc/plots/function.png
make check    # own tests, netlists from the schematics, then signoff run on each configuration in signoff/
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
| `benches/` | ngspice testbenches and the held-sample spectrum script |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, planted faults |
| `doc/` | design review, design notes, plots |
