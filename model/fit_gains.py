"""Ideal-loop fit of the integrator gains and the ladder LSB to the worst OTA swings.

Writes doc/loop_fit.md. Usage: python3 model/fit_gains.py model/swing_worst.toml doc/loop_fit.md
"""

import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import Loop  # noqa: E402

MARGIN_PER_SIDE = 0.050
VDD_LOW = 1.08
LSB_RANGE_AT_NOMINAL = (0.080, 0.100)


def test_signals(vdd, cycles=4096):
    """The inputs the fit must keep inside the swings: a -6 dBFS sine and the three DC inputs."""
    index = np.arange(cycles)
    yield "sine -6 dBFS", 0.5 * vdd * np.sin(2 * np.pi * 5 * index / cycles)
    for level in (-0.5, 0.05, 0.5):
        yield f"dc {level:+.2f} FS", np.full(600, level * vdd)


def peaks(loop, settle=64):
    y1_peak = y2_peak = 0.0
    for _, signal in test_signals(loop.vdd):
        _, y1, y2 = loop.run(signal)
        y1_peak = max(y1_peak, np.max(np.abs(y1[settle:])))
        y2_peak = max(y2_peak, np.max(np.abs(y2[settle:])))
    return y1_peak, y2_peak


def usable(swing):
    """Differential window left inside a measured (low, high) swing, 50 mV off each single-ended end."""
    low, high = swing
    if not low < 0 < high:
        raise ValueError(f"swing {swing} does not straddle zero")
    return min(-low, high) - 2 * MARGIN_PER_SIDE


def candidate_dividers():
    """Even dividers n of LSB = vdd/n inside the LSB range, finest first (vcmi = vdd/4 stays a tap)."""
    found = [n for n in range(8, 33, 2)
             if LSB_RANGE_AT_NOMINAL[0] <= 1.2 / n <= LSB_RANGE_AT_NOMINAL[1]]
    return sorted(found, reverse=True)


def fit(swing1, swing2):
    window1, window2 = usable(swing1), usable(swing2)
    for divider in candidate_dividers():
        lsb = VDD_LOW / divider
        if 3 * lsb > window2:
            continue
        for cf1 in range(14, 41, 2):
            loop = Loop(vdd=VDD_LOW, cf1=cf1, cs2=cf1 / 2, cf2=divider, lsb_divider=divider)
            y1_peak, y2_peak = peaks(loop)
            if y1_peak <= window1 and y2_peak <= window2:
                return dict(divider=divider, cf1=cf1, cs2=cf1 // 2, cf2=divider, lsb=lsb,
                            y1_peak=y1_peak, y2_peak=y2_peak, window1=window1, window2=window2)
    raise ValueError("no integer fit keeps both integrators inside their swings")


def largest_dc_input(loop, limit, settle=64):
    """Largest DC input, in steps of 0.01 FS, whose settled y1 peak stays within limit."""
    largest = None
    for step in range(50, 101):
        level = step / 100
        inside = all(np.max(np.abs(loop.run(np.full(600, sign * level * loop.vdd))[1][settle:])) <= limit
                     for sign in (-1, 1))
        if not inside:
            break
        largest = level
    return largest


def product_margins(result, today):
    """The fitted gains against the ranges of the OTA in the product."""
    r = result
    loop = Loop(vdd=VDD_LOW, cf1=r["cf1"], cs2=r["cs2"], cf2=r["cf2"], lsb_divider=r["divider"])
    range1 = min(-today["ota1"][0], today["ota1"][1])
    range2 = min(-today["ota2"][0], today["ota2"][1])
    return dict(range1=range1, range2=range2,
                window1=usable(today["ota1"]), window2=usable(today["ota2"]),
                dc_in_range=largest_dc_input(loop, range1),
                dc_in_window=largest_dc_input(loop, usable(today["ota1"])))


def fs(level):
    return "below 0.50 FS" if level is None else f"{level:.2f} FS"


