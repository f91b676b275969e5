"""Behavioural model of the Spandel loop: two delaying SC integrators, 3-bit flash, DWA on DAC1."""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
LEVELS = 7


@dataclass
class Loop:
    vdd: float = 1.2
    cs1: float = 7.0
    cf1: float = 36.0
    cs2: float = 18.0
    cf2: float = 14.0
    lsb_divider: float = 14.0
    cu: float = 200e-15
    dac1_units: np.ndarray = field(default_factory=lambda: np.ones(LEVELS))
    dac2_units: np.ndarray = field(default_factory=lambda: np.ones(LEVELS))
    threshold_errors: np.ndarray = field(default_factory=lambda: np.zeros(LEVELS))
    gain1: float = np.inf
    gain2: float = np.inf
    settling1: float = 0.0
    temperature: float = 300.0
    ota1_noise_rms: float = 0.0
    rotate: bool = True
    seed: int = 1

    @property
    def lsb(self):
        return self.vdd / self.lsb_divider

    def thresholds(self):
        ideal = (np.arange(1, LEVELS + 1) - 4) * self.lsb
        return ideal + np.asarray(self.threshold_errors) * self.lsb

    def leak(self, gain, cs, cf):
        # finite gain: the integrator keeps 1 - (cs + cf)/(A cf) of its state per cycle (first order)
        if not np.isfinite(gain):
            return 1.0, 1.0
        beta = cf / (cf + cs + LEVELS)
        return 1.0 - (cs + LEVELS) / (gain * cf), 1.0 - 1.0 / (gain * beta)

    def run(self, vin, y1_start=0.0, y2_start=0.0):
        """vin: differential input per cycle (volts). Returns codes k and the integrator states."""
        vin = np.asarray(vin, dtype=float)
        n = len(vin)
        rng = np.random.default_rng(self.seed)
        thresholds = self.thresholds()
        unit1 = np.asarray(self.dac1_units, dtype=float)
        unit2 = np.asarray(self.dac2_units, dtype=float)
        leak1, scale1 = self.leak(self.gain1, self.cs1, self.cf1)
        leak2, scale2 = self.leak(self.gain2, self.cs2, self.cf2)

        # sampled noise of Cs1 and DAC1, both phases and both sides: about 12 kT/Cs1 differential
        ktc = np.sqrt(12 * BOLTZMANN * self.temperature / (self.cs1 * self.cu))
        noise = rng.normal(0.0, 1.0, n) * np.hypot(ktc, self.ota1_noise_rms)

        codes = np.zeros(n, dtype=int)
        y1_trace = np.zeros(n)
        y2_trace = np.zeros(n)
        y1, y2 = y1_start, y2_start
        previous = 0
        pointer = 0
        for i in range(n):
            # feedback of the decision taken at the end of the previous cycle
            bits = np.arange(LEVELS) < previous
            if self.rotate:
                selected = np.roll(bits, pointer)
                pointer = (pointer + previous) % LEVELS
            else:
                selected = bits
            dac1 = np.sum(np.where(selected, unit1, -unit1))
            dac2 = np.sum(np.where(bits, unit2, -unit2))

            y1_previous = y1
            charge1 = self.cs1 * (vin[i] + noise[i]) - dac1 * self.vdd
            y1 = leak1 * y1 + scale1 * (1.0 - self.settling1) * charge1 / self.cf1
            charge2 = self.cs2 * y1_previous - dac2 * self.vdd
            y2 = leak2 * y2 + scale2 * charge2 / self.cf2

            previous = int(np.sum(y2 > thresholds))
            codes[i] = previous
            y1_trace[i] = y1
            y2_trace[i] = y2
        return codes, y1_trace, y2_trace


def code_value(codes):
    """Code k as a fraction of full scale, (2k - 7)/7."""
    return (2.0 * np.asarray(codes) - LEVELS) / LEVELS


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


def sndr_db(codes, cycles_per_period, band_bins, harmonics=True):
    """SNDR of a coherent sine in the first band_bins bins (Hann window, 3 bins of leakage kept)."""
    values = code_value(codes)
    n = len(values)
    if n % cycles_per_period and n // cycles_per_period < 2:
        raise ValueError("record is too short for the tone")
    window = np.hanning(n)
    spectrum = np.abs(np.fft.rfft((values - np.mean(values)) * window)) ** 2
    tone = int(round(n / cycles_per_period))
    if not 3 < tone < band_bins - 3:
        raise ValueError("tone lies outside the band")
    signal = np.sum(spectrum[tone - 2:tone + 3])
    in_band = np.sum(spectrum[3:band_bins + 1]) - signal
    if in_band <= 0:
        raise ValueError("no noise in band: record too short or constant")
    return float(10 * np.log10(signal / in_band))
