"""Loop model on the blocks of one corner and mismatch sample: DAC1 and DAC2 unit charges, the
quantizer thresholds, each OTA's static input-voltage curve, int1's step response and the OTAs'
noise from ngspice, then 2^16 cycles of the loop at -6 dBFS with every term and with each term
switched off. Prints sndr_db, sndr_db_no_TERM and noise_dbfs_TERM."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from loop import NOISE_TERMS, TERMS, Loop, Parameters, in_band_power, sndr_db, variance  # noqa: E402
from waves import run_ngspice  # noqa: E402

CYCLES = 2 ** 16
OSR = 64
# prime bin, 2.62 kHz: the third harmonic (7.9 kHz) stays in the band
TONE_BIN = 61
UNITS = 7
STEP_NS = 20.0
PERIOD = 1 / 2.816e6
HALF_PERIOD = PERIOD / 2
# the model's threshold search stops at 1/32 LSB; the quantizer rows keep their own 9 steps
THRESHOLD_PASSES = 5
# ph2 of each measured step is held this much longer, so the end of the normal ph2 and the
# settled value come from one transient
EXTENSION = 120e-9
# (input in units of vdd/7 differential, dac code) for the cycles after the reset cycle, which runs
# at the normal phase widths: steps of -5 and +9 units of vdd/36
STEP_CYCLES = [(0, 6), (2, 0)]
# the noise tail above the sweep's top must fall at least this fast, is carried this far, and may
# hold at most this share of the variance, so the sweep must reach where the density is small
TAIL_SLOPE = -1.2
TAIL_DECADES = 6
TAIL_SHARE = 0.03


# dac units

def dac_deck(header, netlist, vdd):
    sources, measures = [], []
    for j in range(UNITS):
        start = (j + 1) * STEP_NS
        sources.append(f"vd{j} d{j} 0 pwl(0 0 {start}n 0 {start + 0.2}n {vdd})")
        window = f"from={start - 2}n to={start + STEP_NS - 2}n"
        for dac in (1, 2):
            measures.append(f"meas tran qp{j}_{dac} integ i(vtp{dac}) {window}")
            measures.append(f"meas tran qn{j}_{dac} integ i(vtn{dac}) {window}")
    template = (ROOT / "benches" / "dac_units.sp.in").read_text()
    return template.format(header=header, netlist=netlist, vdd=vdd, vdd_quarter=vdd / 4, vdd_half=vdd / 2,
                           sources="\n".join(sources), measures="\n".join(measures),
                           stop=(UNITS + 1) * STEP_NS + 5)


MEASURE = re.compile(r"^\s*(q[pn])(\d)_(\d)\s*=\s*([-+0-9.eE]+)", re.M)


def unit_charges(log_text, dac):
    """Differential charge (C) that each unit of DAC dac (1 or 2) delivers on its step."""
    found = {}
    for side, index, which, value in MEASURE.findall(log_text):
        if int(which) == dac:
            found[(side, int(index))] = float(value)
    missing = [f"{s}{j}_{dac}" for s in ("qp", "qn") for j in range(UNITS) if (s, j) not in found]
    if missing:
        raise ValueError(f"unit charges missing: {', '.join(missing)}")
    # a unit wired to the wrong bit delivers its charge on another step; the loop model must see that
    charge = np.array([found[("qp", j)] - found[("qn", j)] for j in range(UNITS)])
    if charge.mean() <= 0:
        raise ValueError("the DAC delivered no charge, or of the wrong sign")
    return charge


def unit_weights(log_text, dac=1):
    """Unit charges of one DAC relative to their mean."""
    charge = unit_charges(log_text, dac)
    return charge / charge.mean()


# thresholds

THRESHOLD = re.compile(r"^\s*err(\d)_lsb\s*=\s*([-+0-9.eE]+)", re.M)


def threshold_errors(log_text):
    """Threshold errors in LSB of comparators 1 to 7 from the quantizer bench's log."""
    found = {int(k): float(v) for k, v in THRESHOLD.findall(log_text)}
    missing = [k for k in range(1, UNITS + 1) if k not in found]
    if missing:
        raise ValueError(f"thresholds missing for comparators {missing}")
    return np.array([found[k] for k in range(1, UNITS + 1)])


def template(name):
    return (ROOT / "benches" / name).read_text()


def quantizer_deck(header, netlist, passes=None):
    """The quantizer bench as a standalone deck on this sample's header and netlist, its search
    cut to passes halvings if given."""
    body = (ROOT / "benches" / "quantizer.sp").read_text().splitlines()[1:]
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    if passes is not None:
        search = "while pass lt 9"
        if text.count(search) != 1:
            raise ValueError("the quantizer bench's search loop has changed; the model cannot shorten it")
        text = text.replace(search, f"while pass lt {passes}")
    return template("model_quantizer.sp.in").format(header=header, netlist=netlist, bench=text)


