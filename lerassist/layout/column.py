# ======================================================================
# column.py   column16 tiled from the drawn cells
# ======================================================================

import math
from dataclasses import dataclass

import klayout.db as kdb

from lerassist.layout.primitives import DBU, Canvas, snap
from lerassist.netlist import ROWS
from lerassist.units import to_float, um

EPSILON = 1e-6
STEP    = 0.005

CELLS          = ("bitcell", "precharge", "write_driver", "boost_cap")
INSTANCES      = {"boost_cap": "XCAP", "write_driver": "XDRV", "precharge": "XPRE"}
ROW_NETS       = {"WL": "WL{row}", "Q": "Q{row}", "QB": "QB{row}"}
SUPPLIES       = ("VDD", "VSS")
LABEL_PURPOSES = ("pin", "text", "label")
METALS         = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS           = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}

# A bitline's neighbours are the shapes of its layer that face one of its
# edges, unshielded, within this distance in um.
NEIGHBOUR_REACH = 1.0


@dataclass(frozen=True)
class ColumnGeometry:
    """Stack, supply straps and bitline wiring of a drawn column, in um."""
    width:    float
    height:   float
    cells:    dict
    rows:     tuple
    mirrored: tuple
    straps:   dict
    bitlines: dict


@dataclass(frozen=True)
class Placement:
    instance: str
    cell:     str
    y:        float
    height:   float
    mirrored: bool

    def trans(self, dbu):
        if self.mirrored:
            return kdb.Trans(kdb.Trans.M0, kdb.Vector(0, round((self.y + self.height) / dbu)))
        return kdb.Trans(kdb.Vector(0, round(self.y / dbu)))

    def place(self, box):
        """A box of the cell's own coordinates in the column's."""
        x1, y1, x2, y2 = box
        if self.mirrored:
            y1, y2 = self.height - y2, self.height - y1
        return (x1, snap(self.y + y1), x2, snap(self.y + y2))


@dataclass(frozen=True)
class Rules:
    metal1_space:   float
    metal_space:    float
    metal_area:     float
    via1:           float
    via1_space:     float
    via1_in_metal1: float
    via1_endcap:    float
    via:            float
    via_space:      float
    via_in_metal:   float
    via_endcap:     float

    @classmethod
    def read(cls, canvas):
        rule = canvas.rule
        return cls(
            metal1_space   = rule("M1.b"),
            metal_space    = rule("Mn.b"),
            metal_area     = to_float(canvas.kit.rule("Mn.d"), um ** 2),
            via1           = rule("V1.a"),
            via1_space     = rule("V1.b"),
            via1_in_metal1 = rule("V1.c"),
            via1_endcap    = rule("V1.c1"),
            via            = rule("Vn.a"),
            via_space      = rule("Vn.b"),
            via_in_metal   = rule("Mn.c"),
            # The deck's table of defaults has no Mn.c1; Vn.c1 holds the same
            # 0.05 um in the layout rules document.
            via_endcap     = rule("Vn.c1"),
        )

    def space(self, layer):
        if layer == "Metal1":
            return self.metal1_space
        if layer == "Via1":
            return self.via1_space
        return self.via_space if layer in VIAS else self.metal_space

    def cut(self, via):
        return self.via1 if via == "Via1" else self.via

    def enclosure(self, via, metal):
        """Side and endcap margins of a via in a metal."""
        if (via, metal) == ("Via1", "Metal1"):
            return self.via1_in_metal1, self.via1_endcap
        return self.via_in_metal, self.via_endcap


def up(value):
    return round(math.ceil(value / STEP - EPSILON) * STEP, 6)


def to_box(box, dbu=DBU):
    x1, y1, x2, y2 = box
    return kdb.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))


def to_um(box, dbu=DBU):
    return (snap(box.left * dbu), snap(box.bottom * dbu), snap(box.right * dbu), snap(box.top * dbu))


def square(x, y, size):
    return (snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))


# ----------------------------------------------------------------------
# Drawn shapes and their nets
# ----------------------------------------------------------------------

