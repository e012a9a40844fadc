# ======================================================================
# cbl.py   bitline capacitance from wire geometry and drains
# ======================================================================

import argparse
import math
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from lerassist.kit import KitError, load_kit
from lerassist.layout.bitcell import draw_bitcell
from lerassist.layout.boost_cap import draw_boost_cap
from lerassist.layout.column import draw_column16
from lerassist.layout.frame import column_frame
from lerassist.layout.precharge import draw_precharge
from lerassist.layout.write_driver import draw_write_driver
from lerassist.netlist import NMOS, PMOS, ROWS
from lerassist.record import DEFAULT_RECORD, RecordError, read_record
from lerassist.sizing.mim import SizingError
from lerassist.spice.runner import PROCESSES, Run, SpiceError, run_one
from lerassist.units import Quantity, fF, to_float, um

TECH_FILE     = "libs.tech/magic/{kit}.tech"
NOMINAL       = "()"
WELL_PLANE    = "well"
DBU           = 0.001
ATTO_TO_FEMTO = 1e-3

# Magic's fringe model: an edge keeps FRINGE_SPREAD * atan(k * s) of its
# fringe to the substrate when a neighbour stands s um away, with k equal to
# FRINGE_MULT times the layer's area coefficient in aF/um2; towards a shape
# of another layer k takes the overlap coefficient between the two. Both
# constants are Magic's own, not the kit's, and 0.6366 is Magic's rounding
# of 2/pi.
FRINGE_MULT   = 0.02
FRINGE_SPREAD = 0.6366

STEP_V        = 0.01
STEP_START_NS = 1.0
STEP_END_NS   = 2.0
WINDOW_NS     = (0.5, 2.5)


# ----------------------------------------------------------------------
# Magic technology file
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class WireCoefficients:
    """Capacitance coefficients of one routing layer, as Magic extracts them."""
    layer:     str
    area:      float      # aF/um2 to substrate
    perimeter: float      # aF/um of edge to substrate
    sidewall:  float      # aF um / um, coupling to a same-layer neighbour
    offset:    float      # um added to the spacing in the sidewall term
    halo:      float      # um, farthest neighbour that Magic sees
    source:    Path


