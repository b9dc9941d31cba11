"""The converter's real-number model in Icarus, and the SNDR of its sndr record."""

import math
import os
import subprocess
import sys

import numpy as np

from glevo import MeasureError, post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("rtl/glevo_encoder.sv", "model/glevo_adc_model.sv")

# the record of the sndr bench
PERIOD_NS = 4.0
CLOCK_DELAY_NS = 1.0
CLOCK_EDGE_NS = 0.1
AMPLITUDE = 0.3 * 10 ** (-0.5 / 20)
PHASE_DEG = 332.0
SNDR_FREQUENCY = post.SIGNAL_BIN / post.SNDR_CODES / (PERIOD_NS * 1e-9)
SNDR_EDGES = 72
# en high from time 0, as the sndr bench starts from its operating point
ENABLE_EDGE = -1
# The source is written every 5 ps and joined by straight lines in the model, which is within
# 1 uV of the sine at 125 MHz.
STEP_NS = 0.005

# A sine conversion is 800 source steps, about 7 ms in Icarus, and a ramp conversion about 60 us.
# The time-outs leave a factor of 4 or more for a busy machine.
TIMEOUT_BASE_S = 60
TIMEOUT_PER_CONVERSION_S = 0.03


# building and running

def compile_bench(bench, folder):
    """Compile the model, the encoder and benches/model/BENCH.sv into FOLDER/BENCH.vvp."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES + (f"benches/model/{bench}.sv",)]
    for source in sources:
        if not os.path.isfile(source):
            raise MeasureError(f"missing source {source}")
    program = os.path.join(folder, f"{bench}.vvp")
    # The encoder RTL has no timescale of its own and takes the model's, which is intended.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", program] + sources
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_BASE_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"iverilog did not run: {error}") from error
    if result.returncode != 0 or not os.path.isfile(program):
        raise MeasureError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        sys.stderr.write(result.stderr)
    return program


def run_bench(program, folder, arguments, timeout):
    """Run a compiled bench in FOLDER; $fatal, a VVP error or a non-zero exit is a failure."""
    command = ["vvp", "-n", program] + [f"+{name}={value}" for name, value in arguments.items()]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"vvp did not finish: {error}") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "vvp.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "FATAL" in output or "VVP ERROR" in output or "ERROR:" in output:
        raise MeasureError(f"the model failed (exit {result.returncode}):\n{output.strip()}")
    return output


def parameters_argument(path):
    path = os.path.abspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"no parameter file {path}")
    return path


# reading

def read_codes(path, count):
    """Codes of lines 'index code' with indices 0..count-1 in order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != count:
        raise MeasureError(f"{path} holds {len(lines)} codes, {count} were expected")
    codes = []
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 2 or fields[0] != str(number) or not fields[1].isdigit():
            raise MeasureError(f"{path} line {number + 1}: {line!r} is not '{number} CODE'")
        code = int(fields[1])
        if code > 15:
            raise MeasureError(f"{path} line {number + 1}: code {code} does not fit in 4 bits")
        codes.append(code)
    return np.array(codes)


# records

def sine_codes(parameters, folder, conversions=SNDR_EDGES, frequency=SNDR_FREQUENCY,
               amplitude=AMPLITUDE, phase=PHASE_DEG, seed=0, override=None, sleep=None, enable_edge=ENABLE_EDGE):
    """Codes read at each rising clk edge of a sine record on the model.

    en is high from time 0 when enable_edge is negative, and rises just after that edge otherwise.
    seed draws the comparators' offsets when above zero, override = (k, volts) sets one threshold,
    and sleep = (first, last) lowers en just after edge first and raises it just after edge last.
    """
    arguments = {
        "parameters": parameters_argument(parameters),
        "conversions": int(conversions),
        "frequency": repr(float(frequency)),
        "amplitude": repr(float(amplitude)),
        "phase": repr(float(phase)),
        "step": repr(STEP_NS),
        "seed": int(seed),
        "enable_edge": int(enable_edge),
        "codes": "codes.txt",
    }
    if override is not None:
        arguments["override_comparator"] = int(override[0])
        arguments["override_volts"] = repr(float(override[1]))
    if sleep is not None:
        arguments["sleep_edge"] = int(sleep[0])
        arguments["wake_edge"] = int(sleep[1])
    program = compile_bench("sine_record", folder)
    codes_path = os.path.join(folder, "codes.txt")
    if os.path.exists(codes_path):
        os.remove(codes_path)
    run_bench(program, folder, arguments, TIMEOUT_BASE_S + TIMEOUT_PER_CONVERSION_S * conversions)
    return read_codes(codes_path, conversions)


def record_sndr(parameters_path, folder):
    """SNDR of the model on the sndr bench's record, read as glevo.post reads the transistors'."""
    codes = sine_codes(parameters_path, folder)
    return post.sndr_db(codes[-post.SNDR_CODES:])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m glevo.model_sim PARAMETERS FOLDER", file=sys.stderr)
        return 2
    try:
        value = record_sndr(argv[0], argv[1])
        if not math.isfinite(value):
            raise MeasureError("sndr_db is not finite")
    except MeasureError as error:
        print(f"glevo.model_sim: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
