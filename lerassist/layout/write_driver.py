# ======================================================================
# write_driver.py   write driver with its boost_en logic
# ======================================================================

import heapq
import math
from dataclasses import dataclass, field

from lerassist.layout.primitives import Canvas, snap
from lerassist.netlist import bbm_nets
from lerassist.units import to_float, um

EPSILON = 1e-6

METAL2 = 2
METAL3 = 3
WIRE_LAYERS = {METAL2: "Metal2", METAL3: "Metal3"}

# Left nets and their right images; SWT_LOW is the part of SWT in the bottom window
MIRRORED_NETS = {
    "BL": "BLB", "NBLT": "NBLC", "BOOSTT": "BOOSTC", "SELT": "SELC", "SELT_N": "SELC_N",
    "SWT": "SWC", "SWT_LOW": "SWC_LOW", "KT": "KC", "SENSET": "SENSEC",
    **{f"BBMT{stage}": f"BBMC{stage}" for stage in range(1, 9)},
}
SELF_MIRRORED_NETS = ("BOOST_EN",)

# Least supply rail width
RAIL_WIDTH = 0.30

# Output track (index into the left half's Metal2 tracks) and direction of the
# boost driver, the break-before-make inverters, the SWT NAND and the SELT
# NAND. The first that places and routes is kept.
SIDE_LAYOUTS = (
    ((0, -1), (1, -1), (1, 1), (1, -1)),
    ((1, 1), (1, 1), (1, 1), (1, 1)),
    ((2, 1), (0, -1), (1, -1), (1, -1)),
    ((1, 1), (1, 1), (1, -1), (1, 1)),
)

# The sensing inverter takes its output on the second track and its gate pad
# on the first, from where a Metal1 stretch reaches the bitline.
SENSE_LAYOUT = (1, 1)

# Routing rows between the shared logic and the upper side bands
CHANNEL_ROWS   = 4

# Extra router cost of a node under an NBL track or beside it on Metal3,
# by layer and the spacing below which it applies, and of a Metal4 supply
# stub across a track
NBL_COSTS      = ((METAL2, 0.00, 2.0), (METAL3, 0.30, 2.0))
CROSSING_COST  = 2.0

# Router costs per um and per Via2
WIRE_COST = {(METAL2, "vertical"): 1.0, (METAL2, "horizontal"): 2.5,
             (METAL3, "vertical"): 1.3, (METAL3, "horizontal"): 1.0}
VIA_COST  = 0.4
PASSES    = 80


class RoutingError(ValueError):
    pass


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class WriteDriverGeometry:
    """What the tiler and the checks need to know of a drawn write driver, in um."""
    width:              float
    height:             float
    bitline_layer:      str
    bitline_boxes:      dict
    bitline_bottom:     float
    boost_track_layer:  str
    boost_track_width:  float
    boost_tracks:       dict
    input_layer:        str
    input_pins:         dict
    rail_width:         float
    vdd_rails:          tuple
    vss_rails:          tuple
    strap_layer:        str
    strap_width:        float
    vdd_straps:         tuple
    vss_straps:         tuple
    side_windows:       tuple
    crossing_window:    tuple
    switch_band:        tuple
    hold_band:          tuple
    bbm_stages:         int


# ----------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    contact:                float
    contact_space:          float
    contact_in_active:      float
    contact_in_poly:        float
    contact_to_gate:        float
    contact_to_active:      float
    poly_width:             float
    poly_space:             float
    endcap:                 float
    poly_to_active:         float
    active_width:           float
    active_space:           float
    active_area:            float
    well_around_p:          float
    well_to_n:              float
    well_around_tie:        float
    well_to_ptie:           float
    well_space:             float
    psd_around_gate:        float
    psd_to_gate:            float
    psd_around_p:           float
    psd_to_ntie:            float
    psd_around_ptie:        float
    psd_space:              float
    metal1_width:           float
    metal1_space:           float
    metal1_endcap:          float
    metal1_area:            float
    via1:                   float
    via1_space:             float
    via1_in_metal1:         float
    via1_endcap:            float
    metal_width:            float
    metal_space:            float
    metal_area:             float
    via:                    float
    via_space:              float
    via_in_metal:           float
    via_endcap:             float
    grid:                   float

    @classmethod
    def read(cls, canvas):
        rule = canvas.rule
        kit = canvas.kit
        return cls(
            contact                = rule("Cnt.a"),
            contact_space          = rule("Cnt.b"),
            contact_in_active      = rule("Cnt.c"),
            contact_in_poly        = rule("Cnt.d"),
            contact_to_gate        = rule("Cnt.f"),
            contact_to_active      = rule("Cnt.e"),
            poly_width             = rule("Gat.a"),
            poly_space             = rule("Gat.b"),
            endcap                 = rule("Gat.c"),
            poly_to_active         = rule("Gat.d"),
            active_width           = rule("Act.a"),
            active_space           = rule("Act.b"),
            active_area            = to_float(kit.rule("Act.d"), um ** 2),
            well_around_p          = rule("NW.c"),
            well_to_n              = rule("NW.d"),
            well_around_tie        = rule("NW.e"),
            well_to_ptie           = rule("NW.f"),
            well_space             = rule("NW.b"),
            psd_around_gate        = rule("pSD.i"),
            psd_to_gate            = rule("pSD.j"),
            psd_around_p           = rule("pSD.c"),
            psd_to_ntie            = rule("pSD.d1"),
            psd_around_ptie        = rule("pSD.c1"),
            psd_space              = rule("pSD.b"),
            metal1_width           = rule("M1.a"),
            metal1_space           = rule("M1.b"),
            metal1_endcap          = rule("M1.c1"),
            metal1_area            = to_float(kit.rule("M1.d"), um ** 2),
            via1                   = rule("V1.a"),
            via1_space             = rule("V1.b"),
            via1_in_metal1         = rule("V1.c"),
            via1_endcap            = rule("V1.c1"),
            metal_width            = rule("Mn.a"),
            metal_space            = rule("Mn.b"),
            metal_area             = to_float(kit.rule("Mn.d"), um ** 2),
            via                    = rule("Vn.a"),
            via_space              = rule("Vn.b"),
            via_in_metal           = rule("Mn.c"),
            # The deck's table of defaults has no Mn.c1; Vn.c1 holds the same
            # 0.05 um in the layout rules document.
            via_endcap             = rule("Vn.c1"),
            grid                   = rule("grid"),
        )

    def up(self, value, steps=1):
        """value rounded up to whole multiples of steps grid steps."""
        unit = steps * self.grid
        return round(math.ceil(value / unit - EPSILON) * unit, 6)

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < EPSILON

    @property
    def contact_region(self):
        return self.contact + 2 * self.contact_in_active

    @property
    def tie_half(self):
        return self.contact_region / 2

    @property
    def contact_pitch(self):
        return self.contact + self.contact_space

    @property
    def bar_inset(self):
        """How far a contact bar's Metal1 ends inside its Activ edge."""
        return self.contact_in_active - self.metal1_endcap

    def gate_clearance(self, gate_width, terminal_height):
        """Contact edge to gate edge; a terminal taller than its gate steps one Gat.d away first."""
        if terminal_height > gate_width + EPSILON:
            return max(self.contact_to_gate, self.poly_to_active + self.contact_in_active)
        return self.contact_to_gate

    @property
    def pad(self):
        """Metal2 or Metal3 landing of a via, as (across, along) the track."""
        via = max(self.via1, self.via)
        return via + 2 * self.via_in_metal, via + 2 * self.via_endcap

    @property
    def via1_pad(self):
        """Metal1 landing of a Via1 on a contact bar, as (across, along)."""
        return self.via1 + 2 * self.via1_in_metal1, self.via1 + 2 * self.via1_endcap

    @property
    def gate_pad(self):
        """Metal1 pad over a gate contact that also lands a Via1, as (x, y)."""
        across = self.via1 + 2 * self.via1_endcap
        along = max(self.via1 + 2 * self.via1_in_metal1, self.contact + 2 * self.metal1_endcap,
                    self.metal1_area / across)
        # Whole even grid steps keep a pad centred on a grid point on the grid.
        return across, self.up(along, 2)

    @property
    def poly_pad(self):
        return self.contact + 2 * self.contact_in_poly

    @property
    def landing(self):
        """Length of a lone via landing that meets the least metal area."""
        return self.up(self.metal_area / self.pad[0])

    @property
    def track_pitch(self):
        # Magic's reader fuses via cuts that are exactly one via space apart
        # into one contact, so vias on neighbouring tracks keep a grid step more.
        return max(self.pad[0] + self.metal_space,
                   self.via1 + self.via1_space + self.grid, self.via + self.via_space + self.grid)

    @property
    def row_pitch(self):
        return self.pad[1] + self.metal_space


# ----------------------------------------------------------------------
# Shape sheets
# ----------------------------------------------------------------------

class Sheet:
    """Shapes of one part of the cell in um, kept apart so that a half can be mirrored."""

    def __init__(self):
        self.shapes = []

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if right - left < EPSILON or top - bottom < EPSILON:
            raise ValueError(f"empty {layer} box at {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        self.shapes.append((layer, left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def draw(self, canvas, mirror_width=None):
        for layer, x1, y1, x2, y2 in self.shapes:
            canvas.box(layer, x1, y1, x2, y2)
            if mirror_width is not None:
                canvas.box(layer, mirror_width - x2, y1, mirror_width - x1, y2)


class Placed:
    """A sheet drawn in a band's own coordinates and placed by a y transform."""

    def __init__(self, sheet, place):
        self.sheet = sheet
        self.place = place

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, x1, self.place(y1), x2, self.place(y2))

    def square(self, layer, x, y, size):
        self.sheet.square(layer, x, self.place(y), size)


# ----------------------------------------------------------------------
# Diffusion strips
# ----------------------------------------------------------------------

@dataclass
class Term:
    net:       str
    contacted: bool = True
    height:    float = 0.0
    x:         float = 0.0
    contacts:  tuple = ()


@dataclass
class Gate:
    net:    str
    length: float
    width:  float
    x:      float = 0.0


def terminal_heights(rules, items):
    """A terminal is as tall as its widest neighbour, and a contacted one at least a contact region."""
    for index, item in enumerate(items):
        if isinstance(item, Gate):
            continue
        neighbours = [items[j].width for j in (index - 1, index + 1)
                      if 0 <= j < len(items) and isinstance(items[j], Gate)]
        least = rules.contact_region if item.contacted else 0.0
        item.height = max([least] + neighbours)


def clearance(rules, strips, term_index, gate_index):
    """Distance from a terminal's centre to the near edge of a gate beside it, over all strips."""
    distance = 0.0
    for items in strips:
        term, gate = items[term_index], items[gate_index]
        if term.contacted:
            need = rules.contact / 2 + rules.gate_clearance(gate.width, term.height)
        else:
            need = rules.poly_space / 2
        distance = max(distance, need)
    return distance


def lay_out(rules, strips, first_x, direction=1):
    """Centres of the columns of strips that share their gates, from first_x in direction.

    Terminal centres and gate edges stay on the grid, so a gate centre sits
    on half the grid when its length is odd in grid steps.
    """
    x = snap(first_x)
    for items in strips:
        items[0].x = x
    for index in range(1, len(strips[0])):
        if isinstance(strips[0][index], Gate):
            length = strips[0][index].length
            near = snap(x + direction * clearance(rules, strips, index - 1, index))
            centre = near + direction * length / 2
            x = near + direction * length
        else:
            x = snap(x + direction * clearance(rules, strips, index, index - 1))
            centre = x
        for items in strips:
            items[index].x = centre


