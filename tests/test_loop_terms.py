import numpy as np
import pytest

from loop import BOLTZMANN, LEVELS, TERMS, Integrator, Loop, Parameters, in_band_power, sndr_db

CYCLES = 2 ** 14
TONE = 13
BAND = CYCLES // 128
VDD = 1.2
LSB = VDD / 14

UNITS1 = np.array([1.01, 0.99, 1.02, 0.98, 1.00, 1.03, 0.97])
UNITS2 = np.array([0.98, 1.02, 1.00, 1.01, 0.99, 1.03, 0.97])
ERRORS = np.array([0.3, -0.2, 0.1, 0.4, -0.35, 0.25, -0.15])
GAINS = (300.0, 120.0)
SETTLING = (np.array([0.05, 0.3]), np.array([0.999, 0.98]))


def signal(cycles=CYCLES):
    return 0.5 * VDD * np.sin(2 * np.pi * TONE * np.arange(cycles) / CYCLES)


def white(level, top=1e9):
    frequency = np.logspace(1, np.log10(top), 400)
    return frequency, np.full(len(frequency), level)


def linear_curve(gain, swing=1.0, offset=0.0):
    outputs = np.linspace(-swing, swing, 201)
    return outputs / gain + offset, outputs


def every_term():
    """Parameters whose every term moves the codes."""
    return Parameters(
        dac1_units=UNITS1, dac2_units=UNITS2, threshold_errors=ERRORS,
        ota1_curve=linear_curve(GAINS[0]), ota2_curve=linear_curve(GAINS[1]), settling=SETTLING,
        ota1_noise=white(1e-15), ota1_hold_noise=white(3e-15), ota2_noise=white(2e-15),
    )


def reference(vin, terms, noise):
    """The loop equations of doc/model.md written out cycle by cycle, on the parameters of
    every_term: linear OTA curves, DAC1 rotated by the pointer and DAC2 plain."""
    cs1, cf1, cs2, cf2, cd = 7.0, 36.0, 18.0, 14.0, 7.0
    units1 = UNITS1 if "dac1_mismatch" in terms else np.ones(7)
    units2 = UNITS2 if "dac2_mismatch" in terms else np.ones(7)
    errors = ERRORS if "thresholds" in terms else np.zeros(7)
    thresholds = [(k - 4 + errors[k - 1]) * LSB for k in range(1, 8)]
    gain1 = GAINS[0] if "ota1_curve" in terms else np.inf
    gain2 = GAINS[1] if "ota2_curve" in terms else np.inf

    def integrate(x, q, cs, cf, gain):
        y = (cf * x + q) / (cf + (cf + cs + cd) / gain)
        return y, y * (1 + 1 / gain)

    codes, y1s, y2s = [], [], []
    x1 = x2 = held = 0.0
    code = pointer = 0
    for i, v in enumerate(vin):
        sampled = held + noise["hold1"][i]

        selected = [(pointer + j) % 7 for j in range(code)]
        q1 = VDD * sum(u if j in selected else -u for j, u in enumerate(units1))
        y1, settled = integrate(x1, cs1 * (v + noise["ktc1"][i]) - q1 + (cs1 + cd) * noise["sum1"][i],
                                cs1, cf1, gain1)
        if "settling" in terms:
            fraction = np.interp(abs(y1 - held), *SETTLING)
            x1 = x1 + fraction * (settled - x1)
            y1 = held + fraction * (y1 - held)
        else:
            x1 = settled
        pointer = (pointer + code) % 7

        q2 = VDD * sum(u if j < code else -u for j, u in enumerate(units2))
        y2, x2 = integrate(x2, cs2 * (sampled + noise["ktc2"][i]) - q2 + (cs2 + cd) * noise["sum2"][i],
                           cs2, cf2, gain2)

        code = sum(t <= y2 for t in thresholds)
        codes.append(code)
        y1s.append(y1)
        y2s.append(y2)
        held = x1 / (1 + 1 / gain1)
    return np.array(codes), np.array(y1s), np.array(y2s)