# static curves of both otas

def curve_deck(header, netlist):
    """The ota_swing bench's circuit with a sweep that writes each OTA's input against its output."""
    text = (ROOT / "benches" / "ota_swing.sp").read_text().replace("$ROOT", str(ROOT))
    circuit = "\n".join(text.splitlines()[1:]).split(".control")[0]
    return template("model_curves.sp.in").format(header=header, netlist=netlist, circuit=circuit)


def read_curves(*paths):
    """Input against output of each OTA, the part of the sweeps where the output rises."""
    tables = [np.loadtxt(path, ndmin=2) for path in paths]
    for path, table in zip(paths, tables):
        if table.shape[1] != 5 or len(table) < 20:
            raise ValueError(f"{path}: expected five columns of a sweep, found {table.shape}")
    table = np.vstack(tables)
    # both sweeps hold the mid-range point
    table = table[np.unique(table[:, 0], return_index=True)[1]]
    curves = []
    for column in (1, 3):
        inputs, outputs = table[:, column], table[:, column + 1]
        curves.append(monotonic_part(inputs, outputs))
    return curves


def monotonic_part(inputs, outputs):
    """The longest run of the sweep over which the output rises strictly, about the middle."""
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    rising = np.diff(outputs) > 0
    centre = int(np.argmin(np.abs(outputs)))
    low = centre
    while low > 0 and rising[low - 1]:
        low -= 1
    high = centre
    while high < len(rising) and rising[high]:
        high += 1
    if high - low < 10:
        raise ValueError("the OTA curve rises over fewer than ten points of its sweep")
    return inputs[low:high + 1], outputs[low:high + 1]


# int1 step response

# int1's load: the sampling branch of int2, read from top/int2.spice so that it follows its sizes

LOAD_DEVICES = ("xmsip", "xmsipb", "xmsin", "xmsinb", "xmshort", "xmshortb", "xmtopp", "xmtopn",
                "xmsump", "xmsumn", "xcsp", "xcsn", "xwbotp", "xwbotn", "xwtopp", "xwtopn")


