from pathlib import Path

import numpy as np
import pytest

from dc import common_modes, drift, output_common_modes, vcm_settling
from waves import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["xcore.ph2", "vcm", "vcmi", "int_rst", "y1p", "y1n", "y2p", "y2n",
         "xcore.xint1.sump", "xcore.xint1.sumn", "xcore.xint2.sump", "xcore.xint2.sumn"]


def case(name):
    return read_wrdata(CASES / f"dc_common_mode_{name}.txt", NAMES)


# 29 ends of ph2; int1's summing nodes sit 25 mV above vcmi at the first and move 0.15 mV a
# cycle, int2's stay 4 mV below, under a differential part that must cancel
def test_known_drift():
    time, waves = case("rising")
    figures = common_modes(time, waves, 1.2, 0.0)
    end, offset, slope = figures["sum1"]
    assert end == pytest.approx(0.325 + 28 * 0.00015, abs=1e-6)
    assert offset == pytest.approx(0.025 + 28 * 0.00015, abs=1e-6)
    assert slope == pytest.approx(0.00015, abs=1e-7)
    end, offset, slope = figures["sum2"]
    assert offset == pytest.approx(-0.004, abs=1e-6)
    assert slope == pytest.approx(0, abs=1e-7)


def test_falling_drift_keeps_its_sign():
    time, waves = case("falling")
    end, offset, slope = common_modes(time, waves, 1.2, 0.0)["sum1"]
    assert slope == pytest.approx(-0.00015, abs=1e-7)
    assert offset == pytest.approx(0.040 - 28 * 0.00015, abs=1e-6)


def test_samples_only_after_start():
    time, waves = case("rising")
    late = common_modes(time, waves, 1.2, time[-1] / 4)["sum1"]
    assert late == pytest.approx(common_modes(time, waves, 1.2, 0.0)["sum1"], abs=1e-9)
    with pytest.raises(ValueError, match="at least 20"):
        common_modes(time, waves, 1.2, time[-1] * 0.6)


def test_output_common_modes_and_vcm():
    time, waves = case("rising")
    offsets = output_common_modes(time, waves, 1.2, 0.0)
    assert offsets["y1"] == pytest.approx(0.035, abs=1e-6)
    assert offsets["y2"] == pytest.approx(0.055, abs=1e-6)
    # vcm = 0.6 - 0.05 exp(-k/1.5) V at the end of ph2 k, within 1 mV from k = 6; release after 3
    assert vcm_settling(time, waves, 1.2, 0.0) == (6, 3)


def test_short_run_fails():
    time, waves = case("short")
    with pytest.raises(ValueError, match="at least 20"):
        common_modes(time, waves, 1.2, 0.0)


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        case("garbled")


def test_missing_node_fails():
    with pytest.raises(ValueError, match="columns"):
        case("missing")


def test_nan_sample_fails():
    time, waves = case("nan")
    with pytest.raises(ValueError, match="not a number"):
        common_modes(time, waves, 1.2, 0.0)


def test_drift_of_a_line():
    end, slope = drift(np.arange(25) * -0.5 + 3)
    assert slope == pytest.approx(-0.5)
    assert end == pytest.approx(3 - 12)
