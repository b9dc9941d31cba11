"""The deck's kernel CPU line, read from a made-up /proc."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ngspice_cpu", ROOT / "scripts" / "ngspice_cpu.py")
ngspice_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ngspice_cpu)


def stat(proc, pid, name, parent, user, system):
    # fields after the name: state, ppid, 9 others, then utime and stime
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 5
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


def test_climbs_to_ngspice_and_adds_user_and_system(tmp_path):
    stat(tmp_path, 40, "ngspice", 30, 1200, 34)
    stat(tmp_path, 41, "sh", 40, 1, 1)
    stat(tmp_path, 42, "bash", 41, 2, 1)
    assert ngspice_cpu.ngspice_seconds(42, proc=tmp_path, ticks=100) == pytest.approx(12.34)


def test_name_with_spaces_and_brackets(tmp_path):
    stat(tmp_path, 40, "ngspice", 1, 500, 0)
    stat(tmp_path, 41, "python3 (x) y", 40, 9, 9)
    assert ngspice_cpu.ngspice_seconds(41, proc=tmp_path, ticks=100) == pytest.approx(5.0)


def test_nearest_ngspice_is_taken(tmp_path):
    stat(tmp_path, 10, "ngspice", 1, 9000, 0)
    stat(tmp_path, 20, "ngspice", 10, 300, 100)
    stat(tmp_path, 21, "sh", 20, 0, 0)
    assert ngspice_cpu.ngspice_seconds(21, proc=tmp_path, ticks=100) == pytest.approx(4.0)


def test_no_ngspice_ancestor_fails(tmp_path):
    stat(tmp_path, 5, "bash", 1, 1, 1)
    stat(tmp_path, 6, "sh", 5, 1, 1)
    with pytest.raises(LookupError):
        ngspice_cpu.ngspice_seconds(6, proc=tmp_path, ticks=100)


def test_garbled_stat_fails(tmp_path):
    (tmp_path / "7").mkdir()
    (tmp_path / "7" / "stat").write_text("7 ngspice S 1\n")
    with pytest.raises(ValueError):
        ngspice_cpu.ngspice_seconds(7, proc=tmp_path, ticks=100)


def test_missing_process_fails(tmp_path):
    with pytest.raises(OSError):
        ngspice_cpu.ngspice_seconds(99, proc=tmp_path, ticks=100)