def dropped_layers(kit):
    """Layer numbers of the kit's label, pin and text purposes."""
    # The layer map gives each via's pin purpose the via's own drawing
    # numbers, so a drawing layer is kept whatever else maps to it.
    drawing = {numbers for (_, purpose), numbers in kit.layers.items() if purpose == "drawing"}
    labels = {numbers for (_, purpose), numbers in kit.layers.items() if purpose in LABEL_PURPOSES}
    return labels - drawing


def drawn_region(canvas, layer, purpose="drawing"):
    index = canvas.layout.find_layer(*canvas.kit.layer(layer, purpose))
    if index is None:
        return kdb.Region()
    return kdb.Region(canvas.cell.begin_shapes_rec(index)).merged()


def drawn_pins(canvas):
    """Port to (layer, pin box in um, label point in dbu) of a drawn cell."""
    pins = {}
    for layer in METALS:
        index = canvas.layout.find_layer(*canvas.kit.layer(layer, "text"))
        if index is None:
            continue
        boxes = drawn_region(canvas, layer, "pin")
        for shape in canvas.cell.each_shape(index):
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            found = boxes.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if found.is_empty():
                raise ValueError(f"{canvas.cell.name}: label {shape.text.string} has no pin shape")
            pins[shape.text.string] = (layer, to_um(found.bbox(), canvas.layout.dbu), (point.x, point.y))
    return pins


class Wiring:
    """Nets of the metal and via layers of one cell, named by its labels."""

    def __init__(self, layout, cell, kit):
        self.extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        self.shapes = {}
        for name in METALS + tuple(VIAS):
            index = layout.layer(*kit.layer(name))
            self.layers[name] = self.extractor.make_layer(index, name)
            self.shapes[name] = kdb.Region(cell.begin_shapes_rec(index)).merged()
            self.extractor.connect(self.layers[name])
        for via, (below, above) in VIAS.items():
            self.extractor.connect(self.layers[below], self.layers[via])
            self.extractor.connect(self.layers[via], self.layers[above])
        for name in METALS:
            index = layout.find_layer(*kit.layer(name, "text"))
            if index is not None:
                self.extractor.connect(self.layers[name], self.extractor.make_text_layer(index, f"{name}_text"))
        self.extractor.extract_netlist()
        self.cache = {}

    def net(self, layer, point):
        return self.extractor.probe_net(self.layers[layer], point)

    def name(self, layer, point):
        net = self.net(layer, point)
        return net.name if net is not None and net.name else None

    def region(self, layer, net):
        if net is None:
            return kdb.Region()
        key = (layer, net.cluster_id)
        if key not in self.cache:
            self.cache[key] = self.extractor.shapes_of_net(net, self.layers[layer]).merged()
        return self.cache[key]


# ----------------------------------------------------------------------
# Supply drops
# ----------------------------------------------------------------------

