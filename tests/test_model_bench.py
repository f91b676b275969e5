import numpy as np
import pytest

from model import (monotonic_part, noise_seed, read_curves, read_noise, settling_table, step_timing,
                   threshold_errors, unit_charges, unit_weights)


def unit_log(values_p, values_n, dac=1):
    lines = [f"qp{j}_{dac} = {p:.6e} from= 1e-8 to= 2e-8" for j, p in enumerate(values_p)]
    lines += [f"qn{j}_{dac} = {n:.6e} from= 1e-8 to= 2e-8" for j, n in enumerate(values_n)]
    return "\n".join(lines)


def test_unit_weights_relative_to_mean():
    p = [2.4e-13] * 6 + [2.64e-13]
    n = [-2.4e-13] * 6 + [-2.64e-13]
    weights = unit_weights(unit_log(p, n))
    mean = (6 * 2.4 + 2.64) / 7
    assert weights[6] == pytest.approx(2.64 / mean)
    assert weights[0] == pytest.approx(2.4 / mean)
    assert weights.mean() == pytest.approx(1.0)


def test_each_dac_reads_its_own_units():
    first = unit_log([2.4e-13] * 7, [-2.4e-13] * 7, dac=1)
    second = unit_log([2.4e-13] * 6 + [3.0e-13], [-2.4e-13] * 7, dac=2)
    text = first + "\n" + second
    assert unit_charges(text, 1) == pytest.approx([4.8e-13] * 7)
    assert unit_charges(text, 2)[6] == pytest.approx(5.4e-13)
    with pytest.raises(ValueError, match="qp0_2"):
        unit_charges(first, 2)


def test_unit_weights_missing_side():
    text = unit_log([2.4e-13] * 7, [-2.4e-13] * 6)
    with pytest.raises(ValueError, match="qn6_1"):
        unit_weights(text)


def test_unit_weights_keep_a_miswired_unit():
    # bit 4 drives two units and bit 5 none
    p = [2.4e-13] * 4 + [4.8e-13, 0.0, 2.4e-13]
    weights = unit_weights(unit_log(p, [-x for x in p]))
    assert weights[4] == pytest.approx(2.0) and weights[5] == pytest.approx(0.0)


def test_unit_weights_reject_reversed_dac():
    with pytest.raises(ValueError):
        unit_weights(unit_log([-2.4e-13] * 7, [2.4e-13] * 7))


def test_threshold_errors_in_order():
    text = "\n".join(f"err{k}_lsb = {0.01 * (8 - k):.3f}" for k in (7, 3, 1, 2, 5, 4, 6))
    assert threshold_errors(text).tolist() == pytest.approx([0.07, 0.06, 0.05, 0.04, 0.03, 0.02, 0.01])


def test_threshold_errors_missing():
    with pytest.raises(ValueError):
        threshold_errors("err1_lsb = 0.1\nerr2_lsb = garbage")


def test_settling_table_sorted_by_size():
    text = "step1_v = -0.166\nsettled1 = 0.9990\nstep2_v = 0.298\nsettled2 = 0.9950\n"
    steps, settled = settling_table(text)
    assert steps.tolist() == pytest.approx([0.166, 0.298])
    assert settled.tolist() == pytest.approx([0.999, 0.995])
    swapped = "step1_v = 0.298\nsettled1 = 0.9950\nstep2_v = -0.166\nsettled2 = 0.9990\n"
    assert settling_table(swapped)[1].tolist() == pytest.approx([0.999, 0.995])


@pytest.mark.parametrize("text", [
    "step1_v = -0.166\nsettled1 = 0.999\n",
    "step1_v = -0.166\nsettled1 = 0.999\nstep2_v = 0.298\nsettled2 = nan\n",
    "step1_v = -0.166\nsettled1 = 0.999\nstep2_v = 0.001\nsettled2 = 0.999\n",
    "step1_v = -0.166\nsettled1 = 0.999\nstep2_v = 0.298\nsettled2 = -216\n",
])
def test_settling_table_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        settling_table(text)


def test_step_timing_ends_after_the_last_long_phase():
    rises, stop = step_timing()
    periods = np.diff(rises)
    assert periods[0] == pytest.approx(1 / 2.816e6)
    assert np.all(periods[1:] > periods[0] + 100e-9)
    assert stop > rises[-1]


def test_monotonic_part_keeps_the_rising_middle():
    inputs = np.linspace(-0.05, 0.05, 101)
    outputs = 20 * inputs
    outputs[:5] = [-0.9, -0.95, -1.0, -1.0, -1.0]
    low, high = monotonic_part(inputs[::-1], outputs[::-1])
    assert np.all(np.diff(high) > 0)
    assert high[0] == pytest.approx(-1.0) and high[-1] == pytest.approx(1.0)


def test_monotonic_part_rejects_a_flat_sweep():
    with pytest.raises(ValueError):
        monotonic_part(np.linspace(-1, 1, 50), np.zeros(50))


def test_read_noise_squares_the_density(tmp_path):
    frequency = np.logspace(1, 9, 81)
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([frequency, 3e-9 * 1e3 / np.maximum(frequency, 1e3)]))
    read_frequency, density = read_noise(path)
    assert density[0] == pytest.approx(9e-18)
    assert read_frequency[80] == pytest.approx(1e9)


@pytest.mark.parametrize("rows", [
    np.column_stack([np.logspace(1, 9, 81), np.full(81, np.nan)]),
    np.column_stack([np.logspace(9, 1, 81), np.full(81, 3e-9)]),
    np.column_stack([np.logspace(1, 9, 10), np.full(10, 3e-9)]),
])
def test_read_noise_rejects_garbled_tables(tmp_path, rows):
    path = tmp_path / "noise.txt"
    np.savetxt(path, rows)
    with pytest.raises(ValueError):
        read_noise(path)


def sweep_table(offsets, gain=500.0):
    inputs = offsets / 100
    outputs = np.tanh(gain * inputs)
    return np.column_stack([offsets, inputs, outputs, inputs * 0.9, np.tanh(gain * inputs * 0.9)])


def test_read_curves_joins_both_sweeps(tmp_path):
    up, down = tmp_path / "up.txt", tmp_path / "down.txt"
    np.savetxt(up, sweep_table(np.linspace(0, 1.2, 121)))
    np.savetxt(down, sweep_table(np.linspace(0, -1.2, 121)))
    (inputs1, outputs1), (inputs2, outputs2) = read_curves(up, down)
    assert len(inputs1) == 241 and np.all(np.diff(outputs1) > 0)
    assert outputs1[0] < -0.99 and outputs1[-1] > 0.99
    assert inputs2[-1] == pytest.approx(0.9 * inputs1[-1])


def test_read_curves_rejects_a_short_sweep(tmp_path):
    up, down = tmp_path / "up.txt", tmp_path / "down.txt"
    np.savetxt(up, sweep_table(np.linspace(0, 1.2, 121)))
    np.savetxt(down, sweep_table(np.linspace(0, -1.2, 121))[:, :4])
    with pytest.raises(ValueError):
        read_curves(up, down)


def test_noise_seed_of_a_sample_and_of_the_nominal_run():
    assert noise_seed({"SIGNOFF_SEED": "7"}) == 7
    assert noise_seed({"SIGNOFF_SEED": ""}) == 1
    with pytest.raises(KeyError):
        noise_seed({})
    with pytest.raises(ValueError):
        noise_seed({"SIGNOFF_SEED": "seven"})
