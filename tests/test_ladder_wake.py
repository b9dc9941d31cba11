"""Ladder wake measurement on synthetic tap records with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

from glevo import MeasureError, post

VDD = 1.8
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = post.VREFN + post.LSB * np.arange(1, 16)


def write_record(folder, enable=5e-9, tau=8e-9, stop=35e-9, moves=None, fall=False, start=None,
                 log="Initial Transient Solution\n"):
    """Taps charging from vrefn with one time constant after en rises, plus moves[k] volts on tap k."""
    generator = np.random.default_rng(3)
    time = np.unique(np.concatenate([[0.0, stop], np.cumsum(generator.uniform(5e-12, 80e-12, 1000)),
                                     [enable, enable + 50e-12, enable + 100e-12]]))
    time = time[time <= stop]
    en = np.interp(time, [0, enable, enable + 100e-12, stop], [0, 0, VDD, VDD])
    if fall:
        en = VDD - en
    # the taps start charging where en crosses vdd/2, half way up its 100 ps edge
    since = np.clip(time - enable - 50e-12, 0, None)
    discharged = post.VREFN if start is None else start
    columns = {"time": time, "v(en)": en}
    for k, level in enumerate(IDEAL, start=1):
        tap = level - (level - discharged) * np.exp(-since / tau)
        if moves and k in moves:
            tap = tap + moves[k] * np.clip((time - enable) / 1e-9, 0, 1)
        columns[f"v(r{k})"] = tap
    with open(folder / "wave.txt", "w") as handle:
        handle.write(" ".join(f"{name:<14}" for name in columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    (folder / "run.log").write_text(log)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "glevo.post", "ladder_wake"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_error_read_25_ns_after_enable(tmp_path):
    write_record(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    # tap 15 starts 15 LSB low; read at 12.5 or 50 ns the figure would be 5 times off
    expected = 15 * post.LSB * np.exp(-25 / 8) * 1e3
    assert "tap_error_mv = " in result.stdout
    value = float(result.stdout.split("tap_error_mv = ")[1].split()[0])
    assert value == pytest.approx(expected, abs=0.05)
    assert "worst tap 15" in result.stdout


def test_open_switch_reads_the_whole_ladder(tmp_path):
    write_record(tmp_path, tau=1e3)
    figures, _ = post.measure("ladder_wake", tmp_path, VDD)
    assert figures["tap_error_mv"] == pytest.approx(15 * post.LSB * 1e3, rel=0.01)


@pytest.mark.parametrize("high, low", [(4, 11), (11, 4)])
def test_worst_tap_either_order_and_sign(tmp_path, high, low):
    write_record(tmp_path, tau=0.2e-9, moves={high: 0.030, low: -0.020})
    figures, notes = post.measure("ladder_wake", tmp_path, VDD)
    assert figures["tap_error_mv"] == pytest.approx(30.0, abs=0.01)
    assert f"worst tap {high}" in notes
    write_record(tmp_path, tau=0.2e-9, moves={high: -0.020, low: 0.030})
    figures, notes = post.measure("ladder_wake", tmp_path, VDD)
    assert figures["tap_error_mv"] == pytest.approx(30.0, abs=0.01)
    assert f"worst tap {low}" in notes


def test_falling_enable_fails(tmp_path):
    write_record(tmp_path, fall=True)
    with pytest.raises(MeasureError, match="rise"):
        post.measure("ladder_wake", tmp_path, VDD)


def test_record_ending_early_fails(tmp_path):
    write_record(tmp_path, stop=29e-9)
    with pytest.raises(MeasureError, match="record ends 23.95 ns after en"):
        post.measure("ladder_wake", tmp_path, VDD)


def test_ladder_not_discharged_fails(tmp_path):
    write_record(tmp_path, start=1.2)
    with pytest.raises(MeasureError, match="not powered down"):
        post.measure("ladder_wake", tmp_path, VDD)


def test_transient_operating_point_fails(tmp_path):
    write_record(tmp_path, log="Note: Transient op started\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "transient" in result.stderr


@pytest.mark.parametrize("damage", ["column", "text", "empty"])
def test_missing_or_garbled_record_fails(tmp_path, damage):
    write_record(tmp_path)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    if damage == "column":
        lines = [line.rsplit(None, 1)[0] for line in lines]
    elif damage == "text":
        lines[200] = lines[200].replace("e", "x", 1)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "wave.txt" in result.stderr