def _read_tech(path, chain=()):
    """Lines of a Magic technology file with its includes expanded, as (file, where, words)."""
    if path in chain:
        raise SizingError(f"{path}: includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SizingError(f"{path}: cannot read the Magic technology file ({error.strerror})") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "include" and len(words) == 2:
            name = path.parent / words[1]
            if not name.is_file() and not name.suffix:
                name = name.with_name(name.name + ".tech")
            lines += _read_tech(name, chain + (path,))
        else:
            lines.append((path, f"{path.name}:{number}", words))
    return lines


def _sections(lines):
    """Section name -> its lines as (where, words); a section ends with 'end' in its own file."""
    sections, current, opened = defaultdict(list), None, None
    for path, where, words in lines:
        if current is not None and path != opened:
            break
        if current is None:
            current, opened = words[0], path
        elif words == ["end"]:
            current = None
        else:
            sections[current].append((where, words))
    if current is not None:
        raise SizingError(f"{opened}: section {current} has no 'end'")
    return sections


def _number(where, text):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {text!r} is not a finite number")
    return value


def _type_names(sections):
    """Every name of a Magic type -> (its first name, its plane)."""
    names = {}
    for _, words in sections["types"]:
        if len(words) == 2:
            synonyms = words[1].split(",")
            for name in synonyms:
                names[name] = (synonyms[0], words[0].lstrip("-"))
    return names


def _expand(items, aliases, names, seen=()):
    """Canonical type names of a comma list with aliases and '*' prefixes."""
    found = set()
    for item in items.split(","):
        item = item.lstrip("*")
        if item in aliases and item not in seen:
            found |= _expand(aliases[item], aliases, names, seen + (item,))
        elif item in names:
            found.add(names[item][0])
    return found


def _nominal_extract(sections, source):
    """The lines of the first extraction style that apply to its nominal variant."""
    lines, styles, applies = [], 0, True
    for where, words in sections["extract"]:
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if words[0] == "variants":
            variants = "".join(words[1:]).split(",")
            applies = NOMINAL in variants or "*" in variants
            continue
        if applies:
            lines.append((where, words))
    if styles == 0:
        raise SizingError(f"{source}: no extract section with a style")
    return lines


def wire_coefficients(kit, layer="Metal2"):
    """Area, perimeter and sidewall coefficients of one layer over field, from the net model's rules.

    These are the defaultareacap, defaultperimeter and defaultsidewall entries
    of the nominal style, which a line with nothing but its own layer around
    it sees; the overlap entries to other layers belong to the net model.
    """
    rules = net_rules(kit)
    if layer not in rules.layers:
        raise SizingError(f"{rules.source}: {layer} is not a layer of the net model")
    own = rules.layers[layer]
    for keyword, value in (("defaultareacap", own.area), ("defaultperimeter", own.perimeter),
                           ("defaultsidewall", own.sidewall)):
        if value is None:
            raise SizingError(f"{rules.source}: 0 nominal {keyword} entries for {layer}, expected one")
    return WireCoefficients(layer=layer, area=own.area, perimeter=own.perimeter, sidewall=own.sidewall,
                            offset=own.offset, halo=rules.halo, source=rules.source)


def _magic_unit(sections, source):
    """Magic's unit of length in um, from the scalefactor of the first cifoutput style."""
    for where, words in sections["cifoutput"]:
        if words[0] == "scalefactor":
            if len(words) != 3 or words[2] != "nanometers":
                raise SizingError(f"{where}: scalefactor {' '.join(words[1:])} is not given in nanometers")
            value = _number(where, words[1])
            if value <= 0:
                raise SizingError(f"{where}: scalefactor {value:g} must be positive")
            return value / 1000
    raise SizingError(f"{source}: the cifoutput section has no scalefactor")


def _sidewall_offset(offset, unit):
    # Magic rounds the offset to whole nm and then drops the fraction of its
    # own unit, 10 nm in this kit, so -0.033 um acts as -0.030 um and
    # -0.057 um as -0.050 um. The same truncation is applied here to match
    # sign-off.
    nanometres = math.trunc(0.5 + offset * 1000)
    step = round(unit * 1000)
    return round(math.trunc(nanometres / step) * step / 1000, 9)


# ----------------------------------------------------------------------
# Magic rules between layers
# ----------------------------------------------------------------------

NET_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUT_LAYERS = {
    "Cont":    ("Activ", "GatPoly", "Metal1"),
    "Via1":    ("Metal1", "Metal2"),
    "Via2":    ("Metal2", "Metal3"),
    "Via3":    ("Metal3", "Metal4"),
    "Via4":    ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

# Magic reads Activ outside a gate as one of these types, by implant and
# well, so all of them must share their coefficients for Activ to be read as
# one layer.
DIFFUSION       = "Activ"
DIFFUSION_TYPES = ("ndiff", "pdiff", "nsd", "psd", "ntap", "ptap")
WELL_TYPES      = ("nwell", "pwell")

# Layers that turn Activ, GatPoly or metal into types without rules here
UNREAD_LAYERS   = ("ThickGateOx", "PolyRes", "SalBlock", "MIM", "Varicap")

SINGLE_ENTRIES  = ("defaultareacap", "defaultperimeter", "defaultsidewall")
PAIR_ENTRIES    = ("defaultoverlap", "defaultsideoverlap")


@dataclass(frozen=True)
class LayerRules:
    """Coefficients of one layer of the net model to substrate and to its own layer."""
    layer:     str
    plane:     str
    order:     float
    area:      float | None       # aF/um2 to substrate
    perimeter: float | None       # aF/um of edge to substrate
    sidewall:  float | None       # aF um / um, coupling to a same-layer neighbour
    offset:    float              # um added to the spacing in the sidewall term


@dataclass(frozen=True)
class NetRules:
    """Coefficients of all layers of the net model and between them."""
    layers:      dict             # kit layer -> LayerRules
    overlap:     dict             # (upper, lower) -> aF/um2
    sideoverlap: dict             # (edge layer, other layer) -> aF/um
    halo:        float            # um, farthest shape that an edge sees
    source:      Path

    def multiplier(self, first, second):
        """k of Magic's fringe share between two layers, in 1/um, from their overlap coefficient."""
        cap = self.overlap.get((first, second)) or self.overlap.get((second, first)) or 0.0
        return FRINGE_MULT * cap

    def substrate_multiplier(self, layer):
        return FRINGE_MULT * self.layers[layer].area

    def between(self, first, second):
        """Layers on planes strictly between the planes of two layers."""
        low, high = sorted((self.layers[first].order, self.layers[second].order))
        return [layer for layer, rules in self.layers.items() if low < rules.order < high]


def _net_types(sections, names, source):
    """Kit layer -> (the Magic types it is read as, their plane)."""
    lef = defaultdict(list)
    for _, words in sections["lef"]:
        if words[0] in ("routing", "masterslice") and len(words) == 3:
            lef[words[2]].append(words[1])

    types = {}
    for layer in NET_LAYERS:
        if layer == DIFFUSION:
            synonyms = DIFFUSION_TYPES
        elif len(lef[layer]) == 1:
            synonyms = tuple(lef[layer])
        else:
            raise SizingError(f"{source}: no single 'routing' or 'masterslice' line for {layer} in the lef section")
        missing = [name for name in synonyms if name not in names]
        if missing:
            raise SizingError(f"{source}: type {missing[0]} of {layer} is not in the types section")
        planes = {names[name][1] for name in synonyms}
        if len(planes) != 1:
            raise SizingError(f"{source}: the types of {layer} lie on the planes {', '.join(sorted(planes))}")
        types[layer] = (frozenset(names[name][0] for name in synonyms), planes.pop())
    return types


def net_rules(kit):
    """Coefficients between all layers of the net model, from the kit's Magic technology file.

    Used are, of the nominal style, defaultareacap and defaultperimeter (to
    substrate), defaultsidewall (to a neighbour on the same layer),
    defaultoverlap (area over or under a shape of another layer) and
    defaultsideoverlap (fringe from an edge onto another layer), with
    planeorder for the layers that shield a pair and sidehalo for the reach
    of an edge. The entries to nwell and pwell are read only to confirm that
    they repeat the substrate values: a well then moves charge from the
    substrate to another node and leaves the total alone, so wells are left
    out, and so are the implants that only choose among diffusion types of
    equal coefficients.
    """
    source = kit.root / TECH_FILE.format(kit=kit.name)
    sections = _sections(_read_tech(source))
    names = _type_names(sections)
    aliases = {words[0]: words[1] for _, words in sections["aliases"] if len(words) == 2}
    types = _net_types(sections, names, source)
    wells = {names[name][0] for name in WELL_TYPES if name in names}
    unit = _magic_unit(sections, source)

    def covered(where, items, plane):
        found = _expand(items, aliases, names)
        layers = []
        for layer, (kinds, own_plane) in types.items():
            shared = kinds & found
            if own_plane != plane or not shared:
                continue
            if shared != kinds:
                raise SizingError(f"{where}: {items} covers only part of the types that {layer} is read as")
            layers.append(layer)
        return layers

    units, halo, order = None, None, {}
    single, pairs, to_wells = defaultdict(list), defaultdict(list), []
    for where, words in _nominal_extract(sections, source):
        keyword = words[0]
        if keyword == "units":
            units = words[1:]
        elif keyword == "sidehalo" and len(words) == 2:
            halo = _number(where, words[1])
        elif keyword == "planeorder" and len(words) == 3:
            order[words[1]] = _number(where, words[2])
        elif keyword in SINGLE_ENTRIES and len(words) in ((4, 5) if keyword == "defaultsidewall" else (4,)):
            for layer in covered(where, *words[1:3]):
                single[(keyword, layer)].append([_number(where, word) for word in words[3:]])
        elif keyword in PAIR_ENTRIES and len(words) == 6:
            value = _number(where, words[5])
            for first in covered(where, *words[1:3]):
                if words[4] == WELL_PLANE and _expand(words[3], aliases, names) & wells:
                    to_wells.append((where, keyword, first, value))
                for second in covered(where, *words[3:5]):
                    pairs[(keyword, first, second)].append(value)

    # Units and halo
    if units != ["microns"]:
        raise SizingError(f"{source}: the extract section does not state 'units microns'")
    if halo is None or halo <= 0:
        raise SizingError(f"{source}: the extract section has no positive sidehalo")

    # Layers
    layers = {}
    for layer, (_, plane) in types.items():
        if plane not in order:
            raise SizingError(f"{source}: no planeorder for the plane {plane} of {layer}")
        values = {}
        for keyword in SINGLE_ENTRIES:
            found = single[(keyword, layer)]
            if len(found) > 1:
                raise SizingError(f"{source}: {len(found)} nominal {keyword} entries for {layer}, "
                                  f"expected at most one")
            values[keyword] = found[0] if found else None
        area, perimeter = (values[keyword][0] if values[keyword] else None for keyword in SINGLE_ENTRIES[:2])
        sidewall, offset = (values["defaultsidewall"] + [0.0])[:2] if values["defaultsidewall"] else (None, 0.0)
        if perimeter is not None and (area is None or sidewall is None):
            raise SizingError(f"{source}: {layer} has a defaultperimeter entry but no defaultareacap "
                              f"or defaultsidewall entry")
        if any(value is not None and value <= 0 for value in (area, perimeter, sidewall)):
            raise SizingError(f"{source}: the {layer} coefficients must be positive")
        layers[layer] = LayerRules(layer=layer, plane=plane, order=order[plane], area=area, perimeter=perimeter,
                                   sidewall=sidewall, offset=_sidewall_offset(offset, unit))

    # Pairs, one value each
    overlap, sideoverlap = {}, {}
    for (keyword, first, second), values in pairs.items():
        if len(values) != 1:
            raise SizingError(f"{source}: {len(values)} nominal {keyword} entries from {first} to {second}, "
                              f"expected one")
        if values[0] <= 0:
            raise SizingError(f"{source}: {keyword} from {first} to {second} must be positive")
        (overlap if keyword == "defaultoverlap" else sideoverlap)[(first, second)] = values[0]
    for upper, lower in overlap:
        if layers[upper].area is None:
            raise SizingError(f"{source}: {upper} has a defaultoverlap entry onto {lower} but no defaultareacap")
    for edge, other in sideoverlap:
        if layers[edge].perimeter is None:
            raise SizingError(f"{source}: {edge} has a defaultsideoverlap entry onto {other} but no "
                              f"defaultperimeter")

    # Wells repeat the substrate values
    for where, keyword, layer, value in to_wells:
        expected = layers[layer].area if keyword == "defaultoverlap" else layers[layer].perimeter
        if expected is None or abs(value - expected) > 1e-9 * expected:
            raise SizingError(f"{where}: {keyword} of {layer} to a well is {value:g}, not the substrate "
                              f"value {expected} that leaving wells out assumes")

    return NetRules(layers=layers, overlap=overlap, sideoverlap=sideoverlap, halo=halo, source=source)


# ----------------------------------------------------------------------
# Bitline geometry
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class BitlineGeometry:
    """A straight bitline track with butting branches and its same-layer neighbours, in um.

    neighbours are (spacing_um, run_um) pairs, branches (width_um, length_um)
    pairs of straps that butt the track with their width, and ends the count
    of track ends that are real line ends (not joined to the next cell).
    """
    layer:      str
    width_um:   float
    length_um:  float
    neighbours: tuple = ()
    branches:   tuple = ()
    ends:       int   = 2

    def __post_init__(self):
        for name in ("width_um", "length_um"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"bitline {name} = {value!r} is not a number")
            if value <= 0:
                raise SizingError(f"bitline {name} = {value:g} um must be positive")
        for kind, pairs in (("neighbour", self.neighbours), ("branch", self.branches)):
            for pair in pairs:
                if len(pair) != 2 or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                             and value > 0 for value in pair):
                    raise SizingError(f"bitline {kind} {pair!r} must be two positive numbers in um")
        if isinstance(self.ends, bool) or not isinstance(self.ends, int) or self.ends < 0:
            raise SizingError(f"bitline ends = {self.ends!r} must be a whole number of at least 0")

    @property
    def area_um2(self):
        return self.width_um * self.length_um + sum(width * length for width, length in self.branches)

    @property
    def perimeter_um(self):
        return 2 * self.length_um + self.ends * self.width_um + sum(2 * length for _, length in self.branches)


def join_tracks(parts):
    """One track from parts laid end to end on the same layer and width."""
    parts = list(parts)
    if not parts:
        raise SizingError("no bitline parts to join")
    first = parts[0]
    for part in parts[1:]:
        if part.layer != first.layer or abs(part.width_um - first.width_um) > 1e-9:
            raise SizingError(f"a {part.width_um:g} um track on {part.layer} can't join a "
                              f"{first.width_um:g} um track on {first.layer}")
    return BitlineGeometry(
        layer      = first.layer,
        width_um   = first.width_um,
        length_um  = round(sum(part.length_um for part in parts), 6),
        neighbours = _grouped(pair for part in parts for pair in part.neighbours),
        branches   = tuple(pair for part in parts for pair in part.branches),
        ends       = sum(part.ends for part in parts),
    )


def repeat_track(part, count):
    return join_tracks([part] * count)


def _grouped(pairs):
    """Neighbour runs summed by spacing, nearest first."""
    runs = defaultdict(float)
    for spacing, run in pairs:
        runs[round(spacing, 6)] += run
    return tuple((spacing, round(run, 6)) for spacing, run in sorted(runs.items()))


# ----------------------------------------------------------------------
# Wire part
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class WireParts:
    area:     Quantity
    fringe:   Quantity
    shielded: Quantity
    coupling: Quantity

    @property
    def total(self):
        return self.area + self.fringe - self.shielded + self.coupling


def fringe_kept(coefficients, spacing):
    """Share of an edge's fringe to the substrate that a neighbour at this spacing leaves."""
    return FRINGE_SPREAD * math.atan(FRINGE_MULT * coefficients.area * spacing)


def wire_capacitance(kit, geometry, coefficients=None):
    """Wire part of CBL from the Magic coefficients of the bitline's layer."""
    values = coefficients or wire_coefficients(kit, geometry.layer)
    if values.layer != geometry.layer:
        raise SizingError(f"coefficients of {values.layer} given for a bitline on {geometry.layer}")

    facing = sum(run for _, run in geometry.neighbours)
    if facing > geometry.perimeter_um + 1e-6:
        raise SizingError(f"neighbours face {facing:g} um of edge, more than the bitline's "
                          f"perimeter of {geometry.perimeter_um:g} um")

    coupling, shielded = 0.0, 0.0
    for spacing, run in geometry.neighbours:
        if spacing > values.halo:
            continue
        if spacing + values.offset <= 0:
            raise SizingError(f"neighbour spacing {spacing:g} um is inside the sidewall offset "
                              f"{values.offset:g} um")
        coupling += values.sidewall * run / (spacing + values.offset)
        shielded += values.perimeter * run * (1 - fringe_kept(values, spacing))

    def femto(atto):
        return Quantity(atto * ATTO_TO_FEMTO, fF)

    return WireParts(
        area     = femto(values.area * geometry.area_um2),
        fringe   = femto(values.perimeter * geometry.perimeter_um),
        shielded = femto(shielded),
        coupling = femto(coupling),
    )


# ----------------------------------------------------------------------
# Track and neighbours from drawn shapes
# ----------------------------------------------------------------------

def _dbu(value):
    return int(round(value / DBU))


def _boxes(region):
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def _outward(polygon, edge):
    """Unit normal of an axis-parallel edge, pointing out of the polygon."""
    if edge.dx() and edge.dy():
        raise SizingError(f"edge {edge} of the bitline is not axis-parallel")
    middle = kdb.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    normal = (0, 1) if edge.dx() else (1, 0)
    probe = kdb.Point(middle.x + normal[0], middle.y + normal[1])
    return normal if not polygon.inside(probe) else (-normal[0], -normal[1])


def _facing(polygon, edge, others, halo):
    """(spacing, run) in dbu of the nearest other shape in front of each stretch of an edge."""
    normal = _outward(polygon, edge)
    along = 0 if normal[1] else 1
    start, end = sorted((edge.p1.x, edge.p2.x) if along == 0 else (edge.p1.y, edge.p2.y))
    line = edge.p1.y if along == 0 else edge.p1.x
    sign = normal[0] + normal[1]

    # Shapes in front within the halo
    ahead = []
    for box in others:
        low, high = (box.left, box.right) if along == 0 else (box.bottom, box.top)
        near = (box.bottom, box.top) if along == 0 else (box.left, box.right)
        spacing = near[0] - line if sign > 0 else line - near[1]
        if min(high, end) > max(low, start) and 0 < spacing <= halo:
            ahead.append((max(low, start), min(high, end), spacing))

    # Nearest shape for each stretch
    cuts = sorted({start, end, *(value for low, high, _ in ahead for value in (low, high))})
    found = []
    for low, high in zip(cuts, cuts[1:]):
        spacings = [spacing for first, last, spacing in ahead if first <= low and last >= high]
        if spacings:
            found.append((min(spacings), high - low))
    return found


def measure_track(region, left, right, bottom, top, ends, halo, layer="Metal2"):
    """A bitline track, its straps and its neighbours from a drawn layer, in um.

    The track is the box left..right, bottom..top. ends names which of
    "bottom" and "top" are real line ends; the others join the next cell.
    """
    merged = region.merged()
    track = kdb.Box(_dbu(left), _dbu(bottom), _dbu(right), _dbu(top))
    owners = [polygon for polygon in merged.each() if (kdb.Region(track) - kdb.Region(polygon)).is_empty()]
    if len(owners) != 1:
        raise SizingError(f"no single {layer} shape holds the track {left:g}..{right:g} x {bottom:g}..{top:g} um")
    own = owners[0]

    # Branches butting the track
    branches = []
    for box in _boxes(kdb.Region(own) - kdb.Region(track)):
        butting = box.left == track.right or box.right == track.left
        if not butting or box.bottom < track.bottom or box.top > track.top:
            raise SizingError(f"the {layer} shape {box} on the track is not a strap butting it")
        branches.append((box.height() * DBU, box.width() * DBU))

    # Neighbours of every edge but the joined ends
    others = _boxes(merged - kdb.Region(own))
    joined = {side for side in ("bottom", "top") if side not in ends}
    pairs = []
    for edge in own.each_edge():
        across = edge.dy() == 0 and track.left <= min(edge.p1.x, edge.p2.x) and max(edge.p1.x, edge.p2.x) <= track.right
        if across and (("bottom" in joined and edge.p1.y == track.bottom)
                       or ("top" in joined and edge.p1.y == track.top)):
            continue
        pairs += [(spacing * DBU, run * DBU) for spacing, run in _facing(own, edge, others, _dbu(halo))]

    return BitlineGeometry(layer=layer, width_um=round((right - left), 6), length_um=round(top - bottom, 6),
                           neighbours=_grouped(pairs), branches=tuple(branches),
                           ends=sum(side in ends for side in ("bottom", "top")))


def drawn_cells(kit, record):
    """The drawn cells of the column by name, and the frame that the bitcell sets."""
    drawn = {"bitcell": draw_bitcell(kit, record.bitcell)}
    frame = column_frame(drawn["bitcell"][1])
    drawn["precharge"] = draw_precharge(kit, record.precharge, frame)
    drawn["write_driver"] = draw_write_driver(kit, record.write_driver, frame)
    drawn["boost_cap"] = draw_boost_cap(kit, record.boost_cap, frame)
    return drawn, frame


def tiled_column(kit, record):
    """column16 as the column tiler draws it, its geometry record and the frame."""
    drawn, frame = drawn_cells(kit, record)
    canvas, column = draw_column16(kit, record, drawn)
    return canvas, column, frame


def tiled_bitline(kit, record, port="BL"):
    """The bitline of column16 as tiled, measured out to Magic's halo.

    The tiler's own neighbour list stops at 1 um, short of the 8 um halo in
    which Magic still couples and shields, so only the track's ends are taken
    from its record and the drawn layer is measured again here.
    """
    canvas, column, frame = tiled_column(kit, record)
    entry = column.bitlines[port]
    left, right = frame.bitline_boxes[port]
    if abs(entry["width"] - (right - left)) > 1e-9:
        raise SizingError(f"the tiler records {port} {entry['width']:g} um wide, the frame {right - left:g} um")
    halo = wire_coefficients(kit, entry["layer"]).halo
    return measure_track(canvas.region(entry["layer"]), left, right, entry["bottom"], entry["top"],
                         ("bottom", "top"), halo, entry["layer"])


def stacked_layers(kit, record, layers=None, rows=ROWS, port="BL"):
    """Named layers of a column of any row count, its bitline layer and the box of the port's track, in um.

    The cells are stacked in the tiler's order, the write driver at the bottom,
    the rows above it with every second one mirrored, and the precharge on
    top; without layers, only the bitline layer is stacked. The tiler's
    supply drops and Metal4 straps are not drawn, which leaves the Metal2
    wire part about 3 % and the net's about 9 % under the tiled column16.
    """
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise SizingError(f"rows = {rows!r} must be a whole number of at least 1")
    drawn, frame = drawn_cells(kit, record)
    (bitcell_canvas, bitcell), (driver_canvas, driver) = drawn["bitcell"], drawn["write_driver"]
    precharge_canvas, precharge = drawn["precharge"]

    # Driver, rows, precharge
    stacked = {}
    for layer in layers or (frame.bitline_layer,):
        region = driver_canvas.region(layer)
        row = bitcell_canvas.region(layer)
        base = driver.height
        for index in range(rows):
            if index % 2:
                region += row.transformed(kdb.Trans(kdb.Trans.M0, kdb.Vector(0, _dbu(base + bitcell.height))))
            else:
                region += row.moved(0, _dbu(base))
            base += bitcell.height
        region += precharge_canvas.region(layer).moved(0, _dbu(base))
        stacked[layer] = region.merged()

    left, right = frame.bitline_boxes[port]
    top = round(driver.height + rows * bitcell.height + precharge.height, 6)
    return stacked, frame.bitline_layer, (left, right, driver.bitline_bottom, top)


def stacked_layer(kit, record, rows=ROWS, port="BL"):
    """The bitline layer of a column of any row count, and the box of the port's track, in um."""
    stacked, layer, track = stacked_layers(kit, record, rows=rows, port=port)
    return stacked[layer], layer, track


def stacked_bitline(kit, record, rows=ROWS, port="BL"):
    """The bitline of a column of any row count from the stacked cells."""
    region, layer, (left, right, bottom, top) = stacked_layer(kit, record, rows, port)
    halo = wire_coefficients(kit, layer).halo
    return measure_track(region, left, right, bottom, top, ("bottom", "top"), halo, layer)


# ----------------------------------------------------------------------
# Net shapes
# ----------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class BitlineNet:
    """The drawn layers about a bitline, and a box on its track that picks out its net."""
    port:   str
    layers: dict                  # kit layer -> klayout Region in nm
    seed:   tuple                 # (layer, left, bottom, right, top) in um
    origin: str = "drawn shapes"


def drawn_layers(canvas):
    """The layers that the net model reads, from a drawn canvas."""
    return {layer: canvas.region(layer).merged() for layer in NET_LAYERS + tuple(CUT_LAYERS) + UNREAD_LAYERS}


def tiled_net(kit, record, port="BL"):
    """The drawn layers of column16 as tiled, with the port's track as the seed of its net."""
    canvas, column, frame = tiled_column(kit, record)
    entry = column.bitlines[port]
    left, right = frame.bitline_boxes[port]
    return BitlineNet(port=port, layers=drawn_layers(canvas),
                      seed=(entry["layer"], left, entry["bottom"], right, entry["top"]), origin="tiled column16")


def stacked_net(kit, record, rows=ROWS, port="BL"):
    """The drawn layers of a column of any row count from the stacked cells."""
    names = NET_LAYERS + tuple(CUT_LAYERS) + UNREAD_LAYERS
    layers, layer, (left, right, bottom, top) = stacked_layers(kit, record, names, rows, port)
    return BitlineNet(port=port, layers=layers, seed=(layer, left, bottom, right, top),
                      origin=f"{rows} stacked rows")


def _net_regions(net):
    """All shapes of each layer of the model, and those of the net, followed through the cuts."""
    missing = [layer for layer in NET_LAYERS + tuple(CUT_LAYERS) + UNREAD_LAYERS if layer not in net.layers]
    if missing:
        raise SizingError(f"the drawn layers of {net.port} lack {', '.join(missing)}")
    layers = net.layers
    for layer in NET_LAYERS + tuple(CUT_LAYERS):
        for polygon in layers[layer].each():
            if not polygon.is_rectilinear():
                raise SizingError(f"the {layer} shape {polygon} is not Manhattan")
    shapes = {layer: layers[layer].merged() for layer in NET_LAYERS}
    shapes[DIFFUSION] = (layers[DIFFUSION] - layers["GatPoly"]).merged()

    # Seed on the track
    layer, *box = net.seed
    seed = kdb.Region(kdb.Box(*(_dbu(value) for value in box)))
    own = {name: kdb.Region() for name in NET_LAYERS}
    own[layer] = shapes[layer].interacting(seed)
    if own[layer].count() != 1 or not (seed - own[layer]).is_empty():
        raise SizingError(f"no single {layer} shape holds the track of {net.port} "
                          f"{box[0]:g}..{box[2]:g} x {box[1]:g}..{box[3]:g} um")

    # Through the cuts until nothing more joins
    while True:
        before = sum(region.area() for region in own.values())
        for cut, ends in CUT_LAYERS.items():
            joined = kdb.Region()
            for end in ends:
                joined += layers[cut].overlapping(own[end])
            for end in ends:
                own[end] = (own[end] + shapes[end].overlapping(joined)).merged()
        if sum(region.area() for region in own.values()) == before:
            return shapes, own


def _check_unread(net, own, halo):
    reach = kdb.Region()
    for region in own.values():
        reach += region
    reach = reach.sized(_dbu(halo))
    for layer in UNREAD_LAYERS:
        if not (net.layers[layer] & reach).is_empty():
            raise SizingError(f"{layer} lies within {halo:g} um of {net.port}, and the net model has no rules for it")


# ----------------------------------------------------------------------
# Net capacitance
# ----------------------------------------------------------------------

INDEX_CELL = 1000                 # nm, side of a bucket of the box index


@dataclass(frozen=True)
class LayerCoupling:
    """Coupling of the net to the shapes of one layer that are not on it."""
    layer:    str
    overlap:  Quantity
    fringe:   Quantity
    sidewall: Quantity

    @property
    def total(self):
        return self.overlap + self.fringe + self.sidewall


@dataclass(frozen=True)
class NetParts:
    port:      str
    shapes:    tuple              # (layer, um2) of the net's own shapes
    area:      Quantity
    fringe:    Quantity
    shielded:  Quantity
    couplings: tuple              # LayerCoupling in the order of NET_LAYERS

    @property
    def substrate(self):
        return self.area + self.fringe - self.shielded

    @property
    def total(self):
        return self.substrate + sum((coupling.total for coupling in self.couplings), Quantity(0.0, fF))

    def coupling(self, layer):
        return next(coupling for coupling in self.couplings if coupling.layer == layer)


class _BoxIndex:
    """The boxes of one layer in square buckets, each as (left, bottom, right, top, on the net)."""

    def __init__(self, boxes):
        self.boxes = boxes
        self.buckets = defaultdict(list)
        for number, box in enumerate(boxes):
            for key in self._keys(*box[:4]):
                self.buckets[key].append(number)

    @staticmethod
    def _keys(left, bottom, right, top):
        for column in range(left // INDEX_CELL, (right - 1) // INDEX_CELL + 1):
            for row in range(bottom // INDEX_CELL, (top - 1) // INDEX_CELL + 1):
                yield column, row

    def overlapping(self, left, bottom, right, top):
        numbers = sorted({number for key in self._keys(left, bottom, right, top)
                          for number in self.buckets.get(key, ())})
        return [box for box in (self.boxes[number] for number in numbers)
                if min(box[2], right) > max(box[0], left) and min(box[3], top) > max(box[1], bottom)]


def _marked(region, on_net):
    return [(box.left, box.bottom, box.right, box.top, on_net) for box in _boxes(region)]


def _square_um(region):
    return region.area() * DBU * DBU


def _sign(value):
    return (value > 0) - (value < 0)


def _edges(region):
    """Each edge of a merged Manhattan region as (low, high, line, outward normal), in nm."""
    found = []
    for polygon in region.each():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            # klayout runs hulls clockwise and holes the other way round, so
            # the inside is on the right of every edge and outward on the left.
            normal = (-_sign(dy), _sign(dx))
            low, high = sorted((edge.p1.x, edge.p2.x) if dx else (edge.p1.y, edge.p2.y))
            found.append((low, high, edge.p1.y if dx else edge.p1.x, normal))
    return found


def _local(box, line, normal):
    """A box as ((low, high) along an edge, (near, far) ahead of it), in nm."""
    left, bottom, right, top = box[:4]
    across, ahead = normal
    if ahead:
        return (left, right), ((bottom - line, top - line) if ahead > 0 else (line - top, line - bottom))
    return (bottom, top), ((left - line, right - line) if across > 0 else (line - right, line - left))


def _band(low, high, near, far, line, normal):
    """The box from near to far ahead of the stretch low..high of an edge, in nm."""
    across, ahead = normal
    if ahead > 0:
        return (low, line + near, high, line + far)
    if ahead < 0:
        return (low, line - far, high, line - near)
    if across > 0:
        return (line + near, low, line + far, high)
    return (line - far, low, line - near, high)


def _clipped(box, low, high, depth, line, normal):
    (first, last), (near, far) = _local(box, line, normal)
    return (max(first, low), min(last, high)), (max(near, 0), min(far, depth))


def _open_parts(low, high, line, normal, others):
    """Stretches of an edge with space outside; an edge against another layer of its plane has no fringe."""
    closed = []
    for index in others:
        for box in index.overlapping(*_band(low, high, 0, 1, line, normal)):
            (first, last), (near, far) = _local(box, line, normal)
            if near <= 0 < far:
                closed.append((max(first, low), min(last, high)))
    parts, position = [], low
    for first, last in sorted(closed):
        if first > position:
            parts.append((position, first))
        position = max(position, last)
    if high > position:
        parts.append((position, high))
    return parts


def _stretches(low, high, line, normal, index, halo):
    """(low, high, depth, whether the nearest shape ahead is on the net or None) for each stretch of an edge."""
    ahead = []
    for box in index.overlapping(*_band(low, high, 0, halo, line, normal)):
        (first, last), (near, _) = _local(box, line, normal)
        if near > 0:
            ahead.append((max(first, low), min(last, high), near, box[4]))

    cuts = sorted({low, high, *(value for first, last, _, _ in ahead for value in (first, last))})
    found = []
    for start, end in zip(cuts, cuts[1:]):
        facing = [(near, on_net) for first, last, near, on_net in ahead if first <= start and last >= end]
        found.append((start, end, *min(facing)) if facing else (start, end, halo, None))
    return found


def _open_integral(along, depth, shields, multiplier):
    """Magic's fringe share of a box ahead of an edge, less what shields cover, times its length in um."""
    (low, high), (near, far) = along, depth
    inside = [value for (first, last), _ in shields for value in (first, last) if low < value < high]
    cuts = sorted({low, high, *inside})
    total = 0.0
    for start, end in zip(cuts, cuts[1:]):
        covered = sorted((max(first, near), min(last, far)) for (lowest, highest), (first, last) in shields
                         if lowest <= start and highest >= end and min(last, far) > max(first, near))
        position = near
        for first, last in covered + [(far, far)]:
            if first > position:
                total += (end - start) * (math.atan(multiplier * first * DBU) - math.atan(multiplier * position * DBU))
            position = max(position, last)
    return FRINGE_SPREAD * total * DBU


def net_capacitance(kit, net, rules=None):
    """Wire part of CBL from every drawn shape of the bitline's net, by Magic's rules.

    The net is followed from its track through the cuts into Metal1 and the
    drains. Its area and edges go to substrate, less what other shapes
    shield. A shape of another layer over or under it takes the area it
    covers, and within the halo the fringe of each stretch of edge is shared
    out over the shapes ahead of it up to the nearest same-layer shape, that
    one by the sidewall term, the others by Magic's arctangent share, less
    what layers in between cover. The edges of shapes off the net give their
    fringe onto the net in the same way.

    Left out are Magic's corner fringe, which sign-off does not switch on,
    and one habit of Magic's: it lets no shield cut the fringe of an edge
    whose inside is one of its via areas, and as it grows Via1 by 5 nm those
    reach the track's edges. On column16 the model comes out 0.18 % under
    Magic, 0.13 % of it from that habit and the rest not traced.
    Non-Manhattan shapes fail.
    """
    rules = rules or net_rules(kit)
    shapes, own = _net_regions(net)
    _check_unread(net, own, rules.halo)
    index = {layer: _BoxIndex(_marked(own[layer], True) + _marked(shapes[layer] - own[layer], False))
             for layer in NET_LAYERS}
    halo = _dbu(rules.halo)
    atto = defaultdict(float)

    def stretches(region, layer):
        """Each stretch of the open edges of a region with its depth, what ends it, its line and normal."""
        plane = [index[other] for other in NET_LAYERS
                 if other != layer and rules.layers[other].plane == rules.layers[layer].plane]
        for low, high, line, normal in _edges(region):
            for start, end in _open_parts(low, high, line, normal, plane):
                for stretch in _stretches(start, end, line, normal, index[layer], halo):
                    yield *stretch, line, normal

    def ahead_of(layer, other, first, last, depth, line, normal):
        """The boxes of another layer in a stretch's band, each with its share less what layers between cover."""
        multiplier = rules.multiplier(layer, other)
        for box in index[other].overlapping(*_band(first, last, 0, depth, line, normal)):
            along, ahead = _clipped(box, first, last, depth, line, normal)
            cover = [_local(found, line, normal) for between in rules.between(layer, other)
                     for found in index[between].overlapping(*_band(*along, *ahead, line, normal))]
            yield box[4], along, ahead, cover, multiplier

    # Area to substrate
    for layer in NET_LAYERS:
        if rules.layers[layer].area is not None:
            atto["area"] += rules.layers[layer].area * _square_um(own[layer])

    # Area over and under other layers
    for (upper, lower), cap in rules.overlap.items():
        between = kdb.Region()
        for layer in rules.between(upper, lower):
            between += shapes[layer]
        above = (own[upper] & shapes[lower]) - between
        atto["shielded"] += rules.layers[upper].area * _square_um(above)
        atto[(lower, "overlap")] += cap * _square_um(above - own[lower])
        below = ((shapes[upper] - own[upper]) & own[lower]) - between
        atto[(upper, "overlap")] += cap * _square_um(below)

    # Edges of the net
    for layer in NET_LAYERS:
        edge = rules.layers[layer]
        if edge.perimeter is None or own[layer].is_empty():
            continue
        substrate = rules.substrate_multiplier(layer)
        for first, last, depth, on_net, line, normal in stretches(own[layer], layer):
            length = (last - first) * DBU
            atto["fringe"] += edge.perimeter * length
            if on_net is not None:
                spacing = depth * DBU
                if spacing + edge.offset <= 0:
                    raise SizingError(f"a {layer} spacing of {spacing:g} um is inside the sidewall offset "
                                      f"{edge.offset:g} um")
                if not on_net:
                    atto[(layer, "sidewall")] += edge.sidewall * length / (spacing + edge.offset)
                atto["shielded"] += edge.perimeter * length * (1 - FRINGE_SPREAD * math.atan(substrate * spacing))

            for (edge_layer, other), cap in rules.sideoverlap.items():
                if edge_layer != layer:
                    continue
                lower = rules.layers[other].order < edge.order
                for own_box, along, ahead, cover, multiplier in ahead_of(layer, other, first, last, depth, line,
                                                                         normal):
                    # Magic takes the whole share under the net's own shape
                    # off the substrate, even where a layer between claims it.
                    if own_box:
                        cover = ()
                    else:
                        atto[(other, "fringe")] += cap * _open_integral(along, ahead, cover, multiplier)
                    if lower:
                        atto["shielded"] += edge.perimeter * _open_integral(along, ahead, cover, substrate)

    # Edges of other nets onto the net
    for layer in NET_LAYERS:
        targets = [(other, cap) for (edge_layer, other), cap in rules.sideoverlap.items()
                   if edge_layer == layer and not own[other].is_empty()]
        if not targets:
            continue
        for first, last, depth, _, line, normal in stretches(shapes[layer] - own[layer], layer):
            for other, cap in targets:
                for own_box, along, ahead, cover, multiplier in ahead_of(layer, other, first, last, depth, line,
                                                                         normal):
                    if own_box:
                        atto[(layer, "fringe")] += cap * _open_integral(along, ahead, cover, multiplier)

    def femto(value):
        return Quantity(value * ATTO_TO_FEMTO, fF)

    kinds = ("overlap", "fringe", "sidewall")
    return NetParts(
        port      = net.port,
        shapes    = tuple((layer, round(_square_um(own[layer]), 6)) for layer in NET_LAYERS
                          if not own[layer].is_empty()),
        area      = femto(atto["area"]),
        fringe    = femto(atto["fringe"]),
        shielded  = femto(atto["shielded"]),
        couplings = tuple(LayerCoupling(layer, *(femto(atto[(layer, kind)]) for kind in kinds))
                          for layer in NET_LAYERS),
    )


def wire_part(kit, geometry):
    """Wire part of a bitline given as a geometry record or as its drawn net."""
    if isinstance(geometry, BitlineNet):
        return net_capacitance(kit, geometry)
    return wire_capacitance(kit, geometry)


# ----------------------------------------------------------------------
# Junction part
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Drain:
    """One kind of device with its drain on the bitline, and its bias apart from the bitline.

    A device of the sensing gate has its gate on the bitline instead, and
    then drain names the bias of its drain.
    """
    name:   str
    model:  str
    width:  Quantity
    length: Quantity
    count:  int
    gate:   str
    source: str
    body:   str
    drain:  str = ""


@dataclass(frozen=True)
class DrainCapacitance:
    drain:     Drain
    junction:  Quantity
    overlap:   Quantity
    intrinsic: Quantity

    @property
    def each(self):
        return self.junction + self.overlap + self.intrinsic

    @property
    def total(self):
        return self.each * self.drain.count


@dataclass(frozen=True)
class JunctionParts:
    drains:    tuple
    method:    str
    process:   str
    vdd:       float
    temp:      float
    bitline_v: float
    folder:    Path | None = None

    @property
    def total(self):
        return sum((drain.total for drain in self.drains), Quantity(0.0, fF))


def bitline_drains(record, rows=ROWS):
    """The devices on BL: the access devices of every row, precharge, equaliser, the driver's pull-down, the
    hold-up of the other side, which is off while BL is written, and the gates of the sensing inverter, whose
    output is high while BL is low."""
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise SizingError(f"rows = {rows!r} must be a whole number of at least 1")
    cell, precharge, driver = record.bitcell, record.precharge, record.write_driver
    return (
        Drain("access",    NMOS, cell.access_w,        cell.access_l,     rows, "LOW",  "LOW",  "LOW"),
        Drain("precharge", PMOS, precharge.precharge_w, precharge.length, 1,    "HIGH", "HIGH", "HIGH"),
        Drain("equalise",  PMOS, precharge.equalise_w,  precharge.length, 1,    "HIGH", "HIGH", "HIGH"),
        Drain("pulldown",  NMOS, driver.pulldown_w,     driver.length,    1,    "LOW",  "LOW",  "LOW"),
        Drain("hold",      PMOS, driver.hold_w,         driver.length,    1,    "HIGH", "HIGH", "HIGH"),
        Drain("sense_n",   NMOS, driver.sense_nmos_w,   driver.length,    1,    "",     "LOW",  "LOW",  "HIGH"),
        Drain("sense_p",   PMOS, driver.sense_pmos_w,   driver.length,    1,    "",     "HIGH", "HIGH", "HIGH"),
    )


def junction_deck(drains, bitline_v, method):
    """A deck with one device of each kind, each drain on its own source at the bitline voltage."""
    lines = [f"* cbl_junction   drains on the bitline, {method}",
             "vlow   LOW  0 0",
             "vhigh  HIGH 0 {vdd}"]
    low, high = bitline_v - STEP_V / 2, bitline_v + STEP_V / 2
    for drain in drains:
        if method == "op":
            level = f"{bitline_v:.10g}"
        else:
            level = (f"pwl(0 {low:.10g} {STEP_START_NS:g}n {low:.10g} "
                     f"{STEP_END_NS:g}n {high:.10g})")
        node = f"D{drain.name.upper()}"
        terminals = f"{drain.drain} {node}" if drain.drain else f"{node} {drain.gate}"
        lines += [f"v{drain.name} {node} 0 {level}",
                  f"x{drain.name} {terminals} {drain.source} {drain.body} {drain.model} "
                  f"w={to_float(drain.width, um):.3f}u l={to_float(drain.length, um):.3f}u"]

    lines += [".control"]
    if method == "op":
        lines += ["op"]
        for drain in drains:
            instance = f"@n.x{drain.name}.n{drain.model}"
            if drain.drain:
                # A gate on the bitline has no junction. PSP's cgg leaves
                # out the overlaps, so both are added as the overlap part.
                lines += [f"let {drain.name}_junction = 0",
                          f"let {drain.name}_overlap = {instance}[cgdol] + {instance}[cgsol]",
                          f"let {drain.name}_intrinsic = {instance}[cgg]"]
            else:
                lines += [f"let {drain.name}_junction = {instance}[cjd]",
                          f"let {drain.name}_overlap = {instance}[cgdol]",
                          f"let {drain.name}_intrinsic = {instance}[cdd]"]
            lines += [f"print {drain.name}_junction {drain.name}_overlap {drain.name}_intrinsic"]
    else:
        first, last = WINDOW_NS
        lines += [f"tran 5p {last + 0.5:g}n"]
        for drain in drains:
            current = f"i(v{drain.name})"
            lines += [f"meas tran {drain.name}_charge integ {current} from={first:g}n to={last:g}n",
                      f"meas tran {drain.name}_before find {current} at={STEP_START_NS - 0.1:g}n",
                      f"meas tran {drain.name}_after find {current} at={last - 0.1:g}n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def junction_capacitance(record, root, rows=ROWS, process="tt", vdd=0.9, temp=27.0, bitline_v=None,
                         method="op"):
    """Junction part of CBL from one ngspice run of the drains on the bitline.

    The operating-point method reads the PSP drain junction (cjd), the
    gate-drain overlap (cgdol) and the intrinsic drain capacitance (cdd) of
    each device, so the breakdown comes with the figure. The charge method
    steps the drains by 10 mV about the same point and integrates the source
    current; it serves as the cross-check of the first.
    """
    if method not in ("op", "charge"):
        raise SizingError(f"method {method!r} is not op or charge")
    if process not in PROCESSES:
        raise SizingError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    bitline_v = vdd if bitline_v is None else bitline_v
    drains = bitline_drains(record, rows)

    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    deck = root / f"cbl_junction_{method}.sp"
    deck.write_text(junction_deck(drains, bitline_v, method))
    if method == "op":
        expect = tuple(f"{drain.name}_{part}" for drain in drains for part in ("junction", "overlap", "intrinsic"))
    else:
        expect = tuple(f"{drain.name}_{part}" for drain in drains for part in ("charge", "before", "after"))
    run = Run(deck, process=process, vdd=vdd, temp=temp, expect=expect, label=f"cbl_junction_{method}",
              minutes=2.0)
    try:
        figures = run_one(run, root)
    except SpiceError as error:
        raise SizingError(str(error)) from None

    found = []
    for drain in drains:
        if method == "op":
            parts = [Quantity(figures[f"{drain.name}_{part}"] * 1e15, fF) for part in ("junction", "overlap", "intrinsic")]
        else:
            # Leakage flows through the whole window; its mean before and after
            # the step is taken off the integrated charge.
            window = (WINDOW_NS[1] - WINDOW_NS[0]) * 1e-9
            leakage = (figures[f"{drain.name}_before"] + figures[f"{drain.name}_after"]) / 2 * window
            charge = -(figures[f"{drain.name}_charge"] - leakage)
            parts = [Quantity(charge / STEP_V * 1e15, fF), Quantity(0.0, fF), Quantity(0.0, fF)]
        found.append(DrainCapacitance(drain, *parts))
    return JunctionParts(drains=tuple(found), method=method, process=process, vdd=vdd, temp=temp,
                         bitline_v=bitline_v, folder=figures.folder)


# ----------------------------------------------------------------------
# CBL
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Cbl:
    geometry: object              # BitlineGeometry or BitlineNet
    wire:     object              # WireParts or NetParts
    junction: JunctionParts
    rows:     int = ROWS

    @property
    def total(self):
        return self.wire.total + self.junction.total


def bitline_capacitance(kit, record, geometry, root, rows=ROWS, process="tt", vdd=0.9, temp=27.0,
                        bitline_v=None):
    """CBL = wire + junction, with both parts kept for the breakdown."""
    wire = wire_part(kit, geometry)
    junction = junction_capacitance(record, root, rows, process, vdd, temp, bitline_v)
    return Cbl(geometry=geometry, wire=wire, junction=junction, rows=rows)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def report(cbl):
    net, wire, junction = cbl.geometry, cbl.wire, cbl.junction

    def femto(value):
        return f"{to_float(value, fF):7.3f} fF"

    def column(value):
        return f"{to_float(value, fF):9.3f}"

    shapes = ", ".join(f"{layer} {area:.3f} um2" for layer, area in wire.shapes)
    lines = [
        f"CBL of {net.port}, {cbl.rows} rows, {junction.process}, {junction.vdd:g} V, {junction.temp:g} C, "
        f"bitline at {junction.bitline_v:g} V",
        "",
        f"Wire of the {net.port} net in the {net.origin}, by Magic's nominal rules",
        f"  shapes on the net   {shapes}",
        f"  substrate area      {femto(wire.area)}",
        f"  substrate fringe    {femto(wire.fringe)}",
        f"  shielded            {femto(-wire.shielded)}",
        f"  substrate           {femto(wire.substrate)}",
        "",
        "  other layer     overlap     fringe   sidewall      total",
    ]
    lines += [f"  {coupling.layer:<12}{column(coupling.overlap)}  {column(coupling.fringe)}"
              f"  {column(coupling.sidewall)}  {column(coupling.total)}"
              for coupling in wire.couplings if to_float(coupling.total, fF) > 0]
    lines += [
        f"  wire                {femto(wire.total)}",
        "",
        f"Drains, {'operating point' if junction.method == 'op' else 'charge on a 10 mV step'}",
        "  device      count   junction   overlap   intrinsic      each       total",
    ]
    for part in junction.drains:
        lines.append(f"  {part.drain.name:<10} {part.drain.count:5d}   {to_float(part.junction, fF):8.4f}"
                     f"   {to_float(part.overlap, fF):7.4f}   {to_float(part.intrinsic, fF):9.2g}"
                     f"   {to_float(part.each, fF):7.4f}   {femto(part.total)}")
    lines += [f"  {'junction':<10} {'':5}   {'':8}   {'':7}   {'':9}   {'':7}   {femto(junction.total)}",
              "", f"CBL                   {femto(cbl.total)}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lerassist.sizing.cbl",
                                     description="Print CBL and its parts for the sizing record.")
    parser.add_argument("--record", default=str(DEFAULT_RECORD), help="sizing record")
    parser.add_argument("--rows", type=int, default=ROWS,
                        help=f"rows on the bitline; {ROWS} is the tiled column16, others stack the cells")
    parser.add_argument("--process", default="tt", choices=PROCESSES)
    parser.add_argument("--vdd", type=float, default=0.9, help="supply in V (default: the write supply)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--bitline-v", type=float, default=None, help="bitline voltage in V (default: VDD)")
    parser.add_argument("--keep", default=None, help="folder for the ngspice run (default: a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        kit = load_kit()
        record = read_record(arguments.record)
        if arguments.rows == ROWS:
            net = tiled_net(kit, record)
        else:
            net = stacked_net(kit, record, arguments.rows)
        with tempfile.TemporaryDirectory(prefix="cbl_") as scratch:
            cbl = bitline_capacitance(kit, record, net, arguments.keep or scratch, arguments.rows,
                                      arguments.process, arguments.vdd, arguments.temp, arguments.bitline_v)
    except (SizingError, KitError, RecordError, ValueError) as error:
        print(f"cbl: {error}", file=sys.stderr)
        return 1
    print(report(cbl))
    return 0


if __name__ == "__main__":
    sys.exit(main())