class DropSite:
    """A drawn cell in which the Metal4 straps drop to VDD and VSS."""

    def __init__(self, canvas, rules, width, height):
        self.canvas = canvas
        self.rules = rules
        self.width = width
        self.height = height
        self.wiring = Wiring(canvas.layout, canvas.cell, canvas.kit)
        self.pins = drawn_pins(canvas)
        self.taken = []

    def own(self, layer, supply):
        pin_layer, _, point = self.pins[supply]
        return self.wiring.region(layer, self.wiring.net(pin_layer, kdb.Point(*point)))

    def fits(self, layer, box, supply):
        """True when a new box keeps its space to all it does not join, and half of it to the cell edges."""
        space = self.rules.space(layer)
        x1, y1, x2, y2 = box
        if min(x1, y1, self.width - x2, self.height - y2) < space / 2 - EPSILON:
            return False
        shape = kdb.Region(to_box(box))
        reach = shape.sized(round(space / DBU) - 1)
        near = self.wiring.shapes[layer].interacting(reach)
        touching = near.interacting(shape)
        if not (near - touching).is_empty():
            return False
        if layer in VIAS and not touching.is_empty():
            return False
        if layer in METALS and not (touching - self.own(layer, supply)).is_empty():
            return False
        for other_layer, other_box, other_supply in self.taken:
            if other_layer == layer and (layer in VIAS or other_supply != supply):
                if not kdb.Region(to_box(other_box)).interacting(reach).is_empty():
                    return False
        return True

    def encloses(self, via, metal, box, supply):
        """True when the supply's own metal holds the via with its margins."""
        side, endcap = self.rules.enclosure(via, metal)
        x1, y1, x2, y2 = box
        for grow_x, grow_y in ((endcap, side), (side, endcap)):
            grown = kdb.Region(to_box((x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)))
            if (grown - self.own(metal, supply)).is_empty():
                return True
        return False

    def touches(self, layer, box, supply):
        return not self.own(layer, supply).interacting(kdb.Region(to_box(box))).is_empty()

    def pads(self, via, metal, x, y):
        """Pads around a via at x, y that meet the metal's least area, compact ones first."""
        side, endcap = self.rules.enclosure(via, metal)
        cut = self.rules.cut(via)
        area = self.rules.metal_area if metal != "Metal1" else 0.0
        boxes = []
        for thin in (cut + 2 * endcap, cut + 2 * side):
            long = up(max(cut + 2 * endcap, area / thin))
            boxes.append((snap(x - long / 2), snap(y - thin / 2), snap(x + long / 2), snap(y + thin / 2)))
            boxes.append((snap(x - thin / 2), snap(y - long / 2), snap(x + thin / 2), snap(y + long / 2)))
        return boxes

    def jog(self, strap_cut, cut, y):
        """Metal3 from the Via3 under the strap to the Via2 of the drop."""
        rules = self.rules
        left = min(strap_cut[0], cut[0]) - rules.via_in_metal
        right = max(strap_cut[2], cut[2]) + rules.via_in_metal
        thin = rules.via + 2 * rules.via_endcap
        long = up(max(right - left, rules.metal_area / thin))
        if cut[0] > strap_cut[0]:
            right = left + long
        else:
            left = right - long
        return (snap(left), snap(y - thin / 2), snap(right), snap(y + thin / 2))

    def drop(self, supply, strap_x, spots):
        """Shapes of the first spot, in preference order, where a drop from the strap fits.

        A Via3 under the strap meets a Metal3 jog or pad, whose Via2 lands
        on the supply's Metal2, or on a new Metal2 pad with a Via1 to the
        supply's Metal1.
        """
        rules = self.rules
        for x, y in spots:
            cut = square(x, y, rules.via)
            strap_cut = square(strap_x, y, rules.via)
            if not (self.fits("Via3", strap_cut, supply) and self.fits("Via2", cut, supply)):
                continue

            # Metal3
            if abs(x - strap_x) < EPSILON:
                metal3 = self.pads("Via2", "Metal3", x, y)
            else:
                metal3 = [self.jog(strap_cut, cut, y)]
            metal3 = next((box for box in metal3 if self.fits("Metal3", box, supply)), None)
            if metal3 is None:
                continue
            shapes = [("Via3", strap_cut), ("Metal3", metal3), ("Via2", cut)]

            # Metal2 and Metal1
            if not self.encloses("Via2", "Metal2", cut, supply):
                via1 = square(x, y, rules.via1)
                metal2 = next((box for box in self.pads("Via2", "Metal2", x, y)
                               if self.fits("Metal2", box, supply)), None)
                if metal2 is None or not self.fits("Via1", via1, supply):
                    continue
                shapes += [("Metal2", metal2), ("Via1", via1)]
                if not self.encloses("Via1", "Metal1", via1, supply):
                    metal1 = next((box for box in self.pads("Via1", "Metal1", x, y)
                                   if self.touches("Metal1", box, supply)
                                   and self.fits("Metal1", box, supply)), None)
                    if metal1 is None:
                        continue
                    shapes.append(("Metal1", metal1))

            self.taken += [(layer, box, supply) for layer, box in shapes]
            return shapes
        raise ValueError(f"{self.canvas.cell.name}: no room for a {supply} drop from the strap "
                         f"at x = {strap_x:g} um")


