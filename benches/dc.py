"""Whole-circuit DC run: supply ramp, en, 96 codes after valid, and the loop model at the same input.

Runs as a signoff command bench. Prints valid_us, code_error_pct, model_error_pct, y1_peak_v,
y2_peak_v, the common mode of both integrators' summing nodes and its drift, cpu_s, the simulator's
step counts and how often and how far the logic ran ahead of the analog time. The clock's duty
cycle, edge time and source resistance can be set with the parameters duty, edge_ns and rclk. The
parameter cycles runs that many clock cycles after en and takes the last 96 codes instead of the
first 96 after valid.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from loop import Loop, weighted_mean  # noqa: E402
from model import block_parameters, noise_seed  # noqa: E402
from waves import cosim_skews, crossings, read_wrdata, run_ngspice, run_statistics  # noqa: E402
from device_count import count, read_subcircuits  # noqa: E402
from fingers import merge  # noqa: E402

PERIOD = 1 / 2.816e6
CODES = 96
CLOCK_START = 1e-6
EN_CYCLES = 3
EDGE_PIECES = 8
CLOCK_PIECES = 2
# breakpoints held on the high clock after each rising edge, where lat, the comparators, the
# rotator and the logic's pointer switch
LATCH_HOLDS = [k * 1e-9 for k in range(1, 10)]
SUPPLY_RAMP = 1e-6
SUPPLY_PIECES = 100
TOP_FILES = ["spandel_core.spice", "int1.spice", "int2.spice", "quantizer.spice", "ctrl_cosim.spice"]
THERM = [f"t{j}" for j in range(7)]
DAC1 = [f"xcore.r{j}" for j in range(7)]
SUMMING = {"sum1": ("xcore.xint1.sump", "xcore.xint1.sumn"), "sum2": ("xcore.xint2.sump", "xcore.xint2.sumn")}
SAVED = (["en", "clk_logic", "valid", "int_rst", "code0", "code1", "code2", "y1p", "y1n", "y2p", "y2n"]
         + THERM + DAC1 + ["xcore.ph2", "vcm", "vcmi", "xcore.rst", "xcore.rstb"]
         + [node for pair in SUMMING.values() for node in pair])
# mid-ph2: ph2 starts a few ns after clk_logic falls and lasts about 165 ns
MID_PH2 = 90e-9
# summing nodes and output common modes are read this long before ph2 falls, with the OTAs settled
PH2_END = 1e-9
# the drift of a common mode is the slope of a line through its last samples, one a cycle
DRIFT_CYCLES = 20
# vcm counts as settled within this of its value at the end of the run
VCM_SETTLED = 1e-3
# the logic's lag behind the analog time after a rejected step, at most its own 10 ps output delay;
# its inputs settle nanoseconds before the clk_logic edge that samples them
COSIM_SKEW = 10e-12


def en_phase(dcin, duty=0.5, edge=0.5e-9):
    """Start of the en edge after the start of a rising clk edge, in periods, different for each
    DC input (R7). At dcin = 0.5 en rises 1 ns after the falling edge ends, the latest phase for
    the clock gate, which then waits a whole period for the next falling edge."""
    latest = duty + (edge + 1e-9) / PERIOD
    return (latest + 0.55 * (dcin - 0.5)) % 1


def local_tops(folder):
    """Copies of the top levels for a run folder. ngspice lowers the case of d_cosim's sim_args, so
    the logic image is linked into the folder and named by a relative path."""
    image = ROOT / "build" / "rtl" / "spandel_ctrl_cosim.vvp"
    if not image.exists():
        raise FileNotFoundError(f"{image} is missing: run make rtl")
    link = folder / "ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    paths = []
    for name in TOP_FILES:
        text = (ROOT / "top" / name).read_text()
        text = text.replace("$ROOT/build/rtl/spandel_ctrl_cosim.vvp", "ctrl.vvp")
        text = text.replace("$ROOT", str(ROOT))
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths


def ramp(time, duration, low, high, pieces=EDGE_PIECES):
    """PWL points of a ramp drawn in straight pieces. Each corner is a breakpoint, which keeps the
    time step from growing across the moment the circuit switches. A clock edge drawn as one piece
    let the step grow to 0.8 ns, Newton diverged to NaN and the run stopped. Each breakpoint also
    cuts the next step to a tenth of the piece, so the clock's edges, which come twice a cycle,
    are drawn in CLOCK_PIECES pieces: eight cost a sixth of the run's time points."""
    return [f"{time + duration * k / pieces:.12e} {low + (high - low) * k / pieces:.6g}"
            for k in range(pieces + 1)]


