"""SNDR against input level, the spectrum at -6 dBFS and the overload level, on the full loop model
with the parameters of one run of the model bench's block simulations.

Usage: python3 benches/sweep.py MODEL_RUN_FOLDER PLOT_FOLDER TABLE
MODEL_RUN_FOLDER is a folder of the model bench holding its block logs (for example
build/sweep/spec/model/ss_cold); its command.log names the corner's supply and temperature.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from loop import CLOCK, TERMS, Loop, code_value, sndr_db  # noqa: E402
from model import CYCLES, OSR, TONE_BIN, read_parameters, tone  # noqa: E402

LEVELS_DB = list(range(-90, -10, 5)) + list(range(-10, -1)) + [-1, -0.75, -0.5, -0.25, 0]
SEED = 1


def corner_of(folder):
    """Supply and temperature of the run, from the header that signoff wrote for it."""
    header = (Path(folder) / "header.spice").read_text()
    vdd = temperature = None
    for line in header.splitlines():
        words = line.split()
        if words[:1] == [".temp"]:
            temperature = float(words[1])
        if words[:1] == [".param"] and words[1].startswith("vdd="):
            vdd = float(words[1].split("=")[1])
    if vdd is None or temperature is None:
        raise ValueError(f"{folder}/header.spice names no supply or temperature")
    return vdd, temperature


def overload(levels, sndr):
    """Lowest input level above the SNDR peak at which SNDR has fallen 6 dB below the peak."""
    peak = int(np.argmax(sndr))
    for level, value in zip(levels[peak:], sndr[peak:]):
        if value < sndr[peak] - 6:
            return level
    return None


def dynamic_range(levels, sndr):
    """Input level below full scale at which SNDR, rising, crosses 0 dB, by linear interpolation."""
    for (low, high), (below, above) in zip(zip(levels, levels[1:]), zip(sndr, sndr[1:])):
        if below < 0 <= above:
            return -(low + (high - low) * (0 - below) / (above - below))
    return None


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: sweep.py MODEL_RUN_FOLDER PLOT_FOLDER TABLE")
    folder, plots, table = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    vdd, temperature = corner_of(folder)
    parameters = read_parameters(folder, vdd, temperature)
    band = CYCLES // (2 * OSR)

    sndr = []
    for level in LEVELS_DB:
        codes, _, _ = Loop(parameters, seed=SEED).run(tone(vdd, level_db=level))
        sndr.append(sndr_db(codes, CYCLES / TONE_BIN, band))
    limit = overload(LEVELS_DB, sndr)

    # spectrum at -6 dBFS
    codes, _, _ = Loop(parameters, seed=SEED).run(tone(vdd))
    values = code_value(codes)
    window = np.hanning(CYCLES)
    power = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2 * 2 / (CYCLES * np.sum(window ** 2))
    frequency = np.arange(len(power)) * CLOCK / CYCLES
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-20), lw=0.5)
    axis.axvline(CLOCK / (2 * OSR), color="gray", lw=0.8, ls="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_title(f"Loop model, every term, -6 dBFS, {folder.name}, {2 ** 16} cycles, Hann", fontsize=9)
    figure.tight_layout()
    figure.savefig(plots / "sweep_spectrum.png", dpi=90)

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(LEVELS_DB, sndr, marker=".", lw=0.8)
    axis.axhline(78, color="gray", lw=0.8, ls="--")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 22 kHz (dB)")
    axis.set_title(f"Loop model, every term, {folder.name}", fontsize=9)
    axis.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(plots / "sweep_sndr.png", dpi=90)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    rows = "\n".join(f"| {level:g} | {value:.1f} |" for level, value in zip(LEVELS_DB, sndr))
    peak = int(np.argmax(sndr))
    limit_text = f"{limit:g} dBFS" if limit is not None else "above 0 dBFS (not reached)"
    span = dynamic_range(LEVELS_DB, sndr)
    span_text = f"{span:.1f} dB" if span is not None else "not found in the sweep"
    table.write_text(f"""# SNDR against input level

This file is written by benches/sweep.py (`make sweep`); edit the generator, not this file.

The figures come from the loop model with every term (model/loop.py) on the parameters of one run
of the model bench's block simulations at {folder.name} ({vdd:g} V, {temperature:g} C, nominal
sample without mismatch, extracted OTA) on commit {commit}. The tone lies in bin {TONE_BIN} of
{CYCLES} cycles, the band is 22 kHz at OSR {OSR}, and the noise terms use seed {SEED}.

| input (dBFS) | SNDR (dB) |
|---|---|
{rows}

The peak SNDR is {sndr[peak]:.1f} dB at {LEVELS_DB[peak]:g} dBFS. The overload level, the lowest
input above the peak at which SNDR has fallen 6 dB below it, is {limit_text}. SNDR crosses 0 dB
{span_text} below full scale. The spectrum at -6 dBFS is in plots/sweep_spectrum.png and the curve
in plots/sweep_sndr.png.
""")


if __name__ == "__main__":
    main()
