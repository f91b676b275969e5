#!/usr/bin/env python3
"""The stock OpenROAD flow on spandel_ctrl, then timing of the routed block at each library corner alone; setup and hold slack are the worse of the two corners."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BASE = "ihp-sg13g2/spandel_ctrl/base"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# one corner a session, so that no corner's latency mixes with another's;
# sta::max_fanout_violation_count and port filters crash here (signal 11), so loads are counted in the database
TIMING = """\
read_liberty {library}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 6]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
set over 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  set loads 0
  foreach iterm [$net getITerms] {{ if {{[$iterm isInputSignal]}} {{ incr loads }} }}
  foreach bterm [$net getBTerms] {{ if {{[$bterm getIoType] eq "OUTPUT"}} {{ incr loads }} }}
  if {{$loads > 8}} {{ incr over }}
}}
puts "fanout_violations = $over"
puts "antenna_violations = [check_antennas]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
"""

SESSION_FIGURES = ("setup_slack", "hold_slack", "slew_violations", "capacitance_violations", "fanout_violations", "antenna_violations")


def parse_session(text):
    """The figures that one timing session printed, each exactly once."""
    found = {}
    for name in SESSION_FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times, expected once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} = {values[0]}: no constrained path")
    for name in SESSION_FIGURES[2:]:
        if not found[name].is_integer() or found[name] < 0:
            raise ValueError(f"{name} = {found[name]} is not a count")
    return found


def route_drc_errors(metrics):
    """Detailed routing's final DRC count, from the route stage's metrics."""
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ValueError(f"detailedroute__route__drc_errors is {value!r}")
    return value


def figures(drc_errors, sessions):
    """The worse of both corners for setup and for hold, and every violation of both."""
    corners = [sessions[corner] for corner in LIBRARIES]
    violations = drc_errors + sum(int(session[name]) for session in corners for name in SESSION_FIGURES[2:])
    return {
        "violations": violations,
        "setup_slack_ns": min(session["setup_slack"] for session in corners),
        "hold_slack_ns": min(session["hold_slack"] for session in corners),
    }


def run(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, text=True)
    if result.returncode:
        sys.stdout.write("".join(Path(log).read_text().splitlines(True)[-30:]))
        raise RuntimeError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    work = ROOT / "build/flow"
    results = work / "results" / BASE
    folder = Path(os.environ.get("SIGNOFF_DIR", work)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # start clean, so that a failed step never leaves an older layout to be timed
    run(["flow/run.sh", "clean_all"], folder / "flow_clean.log")
    run(["flow/run.sh"], folder / "flow.log")

    metrics = json.loads((work / "logs" / BASE / "5_2_route.json").read_text())
    platform = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib"
    sessions = {}
    for corner, library in LIBRARIES.items():
        script = folder / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(library=platform / library, results=results, sdc=ROOT / "flow/constraint.sdc"))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", script], folder / f"timing_{corner}.log")
        sessions[corner] = parse_session(text)
        print(f"{corner}: " + ", ".join(f"{name} {value:g}" for name, value in sessions[corner].items()))

    print(f"route_drc_errors = {route_drc_errors(metrics)}")
    for name, value in figures(route_drc_errors(metrics), sessions).items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