def clock_pwl(vdd, start, stop, edge=0.5e-9, duty=0.5):
    """Bench clock as an explicit PWL, high for duty * PERIOD from the start of each rising edge.
    lat rises 3 to 8 ns after the edge, in a quiet stretch of the circuit, and a time step that
    grows across it lets Newton diverge as in doc/failures/dc-clock-breakpoint.md, so the high
    level carries a breakpoint every nanosecond there."""
    points = ["0 0"]
    time = start
    while time < stop:
        holds = [f"{time + edge + hold:.12e} {vdd:.6g}" for hold in LATCH_HOLDS]
        points += (ramp(time, edge, 0, vdd, CLOCK_PIECES) + holds
                   + ramp(time + duty * PERIOD, edge, vdd, 0, CLOCK_PIECES))
        time += PERIOD
    return "pwl(" + " ".join(points) + ")"


def en_time(dcin, duty=0.5, edge=0.5e-9):
    return CLOCK_START + (EN_CYCLES + en_phase(dcin, duty, edge)) * PERIOD


def deck(header, netlist, tops, vdd, dcin, stop, clock=(0.5, 0.5e-9, 50)):
    duty, edge, rclk = clock
    enable = " ".join(["0 0"] + ramp(en_time(dcin, duty, edge), 0.5e-9, 0, vdd))
    includes = "\n".join(f".include {path}" for path in tops)
    therm = " ".join(f"t{j}" for j in range(7))
    saved = " ".join(f"v({name})" for name in SAVED)
    return f"""* spandel whole circuit, dc input {dcin} FS
.include {header}
.include {netlist}
{includes}

* supply ramp and bench bias
vsup vdd 0 pwl({" ".join(ramp(0, SUPPLY_RAMP, 0, vdd, SUPPLY_PIECES))})
iib vdd ibias 10u

* clock through {rclk:g} Ohm with {edge * 1e9:g} ns edges, enable through 50 Ohm with a 0.5 ns edge
vclk clks 0 {clock_pwl(vdd, CLOCK_START, stop, edge, duty)}
rclk clks clk {rclk:g}
ven ens 0 pwl({enable})
ren ens en 50

* differential dc input about vdd/2, through 100 Ohm
bvip vips 0 v=v(vdd)*(0.5+{dcin / 2})
bvin vins 0 v=v(vdd)*(0.5-{dcin / 2})
rvip vips vinp 100
rvin vins vinn 100

xcore vinp vinn clk en ibias clk_logic int_rst ptr0 ptr1 ptr2 {therm} y1p y1n y2p y2n vcm vcmi vdd 0 spandel_core
xctrl clk_logic en {therm} int_rst int_rstb ptr0 ptr1 ptr2 ptr0b ptr1b ptr2b code0 code1 code2 valid vdd 0 ctrl_cosim

* the long run is integrated at reltol 1e-3: y1 and y2 agree with reltol 1e-4 within 0.1 mV
.option reltol=1e-3 maxord=2

.control
* ngspice sets trtol to 1 when XSPICE devices are present and ignores .option trtol
set xtrtol=3
save {saved}
tran 20n {stop:.6e}
wrdata waves.txt {saved}
rusage all

.endc
.end
"""


def sample_codes(time, waves, vdd, count=CODES, last=False):
    """Codes at the rising clk_logic edges after valid rises, the first count of them or with last
    the final count, the time valid rose and how many edges after valid were passed over."""
    half = vdd / 2
    valid_rise = crossings(time, waves["valid"], half, rising=True)
    if len(valid_rise) == 0:
        raise ValueError("valid never rose")
    edges = crossings(time, waves["clk_logic"], half, rising=True)
    edges = edges[(edges > valid_rise[0]) & (edges < time[-1])]
    if len(edges) < count:
        raise ValueError(f"only {len(edges)} clk_logic edges after valid, {count} needed")
    skipped = len(edges) - count if last else 0
    codes = []
    for edge in edges[skipped:skipped + count]:
        index = min(np.searchsorted(time, edge), len(time) - 1)
        bits = [waves[f"code{b}"][index] > half for b in range(3)]
        codes.append(sum(int(bit) << b for b, bit in enumerate(bits)))
    return np.array(codes), valid_rise[0], skipped


