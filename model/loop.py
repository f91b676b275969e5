"""Behavioural model of the Spandel loop: two delaying SC integrators, 3-bit flash, DWA on DAC1.

Capacitances are in units of Cu, charges in Cu times volts, voltages differential. Each error
term reads its own parameter and can be left out through the terms argument of Loop.
"""

from bisect import bisect_right
from dataclasses import dataclass, field, fields, replace

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
LEVELS = 7
CLOCK = 2.816e6

TERMS = frozenset({
    "dac1_mismatch", "dac2_mismatch", "thresholds",
    "ota1_curve", "ota2_curve", "settling",
    "ktc", "ota1_noise", "ota2_noise",
})
NOISE_TERMS = frozenset({"ktc", "ota1_noise", "ota2_noise"})
# the per-cycle noise sequences, each drawn from its own child of the loop's seed
STREAMS = ("ktc1", "ktc2", "sum1", "hold1", "sum2")


@dataclass
class Parameters:
    vdd: float = 1.2
    temperature: float = 300.0
    cu: float = 200e-15
    cs1: float = 7.0
    cf1: float = 36.0
    cs2: float = 18.0
    cf2: float = 14.0
    lsb_divider: float = 14.0
    dac1_units: np.ndarray = field(default_factory=lambda: np.ones(LEVELS))
    dac2_units: np.ndarray = field(default_factory=lambda: np.ones(LEVELS))
    threshold_errors: np.ndarray = field(default_factory=lambda: np.zeros(LEVELS))
    # (input, output) of each OTA's static transfer in its feedback, rising in output
    ota1_curve: tuple = None
    ota2_curve: tuple = None
    # (step size in V, fraction settled at the end of ph2), rising in step size
    settling: tuple = None
    # (frequency in Hz, one-sided density in V^2/Hz): noise across Cs1 and Cs2 in ph2, and across
    # int2's sampling capacitors in ph1
    ota1_noise: tuple = None
    ota1_hold_noise: tuple = None
    ota2_noise: tuple = None

    @property
    def lsb(self):
        return self.vdd / self.lsb_divider

    def summary(self):
        lines = [f"cu_ff = {self.cu * 1e15:.2f}",
                 "dac1_units: " + " ".join(f"{w:.5f}" for w in self.dac1_units),
                 "dac2_units: " + " ".join(f"{w:.5f}" for w in self.dac2_units),
                 "threshold_errors_lsb: " + " ".join(f"{e:+.4f}" for e in self.threshold_errors)]
        for name, curve in (("ota1", self.ota1_curve), ("ota2", self.ota2_curve)):
            if curve is not None:
                inputs, outputs = curve
                gain = np.gradient(outputs, inputs)
                middle = int(np.argmin(np.abs(outputs)))
                lines.append(f"{name}_gain_mid_db = {20 * np.log10(gain[middle]):.2f}")
                lines.append(f"{name}_offset_mv = {np.interp(0.0, outputs, inputs) * 1e3:.4f}")
        if self.settling is not None:
            steps, settled = self.settling
            lines.append("settled_after_ph2: " + " ".join(
                f"{s:.3f}V:{1 - f:+.2e}" for s, f in zip(steps, settled)))
        for name, noise in (("ota1", self.ota1_noise), ("ota1_hold", self.ota1_hold_noise),
                            ("ota2", self.ota2_noise)):
            if noise is not None:
                frequency, density = noise
                lines.append(f"{name}_noise_uv = {np.sqrt(variance(noise)) * 1e6:.2f}")
        return "\n".join(lines)


def spectrum_table(noise):
    source, density = (np.asarray(x, dtype=float) for x in noise)
    if source.ndim != 1 or source.shape != density.shape or len(source) < 2:
        raise ValueError("a noise spectrum is two tables of equal length")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(density))):
        raise ValueError("the noise spectrum holds values that are not finite")
    if source[0] <= 0 or np.any(np.diff(source) <= 0) or np.any(density <= 0):
        raise ValueError("the noise spectrum must rise in frequency from above zero, with a positive density")
    return source, density


