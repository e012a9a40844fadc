# ======================================================================
# rules.py   own measurements of selected kit layout rules
# ======================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from lerassist.kit import KitError, load_kit

# ----------------------------------------------------------------------
# Wide-line spacing rules
# ----------------------------------------------------------------------
# Each rule: a line wider than its width rule needs its space to any other
# line of the layer over a parallel run longer than its run rule.

WIDE_SPACE_RULES = (
    ("M1.e",   ("Metal1",)),
    ("M1.f",   ("Metal1",)),
    ("Mn.e",   ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("Mn.f",   ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("TM2.bR", ("TopMetal2",)),
)


CIRCLE_STEPS = 64


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class WideSpaceRule:
    name:  str
    layer: str
    space: float
    width: float
    run:   float


@dataclass(frozen=True)
class RuleFinding:
    rule:     str
    layer:    str
    space:    float
    location: tuple

    def __str__(self):
        x1, y1, x2, y2 = self.location
        return (f"{self.rule:<7} {self.layer:<10} space {self.space:.3f} um  "
                f"at ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f}) um")


def wide_space_rules(kit):
    """The rules with their values from the kit's table, one entry a layer."""
    rules = []
    for name, layers in WIDE_SPACE_RULES:
        values = [kit.rule(f"{name}{suffix}").m_as("um") for suffix in ("", "_w", "_cr")]
        rules += [WideSpaceRule(name, layer, *values) for layer in layers]
    return rules


# ----------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------

def read_top(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as a layout ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def layer_region(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# ----------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------

def wide_space_findings(path, cell=None, kit=None):
    """Spaces below a wide-line rule, measured on every layer that the rules name."""
    kit = kit if kit is not None else load_kit()
    layout, top = read_top(path, cell)
    dbu = layout.dbu

    findings, checked = [], 0
    for rule in wide_space_rules(kit):
        metal = layer_region(layout, top, kit.layer(rule.layer))
        if metal.is_empty():
            continue
        checked += 1

        # A line exactly as wide as the width rule vanishes here, so only wider lines count.
        half = round(rule.width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # The run must be longer than the rule, so the least projection is one grid step more.
        # A wide line's own copy in the metal shields it from the other layer, so
        # two wide lines are measured against each other on the wide layer alone.
        space, projection = round(rule.space / dbu), round(rule.run / dbu) + 1
        pairs = metal.separation_check(wide, space, min_projection=projection)
        pairs += wide.space_check(space, min_projection=projection)
        for pair in pairs.each():
            box = pair.bbox()
            findings.append(RuleFinding(
                rule     = rule.name,
                layer    = rule.layer,
                space    = pair.distance() * dbu,
                location = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
            ))

    if checked == 0:
        raise RuleError(f"{path}: no shapes on any layer of the wide-line rules, nothing to check")
    return findings


# ----------------------------------------------------------------------
# Substrate-tie distance
# ----------------------------------------------------------------------

def tie_distance_findings(path, cell=None, kit=None):
    """Parts of N+ active outside an n-well that lie farther than LU.b from every substrate tie."""
    kit = kit if kit is not None else load_kit()
    layout, top = read_top(path, cell)
    dbu = layout.dbu

    active  = layer_region(layout, top, kit.layer("Activ"))
    implant = layer_region(layout, top, kit.layer("pSD"))
    well    = layer_region(layout, top, kit.layer("NWell"))
    contact = layer_region(layout, top, kit.layer("Cont"))

    n_plus = (active - implant) - well
    ties   = ((active & implant) - well).interacting(contact)
    if ties.is_empty():
        raise RuleError(f"{path}: no substrate tie (contacted P+ active outside an n-well)")
    if n_plus.is_empty():
        return []

    # The reach is the ties grown by a polygon inscribed in the LU.b circle,
    # with vertices on the axes, so a part reported may lie up to 0.12 % nearer
    # than LU.b diagonally but never farther.
    limit = kit.rule("LU.b").m_as("um")
    radius = limit / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_STEPS)),
                                  round(radius * math.sin(2 * math.pi * step / CIRCLE_STEPS)))
                         for step in range(CIRCLE_STEPS)])
    reach = ties.minkowski_sum(circle)
    far = n_plus - reach
    findings = []
    for polygon in far.each():
        box = polygon.bbox()
        findings.append(RuleFinding(
            rule     = "LU.b",
            layer    = "Activ",
            space    = limit,
            location = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
        ))
    return findings


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lerassist.checks.rules")
    commands = parser.add_subparsers(dest="command", required=True)
    wide = commands.add_parser("wide-space", help="wide-line spacing on Metal1 to Metal5 and TopMetal2")
    wide.add_argument("gds", nargs="+", help="layout files, one top cell each")
    wide.add_argument("--cell", help="cell to check, where a file holds more than one top cell")
    ties = commands.add_parser("lu-b", help="distance of N+ active outside an n-well to a substrate tie")
    ties.add_argument("gds", nargs="+", help="layout files, one top cell each")
    ties.add_argument("--cell", help="cell to check, where a file holds more than one top cell")
    arguments = parser.parse_args(argv)

    check, title = {
        "wide-space": (wide_space_findings, "wide-line spacing"),
        "lu-b":       (tie_distance_findings, "substrate-tie distance"),
    }[arguments.command]

    failed = False
    for path in arguments.gds:
        try:
            findings = check(path, arguments.cell)
        except (RuleError, KitError) as error:
            print(f"{arguments.command}: {error}", file=sys.stderr)
            sys.exit(2)
        print(f"{title}  {path}")
        for finding in findings:
            print(f"  {finding}")
        print(f"  {'FAIL' if findings else 'PASS'}  {len(findings)} finding{'s' if len(findings) != 1 else ''}")
        failed |= bool(findings)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