@pytest.mark.parametrize("terms", [frozenset()] + [frozenset({t}) for t in sorted(TERMS)] + [TERMS],
                         ids=lambda terms: "+".join(sorted(terms)) or "ideal")
def test_loop_follows_its_equations(terms):
    loop = Loop(every_term(), terms=terms, seed=4)
    vin = signal(4096)
    codes, y1, y2 = loop.run(vin)
    expected_codes, expected_y1, expected_y2 = reference(vin, terms, loop.noise(len(vin)))
    assert np.array_equal(codes, expected_codes)
    assert y1 == pytest.approx(expected_y1, rel=1e-9, abs=1e-9)
    assert y2 == pytest.approx(expected_y2, rel=1e-9, abs=1e-9)


def test_first_cycles_by_hand():
    # 0.3 V in, reset state: DAC1 and DAC2 both give -7 vdd, so y1 = (7 0.3 + 8.4)/36 and int2,
    # which samples the reset y1, reaches 8.4/14 = 0.6 V and decides 7
    codes, y1, y2 = Loop(vdd=VDD, temperature=0.0).run(np.full(3, 0.3))
    assert y1[0] == pytest.approx(10.5 / 36)
    assert y2[0] == pytest.approx(0.6)
    assert codes[0] == 7
    # code 7 feeds back +7 vdd to both
    assert y1[1] == pytest.approx(10.5 / 36 + (2.1 - 8.4) / 36)
    assert y2[1] == pytest.approx(0.6 + (18 * 10.5 / 36 - 8.4) / 14)


def test_thresholds_by_hand():
    loop = Loop(Parameters(threshold_errors=ERRORS))
    expected = np.array([-2.7, -2.2, -0.9, 0.4, 0.65, 2.25, 2.85]) * LSB
    assert loop.thresholds() == pytest.approx(expected, abs=1e-12)
    assert Loop(Parameters(threshold_errors=ERRORS), terms=frozenset()).thresholds() == pytest.approx(
        np.arange(-3, 4) * LSB, abs=1e-12)


def test_codes_count_the_thresholds_below_y2():
    vin = signal(4096)
    codes, _, y2 = Loop(Parameters(threshold_errors=ERRORS), terms={"thresholds"}).run(vin)
    thresholds = np.array([-2.7, -2.2, -0.9, 0.4, 0.65, 2.25, 2.85]) * LSB
    assert np.array_equal(codes, np.sum(y2[:, None] >= thresholds[None, :], axis=1))
    ideal = np.sum(y2[:, None] >= (np.arange(-3, 4) * LSB)[None, :], axis=1)
    assert np.sum(codes != ideal) > 100


def test_dac_levels_by_hand():
    dac1, dac2 = Loop(Parameters(dac1_units=UNITS1, dac2_units=UNITS2)).dac_levels()
    # pointer 5, code 3 selects units 5, 6 and 0
    assert dac1[5][3] == pytest.approx(VDD * ((1.03 + 0.97 + 1.01) - (0.99 + 1.02 + 0.98 + 1.00)))
    assert dac1[0][3] == pytest.approx(VDD * ((1.01 + 0.99 + 1.02) - (0.98 + 1.00 + 1.03 + 0.97)))
    assert dac1[2][7] == pytest.approx(VDD * UNITS1.sum())
    assert dac2[4] == pytest.approx(VDD * ((0.98 + 1.02 + 1.00 + 1.01) - (0.99 + 1.03 + 0.97)))
    assert dac2[0] == pytest.approx(-VDD * UNITS2.sum())


def test_plain_dac1_ignores_the_pointer():
    dac1, _ = Loop(Parameters(dac1_units=UNITS1), rotate=False).dac_levels()
    assert np.all(dac1 == dac1[0])


