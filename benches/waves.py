"""Reading ngspice output: wrdata tables, threshold crossings and CPU time."""

import re
import resource
import subprocess
from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors, each written as a (time, value) pair."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)}")
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, {name: table[:, 2 * i + 1] for i, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, log):
    """Run ngspice in batch on a deck in its own folder; fail on any error. Returns CPU seconds."""
    deck = Path(deck)
    start = child_cpu()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0 or re.search(r"^\s*Error|fatal|aborted|doAnalyses: ", text, re.M | re.I):
        tail = "\n".join(text.splitlines()[-20:])
        raise RuntimeError(f"ngspice failed on {deck.name}:\n{tail}")
    return child_cpu() - start


def run_statistics(log):
    """Accepted and rejected time points and Newton iterations from ngspice's 'rusage all'."""
    labels = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
              "iterations": "Total iterations"}
    figures = {}
    for key, label in labels.items():
        found = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"'{label}' appears {len(found)} times in the ngspice log")
        figures[key] = int(found[0])
    return figures