def draw_strip(sheet, rules, items, bottom, reach=None):
    """Activ of one strip, bottom-aligned, stepped where a terminal is taller than its gate.

    An end terminal runs on to reach when reach lies beyond it.
    """
    ordered = sorted(items, key=lambda item: item.x)
    half_region = rules.contact_region / 2
    for index, item in enumerate(ordered):
        if isinstance(item, Gate):
            sheet.box("Activ", item.x - item.length / 2, bottom, item.x + item.length / 2, bottom + item.width)
            continue
        left = ordered[index - 1] if index > 0 else None
        right = ordered[index + 1] if index + 1 < len(ordered) else None
        x1 = item.x - half_region if left is None else left.x + left.length / 2
        x2 = item.x + half_region if right is None else right.x - right.length / 2
        if reach is not None and left is None:
            x1 = min(x1, reach)
        if reach is not None and right is None:
            x2 = max(x2, reach)
        if left is not None and item.height > left.width + EPSILON:
            sheet.box("Activ", x1, bottom, x1 + rules.poly_to_active, bottom + left.width)
            x1 += rules.poly_to_active
        if right is not None and item.height > right.width + EPSILON:
            sheet.box("Activ", x2 - rules.poly_to_active, bottom, x2, bottom + right.width)
            x2 -= rules.poly_to_active
        sheet.box("Activ", x1, bottom, x2, bottom + item.height)


def contact_column(sheet, rules, term, bottom):
    """Contacts of a terminal, centred in its height, and the Metal1 bar over them."""
    usable = term.height - 2 * rules.contact_in_active - rules.contact
    count = int(math.floor(usable / rules.contact_pitch + EPSILON)) + 1
    span = (count - 1) * rules.contact_pitch + rules.contact
    first = snap(bottom + (term.height - span) / 2) + rules.contact / 2
    centres = [first + k * rules.contact_pitch for k in range(count)]
    for y in centres:
        sheet.square("Cont", term.x, y, rules.contact)
    term.contacts = (centres[0] - rules.contact / 2 - rules.metal1_endcap,
                     centres[-1] + rules.contact / 2 + rules.metal1_endcap)
    sheet.box("Metal1", term.x - rules.contact / 2, term.contacts[0],
              term.x + rules.contact / 2, term.contacts[1])


# ----------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------

@dataclass
class BandFrame:
    """Heights of one band in its own coordinates: VSS rail at 0, VDD rail at height."""
    n_bottom: float
    n_top:    float
    gap_row:  float
    p_bottom: float
    p_top:    float
    psd_top:  float
    height:   float
    n_rows:   tuple
    p_rows:   tuple


def band_frame(rules, n_height, p_height, gate_tops):
    """Rows of a band whose strips are n_height and p_height tall; gate_tops are the P channel tops."""
    half = rules.tie_half
    gate_pad_y = rules.gate_pad[1]

    # N strip clear of the p-tap
    n_bottom = max(half + rules.psd_around_ptie + rules.psd_to_gate,
                   half + rules.active_space,
                   half + rules.poly_to_active + rules.endcap,
                   RAIL_WIDTH / 2 + rules.metal1_space + rules.bar_inset)
    n_top = n_bottom + n_height

    # Gate pad row between the strips
    gap_row = n_top + rules.metal1_space - rules.bar_inset + gate_pad_y / 2
    p_bottom = max(gap_row + gate_pad_y / 2 + rules.metal1_space - rules.bar_inset,
                   n_top + rules.well_to_n + rules.well_around_p,
                   n_top + rules.psd_to_gate + rules.psd_around_gate)
    # P strip and the n-tap above it
    p_top = p_bottom + p_height
    psd_top = max([p_top + rules.psd_around_p] + [p_bottom + top + rules.psd_around_gate for top in gate_tops])
    height = max(psd_top + rules.psd_to_ntie + half,
                 p_top + rules.active_space + half,
                 p_top + rules.endcap + rules.poly_to_active + half,
                 p_top - rules.bar_inset + rules.metal1_space + RAIL_WIDTH / 2)
    n_bottom, n_top, gap_row, p_bottom, p_top, psd_top, height = (
        snap(value) for value in (n_bottom, n_top, gap_row, p_bottom, p_top, psd_top, height))

    # Routing rows a pad pitch apart
    pitch = rules.row_pitch
    n_rows = []
    row = gap_row - pitch
    while row >= pitch - EPSILON:
        n_rows.append(snap(row))
        row -= pitch
    p_rows = []
    row = gap_row + pitch
    while row <= height - pitch + EPSILON:
        p_rows.append(snap(row))
        row += pitch
    return BandFrame(n_bottom, n_top, gap_row, p_bottom, p_top, psd_top, height,
                     tuple(sorted(n_rows)), tuple(p_rows))


@dataclass
class BandPlan:
    """One band of cells; a flipped band has its VDD rail below and VSS above."""
    cells:   list
    flipped: bool
    base:    float = 0.0
    frame:   BandFrame = None

    def y(self, local):
        return self.base + (self.frame.height - local if self.flipped else local)

    @property
    def top(self):
        return snap(self.base + self.frame.height)

    @property
    def bottom_net(self):
        return "VDD" if self.flipped else "VSS"

    @property
    def top_net(self):
        return "VSS" if self.flipped else "VDD"

    def rows(self):
        frame = self.frame
        return sorted(snap(self.y(row)) for row in frame.n_rows + (frame.gap_row,) + frame.p_rows)


def stack_bands(rules, plans, base):
    """Frames and bases of bands stacked from base; returns the top rail."""
    for plan in plans:
        n_height, p_height, tops = 0.0, 0.0, []
        for cell in plan.cells:
            cell_n, cell_p, cell_tops = cell.heights()
            n_height, p_height = max(n_height, cell_n), max(p_height, cell_p)
            tops += cell_tops
        plan.frame = band_frame(rules, n_height, p_height, tops)
        plan.base = base
        base = plan.top
    return base


# ----------------------------------------------------------------------
# Gate cells
# ----------------------------------------------------------------------

@dataclass
class Cell:
    """An inverter or a two-input NAND on one band, placed by its output column."""
    kind:      str
    anchor:    float
    direction: int
    nets:      dict
    n_width:   float
    p_width:   float
    length:    float
    n_items:   list = field(default_factory=list)
    p_items:   list = field(default_factory=list)
    reach:     float = None

    def build(self, rules):
        nets, length = self.nets, self.length
        if self.kind == "inverter":
            self.n_items = [Term(nets["y"]), Gate(nets["a"], length, self.n_width), Term("VSS")]
            self.p_items = [Term(nets["y"]), Gate(nets["a"], length, self.p_width), Term("VDD")]
            for items in (self.n_items, self.p_items):
                terminal_heights(rules, items)
            lay_out(rules, [self.n_items, self.p_items], self.anchor, -self.direction)
            return

        # The A input sits beside the output end of the N stack, as in the schematic.
        stack = nets["y"] + "_X"
        self.n_items = [Term(nets["y"]), Gate(nets["a"], length, self.n_width), Term(stack, contacted=False),
                        Gate(nets["b"], length, self.n_width), Term("VSS")]
        self.p_items = [Term("VDD"), Gate(nets["a"], length, self.p_width), Term(nets["y"]),
                        Gate(nets["b"], length, self.p_width), Term("VDD")]
        for items in (self.n_items, self.p_items):
            terminal_heights(rules, items)
        lay_out(rules, [items[2::-1] for items in (self.n_items, self.p_items)], self.anchor, -self.direction)
        lay_out(rules, [items[2:] for items in (self.n_items, self.p_items)], self.anchor, self.direction)

    @property
    def gates(self):
        return [item for item in self.n_items if isinstance(item, Gate)]

    def extent(self, rules):
        half = rules.contact_region / 2
        xs = [item.x for item in self.n_items + self.p_items if isinstance(item, Term)]
        return min(xs) - half, max(xs) + half

    def supply_toward(self, x):
        """Whether the end terminals nearest x are the supplies on both strips."""
        for items, supply in ((self.n_items, "VSS"), (self.p_items, "VDD")):
            terms = sorted((item for item in items if isinstance(item, Term)), key=lambda item: abs(item.x - x))
            if terms[0].net != supply:
                return False
        return True

    def heights(self):
        n_height = max(item.height if isinstance(item, Term) else item.width for item in self.n_items)
        p_height = max(item.height if isinstance(item, Term) else item.width for item in self.p_items)
        return n_height, p_height, [item.width for item in self.p_items if isinstance(item, Gate)]

    def input_columns(self, rules):
        """Gate pad tracks: one track pitch from the output track, each on its input's side."""
        pitch = rules.track_pitch
        found = {"a": snap(self.anchor - self.direction * pitch)}
        if self.kind == "nand2":
            found["b"] = snap(self.anchor + self.direction * pitch)
        return found

    def draw_devices(self, rules, sheet, frame):
        """Both strips with their contacts, and the gate poly from end cap to end cap."""
        for items, bottom in ((self.n_items, frame.n_bottom), (self.p_items, frame.p_bottom)):
            draw_strip(sheet, rules, items, bottom, self.reach)
            for item in items:
                if isinstance(item, Term) and item.contacted:
                    contact_column(sheet, rules, item, bottom)
        p_gates = [item for item in self.p_items if isinstance(item, Gate)]
        for n_gate, p_gate in zip(self.gates, p_gates):
            sheet.box("GatPoly", n_gate.x - n_gate.length / 2, frame.n_bottom - rules.endcap,
                      n_gate.x + n_gate.length / 2, frame.p_bottom + p_gate.width + rules.endcap)

    def draw(self, rules, sheet, frame, columns, bounds):
        """Devices and Metal1 in band coordinates; returns the pins as router candidates."""
        pins = {}
        outputs = {}

        self.draw_devices(rules, sheet, frame)

        # Sources to the rails
        bar = rules.contact / 2
        for item in self.n_items:
            if item.net == "VSS":
                sheet.box("Metal1", item.x - bar, 0.0, item.x + bar, item.contacts[1])
            elif isinstance(item, Term) and item.contacted:
                outputs[item.net] = item
        for item in self.p_items:
            if item.net == "VDD":
                sheet.box("Metal1", item.x - bar, item.contacts[0], item.x + bar, frame.height)

        # Output bar across the gap
        output = next(item for item in self.p_items if isinstance(item, Term) and item.net == self.nets["y"])
        end = outputs[self.nets["y"]]
        if self.kind == "inverter":
            bottom = end.contacts[0]
        else:
            # The NAND output runs from the P middle down to a jog along the
            # top of the N strip, clear of both gate pads, to the N output end.
            jog_top = frame.n_top - rules.bar_inset
            bottom = jog_top - rules.metal1_width
            sheet.box("Metal1", end.x - bar, end.contacts[0], end.x + bar, jog_top)
            sheet.box("Metal1", min(end.x, output.x) - bar, bottom, max(end.x, output.x) + bar, jog_top)
        sheet.box("Metal1", output.x - bar, bottom, output.x + bar, output.contacts[1])

        # Output via on the N or P part of the bar
        via_x, via_y = rules.via1_pad
        candidates = []
        for row in frame.n_rows + frame.p_rows:
            if bottom - EPSILON <= row <= output.contacts[1] + EPSILON:
                pad = ("Metal1", output.x - via_x / 2, row - via_y / 2, output.x + via_x / 2, row + via_y / 2)
                candidates.append(Candidate(output.x, row, shapes=(pad,)))
        pins[self.nets["y"]] = candidates

        # Gate pads and their stretches
        pad_x, pad_y = rules.gate_pad
        half_poly = rules.poly_pad / 2
        row = frame.gap_row
        for role, column in self.input_columns(rules).items():
            gate = next(item for item in self.gates if item.net == self.nets[role])
            sheet.box("GatPoly", min(gate.x - gate.length / 2, column - half_poly), row - half_poly,
                      max(gate.x + gate.length / 2, column + half_poly), row + half_poly)
            sheet.square("Cont", column, row, rules.contact)
            sheet.box("Metal1", column - pad_x / 2, row - pad_y / 2, column + pad_x / 2, row + pad_y / 2)
            # A stretch ends a Via1 enclosure past its track; the pad's height
            # gives the via its line-end enclosure above and below.
            outward = 1 if column > self.anchor else -1
            found = [Candidate(column, row)]
            reach = rules.via1_pad[0] / 2
            for other in columns:
                if (other - column) * outward > EPSILON and bounds[0] - EPSILON <= other <= bounds[1] + EPSILON:
                    stretch = ("Metal1", min(column - pad_x / 2, other - reach), row - pad_y / 2,
                               max(column + pad_x / 2, other + reach), row + pad_y / 2)
                    found.append(Candidate(other, row, shapes=(stretch,)))
            pins[self.nets[role]] = found
        return pins


