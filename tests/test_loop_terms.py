import numpy as np
import pytest

from loop import (BOLTZMANN, CLOCK, LEVELS, TERMS, Integrator, Loop, Parameters, fold,
                  in_band_power, sampled_noise, sndr_db)

CYCLES = 2 ** 14
TONE = 13
BAND = CYCLES // 128


def signal(vdd=1.2):
    return 0.5 * vdd * np.sin(2 * np.pi * TONE * np.arange(CYCLES) / CYCLES)


def white(level, top=1e9):
    frequency = np.logspace(1, np.log10(top), 400)
    return frequency, np.full(len(frequency), level)


def flicker(at_1k, top=1e9):
    frequency = np.logspace(1, np.log10(top), 400)
    return frequency, at_1k * 1e3 / frequency


def linear_curve(gain, swing=1.0):
    outputs = np.linspace(-swing, swing, 201)
    return outputs / gain, outputs


def every_term():
    """Parameters whose every term moves the codes."""
    rng = np.random.default_rng(5)
    return Parameters(
        dac1_units=1 + 0.01 * rng.standard_normal(LEVELS),
        dac2_units=1 + 0.01 * rng.standard_normal(LEVELS),
        threshold_errors=0.2 * rng.standard_normal(LEVELS),
        ota1_curve=linear_curve(300),
        ota2_curve=linear_curve(300),
        settling=(np.array([0.05, 0.3]), np.array([0.999, 0.99])),
        ota1_noise=white(1e-15),
        ota1_hold_noise=white(1e-15),
        ota2_noise=white(1e-15),
    )


def ideal_except(term, parameters):
    """The same parameters with every term but one at its ideal value."""
    ideal = Parameters()
    kept = {
        "dac1_mismatch": ["dac1_units"], "dac2_mismatch": ["dac2_units"],
        "thresholds": ["threshold_errors"], "ota1_curve": ["ota1_curve"],
        "ota2_curve": ["ota2_curve"], "settling": ["settling"],
        "ota1_noise": ["ota1_noise", "ota1_hold_noise"], "ota2_noise": ["ota2_noise"], "ktc": [],
    }[term]
    for name in kept:
        setattr(ideal, name, getattr(parameters, name))
    return ideal


@pytest.mark.parametrize("term", sorted(TERMS))
def test_each_term_switches_off(term):
    parameters = every_term()
    alone, _, _ = Loop(parameters, terms={term}).run(signal())
    reference, _, _ = Loop(ideal_except(term, parameters), terms={term}).run(signal())
    ideal, _, _ = Loop(parameters, terms=frozenset()).run(signal())
    without, _, _ = Loop(parameters, terms=TERMS - {term}).run(signal())
    every, _, _ = Loop(parameters).run(signal())
    assert np.array_equal(alone, reference)
    assert not np.array_equal(alone, ideal)
    assert not np.array_equal(without, every)


def test_unknown_term_fails():
    with pytest.raises(ValueError):
        Loop(terms={"ota3_noise"})


def test_missing_parameter_leaves_its_term_ideal():
    plain, _, _ = Loop(Parameters(), terms={"ota1_noise", "settling", "ota1_curve"}).run(signal())
    ideal, _, _ = Loop(Parameters(), terms=frozenset()).run(signal())
    assert np.array_equal(plain, ideal)


def test_larger_dac1_mismatch_lowers_sndr():
    pattern = np.array([1, -1, 0.5, -0.5, 0.2, -0.2, 0.0])
    results = []
    for spread in (0.001, 0.03):
        codes, _, _ = Loop(Parameters(dac1_units=1 + spread * pattern), terms={"dac1_mismatch"},
                           rotate=False).run(signal())
        results.append(sndr_db(codes, CYCLES / TONE, BAND))
    assert results[1] < results[0] - 10


def test_larger_dac2_mismatch_lowers_sndr_less_than_dac1():
    units = 1 + 0.03 * np.array([1, -1, 0.5, -0.5, 0.2, -0.2, 0.0])
    first, _, _ = Loop(Parameters(dac1_units=units), terms={"dac1_mismatch"}, rotate=False).run(signal())
    second, _, _ = Loop(Parameters(dac2_units=units), terms={"dac2_mismatch"}, rotate=False).run(signal())
    assert sndr_db(second, CYCLES / TONE, BAND) > sndr_db(first, CYCLES / TONE, BAND) + 10


def test_lower_ota_gain_lowers_sndr():
    results = []
    for gain in (5000, 5):
        codes, _, _ = Loop(Parameters(ota1_curve=linear_curve(gain)), terms={"ota1_curve"}).run(signal())
        results.append(in_band_power(codes, CYCLES / TONE, BAND))
    assert results[1] > 2 * results[0]


