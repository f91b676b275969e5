from itertools import combinations

import numpy as np
import pytest

from loop import CLOCK, LEVELS, NOISE_TERMS, STREAMS, TERMS, Loop, Parameters, fold, in_band_power, sampled_noise, variance

CYCLES = 2 ** 16
TONE = 61
BAND = CYCLES // 128
COUNT = 2 ** 16


def white(level, top=1e9):
    frequency = np.logspace(1, np.log10(top), 400)
    return frequency, np.full(len(frequency), level)


def flicker(at_1k, top=1e9):
    frequency = np.logspace(1, np.log10(top), 400)
    return frequency, at_1k * 1e3 / frequency


def flat_spectra(**overrides):
    """Every noise term on a white spectrum of its own level."""
    values = dict(ota1_noise=white(1e-15), ota1_hold_noise=white(3e-15), ota2_noise=white(2e-15))
    values.update(overrides)
    return Parameters(**values)


def sine(vdd=1.2):
    return 0.5 * vdd * np.sin(2 * np.pi * TONE * np.arange(CYCLES) / CYCLES)


@pytest.mark.parametrize("seed", [1, 7])
def test_streams_of_one_seed_are_uncorrelated(seed):
    sequences = Loop(flat_spectra(), seed=seed).noise(COUNT)
    assert set(sequences) == set(STREAMS)
    for first, second in combinations(STREAMS, 2):
        r = np.corrcoef(sequences[first], sequences[second])[0, 1]
        assert abs(r) < 0.02, f"{first} and {second} correlate by {r:.3f}"


def test_streams_of_neighbouring_seeds_are_uncorrelated():
    one = Loop(flat_spectra(), seed=1).noise(COUNT)
    two = Loop(flat_spectra(), seed=2).noise(COUNT)
    for first in STREAMS:
        for second in STREAMS:
            r = np.corrcoef(one[first], two[second])[0, 1]
            assert abs(r) < 0.02, f"{first} of seed 1 and {second} of seed 2 correlate by {r:.3f}"


@pytest.mark.parametrize("term, streams", [("ktc", ["ktc1", "ktc2"]), ("ota1_noise", ["sum1", "hold1"]),
                                           ("ota2_noise", ["sum2"])])
def test_a_term_alone_draws_what_it_draws_with_every_term(term, streams):
    alone = Loop(flat_spectra(), terms={term}, seed=3).noise(1024)
    every = Loop(flat_spectra(), seed=3).noise(1024)
    for name in STREAMS:
        if name in streams:
            assert np.array_equal(alone[name], every[name]) and np.any(alone[name] != 0)
        else:
            assert np.all(alone[name] == 0)


def test_stream_sizes_by_hand():
    p = flat_spectra()
    loop = Loop(p, seed=5)
    sequences = loop.noise(COUNT)
    # white to 1 GHz from 10 Hz keeps its variance when sampled
    assert np.var(sequences["sum1"]) == pytest.approx(1e-15 * (1e9 - 10), rel=0.03)
    assert np.var(sequences["hold1"]) == pytest.approx(3e-15 * (1e9 - 10), rel=0.03)
    assert np.var(sequences["sum2"]) == pytest.approx(2e-15 * (1e9 - 10), rel=0.03)
    # ph1 kT/C: Cs1 and DAC1 through Cs1, and DAC2's units alone through Cs2
    kt = 1.380649e-23 * p.temperature / p.cu
    assert np.std(sequences["ktc1"]) == pytest.approx(np.sqrt(2 * kt * 14 / 49), rel=0.02)
    assert np.std(sequences["ktc2"]) == pytest.approx(np.sqrt(2 * kt * LEVELS / 18 ** 2), rel=0.02)