def ph2_ends(time, ph2, vdd, start=0.0):
    """Moments PH2_END before each falling ph2 edge after start."""
    falls = crossings(time, ph2, vdd / 2, rising=False)
    moments = falls[falls > start] - PH2_END
    return moments[moments > time[0]]


def drift(samples, cycles=DRIFT_CYCLES):
    """Value at the last sample and slope a cycle of a line fitted to the last cycles samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < cycles:
        raise ValueError(f"{samples.size} samples, at least {cycles} needed for the drift")
    tail = samples[-cycles:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("a sample of the drift is not a number")
    slope, intercept = np.polyfit(np.arange(cycles), tail, 1)
    return float(intercept + slope * (cycles - 1)), float(slope)


def common_modes(time, waves, vdd, start):
    """Common mode of each integrator's summing nodes at the end of every ph2 after start: for
    each of SUMMING its value at the end of the run, its distance from vcmi there and its slope
    a cycle, all in V."""
    moments = ph2_ends(time, waves["xcore.ph2"], vdd, start)
    reference, _ = drift(np.interp(moments, time, waves["vcmi"]))
    figures = {}
    for name, (plus, minus) in SUMMING.items():
        samples = np.interp(moments, time, (waves[plus] + waves[minus]) / 2)
        end, slope = drift(samples)
        figures[name] = (end, end - reference, slope)
    return figures


def output_common_modes(time, waves, vdd, start):
    """Mean of each OTA's output common mode less vcm over the last DRIFT_CYCLES ends of ph2 (V)."""
    moments = ph2_ends(time, waves["xcore.ph2"], vdd, start)[-DRIFT_CYCLES:]
    if len(moments) < DRIFT_CYCLES:
        raise ValueError(f"only {len(moments)} ends of ph2 for the output common modes")
    offsets = {}
    for name in ("y1", "y2"):
        common = (waves[f"{name}p"] + waves[f"{name}n"]) / 2 - waves["vcm"]
        offsets[name] = float(np.mean(np.interp(moments, time, common)))
    return offsets


def vcm_settling(time, waves, vdd, start):
    """Cycles from the first end of ph2 after start until vcm stays within VCM_SETTLED of its
    value at the end of the run, and the cycle in which the integrators are released, both
    counted on the ends of ph2."""
    moments = ph2_ends(time, waves["xcore.ph2"], vdd, start)
    samples = np.interp(moments, time, waves["vcm"])
    final, _ = drift(samples)
    outside = np.nonzero(np.abs(samples - final) > VCM_SETTLED)[0]
    settled = 0 if len(outside) == 0 else int(outside[-1]) + 1
    release = crossings(time, waves["int_rst"], vdd / 2, rising=False)
    if len(release) == 0:
        raise ValueError("the integrators were never released")
    return settled, int(np.searchsorted(moments, release[0]))


def dwa_errors(time, waves, vdd):
    """Cycles in which DAC1's inputs differ from the thermometer code rotated by the reference
    pointer, which starts at 0 on release and adds each cycle's code. Returns (errors, cycles)."""
    half = vdd / 2
    release = crossings(time, waves["int_rst"], half, rising=False)
    if len(release) == 0:
        raise ValueError("the integrators were never released")
    falls = crossings(time, waves["clk_logic"], half, rising=False)
    samples = falls[(falls > release[0])] + MID_PH2
    samples = samples[samples < time[-1]]
    if len(samples) < 8:
        raise ValueError("too few cycles after release to check the rotation")
    pointer, errors = 0, 0
    for moment in samples:
        index = min(np.searchsorted(time, moment), len(time) - 1)
        therm = np.array([waves[name][index] > half for name in THERM])
        dac = np.array([waves[name][index] > half for name in DAC1])
        if not np.array_equal(dac, np.roll(therm, pointer)):
            errors += 1
        pointer = (pointer + int(therm.sum())) % 7
    return errors, len(samples)