class Nand3(Cell):
    """A three-input NAND across a full-width band, its gates and output on router tracks.

    The P strip alternates output and supply terminals, so the second output
    drops through the gap between the B and C pads to a jog along the top of
    the N strip. The gates sit on tracks far enough apart that every pad
    lands its Via1 on its own gate.
    """

    columns: tuple = ()

    def build(self, rules):
        nets, length = self.nets, self.length
        upper, lower = nets["y"] + "_X", nets["y"] + "_Y"
        self.n_items = [Term(nets["y"]), Gate(nets["a"], length, self.n_width), Term(upper, contacted=False),
                        Gate(nets["b"], length, self.n_width), Term(lower, contacted=False),
                        Gate(nets["c"], length, self.n_width), Term("VSS")]
        self.p_items = [Term(nets["y"]), Gate(nets["a"], length, self.p_width), Term("VDD"),
                        Gate(nets["b"], length, self.p_width), Term(nets["y"]),
                        Gate(nets["c"], length, self.p_width), Term("VDD")]
        for items in (self.n_items, self.p_items):
            terminal_heights(rules, items)
        output, gate_a, gate_b, gate_c = self.columns
        reach = clearance(rules, [self.n_items[5:], self.p_items[5:]], 1, 0) + length / 2
        end = gate_c + self.direction * reach
        places = (output, gate_a, snap((gate_a + gate_b) / 2), gate_b, snap((gate_b + gate_c) / 2), gate_c,
                  snap(end))
        for items in (self.n_items, self.p_items):
            for item, x in zip(items, places):
                item.x = x

    def fits(self, rules, width):
        """Whether the terminals clear their gates, the pads clear each other, and the cell fits the band."""
        strips = [self.n_items, self.p_items]
        for index in (0, 2, 4, 6):
            for gate_index in (index - 1, index + 1):
                if 0 < gate_index < 6:
                    gap = abs(self.n_items[index].x - self.n_items[gate_index].x) - self.length / 2
                    if gap < clearance(rules, strips, index, gate_index) - EPSILON:
                        return False
        pad_half = rules.gate_pad[0] / 2
        bar = rules.contact / 2
        output, gate_a, gate_b, gate_c = self.columns
        second = self.p_items[4].x
        near = [(output, gate_a, bar + pad_half), (second, gate_b, bar + pad_half),
                (second, gate_c, bar + pad_half), (gate_a, gate_b, 2 * pad_half), (gate_b, gate_c, 2 * pad_half)]
        if any(abs(x1 - x2) < half + rules.metal1_space - EPSILON for x1, x2, half in near):
            return False
        poly = rules.poly_pad / 2 + self.length / 2 + rules.poly_space
        if abs(gate_b - gate_a) < poly - EPSILON or abs(gate_c - gate_b) < poly - EPSILON:
            return False
        low, high = self.extent(rules)
        margin = rules.active_space / 2
        return low >= margin - EPSILON and high <= width - margin + EPSILON

    def input_columns(self, rules):
        return dict(zip("abc", self.columns[1:]))

    def draw(self, rules, sheet, frame, columns, bounds):
        pins = {}

        self.draw_devices(rules, sheet, frame)

        # Sources to the rails
        bar = rules.contact / 2
        source = self.n_items[6]
        sheet.box("Metal1", source.x - bar, 0.0, source.x + bar, source.contacts[1])
        for item in (self.p_items[2], self.p_items[6]):
            sheet.box("Metal1", item.x - bar, item.contacts[0], item.x + bar, frame.height)

        # Output bar, and the second P output down to a jog along the N strip
        n_output, p_output, second = self.n_items[0], self.p_items[0], self.p_items[4]
        sheet.box("Metal1", n_output.x - bar, n_output.contacts[0], n_output.x + bar, p_output.contacts[1])
        jog_top = frame.n_top - rules.bar_inset
        jog_bottom = jog_top - rules.metal1_width
        sheet.box("Metal1", second.x - bar, jog_bottom, second.x + bar, second.contacts[1])
        sheet.box("Metal1", min(second.x, n_output.x) - bar, jog_bottom, max(second.x, n_output.x) + bar, jog_top)

        # Output via on the N or P part of the bar
        via_x, via_y = rules.via1_pad
        candidates = []
        for row in frame.n_rows + frame.p_rows:
            if n_output.contacts[0] - EPSILON <= row <= p_output.contacts[1] + EPSILON and \
                    not jog_bottom - via_y / 2 - rules.metal1_space < row < jog_top + via_y / 2 + rules.metal1_space:
                pad = ("Metal1", n_output.x - via_x / 2, row - via_y / 2, n_output.x + via_x / 2, row + via_y / 2)
                candidates.append(Candidate(n_output.x, row, shapes=(pad,)))
        pins[self.nets["y"]] = candidates

        # Gate pads on their own gates
        pad_x, pad_y = rules.gate_pad
        half_poly = rules.poly_pad / 2
        row = frame.gap_row
        for role, gate in zip("abc", self.gates):
            sheet.box("GatPoly", gate.x - half_poly, row - half_poly, gate.x + half_poly, row + half_poly)
            sheet.square("Cont", gate.x, row, rules.contact)
            sheet.box("Metal1", gate.x - pad_x / 2, row - pad_y / 2, gate.x + pad_x / 2, row + pad_y / 2)
            pins[self.nets[role]] = [Candidate(gate.x, row)]
        return pins


def place_nand3(rules, cell, columns, width, toward):
    """The first output and gate tracks, walking toward +1 or -1, on which the NAND3 fits the band."""
    ordered = sorted(columns, reverse=toward < 0)
    for first in range(len(ordered)):
        for second in range(first + 1, len(ordered)):
            for third in range(second + 1, len(ordered)):
                for fourth in range(third + 1, len(ordered)):
                    cell.columns = (ordered[first], ordered[second], ordered[third], ordered[fourth])
                    cell.direction = toward
                    cell.anchor = ordered[first]
                    cell.build(rules)
                    if cell.fits(rules, width):
                        return cell
    raise PlacementError(f"the NAND3 driving {cell.nets['y']} does not fit the column")


def fit_half(rules, cell, axis):
    """Check that a cell keeps to its half; returns whether it runs on to the axis.

    A cell whose supply terminals come within half an Activ space of the axis
    runs them on to the axis, where they merge with the terminals beyond.
    """
    low, high = cell.extent(rules)
    margin = rules.active_space / 2
    toward = 1 if cell.anchor < axis else -1
    inner, outer = (high, low) if toward > 0 else (low, high)
    outer_limit = margin if toward > 0 else 2 * axis - margin
    if toward * (outer_limit - outer) > EPSILON or toward * (inner - axis) > EPSILON:
        raise PlacementError(f"the {cell.kind} driving {cell.nets['y']} is wider than half the column "
                             f"(gate length {cell.length:g} um, pitch {2 * axis:g} um)")
    if toward * (axis - inner) >= margin - EPSILON:
        return False
    if not cell.supply_toward(axis):
        raise PlacementError(f"the {cell.kind} driving {cell.nets['y']} reaches the axis with a signal terminal")
    cell.reach = axis
    return True


# ----------------------------------------------------------------------
# Track router
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    """One place where a net can take a pin: a grid node and the shapes it needs there."""
    x:        float
    y:        float
    layer:    int = METAL2
    via1:     bool = True
    edge:     bool = True
    shapes:   tuple = ()

    def mirrored(self, width):
        return Candidate(snap(width - self.x), self.y, self.layer, self.via1, self.edge,
                         tuple((s[0], snap(width - s[3]), s[2], snap(width - s[1]), s[4]) for s in self.shapes))

    def placed(self, place):
        return Candidate(self.x, snap(place(self.y)), self.layer, self.via1, self.edge,
                         tuple((s[0], s[1], min(place(s[2]), place(s[4])), s[3], max(place(s[2]), place(s[4])))
                               for s in self.shapes))


@dataclass
class Terminal:
    candidates: list


@dataclass
class Net:
    name:      str
    terminals: list = field(default_factory=list)
    twin:      str = None

    def add(self, candidates):
        if candidates:
            self.terminals.append(Terminal(list(candidates)))


@dataclass
class Drop:
    """A Via1-Via2-Via3 stack from a supply strap onto one rail; candidates are (x, direction, cost)."""
    name:       str
    row:        float
    candidates: list
    twin:       str = None
    chosen:     tuple = None


@dataclass
class Route:
    nodes:  set = field(default_factory=set)
    edges:  set = field(default_factory=set)
    vias:   set = field(default_factory=set)
    chosen: list = field(default_factory=list)

    def merge(self, other):
        self.nodes |= other.nodes
        self.edges |= other.edges
        self.vias |= other.vias
        self.chosen += other.chosen


