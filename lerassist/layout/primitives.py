# ======================================================================
# primitives.py   own drawing primitives on klayout.db
# ======================================================================

import klayout.db as kdb

from lerassist.units import to_float, um

DBU = 0.001


def snap(value, grid=0.005):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / grid) * grid, 6)


class Canvas:
    """One cell of a layout, drawn in um on the kit's named layers."""

    def __init__(self, kit, name, layout=None):
        self.kit = kit
        self.layout = layout or kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._indices = {}

    # ------------------------------------------------------------------
    # Layers and rules
    # ------------------------------------------------------------------

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._indices:
            number, datatype = self.kit.layer(name, purpose)
            self._indices[key] = self.layout.layer(number, datatype)
        return self._indices[key]

    def rule(self, name):
        return to_float(self.kit.rule(name), um)

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2, purpose="drawing"):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"empty {layer} box {x1},{y1} {x2},{y2}")
        shape = kdb.DBox(left, bottom, right, top)
        self.cell.shapes(self.index(layer, purpose)).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        """A port: pin shape on purpose 2 is left to the caller, text on purpose 25."""
        trans = kdb.DTrans(snap(x), snap(y))
        self.cell.shapes(self.index(layer, "text")).insert(kdb.DText(text, trans))

    def pin(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2, purpose="pin")
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def contact(self, x, y):
        """One Cont square centred at x, y."""
        half = self.rule("Cnt.a") / 2
        return self.box("Cont", x - half, y - half, x + half, y + half)

    def via(self, layer, x, y):
        """One via square of the given layer centred at x, y."""
        size = self.rule("V1.a") if layer == "Via1" else self.rule("Vn.a")
        half = size / 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def region(self, layer, purpose="drawing"):
        return kdb.Region(self.cell.begin_shapes_rec(self.index(layer, purpose)))

    def merge(self):
        """Merge overlapping boxes on every drawing layer."""
        for layer_index in self.layout.layer_indexes():
            info = self.layout.get_info(layer_index)
            if info.datatype in (2, 25):
                continue
            shapes = self.cell.shapes(layer_index)
            if shapes.is_empty():
                continue
            merged = kdb.Region(shapes)
            merged.merge()
            shapes.clear()
            shapes.insert(merged)

    def write(self, path):
        self.layout.write(str(path))
