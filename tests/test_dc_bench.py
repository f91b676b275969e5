import numpy as np
import pytest

from dc import en_phase, sample_codes
from waves import crossings


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.2, 0.0)


def build(codes, valid_at, period=1.0, points=200):
    time = np.linspace(0, period * (len(codes) + 4), points * (len(codes) + 4))
    clk = square(time, period, delay=0.5)
    # code changes on falling clk edges (cycle i holds codes[i] from i + 0 to i + 1)
    index = np.clip(np.floor(time / period).astype(int) - 1, 0, len(codes) - 1)
    value = np.array(codes)[index]
    waves = {"clk_logic": clk, "valid": np.where(time > valid_at, 1.2, 0.0)}
    for bit in range(3):
        waves[f"code{bit}"] = np.where((value >> bit) & 1, 1.2, 0.0)
    return time, waves


def test_codes_sampled_after_valid():
    codes = [1, 2, 3, 4, 5, 6, 7, 0] * 13
    time, waves = build(codes, valid_at=1.1)
    sampled, valid_time, skipped = sample_codes(time, waves, 1.2, count=96)
    assert valid_time == pytest.approx(1.1, abs=0.02)
    # first rising edge after valid is at 1.5, inside cycle 0 of the code list
    assert sampled[:8].tolist() == [1, 2, 3, 4, 5, 6, 7, 0]
    assert len(sampled) == 96


def test_codes_need_valid():
    time, waves = build([3] * 100, valid_at=1e9)
    with pytest.raises(ValueError, match="valid"):
        sample_codes(time, waves, 1.2)


def test_codes_need_enough_edges():
    time, waves = build([3] * 20, valid_at=1.1)
    with pytest.raises(ValueError, match="edges"):
        sample_codes(time, waves, 1.2, count=96)


def test_en_phase_differs_per_input():
    phases = [en_phase(x) for x in (-0.5, 0.05, 0.5)]
    assert len(set(round(p, 3) for p in phases)) == 3
    assert all(0 <= p < 1 for p in phases)


def gate_wait(phase, duty):
    """Periods from en to the clock gate opening: it opens on the first falling clk edge after
    clk has been high with en high."""
    return duty - phase if phase < duty else 1 + duty - phase


@pytest.mark.parametrize("duty, edge", [(0.5, 0.5e-9), (0.45, 2e-9)])
def test_en_lands_just_after_falling_edge(duty, edge):
    from dc import CLOCK_START, EN_CYCLES, PERIOD, en_time
    fall_end = CLOCK_START + (EN_CYCLES + duty) * PERIOD + edge
    assert en_time(0.5, duty, edge) - fall_end == pytest.approx(1e-9, abs=1e-15)
    waits = {dcin: gate_wait(en_phase(dcin, duty, edge), duty) for dcin in (-0.5, 0.05, 0.5)}
    assert max(waits, key=waits.get) == 0.5
    assert waits[0.5] > 0.99
    assert waits[0.05] < 0.5 < waits[-0.5]


def rotation_waves(codes, pointer_rule, period=1.0, points=400):
    """therm and DAC1 inputs over cycles; DAC1 holds therm rotated by the pointer pointer_rule gives."""
    cycles = len(codes)
    time = np.linspace(0, period * (cycles + 1) - 0.01, points * (cycles + 1))
    cycle = np.clip(np.floor(time / period).astype(int) - 1, 0, cycles - 1)
    pointers = pointer_rule(codes)
    waves = {"clk_logic": square(time, period), "int_rst": np.where(time < 0.9, 1.2, 0.0)}
    therm = np.array([[1.2 if j < k else 0.0 for j in range(7)] for k in codes])
    dac = np.array([np.roll(therm[i], pointers[i]) for i in range(cycles)])
    for j in range(7):
        waves[f"t{j}"] = therm[cycle, j]
        waves[f"xcore.r{j}"] = dac[cycle, j]
    return time, waves


def running_sum(codes):
    pointers, pointer = [], 0
    for code in codes:
        pointers.append(pointer)
        pointer = (pointer + code) % 7
    return pointers


def test_dwa_check_passes_correct_rotation(monkeypatch):
    import dc
    monkeypatch.setattr(dc, "MID_PH2", 0.25)
    codes = [3, 4, 5, 1, 6, 2, 7, 0, 3, 3, 4, 2]
    time, waves = rotation_waves(codes, running_sum)
    errors, cycles = dc.dwa_errors(time, waves, 1.2)
    assert errors == 0 and cycles >= 10


