"""Starts single-threaded runs only while a CPU that this process may use is free."""

import os
import threading
import time

from glevo import MeasureError

# /proc/PID/stat fields after the command name: state is field 3, parent 4, last CPU 39
STATE, PARENT, PROCESSOR = 0, 1, 36


def task_state(text, path):
    """State, parent and last CPU of one /proc stat line."""
    # the command name is in parentheses and may hold spaces and parentheses itself
    closing = text.rfind(")")
    fields = text[closing + 1:].split() if closing >= 0 else []
    if len(fields) <= PROCESSOR:
        raise MeasureError(f"{path}: {len(fields)} fields after the command name, not a stat line")
    try:
        return fields[STATE], int(fields[PARENT]), int(fields[PROCESSOR])
    except ValueError as error:
        raise MeasureError(f"{path}: parent or CPU is not a number") from error


def runnable_elsewhere(cpus, own=None, proc="/proc"):
    """Runnable tasks on cpus, other than this process's own threads and its children."""
    own = os.getpid() if own is None else own
    count = 0
    for name in os.listdir(proc):
        if not name.isdigit() or int(name) == own:
            continue
        folder = os.path.join(proc, name, "task")
        try:
            tasks = os.listdir(folder)
        except OSError:
            continue
        for task in tasks:
            path = os.path.join(folder, task, "stat")
            # a task may end between the listing and the read
            try:
                with open(path) as handle:
                    text = handle.read()
            except OSError:
                continue
            state, parent, processor = task_state(text, path)
            if state == "R" and parent != own and processor in cpus:
                count += 1
    return count


def may_start(ours, others, cpus):
    """A run may start while ours and the others leave a CPU free, and always when none of ours runs."""
    return ours == 0 or ours + others < cpus


class Gate:
    """Holds each run until may_start allows it, so pools side by side fill the CPUs and no more."""

    # one look at /proc takes about 6 ms of CPU, so a waiting bench costs a few percent of a core
    def __init__(self, cpus, others=None, pause=0.25):
        self.cpus = frozenset(cpus)
        self.others = others or (lambda: runnable_elsewhere(self.cpus))
        self.pause = pause
        self.admission = threading.Lock()
        self.count = threading.Lock()
        self.running = 0
        self.waits = 0

    def enter(self):
        with self.admission:
            while True:
                with self.count:
                    ours = self.running
                if may_start(ours, self.others(), len(self.cpus)):
                    break
                self.waits += 1
                time.sleep(self.pause)
            with self.count:
                self.running += 1

    def leave(self):
        with self.count:
            self.running -= 1

    def __enter__(self):
        self.enter()
        return self

    def __exit__(self, *exception):
        self.leave()
        return False
