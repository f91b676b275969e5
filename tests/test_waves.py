import subprocess
from pathlib import Path

import numpy as np
import pytest

import waves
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


CASES = Path(__file__).resolve().parent / "cases"
RUSAGE = (CASES / "waves" / "rusage.log").read_text()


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


REVERSAL = "Error: time reversal (7.393681e-06->7.393677143e-06) in Icarus Shim VPI!\n"


def fake_ngspice(monkeypatch, output):
    def run(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, 0, stdout=output, stderr="")
    monkeypatch.setattr(waves.subprocess, "run", run)


def test_cosim_skews_reads_each_reversal():
    skews = waves.cosim_skews("x\n" + REVERSAL + REVERSAL.replace("7.393677143", "7.393680"))
    assert skews == pytest.approx([3.857e-12, 1e-12], abs=1e-16)


def test_run_ngspice_takes_a_small_reversal(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Total iterations = 3\n" + REVERSAL)
    waves.run_ngspice(tmp_path / "dc.sp", tmp_path / "dc.log", cosim_skew=10e-12)


def test_run_ngspice_fails_a_large_reversal(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, REVERSAL.replace("7.393677143", "7.39367"))
    with pytest.raises(RuntimeError, match="ahead of the analog time"):
        waves.run_ngspice(tmp_path / "dc.sp", tmp_path / "dc.log", cosim_skew=10e-12)


def test_run_ngspice_fails_a_reversal_unless_allowed(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, REVERSAL)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        waves.run_ngspice(tmp_path / "dc.sp", tmp_path / "dc.log")


def test_run_ngspice_fails_other_errors_beside_a_reversal(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, REVERSAL + "Error: no such vector y1p\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        waves.run_ngspice(tmp_path / "dc.sp", tmp_path / "dc.log", cosim_skew=10e-12)
