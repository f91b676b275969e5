"""The model part of the dc bench's model_match on codes that a dc run has already printed: the
triangle-weighted mean of its 96 codes against the loop model on one run of the model bench's
block simulations at the same corner.

Usage: python3 benches/model_match.py DC_LOG DCIN MODEL_RUN_FOLDER [SEED]
DC_LOG is the output of a dc run (its code_list line is read), MODEL_RUN_FOLDER a folder of the
model bench holding its block logs, for example build/check/spec/model/tt, or the model subfolder
of the dc run itself.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from dc import CODES, model_mean  # noqa: E402
from loop import weighted_mean  # noqa: E402
from model import read_parameters  # noqa: E402
from sweep import corner_of  # noqa: E402


def read_codes(text):
    lines = [line for line in text.splitlines() if line.startswith("code_list:")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} code_list lines in the dc log, one expected")
    codes = np.array([int(word) for word in lines[0].split(":", 1)[1].split()])
    if len(codes) != CODES:
        raise ValueError(f"{len(codes)} codes in the dc log, {CODES} expected")
    return codes


def main():
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: model_match.py DC_LOG DCIN MODEL_RUN_FOLDER [SEED]")
    codes = read_codes(Path(sys.argv[1]).read_text())
    dcin = float(sys.argv[2])
    folder = Path(sys.argv[3])
    seed = int(sys.argv[4]) if len(sys.argv) == 5 else 1
    # a dc run keeps its block decks in a subfolder beside its header
    vdd, temperature = corner_of(folder if (folder / "header.spice").exists() else folder.parent)
    circuit = weighted_mean(codes)
    model = model_mean(read_parameters(folder, vdd, temperature), dcin, 2, seed)
    print(f"mean_code = {circuit:.6f}")
    print(f"model_mean_code = {model:.6f}")
    print(f"model_error_pct = {abs(circuit - model) * 100:.4f}")


if __name__ == "__main__":
    main()