def next_stage_load(outp, outn):
    """int2's input switches, sampling capacitors and their wire loads on int1's outputs outp and
    outn, with int2's summing nodes held at vcmi as its OTA holds them. DAC2 hangs on the top
    plates, which sit on vcmi whenever int1 drives them, so it is left out."""
    nets = {"vinp": outp, "vinn": outn, "botp": "loadbp", "botn": "loadbn", "topp": "loadtp",
            "topn": "loadtn", "sump": "loadsp", "sumn": "loadsn", "vss": "0"}
    lines = {}
    for line in (ROOT / "top" / "int2.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in LOAD_DEVICES:
            if words[0] in lines:
                raise ValueError(f"top/int2.spice names {words[0]} twice")
            lines[words[0]] = " ".join(["xl" + words[0][1:]] + [nets.get(w, w) for w in words[1:]])
    missing = [name for name in LOAD_DEVICES if name not in lines]
    if missing:
        raise ValueError(f"top/int2.spice has no {', '.join(missing)}; int1's load cannot be built")
    lines["sum"] = "vlsump loadsp vcmi 0\nvlsumn loadsn vcmi 0"
    return "\n".join(lines.values())


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def step_timing():
    """Clock rising edges and stop time: the normal reset cycle, then the long-ph2 steps."""
    rises, time = [], 0.0
    for cycle in range(len(STEP_CYCLES) + 2):
        rises.append(time)
        time += PERIOD + (EXTENSION if cycle >= 1 else 0.0)
    # the last rise ends the last ph2
    return rises, rises[-1] + 10e-9


def step_deck(header, netlist, vdd):
    edge = 0.5e-9
    rises, stop = step_timing()
    clock = []
    for rise in rises[:-1]:
        clock += [(rise, 0), (rise + edge, vdd), (rise + HALF_PERIOD, vdd), (rise + HALF_PERIOD + edge, 0)]
    clock += [(rises[-1], 0), (rises[-1] + edge, vdd), (stop, vdd)]

    # input and code change 10 ns into each ph1; the first cycle holds the reset
    inputs = {"vinp": [(0, vdd / 2)], "vinn": [(0, vdd / 2)]}
    bits = {j: [(0, vdd if j < 4 else 0)] for j in range(UNITS)}
    for cycle, (units, code) in enumerate(STEP_CYCLES, start=1):
        moment = rises[cycle] + 10e-9
        for name, sign in (("vinp", 1), ("vinn", -1)):
            level = vdd / 2 + sign * units * vdd / 14
            inputs[name] += [(moment, inputs[name][-1][1]), (moment + edge, level)]
        for j in range(UNITS):
            level = vdd if j < code else 0
            bits[j] += [(moment, bits[j][-1][1]), (moment + edge, level)]
    release = rises[1] + 40e-9
    if release + 20e-9 > rises[1] + HALF_PERIOD:
        raise ValueError("the reset must end inside ph1")

    sources = [f"v{name} {name}s 0 {pwl(points)}\nr{name} {name}s {name} 50" for name, points in inputs.items()]
    sources += [f"vd{j} d{j} 0 {pwl(points)}" for j, points in bits.items()]
    measures = []
    # ph2 can start high out of the operating point, so each fall is sought after its own rise
    for cycle in range(len(STEP_CYCLES) + 1):
        after = rises[cycle] + 1e-9
        measures.append(f"meas tran r{cycle} when v(ph2)=$&half rise=1 td={after:.6e}")
        measures.append(f"let after = r{cycle} + 1n")
        measures.append(f"meas tran f{cycle} when v(ph2)=$&half fall=1 td=$&after")
    measures.append("let width = f0 - r0")
    for cycle in range(1, len(STEP_CYCLES) + 1):
        measures += [
            f"meas tran start{cycle} find y at=r{cycle}",
            f"let normal_end = r{cycle} + width",
            f"meas tran normal{cycle} find y at=normal_end",
            f"let late_end = f{cycle} - 1n",
            f"meas tran final{cycle} find y at=late_end",
            f"let step = final{cycle} - start{cycle}",
            f"let settled = (normal{cycle} - start{cycle})/step",
            f'echo "step{cycle}_v = $&step"',
            f'echo "settled{cycle} = $&settled"',
        ]
    return template("model_step.sp.in").format(
        header=header, netlist=netlist, root=ROOT, vdd=vdd, vcm=vdd / 2, vcmi=vdd / 4,
        extension_ns=EXTENSION * 1e9, clock=pwl(clock), release=release, release_end=release + edge,
        sources="\n".join(sources), load=next_stage_load("outp", "outn"), stop=stop,
        measures="\n".join(measures))


STEP = re.compile(r"^\s*(step|settled)(\d)(?:_v)?\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def settling_table(log_text):
    """Step sizes (V) and the fraction of each step settled at the end of a normal ph2."""
    found = {}
    for kind, cycle, value in STEP.findall(log_text):
        found[(kind, int(cycle))] = float(value)
    cycles = range(1, len(STEP_CYCLES) + 1)
    missing = [f"{k}{c}" for c in cycles for k in ("step", "settled") if (k, c) not in found]
    if missing:
        raise ValueError(f"step response figures missing: {', '.join(missing)}")
    steps = np.array([abs(found[("step", c)]) for c in cycles])
    settled = np.array([found[("settled", c)] for c in cycles])
    if np.any(steps < 0.02) or np.any((settled < 0.5) | (settled > 1.5)):
        raise ValueError(f"implausible step response: steps {steps} V, settled {settled}")
    order = np.argsort(steps)
    return steps[order], settled[order]


# ota noise

def noise_deck(header, netlist, vdd):
    """Both integrators with their switches held: the noise across int2's sampling capacitors in
    the ph1 network, and across each integrator's own sampling capacitor in the ph2 network."""
    return template("model_noise.sp.in").format(
        header=header, netlist=netlist, root=ROOT, vdd=vdd, vcm=vdd / 2, vcmi=vdd / 4,
        load=next_stage_load("outp1", "outn1"))


def read_noise(path):
    """Frequency (Hz) and one-sided noise density (V^2/Hz) of an ngspice noise spectrum, with the
    tail above the sweep's top added."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 or len(table) < 50:
        raise ValueError(f"{path}: expected a noise spectrum of two columns, found {table.shape}")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError(f"{path}: the noise spectrum is not a rising, finite, positive table")
    try:
        return with_tail(frequency, density ** 2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def with_tail(frequency, density):
    """The spectrum carried on above its top as the power law of its last decade, out to
    TAIL_DECADES decades further, where what is left is negligible. The slope of the whole decade
    is taken because the spectra still steepen there, so the tail errs high."""
    top = frequency[-1]
    decade = np.flatnonzero(frequency >= top / 10 * (1 - 1e-9))
    if frequency[0] > top / 10 * (1 + 1e-9) or len(decade) < 3:
        raise ValueError("the spectrum needs a full decade of points below its top")
    first = decade[0]
    slope = np.log(density[-1] / density[first]) / np.log(top / frequency[first])
    if slope > TAIL_SLOPE:
        raise ValueError(f"the density falls as f^{slope:.2f} at the top of the sweep, too slowly "
                         f"for its tail to be added (f^{TAIL_SLOPE:g} at most)")
    extra = top * 10.0 ** np.arange(1, TAIL_DECADES + 1)
    whole = (np.concatenate([frequency, extra]), np.concatenate([density, density[-1] * (extra / top) ** slope]))
    share = 1 - variance((frequency, density)) / variance(whole)
    if share > TAIL_SHARE:
        raise ValueError(f"the tail above the sweep holds {share:.1%} of the variance, more than "
                         f"{TAIL_SHARE:.0%}: the sweep stops too early")
    return whole


# all blocks of one sample

def block_parameters(header, netlist, folder, vdd, temperature):
    """Runs every block deck in folder and returns the loop's Parameters and the CPU seconds."""
    folder = Path(folder)
    cpu = 0.0

    def simulate(name, text):
        nonlocal cpu
        path = folder / f"{name}.sp"
        path.write_text(text)
        cpu += run_ngspice(path, folder / f"{name}.log")
        return (folder / f"{name}.log").read_text()

    simulate("dac_units", dac_deck(header, netlist, vdd))
    simulate("quantizer", quantizer_deck(header, netlist, THRESHOLD_PASSES))
    simulate("curves", curve_deck(header, netlist))
    simulate("step", step_deck(header, netlist, vdd))
    simulate("noise", noise_deck(header, netlist, vdd))
    return read_parameters(folder, vdd, temperature), cpu


def read_parameters(folder, vdd, temperature):
    """The loop's Parameters from the logs and tables of the block decks in folder."""
    folder = Path(folder)
    dac_log = (folder / "dac_units.log").read_text()
    charge1 = unit_charges(dac_log, 1)
    charge2 = unit_charges(dac_log, 2)
    thresholds = threshold_errors((folder / "quantizer.log").read_text())
    curve1, curve2 = read_curves(folder / "curves_up.txt", folder / "curves_down.txt")
    steps, settled = settling_table((folder / "step.log").read_text())

    return Parameters(
        vdd=vdd,
        temperature=temperature + 273.15,
        # both plates of a unit swing by vdd, so the differential charge is 2 cu vdd
        cu=float(np.mean(charge1) / (2 * vdd)),
        dac1_units=charge1 / charge1.mean(),
        dac2_units=charge2 / charge2.mean(),
        threshold_errors=thresholds,
        ota1_curve=curve1,
        ota2_curve=curve2,
        settling=(steps, settled),
        ota1_noise=read_noise(folder / "noise_sum1.txt"),
        ota1_hold_noise=read_noise(folder / "noise_hold1.txt"),
        ota2_noise=read_noise(folder / "noise_sum2.txt"),
    )


def tone(vdd, cycles=CYCLES, bin_=TONE_BIN, level_db=-6.0):
    index = np.arange(cycles)
    return 10 ** (level_db / 20) * vdd * np.sin(2 * np.pi * bin_ * index / cycles)


def term_table(parameters, seed=1):
    """SNDR with every term, with each term off, and each term's in-band power alone (dBFS)."""
    signal = tone(parameters.vdd)
    band = CYCLES // (2 * OSR)

    def run(terms):
        codes, _, _ = Loop(parameters, terms=terms, seed=seed).run(signal)
        return codes

    table = {"sndr_db": sndr_db(run(TERMS), CYCLES / TONE_BIN, band)}
    table["sndr_db_no_noise"] = sndr_db(run(TERMS - NOISE_TERMS), CYCLES / TONE_BIN, band)
    for term in TERMS:
        table[f"sndr_db_no_{term}"] = sndr_db(run(TERMS - {term}), CYCLES / TONE_BIN, band)
    floor = in_band_power(run(frozenset()), CYCLES / TONE_BIN, band)
    table["noise_dbfs_quantization"] = 10 * np.log10(floor)
    for term in sorted(TERMS):
        excess = in_band_power(run({term}), CYCLES / TONE_BIN, band) - floor
        table[f"noise_dbfs_{term}"] = 10 * np.log10(excess) if excess > 0 else None
    return table


def noise_seed(environ):
    """The mismatch sample's seed for the noise terms; the nominal run has none and takes 1."""
    value = environ["SIGNOFF_SEED"].strip()
    return int(value) if value else 1


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    seed = noise_seed(os.environ)

    parameters, cpu = block_parameters(header, netlist, folder, vdd, temperature)
    print(parameters.summary())
    for name, value in term_table(parameters, seed).items():
        if value is None:
            # alone, the term left no in-band power above the quantization floor of the same run
            print(f"{name}: below the quantization floor")
        else:
            print(f"{name} = {value:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
