"""SNDR at -6 dBFS on the loop model for design changes that the stretch row could take, each on
the parameters of model bench runs: OTA1 noise scaled, its flicker removed, the unit capacitor
doubled, and each noise term off.

Usage: python3 benches/stretch.py MODEL_RUN_FOLDER [MODEL_RUN_FOLDER ...]
Each folder holds the block logs of one corner and sample, for example
build/model_tt/spec/model/tt_sample_8. Prints a Markdown table.
"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from loop import NOISE_TERMS, TERMS, Loop, sndr_db  # noqa: E402
from model import CYCLES, OSR, TONE_BIN, read_parameters, tone  # noqa: E402
from sweep import corner_of  # noqa: E402

SEEDS = (1, 2, 3)
# above this the summing-node spectrum of both OTAs is white at every corner
FLICKER_CORNER = 1e6


def scaled(noise, factor):
    frequency, density = noise
    return frequency, density * factor


def without_flicker(noise):
    frequency, density = noise
    floor = np.interp(FLICKER_CORNER, frequency, density)
    return frequency, np.where(frequency < FLICKER_CORNER, floor, density)


def halved(p):
    """Twice the unit capacitor with every noise spectrum halved: the ph2 switches' kT/C halves,
    and so does the OTAs' white noise if their current doubles to settle twice the load."""
    return replace(p, cu=2 * p.cu, ota1_noise=scaled(p.ota1_noise, 0.5),
                   ota1_hold_noise=scaled(p.ota1_hold_noise, 0.5), ota2_noise=scaled(p.ota2_noise, 0.5))


def variants(parameters):
    p = parameters
    yield "as drawn", p, TERMS
    yield "OTA1 noise power / 2", replace(p, ota1_noise=scaled(p.ota1_noise, 0.5)), TERMS
    yield "OTA1 noise power / 4", replace(p, ota1_noise=scaled(p.ota1_noise, 0.25)), TERMS
    yield "OTA1 flicker removed (chopped or CDS)", replace(p, ota1_noise=without_flicker(p.ota1_noise)), TERMS
    yield "Cu x 2, ph1 kT/C alone halved", replace(p, cu=2 * p.cu), TERMS
    yield "Cu x 2, every noise spectrum halved", halved(p), TERMS
    yield "Cu x 2, every noise spectrum halved, OTA1 flicker removed", replace(
        halved(p), ota1_noise=without_flicker(halved(p).ota1_noise)), TERMS
    yield "Cu x 2, every noise spectrum halved, OTA1 noise power / 4 besides", replace(
        halved(p), ota1_noise=scaled(halved(p).ota1_noise, 0.25)), TERMS
    yield "no noise terms", p, TERMS - NOISE_TERMS
    for term in sorted(NOISE_TERMS):
        yield f"without {term}", p, TERMS - {term}


def main():
    folders = [Path(name) for name in sys.argv[1:]]
    if not folders:
        raise SystemExit("usage: stretch.py MODEL_RUN_FOLDER [MODEL_RUN_FOLDER ...]")
    band = CYCLES // (2 * OSR)
    columns = []
    names = None
    for folder in folders:
        vdd, temperature = corner_of(folder)
        parameters = read_parameters(folder, vdd, temperature)
        column = {}
        for name, changed, terms in variants(parameters):
            values = []
            for seed in SEEDS:
                codes, _, _ = Loop(changed, terms=terms, seed=seed).run(tone(vdd))
                values.append(sndr_db(codes, CYCLES / TONE_BIN, band))
            column[name] = min(values)
        columns.append(column)
        names = list(column)
    print("| change | " + " | ".join(folder.name for folder in folders) + " |")
    print("|---|" + "---|" * len(folders))
    for name in names:
        print(f"| {name} | " + " | ".join(f"{column[name]:.1f}" for column in columns) + " |")


if __name__ == "__main__":
    main()
