"""Long records on the model: a coherent spectrum, SNDR against frequency, and DNL over offset draws."""

import math
import os
import sys

import numpy as np

from glevo import MeasureError, model_sim, post

SAMPLE_RATE = 250e6
SPECTRUM_POINTS = 4096
# prime, so every code of the record lands on its own phase; 121.28 MHz
SPECTRUM_BIN = 1987
SWEEP_POINTS = 1024
SWEEP_BINS = (5, 41, 83, 163, 251, 331, 409, 457, 491, 509)
# Long records skip 40 edges, which holds a wake-up up to the specification's 100 ns and the pipeline.
LEAD_EDGES = 40

RAMP_START = 0.88
RAMP_STEP = post.LSB / 64
RAMP_LEVELS = 17 * 64 + 1
RAMP_DRAWS = 1000
DNL_LIMIT = 0.5
RAMP_TIMEOUT_PER_CONVERSION_S = 3e-4
HEX_DIGITS = "0123456789abcdef"


# spectrum

def spectrum_figures(codes, signal_bin):
    """SNDR, SFDR and ENOB of one coherent record, with the same bins as glevo.post.sndr_db."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8:
        raise MeasureError(f"{count} codes are too few for a spectrum")
    if math.gcd(signal_bin, count) != 1:
        raise MeasureError(f"bin {signal_bin} of {count} points is not coherent with a single phase each")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal <= 0 or np.max(others) <= 0:
        raise MeasureError("the record holds no signal or no error at all")
    sndr = post.sndr_db(codes, signal_bin)
    sfdr = 10 * math.log10(signal / np.max(others))
    spur = int(np.argmax(others)) + 1
    spur = spur + 1 if spur >= signal_bin else spur
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02, "spur_bin": spur}


def spectrum_db(codes):
    """Power of each bin from DC to half the rate, in dB against the signal's bin."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    peak = np.max(power)
    if peak <= 0:
        raise MeasureError("the record is flat")
    return 10 * np.log10(np.maximum(power / peak, 1e-30))


def sine_record(parameters, folder, points, signal_bin):
    """Codes of a coherent record of POINTS conversions on the model, after the run-in."""
    frequency = signal_bin * SAMPLE_RATE / points
    codes = model_sim.sine_codes(parameters, folder, conversions=LEAD_EDGES + points, frequency=frequency)
    return codes[LEAD_EDGES:]


# ramp

