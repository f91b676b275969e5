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


# d_cosim cannot take back a time step, so when ngspice rejects a step after the logic has run to
# its end, Icarus stands a few ps ahead of the analog time until that catches up, and its shim
# reports each such case as an error
COSIM_REVERSAL = re.compile(
    r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$", re.M)


def cosim_skews(text):
    """How far (s) the logic stood ahead of the analog time in each reversal that the log reports."""
    return [float(ahead) - float(target) for ahead, target in COSIM_REVERSAL.findall(text)]


def run_ngspice(deck, log, cosim_skew=None):
    """Run ngspice in batch on a deck in its own folder; fail on any error. Returns CPU seconds.

    With cosim_skew (s), a d_cosim time reversal up to that size is taken as the known lag of the
    logic and not as an error; a larger one fails like any other error."""
    deck = Path(deck)
    start = child_cpu()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if cosim_skew is not None:
        skews = cosim_skews(text)
        if skews and max(skews) > cosim_skew:
            raise RuntimeError(f"ngspice on {deck.name}: the logic ran {max(skews) * 1e12:.1f} ps "
                               f"ahead of the analog time, over the {cosim_skew * 1e12:g} ps allowed")
        text = COSIM_REVERSAL.sub("", text)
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
