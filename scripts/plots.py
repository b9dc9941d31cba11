#!/usr/bin/env python3
"""Write the datasheet's plots in doc/plots/ from the waves of a sign-off run.

usage: scripts/plots.py RUNS   (RUNS holds BENCH/CORNER folders, for example build/signoff/glevo/spec)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glevo import MeasureError, post  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc" / "plots"
VDD = 1.8


def spectrum(folder):
    wave = post.read_wave(folder / "wave.txt", ["time", "v(clk)", *post.BITS])
    reads = post.clock_edges(wave, VDD)[-post.SNDR_CODES:]
    codes = post.codes_at(wave, reads, VDD).astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power, 1e-12) / power.max())
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.stem(np.arange(len(power)) * 250 / post.SNDR_CODES, power_db, basefmt=" ", bottom=-60)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-60, 5)
    axis.set_title(f"sndr at typical, 64 codes, SNDR {post.sndr_db(codes):.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "sndr_spectrum.png", dpi=100)


def linearity(folders):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    for number, folder in enumerate(folders, start=1):
        wave = post.read_wave(folder / "wave.txt", ["time", "v(clk)", "v(vsrc)", "v(en)", *post.BITS])
        dnl, inl = post.linearity(post.transition_levels(*post.ramp_record(wave, VDD)))
        upper.plot(range(1, 15), dnl, marker="o", label=f"sample {number}")
        lower.plot(range(1, 16), inl, marker="o")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=7)
    upper.set_title("ramp at typical, fixed-seed mismatch", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "ramp_linearity.png", dpi=100)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    runs = Path(argv[0])
    ramps = sorted((runs / "ramp").glob("typical_sample_*"))
    if not (runs / "sndr" / "typical" / "wave.txt").exists() or not ramps:
        print(f"plots: {runs} lacks sndr/typical or ramp/typical_sample_*", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        spectrum(runs / "sndr" / "typical")
        linearity(ramps)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