class Router:
    """Metal2 and Metal3 on a grid of tracks and rows, negotiated net by net.

    Each node carries at most one net. A pin that takes a Via1 is entered
    along its own layer, so that no landing is left as a lone pad below the
    least metal area. Inside the side windows the two halves are mirror
    images: a net with a twin is routed on the left half only, and its
    mirror image is given to the twin.
    """

    def __init__(self, columns, metal2_columns, rows, width, windows, drop_reach):
        self.columns = list(columns)
        self.metal2 = {self.column(x) for x in metal2_columns}
        self.rows = sorted(rows)
        self.width = width
        self.windows = tuple(windows)
        self.drop_reach = drop_reach
        self.blocked = set()
        self.penalty = {}

        # Window rows that face the shared part of the cell
        lowest, highest = self.rows[0], self.rows[-1]
        faces = [low for low, _ in self.windows if low > lowest + EPSILON]
        faces += [high for _, high in self.windows if high < highest - EPSILON]
        self.faces = {index for index, y in enumerate(self.rows) if any(abs(y - face) < EPSILON for face in faces)}

    def column(self, x):
        for index, value in enumerate(self.columns):
            if abs(value - x) < EPSILON:
                return index
        raise RoutingError(f"no track at x = {x:.3f} um")

    def row(self, y):
        for index, value in enumerate(self.rows):
            if abs(value - y) < EPSILON:
                return index
        raise RoutingError(f"no row at y = {y:.3f} um")

    def node(self, x, y, layer):
        return (self.column(x), self.row(y), layer)

    def exists(self, node):
        column, row, layer = node
        return (0 <= column < len(self.columns) and 0 <= row < len(self.rows)
                and (layer == METAL3 or column in self.metal2) and node not in self.blocked)

    def inside(self, y):
        return any(low - EPSILON <= y <= high + EPSILON for low, high in self.windows)

    def side(self, node):
        return self.inside(self.rows[node[1]])

    def left(self, node):
        return self.columns[node[0]] < self.width / 2

    def mirror(self, node):
        return (len(self.columns) - 1 - node[0], node[1], node[2])

    def moves(self, node):
        column, row, layer = node
        for step in (-1, 1):
            other = (column, row + step, layer)
            if self.exists(other):
                length = abs(self.rows[row + step] - self.rows[row])
                yield other, length * WIRE_COST[(layer, "vertical")], False
            other = (column + step, row, layer)
            if self.exists(other):
                length = abs(self.columns[column + step] - self.columns[column])
                yield other, length * WIRE_COST[(layer, "horizontal")], False
        other = (column, row, METAL2 if layer == METAL3 else METAL3)
        if self.exists(other):
            yield other, VIA_COST, True

    # ------------------------------------------------------------------
    # One connection and one net
    # ------------------------------------------------------------------

    def connect(self, sources, targets, price, allowed):
        """Cheapest path from any source state to any target; a state is (node, entered by a via)."""
        best, parent, heap = {}, {}, []
        for node, by_via in sources:
            best[(node, by_via)] = 0.0
            heapq.heappush(heap, (0.0, node, by_via))

        # A path never re-enters its sources, so that a landing left along its
        # own layer can't come straight back as a dangling stub.
        start = {node for node, _ in sources}
        while heap:
            cost, node, by_via = heapq.heappop(heap)
            if cost > best.get((node, by_via), math.inf) + EPSILON:
                continue
            if node in targets and (not targets[node] or not by_via):
                path = [(node, by_via)]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            for other, step, is_via in self.moves(node):
                if (is_via and by_via) or other in start or not allowed(other):
                    continue
                total = cost + step + price(other)
                state = (other, is_via)
                if total < best.get(state, math.inf) - EPSILON:
                    best[state] = total
                    parent[state] = (node, by_via)
                    heapq.heappush(heap, (total, other, is_via))
        return None

    def add_path(self, route, path):
        route.nodes.add(path[0][0])
        for (a, _), (b, by_via) in zip(path, path[1:]):
            route.nodes.update((a, b))
            if by_via:
                route.vias.add((a[0], a[1]))
            else:
                route.edges.add(tuple(sorted((a, b))))

    def route_net(self, net, price, allowed):
        # Free places of each terminal
        terminals = []
        for index, terminal in enumerate(net.terminals):
            found = [(self.node(c.x, c.y, c.layer), c) for c in terminal.candidates]
            found = [(node, c) for node, c in found if self.exists(node) and allowed(node)]
            if not found:
                raise RoutingError(f"{net.name}: terminal {index} has no free place")
            terminals.append(found)

        # Tree from the scarcest terminal
        route = Route()
        chosen = [None] * len(terminals)
        order = sorted(range(len(terminals)), key=lambda k: len(terminals[k]))
        first = order[0]
        states = [(node, candidate.edge) for node, candidate in terminals[first]]
        joined = {first}
        while len(joined) < len(terminals):
            targets, owner = {}, {}
            for index in order:
                if index not in joined:
                    for node, candidate in terminals[index]:
                        targets[node] = candidate.edge
                        owner[node] = (index, candidate)
            path = self.connect(states, targets, price, allowed)
            if path is None:
                raise RoutingError(f"{net.name}: no path to its remaining pins")
            if chosen[first] is None:
                chosen[first] = next(c for n, c in terminals[first] if n == path[0][0])
            index, candidate = owner[path[-1][0]]
            chosen[index] = candidate
            joined.add(index)
            self.add_path(route, path)
            states = [(node, False) for node in route.nodes]
        if chosen[first] is None:
            chosen[first] = terminals[first][0][1]
            route.nodes.add(terminals[first][0][0])
        route.chosen = chosen
        return route

    def mirrored(self, route):
        """The side part of a route, reflected onto the right half."""
        image = Route()
        image.nodes = {self.mirror(node) for node in route.nodes if self.side(node)}
        image.edges = {tuple(sorted((self.mirror(a), self.mirror(b))))
                       for a, b in route.edges if self.side(a) and self.side(b)}
        image.vias = {(len(self.columns) - 1 - column, row) for column, row in route.vias
                      if self.side((column, row, METAL2))}
        image.chosen = [c.mirrored(self.width) for c in route.chosen if self.inside(c.y)]
        return image

    def join_image(self, route, image, price):
        """Tie the mirrored side part of a self-mirrored net back to its tree outside the windows."""
        route.merge(image)
        crossings = [node for node in image.nodes if node[1] in self.faces]
        outside = {node for node in route.nodes if not self.side(node)}
        for node in crossings:
            original = self.mirror(node)
            if not any(tuple(sorted((original, other))) in route.edges for other in outside):
                continue
            path = self.connect([(node, False)], {other: False for other in outside}, price,
                                lambda other: other == node or not self.side(other))
            if path is None:
                raise RoutingError("a mirrored branch has no way back to its net")
            self.add_path(route, path)
            outside |= {n for n, _ in path if not self.side(n)}

    # ------------------------------------------------------------------
    # Supply drops
    # ------------------------------------------------------------------

    def footprint(self, x, y, direction, twin):
        """Nodes a supply drop takes: both layers at its rail and where its landings reach."""
        column = self.column(x)
        nodes = [(column, index, layer) for index, value in enumerate(self.rows)
                 if 0 <= (value - y) * direction < self.drop_reach - EPSILON for layer in (METAL2, METAL3)]
        if twin and self.side((column, self.row(y), METAL2)):
            nodes += [self.mirror(node) for node in nodes]
        return nodes

    def place_drop(self, drop, usage, cost):
        best = None
        for x, direction, extra in drop.candidates:
            nodes = self.footprint(x, drop.row, direction, drop.twin)
            if any(not self.exists(node) for node in nodes):
                continue
            total = extra + sum(cost(node) for node in nodes)
            if best is None or total < best[0] - EPSILON:
                best = (total, (x, direction), nodes)
        if best is None:
            raise RoutingError(f"no track can take the {drop.name} drop at y = {drop.row:.3f} um")
        drop.chosen = best[1]
        return Route(nodes=set(best[2]))

    # ------------------------------------------------------------------
    # All nets, negotiated
    # ------------------------------------------------------------------

    def route(self, nets, drops, passes=PASSES):
        nets = [net for net in nets if net.terminals]
        reserved = {}
        for net in nets:
            for terminal in net.terminals:
                if len(terminal.candidates) == 1:
                    c = terminal.candidates[0]
                    reserved[self.node(c.x, c.y, c.layer)] = net.name
        # Negotiation state
        history = {}
        own, images = {}, {}
        pressure = 0.5

        def congestion(node, name, twin, usage):
            others = len({owner.split("@")[0] for owner in usage.get(node, set())} - {name, twin})
            cost = 1.0 + history.get(node, 0.0) + self.penalty.get(node, 0.0)
            if reserved.get(node, name) not in (name, twin):
                cost += 3.0
            return cost * (1.0 + pressure * others)

        for _ in range(passes):
            # Supply drops first
            for drop in drops:
                key = f"{drop.name}@{drop.row}"
                own.pop(key, None)
                usage = self.usage(own, images)
                own[key] = self.place_drop(drop, usage,
                                           lambda node, usage=usage: congestion(node, drop.name, drop.name, usage))

            # Nets, each ripped up and routed again
            for net in nets:
                own.pop(net.name, None)
                if net.twin:
                    images.pop(net.twin, None)
                usage = self.usage(own, images)
                fixed = {self.node(c.x, c.y, c.layer) for terminal in net.terminals for c in terminal.candidates}
                terminals = list(net.terminals)
                if net.name in images:
                    attach = [Candidate(self.columns[n[0]], self.rows[n[1]], n[2], via1=False, edge=False)
                              for n in images[net.name].nodes if n[1] in self.faces]
                    fixed |= images[net.name].nodes
                    if attach:
                        terminals.append(Terminal(attach))
                outside = any(not self.side(node) for node in fixed)

                def allowed(node, fixed=fixed, outside=outside, twin=net.twin):
                    if node in fixed:
                        return True
                    if self.side(node):
                        return twin is not None and self.left(node)
                    return outside

                def price(node, name=net.name, twin=net.twin, usage=usage):
                    cost = congestion(node, name, twin, usage)
                    if twin and self.side(node):
                        cost += congestion(self.mirror(node), name, twin, usage)
                    return cost

                route = self.route_net(Net(net.name, terminals, net.twin), price, allowed)
                if net.twin == net.name:
                    self.join_image(route, self.mirrored(route), price)
                elif net.twin:
                    images[net.twin] = self.mirrored(route)
                own[net.name] = route

            # Done, or raise the price of shared nodes
            usage = self.usage(own, images)
            shared = [node for node, names in usage.items() if len({n.split("@")[0] for n in names}) > 1]
            if not shared:
                routes = {}
                for name, route in list(own.items()) + list(images.items()):
                    if "@" not in name:
                        routes.setdefault(name, Route()).merge(route)
                return routes
            for node in shared:
                history[node] = history.get(node, 0.0) + 1.0
            pressure = min(pressure * 1.5, 1000.0)
        names = sorted({name.split("@")[0] for node in shared for name in usage[node]})
        raise RoutingError(f"tracks too few for nets {', '.join(names)}")

    def usage(self, own, images):
        usage = {}
        for collection in (own, images):
            for name, route in collection.items():
                for node in route.nodes:
                    usage.setdefault(node, set()).add(name)
        return usage

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------

    def draw(self, rules, sheet, routes):
        pad_x, pad_y = rules.pad
        half = rules.metal_width / 2
        for route in routes.values():
            for a, b in route.edges:
                x1, y1 = self.columns[a[0]], self.rows[a[1]]
                x2, y2 = self.columns[b[0]], self.rows[b[1]]
                sheet.box(WIRE_LAYERS[a[2]], min(x1, x2) - half, min(y1, y2) - half,
                          max(x1, x2) + half, max(y1, y2) + half)
            for column, row in route.vias:
                x, y = self.columns[column], self.rows[row]
                sheet.square("Via2", x, y, rules.via)
                for layer in WIRE_LAYERS.values():
                    sheet.box(layer, x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)
            for candidate in route.chosen:
                x, y = candidate.x, candidate.y
                sheet.box(WIRE_LAYERS[candidate.layer], x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)
                if candidate.via1:
                    sheet.square("Via1", x, y, rules.via1)
                for shape in candidate.shapes:
                    sheet.box(*shape)


# ----------------------------------------------------------------------
# Switch row: pull-down strip and hold device under the top edge
# ----------------------------------------------------------------------

