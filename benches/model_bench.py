#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py   model parameters from transistors, then the model's figures
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from held_spectrum import DataError, falling_edges, held_samples, read_table, sfdr_db
from model_fit import FitError, fit_line, fit_settling, fit_transfer, worst_difference
from spice_deck import SimulationError, deck, figures, simulate, trim_replacements, write_spiceinit

PERIOD = 200e-9
FIRST_HOLD = 100e-9
HOLD_READ = 60e-9
STOP_MARGIN = 10e-9

# ---- input sequences ------------------------------------------------------------
# A warm-up sample, a fitting part whose first hold is the full-scale step
# for the settling fit, then the shared sequence that model_match judges.
# The warm-up is kept because the first hold after the operating point
# settles differently (design notes 4.10).
WARM_UP = [0.0]
FITTING = [0.4, -0.4, 0.2, -0.2, 0.0]
SHARED = list(np.round(np.random.default_rng(5).uniform(-0.4, 0.4, 16), 4))

RECORD_LENGTH = 4096
RECORD_CYCLES = 2039
RECORD_AMPLITUDE = 0.4

MODEL_SOURCES = ["benches/model_tb.sv", "model/dhv_sh_model.sv", "rtl/dhv_cal.sv"]


class BenchError(Exception):
    pass


# ---- transistor decks ---------------------------------------------------------------

def level_source(levels):
    """PWL of the differential drive: level k stands from mid-hold k-1 to mid-hold k."""
    if len(levels) < 1:
        raise BenchError("no level to hold")
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels[1:]):
        change = (150 + 200 * index) * 1e-9
        points += [f"{change - 0.5e-9:.4e} {levels[index]}", f"{change + 0.5e-9:.4e} {level}"]
    return "vdiff   drive 0  pwl(" + " ".join(points) + ")"


def stop_time(count):
    """End of the transient, just past the read of the last hold."""
    if count < 1:
        raise BenchError("no level to hold")
    return FIRST_HOLD + (count - 1) * PERIOD + HOLD_READ + STOP_MARGIN


# ---- model runs -----------------------------------------------------------------------

def run_model(root, folder, name, parameters, levels):
    """Compile the model's bench with these parameters and hold the levels."""
    folder = Path(folder)
    levels_path = folder / f"{name}_levels.txt"
    held_path = folder / f"{name}_held.txt"
    np.savetxt(levels_path, np.asarray(levels, dtype=float), fmt="%.9e")
    binary = folder / f"{name}.vvp"
    options = [f"-Pmodel_tb.{key}={value:.9e}" for key, value in parameters.items()]
    sources = [str(Path(root) / source) for source in MODEL_SOURCES]
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *options, *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+levels={levels_path}", f"+held={held_path}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed, see {name}.log")
    found = figures(run.stdout, ["code", "samples", "done_us"])
    if found["samples"] != len(levels):
        raise BenchError(f"the model held {found['samples']:.0f} of {len(levels)} levels")
    held = np.loadtxt(held_path, ndmin=2) if len(levels) else np.zeros((0, 3))
    if held.shape != (len(levels), 3):
        raise BenchError(f"{held_path.name} holds {held.shape} values")
    return found, held


# ---- bench ------------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        vocm = float(os.environ["SIGNOFF_VOCM"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: {error} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    folder = Path(folder)
    write_spiceinit(folder, root)

    try:
        # ---- closed-loop transfer, offset and trim step by DC ----------------------
        text = deck(root / "benches/model_dc.sp", root, header, netlist)
        found = figures(simulate("model_dc", text, folder), ["step_mv", "sweep_cm_mv"])
        step_mv, sweep_cm_mv = found["step_mv"], found["sweep_cm_mv"]
        sweep, (transfer,) = read_table(folder / "model_dc.dat", 1)
        offset, _, a3 = fit_transfer(sweep, transfer)
        if not 0.1 < step_mv < 5:
            raise BenchError(f"trim step of {step_mv:.4g} mV")

        # ---- code that the model's calibration finds -------------------------------
        # A 0.5 ns output step keeps the reads at 60 ns on the model's time grid.
        parameters = {"VOCM": vocm, "OFFSET": offset, "TRIM_STEP": step_mv * 1e-3, "A3": a3, "TIME_STEP": 0.5}
        calibration, _ = run_model(root, folder, "model_calibration", parameters, [])
        code = int(calibration["code"])

        # ---- held values on transistors at that code ---------------------------------
        levels = WARM_UP + FITTING + SHARED
        replace = trim_replacements(code) + [
            (r"^vdiff\s+drive\s+0\s+pwl\(.*\)$", level_source(levels)),
            (r"^tran 1n 5u$", f"tran 1n {stop_time(len(levels)):.4e}"),
        ]
        text = deck(root / "benches/model_tran.sp", root, header, netlist, replace)
        simulate("model_tran", text, folder)
        time, (difference, common, clock) = read_table(folder / "model_tran.dat", 3)
        held = held_samples(time, clock, difference, 0.0, len(levels), HOLD_READ, vdd / 2)
        held_common = held_samples(time, clock, common, 0.0, len(levels), HOLD_READ, vdd / 2)

        # ---- gain, hold offset, settling and common mode --------------------------------
        first, shared = len(WARM_UP), len(WARM_UP) + len(FITTING)
        fitting = np.asarray(FITTING)
        hold_offset_total, gain = fit_line(fitting, held[first:shared] - a3 * fitting ** 3)
        hold_offset = hold_offset_total - (offset + code * step_mv * 1e-3)
        edge = falling_edges(time, clock, vdd / 2)[first]
        window = (time >= edge) & (time <= edge + HOLD_READ)
        delay, tau, slew, settling_rms = fit_settling((time[window] - edge) * 1e9, difference[window], held[first])
        cm_error = float(np.mean(held_common[first:]))

        # ---- the model on the shared sequence and on the record --------------------------
        parameters.update({"GAIN_ERROR": gain - 1, "HOLD_OFFSET": hold_offset, "DELAY": delay, "TAU": tau, "SLEW": slew,
                           "CM_ERROR": cm_error})
        phase = 2 * np.pi * RECORD_CYCLES * np.arange(RECORD_LENGTH) / RECORD_LENGTH
        record = RECORD_AMPLITUDE * np.sin(phase + 0.3)
        found, model_held = run_model(root, folder, "model_record", parameters, levels + list(record))
        if int(found["code"]) != code:
            raise BenchError(f"the model calibrated to code {found['code']:.0f}, the transistors ran {code}")
        match = worst_difference(model_held[shared:len(levels), 1], held[shared:])
        sfdr = sfdr_db(model_held[len(levels):, 1], RECORD_CYCLES)
    except (SimulationError, DataError, FitError, BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {sfdr:.4f}")
    print(f"match_mv = {match * 1e3:.6f}")
    print(f"code = {code}")
    print(f"offset_mv = {offset * 1e3:.6f}")
    print(f"step_mv = {step_mv:.6f}")
    print(f"hold_offset_mv = {hold_offset * 1e3:.6f}")
    print(f"gain_error_pct = {(gain - 1) * 100:.6f}")
    print(f"a3_per_v2 = {a3:.6e}")
    print(f"delay_ns = {delay:.4f}")
    print(f"tau_ns = {tau:.4f}")
    print(f"slew_v_per_us = {slew * 1e3:.4f}")
    print(f"settling_fit_rms_mv = {settling_rms * 1e3:.4f}")
    print(f"cm_error_mv = {cm_error * 1e3:.4f}")
    print(f"sweep_cm_mv = {sweep_cm_mv:.4f}")
    print(f"cal_done_us = {found['done_us']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