def test_integrator_with_linear_curve_gives_the_finite_gain_step():
    # Cf y + (Cf + Cs + Cd) y/A = Cf x + q, and x = y (1 + 1/A)
    gain, cs, cf, cd = 500.0, 7.0, 36.0, 7.0
    integrator = Integrator(cs, cf, cd, linear_curve(gain))
    y, x = integrator.integrate(0.0, 3.6)
    assert y == pytest.approx(3.6 / (cf + (cf + cs + cd) / gain), rel=1e-9)
    assert x == pytest.approx(y * (1 + 1 / gain), rel=1e-9)
    assert integrator.hold(x) == pytest.approx(y, rel=1e-9)
    assert integrator.hold(0.1) == pytest.approx(0.1 / (1 + 1 / gain), rel=1e-9)


def test_integrator_saturates_at_the_end_of_its_curve():
    integrator = Integrator(7.0, 36.0, 7.0, linear_curve(500, swing=0.5))
    y, _ = integrator.integrate(0.0, 100.0)
    assert y == pytest.approx(0.5)
    y, _ = integrator.integrate(0.0, -100.0)
    assert y == pytest.approx(-0.5)


def test_integrator_rejects_a_falling_curve():
    inputs, outputs = linear_curve(500)
    with pytest.raises(ValueError):
        Integrator(7.0, 36.0, 7.0, (inputs, -outputs))
    with pytest.raises(ValueError):
        Integrator(7.0, 36.0, 7.0, (inputs[:1], outputs[:1]))


@pytest.mark.parametrize("term, field", [("ota1_curve", "ota1_curve"), ("ota2_curve", "ota2_curve")])
def test_ota_offset_shifts_the_mean_code(term, field):
    offset = 0.01
    codes, _, _ = Loop(Parameters(**{field: linear_curve(500, offset=offset)}), terms={term}).run(
        np.zeros(4000))
    shift = np.mean((2 * codes[100:] - 7) / 7) * VDD
    if term == "ota1_curve":
        # OTA1's offset reaches the input through Cs1 and the DAC units, twice Cs1
        assert shift == pytest.approx(-2 * offset, rel=0.1)
    else:
        # OTA2's is divided by int1's gain, which is infinite in DC
        assert abs(shift) < 2e-4


def test_settling_of_the_first_step_by_hand():
    # from reset, DAC1 gives -7 vdd, so y1 would step to 8.4/36; the table gives the fraction
    # settled at that step, 0.9 - 0.1 (8.4/36 - 0.01)/0.99
    table = (np.array([0.01, 1.0]), np.array([0.9, 0.8]))
    _, y1, _ = Loop(Parameters(settling=table), terms={"settling"}).run(np.zeros(2))
    step = 8.4 / 36
    assert y1[0] == pytest.approx(step * (0.9 - 0.1 * (step - 0.01) / 0.99), rel=1e-9)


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


def test_ktc_by_hand():
    loop = Loop(Parameters(cu=200e-15, temperature=300.0))
    # Cs1 and the DAC units, 14 Cu, through Cs1 = 7 Cu
    expected = np.sqrt(2 * BOLTZMANN * 300.0 * 14 / (49 * 200e-15))
    assert loop.ktc_rms(14.0, 7.0) == pytest.approx(expected)
    assert expected == pytest.approx(108.78e-6, rel=1e-4)
    hot = Loop(Parameters(cu=200e-15, temperature=400.0)).ktc_rms(14.0, 7.0)
    small = Loop(Parameters(cu=100e-15, temperature=300.0)).ktc_rms(14.0, 7.0)
    assert hot == pytest.approx(expected * np.sqrt(4 / 3))
    assert small == pytest.approx(expected * np.sqrt(2))


@pytest.mark.parametrize("overrides, reset, cs", [({"cu": -1e-15}, 14.0, 7.0), ({"temperature": -1.0}, 14.0, 7.0),
                                                  ({}, -1.0, 7.0), ({}, 14.0, 0.0)])
def test_ktc_rejects_impossible_values(overrides, reset, cs):
    with pytest.raises(ValueError):
        Loop(Parameters(**overrides)).ktc_rms(reset, cs)
