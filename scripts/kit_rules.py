#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from typing import NamedTuple, Optional

import klayout.db as db


class WideRule(NamedTuple):
    space: float  # um, at least
    width: float  # um, applies beside a line wider than this
    run: float  # um, applies over a parallel run longer than this


# RULE VALUES
M1_E = WideRule(space=0.22, width=0.3, run=1.0)
MN_E = WideRule(space=0.24, width=0.39, run=1.0)
WIDE_F = WideRule(space=0.6, width=10.0, run=10.0)
TM2_BR = WideRule(space=5.0, width=5.0, run=50.0)
LU_B_DISTANCE = 20.0  # um

# Spaces up to twice the rule are searched, so a clean layout still shows its closest approach.
SEARCH_FACTOR = 2

# An inscribed 512-gon stays within 0.4 nm of the true circle at 20 um.
CIRCLE_VERTICES = 512
COARSE_VERTICES = 32  # divides CIRCLE_VERTICES

# KIT LAYERS
LAYER_MAP = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
KIT_LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal1": "TopMetal1.drawing",  # no wide-line rule, counts only against an empty cell
    "TopMetal2": "TopMetal2.drawing",
}

WIDE_CHECKS = (
    [("M1.e", "Metal1", M1_E)]
    + [(f"M{n}.e", f"Metal{n}", MN_E) for n in range(2, 6)]
    + [(f"M{n}.f", f"Metal{n}", WIDE_F) for n in range(1, 6)]
    + [("TM2.bR", "TopMetal2", TM2_BR)]
)


class CannotRun(Exception):
    pass


@dataclass
class Finding:
    rule: str
    checked: str
    violations: int
    worst: Optional[float] = None  # um, smallest space or largest distance
    worst_at: Optional[tuple] = None  # um
    worst_label: str = "smallest space"
    note: str = ""  # printed when there is no worst case


def kit_layers(pdk_root):
    path = os.path.join(pdk_root, LAYER_MAP)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotRun(f"kit layer map not readable: {path} ({error})")
    sources = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = source

    layers = {}
    for key, name in KIT_LAYERS.items():
        if name not in sources:
            raise CannotRun(f"{name} is not in the kit layer map {path}")
        layer, datatype = sources[name].split("@")[0].split("/")
        layers[key] = (int(layer), int(datatype))
    return layers


def load(gds, cell_name):
    if not os.path.isfile(gds):
        raise CannotRun(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise CannotRun(f"GDS not readable: {gds} ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CannotRun(f"cell {cell_name} is not in {gds}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_um(value, dbu):
    return round(value * dbu, 6)


def centre(box, dbu):
    return (to_um(box.center().x, dbu), to_um(box.center().y, dbu))


# WIDE-LINE SPACE

def wide_space(rule_name, layer_name, metal, rule, dbu):
    space = round(rule.space / dbu)
    half_width = round(rule.width / dbu / 2)
    run = round(rule.run / dbu)

    # Opening by half the width keeps only the parts wider than the limit.
    wide = metal.sized(-half_width).sized(half_width)
    wide_edges = wide.edges()

    # A two-layer check of metal against its own wide part misses facing
    # wide lines, because their coincident edges shield each other. So the
    # metal is checked against itself and a pair is kept when one of its
    # edges runs beside the wide part for more than the run limit.
    pairs = metal.space_check(SEARCH_FACTOR * space, False, db.Region.Projection, None, run + 1, None)
    hits = []
    for pair in pairs.each():
        beside = 0
        for edge in (pair.first, pair.second):
            for piece in (db.Edges([edge]) & wide_edges).each():
                beside = max(beside, piece.length())
        if beside > run:
            hits.append((pair.distance(),) + centre(pair.bbox(), dbu))

    checked = (f"{layer_name} space at least {rule.space} um beside a line wider than "
               f"{rule.width} um over a run above {rule.run} um ({wide.count()} wide parts)")
    finding = Finding(rule_name, checked, sum(1 for hit in hits if hit[0] < space),
                      note=f"no space below {SEARCH_FACTOR * rule.space:g} um")
    if hits:
        value, x, y = min(hits)
        finding.worst, finding.worst_at = to_um(value, dbu), (x, y)
    return finding


# LATCH-UP TIE DISTANCE

def circle(radius, vertices):
    points = []
    for step in range(vertices):
        angle = 2 * math.pi * step / vertices
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius, vertices=CIRCLE_VERTICES):
    if radius == 0:
        return nplus - ties
    near = ties.interacting(nplus.sized(radius))
    return nplus - near.minkowski_sum(circle(radius, vertices))


def smallest_cover(nplus, ties, low, high, vertices):
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle, vertices).is_empty():
            high = middle
        else:
            low = middle
    return low, high


