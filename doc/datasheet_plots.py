#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py   datasheet curves from a signoff run's folders
# ----------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from held_spectrum import DataError, falling_edges, read_table  # noqa: E402
from model_fit import settled  # noqa: E402
from spice_deck import SimulationError, figures_in  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ---- settling of a full-scale step ------------------------------------------

def settling(run, corner, label, target):
    folder = run / "spec" / "model" / corner
    time, (difference, _, clock) = read_table(folder / "model_tran.dat", 3)
    parameters = figures_in(folder / "command.log", ["delay_ns", "tau_ns", "slew_v_per_us"])
    edge = falling_edges(time, clock, 0.5 * clock.max())[1]
    window = (time >= edge - 5e-9) & (time <= edge + 100e-9)
    since = (time[window] - edge) * 1e9
    final = np.interp(edge + 60e-9, time, difference)
    model = settled(0.0, final, since, parameters["tau_ns"], parameters["slew_v_per_us"] * 1e-3,
                    parameters["delay_ns"])

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(since, difference[window] * 1e3, label="transistors, extracted amplifier")
    upper.plot(since, model * 1e3, "--", label="model, fitted delay, slew and tau")
    upper.set_ylabel("outp - outn (mV)")
    upper.legend(fontsize=8)
    upper.set_title(f"full-scale step into hold, model bench, {corner}, {label}", fontsize=9)
    error = np.abs(difference[window] - final)
    lower.semilogy(since, np.maximum(error, 1e-7) * 1e3)
    lower.axhline(0.8, color="gray", linestyle=":")
    lower.axvline(60, color="gray", linestyle=":")
    lower.set_xlabel("time after the falling clk edge (ns)")
    lower.set_ylabel("|error| against 60 ns (mV)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


# ---- loop gains ---------------------------------------------------------------

def loop_gains(run, corner, label, target):
    frequency, (dm_db, dm_deg) = read_table(run / "spec" / "loop_dm" / corner / "loop_dm.dat", 2)
    curves = [("differential", frequency, dm_db, dm_deg)]
    for bench, name in (("loop_cm1", "first-stage CM, calibration"), ("loop_cm2", "output CM, calibration")):
        frequency, (cal_db, cal_deg, _, _) = read_table(run / "spec" / bench / corner / "loop_cm.dat", 4)
        curves.append((name, frequency, cal_db, cal_deg))
    margins = {bench: figures_in(run / "spec" / bench / corner / "run.log", ["pm_deg"])["pm_deg"]
               for bench in ("loop_dm", "loop_cm1", "loop_cm2")}

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name, frequency, magnitude, phase in curves:
        upper.semilogx(frequency, magnitude, label=name)
        lower.semilogx(frequency, phase)
    upper.axhline(0, color="gray", linestyle=":")
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=8)
    upper.set_title(f"loop gains, {corner}, {label}\nmargins {margins['loop_dm']:.1f}, {margins['loop_cm1']:.1f}, "
                    f"{margins['loop_cm2']:.1f} deg; the CM rows take the worse of calibration and hold",
                    fontsize=8)
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("phase (deg)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


# ---- offset before and after trim ---------------------------------------------

def offsets(run, label, target):
    values = {}
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in ("offset_untrimmed", "offset_trimmed") and "sample" in record["where"]:
                corner = record["where"].split()[0]
                values.setdefault((record["row"], corner), []).append(float(record["value"]))
    if not values:
        raise DataError(f"{run}/spec/values.csv holds no offset samples")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index, corner in enumerate(CORNERS):
        for row, marker, name in (("offset_untrimmed", "o", "untrimmed"), ("offset_trimmed", "x", "trimmed")):
            samples = values.get((row, corner), [])
            axis.plot(np.full(len(samples), index) + (0.12 if row == "offset_trimmed" else -0.12), samples,
                      marker, markersize=4, color="C0" if row == "offset_untrimmed" else "C1",
                      label=name if index == 0 else None)
    axis.axhline(1.5, color="gray", linestyle=":")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("|input-referred offset| (mV)")
    axis.set_title(f"offset before and after trim, offset bench, 20 samples a corner, {label}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


# ---- command line ---------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="datasheet curves from a signoff run")
    parser.add_argument("run", type=Path, help="the run's folder, such as build/signoff/dhavek")
    parser.add_argument("--label", required=True, help="the run's name in the titles, such as 'CI run of 1a2b3c4'")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        settling(arguments.run, arguments.corner, arguments.label, arguments.out / "settling.png")
        loop_gains(arguments.run, arguments.corner, arguments.label, arguments.out / "loop_gains.png")
        offsets(arguments.run, arguments.label, arguments.out / "offset_trim.png")
    except (DataError, SimulationError, OSError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