def test_integrator_with_linear_curve_gives_the_finite_gain_step():
    # Cf y + (Cf + Cs + Cd) y/A = Cf x + q, and x = y (1 + 1/A)
    gain, cs, cf, cd = 500.0, 7.0, 36.0, 7.0
    integrator = Integrator(cs, cf, cd, linear_curve(gain))
    y, x = integrator.integrate(0.0, 3.6)
    assert y == pytest.approx(3.6 / (cf + (cf + cs + cd) / gain), rel=1e-6)
    assert x == pytest.approx(y * (1 + 1 / gain), rel=1e-6)
    assert integrator.hold(x) == pytest.approx(y, rel=1e-6)


def test_integrator_saturates_at_the_end_of_its_curve():
    integrator = Integrator(7.0, 36.0, 7.0, linear_curve(500, swing=0.5))
    y, _ = integrator.integrate(0.0, 100.0)
    assert y == pytest.approx(0.5)


def test_ota_offset_shifts_the_mean_code():
    inputs, outputs = linear_curve(500)
    offset = 0.01
    codes, _, _ = Loop(Parameters(ota1_curve=(inputs + offset, outputs)), terms={"ota1_curve"}).run(
        np.zeros(4000))
    shift = np.mean((2 * codes[100:] - 7) / 7)
    # the offset reaches the input through Cs1 + the DAC units, twice Cs1
    assert shift * 1.2 == pytest.approx(-2 * offset, rel=0.1)


def test_ktc_follows_capacitance_and_temperature():
    loop = Loop(Parameters(cu=200e-15, temperature=300.0))
    expected = np.sqrt(2 * BOLTZMANN * 300.0 * 14 / (49 * 200e-15))
    assert loop.ktc_rms(14.0, 7.0) == pytest.approx(expected)
    hot = Loop(Parameters(cu=200e-15, temperature=400.0)).ktc_rms(14.0, 7.0)
    small = Loop(Parameters(cu=100e-15, temperature=300.0)).ktc_rms(14.0, 7.0)
    assert hot == pytest.approx(expected * np.sqrt(4 / 3))
    assert small == pytest.approx(expected * np.sqrt(2))


def test_white_noise_folds_into_the_band():
    # white noise to 50 times half the clock folds to 50 times its level, and keeps its variance
    level, top = 1e-16, 50 * CLOCK / 2
    frequency = np.linspace(0, top, 200001)[1:]
    grid = np.linspace(1e3, CLOCK / 2, 64)
    folded = fold((frequency, np.full(len(frequency), level)), CLOCK, grid)
    assert folded == pytest.approx(np.full(64, 50 * level), rel=0.02)


def test_flicker_below_half_the_clock_stays_where_it_is():
    noise = flicker(1e-14)
    grid = np.array([100.0, 1e3, 1e4])
    folded = fold(noise, CLOCK, grid)
    assert folded == pytest.approx(1e-14 * 1e3 / grid, rel=0.05)


def test_sampled_noise_keeps_the_variance():
    frequency, density = white(4e-17, top=1e9)
    sequence = sampled_noise((frequency, density), 2 ** 16, np.random.default_rng(2))
    assert np.var(sequence) == pytest.approx(4e-17 * 1e9, rel=0.05)


def test_fold_rejects_a_short_spectrum():
    with pytest.raises(ValueError):
        fold(white(1e-16, top=1e6), CLOCK, np.array([1e3]))


def test_ota_noise_lowers_sndr_by_its_share():
    cycles, band = 2 ** 16, 2 ** 16 // 128
    sine = 0.5 * 1.2 * np.sin(2 * np.pi * 61 * np.arange(cycles) / cycles)
    quiet, _, _ = Loop(Parameters(ota1_noise=white(1e-18)), terms={"ota1_noise"}).run(sine)
    loud, _, _ = Loop(Parameters(ota1_noise=white(1e-15)), terms={"ota1_noise"}).run(sine)
    quiet_power = in_band_power(quiet, cycles / 61, band)
    loud_power = in_band_power(loud, cycles / 61, band)
    # 1e-15 V^2/Hz to 1 GHz is 1 mV^2 across Cs1, and Cs1 with the DAC units doubles it at the
    # input; the band keeps bins 3 to 512 less the tone's five
    share = 2 * (band - 2 - 5) / cycles
    expected = 4 * 1e-15 * 1e9 * share / (1.2 ** 2 / 2)
    assert loud_power - quiet_power == pytest.approx(expected, rel=0.15)