def lu_b(layers, dbu):
    wells = layers["NWell"] + layers["PWell.block"]
    nplus = (layers["Activ"] - layers["pSD"] - layers["nSD.block"] - wells).merged()
    ties = ((layers["Activ"] & layers["pSD"]) - wells).merged()
    limit = round(LU_B_DISTANCE / dbu)

    checked = (f"every part of N+ Activ outside NWell and PWell.block within {LU_B_DISTANCE} um of a "
               f"substrate tie, P+ Activ outside them ({nplus.count()} N+ areas, {ties.count()} ties)")
    finding = Finding("LU.b", checked, 0, worst_label="largest distance", note="no N+ Activ outside the wells")
    if nplus.is_empty():
        return finding
    if ties.is_empty():
        finding.violations = nplus.count()
        finding.worst = math.inf
        finding.worst_at = centre(nplus.bbox(), dbu)
        return finding

    # Bisect for the smallest radius whose grown ties cover every N+ area.
    # A 32-gon brackets it first to save time, and its vertices are among
    # the 512-gon's, so its cover holds for the fine bisection too.
    extent = nplus.bbox() + ties.bbox()
    coarse = math.cos(math.pi / COARSE_VERTICES)
    high = math.ceil(math.hypot(extent.width(), extent.height()) / coarse) + 2
    _, high = smallest_cover(nplus, ties, 0, high, COARSE_VERTICES)
    low = max(0, math.floor((high - 1) * coarse) - 2)
    low, high = smallest_cover(nplus, ties, low, high, CIRCLE_VERTICES)
    finding.worst = to_um(high, dbu)
    finding.worst_at = centre(beyond(nplus, ties, low).bbox(), dbu)

    if high > limit:
        finding.violations = nplus.interacting(beyond(nplus, ties, limit)).count()
    return finding


# MEASUREMENT

def measure(gds, cell_name, pdk_root):
    numbers = kit_layers(pdk_root)
    layout, cell = load(gds, cell_name)
    dbu = layout.dbu
    layers = {key: shapes(layout, cell, layer) for key, layer in numbers.items()}
    if all(region.is_empty() for region in layers.values()):
        raise CannotRun(f"cell {cell_name} holds no shapes on " + ", ".join(KIT_LAYERS))

    findings = [lu_b(layers, dbu)]
    for rule_name, layer_name, rule in WIDE_CHECKS:
        findings.append(wide_space(rule_name, layer_name, layers[layer_name], rule, dbu))
    return numbers, findings


def report(gds, cell_name, numbers, findings):
    lines = [f"kit rules on {gds}, cell {cell_name}"]
    lines.append("layers: " + ", ".join(f"{key} {layer}/{datatype}" for key, (layer, datatype) in numbers.items()))
    for finding in findings:
        lines.append(f"{finding.rule:7s} {finding.checked}")
        result = f"{'':7s} violations {finding.violations}"
        if finding.worst is not None:
            x, y = finding.worst_at
            if math.isinf(finding.worst):
                result += f", no substrate tie for the N+ areas around ({x:.3f}, {y:.3f})"
            else:
                result += f", {finding.worst_label} {finding.worst:.3f} um at ({x:.3f}, {y:.3f})"
        else:
            result += f", {finding.note}"
        lines.append(result)
    total = sum(finding.violations for finding in findings)
    lines.append(f"kit rules: {total} violations" if total else "kit rules: clean")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures LU.b and the wide-line space rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    args = parser.parse_args(argv)

    try:
        numbers, findings = measure(args.gds, args.cell, args.pdk_root)
    except CannotRun as error:
        print(f"kit rules: cannot run: {error}", file=sys.stderr)
        return 2
    print(report(args.gds, args.cell, numbers, findings))
    return 1 if any(finding.violations for finding in findings) else 0


if __name__ == "__main__":
    sys.exit(main())
