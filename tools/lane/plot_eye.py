#!/usr/bin/env python3
"""Eye diagram from a lane run."""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import LineCollection
import numpy as np


def fail(message):
    sys.exit(f"plot_eye: {message}")


def read_table(path, column):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if not names or names[0] != "time":
        fail(f"{path} does not start with a time column")
    if column not in names:
        fail(f"{path} has no column {column}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        fail(f"{path} holds a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2 or not np.all(np.isfinite(data)):
        fail(f"{path} is garbled")
    if np.any(np.diff(data[:, 0]) < 0):
        fail(f"time goes backwards in {path}")
    return data[:, 0], data[:, names.index(column)]


def read_sent(path):
    ui, first = None, None
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) == 3 and words[:2] == ["#", "ui"]:
                    ui = float(words[2])
                elif words and not words[0].startswith("#") and first is None:
                    if len(words) != 3:
                        fail(f"{path} line '{line.strip()}' is not index, time and level")
                    first = float(words[1])
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except ValueError:
        fail(f"{path} holds a number that cannot be read")
    if ui is None or not ui > 0 or first is None:
        fail(f"{path} gives no unit interval or no symbol")
    return ui, first


def main():
    parser = argparse.ArgumentParser(description="Eye diagram over two unit intervals around the eye centre.")
    parser.add_argument("--table", required=True)
    parser.add_argument("--column", required=True)
    parser.add_argument("--sent", required=True)
    parser.add_argument("--from", dest="start", type=float, required=True)
    parser.add_argument("--to", dest="stop", type=float, required=True)
    parser.add_argument("--delay", type=float, required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    if not options.stop > options.start:
        fail("--to must follow --from")

    # read the run
    time, volts = read_table(options.table, options.column)
    ui, first = read_sent(options.sent)
    print(f"plot_eye: {len(time)} samples of {options.column}, unit interval {ui * 1e12:.1f} ps")

    # fold the window onto two unit intervals around the eye centre
    keep = (time >= options.start) & (time <= options.stop)
    time, volts = time[keep], volts[keep]
    offset = time - (first + options.delay)
    phase = offset - 2 * ui * np.floor((offset + ui) / (2 * ui))
    joined = np.diff(phase) > 0
    segments = np.stack([np.column_stack([phase[:-1], volts[:-1]]), np.column_stack([phase[1:], volts[1:]])], axis=1)
    segments = segments[joined]
    if len(segments) == 0:
        fail("no waveform inside the window")

    # draw
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    segments[:, :, 0] *= 1e12
    segments[:, :, 1] *= 1e3
    axis.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.5, alpha=0.6))
    low, high = volts.min() * 1e3, volts.max() * 1e3
    axis.set_xlim(-ui * 1e12, ui * 1e12)
    axis.set_ylim(50 * math.floor(low / 50 - 0.5), 50 * math.ceil(high / 50 + 0.5))
    axis.set_xlabel("time from the eye centre (ps)")
    axis.set_ylabel(f"{options.column} (mV)")
    axis.set_title(options.title)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(options.out)
    print(f"eye_plot_segments = {len(segments)}")
    print(f"plot_eye: wrote {options.out}")


if __name__ == "__main__":
    main()