@dataclass
class SwitchRow:
    """The strip, its gate pads and the hold device; drawn with the top edge at y = 0, turned over by placed()."""
    sheet:          Sheet
    node_x:         float
    stack_row:      float
    supply_row:     float
    gate_row:       float
    rows:           tuple
    rail:           float
    bitline_bottom: float
    hold_band:      tuple
    pins:           dict
    fixed:          list

    def placed(self, height):
        turn = lambda y: snap(height - y)
        sheet = Sheet()
        sheet.shapes = [(layer, x1, turn(y2), x2, turn(y1)) for layer, x1, y1, x2, y2 in self.sheet.shapes]
        pins = {net: [c.placed(turn) for c in candidates] for net, candidates in self.pins.items()}
        fixed = [(layer, net, (x1, turn(y2), x2, turn(y1))) for layer, net, (x1, y1, x2, y2) in self.fixed]
        return SwitchRow(sheet, self.node_x, turn(self.stack_row), turn(self.supply_row), turn(self.gate_row),
                         tuple(sorted(turn(y) for y in self.rows)), turn(self.rail), turn(self.bitline_bottom),
                         tuple(sorted(turn(y) for y in self.hold_band)), pins, fixed)


def track_landing(rules, sheet, frame, net, via_x, row):
    """The net's Metal3 track from the bottom edge up to a Via2 at via_x on the given row."""
    track = frame.boost_tracks[net]
    half_track = frame.boost_track_width / 2
    pad_x, pad_y = rules.pad
    layer = frame.boost_track_layer
    boxes = [(track - half_track, 0.0, track + half_track, row + pad_y / 2),
             (min(track - half_track, via_x - pad_x / 2), row - pad_y / 2,
              max(track + half_track, via_x + pad_x / 2), row + pad_y / 2)]
    for box in boxes:
        sheet.box(layer, *box)
    return [(layer, net, box) for box in boxes]


def gate_pad(rules, sheet, gate, row, via_column, poly_column):
    """A gate's contact on its row and the Metal1 out to a Via1 on via_column; returns the Metal1's x extent."""
    gate_x, gate_y = rules.gate_pad
    half_poly = rules.poly_pad / 2
    via_half = rules.via1_pad[0] / 2
    sheet.box("GatPoly", min(gate.x - gate.length / 2, poly_column - half_poly), row - half_poly,
              max(gate.x + gate.length / 2, poly_column + half_poly), row + half_poly)
    sheet.square("Cont", poly_column, row, rules.contact)
    sheet.box("Metal1", min(via_column - via_half, poly_column - gate_x / 2), row - gate_y / 2,
              max(via_column + via_half, poly_column + gate_x / 2), row + gate_y / 2)
    return (min(via_column - via_half, poly_column - gate_x / 2), max(via_column + via_half, poly_column + gate_x / 2))


def draw_switch_row(rules, frame, edge, columns, size):
    """BL, XPDT, NBLT, XSWT and VSS on one strip, the gates contacted on one row below it, and
    XHOLDC under that row in a well of its own, above the VSS rail; left half."""
    sheet = Sheet()
    axis = frame.pitch / 2
    half_region = rules.contact_region / 2
    length = size["length"]
    bottom = snap(rules.poly_space / 2 + rules.endcap)
    bar = rules.contact / 2
    via_x, via_y = rules.via1_pad
    pad_x, pad_y = rules.pad
    gate_x, gate_y = rules.gate_pad
    half_poly = rules.poly_pad / 2

    # Metal1 edge beside the VSS line on the axis
    inner = axis - bar - rules.metal1_space

    # Strip and contacts
    items = [Term("BL"), Gate("SELT", length, size["pulldown_w"]), Term("NBLT"),
             Gate("SWT", length, size["switch_w"]), Term("VSS")]
    terminal_heights(rules, items)
    lay_out(rules, [items], rules.active_space / 2 + half_region)
    bitline, pulldown, node, switch, source = items
    if source.x + half_region > axis - rules.active_space / 2 + EPSILON:
        raise ValueError("the pull-down and switch strip is wider than half the column")
    draw_strip(sheet, rules, items, bottom)
    for term in (bitline, node, source):
        contact_column(sheet, rules, term, bottom)
    strip_top = bottom + max(term.height for term in (bitline, node, source))

    # NBL node stack
    stack_row = snap(node.contacts[0] + rules.metal1_endcap + rules.contact / 2)
    sheet.box("Metal1", node.x - via_x / 2, stack_row - via_y / 2, node.x + via_x / 2, stack_row + via_y / 2)
    sheet.square("Via1", node.x, stack_row, rules.via1)
    sheet.square("Via2", node.x, stack_row, rules.via)

    # The Metal2 landing grows towards the axis, away from the bitline, to
    # keep the NBL node's coupling to BL small.
    landing_width = rules.up(max(pad_x, rules.metal_area / pad_y))
    landing_half = rules.up(rules.metal_area / landing_width / 2)
    landing = (node.x - pad_x / 2, stack_row - landing_half, node.x - pad_x / 2 + landing_width,
               stack_row + landing_half)
    sheet.box("Metal2", *landing)
    fixed = [("Metal2", "NBLT", landing)]

    # Bitline strap and vias on the pull-down drain
    bitline_x = sum(frame.bitline_boxes["BL"]) / 2
    strap_left, strap_right = bitline_x - via_x / 2, bitline.x + rules.contact / 2
    low, high = bitline.contacts
    high = max(high, low + rules.up(max(via_y, rules.metal1_area / (strap_right - strap_left))))
    sheet.box("Metal1", strap_left, low, strap_right, high)
    via_pitch = rules.via1 + rules.via1_space
    vias = [low + via_y / 2 + k * via_pitch for k in range(int((high - low - via_y) / via_pitch + EPSILON) + 1)]
    for y in vias:
        sheet.square("Via1", bitline_x, y, rules.via1)

    # ------------------------------------------------------------------
    # Gate pads of the strip, on one row
    # ------------------------------------------------------------------

    # The outer track lies too near the cell edge for a poly pad, so the
    # pull-down's contact sits half a poly space in, and its Via1 moves to the
    # first track clear of the bitline, which runs on down to the hold drain.
    pad_row = snap(max(strip_top - rules.bar_inset + rules.metal1_space + gate_y / 2,
                       strip_top + rules.poly_to_active + half_poly,
                       stack_row + landing_half + rules.metal_space + pad_y / 2,
                       stack_row + rules.row_pitch))
    outer_contact = snap(max(edge, rules.poly_space / 2 + half_poly))
    for gate in (pulldown, switch):
        sheet.box("GatPoly", gate.x - gate.length / 2, bottom - rules.endcap,
                  gate.x + gate.length / 2, pad_row + half_poly)
    _, pulldown_right = gate_pad(rules, sheet, pulldown, pad_row, columns[0], outer_contact)
    switch_contact = snap(max(switch.x, pulldown_right + rules.metal1_space + gate_x / 2))
    switch_left, _ = gate_pad(rules, sheet, switch, pad_row, columns[1], switch_contact)
    poly_gap = (min(switch.x - length / 2, switch_contact - half_poly)
                - max(pulldown.x + length / 2, outer_contact + half_poly))
    if switch_left < pulldown_right + rules.metal1_space - EPSILON or poly_gap < rules.poly_space - EPSILON:
        raise ValueError("the pull-down and switch gate pads don't fit side by side in half the column")

    # Switch source to the shared VSS line on the axis
    top = source.contacts[1]
    sheet.box("Metal1", source.x - bar, top - rules.metal1_width, axis + bar, top)

    # ------------------------------------------------------------------
    # Hold device
    # ------------------------------------------------------------------

    # Hold strip, a well enclosure in from the cell edge
    hold = [Term("BL"), Gate("SELC_N", length, size["hold_w"]), Term("VDD")]
    terminal_heights(rules, hold)
    lay_out(rules, [hold], rules.well_around_p + half_region)
    drain, hold_gate, supply = hold
    active_right = supply.x + half_region
    if active_right > axis - rules.active_space / 2 + EPSILON:
        raise ValueError("the hold device is wider than half the column")
    hold_top = snap(max(strip_top + rules.well_to_n + rules.well_around_p,
                        strip_top + rules.psd_to_gate + rules.psd_around_gate,
                        pad_row + half_poly + rules.poly_space + rules.endcap,
                        pad_row + gate_y / 2 + rules.metal1_space + rules.bar_inset))
    hold_bottom = snap(hold_top + max(drain.height, supply.height))
    draw_strip(sheet, rules, hold, hold_top)
    for term in (drain, supply):
        contact_column(sheet, rules, term, hold_top)
    psd_right = active_right + rules.psd_around_p
    psd_bottom = snap(max(hold_top + size["hold_w"] + rules.psd_around_gate, hold_bottom + rules.psd_around_p))

    # The n-tap sits beside the source where its contact clears the VSS
    # line, and under the source, past the implant, where it does not.
    tap_x = snap(active_right + max(rules.active_space, rules.psd_around_p + rules.psd_to_ntie) + half_region)
    if tap_x + bar <= inner + EPSILON:
        tap_top = hold_top
    else:
        tap_x = snap(max(supply.x, hold_gate.x + length / 2 + rules.poly_to_active + half_region))
        tap_top = snap(max(psd_bottom + rules.psd_to_ntie, hold_bottom + rules.active_space))
    tap_bottom = tap_top + rules.up(max(rules.contact_region, rules.active_area / rules.contact_region))
    supply_row = snap((tap_top + tap_bottom) / 2)
    sheet.box("Activ", tap_x - half_region, tap_top, tap_x + half_region, tap_bottom)
    sheet.square("Cont", tap_x, supply_row, rules.contact)

    # Source and n-tap to the VDD stack
    via_column = columns[-1]
    supply_right = max(via_column + via_x / 2, tap_x + bar)
    if supply_right > inner + EPSILON:
        raise ValueError("the hold device and its n-tap are wider than half the column")
    sheet.box("Metal1", supply.x - bar, supply_row - via_y / 2, supply_right, supply_row + via_y / 2)
    sheet.box("Metal1", supply.x - bar, min(supply.contacts[0], supply_row - via_y / 2),
              supply.x + bar, max(supply.contacts[1], supply_row + via_y / 2))
    sheet.square("Via1", via_column, supply_row, rules.via1)
    sheet.square("Via2", via_column, supply_row, rules.via)
    sheet.square("Via3", via_column, supply_row, rules.via)

    # The stack's landings run along the row to meet their mirror image on
    # the axis, which leaves the inner track free above and below them.
    stack = (via_column - pad_x / 2, supply_row - pad_y / 2,
             max(axis, via_column - pad_x / 2 + rules.up(rules.metal_area / pad_y)), supply_row + pad_y / 2)
    for layer in ("Metal2", "Metal3"):
        sheet.box(layer, *stack)
        fixed.append((layer, "VDD", stack))
    sheet.box("Metal4", via_column - pad_x / 2, supply_row - pad_y / 2, axis + rules.metal_width / 2,
              supply_row + pad_y / 2)

    # Drain to the bitline
    strap_top = snap(hold_top + rules.bar_inset)
    hold_via = strap_top + via_y / 2
    sheet.box("Metal1", strap_left, strap_top, drain.x + bar, strap_top + via_y)
    sheet.box("Metal1", drain.x - bar, strap_top, drain.x + bar, drain.contacts[1])
    sheet.square("Via1", bitline_x, hold_via, rules.via1)
    left, right = frame.bitline_boxes["BL"]
    bitline_box = (left, 0.0, right, snap(hold_via + pad_y / 2))
    sheet.box(frame.bitline_layer, *bitline_box)
    fixed.append((frame.bitline_layer, "BL", bitline_box))

    # Hold gate pad under the device
    hold_contact = snap(min(via_column, inner - gate_x / 2))
    pad_left = min(via_column - via_x / 2, hold_contact - gate_x / 2)
    gate_row = max(hold_bottom + rules.poly_to_active + half_poly,
                   tap_bottom + rules.poly_to_active + half_poly,
                   tap_bottom + rules.contact_to_active + rules.contact / 2,
                   supply_row + via_y / 2 + rules.metal1_space + gate_y / 2,
                   supply_row + rules.row_pitch)
    if pad_left < supply.x + bar + rules.metal1_space - EPSILON:
        gate_row = max(gate_row, hold_bottom - rules.bar_inset + rules.metal1_space + gate_y / 2)
    gate_row = snap(gate_row)
    if hold_contact + half_poly > axis - rules.poly_space / 2 + EPSILON:
        raise ValueError("the hold gate pad does not fit beside the axis")
    sheet.box("GatPoly", hold_gate.x - length / 2, hold_top - rules.endcap,
              hold_gate.x + length / 2, gate_row + half_poly)
    gate_pad(rules, sheet, hold_gate, gate_row, via_column, hold_contact)
    sheet.square("Via1", via_column, gate_row, rules.via1)
    gate_landing = (via_column - pad_x / 2, gate_row - pad_y / 2, via_column + pad_x / 2, gate_row + pad_y / 2)
    sheet.box("Metal2", *gate_landing)
    fixed.append(("Metal2", "SELC_N", gate_landing))

    # Well and implant
    well_bottom = snap(max(hold_bottom + rules.well_around_p, tap_bottom + rules.well_around_tie))
    sheet.box("NWell", 0.0, hold_top - rules.well_around_p, axis, well_bottom)
    sheet.box("pSD", 0.0, hold_top - rules.psd_around_gate, psd_right, psd_bottom)

    # VSS rail and the line down to it
    rail = snap(max(gate_row + rules.row_pitch,
                    gate_row + gate_y / 2 + rules.metal1_space + RAIL_WIDTH / 2,
                    gate_row + half_poly + rules.poly_to_active + rules.tie_half,
                    gate_row + rules.contact / 2 + rules.contact_to_active + rules.tie_half,
                    well_bottom + rules.well_to_ptie + rules.tie_half,
                    psd_bottom + rules.psd_space + rules.psd_around_ptie + rules.tie_half))
    sheet.box("Metal1", axis - bar, top - rules.metal1_width, axis + bar, rail)

    # SELT_N comes up the inner track on Metal3 to the rail, where the
    # crossing to the hold gate on the other half starts.
    pins = {
        "SELT":   [Candidate(columns[0], pad_row)],
        "SWT":    [Candidate(columns[1], pad_row)],
        "SELT_N": [Candidate(via_column, rail, METAL3, via1=False, edge=False)],
    }
    return SwitchRow(sheet, node.x, stack_row, supply_row, gate_row, (stack_row, pad_row, supply_row, gate_row),
                     rail, bitline_box[3], (hold_top, hold_bottom), pins, fixed)


