import numpy as np
import pytest

import switch_settle
from switch_settle import NAMES, figures, phase_windows, settle_time

VDD = 1.2
TOL = VDD / 2 ** 14


def square(time, start, width, period):
    return ((time - start) % period < width) * VDD


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 5e-9
    across = 0.6 * np.exp(-np.clip(time - 10e-9, 0, None) / tau)
    expected = tau * np.log(0.6 / TOL)
    assert settle_time(time, across, (10e-9, 190e-9), TOL) == pytest.approx(expected, abs=0.05e-9)


def test_settle_time_scales_with_the_time_constant():
    time = np.linspace(0, 200e-9, 20001)
    slow = 0.6 * np.exp(-time / 10e-9)
    fast = 0.6 * np.exp(-time / 5e-9)
    assert settle_time(time, slow, (0, 190e-9), TOL) == pytest.approx(
        2 * settle_time(time, fast, (0, 190e-9), TOL), rel=1e-3)


def test_unsettled_phase_counts_whole():
    time = np.linspace(0, 200e-9, 2001)
    across = np.full_like(time, 1e-3)
    assert settle_time(time, across, (0, 100e-9), TOL) == pytest.approx(98e-9, abs=0.2e-9)


def test_phase_windows_end_on_the_plain_phase():
    time = np.linspace(0, 3e-6, 300001)
    plain = square(time, 1.1e-6, 170e-9, 355e-9)
    delayed = square(time, 1.102e-6, 172e-9, 355e-9)
    windows = phase_windows(time, delayed, plain, VDD)
    rise, fall = windows[0]
    assert rise == pytest.approx(1.102e-6, abs=0.02e-9)
    assert fall == pytest.approx(1.27e-6, abs=0.02e-9)


def test_phase_windows_need_a_phase():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        phase_windows(time, np.zeros_like(time), np.zeros_like(time), VDD)


def synthetic_run(slow_group=None):
    """A bench run in which every switch settles with a 2 ns time constant except one group, with 8 ns."""
    time = np.linspace(0, 3e-6, 300001)
    waves = {name: np.zeros_like(time) for name in NAMES}
    waves["vdd"][:] = VDD
    period = 355e-9
    waves["ph1"] = square(time, 0.0, 170e-9, period)
    waves["ph1d"] = square(time, 2e-9, 170e-9, period)
    waves["ph2"] = square(time, 177e-9, 170e-9, period)
    waves["ph2d"] = square(time, 179e-9, 170e-9, period)

    def decay(start_gate, tau):
        rises = np.nonzero(np.diff((start_gate > VDD / 2).astype(int)) == 1)[0]
        out = np.zeros_like(time)
        for index in rises:
            since = np.clip(time - time[index], 0, None)
            out = np.where(time >= time[index], 0.5 * np.exp(-since / tau), out)
        return out

    groups = {"sample": ("xi1.botp", "ph1d"), "cmfb": ("xcm.charp", "ph2")}
    for group, (node, gate) in groups.items():
        waves[node] = decay(waves[gate], 8e-9 if group == slow_group else 2e-9)
    # dac units: pair shorted at mid-rail in ph1, bottom plates at the rails by the code in ph2
    in_ph2 = waves["ph2"] > VDD / 2
    waves["db"][:] = VDD
    for stage, code in ((1, 0.0), (2, VDD)):
        waves[f"xi{stage}.xdac.xu0.bp"] = np.where(in_ph2, code, VDD / 2)
        waves[f"xi{stage}.xdac.xu0.bn"] = np.where(in_ph2, VDD - code, VDD / 2)
    return time, waves


@pytest.mark.parametrize("slow", ["sample", "cmfb"])
def test_worst_group_is_the_slow_one(slow):
    time, waves = synthetic_run(slow)
    result = figures(time, waves)
    expected = 8 * np.log(0.5 / TOL)
    assert result["settle_ns"] == pytest.approx(expected, abs=0.1)
    other = "cmfb_ns" if slow == "sample" else "int1_sample_ns"
    assert result[other] == pytest.approx(2 * np.log(0.5 / TOL), abs=0.1)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        switch_settle.main()


def test_garbled_run_fails(tmp_path, monkeypatch):
    (tmp_path / "switches.txt").write_text("0 1 0 2\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        switch_settle.main()
