#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# held_spectrum.py   held samples, their spectrum and SFDR
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np


class DataError(Exception):
    pass


# ---- ngspice wrdata table --------------------------------------------------

def read_table(path, vectors):
    """Columns of a wrdata file holding `vectors` vectors on one time base.

    wrdata writes a (time, value) pair per vector, so a row holds 2 * vectors
    numbers and every pair repeats the same time.
    """
    if not os.path.isfile(path):
        raise DataError(f"no data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * vectors:
                raise DataError(f"{path}:{number}: {len(words)} columns, expected {2 * vectors}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise DataError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time runs backwards")

    # ngspice can write one time point twice at a breakpoint, within the digits
    # printed, so the later row of each such pair is kept.
    keep = np.append(np.diff(time) > 0, True)
    table = table[keep]
    time = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise DataError(f"{path}: vectors on different time bases")
    return time, [table[:, column] for column in range(1, 2 * vectors, 2)]


# ---- sampling ---------------------------------------------------------------

def falling_edges(time, clock, level):
    """Times at which the clock falls through level, interpolated."""
    above = clock > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - level) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    instants = np.asarray(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise DataError("a sample instant lies outside the record")
    return np.interp(instants, time, value)


def held_samples(time, clock, value, start, count, delay, level):
    """The first `count` values, each `delay` after a falling clock edge past `start`."""
    edges = falling_edges(time, clock, level)
    edges = edges[edges >= start][:count]
    if edges.size < count or edges[-1] + delay > time[-1]:
        raise DataError(f"record holds {edges.size} complete holds after {start:g} s, expected {count}")
    return sample(time, value, edges + delay)


# ---- spectrum ---------------------------------------------------------------

def spectrum(samples):
    """Single-sided amplitude spectrum of a coherent record, rectangular window."""
    samples = np.asarray(samples, dtype=float)
    amplitude = np.abs(np.fft.rfft(samples)) / samples.size * 2
    amplitude[0] /= 2
    if samples.size % 2 == 0:
        amplitude[-1] /= 2
    return amplitude


def sfdr_db(samples, signal_bin):
    """Signal over the largest other component, DC excluded."""
    amplitude = spectrum(samples)
    if not 0 < signal_bin < amplitude.size:
        raise DataError(f"signal bin {signal_bin} outside the spectrum")
    others = np.delete(amplitude[1:], signal_bin - 1)
    if amplitude[signal_bin] <= others.max(initial=0):
        raise DataError("the signal bin is not the largest component")
    spur = max(others.max(initial=0), 1e-12 * amplitude[signal_bin])
    return 20 * np.log10(amplitude[signal_bin] / spur)


# ---- plot --------------------------------------------------------------------

def plot(samples, signal_bin, title, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    amplitude = spectrum(samples)
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[signal_bin])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5))
    upper.plot(np.arange(len(samples)), np.asarray(samples) * 1e3, "o", markersize=3)
    upper.set_xlabel("sample")
    upper.set_ylabel("held outp - outn (mV)")
    upper.set_title(title, fontsize=9)
    lower.stem(np.arange(1, amplitude.size), np.maximum(level[1:], -120), bottom=-120, basefmt=" ")
    lower.set_xlabel("bin (fs / 64)")
    lower.set_ylabel("dBc")
    lower.set_ylim(-120, 5)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


# ---- command line -------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="held samples and SFDR of the function bench")
    parser.add_argument("data", nargs="?", help="wrdata file: time, outp - outn, clk")
    parser.add_argument("--start", type=float, required=True, help="first falling edge counted (s)")
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--delay", type=float, default=60e-9, help="sample instant after the edge (s)")
    parser.add_argument("--bin", type=int, default=31, help="signal bin of the coherent record")
    parser.add_argument("--plot", help="write a PNG of the samples and spectrum")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function.dat")
    try:
        time, (difference, clock) = read_table(path, 2)
        level = (clock.max() + clock.min()) / 2
        samples = held_samples(time, clock, difference, args.start, args.count, args.delay, level)
        result = sfdr_db(samples, args.bin)
    except DataError as error:
        print(f"held_spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {result:.2f}")
    print(f"held_peak_mv = {np.abs(samples).max() * 1e3:.2f}")
    if args.plot:
        plot(samples, args.bin, args.title, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