def variance(noise, low=None):
    """Integral of a one-sided density (V^2/Hz) from low, by default its first frequency, to the
    top of its table. Between points the density is a power law, as fold interpolates it."""
    source, density = spectrum_table(noise)
    if low is not None:
        if not source[0] <= low < source[-1]:
            raise ValueError("the lower limit lies outside the noise spectrum")
        above = source > low
        density = np.concatenate([[log_interpolate(low, source, density)], density[above]])
        source = np.concatenate([[low], source[above]])
    ratio = source[1:] / source[:-1]
    exponent = np.log(density[1:] / density[:-1]) / np.log(ratio) + 1
    # an exponent of zero is a 1/f piece, whose integral is a logarithm
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = density[:-1] * source[:-1] * np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def log_interpolate(frequency, source, density):
    """Density at frequency, a straight line in log-log between points and flat below the table."""
    return np.exp(np.interp(np.log(np.maximum(frequency, source[0])), np.log(source), np.log(density)))


def fold(noise, rate, frequency):
    """One-sided density (V^2/Hz) of a continuous noise sampled at rate, at baseband frequencies.

    The first image (rate - f) is added as it stands. Everything above rate is taken as spread
    evenly over the band, which holds for a spectrum that is smooth over one clock interval, so
    the sampled variance equals the continuous one. The table is taken as the whole spectrum, so a
    measured one must reach where its density is negligible or carry its tail."""
    source, density = spectrum_table(noise)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < 0) or np.any(frequency > rate / 2 * (1 + 1e-9)):
        raise ValueError("baseband frequencies must lie between 0 and half the sample rate")
    if source[-1] < 2 * rate:
        raise ValueError("the noise spectrum must reach beyond twice the sample rate")
    above = variance((source, density), low=rate)
    return (log_interpolate(frequency, source, density) + log_interpolate(rate - frequency, source, density)
            + above / (rate / 2))


def sampled_noise(noise, count, rng, rate=CLOCK):
    """A sequence of count samples whose spectrum is the folded noise."""
    grid = np.fft.rfftfreq(count, 1 / rate)
    density = fold(noise, rate, grid)
    density[0] = 0.0
    white = np.fft.rfft(rng.standard_normal(count))
    return np.fft.irfft(white * np.sqrt(density * rate / 2), n=count)


class Integrator:
    """Charge balance of one SC integrator around an OTA whose static curve gives the input
    voltage u(y) that it needs for the output y.

    The state x is the voltage across Cf, so x = y + u(y). In ph2, Cs and the DAC units (cd) join
    the summing node, and Cf y + (Cf + Cs + cd) u(y) = Cf x + q; in ph1 only Cf remains on it.
    Noise enters q as charge."""

    def __init__(self, cs, cf, cd, curve):
        self.cf = cf
        if curve is None:
            self.ideal = True
            return
        self.ideal = False
        inputs, outputs = (np.asarray(x, dtype=float) for x in curve)
        if len(outputs) < 2 or np.any(np.diff(outputs) <= 0):
            raise ValueError("the OTA curve must rise in output")
        self.outputs = outputs.tolist()
        self.integrating = (cf * outputs + (cf + cs + cd) * inputs).tolist()
        self.holding = (cf * (outputs + inputs)).tolist()
        self.needed = inputs.tolist()

    @staticmethod
    def _interpolate(value, xs, ys):
        index = bisect_right(xs, value)
        if index <= 0:
            return ys[0]
        if index >= len(xs):
            return ys[-1]
        x0, x1 = xs[index - 1], xs[index]
        return ys[index - 1] + (value - x0) * (ys[index] - ys[index - 1]) / (x1 - x0)

    def integrate(self, x, charge):
        """Output at the end of ph2 and the new state, settled."""
        if self.ideal:
            y = x + charge / self.cf
            return y, y
        y = self._interpolate(self.cf * x + charge, self.integrating, self.outputs)
        return y, y + self._interpolate(y, self.outputs, self.needed)

    def hold(self, x):
        """Output in ph1, where the state sits on Cf alone."""
        if self.ideal:
            return x
        return self._interpolate(self.cf * x, self.holding, self.outputs)


