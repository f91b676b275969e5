"""Settling of every switch group in the switches bench to 14 bits of vdd.

Runs after benches/switches.sp in its run folder and prints one figure a group and settle_ns, the
worst. A switch has settled once the voltage across it stays below vdd/16384 up to 2 ns before its
phase ends; a switch still above that then counts the whole phase.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import crossings, read_wrdata  # noqa: E402

NAMES = ["vdd", "ph1", "ph1d", "ph2", "ph2d", "vinp", "vinn", "vcm", "da", "db",
         "xi1.botp", "xi1.botn", "xi2.botp", "xi2.botn",
         "xi1.xdac.xu0.bp", "xi1.xdac.xu0.bn", "xi2.xdac.xu0.bp", "xi2.xdac.xu0.bn",
         "op", "xcm.charp", "xcm.sharep", "xcm.cmc", "ib3"]
# the first release comes at least 0.89 us after en, so earlier phases are reset cycles
START = 1.0e-6
GUARD = 2e-9
BITS = 14


def phase_windows(time, gate, end_gate, vdd, start=START):
    """(rise, fall) of each whole phase after start, from the rise of gate to the next fall of
    end_gate. The delayed phases close after the plain ones, whose fall is the sampling instant."""
    rises = crossings(time, gate, vdd / 2, rising=True)
    falls = crossings(time, end_gate, vdd / 2, rising=False)
    windows = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise, later[0]))
    if not windows:
        raise ValueError("no whole phase after the start")
    return windows


def settle_time(time, across, window, tol):
    """Time from the gate's rise until |across| stays below tol, up to GUARD before it falls."""
    rise, fall = window
    inside = (time >= rise) & (time <= fall - GUARD)
    if not np.any(inside):
        raise ValueError(f"no time point in the phase {rise:.4e} to {fall:.4e}")
    late = inside & (np.abs(across) > tol)
    if not np.any(late):
        return 0.0
    return float(np.max(time[late]) - rise)


def worst_settle(time, gate, end_gate, vdd, acrosses):
    tol = vdd / 2 ** BITS
    worst = 0.0
    for window in phase_windows(time, gate, end_gate, vdd):
        for across in acrosses:
            worst = max(worst, settle_time(time, across, window, tol))
    return worst


def figures(time, w):
    vdd = float(np.median(w["vdd"]))
    high = lambda bit: (bit > vdd / 2) * vdd  # noqa: E731
    result = {}
    for stage in (1, 2):
        botp, botn = w[f"xi{stage}.botp"], w[f"xi{stage}.botn"]
        result[f"int{stage}_sample_ns"] = worst_settle(time, w["ph1d"], w["ph1"], vdd, [botp - w["vinp"], botn - w["vinn"]])
        result[f"int{stage}_short_ns"] = worst_settle(time, w["ph2d"], w["ph2"], vdd, [botp - botn])
        bp, bn = w[f"xi{stage}.xdac.xu0.bp"], w[f"xi{stage}.xdac.xu0.bn"]
        code = high(w["da"] if stage == 1 else w["db"])
        drive = worst_settle(time, w["ph2d"], w["ph2"], vdd, [bp - code, bn - (vdd - code)])
        pair = worst_settle(time, w["ph1d"], w["ph1"], vdd, [bp - bn])
        result[f"dac{stage}_ns"] = max(drive, pair)
    sense = worst_settle(time, w["ph1"], w["ph1"], vdd, [w["xcm.charp"] - w["op"], w["xcm.sharep"] - w["xcm.cmc"]])
    charge = worst_settle(time, w["ph2"], w["ph2"], vdd, [w["xcm.charp"] - w["vcm"], w["xcm.sharep"] - w["ib3"]])
    result["cmfb_ns"] = max(sense, charge)
    result["settle_ns"] = max(result.values())
    return {name: value * 1e9 for name, value in result.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = read_wrdata(folder / "switches.txt", NAMES)
    for name, value in figures(time, waves).items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
