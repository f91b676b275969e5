import numpy as np
import pytest

from loop import Loop, band_powers, code_value, in_band_power, sndr_db, triangle_weights, weighted_mean

N = 2 ** 14
BAND = N // 128


def two_tones(first, second, bins=(31, 97)):
    """Codes holding a sine of amplitude first at bins[0] and second at bins[1], in full scale."""
    index = np.arange(N)
    values = first * np.sin(2 * np.pi * bins[0] * index / N) + second * np.sin(2 * np.pi * bins[1] * index / N)
    return (values * 7 + 7) / 2


def test_code_values_span_full_scale():
    assert code_value([0, 7]).tolist() == [-1.0, 1.0]
    assert code_value([4])[0] == pytest.approx(1 / 7)
    assert code_value([3.5])[0] == 0.0


@pytest.mark.parametrize("bad", [[-1], [7.5], [np.nan], [2, np.inf]])
def test_code_values_reject_codes_out_of_range(bad):
    with pytest.raises(ValueError):
        code_value(bad)


def test_triangle_weights_of_96():
    weights = triangle_weights(96)
    assert weights[0] == 1 and weights[47] == 48 and weights[48] == 48 and weights[95] == 1
    assert weights.sum() == 48 * 49


def test_weighted_mean_known_answer():
    # codes 7 at the centre weigh more than codes 0 at the ends
    codes = np.array([0] * 10 + [7] * 76 + [0] * 10)
    weights = triangle_weights(96)
    expected = (weights * np.where(codes == 7, 1.0, -1.0)).sum() / weights.sum()
    assert weighted_mean(codes) == pytest.approx(expected)
    assert weighted_mean([3, 4] * 48) == pytest.approx(0.0)


def test_weighted_mean_of_a_ramp_in_both_orders():
    # 1 to 6 in 16 codes each: the triangle weighs both halves alike, so the mean is the middle
    ramp = np.repeat(np.arange(1, 7), 16)
    assert weighted_mean(ramp) == pytest.approx(0.0, abs=1e-12)
    assert weighted_mean(ramp[::-1]) == pytest.approx(0.0, abs=1e-12)
    tilted = np.array([7] * 24 + [0] * 72)
    assert weighted_mean(tilted) == pytest.approx(weighted_mean(tilted[::-1]))
    assert weighted_mean(tilted) == pytest.approx(-1 + 2 * 300 / 2352)


def test_weighted_mean_is_not_a_plain_mean():
    codes = np.array([7] * 48 + [0] * 48)
    assert weighted_mean(codes) == pytest.approx(0.0)
    tilted = np.array([7] * 24 + [0] * 72)
    assert weighted_mean(tilted) != pytest.approx(np.mean(code_value(tilted)))


@pytest.mark.parametrize("bad", [[], [3], [8, 1], [-1, 2], [1.5, 2], [[1, 2], [3, 4]]])
def test_weighted_mean_rejects_garbled_codes(bad):
    with pytest.raises(ValueError):
        weighted_mean(bad)


def test_band_powers_of_two_known_tones():
    # a coherent tone in a periodic Hann window keeps its power in three bins
    codes = two_tones(0.5, 0.01)
    power, in_band = band_powers(codes, N / 31, BAND)
    assert power == pytest.approx(0.5 ** 2 / 2, rel=1e-9)
    assert in_band == pytest.approx(0.01 ** 2 / 2, rel=1e-6)
    assert in_band_power(codes, N / 31, BAND) == pytest.approx(0.01 ** 2, rel=1e-6)
    assert sndr_db(codes, N / 31, BAND) == pytest.approx(20 * np.log10(50), abs=1e-6)


def test_band_powers_take_the_tone_they_are_given():
    codes = two_tones(0.5, 0.01)
    power, in_band = band_powers(codes, N / 97, BAND)
    assert power == pytest.approx(0.01 ** 2 / 2, rel=1e-6)
    assert in_band == pytest.approx(0.5 ** 2 / 2, rel=1e-9)


