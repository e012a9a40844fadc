# ======================================================================
# features.py   matching-feature checks on built layouts
# ======================================================================

import argparse
import json
import math
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import klayout.db as db

from lerassist.kit import ROUTING_LAYERS, KitError, load_kit
from lerassist.netlist import BITCELL_PORTS
from lerassist.units import Quantity, um

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell", "ThickGateOx")
WIRING_LAYERS = ROUTING_LAYERS

MIRROR_PARTNERS = {"BL": "BLB", "BLB": "BL", "Q": "QB", "QB": "Q"}

# Capacitor halves agree in MIM area within this percentage of the smaller.
HALF_MATCH_PERCENT = 1
HALVES             = 2

# Conducting stacks, each layer joined to the next
METAL_STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
               "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
MIM_STACK   = ("MIM", "Vmim", "TopMetal1")


class FeatureError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    layer: str
    kind: str
    detail: str
    location: tuple
    area: Quantity | None = None
    label: str | None = None

    def __str__(self):
        x1, y1, x2, y2 = self.location
        place = f"({x1:.3f}, {y1:.3f})"
        if (x1, y1) != (x2, y2):
            place = f"({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})"
        return f"{self.layer:<12} {self.kind:<6} {self.detail}  at {place} um"


# ----------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------

def read_cell(path, cell_name):
    """Layout and cell, or FeatureError when either is missing."""
    path = Path(path)
    if not path.is_file():
        raise FeatureError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FeatureError(f"{path}: not readable as a layout ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise FeatureError(f"{path}: no cell {cell_name}")
    return layout, cell


def _region(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _microns(layout, box):
    return (box.left * layout.dbu, box.bottom * layout.dbu,
            box.right * layout.dbu, box.top * layout.dbu)


def cell_extent(layout, cell, kit):
    """The prBoundary box, or the box of every shape when there is none."""
    boundary = _region(layout, cell, kit.layer("prBoundary"))
    if not boundary.is_empty():
        return boundary.bbox()
    extent = db.Box()
    for index in layout.layer_indexes():
        extent += db.Region(cell.begin_shapes_rec(index)).bbox()
    return extent


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------

def _shape_findings(layout, cell, kit, mirror, excused):
    """Findings, and the box of the metal and via differences that the window excuses."""
    findings = []
    crossing = db.Box()
    for name in DEVICE_LAYERS + WIRING_LAYERS:
        region = _region(layout, cell, kit.layer(name))
        difference = region ^ region.transformed(mirror)
        if name in WIRING_LAYERS and excused is not None:
            crossing += (difference & excused).bbox()
            difference -= excused
        if difference.is_empty():
            continue
        area = difference.area() * layout.dbu ** 2
        findings.append(Finding(
            layer    = name,
            kind     = "area",
            detail   = f"{area:.6f} um2 differs from its mirror",
            location = _microns(layout, difference.bbox()),
            area     = Quantity(area, um ** 2),
        ))
    return findings, crossing


# ----------------------------------------------------------------------
# Crossing window
# ----------------------------------------------------------------------

def _window_box(window, layout, extent, cell):
    """The window on the database grid, or FeatureError when it is no fit box."""
    try:
        values = tuple(window)
    except TypeError:
        values = ()
    numeric = all(isinstance(value, Real) and not isinstance(value, bool)
                  and math.isfinite(value) for value in values)
    if len(values) != 4 or not numeric:
        raise FeatureError(f"window {window!r} is not four numbers x1, y1, x2, y2 in um")

    x1, y1, x2, y2 = values
    if not (x1 < x2 and y1 < y2):
        raise FeatureError(f"window {window} has no area, x1 < x2 and y1 < y2 are needed")

    # Edges between grid points are refused so that the slack test compares
    # whole database units and misses nothing.
    grid = [value / layout.dbu for value in values]
    if any(abs(point - round(point)) > 1e-3 for point in grid):
        raise FeatureError(f"window {window} is off the {layout.dbu:g} um database grid")
    box = db.Box(*(round(point) for point in grid))

    if not box.inside(extent):
        place = ", ".join(f"{value:.3f}" for value in _microns(layout, extent))
        raise FeatureError(f"window {window} does not lie inside the extent ({place}) "
                           f"of cell {cell}")

    # A difference always shows at a spot and at its mirror image, so only
    # the part of the window that its own mirror covers excuses anything.
    centre = (extent.left + extent.right) / 2
    if not box.left < centre < box.right:
        raise FeatureError(f"window {window} does not cross the centre line "
                           f"x = {centre * layout.dbu:.4f} um of cell {cell}")
    return box


def _window_findings(layout, box, crossing):
    """Sides of the window that stand off the crossing it excuses."""
    if crossing.empty():
        return [Finding(
            layer    = "window",
            kind     = "slack",
            detail   = "the window excuses no metal or via difference",
            location = _microns(layout, box),
        )]

    sides = (
        ("left",   crossing.left - box.left,    db.Box(box.left, box.bottom, crossing.left, box.top)),
        ("bottom", crossing.bottom - box.bottom, db.Box(box.left, box.bottom, box.right, crossing.bottom)),
        ("right",  box.right - crossing.right,  db.Box(crossing.right, box.bottom, box.right, box.top)),
        ("top",    box.top - crossing.top,      db.Box(box.left, crossing.top, box.right, box.top)),
    )
    findings = []
    for side, slack, strip in sides:
        if slack == 0:
            continue
        findings.append(Finding(
            layer    = "window",
            kind     = "slack",
            detail   = f"{side} edge lies {slack * layout.dbu:.3f} um beyond the crossing",
            location = _microns(layout, strip),
        ))
    return findings


# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

def _labels(layout, cell, kit):
    labels = []
    for name in WIRING_LAYERS:
        if (name, "text") not in kit.layers:
            continue
        index = layout.find_layer(*kit.layer(name, "text"))
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text_pos
                labels.append((name, shape.text_string, point.x, point.y))
            shapes.next()
    return labels


def _label_findings(layout, cell, kit, mirror, ports, extent):
    labels = _labels(layout, cell, kit)
    present = set(labels)
    findings = []

    # Partners at mirror positions
    for layer, text, x, y in labels:
        partner = MIRROR_PARTNERS.get(text, text)
        image = mirror * db.Point(x, y)
        if (layer, partner, image.x, image.y) in present:
            continue
        findings.append(Finding(
            layer    = layer,
            kind     = "label",
            detail   = (f"{text} has no {partner} at its mirror "
                        f"({image.x * layout.dbu:.3f}, {image.y * layout.dbu:.3f})"),
            location = _microns(layout, db.Box(x, y, x, y)),
            label    = text,
        ))

    # A port without any label would leave nothing to compare.
    names = {text for _, text, _, _ in labels}
    for port in ports:
        if port not in names:
            findings.append(Finding(
                layer    = "text",
                kind     = "label",
                detail   = f"no {port} label on any metal text layer",
                location = _microns(layout, extent),
                label    = port,
            ))
    return findings


# ----------------------------------------------------------------------
# Mirror check
# ----------------------------------------------------------------------

def mirror_findings(path, cell="bitcell", window=None, kit=None, ports=BITCELL_PORTS):
    """Differences between a cell and its mirror about its vertical centre line.

    window is (x1, y1, x2, y2) in um, the one box where metal and via layers
    may differ from their mirror. It must lie inside the cell, cross its centre
    line and fit the metal and via differences inside it on all four sides.
    Device layers and labels are compared everywhere.
    """
    kit = kit if kit is not None else load_kit()
    layout, top = read_cell(path, cell)

    extent = cell_extent(layout, top, kit)
    if extent.empty():
        raise FeatureError(f"{path}: cell {cell} holds no shapes")

    # Mirroring x to left + right - x keeps every point on the database grid,
    # also when the centre line falls between two grid points.
    mirror = db.Trans(db.Trans.M90, db.Vector(extent.left + extent.right, 0))

    # Crossing window
    box = None if window is None else _window_box(window, layout, extent, cell)
    excused = None if box is None else db.Region(box)

    # Findings
    findings = []
    if _region(layout, top, kit.layer("Activ")).is_empty():
        findings.append(Finding(layer="Activ", kind="area", detail="no shapes, nothing to compare",
                                location=_microns(layout, extent)))
    shape_findings, crossing = _shape_findings(layout, top, kit, mirror, excused)
    findings += shape_findings
    if box is not None:
        findings += _window_findings(layout, box, crossing)
    findings += _label_findings(layout, top, kit, mirror, ports, extent)
    return findings


# ----------------------------------------------------------------------
# Boost capacitor halves and dummies
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Plate:
    box:   db.Box
    area:  int
    dummy: bool


def _plates(layout, cell, kit, mims):
    """Each MIM, a dummy when its top plate shares a net with the Metal5 under it."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in dict.fromkeys(METAL_STACK + MIM_STACK):
        layers[name] = extractor.make_layer(layout.layer(*kit.layer(name)), name)
        extractor.connect(layers[name])
    for stack in (METAL_STACK, MIM_STACK):
        for first, second in zip(stack, stack[1:]):
            extractor.connect(layers[first], layers[second])
    extractor.extract_netlist()

    plates, findings = [], []
    metal5 = _region(layout, cell, kit.layer("Metal5"))
    for polygon in mims.each():
        inside = next(db.Region(polygon).decompose_trapezoids_to_region().each()).bbox().center()
        box = polygon.bbox()
        if not db.Region(polygon).not_inside(metal5).is_empty():
            findings.append(Finding(layer="MIM", kind="plate", detail="MIM not wholly over Metal5",
                                    location=_microns(layout, box)))
            continue
        top = extractor.probe_net(layers["MIM"], inside)
        bottom = extractor.probe_net(layers["Metal5"], inside)
        plates.append(Plate(box=box, area=polygon.area(), dummy=top.cluster_id == bottom.cluster_id))
    return plates, findings


def _capacitor_findings(layout, plates):
    findings = []
    halves = [plate for plate in plates if not plate.dummy]
    dummies = [plate for plate in plates if plate.dummy]
    if len(halves) != HALVES:
        extent = db.Box()
        for plate in plates:
            extent += plate.box
        findings.append(Finding(layer="MIM", kind="halves",
                                detail=f"{len(halves)} capacitor halves, {HALVES} expected",
                                location=_microns(layout, extent)))
        return findings

    # Equal halves, compared in whole database units
    small, large = sorted(halves, key=lambda plate: plate.area)
    if (large.area - small.area) * 100 > HALF_MATCH_PERCENT * small.area:
        percent = 100 * (large.area - small.area) / small.area
        findings.append(Finding(
            layer    = "MIM",
            kind     = "match",
            detail   = (f"halves differ by {percent:.2f} % in MIM area "
                        f"({small.area * layout.dbu ** 2:.4f} and {large.area * layout.dbu ** 2:.4f} um2), "
                        f"more than {HALF_MATCH_PERCENT} %"),
            location = _microns(layout, small.box + large.box),
            area     = Quantity((large.area - small.area) * layout.dbu ** 2, um ** 2),
        ))

    # Dummies beyond both ends of the halves along the column
    lowest = min(half.box.center().y for half in halves)
    highest = max(half.box.center().y for half in halves)
    span = halves[0].box + halves[1].box
    for end, beyond in (("below", lambda y: y < lowest), ("above", lambda y: y > highest)):
        if not any(beyond(dummy.box.center().y) for dummy in dummies):
            findings.append(Finding(layer="MIM", kind="dummy",
                                    detail=f"no dummy MIM plate {end} the capacitor halves",
                                    location=_microns(layout, span)))
    return findings


# ----------------------------------------------------------------------
# Well and substrate ties
# ----------------------------------------------------------------------

def _tie_findings(layout, cell, kit, extent):
    active  = _region(layout, cell, kit.layer("Activ")).merged()
    implant = _region(layout, cell, kit.layer("pSD")).merged()
    well    = _region(layout, cell, kit.layer("NWell")).merged()
    contact = _region(layout, cell, kit.layer("Cont")).merged()

    p_active = active & implant
    n_active = active - implant
    findings = []

    # Every n-well with P+ active holds a contacted n-tap
    taps = (n_active & well).interacting(contact)
    for polygon in well.overlapping(p_active & well).not_overlapping(taps).each():
        findings.append(Finding(layer="NWell", kind="tie", detail="n-well holds P+ active but no contacted n-tap",
                                location=_microns(layout, polygon.bbox())))

    # Every substrate region with N+ active holds a contacted substrate tie
    substrate = db.Region(extent) - well
    ties = (p_active - well).interacting(contact)
    for polygon in substrate.overlapping(n_active - well).not_overlapping(ties).each():
        findings.append(Finding(layer="Substrate", kind="tie",
                                detail="substrate region holds N+ active but no contacted substrate tie",
                                location=_microns(layout, polygon.bbox())))
    return findings


# ----------------------------------------------------------------------
# Column check
# ----------------------------------------------------------------------

def column_findings(path, cell="column16", kit=None):
    """Split boost capacitor with equal halves and end dummies, and the ties of every well and substrate region.

    A MIM whose top plate shares a net with the Metal5 under it is a dummy;
    the others are the capacitor halves.
    """
    kit = kit if kit is not None else load_kit()
    layout, top = read_cell(path, cell)
    extent = cell_extent(layout, top, kit)
    mims = _region(layout, top, kit.layer("MIM")).merged()
    if mims.is_empty():
        raise FeatureError(f"{path}: cell {cell} holds no MIM, so there is no capacitor to check")

    plates, findings = _plates(layout, top, kit, mims)
    findings += _capacitor_findings(layout, plates)
    findings += _tie_findings(layout, top, kit, extent)
    return findings


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def parse_window(text):
    try:
        values = tuple(float(part) for part in text.split(","))
    except ValueError:
        values = ()
    if len(values) != 4:
        raise argparse.ArgumentTypeError(f"window {text!r} is not x1,y1,x2,y2 in um")
    x1, y1, x2, y2 = values
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lerassist.checks.features")
    commands = parser.add_subparsers(dest="command", required=True)
    mirror = commands.add_parser("mirror", help="compare a cell with its mirror image")
    mirror.add_argument("gds", help="layout file")
    mirror.add_argument("--cell", default="bitcell")
    source = mirror.add_mutually_exclusive_group()
    source.add_argument("--window", type=parse_window, help="crossing window x1,y1,x2,y2 in um")
    source.add_argument("--geometry", help="the generator's geometry record holding the window")
    mirror.add_argument("--ports", default=",".join(BITCELL_PORTS),
                        help="labels that must be present, comma separated")
    column = commands.add_parser("column", help="boost capacitor halves, dummies and ties of a column")
    column.add_argument("gds", help="layout file")
    column.add_argument("--cell", default="column16")
    arguments = parser.parse_args(argv)

    if arguments.command == "column":
        title = f"column check  cell {arguments.cell}  in {arguments.gds}"
        report(title, "column", lambda: column_findings(arguments.gds, arguments.cell))

    # Window from the generator
    if arguments.geometry:
        try:
            record = json.loads(Path(arguments.geometry).read_text())
        except (OSError, ValueError) as error:
            print(f"mirror: no geometry record in {arguments.geometry} ({error})", file=sys.stderr)
            sys.exit(2)
        arguments.window = record.get("crossing_window") if isinstance(record, dict) else None
        if arguments.window is None:
            print(f"mirror: no crossing_window in {arguments.geometry}", file=sys.stderr)
            sys.exit(2)

    # Check and report
    ports = tuple(port for port in arguments.ports.split(",") if port)
    window = "none" if arguments.window is None else ", ".join(f"{v:g}" for v in arguments.window)
    title = f"mirror check  cell {arguments.cell}  in {arguments.gds}  window {window}"
    report(title, "mirror", lambda: mirror_findings(arguments.gds, arguments.cell, arguments.window, ports=ports))


def report(title, command, check):
    """Runs a check and exits: 0 on a pass, 1 on findings, 2 when it can't run."""
    try:
        findings = check()
    except (FeatureError, KitError) as error:
        print(f"{command}: {error}", file=sys.stderr)
        sys.exit(2)

    print(title)
    for finding in findings:
        print(f"  {finding}")
    if findings:
        print(f"FAIL  {len(findings)} finding{'s' if len(findings) != 1 else ''}")
        sys.exit(1)
    print("PASS")
    sys.exit(0)


if __name__ == "__main__":
    main()
