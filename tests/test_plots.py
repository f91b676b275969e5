import numpy as np
import pytest

from plots import first_crossing, model_parameters

LOG = """dac1_units: 0.99954 0.99962 0.99984 0.99971 1.00020 1.00046 1.00063
threshold_errors_lsb: -0.0306 -0.0149 +0.0007 -0.0169 -0.0013 +0.0554 +0.0319
sndr_db = 83.99
"""


def test_model_parameters_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    units, thresholds = model_parameters(log)
    assert units[0] == pytest.approx(0.99954)
    assert units[6] == pytest.approx(1.00063)
    assert thresholds[0] == pytest.approx(-0.0306)
    assert thresholds[5] == pytest.approx(0.0554)


def test_model_parameters_missing_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="threshold_errors_lsb printed 0 times"):
        model_parameters(log)


def test_model_parameters_short_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.replace(" 1.00063", ""))
    with pytest.raises(ValueError, match="6 values"):
        model_parameters(log)


def test_model_parameters_garbled_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.replace("0.99962", "0.99x62"))
    with pytest.raises(ValueError):
        model_parameters(log)


def test_first_crossing_edge_and_direction():
    time = np.arange(10) * 1e-9
    values = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 1], dtype=float)
    assert first_crossing(time, values, 0.5, True, "en") == pytest.approx(1.5e-9)
    assert first_crossing(time, values, 0.5, False, "en") == pytest.approx(4.5e-9)


def test_first_crossing_missing_edge():
    time = np.arange(5) * 1e-9
    with pytest.raises(ValueError, match="valid never rose"):
        first_crossing(time, np.zeros(5), 0.5, True, "valid")
