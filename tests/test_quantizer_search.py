import os
import re
from pathlib import Path

import pytest

from model import quantizer_deck, threshold_errors
from waves import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "quantizer"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
VDD = 1.2

# threshold shifts of comparators 1 to 7, lsb
SHIFTS = [0.10, -0.07, 0.03, 0.0, -0.12, 0.05, -0.02]

# search resolution, a 1 lsb bracket halved 9 times
STEP = 1 / 2 ** 9


def case(name, **values):
    return (CASES / name).read_text().format(**values)


FLAG = re.compile(r"^\s*(undecided|misstarted)\s*=\s*([-+0-9.eE]+)", re.M)


def shift_by_taps(shifts):
    choices = [f"v(ref) < {k - 2.5:g} ? {shift:g}" for k, shift in enumerate(shifts[:-1])]
    return " : ".join(choices + [f"{shifts[-1]:g}"])


def run_bench(folder, monkeypatch, comparator):
    """The quantizer bench on the kit's ladder, clkgen and inv and a stand-in comparator."""
    (folder / ".spiceinit").write_text(case("spiceinit.in", kit=KIT))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))

    header = folder / "header.spice"
    header.write_text(case("header.spice.in", kit=KIT, vdd=VDD))
    cells = [(ROOT / "blocks" / f"{name}.spice").read_text() for name in ("inv", "clkgen", "ladder")]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells + [comparator]))

    deck = folder / "quantizer.sp"
    deck.write_text(quantizer_deck(header, netlist))
    run_ngspice(deck, folder / "quantizer.log")
    text = (folder / "quantizer.log").read_text()
    flags = {name: float(value) for name, value in FLAG.findall(text)}
    return threshold_errors(text), flags


def test_search_finds_known_shifts(tmp_path, monkeypatch):
    comparator = case("comparator_sampling.spice.in", shift=shift_by_taps(SHIFTS))
    errors, flags = run_bench(tmp_path, monkeypatch, comparator)
    assert flags == {"undecided": 0, "misstarted": 0}
    assert errors.tolist() == pytest.approx(SHIFTS, abs=STEP)


# q at mid-rail counts as undecided in every pass, and the search still moves on it as on a low q
@pytest.mark.parametrize("level, edge, undecided", [(0, 0.5, 0), (1, -0.5, 0), (0.5, 0.5, 63)],
                         ids=["low", "high", "mid_rail"])
def test_stuck_comparators_end_at_a_stop(tmp_path, monkeypatch, level, edge, undecided):
    errors, flags = run_bench(tmp_path, monkeypatch, case("comparator_stuck.spice.in", level=level))
    assert flags == {"undecided": undecided, "misstarted": 0}
    assert errors.tolist() == [edge] * 7
