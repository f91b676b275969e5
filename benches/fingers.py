"""Parallel fingers of an extracted netlist merged into one kit device each.

Magic's LVS extraction writes every finger of a multi-finger transistor as its own instance, so the
extracted OTA holds 119 transistors where its schematic holds 41, and each costs the same model
evaluation at every Newton iteration. Fingers with the same four nets, model, length and finger
width become one instance with ng set to their number, the summed width and the summed junction
areas and perimeters. The kit's PSP wrapper takes w as the total width and ng as the finger count,
so the merged device carries the same current and charge as its fingers.
"""

import re
import sys

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "pd", "as", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse(words):
    """Nets, model and parameters of one extracted kit MOS instance, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in KIT_MOS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"{words[0]}: unexpected word {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    # schematic devices get their junctions from w and ng, and m= copies share one instance
    if "as" not in params or "m" in params:
        return None
    missing = [key for key in ("w", "l") + JUNCTIONS if key not in params]
    if missing:
        raise ValueError(f"{words[0]}: no {', '.join(missing)}")
    if int(params.get("ng", "1")) != 1:
        return None
    return words[0], words[1:5], words[5], params


def merge(text):
    """The netlist with the parallel fingers of each extracted device merged, and the number of
    transistor instances before and after."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    output, groups = [], {}
    before = after = 0
    circuit = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            circuit = words[1] if len(words) > 1 else None
        elif words and words[0].lower() == ".ends":
            circuit = None
        device = parse(words)
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        before += 1
        # drain and source are interchangeable, so a finger drawn the other way round joins too
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTIONS + ("w",)))
        # nets are local to their subcircuit, so fingers only join within one
        key = (circuit, drain, gate, source, bulk, model, number(params["w"]), rest)
        if key not in groups:
            groups[key] = (name, [])
            output.append(key)
            after += 1
        groups[key][1].append(params)
    merged = []
    for item in output:
        if isinstance(item, str):
            merged.append(item)
            continue
        _, drain, gate, source, bulk, model, width, rest = item
        name, fingers = groups[item]
        sums = {k: sum(number(p[k]) for p in fingers) for k in JUNCTIONS}
        fixed = " ".join(f"{k}={v}" for k, v in rest if k != "ng")
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width * len(fingers):.6g} "
                      f"ng={len(fingers)} " + " ".join(f"{k}={v:.6g}" for k, v in sums.items())
                      + (f" {fixed}" if fixed else ""))
    return "\n".join(merged) + "\n", before, after


if __name__ == "__main__":
    text, before, after = merge(open(sys.argv[1]).read())
    sys.stdout.write(text)
    print(f"* {before} extracted transistors merged into {after}", file=sys.stderr)