class Loop:
    """The modulator loop on one set of parameters. Terms left out of terms are ideal, and so is a
    term whose parameter is missing."""

    def __init__(self, parameters=None, terms=TERMS, seed=1, rotate=True, **overrides):
        parameters = parameters or Parameters()
        if overrides:
            parameters = replace(parameters, **overrides)
        unknown = set(terms) - TERMS
        if unknown:
            raise ValueError(f"unknown terms: {sorted(unknown)}")
        self.parameters = parameters
        self.terms = frozenset(terms)
        self.seed = seed
        self.rotate = rotate

    def __getattr__(self, name):
        if name in {f.name for f in fields(Parameters)} | {"lsb"}:
            return getattr(self.parameters, name)
        raise AttributeError(name)

    def uses(self, term, value=True):
        return term in self.terms and value is not None

    def thresholds(self):
        p = self.parameters
        ideal = (np.arange(1, LEVELS + 1) - 4) * p.lsb
        if self.uses("thresholds"):
            return ideal + np.asarray(p.threshold_errors, dtype=float) * p.lsb
        return ideal

    def dac_levels(self):
        """DAC1 charge for each pointer and code, and DAC2 charge for each code, in Cu times vdd."""
        p = self.parameters
        unit1 = np.asarray(p.dac1_units, dtype=float) if self.uses("dac1_mismatch") else np.ones(LEVELS)
        unit2 = np.asarray(p.dac2_units, dtype=float) if self.uses("dac2_mismatch") else np.ones(LEVELS)
        dac1 = np.zeros((LEVELS, LEVELS + 1))
        dac2 = np.zeros(LEVELS + 1)
        for code in range(LEVELS + 1):
            bits = np.arange(LEVELS) < code
            dac2[code] = np.sum(np.where(bits, unit2, -unit2))
            for pointer in range(LEVELS):
                selected = np.roll(bits, pointer) if self.rotate else bits
                dac1[pointer, code] = np.sum(np.where(selected, unit1, -unit1))
        return dac1 * p.vdd, dac2 * p.vdd

    def ktc_rms(self, reset, cs):
        """kT/C of ph1 at an integrator's input (V rms): the capacitance reset (in Cu) is sampled
        through switches on both sides, 2 kT reset/Cs^2 differential."""
        p = self.parameters
        if reset < 0 or cs <= 0 or p.cu <= 0 or p.temperature < 0:
            raise ValueError("kT/C needs positive capacitances and a temperature of at least 0 K")
        return np.sqrt(2 * BOLTZMANN * p.temperature * reset / (cs ** 2 * p.cu))

    def noise(self, count):
        """Per-cycle noise: kT/C at each input, the noise that ph2 leaves across Cs and the DAC units
        of each integrator (the OTAs and the ph2 switches), and the noise that int2 samples from
        OTA1 in ph1."""
        p = self.parameters
        # a stream is drawn the same whichever terms are on, so each term alone sees the draw
        # that it has with every term on
        children = np.random.SeedSequence(self.seed).spawn(len(STREAMS))
        streams = {name: np.random.default_rng(child) for name, child in zip(STREAMS, children)}
        sequences = {name: np.zeros(count) for name in STREAMS}
        if self.uses("ktc"):
            sequences["ktc1"] = streams["ktc1"].standard_normal(count) * self.ktc_rms(p.cs1 + LEVELS, p.cs1)
            # int2's Cs2 is sampled in ph1 through the switches of the ph1 noise spectrum, which
            # holds their kT/C with OTA1's noise in one network, so ktc2 counts DAC2's units alone
            sequences["ktc2"] = streams["ktc2"].standard_normal(count) * self.ktc_rms(LEVELS, p.cs2)
        if self.uses("ota1_noise", p.ota1_noise):
            sequences["sum1"] = sampled_noise(p.ota1_noise, count, streams["sum1"])
        if self.uses("ota1_noise", p.ota1_hold_noise):
            sequences["hold1"] = sampled_noise(p.ota1_hold_noise, count, streams["hold1"])
        if self.uses("ota2_noise", p.ota2_noise):
            sequences["sum2"] = sampled_noise(p.ota2_noise, count, streams["sum2"])
        return sequences

    def run(self, vin, y1_start=0.0, y2_start=0.0):
        """vin: differential input per cycle (volts). Returns codes k and the integrator outputs
        at the end of each ph2."""
        p = self.parameters
        vin = np.asarray(vin, dtype=float)
        count = len(vin)
        thresholds = self.thresholds().tolist()
        dac1, dac2 = self.dac_levels()
        dac1, dac2 = dac1.tolist(), dac2.tolist()
        int1 = Integrator(p.cs1, p.cf1, LEVELS, p.ota1_curve if self.uses("ota1_curve") else None)
        int2 = Integrator(p.cs2, p.cf2, LEVELS, p.ota2_curve if self.uses("ota2_curve") else None)
        settling = p.settling if self.uses("settling", p.settling) else None
        if settling is not None:
            steps, settled = (np.asarray(x, dtype=float).tolist() for x in settling)
        noise = self.noise(count)
        input1 = (vin + noise["ktc1"]).tolist()
        summing1 = ((p.cs1 + LEVELS) * noise["sum1"]).tolist()
        hold1 = noise["hold1"].tolist()
        ktc2 = noise["ktc2"].tolist()
        summing2 = ((p.cs2 + LEVELS) * noise["sum2"]).tolist()
        cs1, cs2 = p.cs1, p.cs2

        codes = np.zeros(count, dtype=int)
        y1_trace = np.zeros(count)
        y2_trace = np.zeros(count)
        x1, x2 = y1_start, y2_start
        y1_held = y1_start
        previous, pointer = 0, 0
        for i in range(count):
            # int2 samples y1 in ph1, before int1 takes this cycle's charge
            sampled = y1_held + hold1[i]

            # int1: input and the rotated DAC1 code of the previous decision
            charge1 = cs1 * input1[i] - dac1[pointer][previous] + summing1[i]
            y1, x1_settled = int1.integrate(x1, charge1)
            if settling is not None:
                fraction = Integrator._interpolate(abs(y1 - y1_held), steps, settled)
                x1 = x1 + fraction * (x1_settled - x1)
                y1 = y1_held + fraction * (y1 - y1_held)
            else:
                x1 = x1_settled
            if self.rotate:
                pointer = (pointer + previous) % LEVELS

            # int2: y1 of the cycle before and the plain DAC2 code
            charge2 = cs2 * (sampled + ktc2[i]) - dac2[previous] + summing2[i]
            y2, x2 = int2.integrate(x2, charge2)

            # comparators decide as ph2 ends
            previous = bisect_right(thresholds, y2)
            codes[i] = previous
            y1_trace[i] = y1
            y2_trace[i] = y2
            y1_held = int1.hold(x1)
        return codes, y1_trace, y2_trace


