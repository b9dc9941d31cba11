"""CPU time summary of a sign-off run."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "scripts" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_each_bench_over_its_runs(tmp_path):
    write(tmp_path / "glevo/spec/sndr/typical/run.log", "Total analysis time (seconds) = 120.5\n")
    write(tmp_path / "glevo/spec/sndr/fast_hot/run.log", "Total analysis time (seconds) = 60\n")
    write(tmp_path / "glevo/spec/offset_tail/typical/command.log",
          "ngspice CPU seconds: pilot 100, tail_s0 500; total 600\n")
    write(tmp_path / "glevo/spec/offset_tail/typical/pilot_0/run.log", "no timing here\n")
    process, analysis, runs, _ = bench_times.bench_times(tmp_path)
    assert runs == {"glevo/sndr": 2, "glevo/offset_tail": 1}
    assert analysis["glevo/sndr"] == 180.5
    assert "glevo/sndr" not in process
    assert process["glevo/offset_tail"] == 600.0
    assert "glevo/offset_tail" not in analysis


def test_bench_without_timing_has_no_total(tmp_path):
    write(tmp_path / "glevo/spec/sss_synthetic/typical/command.log", "deep_tail_within = 0.97\n")
    process, analysis, runs, _ = bench_times.bench_times(tmp_path)
    assert runs == {"glevo/sss_synthetic": 1}
    assert "glevo/sss_synthetic" not in process
    assert "glevo/sss_synthetic" not in analysis


def test_wall_time_spans_the_runs_of_a_bench(tmp_path):
    write(tmp_path / "glevo/spec/ramp/typical_sample_1/run.sp", "deck\n")
    write(tmp_path / "glevo/spec/ramp/typical_sample_1/run.log", "Total analysis time (seconds) = 500\n")
    write(tmp_path / "glevo/spec/ramp/fast_hot_sample_1/run.sp", "deck\n")
    write(tmp_path / "glevo/spec/ramp/fast_hot_sample_1/run.log", "Total analysis time (seconds) = 400\n")
    write(tmp_path / "glevo/spec/offset_tail/typical/command.log.cmd", "python3 -m glevo.offset_bench tail\n")
    write(tmp_path / "glevo/spec/offset_tail/typical/worker0/run.log", "\n")
    write(tmp_path / "glevo/spec/offset_tail/typical/command.log", "ngspice CPU seconds: pilot 60; total 60\n")
    stamps = {"ramp/typical_sample_1/run.sp": 1000, "ramp/typical_sample_1/run.log": 1480,
              "ramp/fast_hot_sample_1/run.sp": 1300, "ramp/fast_hot_sample_1/run.log": 1600,
              "offset_tail/typical/command.log.cmd": 1100, "offset_tail/typical/worker0/run.log": 1400,
              "offset_tail/typical/command.log": 1700}
    for name, stamp in stamps.items():
        os.utime(tmp_path / "glevo/spec" / name, (stamp, stamp))
    _, analysis, _, spans = bench_times.bench_times(tmp_path)
    assert spans["glevo/ramp"] == (1000, 1600)
    assert spans["glevo/offset_tail"] == (1100, 1700)
    assert analysis["glevo/ramp"] == 900.0


def test_summary_prints_cpu_and_wall(tmp_path, capsys, monkeypatch):
    write(tmp_path / "glevo/spec/wake/typical/run.sp", "deck\n")
    write(tmp_path / "glevo/spec/wake/typical/run.log",
          "Reference value :  1.2e-07\nngspice process CPU 54.00 s\nTotal analysis time (seconds) = 90\n")
    os.utime(tmp_path / "glevo/spec/wake/typical/run.sp", (2000, 2000))
    os.utime(tmp_path / "glevo/spec/wake/typical/run.log", (2240, 2240))
    monkeypatch.setattr(sys, "argv", ["bench_times.py", str(tmp_path)])
    assert bench_times.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["bench", "runs", "CPU", "min", "printed", "min", "wall", "min"]
    assert lines[1].split() == ["glevo/wake", "1", "0.9", "1.5", "4.0"]
    assert lines[2].split() == ["total", "1", "0.9", "1.5", "4.0"]


def test_deck_and_command_lines_both_count_as_process_cpu(tmp_path):
    write(tmp_path / "glevo/spec/wake/typical/run.log", "ngspice process CPU 30.50 s\n")
    write(tmp_path / "glevo/spec/wake/slow_cold/run.log", "ngspice process CPU 12 s\n")
    write(tmp_path / "glevo/spec/ramp/typical_sample_1/command.log",
          "ngspice CPU seconds: coarse 100, fine 80; total 180\n")
    write(tmp_path / "glevo/spec/ramp/typical_sample_1/coarse/run.log", "Total analysis time (seconds) = 170\n")
    process, analysis, _, _ = bench_times.bench_times(tmp_path)
    assert process == {"glevo/wake": 42.5, "glevo/ramp": 180.0}
    assert analysis == {"glevo/ramp": 170.0}


def test_a_run_with_no_bench_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bench_times.py", str(tmp_path)])
    assert bench_times.main() == 1
    assert "no bench runs" in capsys.readouterr().out
