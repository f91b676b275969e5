import shutil
from pathlib import Path

import numpy as np
import pytest

from loop import Parameters, variance
from model import (CYCLES, TONE_BIN, monotonic_part, noise_seed, read_curves, read_noise, read_parameters,
                   settling_table, step_timing, term_table, threshold_errors, tone, unit_charges, unit_weights,
                   with_tail)

CASES = Path(__file__).resolve().parent / "cases" / "model"
# the block logs of the model bench at tt, mismatch sample 2
SAMPLE = CASES / "tt_sample_2"


def case(name):
    return (CASES / name).read_text()


def test_unit_weights_relative_to_mean():
    weights = unit_weights(case("dac_units_one_large.log"))
    mean = (6 * 2.4 + 2.64) / 7
    assert weights[6] == pytest.approx(2.64 / mean)
    assert weights[0] == pytest.approx(2.4 / mean)
    assert weights.mean() == pytest.approx(1.0)


def test_each_dac_reads_its_own_units():
    text = case("dac_units_two_dacs.log")
    assert unit_charges(text, 1) == pytest.approx([4.8e-13] * 7)
    assert unit_charges(text, 2)[6] == pytest.approx(5.4e-13)
    with pytest.raises(ValueError, match="qp0_2"):
        unit_charges(case("dac_units_one_large.log"), 2)


def test_unit_charges_of_a_sample_in_either_order():
    text = (SAMPLE / "dac_units.log").read_text()
    first = unit_charges(text, 1)
    assert first[0] == pytest.approx(2.39774e-13 + 2.39861e-13)
    assert first[6] == pytest.approx(2.39855e-13 + 2.40366e-13)
    assert unit_charges(text, 2)[5] == pytest.approx(2.40213e-13 + 2.40169e-13)
    reversed_log = "\n".join(text.splitlines()[::-1])
    assert unit_charges(reversed_log, 1) == pytest.approx(first)


def test_unit_weights_missing_side():
    with pytest.raises(ValueError, match="qn6_1"):
        unit_weights(case("dac_units_missing_side.log"))


def test_unit_weights_keep_a_miswired_unit():
    # bit 4 drives two units and bit 5 none
    weights = unit_weights(case("dac_units_miswired.log"))
    assert weights[4] == pytest.approx(2.0) and weights[5] == pytest.approx(0.0)


def test_unit_weights_reject_reversed_dac():
    with pytest.raises(ValueError):
        unit_weights(case("dac_units_reversed.log"))


def test_threshold_errors_in_order():
    assert threshold_errors(case("thresholds_shuffled.log")).tolist() == pytest.approx(
        [0.07, 0.06, 0.05, 0.04, 0.03, 0.02, 0.01])


def test_threshold_errors_of_a_sample():
    errors = threshold_errors((SAMPLE / "quantizer.log").read_text())
    assert errors.tolist() == pytest.approx(
        [-0.015925, -0.015925, 0.015325, -0.015925, -0.015925, 0.046575, 0.046575])


def test_threshold_errors_missing():
    with pytest.raises(ValueError):
        threshold_errors(case("thresholds_garbled.log"))


def test_settling_table_sorted_by_size():
    steps, settled = settling_table(case("step_in_order.log"))
    assert steps.tolist() == pytest.approx([0.166, 0.298])
    assert settled.tolist() == pytest.approx([0.999, 0.995])
    steps, settled = settling_table(case("step_swapped.log"))
    assert steps.tolist() == pytest.approx([0.166, 0.298])
    assert settled.tolist() == pytest.approx([0.999, 0.995])


def test_settling_table_of_a_sample():
    steps, settled = settling_table((SAMPLE / "step.log").read_text())
    assert steps.tolist() == pytest.approx([0.166478, 0.297826])
    assert settled.tolist() == pytest.approx([1.00056, 0.999963])


@pytest.mark.parametrize("name", ["step_one_cycle.log", "step_nan.log", "step_tiny.log", "step_wild.log"])
def test_settling_table_rejects_missing_or_garbled(name):
    with pytest.raises(ValueError):
        settling_table(case(name))


