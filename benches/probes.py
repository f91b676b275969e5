"""Loop-gain probe points inside the OTA, found in whatever netlist is simulated.

The loop-gain decks break the common-mode loop inside the CMFB capacitors (between the kit model's
series resistor and its plate). An extracted OTA renumbers its devices, so the capacitors are found
by the nets on their plates, which extraction keeps.
"""

import re

# plates (top, bottom) of each probed capacitor in the ota subcircuit, by role
CMFB_PLATES = {
    "sense_p": ("cmc", "outp"),
    "sense_n": ("cmc", "outn"),
    "charge_p": ("sharep", "charp"),
    "charge_n": ("sharen", "charn"),
}


def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined, in lower case."""
    joined = re.sub(r"\n\+", " ", text.lower())
    inside, lines = False, []
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0] == ".ends":
            return lines
        if inside and not line.startswith("*"):
            lines.append(words)
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name} in the netlist")


def cmfb_capacitors(text, cell="ota"):
    """Instance name of each CMFB capacitor, by role, from the plates it joins."""
    found = {}
    for words in subcircuit_lines(text, cell):
        if len(words) < 4 or not words[0].startswith("x") or words[3] != "cap_cmim":
            continue
        plates = (words[1], words[2])
        for role, wanted in CMFB_PLATES.items():
            if plates == wanted:
                if role in found:
                    raise ValueError(f"two capacitors from {wanted[0]} to {wanted[1]} in {cell}")
                found[role] = words[0]
    missing = sorted(set(CMFB_PLATES) - set(found))
    if missing:
        raise ValueError(f"no capacitor for {', '.join(missing)} in {cell}")
    return found
