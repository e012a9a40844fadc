# ======================================================================
# lef.py   LEF abstract of a drawn cell
# ======================================================================

import klayout.db as kdb

ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def _rects(region):
    pieces = region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    for polygon in pieces.each():
        box = polygon.bbox()
        if polygon.num_points() != 4 or kdb.Polygon(box) != polygon:
            raise ValueError(f"non-rectangular piece {polygon} in a LEF shape")
        yield box


def _rect_lines(region, dbu, indent):
    return [f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} "
            f"{box.right * dbu:.3f} {box.top * dbu:.3f} ;" for box in _rects(region)]


def lef_text(kit, layout, cell, ports, directions=None, uses=None):
    """Pins are the metal pieces that carry a port's label; all other metal is OBS."""
    dbu = layout.dbu
    directions = directions or {}
    uses = uses or {}
    boundary = cell.dbbox()
    pins = {port: {} for port in ports}
    obstructions = {}

    for layer_name in ROUTING:
        number, datatype = kit.layer(layer_name)
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = kdb.Region(cell.begin_shapes_rec(index))
        metal.merge()
        if metal.is_empty():
            continue
        text_number, text_datatype = kit.layer(layer_name, "text")
        text_index = layout.find_layer(text_number, text_datatype)
        taken = kdb.Region()
        if text_index is not None:
            for shape in cell.each_shape(text_index):
                if not shape.is_text():
                    continue
                name = shape.text.string
                if name not in pins:
                    continue
                spot = kdb.Region(kdb.Box(shape.text.trans.disp.x - 1, shape.text.trans.disp.y - 1,
                                          shape.text.trans.disp.x + 1, shape.text.trans.disp.y + 1))
                piece = metal.interacting(spot)
                if piece.is_empty():
                    raise ValueError(f"label {name} on {layer_name} lies on no metal")
                pins[name].setdefault(layer_name, kdb.Region()).insert(piece)
                taken.insert(piece)
        rest = metal - taken
        if not rest.is_empty():
            obstructions[layer_name] = rest

    missing = [port for port, layers in pins.items() if not layers]
    if missing:
        raise ValueError(f"ports without a labelled metal piece: {', '.join(missing)}")

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {-boundary.left:.3f} {-boundary.bottom:.3f} ;",
        f"  FOREIGN {cell.name} {boundary.left:.3f} {boundary.bottom:.3f} ;",
        f"  SIZE {boundary.width():.3f} BY {boundary.height():.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions.get(port, 'INOUT')} ;")
        if port in uses:
            lines.append(f"    USE {uses[port]} ;")
        lines.append("    PORT")
        for layer_name, region in pins[port].items():
            region.merge()
            lines.append(f"      LAYER {layer_name} ;")
            lines.extend(_rect_lines(region, dbu, "        "))
        lines.append("    END")
        lines.append(f"  END {port}")
    if obstructions:
        lines.append("  OBS")
        for layer_name, region in obstructions.items():
            lines.append(f"    LAYER {layer_name} ;")
            lines.extend(_rect_lines(region, dbu, "      "))
        lines.append("  END")
    lines.append(f"END {cell.name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