def test_step_timing_ends_after_the_last_long_phase():
    rises, stop = step_timing()
    periods = np.diff(rises)
    assert periods[0] == pytest.approx(1 / 2.816e6)
    assert periods[1:] == pytest.approx([1 / 2.816e6 + 120e-9] * 2)
    assert stop == pytest.approx(rises[-1] + 10e-9)


def test_monotonic_part_keeps_the_rising_middle():
    inputs = np.linspace(-0.05, 0.05, 101)
    outputs = 20 * inputs
    outputs[:5] = [-0.9, -0.95, -1.0, -1.0, -1.0]
    for order in (slice(None), slice(None, None, -1)):
        low, high = monotonic_part(inputs[order], outputs[order])
        assert np.all(np.diff(high) > 0)
        assert len(high) == 97
        assert high[0] == pytest.approx(-1.0) and high[-1] == pytest.approx(1.0)


def test_monotonic_part_rejects_a_flat_sweep():
    with pytest.raises(ValueError):
        monotonic_part(np.linspace(-1, 1, 50), np.zeros(50))


def test_read_curves_joins_both_sweeps_in_either_order():
    up, down = CASES / "curves_up.txt", CASES / "curves_down.txt"
    (inputs1, outputs1), (inputs2, outputs2) = read_curves(up, down)
    assert len(inputs1) == 241 and np.all(np.diff(outputs1) > 0)
    assert outputs1[0] < -0.99 and outputs1[-1] > 0.99
    assert inputs2[-1] == pytest.approx(0.9 * inputs1[-1])
    (again1, _), (again2, _) = read_curves(down, up)
    assert np.array_equal(again1, inputs1) and np.array_equal(again2, inputs2)


def test_read_curves_of_a_sample():
    (inputs, outputs), _ = read_curves(SAMPLE / "curves_up.txt", SAMPLE / "curves_down.txt")
    middle = int(np.argmin(np.abs(outputs)))
    assert 20 * np.log10(np.gradient(outputs, inputs)[middle]) == pytest.approx(55.76, abs=0.01)
    assert np.interp(0.0, outputs, inputs) == pytest.approx(0.6046e-3, abs=1e-7)


def test_read_curves_rejects_a_short_sweep():
    with pytest.raises(ValueError):
        read_curves(CASES / "curves_up.txt", CASES / "curves_down_four_columns.txt")


def test_read_noise_adds_the_tail():
    # 3 nV/rtHz with a pole at 1 GHz, read to 100 GHz; from 10 Hz up it holds
    # 9e-18 1e9 (pi/2 - atan(1e-8)) V^2, 0.64 % of it above the sweep
    frequency, density = read_noise(CASES / "noise_pole.txt")
    assert density[0] == pytest.approx(9e-18)
    assert frequency[100] == pytest.approx(1e11) and frequency[-1] == pytest.approx(1e17)
    # the last decade's slope carried six decades on
    assert density[-1] / density[100] == pytest.approx((101 / 10001) ** 6, rel=1e-6)
    # at ten points a decade the power-law pieces run 0.2 % low about the pole
    total = 9e-18 * 1e9 * (np.pi / 2 - np.arctan(1e-8))
    assert variance((frequency, density)) == pytest.approx(total, rel=3e-3)
    assert variance((frequency[:101], density[:101])) == pytest.approx(total * (1 - 0.0064), rel=3e-3)


def test_read_noise_carries_a_slow_tail():
    # int2's spectrum at ss_cold, sample 4, still falls only as f^-1.5 over its last decade
    frequency, density = read_noise(CASES / "noise_sum2_ss_cold.txt")
    slope = np.log(density[-1] / density[100]) / np.log(frequency[-1] / frequency[100])
    assert slope == pytest.approx(2 * np.log10(9.3827714530e-12 / 5.2473949574e-11), rel=1e-6)
    share = 1 - variance((frequency[:101], density[:101])) / variance((frequency, density))
    assert share == pytest.approx(0.0064, abs=0.0005)


