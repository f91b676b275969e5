"""Whole-circuit DC run: supply ramp, en, 96 codes after valid, and the loop model at the same input.

Runs as a signoff command bench. Prints valid_us, code_error_pct, model_error_pct, y1_peak_v,
y2_peak_v, cpu_s, the simulator's step counts and how often and how far the logic ran ahead of the
analog time. The clock's duty cycle, edge time and source
resistance can be set with the parameters duty, edge_ns and rclk.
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
SUPPLY_RAMP = 1e-6
SUPPLY_PIECES = 100
TOP_FILES = ["spandel_core.spice", "int1.spice", "int2.spice", "quantizer.spice", "ctrl_cosim.spice"]
THERM = [f"t{j}" for j in range(7)]
DAC1 = [f"xcore.r{j}" for j in range(7)]
SAVED = ["en", "clk_logic", "valid", "int_rst", "code0", "code1", "code2", "y1p", "y1n", "y2p", "y2n"] + THERM + DAC1
# mid-ph2: ph2 starts a few ns after clk_logic falls and lasts about 165 ns
MID_PH2 = 90e-9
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
    """Bench clock as an explicit PWL, high for duty * PERIOD from the start of each rising edge."""
    points = ["0 0"]
    time = start
    while time < stop:
        points += (ramp(time, edge, 0, vdd, CLOCK_PIECES)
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


def sample_codes(time, waves, vdd, count=CODES):
    """Codes at the rising clk_logic edges after valid rises, and the time valid rose."""
    half = vdd / 2
    valid_rise = crossings(time, waves["valid"], half, rising=True)
    if len(valid_rise) == 0:
        raise ValueError("valid never rose")
    edges = crossings(time, waves["clk_logic"], half, rising=True)
    edges = edges[edges > valid_rise[0]]
    if len(edges) < count:
        raise ValueError(f"only {len(edges)} clk_logic edges after valid, {count} needed")
    codes = []
    for edge in edges[:count]:
        index = min(np.searchsorted(time, edge), len(time) - 1)
        bits = [waves[f"code{b}"][index] > half for b in range(3)]
        codes.append(sum(int(bit) << b for b, bit in enumerate(bits)))
    return np.array(codes), valid_rise[0]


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


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dcin = float(os.environ["SIGNOFF_DCIN"])
    clock = clock_settings(os.environ)
    stop = CLOCK_START + (EN_CYCLES + 2) * PERIOD + 6e-6 + (CODES + 4) * PERIOD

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
    codes, valid_time = sample_codes(time, waves, vdd)
    mean = weighted_mean(codes)
    settled1, excursion1 = peaks(time, waves["y1p"] - waves["y1n"], waves["clk_logic"], vdd, valid_time)
    settled2, excursion2 = peaks(time, waves["y2p"] - waves["y2n"], waves["clk_logic"], vdd, valid_time)
    # two cycles from release to valid
    model = model_mean(parameters, dcin, 2, seed)

    errors, cycles = dwa_errors(time, waves, vdd)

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
