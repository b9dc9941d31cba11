"""The ramp bench's d_cosim encoder, on a small cell library with known pin capacitance."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "encoder_cosim"
spec = importlib.util.spec_from_file_location("encoder_cosim_spice", ROOT / "scripts" / "encoder_cosim_spice.py")
encoder_cosim_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(encoder_cosim_spice)


def write(tmp_path, netlist=CASES / "encoder.spice", liberty=CASES / "cells.lib"):
    output = tmp_path / "encoder_cosim.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "encoder_cosim_spice.py"), str(netlist),
                             str(CASES / "cells.spice"), str(liberty), "$ROOT/encoder.vvp", str(output)],
                            capture_output=True, text=True)
    return result, output


def test_loads_add_the_pin_capacitance_of_every_fanout():
    loads = encoder_cosim_spice.input_loads(CASES / "encoder.spice", CASES / "cells.spice", CASES / "cells.lib")
    # t1 drives two inverters, clk two flops' CLK and en their RESET_B; a nested rise_capacitance
    # of 9.9 fF and the flops' D pins on inner nets count for nothing
    assert loads["t1"] == pytest.approx(3.0)
    assert [loads[f"t{k}"] for k in range(2, 16)] == pytest.approx([1.5] * 14)
    assert loads["clk"] == pytest.approx(3.6)
    assert loads["en"] == pytest.approx(7.0)


def test_written_encoder_keeps_the_port_order_of_the_rtl(tmp_path):
    result, output = write(tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".subckt glevo_encoder clk en " + " ".join(f"t{k}" for k in range(1, 16)) + " d3 d2 d1 d0 dvdd dvss" in text
    assert re.search(r"^cpin_t1 t1 dvss 3\.000f$", text, re.M)
    assert re.search(r"^cpin_en en dvss 7\.000f$", text, re.M)
    # d_cosim takes inputs in the order of the wrapper's ports, MSB first
    sense = re.search(r"^asense \[([^\]]*)\]", text, re.M).group(1).split()
    assert sense == ["clk", "en"] + [f"t{k}" for k in range(15, 0, -1)]
    assert re.search(r'sim_args=\["\$ROOT/encoder\.vvp"\]', text)
    wrapper = (ROOT / "benches" / "ramp_encoder.sv").read_text()
    ports = re.findall(r"(input|output)\s+logic\s+(\[[^\]]*\]\s*)?(\w+)", wrapper)
    assert [(direction, width.strip(), name) for direction, width, name in ports] == [
        ("input", "", "clk"), ("input", "", "en"), ("input", "[15:1]", "t"), ("output", "[3:0]", "d")]


def test_a_cell_missing_from_the_liberty_fails(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text((CASES / "cells.lib").read_text().replace("test__dfrtp_1", "test__dfrtp_2"))
    result, output = write(tmp_path, liberty=liberty)
    assert result.returncode != 0
    assert "test__dfrtp_1" in result.stderr
    assert not output.exists()


def test_an_unloaded_input_fails(tmp_path):
    netlist = tmp_path / "encoder.spice"
    netlist.write_text((CASES / "encoder.spice").read_text().replace("x9 t9 ", "x9 n99 "))
    result, output = write(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "t9" in result.stderr
    assert not output.exists()