def test_read_noise_of_a_sample():
    rms = [np.sqrt(variance(read_noise(SAMPLE / f"noise_{name}.txt"))) for name in ("sum1", "hold1", "sum2")]
    assert rms == pytest.approx([97.29e-6, 84.42e-6, 63.63e-6], abs=0.01e-6)


@pytest.mark.parametrize("name", ["noise_nan.txt", "noise_falling_frequency.txt", "noise_short.txt",
                                  "noise_one_column.txt", "noise_flat_top.txt", "noise_pole_to_10g.txt"])
def test_read_noise_rejects_garbled_tables(name):
    with pytest.raises(ValueError):
        read_noise(CASES / name)


def test_with_tail_needs_a_full_decade():
    frequency = np.logspace(9, 9.5, 6)
    with pytest.raises(ValueError):
        with_tail(frequency, 1e-20 * (1e9 / frequency) ** 2)


def test_read_parameters_of_a_sample():
    p = read_parameters(SAMPLE, 1.2, 27.0)
    assert p.cu * 1e15 == pytest.approx(199.93, abs=0.005)
    assert p.temperature == pytest.approx(300.15)
    assert p.dac1_units == pytest.approx([0.99959, 0.99978, 0.99967, 0.99958, 1.00034, 1.00023, 1.00081], abs=1e-5)
    assert p.dac2_units == pytest.approx([0.99979, 0.99986, 0.99914, 1.00055, 0.99960, 1.00072, 1.00034], abs=1e-5)
    assert p.threshold_errors[5] == pytest.approx(0.046575)
    assert p.settling[1] == pytest.approx([1.00056, 0.999963])


def test_read_parameters_needs_every_log(tmp_path):
    for path in SAMPLE.iterdir():
        if path.name != "step.log":
            shutil.copy(path, tmp_path)
    with pytest.raises(FileNotFoundError):
        read_parameters(tmp_path, 1.2, 27.0)


def test_tone_at_minus_6_dbfs():
    signal = tone(1.2)
    assert len(signal) == CYCLES
    assert np.max(np.abs(signal)) == pytest.approx(1.2 * 10 ** (-6 / 20), rel=1e-6)
    spectrum = np.abs(np.fft.rfft(signal))
    assert int(np.argmax(spectrum)) == TONE_BIN


def test_term_table_by_hand():
    # white OTA1 noise alone, at 0 K so that ktc adds nothing; 1e-16 V^2/Hz to 1 GHz across Cs1,
    # doubled at the input, in bins 3 to 512 less the tone's five
    frequency = np.logspace(1, 9, 161)
    table = term_table(Parameters(temperature=0.0, ota1_noise=(frequency, np.full(161, 1e-16))))
    share = 2 * (CYCLES // 128 - 2 - 5) / CYCLES
    expected = 10 * np.log10(4 * 1e-16 * (1e9 - 10) * share / (1.2 ** 2 / 2))
    assert table["noise_dbfs_ota1_noise"] == pytest.approx(expected, abs=0.6)
    assert table["noise_dbfs_quantization"] == pytest.approx(-96.1, abs=0.3)
    for term in ("ktc", "ota2_noise", "dac1_mismatch", "thresholds", "settling"):
        assert table[f"noise_dbfs_{term}"] is None
        assert table[f"sndr_db_no_{term}"] == pytest.approx(table["sndr_db"])
    assert table["sndr_db_no_noise"] == pytest.approx(table["sndr_db_no_ota1_noise"])
    total = 10 ** (expected / 10) + 10 ** (-96.1 / 10)
    assert table["sndr_db"] == pytest.approx(-6.02 - 10 * np.log10(total), abs=0.6)


def test_noise_seed_of_a_sample_and_of_the_nominal_run():
    assert noise_seed({"SIGNOFF_SEED": "7"}) == 7
    assert noise_seed({"SIGNOFF_SEED": ""}) == 1
    with pytest.raises(KeyError):
        noise_seed({})
    with pytest.raises(ValueError):
        noise_seed({"SIGNOFF_SEED": "seven"})