def test_noise_terms_add_in_power():
    # levels chosen so that every stream weighs about alike in band, ktc1 and sum1 most of all,
    # which a shared draw would add in amplitude
    p = flat_spectra(ota1_noise=white(1.2e-17), ota1_hold_noise=white(3e-15), ota2_noise=white(5e-16), cu=100e-15)

    def power(terms):
        codes, _, _ = Loop(p, terms=terms, seed=2).run(sine())
        return in_band_power(codes, CYCLES / TONE, BAND)

    floor = power(frozenset())
    alone = {term: power({term}) - floor for term in NOISE_TERMS}
    every = power(NOISE_TERMS) - floor
    assert all(value > 0.1 * every for value in alone.values()), alone
    assert 10 * np.log10(sum(alone.values()) / every) == pytest.approx(0.0, abs=0.5)


def shaped_share(gain):
    """In-band share of a white noise at int2's input, which reaches the codes as
    4 (gain/Cf2) (1 - z^-1), 4 being the quantizer's gain, relative to a full-scale sine."""
    bins = np.arange(3, BAND + 1)
    bins = bins[np.abs(bins - TONE) > 2]
    shaping = np.sum(4 * np.sin(np.pi * bins / CYCLES) ** 2) * 2 / CYCLES
    return (4 * gain / 14) ** 2 * shaping / (1.2 ** 2 / 2)


def flat_share():
    return 2 * (BAND - 2 - 5) / CYCLES / (1.2 ** 2 / 2)


def gained_power(parameters, term, seed=1):
    quiet, _, _ = Loop(Parameters(), terms=frozenset()).run(sine())
    loud, _, _ = Loop(parameters, terms={term}, seed=seed).run(sine())
    return in_band_power(loud, CYCLES / TONE, BAND) - in_band_power(quiet, CYCLES / TONE, BAND)


def test_ota1_noise_by_hand():
    # 1e-15 V^2/Hz to 1 GHz is 1 mV^2 across Cs1, and Cs1 with the DAC units doubles it at the input
    gained = gained_power(Parameters(ota1_noise=white(1e-15)), "ota1_noise")
    assert gained == pytest.approx(4 * 1e-15 * 1e9 * flat_share(), rel=0.15)


def test_ota1_hold_noise_by_hand():
    # sampled by Cs2 as it stands
    gained = gained_power(Parameters(ota1_hold_noise=white(1e-13)), "ota1_noise")
    assert gained == pytest.approx(1e-13 * 1e9 * shaped_share(18), rel=0.25)


def test_ota2_noise_by_hand():
    # across Cs2 and the DAC units, 25 Cu, as charge
    gained = gained_power(Parameters(ota2_noise=white(1e-13)), "ota2_noise")
    assert gained == pytest.approx(1e-13 * 1e9 * shaped_share(25), rel=0.25)


def test_ktc_by_hand():
    cu, temperature = 2e-15, 300.0
    kt = 1.380649e-23 * temperature / cu
    gained = gained_power(Parameters(cu=cu, temperature=temperature), "ktc")
    expected = 2 * kt * 14 / 49 * flat_share() + 2 * kt * 7 / 18 ** 2 * shaped_share(18)
    assert gained == pytest.approx(expected, rel=0.2)


def test_variance_by_hand():
    frequency = np.logspace(1, 9, 81)
    assert variance((frequency, np.full(81, 2e-16))) == pytest.approx(2e-16 * (1e9 - 10), rel=1e-12)
    # 1/f: S0 f0 ln(top/f0), and f^-2: S0 f0^2 (1/f0 - 1/top)
    assert variance((frequency, 1e-12 * 10 / frequency)) == pytest.approx(1e-11 * np.log(1e8), rel=1e-12)
    assert variance((frequency, 1e-12 * (10 / frequency) ** 2)) == pytest.approx(
        1e-12 * 100 * (0.1 - 1e-9), rel=1e-12)
    assert variance((frequency, np.full(81, 2e-16)), low=1e6) == pytest.approx(2e-16 * (1e9 - 1e6), rel=1e-12)


