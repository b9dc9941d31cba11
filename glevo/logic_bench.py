"""Encoder benches in Icarus and the encoder's OpenROAD flow, as signoff command benches."""

import os
import re
import subprocess
import sys

from glevo import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = "tests/cases/model_ideal.txt"
NETLIST = "build/encoder/glevo_encoder.v"
FLOW_HOME = "/opt/orfs/flow"
FLOW_RESULTS = "glevo_encoder/base"

SIMULATION_SECONDS = 600
FLOW_SECONDS = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SLACK = re.compile(r"-?\d+\.\d+")


# parsing

def parse_counts(text, names):
    """The integer figures `name = N` that a testbench prints, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"{name} = {value!r} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no line for {', '.join(missing)}")
    return found


def worst_slack(text, heading):
    """Smallest slack in ns of the slack_only table printed under a heading line."""
    lines = text.splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise MeasureError(f"no '{heading}' section") from None
    rows = iter(lines[start + 1:])
    for line in rows:
        if line.startswith("Group") and line.split()[-1:] == ["Slack"]:
            break
        if line.strip():
            raise MeasureError(f"unexpected line before the slack table: {line!r}")
    else:
        raise MeasureError(f"no slack table under '{heading}'")
    slacks = []
    for line in rows:
        if line.startswith("-"):
            continue
        if not line.strip():
            break
        fields = line.split()
        if len(fields) < 2 or not SLACK.fullmatch(fields[-1]):
            raise MeasureError(f"unreadable slack row {line!r}")
        slacks.append(float(fields[-1]))
    if not slacks:
        raise MeasureError(f"no slack rows under '{heading}'")
    return min(slacks)


def route_violations(report, log):
    """Violations in the detailed router's report, checked against the count in its log."""
    counted = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    totals = re.findall(r"Number of violations = (\d+)\.", log)
    if not totals:
        raise MeasureError("the detailed router's log gives no final number of violations")
    if int(totals[-1]) != counted:
        raise MeasureError(f"the router's report lists {counted} violations and its log {totals[-1]}")
    return counted


# runs

def run(command, folder, log_name, seconds):
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, timeout=seconds)
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log_name}\n{text[-2000:]}")
    return text


def simulate(folder, name, sources, plusargs=(), defines=()):
    """Compile and run one testbench in Icarus and return what it printed."""
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise MeasureError(f"{source} is missing")
    binary = os.path.join(folder, f"{name}.vvp")
    compiled = run(["iverilog", "-g2012", *[f"-D{item}" for item in defines], "-o", binary, *sources],
                   folder, f"{name}_compile.log", SIMULATION_SECONDS)
    if compiled.strip():
        print(compiled.strip())
    return run(["vvp", "-n", binary, *plusargs], folder, f"{name}.log", SIMULATION_SECONDS)


def encoder_bench(folder):
    if not os.path.isfile(os.path.join(ROOT, PARAMETERS)):
        raise MeasureError(f"{PARAMETERS} is missing")
    text = simulate(folder, "encoder_bench",
                    ["benches/logic/encoder_bench.sv", "model/glevo_adc_model.sv", "rtl/glevo_encoder.sv"],
                    plusargs=[f"+parameters={PARAMETERS}"])
    counts = parse_counts(text, ("checks", "failures"))
    if counts["checks"] == 0:
        raise MeasureError("the encoder bench checked nothing")
    print(f"encoder bench: {counts['checks']} checks")
    return {"failures": counts["failures"]}


def encoder_reset(folder):
    cells = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    runs = {
        "rtl": (["benches/logic/encoder_reset.sv", "rtl/glevo_encoder.sv"], ()),
        "netlist": (["benches/logic/encoder_reset.sv", NETLIST,
                     os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v")],
                    ("FUNCTIONAL", "UNIT_DELAY=#0.1")),
    }
    unknown = 0
    for name, (sources, defines) in runs.items():
        counts = parse_counts(simulate(folder, f"encoder_reset_{name}", sources, defines=defines),
                              ("checks", "unknown_outputs"))
        if counts["checks"] == 0:
            raise MeasureError(f"the reset test on the {name} checked nothing")
        print(f"reset test on the {name}: {counts['checks']} checks, {counts['unknown_outputs']} unknown")
        unknown += counts["unknown_outputs"]
    return {"unknown_outputs": unknown}


def flow(folder):
    flow_home = os.environ.get("FLOW_HOME") or FLOW_HOME
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MeasureError(f"no ORFS flow at {flow_home}")
    work = os.path.join(folder, "flow")
    environment = dict(os.environ, FLOW_HOME=flow_home, FLOW_WORK=work)
    with open(os.path.join(folder, "flow.log"), "w") as log:
        result = subprocess.run(["bash", "flow/encoder_flow.sh"], cwd=ROOT, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, timeout=FLOW_SECONDS)
    if result.returncode != 0:
        with open(os.path.join(folder, "flow.log")) as log:
            raise MeasureError(f"the flow script exited with {result.returncode}\n{log.read()[-2000:]}")
    reports = os.path.join(work, "reports/sky130hd", FLOW_RESULTS)
    logs = os.path.join(work, "logs/sky130hd", FLOW_RESULTS)
    with open(os.path.join(work, "timing.log")) as handle:
        timing = handle.read()
    with open(os.path.join(reports, "5_route_drc.rpt")) as handle:
        report = handle.read()
    with open(os.path.join(logs, "5_2_route.log")) as handle:
        router_log = handle.read()
    return {
        "setup_slack_ns": worst_slack(timing, "setup at slow"),
        "hold_slack_ns": worst_slack(timing, "hold at fast"),
        "route_violations": route_violations(report, router_log),
    }


BENCHES = {"encoder_bench": encoder_bench, "encoder_reset": encoder_reset, "flow": flow}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m glevo.logic_bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic", name)
    try:
        os.makedirs(folder, exist_ok=True)
        figures = BENCHES[name](os.path.abspath(folder))
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"glevo.logic_bench {name}: error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.3f}" if isinstance(value, float) else f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