def peaks(time, values, clk_logic, vdd, start):
    """Largest settled value (at the end of ph2, just before clk_logic rises) and largest value
    at any time, both after start."""
    edges = crossings(time, clk_logic, vdd / 2, rising=True)
    edges = edges[edges > start]
    if len(edges) == 0:
        raise ValueError("no clk_logic edge after valid")
    # 2 ns ahead of the edge, before ph2 opens
    index = np.clip(np.searchsorted(time, edges - 2e-9) - 1, 0, len(time) - 1)
    settled = float(np.max(np.abs(values[index])))
    excursion = float(np.max(np.abs(values[time > start])))
    return settled, excursion


def merged_netlist(netlist, folder):
    """The cells with the extracted fingers merged (benches/fingers.py), written into the run
    folder, and the transistor counts before and after."""
    text, before, after = merge(Path(netlist).read_text())
    path = folder / "cells_merged.spice"
    path.write_text(text)
    return path, before, after


def transistors(paths):
    """Kit transistors of the analog core and the logic's drivers in the deck."""
    circuits = read_subcircuits(Path(p).read_text() for p in paths)
    return count("spandel_core", circuits) + count("ctrl_cosim", circuits)


def model_mean(parameters, dcin, codes_skipped, seed=1):
    """The loop model on this corner's block parameters at the same input, the same number of
    cycles after release."""
    loop = Loop(parameters, seed=seed)
    codes, _, _ = loop.run(np.full(codes_skipped + CODES, dcin * parameters.vdd))
    return weighted_mean(codes[codes_skipped:])


def clock_settings(environ):
    """Duty cycle, edge time (s) and source resistance (Ohm) of the bench clock."""
    duty = float(environ.get("SIGNOFF_DUTY", 0.5))
    edge = float(environ.get("SIGNOFF_EDGE_NS", 0.5)) * 1e-9
    rclk = float(environ.get("SIGNOFF_RCLK", 50))
    if not (0.2 <= duty <= 0.8 and 0.1e-9 <= edge <= 5e-9 and 0 < rclk <= 10e3):
        raise ValueError(f"clock out of range: duty {duty}, edge {edge} s, rclk {rclk} Ohm")
    return duty, edge, rclk


def release_edges(time, waves, vdd):
    """Fall time of rst and rise time of rstb (10 to 90 %) as int_rst releases the integrators,
    and the delay from rst to rstb at mid-rail, all in s."""
    release = crossings(time, waves["int_rst"], vdd / 2, rising=False)
    if len(release) == 0:
        raise ValueError("the integrators were never released")

    def edge(values, rising):
        times = [crossings(time, values, fraction * vdd, rising) for fraction in (0.1, 0.5, 0.9)]
        times = [moments[moments > release[0] - 1e-9][:1] for moments in times]
        if any(len(moment) == 0 for moment in times):
            raise ValueError("the reset edge was not found")
        low, middle, high = (float(moment[0]) for moment in times)
        return abs(high - low), middle
    fall, rst_middle = edge(waves["xcore.rst"], False)
    rise, rstb_middle = edge(waves["xcore.rstb"], True)
    return fall, rise, rstb_middle - rst_middle


