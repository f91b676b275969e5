import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BENCH_LOG = (CASES / "logic" / "bench.log").read_text()


def test_counts_read_from_log():
    assert logic.parse_counts(BENCH_LOG, ("logic_checks", "logic_failures")) == {"logic_checks": 4384, "logic_failures": 2}


def test_missing_count_fails():
    with pytest.raises(ValueError):
        logic.parse_counts(BENCH_LOG, ("logic_unknown_outputs",))


@pytest.mark.parametrize("text", [
    "logic_failures = x\n",
    "logic_failures = -1\n",
    "logic_failures = 3.5\n",
    "logic_failures = 1\nlogic_failures = 0\n",
    "logic_failures =\n",
    "",
])
def test_garbled_count_fails(text):
    with pytest.raises(ValueError):
        logic.parse_counts(text, ("logic_failures",))


def test_figures_sum_the_runs():
    runs = {
        "tb.rtl": {"logic_checks": 4000, "logic_failures": 1},
        "tb.cells": {"logic_checks": 4000, "logic_failures": 3},
        "reset.rtl": {"logic_unknown_outputs": 0},
        "reset.cells": {"logic_unknown_outputs": 5},
    }
    assert logic.figures(runs) == {"failures": 4, "unknown_outputs": 5}


def test_too_few_checks_fail():
    runs = {"tb.rtl": {"logic_checks": 10, "logic_failures": 0}, "reset.rtl": {"logic_unknown_outputs": 0}}
    with pytest.raises(ValueError):
        logic.figures(runs)


@pytest.mark.parametrize("runs", [
    {"tb.rtl": {"logic_checks": 4000, "logic_failures": 0}},
    {"reset.rtl": {"logic_unknown_outputs": 0}},
    {},
])
def test_missing_bench_fails(runs):
    with pytest.raises(ValueError):
        logic.figures(runs)


def test_cell_models_lose_specify(tmp_path):
    plain, udp = logic.plain_cell_models(tmp_path)
    text = plain.read_text()
    assert "module sg13g2_dfrbpq_1" in text
    assert "specify" not in text and "delayed_" not in text
    assert udp.exists()
