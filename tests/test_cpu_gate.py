"""The gate that starts runs only on a free CPU, on a made-up /proc and on stand-in runs."""

import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from glevo import MeasureError, cpu_gate

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PROC = os.path.join(CASES, "proc")


def test_stat_line_with_parentheses_in_the_name():
    with open(os.path.join(PROC, "300", "task", "300", "stat")) as handle:
        assert cpu_gate.task_state(handle.read(), "stat") == ("R", 7, 3)


def test_garbled_stat_fails():
    with pytest.raises(MeasureError, match="not a stat line"):
        cpu_gate.task_state("300 (ngspice) R 7\n", "stat")
    with pytest.raises(MeasureError, match="not a stat line"):
        cpu_gate.task_state("", "stat")
    fields = ["R", "seven"] + ["0"] * 40
    with pytest.raises(MeasureError, match="not a number"):
        cpu_gate.task_state("300 (ngspice) " + " ".join(fields), "stat")
    with pytest.raises(MeasureError, match="not a stat line"):
        cpu_gate.runnable_elsewhere(set(range(8)), own=100, proc=os.path.join(CASES, "proc_garbled"))


def test_runnable_tasks_leave_out_our_own_and_other_cpus():
    # 300, and the two threads of 600; not our threads or child, the sleeper, or CPU 9
    assert cpu_gate.runnable_elsewhere(set(range(8)), own=100, proc=PROC) == 3
    assert cpu_gate.runnable_elsewhere({3}, own=100, proc=PROC) == 1
    assert cpu_gate.runnable_elsewhere({9}, own=100, proc=PROC) == 1
    assert cpu_gate.runnable_elsewhere({0, 1, 2}, own=100, proc=PROC) == 0
    # seen from another process, 100's threads and child count too
    assert cpu_gate.runnable_elsewhere(set(range(8)), own=999, proc=PROC) == 6


def test_the_running_system_can_be_read():
    assert cpu_gate.runnable_elsewhere(os.sched_getaffinity(0)) >= 0


def test_start_rule():
    assert cpu_gate.may_start(0, 8, 8)
    assert cpu_gate.may_start(1, 6, 8)
    assert not cpu_gate.may_start(1, 7, 8)
    assert not cpu_gate.may_start(2, 7, 8)
    assert cpu_gate.may_start(2, 0, 3)
    assert not cpu_gate.may_start(3, 0, 3)


def most_at_once(gate, runs, width, hold=0.01):
    """Largest number of stand-in runs inside the gate at one time."""
    inside, peak = [0], [0]
    lock = threading.Lock()

    def run(_):
        with gate:
            with lock:
                inside[0] += 1
                peak[0] = max(peak[0], inside[0])
            time.sleep(hold)
            with lock:
                inside[0] -= 1

    with ThreadPoolExecutor(max_workers=width) as pool:
        list(pool.map(run, range(runs)))
    return peak[0]


def test_gate_fills_what_the_others_leave():
    assert most_at_once(cpu_gate.Gate(range(4), others=lambda: 0, pause=0.001), 24, 4) == 4
    assert most_at_once(cpu_gate.Gate(range(4), others=lambda: 1, pause=0.001), 24, 4) == 3
    assert most_at_once(cpu_gate.Gate(range(4), others=lambda: 3, pause=0.001), 24, 4) == 1


def test_gate_keeps_one_run_going_on_a_full_machine():
    gate = cpu_gate.Gate(range(4), others=lambda: 12, pause=0.001)
    assert most_at_once(gate, 6, 4) == 1
    assert gate.running == 0
    assert gate.waits > 0


def test_gate_follows_the_others_as_they_end():
    others = [3]

    def count():
        # the other jobs end after a few looks
        looks[0] += 1
        if looks[0] > 5:
            others[0] = 0
        return others[0]

    looks = [0]
    gate = cpu_gate.Gate(range(4), others=count, pause=0.001)
    assert most_at_once(gate, 40, 4, hold=0.005) == 4