def run_length(environ, dcin, clock):
    """Stop time of the run, and whether the codes are the last ones rather than the first after
    valid. The default covers wake-up and 96 codes with some cycles to spare."""
    cycles = environ.get("SIGNOFF_CYCLES")
    if cycles is None:
        return CLOCK_START + (EN_CYCLES + 2) * PERIOD + 6e-6 + (CODES + 4) * PERIOD, False
    cycles = int(float(cycles))
    if cycles < CODES + 20:
        raise ValueError(f"cycles {cycles}: at least {CODES + 20} needed for wake-up and 96 codes")
    duty, edge, _ = clock
    return en_time(dcin, duty, edge) + (cycles + 0.5) * PERIOD, True


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dcin = float(os.environ["SIGNOFF_DCIN"])
    clock = clock_settings(os.environ)
    stop, last = run_length(os.environ, dcin, clock)

    # the model's own block simulations at this corner come first, so a failing one costs little
    blocks = folder / "model"
    blocks.mkdir(exist_ok=True)
    parameters, cpu = block_parameters(header, netlist, blocks, vdd, float(os.environ["SIGNOFF_TEMP"]))
    seed = noise_seed(os.environ)

    netlist, extracted, merged = merged_netlist(netlist, folder)
    tops = local_tops(folder)
    devices = transistors([netlist] + tops)
    path = folder / "dc.sp"
    path.write_text(deck(header, netlist, tops, vdd, dcin, stop, clock))
    cpu += run_ngspice(path, folder / "dc.log", cosim_skew=COSIM_SKEW)
    log = (folder / "dc.log").read_text()
    steps = run_statistics(log)
    skews = cosim_skews(log)
    time, waves = read_wrdata(folder / "waves.txt", SAVED)

    en_rise = crossings(time, waves["en"], vdd / 2, rising=True)[0]
    codes, valid_time, skipped = sample_codes(time, waves, vdd, last=last)
    mean = weighted_mean(codes)
    settled1, excursion1 = peaks(time, waves["y1p"] - waves["y1n"], waves["clk_logic"], vdd, valid_time)
    settled2, excursion2 = peaks(time, waves["y2p"] - waves["y2n"], waves["clk_logic"], vdd, valid_time)
    # two cycles from release to valid
    model = model_mean(parameters, dcin, 2 + skipped, seed)

    errors, cycles = dwa_errors(time, waves, vdd)
    release = crossings(time, waves["int_rst"], vdd / 2, rising=False)[0]
    summing = common_modes(time, waves, vdd, release)
    outputs = output_common_modes(time, waves, vdd, release)
    vcm_cycles, release_cycle = vcm_settling(time, waves, vdd, en_rise)
    rst_fall, rstb_rise, rst_skew = release_edges(time, waves, vdd)

    print(f"codes = {len(codes)}")
    print(f"dwa_cycles = {cycles}")
    print(f"dwa_errors = {errors}")
    print("code_list: " + " ".join(str(c) for c in codes))
    print(f"mean_code = {mean:.6f}")
    print(f"valid_us = {(valid_time - en_rise) * 1e6:.4f}")
    print(f"code_error_pct = {abs(mean - dcin) * 100:.4f}")
    print(f"model_mean_code = {model:.6f}")
    print(f"model_error_pct = {abs(mean - model) * 100:.4f}")
    print(f"y1_peak_v = {settled1:.4f}")
    print(f"y2_peak_v = {settled2:.4f}")
    print(f"y1_excursion_v = {excursion1:.4f}")
    print(f"y2_excursion_v = {excursion2:.4f}")
    print(f"codes_skipped = {skipped}")
    for name, (end, offset, slope) in summing.items():
        print(f"{name}_cm_v = {end:.5f}")
        print(f"{name}_cm_error_mv = {abs(offset) * 1e3:.3f}")
        print(f"{name}_cm_slope_mv = {slope * 1e3:.4f}")
        print(f"{name}_cm_drift_mv = {abs(slope) * 1e3:.4f}")
    print(f"y1_cm_mv = {outputs['y1'] * 1e3:.2f}")
    print(f"y2_cm_mv = {outputs['y2'] * 1e3:.2f}")
    print(f"vcm_settle_cycles = {vcm_cycles}")
    print(f"release_cycle = {release_cycle}")
    print(f"rst_fall_ns = {rst_fall * 1e9:.3f}")
    print(f"rstb_rise_ns = {rstb_rise * 1e9:.3f}")
    print(f"rstb_after_rst_ns = {rst_skew * 1e9:.3f}")
    print(f"transistors = {devices}")
    print(f"fingers_merged = {extracted - merged}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"time_points = {steps['accepted']}")
    print(f"rejected_points = {steps['rejected']}")
    print(f"newton_iterations = {steps['iterations']}")
    print(f"cosim_reversals = {len(skews)}")
    print(f"cosim_skew_ps = {max(skews, default=0) * 1e12:.2f}")


if __name__ == "__main__":
    main()