def test_dwa_check_catches_stuck_pointer(monkeypatch):
    import dc
    monkeypatch.setattr(dc, "MID_PH2", 0.25)
    codes = [3, 4, 5, 1, 6, 2, 7, 0, 3, 3, 4, 2]
    time, waves = rotation_waves(codes, lambda c: [0] * len(c))
    errors, _ = dc.dwa_errors(time, waves, 1.2)
    assert errors >= 5


def test_dwa_check_catches_pointer_that_adds_the_new_code(monkeypatch):
    import dc
    monkeypatch.setattr(dc, "MID_PH2", 0.25)
    codes = [3, 4, 5, 1, 6, 2, 7, 0, 3, 3, 4, 2]
    ahead = lambda c: [(p + k) % 7 for p, k in zip(running_sum(c), c)]
    time, waves = rotation_waves(codes, ahead)
    errors, _ = dc.dwa_errors(time, waves, 1.2)
    assert errors >= 5


def test_dwa_check_needs_release():
    import dc
    time, waves = rotation_waves([3] * 12, running_sum)
    waves["int_rst"] = np.full_like(time, 1.2)
    with pytest.raises(ValueError, match="released"):
        dc.dwa_errors(time, waves, 1.2)


def pwl_points(text):
    values = [float(v) for v in text[4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("duty, edge", [(0.5, 0.5e-9), (0.45, 2e-9)])
def test_clock_pwl_edges_and_period(duty, edge):
    from dc import CLOCK_PIECES, PERIOD, clock_pwl
    times, levels = pwl_points(clock_pwl(1.2, 1e-6, 1e-6 + 3 * PERIOD, edge, duty))
    rising = crossings(times, levels, 0.6, rising=True)
    falling = crossings(times, levels, 0.6, rising=False)
    assert rising[0] == pytest.approx(1e-6 + edge / 2, abs=1e-15)
    assert falling[0] - rising[0] == pytest.approx(duty * PERIOD, abs=1e-15)
    assert rising[1] - rising[0] == pytest.approx(1 / 2.816e6, rel=1e-9)
    assert np.all(np.diff(times) > 0)
    # the corners inside one edge
    inside = (times > 1e-6) & (times < 1e-6 + edge)
    assert inside.sum() == CLOCK_PIECES - 1
    assert np.all(np.diff(levels[(times >= 1e-6) & (times <= 1e-6 + edge)]) > 0)


def test_clock_settings_default_and_set():
    from dc import clock_settings
    assert clock_settings({}) == (0.5, pytest.approx(0.5e-9), 50)
    environ = {"SIGNOFF_DUTY": "0.45", "SIGNOFF_EDGE_NS": "2", "SIGNOFF_RCLK": "1000"}
    duty, edge, rclk = clock_settings(environ)
    assert (duty, rclk) == (0.45, 1000) and edge == pytest.approx(2e-9)


@pytest.mark.parametrize("environ", [{"SIGNOFF_DUTY": "half"}, {"SIGNOFF_EDGE_NS": ""},
                                     {"SIGNOFF_DUTY": "45"}, {"SIGNOFF_EDGE_NS": "2e-9"},
                                     {"SIGNOFF_RCLK": "-50"}])
def test_clock_settings_garbled(environ):
    from dc import clock_settings
    with pytest.raises(ValueError):
        clock_settings(environ)


def test_peaks_settled_and_excursion():
    from dc import peaks
    time = np.linspace(0, 10, 10001)
    clk = square(time, 1.0, delay=0.5)
    # a spike mid-cycle, settled value 0.3 just before every rising edge
    values = np.where((time % 1.0) < 0.1, 0.8, 0.3) * np.where(time > 5, -1, 1)
    settled, excursion = peaks(time, values, clk, 1.2, 2.0)
    assert settled == pytest.approx(0.3)
    assert excursion == pytest.approx(0.8)


def test_deck_ramps_in_pieces():
    from dc import SUPPLY_PIECES, deck, en_time
    text = deck("h.spice", "n.spice", [], 1.08, 0.5, 10e-6)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith(("vsup", "ven"))}
    times, levels = pwl_points(lines["vsup"].split(" ", 3)[3])
    assert len(times) == SUPPLY_PIECES + 1
    assert times[-1] == pytest.approx(1e-6) and levels[-1] == pytest.approx(1.08)
    assert np.allclose(np.diff(levels), 1.08 / SUPPLY_PIECES)
    times, levels = pwl_points(lines["ven"].split(" ", 3)[3])
    assert times[1] == pytest.approx(en_time(0.5)) and times[-1] - times[1] == pytest.approx(0.5e-9)
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.08)
