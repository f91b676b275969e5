"""Datasheet plots of the whole circuit from a dc bench run folder (one holding waves.txt). The
loop model's spectrum and SNDR curve are drawn by benches/sweep.py.

Usage: python3 benches/plots.py DC_RUN_FOLDER OUTPUT_FOLDER
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from dc import SAVED  # noqa: E402
from waves import crossings, read_wrdata  # noqa: E402

WAKE_BEFORE = 0.3e-6
WAKE_AFTER = 1.0e-6


def read_run(folder):
    time, waves = read_wrdata(Path(folder) / "waves.txt", SAVED)
    vdd = float(np.max(waves["valid"]))
    if vdd < 1.0:
        raise ValueError(f"{folder}: valid never reached a logic high")
    return time, waves, vdd


def first_crossing(time, values, level, rising, name):
    found = crossings(time, values, level, rising=rising)
    if len(found) == 0:
        raise ValueError(f"{name} never {'rose' if rising else 'fell'}")
    return found[0]


def codes_at_edges(time, waves, vdd):
    edges = crossings(time, waves["clk_logic"], vdd / 2, rising=True)
    index = np.clip(np.searchsorted(time, edges) - 1, 0, len(time) - 1)
    codes = sum(((waves[f"code{b}"][index] > vdd / 2).astype(int) << b) for b in range(3))
    return edges, codes


def dc_run(folder, output):
    time, waves, vdd = read_run(folder)
    edges, codes = codes_at_edges(time, waves, vdd)

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    axes[0].plot(time * 1e6, waves["y1p"] - waves["y1n"], lw=0.6, label="y1")
    axes[0].plot(time * 1e6, waves["y2p"] - waves["y2n"], lw=0.6, label="y2")
    axes[0].set_ylabel("differential (V)")
    axes[0].legend(loc="lower right")
    axes[1].step(edges * 1e6, codes, where="post", lw=0.8, label="code")
    axes[1].plot(time * 1e6, waves["valid"] / vdd * 7, lw=0.8, label="valid (scaled)")
    axes[1].set_ylabel("code")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="lower right")
    figure.suptitle(f"Whole circuit, extracted OTA, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(output) / "dc_run.png", dpi=90)
    plt.close(figure)


def wake_up(folder, output):
    time, waves, vdd = read_run(folder)
    half = vdd / 2
    en_rise = first_crossing(time, waves["en"], half, True, "en")
    release = first_crossing(time, waves["int_rst"], half, False, "int_rst")
    valid = first_crossing(time, waves["valid"], half, True, "valid")
    shown = (time > en_rise - WAKE_BEFORE) & (time < valid + WAKE_AFTER)
    since = (time[shown] - en_rise) * 1e6

    # logic levels stacked 1.5 V apart so that every edge can be read
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                gridspec_kw={"height_ratios": [3, 2]})
    for offset, name in enumerate(["valid", "int_rst", "clk_logic", "en"]):
        axes[0].plot(since, waves[name][shown] + 1.5 * offset, lw=0.8)
        axes[0].text(since[0], 1.5 * offset + 0.2, name, fontsize=8)
    for moment, label in [(release, "release"), (valid, "valid")]:
        for axis in axes:
            axis.axvline((moment - en_rise) * 1e6, color="gray", lw=0.6, ls="--")
        axes[0].text((moment - en_rise) * 1e6, 6.1, f" {label} {(moment - en_rise) * 1e6:.3f} us",
                     fontsize=8)
    axes[0].set_yticks([])
    axes[0].set_ylim(-0.3, 6.6)
    axes[1].plot(since, (waves["y1p"] - waves["y1n"])[shown], lw=0.6, label="y1")
    axes[1].plot(since, (waves["y2p"] - waves["y2n"])[shown], lw=0.6, label="y2")
    axes[1].set_ylabel("differential (V)")
    axes[1].set_xlabel("time after en (us)")
    axes[1].legend(loc="lower left", fontsize=8)
    figure.suptitle(f"Wake-up, whole circuit, extracted OTA, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(output) / "wake_up.png", dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py DC_RUN_FOLDER OUTPUT_FOLDER")
    dc_run(sys.argv[1], sys.argv[2])
    wake_up(sys.argv[1], sys.argv[2])
