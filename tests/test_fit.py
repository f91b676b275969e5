import tomllib
from pathlib import Path

import numpy as np
import pytest

from fit_gains import candidate_dividers, fit, largest_dc_input, usable
from loop import Loop

SWINGS = Path(__file__).resolve().parent.parent / "model" / "swing_worst.toml"


def test_usable_window_takes_margins_off_both_outputs():
    assert usable((-0.6, 0.5)) == pytest.approx(0.4)
    assert usable((-0.5, 0.6)) == pytest.approx(0.4)


def test_usable_rejects_a_swing_not_around_zero():
    with pytest.raises(ValueError):
        usable((0.1, 0.5))


def test_dividers_keep_lsb_in_range():
    dividers = candidate_dividers()
    assert dividers[0] == 14
    assert all(0.080 <= 1.2 / n <= 0.100 for n in dividers)


def test_fit_follows_the_swing():
    wide = fit((-0.7, 0.7), (-0.6, 0.6))
    narrow = fit((-0.62, 0.62), (-0.6, 0.6))
    assert wide["cf1"] < narrow["cf1"]
    assert wide["cs2"] * 2 == wide["cf1"] and wide["cf2"] == wide["divider"]


def test_fit_fails_without_room():
    with pytest.raises(ValueError):
        fit((-0.2, 0.2), (-0.2, 0.2))


def test_loop_defaults_follow_the_worst_swing():
    data = tomllib.loads(SWINGS.read_text())
    swing1 = (data["ota1"]["swing_lo_v"], data["ota1"]["swing_hi_v"])
    swing2 = (data["ota2"]["swing_lo_v"], data["ota2"]["swing_hi_v"])
    result = fit(swing1, swing2)
    loop = Loop()
    assert (result["cf1"], result["cs2"], result["cf2"]) == (loop.cf1, loop.cs2, loop.cf2)
    assert result["divider"] == loop.lsb_divider


def test_largest_dc_input_follows_the_limit():
    loop = Loop(vdd=1.08)
    assert largest_dc_input(loop, 0.1) is None
    middle = largest_dc_input(loop, 0.35)
    assert 0.5 <= middle < largest_dc_input(loop, 0.45)


def test_largest_dc_input_keeps_y1_inside():
    loop = Loop(vdd=1.08)
    level = largest_dc_input(loop, 0.35)
    _, y1, _ = loop.run(np.full(600, level * loop.vdd))
    assert np.max(np.abs(y1[64:])) <= 0.35
    _, y1, _ = loop.run(np.full(600, (level + 0.01) * loop.vdd))
    _, y1_negative, _ = loop.run(np.full(600, -(level + 0.01) * loop.vdd))
    assert max(np.max(np.abs(y1[64:])), np.max(np.abs(y1_negative[64:]))) > 0.35