def report(result, swing1, swing2, source, today=None, margins=None):
    r = result
    text = f"""# Loop gain fit

This file is written by model/fit_gains.py from {source}; edit the inputs, not this file.

The loop keeps the noise transfer (1 - z^-1)^2 of two delaying integrators with a quantizer gain kq.
With Cs1 = 7 Cu, the LSB vdd/n gives kq = 2n/7, so Cf2 = n Cu gives kq b2 = 2 and Cs2 = Cf1/2 gives
kq c2 a1 = 1. The fit takes the finest LSB in the 80 to 100 mV range at 1.2 V whose divider is even,
so that vcmi = vdd/4 stays a ladder tap, and then the smallest even Cf1 that keeps y1 inside the
OTA1 window. Both windows are the worst swings over the corners and their crossings of
temperature and supply, less 50 mV on each output.

| input | value |
|---|---|
| OTA1 linear swing, worst case (differential) | {swing1[0]:+.3f} to {swing1[1]:+.3f} V |
| OTA2 linear swing, worst case (differential) | {swing2[0]:+.3f} to {swing2[1]:+.3f} V |
| OTA1 window after margins | +-{r['window1']:.3f} V |
| OTA2 window after margins | +-{r['window2']:.3f} V |
| supply for the fit | {VDD_LOW} V |

| result | value |
|---|---|
| LSB | vdd/{r['divider']} ({1.2 / r['divider'] * 1e3:.1f} mV at 1.2 V, {r['lsb'] * 1e3:.1f} mV at 1.08 V) |
| Cs1, Cf1 | 7 Cu, {r['cf1']} Cu |
| Cs2, Cf2 | {r['cs2']} Cu, {r['cf2']} Cu |
| DAC units | 7 x Cu on each integrator |
| y1 peak (ideal loop, 1.08 V) | {r['y1_peak']:.3f} V of +-{r['window1']:.3f} V |
| y2 peak (ideal loop, 1.08 V) | {r['y2_peak']:.3f} V of +-{r['window2']:.3f} V |
| thresholds | +-{3 * r['lsb']:.3f} V at 1.08 V |

The peaks are taken over a -6 dBFS sine and the DC inputs -0.5, 0.05 and 0.5 FS, after 64 cycles.
"""
    if today is None:
        return text
    m = margins
    return text + f"""
## The OTA in the product

The fit above is kept on the ranges it was made with. The OTA in the product measures wider
ranges in {today['source']}. The table gives the fitted gains
against them, from the same ideal loop at {VDD_LOW} V. The largest DC input is the largest, in
steps of 0.01 FS, whose settled y1 peak stays inside the range or the window at either sign.

| figure | OTA1 | OTA2 |
|---|---|---|
| linear swing (differential) | {today['ota1'][0]:+.3f} to {today['ota1'][1]:+.3f} V | {today['ota2'][0]:+.3f} to {today['ota2'][1]:+.3f} V |
| window after margins | +-{m['window1']:.3f} V | +-{m['window2']:.3f} V |
| peak of the fit's test inputs | {r['y1_peak']:.3f} V | {r['y2_peak']:.3f} V |

| largest DC input | value |
|---|---|
| y1 inside OTA1's range | {fs(m['dc_in_range'])} |
| y1 inside OTA1's window | {fs(m['dc_in_window'])} |
"""


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: fit_gains.py SWINGS.toml OUTPUT.md")
    data = tomllib.loads(Path(argv[1]).read_text())
    swing1 = (data["ota1"]["swing_lo_v"], data["ota1"]["swing_hi_v"])
    swing2 = (data["ota2"]["swing_lo_v"], data["ota2"]["swing_hi_v"])
    result = fit(swing1, swing2)
    today = margins = None
    if "product" in data:
        product = data["product"]
        today = dict(source=product["source"],
                     ota1=(product["ota1_swing_lo_v"], product["ota1_swing_hi_v"]),
                     ota2=(product["ota2_swing_lo_v"], product["ota2_swing_hi_v"]))
        margins = product_margins(result, today)
    Path(argv[2]).write_text(report(result, swing1, swing2, data["source"], today, margins))
    print(f"Cf1 = {result['cf1']} Cu, Cs2 = {result['cs2']} Cu, Cf2 = {result['cf2']} Cu, LSB = vdd/{result['divider']}")


if __name__ == "__main__":
    main(sys.argv)