def read_ramp(path, draws, levels, latency=post.LATENCY):
    """Seeds and codes of a ramp record, one line 'SEED HEXCODES' a draw, codes by level."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != draws:
        raise MeasureError(f"{path} holds {len(lines)} draws, {draws} were expected")
    seeds, records = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit():
            raise MeasureError(f"{path} line {number} is not 'SEED CODES'")
        text = fields[1]
        if len(text) != levels + latency or any(digit not in HEX_DIGITS for digit in text):
            raise MeasureError(f"{path} line {number}: {len(text)} characters, {levels + latency} hex codes were expected")
        seeds.append(int(fields[0]))
        records.append(np.array([int(digit, 16) for digit in text[latency:]]))
    return seeds, records


def draw_linearity(levels, codes):
    """DNL of codes 1..14, INL of codes 1..15 and the missing codes of one staircase."""
    dnl, inl = post.linearity(post.transition_levels(levels, codes))
    missing = [k for k in range(1, 15) if dnl[k - 1] <= -1.0 + 1e-9]
    return dnl, inl, missing


def ramp_summary(seeds, dnls, inls, missing, limit=DNL_LIMIT):
    """Shares and worst figures over the draws."""
    if not seeds or not (len(seeds) == len(dnls) == len(inls) == len(missing)):
        raise MeasureError("the draws and their figures do not match or are empty")
    worst_dnl = np.array([np.max(np.abs(dnl)) for dnl in dnls])
    worst_inl = np.array([np.max(np.abs(inl)) for inl in inls])
    worst = int(np.argmax(worst_dnl))
    return {
        "draws": len(seeds),
        "dnl_within_share": float(np.mean(worst_dnl <= limit)),
        "no_missing_share": float(np.mean([not codes for codes in missing])),
        "dnl_median_lsb": float(np.median(worst_dnl)),
        "dnl_worst_lsb": float(worst_dnl[worst]),
        "dnl_worst_seed": seeds[worst],
        "inl_median_lsb": float(np.median(worst_inl)),
        "inl_worst_lsb": float(np.max(worst_inl)),
    }


def ramp_levels(levels=RAMP_LEVELS, start=RAMP_START, step=RAMP_STEP):
    return start + step * np.arange(levels)


def ramp_record(parameters, folder, first_seed=1, draws=RAMP_DRAWS, levels=RAMP_LEVELS):
    """Run the staircase on the model for DRAWS offset draws from FIRST_SEED."""
    program = model_sim.compile_bench("ramp_record", folder)
    path = os.path.join(os.path.abspath(folder), "ramp.txt")
    if os.path.exists(path):
        os.remove(path)
    arguments = {
        "parameters": model_sim.parameters_argument(parameters),
        "first_seed": first_seed,
        "draws": draws,
        "levels": levels,
        "start": repr(RAMP_START),
        "step": repr(RAMP_STEP),
        "codes": "ramp.txt",
    }
    timeout = model_sim.TIMEOUT_BASE_S + RAMP_TIMEOUT_PER_CONVERSION_S * draws * levels
    model_sim.run_bench(program, os.path.abspath(folder), arguments, timeout)
    return read_ramp(path, draws, levels)


# commands

def run_spectrum(parameters, folder):
    codes = sine_record(parameters, folder, SPECTRUM_POINTS, SPECTRUM_BIN)
    figures = spectrum_figures(codes, SPECTRUM_BIN)
    np.savetxt(os.path.join(folder, "spectrum_db.txt"), spectrum_db(codes), fmt="%.3f",
               header=f"generated by glevo.model_records from {parameters}; dB against the signal, bin 0 to {SPECTRUM_POINTS // 2}")
    lines = [f"frequency_mhz = {SPECTRUM_BIN * SAMPLE_RATE / SPECTRUM_POINTS / 1e6:.4f}"]
    lines += [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}" for name, value in figures.items()]
    return lines


def run_sweep(parameters, folder):
    lines = ["frequency_mhz sndr_db sfdr_db"]
    for signal_bin in SWEEP_BINS:
        codes = sine_record(parameters, os.path.join(folder, f"bin{signal_bin}"), SWEEP_POINTS, signal_bin)
        figures = spectrum_figures(codes, signal_bin)
        frequency = signal_bin * SAMPLE_RATE / SWEEP_POINTS / 1e6
        lines.append(f"{frequency:.3f} {figures['sndr_db']:.2f} {figures['sfdr_db']:.2f}")
    return lines


def run_ramp(parameters, folder, draws=RAMP_DRAWS):
    seeds, records = ramp_record(parameters, folder, draws=draws)
    levels = ramp_levels()
    dnls, inls, missing = [], [], []
    with open(os.path.join(folder, "linearity.txt"), "w") as handle:
        handle.write("# generated by glevo.model_records; seed, worst DNL, worst INL (LSB), missing codes\n")
        for seed, codes in zip(seeds, records):
            dnl, inl, gone = draw_linearity(levels, codes)
            dnls.append(dnl)
            inls.append(inl)
            missing.append(gone)
            handle.write(f"{seed} {np.max(np.abs(dnl)):.4f} {np.max(np.abs(inl)):.4f} {' '.join(map(str, gone)) or '-'}\n")
    summary = ramp_summary(seeds, dnls, inls, missing)
    return [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}" for name, value in summary.items()]


COMMANDS = {"spectrum": run_spectrum, "sweep": run_sweep, "ramp": run_ramp}


def main(argv):
    if len(argv) != 3 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m glevo.model_records {{{','.join(COMMANDS)}}} PARAMETERS FOLDER", file=sys.stderr)
        return 2
    command, parameters, folder = argv
    os.makedirs(folder, exist_ok=True)
    try:
        lines = COMMANDS[command](parameters, folder)
    except MeasureError as error:
        print(f"glevo.model_records {command}: error: {error}", file=sys.stderr)
        return 1
    text = "\n".join([f"# {command} on the model, parameters {parameters}"] + lines) + "\n"
    with open(os.path.join(folder, "summary.txt"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
