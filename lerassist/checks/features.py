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
    arguments = parser.parse_args(argv)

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
    try:
        findings = mirror_findings(arguments.gds, arguments.cell, arguments.window, ports=ports)
    except (FeatureError, KitError) as error:
        print(f"mirror: {error}", file=sys.stderr)
        sys.exit(2)

    window = "none" if arguments.window is None else ", ".join(f"{v:g}" for v in arguments.window)
    print(f"mirror check  cell {arguments.cell}  in {arguments.gds}  window {window}")
    for finding in findings:
        print(f"  {finding}")
    if findings:
        print(f"FAIL  {len(findings)} finding{'s' if len(findings) != 1 else ''}")
        sys.exit(1)
    print("PASS")
    sys.exit(0)


if __name__ == "__main__":
    main()