def code_value(codes):
    """Code k as a fraction of full scale, (2k - 7)/7."""
    codes = np.asarray(codes, dtype=float)
    if not np.all(np.isfinite(codes)) or np.any((codes < 0) | (codes > LEVELS)):
        raise ValueError("codes must lie from 0 to 7")
    return (2.0 * codes - LEVELS) / LEVELS


def triangle_weights(count=96):
    index = np.arange(count)
    return np.minimum(index + 1, count - index).astype(float)


def weighted_mean(codes):
    """Triangle-weighted mean of a block of codes, in fractions of full scale."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) < 2:
        raise ValueError("need a one-dimensional block of at least two codes")
    if np.any((codes < 0) | (codes > LEVELS)) or not np.all(np.equal(np.mod(codes, 1), 0)):
        raise ValueError("codes must be whole numbers from 0 to 7")
    weights = triangle_weights(len(codes))
    return float(np.sum(weights * code_value(codes)) / np.sum(weights))


def band_powers(codes, cycles_per_period, band_bins):
    """Power of a coherent sine and of everything else in the first band_bins bins (Hann window,
    2 bins of leakage on each side of the tone and the first 3 bins left out), in units where a
    full-scale sine has power 1/2."""
    values = code_value(codes)
    if values.ndim != 1 or np.ptp(values) == 0:
        raise ValueError("need a one-dimensional record of codes that are not all equal")
    n = len(values)
    if n < 2 * band_bins + 2 or n / cycles_per_period < 2:
        raise ValueError("record is too short for the band or the tone")
    # fs = n puts the bins one apart, so each bin holds its power
    _, spectrum = signal.periodogram(values, fs=n, window="hann", detrend="constant")
    tone = int(round(n / cycles_per_period))
    if not 3 < tone < band_bins - 3:
        raise ValueError("tone lies outside the band")
    power = np.sum(spectrum[tone - 2:tone + 3])
    in_band = np.sum(spectrum[3:band_bins + 1]) - power
    if in_band <= 0:
        raise ValueError("no noise in band: record too short or constant")
    return float(power), float(in_band)


def sndr_db(codes, cycles_per_period, band_bins):
    """SNDR of a coherent sine in the first band_bins bins."""
    power, in_band = band_powers(codes, cycles_per_period, band_bins)
    return float(10 * np.log10(power / in_band))


def in_band_power(codes, cycles_per_period, band_bins):
    """In-band power other than the tone, relative to a full-scale sine."""
    return band_powers(codes, cycles_per_period, band_bins)[1] / 0.5