# ----------------------------------------------------------------------
# Rails, ties, wells and implants
# ----------------------------------------------------------------------

def draw_rail(rules, sheet, width, y, net, inset=None):
    """A Metal1 rail across the cell over a tie of the rail's own kind, inset from both edges."""
    # Rail and tie strip
    half = rules.tie_half
    least = rules.active_space / 2 if net == "VSS" else rules.well_around_tie
    inset = least if inset is None else max(least, inset)
    sheet.box("Metal1", 0.0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
    sheet.box("Activ", inset, y - half, width - inset, y + half)

    # Tie contacts about the axis
    axis = width / 2
    step = 2 * rules.contact_pitch
    reach = axis - inset - rules.contact_in_active - rules.contact / 2
    if rules.on_grid(axis):
        count = int(reach / step + EPSILON)
        offsets = [k * step for k in range(-count, count + 1)]
    else:
        count = int((reach - step / 2) / step + EPSILON)
        offsets = [sign * (step / 2 + k * step) for k in range(count + 1) for sign in (-1, 1)]
    for offset in offsets:
        sheet.square("Cont", snap(axis + offset), y, rules.contact)
    # Substrate tie implant
    if net == "VSS":
        grow = rules.psd_around_ptie
        sheet.box("pSD", inset - grow, y - half - grow, width - inset + grow, y + half + grow)


def draw_band_wells(rules, sheet, plan, width):
    frame = plan.frame
    low = frame.p_bottom - rules.well_around_p
    high = frame.height + rules.tie_half + rules.well_around_tie

    # A NAND3 spans the band, and its P strip may end closer to the cell edge
    # than the well enclosure, so the well runs on past the edge there. The
    # neighbouring column's band lies at the same height and merges with it.
    left, right = 0.0, width
    for cell in plan.cells:
        strip = [item.x for item in cell.p_items if isinstance(item, Term)]
        half = rules.contact_region / 2
        left = min(left, snap(min(strip) - half - rules.well_around_p))
        right = max(right, snap(max(strip) + half + rules.well_around_p))
    sheet.box("NWell", left, plan.y(low), right, plan.y(high))
    sheet.box("pSD", 0.0, plan.y(frame.p_bottom - rules.psd_around_gate), width, plan.y(frame.psd_top))


def draw_bands(rules, sheet, plans, columns, bounds):
    """Cells of every band; returns each net's pins, one candidate list a pin."""
    pins = {}
    for plan in plans:
        placed = Placed(sheet, plan.y)
        for cell in plan.cells:
            found = cell.draw(rules, placed, plan.frame, columns, bounds(cell))
            for name, candidates in found.items():
                pins.setdefault(name, []).append([c.placed(plan.y) for c in candidates])
    return pins


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

def check_sizes(rules, sizes):
    """Sizes in um, or ValueError for one that can't be drawn."""
    values = {
        "logic_nmos_w":       sizes.logic_nmos_w,
        "logic_pmos_w":       sizes.logic_pmos_w,
        "select_nmos_w":      sizes.select_nmos_w,
        "pulldown_w":         sizes.pulldown_w,
        "switch_w":           sizes.switch_w,
        "hold_w":             sizes.hold_w,
        "driver_nmos_w":      sizes.driver_nmos_w,
        "driver_pmos_w":      sizes.driver_pmos_w,
        "switch_nand_nmos_w": sizes.switch_nand_nmos_w,
        "switch_nand_pmos_w": sizes.switch_nand_pmos_w,
        "sense_nmos_w":       sizes.sense_nmos_w,
        "sense_pmos_w":       sizes.sense_pmos_w,
        "length":             sizes.length,
    }

    # Widths and lengths
    found = {}
    for name, quantity in values.items():
        try:
            value = to_float(quantity, um)
        except (AttributeError, TypeError, ValueError) as error:
            raise ValueError(f"write_driver {name} = {quantity!r} is not a length ({error})") from None
        least = rules.poly_width if name == "length" else rules.active_width
        if not math.isfinite(value) or value < least - EPSILON:
            raise ValueError(f"write_driver {name} = {value:g} um is below the least {least:g} um")
        if not rules.on_grid(value):
            raise ValueError(f"write_driver {name} = {value:g} um is off the {rules.grid * 1000:g} nm grid")
        found[name] = round(value, 6)

    # Break-before-make stages
    stages = sizes.bbm_stages
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1 or not stages % 2:
        raise ValueError(f"write_driver bbm_stages = {stages!r} must be an odd count of at least 1")
    return found


def track_columns(rules, frame):
    """Track centres of the left half: a Metal3-only track over BL, the Metal2 and Metal3 tracks
    that take pins, and the wire tracks between those and the axis."""
    axis = frame.pitch / 2
    pad_x = rules.pad[0]
    _, bitline_right = frame.bitline_boxes["BL"]
    first = snap(bitline_right + rules.metal_space + pad_x / 2)

    # The inner pin track also takes the hold device's VDD stack, whose Via1
    # landing must keep a Metal1 space from the VSS line on the axis. At some
    # pitches that is the tighter bound.
    inner_limit = min(axis - pad_x / 2 - rules.metal_space / 2,
                      axis - rules.contact / 2 - rules.metal1_space - rules.via1_pad[0] / 2)
    columns = [first]
    while columns[-1] + rules.track_pitch <= inner_limit + EPSILON:
        columns.append(snap(columns[-1] + rules.track_pitch))
    if len(columns) < 3:
        raise ValueError(f"a {frame.pitch:g} um column holds {len(columns)} Metal2 tracks a half, "
                         f"and the write driver needs 3")

    # Past the Via1 bound a track still fits a track pitch from its mirror
    # image. It takes wires, Via2s and supply drops onto the rails, but no
    # pin, since a Via1 landing there could meet the supply bars of a cell
    # that runs on to the axis.
    wire_limit = axis - rules.track_pitch / 2
    wires = []
    while (wires or columns)[-1] + rules.track_pitch <= wire_limit + EPSILON:
        wires.append(snap((wires or columns)[-1] + rules.track_pitch))

    # The outer track carries no via, so it keeps only the metal pitch.
    edge = snap(max(first - rules.track_pitch, pad_x / 2 + rules.metal_space / 2))
    if first - edge < pad_x + rules.metal_space - EPSILON:
        raise ValueError("the column is too narrow for a Metal3 track beside the bitline")
    return edge, columns, wires


def side_plans(rules, size, stages, columns, layout, axis):
    """Side bands of the left half: boost driver and break-before-make inverters above the bottom
    edge, bottom up, and SELT NAND, SWT NAND and sensing inverter below the strip, bottom up."""
    logic = (size["logic_nmos_w"], size["logic_pmos_w"])
    driver, inverter, switch, select = layout
    lower = [("inverter", {"a": "KT", "y": "BOOSTT"}, (size["driver_nmos_w"], size["driver_pmos_w"]), driver)]
    lower += [("inverter", {"a": a, "y": y}, logic, inverter) for a, y in reversed(bbm_nets("T", stages))]
    upper = [
        ("nand2", {"a": "SELT_N", "b": "SWT", "y": "SELT"}, logic, select),
        ("nand2", {"a": "SENSET", "b": "BOOST_EN", "y": "SWT"}, (size["switch_nand_nmos_w"], size["switch_nand_pmos_w"]),
         switch),
        ("inverter", {"a": "BL", "y": "SENSET"}, (size["sense_nmos_w"], size["sense_pmos_w"]), SENSE_LAYOUT),
    ]

    def plans_of(specs):
        plans = []
        for kind, nets, (n_width, p_width), (track, direction) in specs:
            cell = Cell(kind, columns[track], direction, nets, n_width, p_width, size["length"])
            cell.build(rules)
            fit_half(rules, cell, axis)
            plans.append(BandPlan([cell], flipped=False))
        return plans

    # The bottom window starts on the VSS edge rail and the top one ends on the
    # strip's VSS rail.
    lower, upper = plans_of(lower), plans_of(upper)
    for index, plan in enumerate(lower):
        plan.flipped = bool(index % 2)
    for index, plan in enumerate(upper):
        plan.flipped = not (len(upper) - 1 - index) % 2
    return lower, upper


def shared_plans(rules, size, columns, width):
    """Data inverter, boost_en inverter and the three enable NANDs under the channel, bottom up."""
    axis = width / 2
    a_track, b_track = columns[0], columns[1]
    mirror = lambda x: snap(width - x)
    logic = (size["logic_nmos_w"], size["logic_pmos_w"])
    select = (size["select_nmos_w"], size["logic_pmos_w"])
    length = size["length"]
    cell_columns = [x for x in columns] + [mirror(x) for x in reversed(columns)]

    # Inverters beside each other under the channel
    data = Cell("inverter", b_track, 1, {"a": "DIN", "y": "DIN_N"}, *logic, length)
    enable = Cell("inverter", mirror(a_track), 1, {"a": "BOOST_EN_N", "y": "BOOST_EN"}, *logic, length)
    rows = [[data, enable]]

    # The side selects lie nearest the channel, which their outputs cross, and
    # the boost_en NAND lies below them, its output on the right half.
    nands = [
        ({"a": "WE", "b": "CSEL", "c": "DIN_N", "y": "SELT_N"}, 1),
        ({"a": "WE", "b": "CSEL", "c": "DIN", "y": "SELC_N"}, -1),
        ({"a": "WE", "b": "CSEL", "c": "WLEN", "y": "BOOST_EN_N"}, -1),
    ]
    for nets, toward in nands:
        cell = Nand3("nand3", 0.0, toward, nets, *select, length)
        rows.append([place_nand3(rules, cell, cell_columns, width, toward)])

    plans = [BandPlan(cells, flipped=False) for cells in rows]
    for cell in rows[0]:
        cell.build(rules)
    for cell, other in (rows[0], rows[0][::-1]):
        if fit_half(rules, cell, axis):
            if not other.supply_toward(axis):
                raise PlacementError(f"the cells driving {cell.nets['y']} and {other.nets['y']} "
                                     f"meet on the axis with unlike terminals")
            other.reach = axis

    # Bottom up, the inverters last under the channel, starting on VSS
    plans = plans[::-1]
    for index, plan in enumerate(plans):
        plan.flipped = bool(index % 2)
    return plans


def gap(first, second):
    """Distance between two boxes given as (x1, y1, x2, y2); zero when they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def edge_clearance(rules, net):
    """Space beside an edge rail that keeps its tie, implant and well half their spaces from the edge."""
    half = rules.tie_half
    common = [half + rules.active_space / 2, RAIL_WIDTH / 2 + rules.metal1_space / 2]
    if net == "VSS":
        return max(common + [half + rules.psd_around_ptie + rules.psd_space / 2])
    return max(common + [half + rules.well_around_tie + rules.well_space / 2])


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def draw_write_driver(kit, sizes, frame, name="write_driver"):
    """The cell and its geometry, with the first side placement that places and routes."""
    failures = []
    for layout in SIDE_LAYOUTS:
        try:
            return draw_placed(kit, sizes, frame, name, layout)
        except (RoutingError, PlacementError) as error:
            if str(error) not in failures:
                failures.append(str(error))
    raise ValueError(f"write_driver can't be drawn in a {frame.pitch:g} um column: {'; '.join(failures)}")


def draw_placed(kit, sizes, frame, name, layout):
    """The cell with one placement of the side cells; PlacementError or RoutingError if it fails."""
    canvas = Canvas(kit, name)
    rules = Rules.read(canvas)
    size = check_sizes(rules, sizes)
    width = frame.pitch
    axis = width / 2
    mirror = lambda x: snap(width - x)
    edge, columns, wires = track_columns(rules, frame)
    tie_inset = snap(edge + rules.poly_pad / 2 + rules.poly_to_active)
    half_columns = [edge] + columns
    all_columns = half_columns + wires + [mirror(x) for x in reversed(half_columns + wires)]
    cell_columns = columns + [mirror(x) for x in reversed(columns)]
    pad_x, pad_y = rules.pad
    half_wire = rules.metal_width / 2
    half_track = frame.boost_track_width / 2

    # ------------------------------------------------------------------
    # Bands, bottom up: driver window, shared logic, channel, side
    # window, switch row
    # ------------------------------------------------------------------

    lower, upper = side_plans(rules, size, sizes.bbm_stages, columns, layout, axis)
    shared = shared_plans(rules, size, columns, width)
    first_rail = snap(edge_clearance(rules, lower[0].bottom_net))
    lower_top = stack_bands(rules, lower, first_rail)
    shared_top = stack_bands(rules, shared, lower_top)
    channel = [snap(shared_top + k * rules.row_pitch) for k in range(1, CHANNEL_ROWS + 1)]
    upper_base = snap(channel[-1] + rules.row_pitch)
    strip_rail = stack_bands(rules, upper, upper_base)
    switch = draw_switch_row(rules, frame, edge, columns, size)
    height = snap(strip_rail + switch.rail)
    strip = switch.placed(height)
    windows = ((0.0, lower_top), (upper_base, height))

    side_sheet = Sheet()
    side_sheet.shapes += strip.sheet.shapes
    side_bounds = lambda cell: (edge, columns[-1])
    lower_pins = draw_bands(rules, side_sheet, lower, half_columns, side_bounds)
    lower_pins["SWT_LOW"] = lower_pins.pop("SWT")
    upper_pins = draw_bands(rules, side_sheet, upper, half_columns, side_bounds)
    upper_pins.pop("BL")
    shared_sheet = Sheet()
    shared_pins = draw_bands(rules, shared_sheet, shared, cell_columns,
                             lambda cell: (columns[0], columns[-1]) if cell.anchor < axis
                             else (mirror(columns[-1]), mirror(columns[0])))

    # ------------------------------------------------------------------
    # Rails, ties, wells and implants
    # ------------------------------------------------------------------

    rails = ([(first_rail, lower[0].bottom_net)] + [(plan.top, plan.top_net) for plan in lower + shared]
             + [(upper_base, upper[0].bottom_net)] + [(plan.top, plan.top_net) for plan in upper])
    common = Sheet()
    for y, net in rails:
        draw_rail(rules, common, width, y, net, tie_inset if abs(y - strip_rail) < EPSILON else None)
    for plan in lower + shared + upper:
        draw_band_wells(rules, common, plan, width)

    # ------------------------------------------------------------------
    # Tracks to the boost capacitor
    # ------------------------------------------------------------------

    # The NBL track runs the full height from the node's stack; the boost
    # track meets the router on the driver band's lowest row.
    boost_x = min(columns[1:], key=lambda x: abs(x - frame.boost_tracks["BOOSTT"]))
    boost_row = lower[0].rows()[0]
    fixed = list(strip.fixed)
    fixed += track_landing(rules, side_sheet, frame, "NBLT", strip.node_x, strip.stack_row)
    fixed += track_landing(rules, side_sheet, frame, "BOOSTT", boost_x, boost_row)

    # ------------------------------------------------------------------
    # Bitline down to the sensing gate
    # ------------------------------------------------------------------

    # The strip's VSS rail takes its supply drop on the outer track, the one
    # track that the NBL track leaves free, so the bitline can't cross that
    # rail in metal. It drops to poly on the hold gate's row instead, and the
    # poly runs under the rail, through a gap in its tie, to the sensing
    # gate's pad row.
    sense_band = upper[-1]
    sense_row = sense_band.y(sense_band.frame.gap_row)
    bitline_left, bitline_right = frame.bitline_boxes["BL"]
    bitline_x = snap((bitline_left + bitline_right) / 2)
    if abs(bitline_x - edge) > EPSILON:
        raise PlacementError("the bitline does not lie on the outer track")
    half_poly = rules.poly_pad / 2
    half_line = rules.poly_width / 2
    bridge_row = strip.gate_row
    extension = (bitline_left, snap(bridge_row - pad_y / 2), bitline_right, strip.bitline_bottom)
    side_sheet.box(frame.bitline_layer, *extension)
    # The Metal1 pad keeps half a space from the cell edge and runs inwards
    # along the row for its area.
    pad_left = snap(rules.metal1_space / 2)
    pad_right = snap(pad_left + rules.up(rules.metal1_area / rules.gate_pad[1]))
    side_sheet.box("Metal1", pad_left, bridge_row - rules.gate_pad[1] / 2, pad_right,
                   bridge_row + rules.gate_pad[1] / 2)
    side_sheet.square("Via1", bitline_x, bridge_row, rules.via1)
    side_sheet.square("Cont", bitline_x, bridge_row, rules.contact)
    side_sheet.box("GatPoly", bitline_x - half_poly, bridge_row - half_poly, bitline_x + half_poly,
                   bridge_row + half_poly)
    side_sheet.box("GatPoly", bitline_x - half_line, sense_row, bitline_x + half_line, bridge_row)
    side_sheet.box("GatPoly", bitline_x - half_line, sense_row - half_poly, columns[0], sense_row + half_poly)
    fixed.append((frame.bitline_layer, "BL", extension))

    # ------------------------------------------------------------------
    # Hold gates, crossed between the rail and the gate row
    # ------------------------------------------------------------------

    # The hold device on BL takes SELC_N from the right half and the one on
    # BLB takes SELT_N from the left, so the two nets cross here, SELT_N on
    # Metal3 and SELC_N on Metal2. This is the one place where the wiring of
    # the halves differs.
    # The right gate landing grows towards the axis for its area.
    left_x, right_x = columns[-1], mirror(columns[-1])
    low, high = strip.rail, strip.gate_row
    gate_left = right_x + pad_x / 2 - rules.up(rules.metal_area / pad_y)
    if gate_left < left_x + pad_x / 2 + rules.metal_space - EPSILON:
        raise ValueError("the hold gate landings don't fit between the inner tracks")
    crossed = Sheet()
    crossed.box("Metal3", left_x - pad_x / 2, low - pad_y / 2, left_x + pad_x / 2, high + pad_y / 2)
    crossed.box("Metal3", right_x - pad_x / 2, low - pad_y / 2, right_x + pad_x / 2, low + pad_y / 2)
    crossing = [
        ("Metal3", "SELT_N", (left_x - pad_x / 2, high - pad_y / 2, right_x + pad_x / 2, high + pad_y / 2)),
        ("Metal2", "SELT_N", (gate_left,          high - pad_y / 2, right_x + pad_x / 2, high + pad_y / 2)),
        ("Metal2", "SELC_N", (left_x - pad_x / 2, low - pad_y / 2,  right_x + pad_x / 2, low + pad_y / 2)),
        ("Metal2", "SELC_N", (left_x - pad_x / 2, low - pad_y / 2,  left_x + pad_x / 2,  high + pad_y / 2)),
    ]
    for layer, _, box in crossing:
        crossed.box(layer, *box)
    for y in (low, high):
        crossed.square("Via2", right_x, y, rules.via)
    crossing_window = (snap(left_x - pad_x / 2), snap(low - pad_y / 2), snap(right_x + pad_x / 2),
                       snap(high + pad_y / 2))

    # ------------------------------------------------------------------
    # SWT between the windows, on Metal4
    # ------------------------------------------------------------------

    # The run keeps a metal space from the VDD stubs that leave the inner
    # track for the axis, and its Via3 steps out to where the Metal3 landing
    # clears the NBL track. The lower half of the run ends on whichever row
    # of its window the router picks.
    run_x = snap(columns[-1] - pad_x / 2 - rules.metal_space - half_wire)
    via_x = snap(frame.boost_tracks["NBLT"] + half_track + rules.metal_space + pad_x / 2)
    meeting = snap((lower_top + upper_base) / 2)

    # The run lies left of the Via3 in a narrow column and right of it in a
    # wide one, so each jog spans both, with a line-end enclosure past the via.
    def jog(y):
        return ("Metal4", min(run_x - half_wire, via_x - pad_y / 2), y - half_wire,
                max(run_x + half_wire, via_x + pad_y / 2), y + half_wire)

    # The landing ends on the first track at or past the Via3. The router
    # knows only that track's node, and every track short of the Via3 is
    # blocked on Metal3 by the NBL track.
    landing_x = next((x for x in columns if x > via_x - EPSILON), columns[-1])

    def crossing_end(y):
        shapes = (("Metal4", run_x - half_wire, min(y, meeting) - half_wire, run_x + half_wire,
                   max(y, meeting) + half_wire),
                  jog(y),
                  ("Via3", via_x - rules.via / 2, y - rules.via / 2, via_x + rules.via / 2, y + rules.via / 2),
                  ("Metal3", via_x - pad_x / 2, y - pad_y / 2, landing_x + pad_x / 2, y + pad_y / 2))
        return Candidate(landing_x, y, METAL3, via1=False, edge=False, shapes=shapes)

    crossing_ends = {
        "SWT_LOW": [crossing_end(y) for plan in lower for y in plan.rows() if y > boost_row + EPSILON],
    }

    # The upper half runs on beside the NBL track to the switch gate's pad,
    # because SELT_N holds the inner track of the upper window on its way to
    # the crossing and the run could not reach that track there.
    switch_pad = strip.pins["SWT"][0]
    top_y = switch_pad.y
    side_sheet.box("Metal4", run_x - half_wire, meeting - half_wire, run_x + half_wire, top_y + half_wire)
    side_sheet.box(*jog(top_y))
    side_sheet.square("Via3", via_x, top_y, rules.via)
    side_sheet.square("Via2", via_x, top_y, rules.via)
    run_top = [("Metal3", "SWT", (via_x - pad_x / 2, top_y - pad_y / 2, via_x + pad_x / 2,
                                  top_y - pad_y / 2 + rules.landing)),
               ("Metal2", "SWT", (switch_pad.x - pad_x / 2, top_y - pad_y / 2, via_x + pad_x / 2,
                                  top_y + pad_y / 2))]
    for layer, _, box in run_top:
        side_sheet.box(layer, *box)
    fixed += run_top

    # ------------------------------------------------------------------
    # Input pins on Metal2 from the left edge, under the NBL track
    # ------------------------------------------------------------------

    # DIN lands on its gate pad on the first track. WE, CSEL and WLEN come in
    # on the rows about the boost_en NAND's pad row, and the router takes
    # them to the three NANDs.
    din_band, nand_band = shared[-1], shared[0]
    nand_gap = nand_band.y(nand_band.frame.gap_row)
    near_gap = sorted((y for y in nand_band.rows() if abs(y - nand_gap) > EPSILON), key=lambda y: abs(y - nand_gap))
    if len(near_gap) < 3:
        raise PlacementError("the boost_en NAND's band has too few rows for the inputs")
    input_rows = {
        "DIN":  din_band.y(din_band.frame.gap_row),
        "WE":   near_gap[0],
        "CSEL": near_gap[1],
        "WLEN": near_gap[2],
    }
    input_pins = {}
    for net, row in input_rows.items():
        left, right = rules.metal_space / 2, columns[0] + pad_x / 2
        half = rules.up(max(rules.metal_width, rules.metal_area / (right - left)) / 2)
        box = (snap(left), snap(row - half), snap(right), snap(row + half))
        shared_sheet.box("Metal2", *box)
        input_pins[net] = box

    # ------------------------------------------------------------------
    # Router grid and nets
    # ------------------------------------------------------------------

    rows = (list(strip.rows) + [y for y, _ in rails] + channel
            + [row for plan in lower + shared + upper for row in plan.rows()])
    router = Router(all_columns, all_columns, rows, width, windows, rules.landing + rules.metal_space)

    # Keep-out around the fixed tracks and stacks
    stack = router.row(strip.stack_row)
    fixed += [(layer, MIRRORED_NETS.get(net, net), (mirror(x2), y1, mirror(x1), y2))
              for layer, net, (x1, y1, x2, y2) in fixed]
    fixed += crossing
    boost_end = Candidate(boost_x, boost_row, METAL3, via1=False, edge=False)
    own = {router.node(boost_end.x, boost_end.y, boost_end.layer), router.node(switch_pad.x, switch_pad.y, METAL2)}
    own |= {router.mirror(node) for node in own}
    for column, x in enumerate(all_columns):
        for row, y in enumerate(router.rows):
            for layer in (METAL2, METAL3):
                node = (column, row, layer)
                pad = (x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)
                near = any(name == WIRE_LAYERS[layer] and gap(pad, box) < rules.metal_space - EPSILON
                           for name, _, box in fixed)
                if row == stack or (near and node not in own):
                    router.blocked.add(node)

    # Cost of running with an NBL track
    nbl_tracks = (frame.boost_tracks["NBLT"], frame.boost_tracks["NBLC"])
    for column, x in enumerate(all_columns):
        spacing = min(abs(x - track) - pad_x / 2 - half_track for track in nbl_tracks)
        for layer in (METAL2, METAL3):
            cost = next((cost for kind, below, cost in NBL_COSTS if kind == layer and spacing < below), 0.0)
            for row in range(len(router.rows)):
                if cost:
                    router.penalty[(column, row, layer)] = cost

    # Nets from the pins
    nets = {}
    for pins in (strip.pins, lower_pins, upper_pins, shared_pins):
        for name, groups in pins.items():
            groups = [groups] if pins is strip.pins else groups
            for candidates in groups:
                nets.setdefault(name, Net(name)).add(candidates)
    nets["BOOSTT"].add([boost_end])
    for name, candidates in crossing_ends.items():
        nets[name].add(candidates)

    # Input stubs, over the outer track
    for net, row in input_rows.items():
        router.blocked.add(router.node(edge, row, METAL2))
        nets[net].add([Candidate(columns[0], row, METAL2, via1=False, edge=False)])

    # Mirror twins and routing order
    for name, net in nets.items():
        if name in MIRRORED_NETS:
            net.twin = MIRRORED_NETS[name]
        elif name in SELF_MIRRORED_NETS:
            net.twin = name
    order = ["BOOSTT", "SELT", "SWT", "SWT_LOW", "KT", "SENSET", "SELT_N", "SELC_N", "BOOST_EN", "BOOST_EN_N",
             "DIN_N", "DIN", "WE", "CSEL", "WLEN"]
    ordered = [nets[name] for name in order if name in nets]
    ordered += [net for name, net in nets.items() if name not in order]

    # Supply drops: the VSS straps ride over the outer tracks and VDD over
    # the axis, on Metal4, and each rail takes one stack whose Metal4 stub
    # keeps a metal space from the other supply's straps and from the SWT and
    # SWC runs, and whose landings stay inside the cell, clear of the tracks.
    strap_width = rules.metal_width
    straps = {"VSS": (edge, mirror(edge)), "VDD": (axis,)}
    keepout = [box for layer, _, box in fixed if layer in WIRE_LAYERS.values()] + list(input_pins.values())
    drops = []
    for y, net in rails:
        other = "VDD" if net == "VSS" else "VSS"
        mirrored = router.inside(y)
        found = []
        for x in all_columns:
            if mirrored and x > axis:
                continue
            strap = min(straps[net], key=lambda value: abs(value - x))
            stub = (min(x - pad_x / 2, strap - strap_width / 2), y - pad_y / 2,
                    max(x + pad_x / 2, strap + strap_width / 2), y + pad_y / 2)
            blocking = list(straps[other]) + [run_x, mirror(run_x)]
            if any(gap(stub, (value - strap_width / 2, 0.0, value + strap_width / 2, height))
                   < rules.metal_space - EPSILON for value in blocking):
                continue
            crossings = sum(1 for track in nbl_tracks if min(x, strap) < track < max(x, strap))
            for direction in (1, -1):
                near = y - direction * pad_y / 2
                far = near + direction * rules.landing
                landing = (x - pad_x / 2, min(near, far), x + pad_x / 2, max(near, far))
                if min(landing[1], height - landing[3]) < rules.metal_space / 2 - EPSILON:
                    continue
                if any(gap(landing, box) < rules.metal_space - EPSILON for box in keepout):
                    continue
                found.append((x, direction, crossings * CROSSING_COST))
        drops.append(Drop(net, y, found, twin=net if mirrored else None))

    # Route
    routes = router.route(ordered, drops)
    routed = Sheet()
    router.draw(rules, routed, routes)

    # ------------------------------------------------------------------
    # Supply straps and drops
    # ------------------------------------------------------------------

    # VDD strap up to the hold stacks
    strap_tops = {"VSS": rails[-1][0], "VDD": max(rails[-1][0], strip.supply_row)}
    for net in ("VSS", "VDD"):
        for x in straps[net]:
            routed.box("Metal4", x - strap_width / 2, rails[0][0] - pad_y / 2,
                       x + strap_width / 2, strap_tops[net] + pad_y / 2)
    for drop in drops:
        chosen, direction = drop.chosen
        near = drop.row - direction * pad_y / 2
        far = near + direction * rules.landing
        for x in [chosen] + ([mirror(chosen)] if drop.twin else []):
            strap = min(straps[drop.name], key=lambda value: abs(value - x))
            for layer, via in (("Via1", rules.via1), ("Via2", rules.via), ("Via3", rules.via)):
                routed.square(layer, x, drop.row, via)
            for layer in ("Metal2", "Metal3"):
                routed.box(layer, x - pad_x / 2, near, x + pad_x / 2, far)
            routed.box("Metal4", min(x - pad_x / 2, strap - strap_width / 2), drop.row - pad_y / 2,
                       max(x + pad_x / 2, strap + strap_width / 2), drop.row + pad_y / 2)

    # ------------------------------------------------------------------
    # Boundary and ports
    # ------------------------------------------------------------------

    common.box("prBoundary", 0.0, 0.0, width, height)

    # All sheets, the side windows with their mirror image
    common.draw(canvas)
    side_sheet.draw(canvas, mirror_width=width)
    shared_sheet.draw(canvas)
    crossed.draw(canvas)
    routed.draw(canvas)
    canvas.merge()

    # Ports
    for net, (x1, x2) in frame.bitline_boxes.items():
        canvas.pin(frame.bitline_layer, net, x1, strip.bitline_bottom, x2, height)
    for net, x in frame.boost_tracks.items():
        canvas.pin(frame.boost_track_layer, net, x - half_track, 0.0, x + half_track, first_rail)
    for net, box in input_pins.items():
        canvas.pin("Metal2", net, *box)
    vss_rails = tuple(y for y, net in rails if net == "VSS")
    vdd_rails = tuple(y for y, net in rails if net == "VDD")
    for net, y in (("VSS", vss_rails[0]), ("VDD", vdd_rails[0])):
        canvas.pin("Metal1", net, 0.0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)

    geometry = WriteDriverGeometry(
        width             = width,
        height            = height,
        bitline_layer     = frame.bitline_layer,
        bitline_boxes     = dict(frame.bitline_boxes),
        bitline_bottom    = extension[1],
        boost_track_layer = frame.boost_track_layer,
        boost_track_width = frame.boost_track_width,
        boost_tracks      = dict(frame.boost_tracks),
        input_layer       = "Metal2",
        input_pins        = input_pins,
        rail_width        = RAIL_WIDTH,
        vdd_rails         = vdd_rails,
        vss_rails         = vss_rails,
        strap_layer       = "Metal4",
        strap_width       = strap_width,
        vdd_straps        = straps["VDD"],
        vss_straps        = straps["VSS"],
        side_windows      = windows,
        crossing_window   = crossing_window,
        switch_band       = (strip.rail, height),
        hold_band         = strip.hold_band,
        bbm_stages        = sizes.bbm_stages,
    )
    return canvas, geometry