def spots_across(site, strap_x, y):
    """Spots at height y from the strap towards the cell's axis."""
    axis = site.width / 2
    direction = 1 if axis > strap_x else -1
    count = int(abs(axis - strap_x) / STEP + EPSILON)
    return [(snap(strap_x + direction * step * STEP), y) for step in range(count + 1)]


def spots_along(site, x, y):
    """Spots under the strap, nearest height y first."""
    count = int(site.height / STEP + EPSILON)
    heights = sorted((snap(step * STEP) for step in range(count + 1)), key=lambda value: (abs(value - y), value))
    return [(x, value) for value in heights]


# ----------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------

def check_drawn(record, drawn):
    """The column pitch, or ValueError when the drawn cells can't be stacked."""
    missing = [cell for cell in CELLS if cell not in drawn]
    if missing:
        raise ValueError(f"column16 needs the drawn cells {', '.join(missing)}")
    bitcell = drawn["bitcell"][1]
    pitch = bitcell.width
    for cell in CELLS:
        width = drawn[cell][1].width
        if abs(width - pitch) > EPSILON:
            raise ValueError(f"{cell} is {width:g} um wide, not the {pitch:g} um column pitch")

    track = (snap(bitcell.bitline_x), snap(bitcell.bitline_x + bitcell.bitline_width))
    for cell, field in (("precharge", "bitlines"), ("write_driver", "bitline_boxes")):
        found = tuple(snap(edge) for edge in getattr(drawn[cell][1], field)["BL"])
        if found != track:
            raise ValueError(f"the BL track of {cell} at {found} does not meet the bitcell's at {track}")

    side = to_float(record.boost_cap.mim_side, um)
    if abs(drawn["boost_cap"][1].mim_side - side) > EPSILON:
        raise ValueError(f"boost_cap was drawn with a {drawn['boost_cap'][1].mim_side:g} um MIM side, "
                         f"the record gives {side:g} um")
    if drawn["write_driver"][1].bbm_stages != record.write_driver.bbm_stages:
        raise ValueError(f"write_driver was drawn with {drawn['write_driver'][1].bbm_stages} break-before-make "
                         f"stages, the record gives {record.write_driver.bbm_stages}")
    return pitch


def stack(drawn):
    """Placements from y = 0 and the column's height; odd rows mirrored about their tie edge."""
    heights = {cell: drawn[cell][1].height for cell in CELLS}
    order = [("XCAP", "boost_cap", False), ("XDRV", "write_driver", False)]
    order += [(f"XROW{row}", "bitcell", row % 2 == 1) for row in range(ROWS)]
    order += [("XPRE", "precharge", False)]
    placements = []
    y = 0.0
    for instance, cell, mirrored in order:
        placements.append(Placement(instance, cell, snap(y), heights[cell], mirrored))
        y = snap(y + heights[cell])
    return placements, y


def placed_copy(layout, canvas, dropped):
    """A copy of a drawn cell in the column's layout, without its labels and pins."""
    cell = layout.create_cell(canvas.cell.name)
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        if (info.layer, info.datatype) in dropped:
            continue
        cell.shapes(layout.layer(info.layer, info.datatype)).insert(canvas.cell.begin_shapes_rec(index))
    return cell