@pytest.mark.parametrize("noise", [
    (np.logspace(9, 1, 81), np.full(81, 1e-16)),
    (np.logspace(1, 9, 81), np.where(np.arange(81) == 5, np.nan, 1e-16)),
    (np.logspace(1, 9, 81), np.where(np.arange(81) == 5, -1e-16, 1e-16)),
    (np.logspace(1, 9, 81), np.full(80, 1e-16)),
    (np.linspace(0, 1e9, 81), np.full(81, 1e-16)),
], ids=["falling", "nan", "negative", "unequal", "from_zero"])
def test_variance_and_fold_reject_garbled_spectra(noise):
    with pytest.raises(ValueError):
        variance(noise)
    with pytest.raises(ValueError):
        fold(noise, CLOCK, np.array([1e3]))


def test_variance_rejects_a_limit_outside_the_spectrum():
    with pytest.raises(ValueError):
        variance(white(1e-16), low=2e9)


def test_white_noise_folds_into_the_band():
    # white noise to 50 times half the clock folds to 50 times its level, and keeps its variance
    level, top = 1e-16, 50 * CLOCK / 2
    frequency = np.linspace(0, top, 2001)[1:]
    grid = np.linspace(1e3, CLOCK / 2, 64)
    folded = fold((frequency, np.full(len(frequency), level)), CLOCK, grid)
    assert folded == pytest.approx(np.full(64, level * (top - frequency[0]) / (CLOCK / 2)), rel=1e-9)


def test_flicker_below_half_the_clock_stays_where_it_is():
    noise = flicker(1e-14)
    grid = np.array([100.0, 1e3, 1e4])
    folded = fold(noise, CLOCK, grid)
    assert folded == pytest.approx(1e-14 * 1e3 / grid, rel=0.05)


def test_fold_keeps_the_variance_of_any_spectrum():
    # a flicker corner at 1 MHz and a pole at 300 MHz
    frequency = np.logspace(1, 11, 201)
    density = 1e-16 * (1 + 1e6 / frequency) / (1 + (frequency / 3e8) ** 2)
    grid = np.linspace(0, CLOCK / 2, 200001)
    folded = fold((frequency, density), CLOCK, grid)
    sampled = np.trapezoid(folded, grid)
    continuous = variance((frequency, density)) + density[0] * frequency[0]
    assert sampled == pytest.approx(continuous, rel=0.01)


def test_fold_rejects_a_short_spectrum():
    with pytest.raises(ValueError):
        fold(white(1e-16, top=1e6), CLOCK, np.array([1e3]))


def test_fold_rejects_frequencies_outside_the_band():
    with pytest.raises(ValueError):
        fold(white(1e-16), CLOCK, np.array([CLOCK]))


def test_sampled_noise_keeps_the_variance_and_the_shape():
    # white up to a pole at 200 kHz, so that most of the variance lies in band
    frequency = np.logspace(1, 10, 181)
    noise = frequency, 1e-14 / (1 + (frequency / 2e5) ** 2)
    sequence = sampled_noise(noise, COUNT, np.random.default_rng(2))
    assert np.var(sequence) == pytest.approx(variance(noise) + 1e-14 * 10, rel=0.03)
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (COUNT * CLOCK)
    grid = np.fft.rfftfreq(COUNT, 1 / CLOCK)
    for low, high in [(1e3, 2e4), (1e6, 1.4e6)]:
        inside = (grid > low) & (grid < high)
        assert np.mean(spectrum[inside]) == pytest.approx(np.mean(fold(noise, CLOCK, grid[inside])), rel=0.1)


@pytest.mark.parametrize("term", sorted(TERMS))
def test_a_term_left_out_leaves_its_streams_silent(term):
    sequences = Loop(flat_spectra(), terms=TERMS - {term}).noise(256)
    silent = {"ktc": ["ktc1", "ktc2"], "ota1_noise": ["sum1", "hold1"], "ota2_noise": ["sum2"]}.get(term, [])
    for name in STREAMS:
        assert np.all(sequences[name] == 0) == (name in silent)