def test_band_powers_leave_out_what_lies_above_the_band():
    codes = two_tones(0.5, 0.3, bins=(31, BAND + 40))
    codes += 1e-4 * np.sin(2 * np.pi * 60 * np.arange(N) / N)
    _, in_band = band_powers(codes, N / 31, BAND)
    assert in_band == pytest.approx((1e-4 * 2 / 7) ** 2 / 2, rel=1e-3)


# the periodic Hann window spreads a coherent tone as 1/6, 2/3 and 1/6 of its power over three bins
@pytest.mark.parametrize("bin_, share", [(1, 0), (2, 1 / 6), (3, 5 / 6), (4, 1), (BAND, 5 / 6), (BAND + 1, 1 / 6),
                                         (BAND + 2, 0)])
def test_band_edges(bin_, share):
    codes = two_tones(0.5, 0.3, bins=(31, BAND + 40))
    codes += 0.01 * np.sin(2 * np.pi * bin_ * np.arange(N) / N) + 0.001 * np.sin(2 * np.pi * 60 * np.arange(N) / N)
    _, in_band = band_powers(codes, N / 31, BAND)
    assert in_band == pytest.approx((share * 0.01 ** 2 + 0.001 ** 2) * (2 / 7) ** 2 / 2, rel=1e-6)


def test_sndr_of_a_known_sine_plus_noise():
    rng = np.random.default_rng(3)
    sine = 0.5 * np.sin(2 * np.pi * 31 * np.arange(N) / N)
    # white noise of rms r spreads evenly; in-band share is band/(n/2)
    values = sine + rng.normal(0, 1e-3, N)
    codes = (values * 7 + 7) / 2
    expected = 10 * np.log10((0.5 ** 2 / 2) / (1e-6 * BAND / (N / 2)))
    assert sndr_db(codes, N / 31, BAND) == pytest.approx(expected, abs=0.3)


def test_sndr_rejects_tone_outside_band():
    with pytest.raises(ValueError):
        sndr_db(np.zeros(1024) + 3, 2.0, 8)


@pytest.mark.parametrize("codes", [
    np.full(N, 3.0),
    np.where(np.arange(N) == 100, np.nan, two_tones(0.5, 0.01)),
    two_tones(0.5, 0.01)[:200],
    two_tones(0.5, 0.01).reshape(2, -1),
], ids=["constant", "nan", "short", "two_dimensional"])
def test_band_powers_reject_garbled_records(codes):
    with pytest.raises(ValueError):
        band_powers(codes, N / 31, BAND)


@pytest.mark.parametrize("level", [-0.5, 0.05, 0.5])
def test_ideal_loop_converts_dc(level):
    loop = Loop(vdd=1.2)
    codes, _, _ = loop.run(np.full(300, level * 1.2))
    assert weighted_mean(codes[100:196]) == pytest.approx(level, abs=0.002)


def test_input_sign_and_scale():
    loop = Loop(vdd=1.2)
    high, _, _ = loop.run(np.full(300, 0.25 * 1.2))
    low, _, _ = loop.run(np.full(300, -0.25 * 1.2))
    assert weighted_mean(high[100:196]) == pytest.approx(0.25, abs=0.002)
    assert weighted_mean(low[100:196]) == pytest.approx(-0.25, abs=0.002)


def test_ideal_loop_sndr_and_rotation():
    signal = 0.6 * np.sin(2 * np.pi * 13 * np.arange(N) / N)
    mismatch = 1 + 0.01 * np.array([1, -1, 0.5, -0.5, 0.2, -0.2, 0.0])
    rotated, _, _ = Loop(dac1_units=mismatch, rotate=True).run(signal)
    plain, _, _ = Loop(dac1_units=mismatch, rotate=False).run(signal)
    assert sndr_db(rotated, N / 13, BAND) > sndr_db(plain, N / 13, BAND) + 6
