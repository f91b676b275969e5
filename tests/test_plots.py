import numpy as np
import pytest

from plots import first_crossing


def test_first_crossing_edge_and_direction():
    time = np.arange(10) * 1e-9
    values = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 1], dtype=float)
    assert first_crossing(time, values, 0.5, True, "en") == pytest.approx(1.5e-9)
    assert first_crossing(time, values, 0.5, False, "en") == pytest.approx(4.5e-9)


def test_first_crossing_missing_edge():
    time = np.arange(5) * 1e-9
    with pytest.raises(ValueError, match="valid never rose"):
        first_crossing(time, np.zeros(5), 0.5, True, "valid")
