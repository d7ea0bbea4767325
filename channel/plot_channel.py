#!/usr/bin/env python3
"""Package channel loss and crosstalk plot."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

EXPECTED = ["frequency", "v(thru_far)", "v(thru_far)", "v(fexta_far)", "v(fexta_far)",
            "v(fextb_far)", "v(fextb_far)"]


def read_ac(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names != EXPECTED:
        sys.exit(f"plot_channel: unexpected header in {path}: {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(EXPECTED) or len(data) < 2 or not np.all(np.isfinite(data)):
        sys.exit(f"plot_channel: garbled data in {path}")
    return data


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py CHANNEL_AC_TXT OUTPUT_PNG")
    source, output = sys.argv[1:]

    # Convert far-end over source voltage to S-parameters in dB
    print(f"plot_channel: reading {source}")
    data = read_ac(source)
    keep = (data[:, 0] > 0) & (data[:, 0] <= 16e9)
    frequency = data[keep, 0] / 1e9

    def db(column):
        response = data[keep, column] + 1j * data[keep, column + 1]
        return 20 * np.log10(2 * np.abs(response))

    # Draw
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.plot(frequency, db(1), color="tab:blue", label="victim insertion loss (S21)")
    axis.plot(frequency, db(3), color="tab:red", label="far-end crosstalk from a")
    axis.plot(frequency, db(5), color="black", linestyle="--", label="far-end crosstalk from b")
    axis.plot([4], [-5], "o", color="tab:blue", markerfacecolor="none", label="target, 5.0 dB at 4 GHz")
    axis.set_xlim(0, 16)
    axis.set_ylim(-80, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("transfer (dB, 50 ohm ports)")
    axis.set_title("channel3, 20 mm package lines")
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_channel: wrote {output}")


if __name__ == "__main__":
    main()