def strap_extent(canvas, x, width):
    """A drawn cell's Metal4 under a strap centred at x, with its bottom and top in um."""
    column = kdb.Region(to_box((x - width / 2, 0.0, x + width / 2, canvas.cell.dbbox().top)))
    found = drawn_region(canvas, "Metal4") & column
    if found.is_empty():
        raise ValueError(f"{canvas.cell.name} has no Metal4 under the strap at x = {x:g} um")
    return found, found.bbox().bottom * canvas.layout.dbu, found.bbox().top * canvas.layout.dbu


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def draw_column16(kit, record, drawn, name="column16"):
    canvas = Canvas(kit, name)
    rules = Rules.read(canvas)
    dbu = canvas.layout.dbu
    pitch = check_drawn(record, drawn)
    driver = drawn["write_driver"][1]

    # ------------------------------------------------------------------
    # Cell instances
    # ------------------------------------------------------------------

    dropped = dropped_layers(kit)
    copies = {cell: placed_copy(canvas.layout, drawn[cell][0], dropped) for cell in CELLS}
    placements, height = stack(drawn)
    for placement in placements:
        canvas.cell.insert(kdb.CellInstArray(copies[placement.cell].cell_index(), placement.trans(dbu)))
    where = {placement.instance: placement for placement in placements}
    rows = [where[f"XROW{row}"] for row in range(ROWS)]
    rows_bottom, rows_top = rows[0].y, snap(rows[-1].y + rows[-1].height)

    # ------------------------------------------------------------------
    # Drops from the straps in the rows and the precharge
    # ------------------------------------------------------------------

    # The straps continue the driver's, whose VSS pair rides over the
    # bitlines. There the rows' VSS is reached by a Metal3 jog inwards.
    strap_width = driver.strap_width
    if abs(strap_width - rules.via - 2 * rules.via_in_metal) > EPSILON:
        raise ValueError(f"the driver's {strap_width:g} um straps don't hold a Via3 with its enclosure")
    straps = {"VDD": tuple(driver.vdd_straps), "VSS": tuple(driver.vss_straps)}

    drops = {}
    for cell in ("bitcell", "precharge"):
        site = DropSite(drawn[cell][0], rules, pitch, drawn[cell][1].height)
        vss_y = site.pins["VSS"][2][1] * dbu
        vdd_y = site.pins["VDD"][2][1] * dbu
        shapes = []
        for x in straps["VSS"]:
            shapes += site.drop("VSS", x, spots_across(site, x, vss_y))
        for x in straps["VDD"]:
            shapes += site.drop("VDD", x, spots_along(site, x, vdd_y))
        drops[cell] = shapes

    for placement in rows + [where["XPRE"]]:
        for layer, box in drops[placement.cell]:
            canvas.box(layer, *placement.place(box))

    # ------------------------------------------------------------------
    # Metal4 straps
    # ------------------------------------------------------------------

    driver_canvas, cap_canvas = drawn["write_driver"][0], drawn["boost_cap"][0]
    precharge_cuts = [where["XPRE"].place(box) for layer, box in drops["precharge"] if layer == "Via3"]
    half = strap_width / 2
    for x in straps["VDD"] + straps["VSS"]:
        ends = [box[3] for box in precharge_cuts if abs((box[0] + box[2]) / 2 - x) < EPSILON]
        _, _, driver_top = strap_extent(driver_canvas, x, strap_width)
        canvas.box("Metal4", x - half, snap(where["XDRV"].y + driver_top - strap_width),
                   x + half, snap(max(ends) + rules.via_endcap))

    # VSS straps into boost_cap
    for x in straps["VSS"]:
        under, _, cap_top = strap_extent(cap_canvas, x, strap_width)
        overlap = kdb.Region(to_box((x - half, cap_top - strap_width, x + half, cap_top)))
        if not (overlap - under).is_empty():
            raise ValueError(f"boost_cap's Metal4 does not cover the VSS strap at x = {x:g} um below its top")
        _, driver_bottom, _ = strap_extent(driver_canvas, x, strap_width)
        canvas.box("Metal4", x - half, snap(cap_top - strap_width), x + half,
                   snap(where["XDRV"].y + driver_bottom + strap_width))

    # ------------------------------------------------------------------
    # Boundary and ports
    # ------------------------------------------------------------------

    canvas.box("prBoundary", 0.0, 0.0, pitch, height)
    canvas.merge()

    for port, (left, right) in driver.bitline_boxes.items():
        canvas.pin(driver.bitline_layer, port, left, rows_bottom, right, rows_top)

    layer, box, _ = drawn_pins(drawn["bitcell"][0])["WL"]
    for row, placement in enumerate(rows):
        canvas.pin(layer, f"WL{row}", *placement.place(box))

    layer, box, _ = drawn_pins(drawn["precharge"][0])["PRE_N"]
    canvas.pin(layer, "PRE_N", *where["XPRE"].place(box))

    driver_pins = drawn_pins(driver_canvas)
    for port in ("WE", "WLEN", "CSEL", "DIN"):
        layer, box, _ = driver_pins[port]
        canvas.pin(layer, port, *where["XDRV"].place(box))

    for supply in SUPPLIES:
        x = straps[supply][0]
        canvas.pin("Metal4", supply, x - strap_width / 2, rows_bottom, x + strap_width / 2, rows_top)

    # ------------------------------------------------------------------
    # Supply nets and bitline record
    # ------------------------------------------------------------------

    wiring = named_wiring(canvas, drawn, placements)
    check_supplies(canvas, wiring, drawn, placements, straps, strap_width)

    geometry = ColumnGeometry(
        width    = pitch,
        height   = height,
        cells    = {cell: where[instance].y for cell, instance in INSTANCES.items()},
        rows     = tuple(placement.y for placement in rows),
        mirrored = tuple(placement.mirrored for placement in rows),
        straps   = {"layer": "Metal4", "width": strap_width, **straps},
        bitlines = {port: bitline_record(canvas, wiring, drawn, placements, port) for port in ("BL", "BLB")},
    )
    return canvas, geometry


