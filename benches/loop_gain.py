"""Loop-gain deck of an integrator, run on the OTA netlist that is being signed off.

Usage (a signoff command bench): python3 benches/loop_gain.py benches/int1_ac.sp
The deck names the CMFB capacitors as in the schematic (xota.xccp, xota.xccn, xota.xcsp,
xota.xcsn); they are renamed here to the instances that join the same plates in
$SIGNOFF_NETLIST, which holds the extracted OTA once it is drawn. The deck's figures are printed.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from probes import cmfb_capacitors  # noqa: E402
from waves import run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_NAMES = {"sense_p": "xccp", "sense_n": "xccn", "charge_p": "xcsp", "charge_n": "xcsn"}
FIGURES = ("ota_ua", "gain_db", "pm_deg", "cm_pm_deg", "ugf_mhz")
FIGURE_LINE = re.compile(r"^(?P<name>[a-z_0-9]+) = (?P<value>[-+0-9.eE]+)\s*$")


def rename_probes(deck, found):
    """Point every reference to a CMFB capacitor inside xota at the netlist's own instance."""
    for role, schematic in SCHEMATIC_NAMES.items():
        deck = re.sub(rf"\bxota\.{schematic}\.", f"xota.{found[role]}.", deck)
    return deck


def compose(deck_path, header, netlist):
    lines = Path(deck_path).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    found = cmfb_capacitors(Path(netlist).read_text())
    body = rename_probes(body, found).replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def figures(log_text):
    """The deck's figures, each printed once as 'name = value'."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match["name"] in FIGURES:
            values[match["name"]] = float(match["value"])
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"the deck printed no {', '.join(missing)}")
    return values


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: loop_gain.py DECK")
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "loop_gain.sp"
    deck.write_text(compose(argv[1], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    run_ngspice(deck, folder / "loop_gain.log")
    for name, value in figures((folder / "loop_gain.log").read_text()).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
