import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# limits of the specification, in um
TIE_DISTANCE = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    wider_than: float
    run_above: float
    space: float


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    rule for metal in ("Metal2", "Metal3", "Metal4", "Metal5") for rule in (
        SpacingRule("Mn.e", metal, 0.39, 1.0, 0.24),
        SpacingRule("Mn.f", metal, 10.0, 10.0, 0.6),
    )
] + [
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

FRONT_LAYERS = ["Activ", "pSD", "nSD.block", "NWell"]


class RuleError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    box: db.DBox
    detail: str

    def __str__(self):
        return (f"{self.rule} {self.layer}: {self.detail} at ({self.box.left:.3f}, {self.box.bottom:.3f}) "
                f"to ({self.box.right:.3f}, {self.box.top:.3f}) um")


def kit_layers(path):
    """Layer numbers by name (Metal1 for Metal1.drawing, nSD.block as given) from the kit's layer file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"{path}: cannot read the kit's layer file ({error})") from error

    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name") or ""
        source = (properties.findtext("source") or "").split("@")[0].strip()
        if "/" not in source:
            continue
        try:
            layer, datatype = (int(part) for part in source.split("/"))
        except ValueError:
            continue
        if name.endswith(".drawing"):
            name = name[: -len(".drawing")]
        layers.setdefault(name, (layer, datatype))

    needed = FRONT_LAYERS + sorted({rule.layer for rule in SPACING_RULES})
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError(f"{path}: no layer {', '.join(missing)} in the kit's layer file")
    return layers


def load(path, top):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read as a layout ({error})") from error
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path}: no cell named {top}")
    return layout, cell


def region(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, shapes):
    """LU.b: every part of N+ Activ outside NWell within 20 um of a P+ substrate tie."""
    dbu = layout.dbu
    activ, psd, nsd_block, nwell = (shapes[name] for name in FRONT_LAYERS)
    nplus = (activ - psd - nsd_block) - nwell
    ties = (activ & psd) - nwell

    # the tie's reach is a Minkowski sum with a circle, so corners are reached at the true distance
    # and not at the diagonal of a square
    reach = db.Region()
    disk = circle(TIE_DISTANCE / dbu)
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disk, False))
    reach.merge()

    uncovered = nplus - reach
    violations = []
    for piece in uncovered.each():
        box = piece.bbox().to_dtype(dbu)
        farthest = _farthest(piece, ties, dbu)
        detail = "N+ farther than 20 um from a substrate tie"
        if farthest is not None:
            detail += f" (up to {farthest:.3f} um)"
        violations.append(Violation("LU.b", "Activ", box, detail))
    return violations


def _farthest(piece, ties, dbu):
    if ties.is_empty():
        return None
    distances = []
    for point in piece.each_point_hull():
        distances.append(min(_point_distance(point, tie) for tie in ties.each()))
    return max(distances) * dbu


def _point_distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    return min(edge.distance_abs(point) if _projects(edge, point) else
               min(point.distance(edge.p1), point.distance(edge.p2)) for edge in polygon.each_edge())


def _projects(edge, point):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    if length == 0:
        return False
    along = (point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy
    return 0 <= along <= length


def wide_spacing(layout, shapes, rule):
    dbu = layout.dbu
    metal = shapes[rule.layer]
    if metal.is_empty():
        return []

    # opening by half the width keeps the parts wider than it; a line of exactly that width vanishes
    half = round(rule.wider_than / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    # unshielded, because the wide part's own edges lie on the metal's and would shield every gap;
    # a gap seen from both sides gives two pairs with one marker
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Region.Projection, None,
                                   round(rule.run_above / dbu) + 1, None, False)
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(0))
    markers.merge()

    violations = []
    for marker in markers.each():
        inside = [pair for pair in pairs.each() if pair.polygon(0).bbox().overlaps(marker.bbox())
                  or marker.bbox().contains(pair.polygon(0).bbox().center())]
        space = min((pair.distance() for pair in inside), default=0) * dbu
        detail = (f"{space:.3f} um beside a line wider than {rule.wider_than:g} um over a run above "
                  f"{rule.run_above:g} um, {rule.space:g} um required")
        violations.append(Violation(rule.name, rule.layer, marker.bbox().to_dtype(dbu), detail))
    return violations


def measure(path, top, layer_file):
    layers = kit_layers(layer_file)
    layout, cell = load(path, top)

    names = FRONT_LAYERS + sorted({rule.layer for rule in SPACING_RULES})
    shapes = {name: region(layout, cell, layers[name]) for name in names}
    if all(shapes[name].is_empty() for name in names):
        raise RuleError(f"{path}: cell {top} has no shape on any measured layer")

    violations = tie_distance(layout, shapes)
    for rule in SPACING_RULES:
        violations += wide_spacing(layout, shapes, rule)
    return violations


def default_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer file cannot be found")
    return Path(root) / LAYER_FILE


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an IHP SG13G2 layout")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("top", help="top cell")
    parser.add_argument("--layers", help="the kit's KLayout layer file (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        layer_file = Path(args.layers) if args.layers else default_layer_file()
        violations = measure(args.layout, args.top, layer_file)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation)
    print(f"violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
