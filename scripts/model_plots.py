"""Spectrum and SNDR against frequency of the model's long records, for doc/model.md."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SAMPLE_RATE_MHZ = 250.0


def read_sweep(path):
    rows = np.loadtxt(path, skiprows=2, ndmin=2)
    return rows[:, 0], rows[:, 1], rows[:, 2]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/model_plots.py RECORDS_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv
    spectrum = np.loadtxt(os.path.join(folder, "spectrum", "spectrum_db.txt"))
    frequency = np.arange(len(spectrum)) * SAMPLE_RATE_MHZ / (2 * (len(spectrum) - 1))
    sweep_mhz, sndr, sfdr = read_sweep(os.path.join(folder, "sweep", "summary.txt"))

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2))
    left.plot(frequency[1:], spectrum[1:], linewidth=0.5)
    left.set_xlabel("Frequency (MHz)")
    left.set_ylabel("dB against the signal")
    left.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    left.set_ylim(-90, 5)
    left.set_title("4096 points, 121.28 MHz", fontsize=9)

    right.plot(sweep_mhz, sndr, "o-", label="SNDR")
    right.plot(sweep_mhz, sfdr, "s--", label="SFDR")
    right.set_xlabel("Input frequency (MHz)")
    right.set_ylabel("dB")
    right.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    right.legend(fontsize=8)
    right.set_title("1024 points a record", fontsize=9)

    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
