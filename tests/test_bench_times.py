"""CPU time summary of a sign-off run."""

import importlib.util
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
    totals, runs = bench_times.bench_times(tmp_path)
    assert runs == {"glevo/sndr": 2, "glevo/offset_tail": 1}
    assert totals["glevo/sndr"] == 180.5
    assert totals["glevo/offset_tail"] == 600.0


def test_bench_without_timing_has_no_total(tmp_path):
    write(tmp_path / "glevo/spec/sss_synthetic/typical/command.log", "deep_tail_within = 0.97\n")
    totals, runs = bench_times.bench_times(tmp_path)
    assert runs == {"glevo/sss_synthetic": 1}
    assert "glevo/sss_synthetic" not in totals
