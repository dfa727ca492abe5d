#!/usr/bin/env python3
"""Reads the extracted array and prints every plate's capacitance to top in units, and the MSB's extra coupling."""
import re
import sys

CAP_AREA_FF = 1.5       # per um^2, typical
CAP_EDGE_FF = 0.04      # per um of perimeter
MSB_BUDGET_FF = 1.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
PLATE = re.compile(r"^(b\d+|bt)$")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX[match.group(2)]
    return float(match.group(1)) * scale


def cdac_lines(text):
    """The element lines of the cdac subcircuit of a flat netlist, continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines = []
    inside = False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "cdac"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise ValueError("no cdac subcircuit")
    return lines


def read_array(text):
    """Units and capacitance to top of every plate, from the cdac subcircuit of a flat netlist."""
    lines = cdac_lines(text)

    plates = {}
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and "cap_cmim" in words:
            top, bottom = words[1], words[2]
            params = dict(word.lower().split("=", 1) for word in words[words.index("cap_cmim") + 1:] if "=" in word)
            width, length = number(params["w"]) * 1e6, number(params["l"]) * 1e6
            copies = number(params.get("m", "1"))
            if top == "top" and PLATE.match(bottom):
                plate = plates.setdefault(bottom, {"units": 0, "mim": 0.0, "wiring": 0.0})
                plate["units"] += copies
                plate["mim"] += copies * (CAP_AREA_FF * width * length + CAP_EDGE_FF * 2 * (width + length))
        elif name.startswith("c") and len(words) >= 4:
            ends = {words[1], words[2]}
            value = number(words[3]) * 1e15
            if "top" in ends and len(ends) == 2:
                other = (ends - {"top"}).pop()
                if PLATE.match(other):
                    plates.setdefault(other, {"units": 0, "mim": 0.0, "wiring": 0.0})["wiring"] += value
    if not any(plate["units"] for plate in plates.values()):
        raise ValueError("no unit capacitor on top")
    return plates


def weights(plates):
    """Unit from the plates below the MSB, every plate's weight in units, and the MSB's extra coupling."""
    msb = max((name for name in plates if name != "bt"), key=lambda name: int(name[1:]))
    lower = [plate for name, plate in plates.items() if name != msb]
    lower_units = sum(plate["units"] for plate in lower)
    if lower_units == 0:
        raise ValueError("no plate below the MSB")
    unit = sum(plate["mim"] + plate["wiring"] for plate in lower) / lower_units
    table = {name: (plate["units"], plate["mim"] + plate["wiring"], (plate["mim"] + plate["wiring"]) / unit)
             for name, plate in plates.items()}
    msb_total = table[msb][1]
    return msb, unit, table, msb_total - plates[msb]["units"] * unit


def order(name):
    return -1 if name == "bt" else int(name[1:])


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/cdac.spice"
    try:
        with open(path) as handle:
            plates = read_array(handle.read())
        msb, unit, table, msb_outside = weights(plates)
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"cdac_weights: {path}: {error}", file=sys.stderr)
        return 2
    print(f"{'plate':6} {'units':>6} {'to_top_fF':>10} {'weight':>9}")
    for name in sorted(table, key=order, reverse=True):
        units, total, weight = table[name]
        print(f"{name:6} {units:6.0f} {total:10.3f} {weight:9.3f}")
    print(f"unit_fF = {unit:.4f}")
    print(f"msb_outside_ff = {msb_outside:.3f}")
    # a shortfall moves the MSB weight as much as extra coupling does, so both count
    if abs(msb_outside) >= MSB_BUDGET_FF:
        print(f"cdac_weights: {msb} couples {msb_outside:.3f} fF to top outside its units, budget {MSB_BUDGET_FF} fF",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