# ----------------------------------------------------------------------
# Nets of the drawn column
# ----------------------------------------------------------------------

def column_nets(placement, ports):
    """Column net of each port of a placed cell, as the column's schematic names it."""
    if placement.cell != "bitcell":
        return {port: port for port in ports}
    row = placement.instance[len("XROW"):]
    return {port: ROW_NETS[port].format(row=row) if port in ROW_NETS else port for port in ports}


def named_wiring(canvas, drawn, placements):
    """Nets of a flat copy of the column's wiring, with each placed cell's labels as column nets."""
    kit = canvas.kit
    dbu = canvas.layout.dbu
    flat = kdb.Layout()
    flat.dbu = dbu
    top = flat.create_cell(f"{canvas.cell.name}_nets")

    # Wiring
    for layer in METALS + tuple(VIAS):
        index = canvas.layout.find_layer(*kit.layer(layer))
        if index is not None:
            top.shapes(flat.layer(*kit.layer(layer))).insert(canvas.cell.begin_shapes_rec(index))

    # Labels of the placed cells and the column's ports
    for placement in placements:
        pins = drawn_pins(drawn[placement.cell][0])
        nets = column_nets(placement, pins)
        trans = placement.trans(dbu)
        for port, (layer, _, point) in pins.items():
            text = kdb.Text(nets[port], trans * kdb.Trans(kdb.Vector(*point)))
            top.shapes(flat.layer(*kit.layer(layer, "text"))).insert(text)
    for layer in METALS:
        index = canvas.layout.find_layer(*kit.layer(layer, "text"))
        if index is not None:
            top.shapes(flat.layer(*kit.layer(layer, "text"))).insert(canvas.cell.shapes(index))
    return Wiring(flat, top, kit)


def top_label(canvas, port):
    for layer in METALS:
        index = canvas.layout.find_layer(*canvas.kit.layer(layer, "text"))
        if index is None:
            continue
        for shape in canvas.cell.each_shape(index):
            if shape.is_text() and shape.text.string == port:
                return layer, shape.text.trans.disp
    raise ValueError(f"{canvas.cell.name} has no {port} label")


