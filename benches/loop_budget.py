"""Loop model at -6 dBFS and tt: the ideal loop without and with kT/C, then drawn DAC unit
mismatch with DAC1 rotated and plain, over fixed seeds.

Usage: python3 benches/loop_budget.py [DRAWS]
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from loop import LEVELS, Loop, sndr_db  # noqa: E402
from model import CYCLES, OSR, TONE_BIN  # noqa: E402

VDD = 1.2
TEMPERATURE = 300.15
# cap_cmim: 1 %/sqrt(area in um2), 133 um2 for a 200 fF unit
UNIT_SIGMA = 0.01 / np.sqrt(200 / 1.5)


def loop_sndr(loop):
    signal = 0.5 * loop.vdd * np.sin(2 * np.pi * TONE_BIN * np.arange(CYCLES) / CYCLES)
    codes, _, _ = loop.run(signal)
    return sndr_db(codes, CYCLES / TONE_BIN, CYCLES // (2 * OSR))


def draw_sndr(seed, rotate):
    rng = np.random.default_rng(seed)
    dac1 = 1 + UNIT_SIGMA * rng.standard_normal(LEVELS)
    dac2 = 1 + UNIT_SIGMA * rng.standard_normal(LEVELS)
    return loop_sndr(Loop(vdd=VDD, temperature=TEMPERATURE, dac1_units=dac1, dac2_units=dac2,
                          rotate=rotate, seed=seed))


def main():
    draws = int(sys.argv[1]) if len(sys.argv) > 1 else 10

    # a temperature of zero leaves quantization alone
    print(f"quantization_only_db = {loop_sndr(Loop(vdd=VDD, temperature=0.0)):.2f}")
    print(f"ideal_with_ktc_db = {loop_sndr(Loop(vdd=VDD, temperature=TEMPERATURE)):.2f}")

    for rotate, name in [(True, "rotated"), (False, "plain")]:
        figures = [draw_sndr(seed, rotate) for seed in range(1, draws + 1)]
        print(f"{name}: " + " ".join(f"{value:.2f}" for value in figures))
        print(f"{name}_worst_db = {min(figures):.2f}")


if __name__ == "__main__":
    main()
