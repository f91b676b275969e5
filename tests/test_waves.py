import numpy as np
import pytest

from waves import crossings, read_wrdata


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, rising=True).tolist() == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, rising=False).tolist() == pytest.approx([1.75, 3.75])


def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, waves = read_wrdata(path, ["a", "b"])
    assert time.tolist() == [0, 1e-9]
    assert waves["a"].tolist() == [1, 3] and waves["b"].tolist() == [2, 4]


def test_read_wrdata_wrong_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["a", "b", "c"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1\nnot numbers\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["a"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "none.txt", ["a"])


RUSAGE = """Total iterations = 54798
Transient iterations = 109568
Transient timepoints = 14114
Accepted timepoints = 9884
Rejected timepoints = 4229
"""


def test_run_statistics_reads_rusage():
    from waves import run_statistics
    expected = {"accepted": 9884, "rejected": 4229, "iterations": 54798}
    assert run_statistics("ngspice output\n" + RUSAGE) == expected


@pytest.mark.parametrize("log", ["", RUSAGE.replace("Rejected timepoints = 4229\n", ""),
                                 RUSAGE.replace("9884", "nan"), RUSAGE + RUSAGE])
def test_run_statistics_missing_or_garbled(log):
    from waves import run_statistics
    with pytest.raises(ValueError):
        run_statistics(log)
