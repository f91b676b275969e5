from pathlib import Path

import pytest

from device_count import count, read_subcircuits

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "device_count" / "hierarchy.spice").read_text()


def test_counts_through_the_hierarchy():
    circuits = read_subcircuits([NETLIST])
    assert count("leaf", circuits) == 2
    assert count("pair", circuits) == 4


def test_undefined_subcircuit_fails():
    with pytest.raises(KeyError):
        count("missing", read_subcircuits([NETLIST]))


def test_undefined_callee_fails():
    circuits = read_subcircuits([".subckt top a\nx1 a b nowhere\n.ends top\n"])
    with pytest.raises(KeyError):
        count("top", circuits)
