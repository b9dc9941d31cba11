"""Noise estimate of one conversion from .noise: comparator preamp, ladder tap and hold node."""

import math
import os
import subprocess
import sys

import numpy as np

from glevo import MeasureError
from glevo.post import read_table

BOLTZMANN = 1.380649e-23
LSB = 0.0375
AMPLITUDE = 0.3 * 10 ** (-0.5 / 20)
BUDGET_LSB = 0.2
# 10% to 90% of a Gaussian threshold's transition is 2 x 1.2816 sigma
TRANSITION_SIGMAS = 2 * 1.2815516

START_HZ = 1e3
STOP_HZ = 1e12
POINTS_PER_DECADE = 40
# the gain is read well below the preamp's pole and well above the tap caps' corner
GAIN_HZ = 1e6

TAP = "r8"
TAP_VOLTS = 1.2
VREFP = 1.5
VREFN = 0.9
PACKAGE_OHM = 2.0
HOLD_SIDE_UM = 22.21


# measurement

def integrate_density(frequency, density):
    """rms of a noise density in V/sqrt(Hz), integrated over frequency by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise MeasureError("frequency and density must be one-dimensional and of equal length")
    if frequency.size < 2:
        raise MeasureError(f"{frequency.size} point(s) cannot be integrated")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("a frequency or density is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasureError("frequency does not increase from zero or above")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    power = density ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def ktc_rms(capacitance, temperature_c):
    """rms of kT/C on a sampling capacitor."""
    kelvin = temperature_c + 273.15
    if not capacitance > 0:
        raise MeasureError(f"capacitance {capacitance} F is not positive")
    if not kelvin > 0:
        raise MeasureError(f"temperature {temperature_c} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def sum_rms(parts):
    """Root sum of squares of uncorrelated rms parts."""
    parts = list(parts)
    if not parts or any(not math.isfinite(part) or part < 0 for part in parts):
        raise MeasureError(f"parts {parts} are not all finite and non-negative")
    return math.sqrt(sum(part * part for part in parts))


def sndr_loss_db(noise_rms, lsb=LSB):
    """SNDR lost when noise adds to the ideal quantization noise of lsb^2/12."""
    if noise_rms < 0 or not lsb > 0:
        raise MeasureError("noise must be non-negative and the LSB positive")
    return 10 * math.log10(1 + noise_rms ** 2 / (lsb ** 2 / 12))


def ideal_sndr_db(amplitude=AMPLITUDE, lsb=LSB):
    return 10 * math.log10((amplitude ** 2 / 2) / (lsb ** 2 / 12))


def transition_width_lsb(noise_rms, lsb=LSB):
    """Width of a code transition from 10% to 90% of decisions, in LSB."""
    if noise_rms < 0 or not lsb > 0:
        raise MeasureError("noise must be non-negative and the LSB positive")
    return TRANSITION_SIGMAS * noise_rms / lsb


def thevenin_ohm(upper, lower):
    """Resistance seen at a tap between an upper and a lower string."""
    if not (upper > 0 and lower > 0):
        raise MeasureError(f"string resistances {upper} and {lower} ohm are not positive")
    return upper * lower / (upper + lower)


# reading

def read_values(path, names):
    """name = value lines printed by the deck."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                key, equals, value = line.partition("=")
                if equals and key.strip() in names:
                    values[key.strip()] = float(value.split()[0])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except (ValueError, IndexError) as error:
        raise MeasureError(f"{path}: unreadable value: {error}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


def check_solver(log_text):
    """.noise needs Sparse: KLU refuses it, and the configuration asks for KLU."""
    if "Using SPARSE" not in log_text or "Using KLU" in log_text:
        raise MeasureError("the noise deck did not run on the Sparse solver")


# deck

def deck_text(header, netlist):
    taps = " ".join(f"r{index}" for index in range(1, 16))
    return "\n".join([
        "Glevo noise estimate: comparator preamp, ladder tap and hold capacitor",
        f".include {header}",
        "* KLU refuses .noise, so Sparse is chosen after the header's options",
        ".options sparse",
        f".include {netlist}",
        "",
        "* supplies and bias current",
        "vavdd avdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "ibench vbench ibias 20u",
        "xbias ibias vbn avdd 0 glevo_bias",
        "",
        "* ladder ends through their package resistance",
        f"vrefp_source vrefp_pad 0 {VREFP}",
        f"rrefp vrefp_pad vrefp {PACKAGE_OHM}",
        f"vrefn_source vrefn_pad 0 {VREFN}",
        f"rrefn vrefn_pad vrefn {PACKAGE_OHM}",
        f"xladder vrefp vrefn pd {taps} avdd 0 glevo_ladder",
        "",
        "* enabled, StrongARM in reset as while the preamp settles on the held input",
        "vpd pd 0 0",
        "vpdb pdb 0 {vdd}",
        "vlatch latch 0 0",
        "vcancel cancel 0 0",
        "",
        "* held input, its own noise is the hold capacitor's kT/C",
        f"vinput input 0 dc {TAP_VOLTS} ac 1",
        f"xcomparator input {TAP} latch cancel pd pdb vbn t avdd 0 glevo_comparator",
        "ct t 0 12f",
        "",
        "* hold capacitor alone, for its kT/C",
        "vhold hold 0 dc 0 ac 1",
        f"xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w={HOLD_SIDE_UM} l={HOLD_SIDE_UM}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let string_amps = (v(vrefp_pad) - v(vrefp))/" + f"{PACKAGE_OHM}",
        f"let upper = (v(vrefp) - v({TAP}))/string_amps",
        f"let lower = (v({TAP}) - v(vrefn))/string_amps",
        'echo "upper_ohm = $&upper"',
        'echo "lower_ohm = $&lower"',
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let gain = abs(v(xcomparator.pre_n) - v(xcomparator.pre_p))",
        "let hold_farad = abs(i(vhold))/(2*pi*frequency)",
        f"meas ac preamp_gain find gain at={GAIN_HZ:g}",
        f"meas ac hold_capacitance find hold_farad at={GAIN_HZ:g}",
        'echo "gain = $&preamp_gain"',
        'echo "hold_farad = $&hold_capacitance"',
        f"wrdata gain.txt gain",
        f"noise v(xcomparator.pre_n, xcomparator.pre_p) vinput dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise1",
        "wrdata preamp.txt onoise_spectrum",
        f"noise v({TAP}) vinput dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise3",
        "wrdata tap.txt onoise_spectrum",
        "option",
        ".endc",
        "",
        ".end",
    ]) + "\n"


def measure(folder, temperature_c):
    """Figures from the files the deck wrote in folder."""
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            log_text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the noise deck's log: {error}") from error
    check_solver(log_text)
    values = read_values(os.path.join(folder, "run.log"), ("upper_ohm", "lower_ohm", "gain", "hold_farad"))
    preamp = read_table(os.path.join(folder, "preamp.txt"), ("frequency", "onoise_spectrum"))
    tap = read_table(os.path.join(folder, "tap.txt"), ("frequency", "onoise_spectrum"))

    gain = values["gain"]
    if not gain > 1:
        raise MeasureError(f"preamp gain {gain} is not above 1")
    preamp_output = integrate_density(preamp["frequency"], preamp["onoise_spectrum"])
    preamp_input = preamp_output / gain
    low_density = preamp["onoise_spectrum"][np.searchsorted(preamp["frequency"], GAIN_HZ)]
    noise_bandwidth = (preamp_output / low_density) ** 2

    tap_rms = integrate_density(tap["frequency"], tap["onoise_spectrum"])
    resistance = thevenin_ohm(values["upper_ohm"], values["lower_ohm"])
    kelvin = temperature_c + 273.15
    tap_low = tap["onoise_spectrum"][0]
    tap_ratio = tap_low / math.sqrt(4 * BOLTZMANN * kelvin * resistance)
    # res_high_po is a subcircuit, so a model that drops its thermal noise would go unnoticed
    if not 0.8 < tap_ratio < 1.25:
        raise MeasureError(f"the tap's density is {tap_ratio:.3g} times 4kTR of the string, "
                           "so the ladder's resistors do not make their thermal noise")

    hold = ktc_rms(values["hold_farad"], temperature_c)
    total = sum_rms([preamp_input, hold])
    figures = {
        "preamp_gain": gain,
        "preamp_noise_bandwidth_ghz": noise_bandwidth / 1e9,
        "preamp_uv": 1e6 * preamp_input,
        "tap_uv": 1e6 * tap_rms,
        "tap_thermal_ratio": tap_ratio,
        "hold_pf": 1e12 * values["hold_farad"],
        "hold_uv": 1e6 * hold,
        "total_uv": 1e6 * total,
        "total_lsb": total / LSB,
        "sndr_loss_db": sndr_loss_db(total),
        "transition_width_lsb": transition_width_lsb(total),
    }
    return figures


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    try:
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set")
        folder = os.environ["SIGNOFF_DIR"]
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise MeasureError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']!r} is not a number") from error
        deck = os.path.join(folder, "noise.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(os.path.abspath(os.environ["SIGNOFF_HEADER"]),
                                   os.path.abspath(os.environ["SIGNOFF_NETLIST"])))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        with open(os.path.join(folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=600)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}, see run.log")
        figures = measure(folder, temperature)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"glevo.noise_bench: error: {error}", file=sys.stderr)
        return 1
    print(f"note: estimate from .noise, since ngspice devices are silent in transient; "
          f"ideal SNDR {ideal_sndr_db():.2f} dB, budget {BUDGET_LSB} LSB rms")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
