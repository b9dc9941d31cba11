#!/usr/bin/env python3
"""Write the datasheet's plots in doc/plots/ from the waves of a sign-off run and the power-up run.

usage: scripts/plots.py RUNS POWERUP
  RUNS holds BENCH/CORNER folders (for example build/signoff/glevo/spec), POWERUP the power-up
  run's folder (for example build/powerup/slow_cold/spec/powerup/slow_cold)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glevo import MeasureError, post, ramp_bench, sss  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc" / "plots"
VDD = 1.8
CORNERS = {"typical": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}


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
        _, dnl, inl = ramp_bench.linearity_of(ramp_bench.read_record(folder / "record.csv"))
        upper.plot(range(1, 15), dnl, marker="o", label=f"sample {number}")
        lower.plot(range(1, 16), inl, marker="o")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=7)
    upper.set_title("ramp at typical, fixed-seed mismatch", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "ramp_linearity.png", dpi=100)


def probit(folder):
    """Probit of each tail's failure share against 1/s, with the line through the origin."""
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for (corner, _), colour in zip(CORNERS.items(), ("C0", "C1", "C2")):
        tallies = sss.read_run(folder / corner / "tail_run.csv")
        inverse = np.array([1.0 / item.scale for item in tallies])
        samples = np.array([item.samples for item in tallies])
        for name, failures, marker in (("high", [item.high_failures for item in tallies], "o"),
                                       ("low", [item.low_failures for item in tallies], "s")):
            failures = np.array(failures)
            seen = failures > 0
            axis.plot(inverse[seen], [sss.inverse_q(share) for share in failures[seen] / samples[seen]],
                      marker, color=colour, fillstyle="none")
            slope = float(sss.fit_tail(1.0 / inverse, samples, failures))
            axis.plot([0, 1], [0, slope], "-" if name == "high" else "--", color=colour, linewidth=0.8,
                      label=f"{corner} {name}, z(1) = {slope:.2f}")
    axis.set_xlabel("1 / mismatch scale")
    axis.set_ylabel("probit of the failure share")
    axis.set_xlim(0, 1.02)
    axis.legend(fontsize=6)
    axis.set_title("offset_tail, extracted comparator, 18 mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "offset_probit.png", dpi=100)


def wake(folder):
    wave = post.read_wave(folder / "wave.txt", ["time", "v(clk)", "v(en)", *post.BITS])
    enable = post.crossings(wave["time"], wave["v(en)"], VDD / 2)[-1]
    edges = post.clock_edges(wave, VDD)
    reads = edges[edges > enable - 40e-9]
    codes = post.codes_at(wave, reads, VDD)
    figure, axis = plt.subplots(figsize=(5, 2.8))
    axis.step(1e9 * (reads - enable), codes, where="post", label="d[3:0] at each clk edge")
    axis.axhspan(post.WAKE_CODE - 1, post.WAKE_CODE + 1, color="0.9", label="within 1 LSB of code 7")
    axis.axvline(0, color="k", linewidth=0.8)
    axis.set_xlabel("time after en rises (ns)")
    axis.set_ylabel("code")
    axis.set_ylim(-0.5, 15.5)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("wake at typical to code 7, from the power-down operating point", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "wake.png", dpi=100)


def powerup(folder, vdd=1.62):
    wave = post.read_wave(folder / "wave.txt", ["time", "v(clk)", "v(en)", "v(vsrc)", "v(avdd)", "boost",
                                                *post.BITS])
    edges = post.clock_edges(wave, vdd)
    codes = post.codes_at(wave, edges[post.LATENCY:], vdd)
    ideal = post.ideal_codes(post.value_at(wave, "v(vsrc)", edges[:-post.LATENCY]))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    upper.plot(1e9 * wave["time"], wave["v(avdd)"], label="avdd")
    upper.plot(1e9 * wave["time"], wave["boost"], label="across the boost capacitor")
    upper.set_ylabel("V")
    upper.legend(fontsize=7)
    lower.step(1e9 * edges[:-post.LATENCY], codes, where="post", label="code read")
    lower.step(1e9 * edges[:-post.LATENCY], ideal, where="post", linestyle="--", label="ideal code of the input")
    lower.set_xlabel("time from power-up, by sampling edge (ns)")
    lower.set_ylabel("code")
    lower.legend(fontsize=7)
    upper.set_title("power-up at slow_cold, every node from zero", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "powerup.png", dpi=100)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    runs, power = Path(argv[0]), Path(argv[1])
    ramps = sorted((runs / "ramp").glob("typical_sample_*"))
    needed = [runs / "sndr" / "typical" / "wave.txt", runs / "wake" / "typical" / "wave.txt",
              power / "wave.txt"] + [runs / "offset_tail" / corner / "tail_run.csv" for corner in CORNERS]
    missing = [str(path) for path in needed if not path.exists()]
    if missing or not ramps:
        print(f"plots: missing {', '.join(missing) or 'ramp/typical_sample_*'}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        spectrum(runs / "sndr" / "typical")
        linearity(ramps)
        probit(runs / "offset_tail")
        wake(runs / "wake" / "typical")
        powerup(power)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
