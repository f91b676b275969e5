"""Write doc/crossings.md from the tables of the make crossings runs.

Usage: python3 benches/crossings_doc.py RUNS_FOLDER STATUS_FILE > doc/crossings.md
STATUS_FILE has one line a case, 'NAME: exit CODE (ARGUMENTS) on COMMIT', as make crossings writes
it; the commit is the one checked out when the case started.
"""

import re
import sys
from pathlib import Path

STATUS = re.compile(r"^(?P<name>[a-z0-9_]+): exit (?P<code>\d+) \((?P<arguments>.*)\) on (?P<commit>[0-9a-f]{7,40})$")


def read_status(path):
    entries = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = STATUS.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable status line {line!r}")
        entries.append((match["name"], int(match["code"]), match["arguments"], match["commit"]))
    if not entries:
        raise ValueError(f"{path}: no crossing was run")
    return entries


def section(folder, name, code, arguments, commit):
    table = Path(folder) / name / "spec" / "table.md"
    if not table.exists():
        raise FileNotFoundError(f"{table} is missing: the {name} run left no table")
    rows = table.read_text().strip()
    if rows.count("\n") < 2:
        raise ValueError(f"{table} holds no row")
    verdict = "finished" if code == 0 else f"exited with {code}"
    return (f"## {name}\n\n`signoff sim benches/crossings.toml ... {arguments}` on {commit}, {verdict}. "
            f"Schematic unless a row says otherwise.\n\n{rows}\n")


def document(folder, status):
    parts = ["# Crossings\n",
             "Written by benches/crossings_doc.py from the tables of `make crossings` "
             "(build/crossings); do not edit by hand. Each section is one case of the status file; a "
             "case of make crossings that the file does not list was not run for it. Sections named "
             "after a crossing hold one condition each, with the shortest bench of every block, where "
             "the thresholds take 2 mismatch samples. The "
             "sections named q30_ run the quantizer again with 30 samples, and the sections named dc_ "
             "are whole-circuit runs of the dc bench. A mean +- 3 sigma from 2 samples is a rough "
             "figure, so a threshold row is judged by the 30-sample run where there is one.\n",
             "signoff sim judges every row of a bench at the condition that it is given. The "
             "ota_swing rows are each written for one supply (ota1_swing and ota2_swing at 1.2 V, "
             "the _low rows at 1.08 V, the _high rows at 1.32 V), so at a 1.08 V crossing "
             "ota1_swing and ota1_swing_high print as missed against limits that are not set for "
             "that supply, and the run exits with 1. CI holds each of those rows at its own "
             "supply, at both temperatures and every corner.\n"]
    for name, code, arguments, commit in read_status(status):
        parts.append(section(folder, name, code, arguments, commit))
    return "\n".join(parts)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: crossings_doc.py RUNS_FOLDER STATUS_FILE")
    sys.stdout.write(document(argv[1], argv[2]))


if __name__ == "__main__":
    main(sys.argv)