def check_supplies(canvas, wiring, drawn, placements, straps, strap_width):
    """ValueError unless every supply piece of every placed cell is on the column's own VDD or VSS."""
    dbu = canvas.layout.dbu

    # Substrate ties would join VSS pieces in extraction, so the joins are
    # judged on the metal alone.
    pieces = []
    for placement in placements:
        source, geometry = drawn[placement.cell]
        for supply, (layer, box, _) in drawn_pins(source).items():
            if supply in SUPPLIES:
                pieces.append((supply, placement, layer, box))
        if placement.cell == "write_driver":
            half = geometry.rail_width / 2
            for supply, rails in (("VDD", geometry.vdd_rails), ("VSS", geometry.vss_rails)):
                pieces += [(supply, placement, "Metal1", (0.0, y - half, geometry.width, y + half)) for y in rails]
        if placement.cell in ("write_driver", "boost_cap"):
            supplies = SUPPLIES if placement.cell == "write_driver" else ("VSS",)
            for supply in supplies:
                for x in straps[supply]:
                    _, bottom, top = strap_extent(source, x, strap_width)
                    box = (x - strap_width / 2, bottom, x + strap_width / 2, top)
                    pieces.append((supply, placement, "Metal4", box))

    # Each piece on the net of the column's port
    for supply in SUPPLIES:
        layer, point = top_label(canvas, supply)
        expected = wiring.net(layer, point)
        for name, placement, piece_layer, box in pieces:
            if name != supply:
                continue
            x1, y1, x2, y2 = placement.place(box)
            found = wiring.net(piece_layer, kdb.Point(round((x1 + x2) / 2 / dbu), round((y1 + y2) / 2 / dbu)))
            if found is None or expected is None or found.cluster_id != expected.cluster_id:
                raise ValueError(f"the {supply} {piece_layer} of {placement.instance} at y = {y1:g} um "
                                 f"is not joined to the column's {supply}")


# ----------------------------------------------------------------------
# Bitline record
# ----------------------------------------------------------------------

def bitline_record(canvas, wiring, drawn, placements, port):
    """Segments and lateral neighbours of one bitline on its own layer."""
    dbu = canvas.layout.dbu
    bitcell = drawn["bitcell"][1]
    layer = bitcell.bitline_layer
    pitch = bitcell.width
    label_layer, point = top_label(canvas, port)
    if label_layer != layer:
        raise ValueError(f"{port} is labelled on {label_layer}, not on its {layer} track")
    own = wiring.region(layer, wiring.net(layer, point))
    order = {placement.instance: index for index, placement in enumerate(placements)}

    def instance_at(y):
        return next((placement.instance for placement in placements
                     if placement.y <= y < placement.y + placement.height), placements[-1].instance)

    # Segments, one rectangle each, cut at the cell edges
    segments = []
    for placement in placements:
        band = kdb.Region(to_box((0.0, placement.y, pitch, placement.y + placement.height), dbu))
        pieces = (own & band).decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
        for polygon in sorted(pieces.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left)):
            box = to_um(polygon.bbox(), dbu)
            sides = sorted((snap(box[2] - box[0]), snap(box[3] - box[1])))
            segments.append({"instance": placement.instance, "box": box, "length": sides[1], "width": sides[0]})

    # Neighbours, by the net or the cell of the shape faced
    others = wiring.shapes[layer] - own
    pairs = own.separation_check(others, round(NEIGHBOUR_REACH / dbu), False, kdb.Metrics.Projection,
                                 None, None, None, True)
    runs = {}
    for pair in pairs.each():
        middle = pair.second.bbox().center()
        faced = next(others.interacting(kdb.Region(kdb.Box(middle.x - 1, middle.y - 1,
                                                           middle.x + 1, middle.y + 1))).each())
        inside = next(kdb.Region(faced).decompose_trapezoids_to_region().each()).bbox().center()
        instance = instance_at(middle.y * dbu)
        net = wiring.name(layer, inside) or f"{instance} internal"
        key = (order[instance], round(pair.distance() * dbu, 3), net, instance)
        runs[key] = runs.get(key, 0.0) + min(pair.first.length(), pair.second.length()) * dbu
    neighbours = tuple({"net": net, "instance": instance, "spacing": spacing, "run": snap(run)}
                       for (_, spacing, net, instance), run in sorted(runs.items()))

    track = own.bbox()
    return {
        "layer":      layer,
        "width":      bitcell.bitline_width,
        "length":     snap(sum(segment["length"] for segment in segments)),
        "bottom":     snap(track.bottom * dbu),
        "top":        snap(track.top * dbu),
        "edge_space": snap(min(track.left * dbu, pitch - track.right * dbu)),
        "segments":   tuple(segments),
        "neighbours": neighbours,
    }
