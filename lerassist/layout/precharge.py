# ======================================================================
# precharge.py   precharge and equalise PMOS at the column pitch
# ======================================================================

import math
from dataclasses import dataclass

from lerassist.layout.primitives import Canvas, snap
from lerassist.units import to_float, um

RAIL_WIDTH  = 0.30
STRAP_LAYER = "Metal1"


@dataclass(frozen=True)
class PrechargeGeometry:
    """What the tiler needs of a drawn precharge cell, all in um."""
    width:         float
    height:        float
    bitline_layer: str
    bitlines:      dict
    strap_layer:   str
    straps:        dict


def _on_grid(value):
    return abs(value - snap(value)) < 1e-9


def _ceil(value, step=0.01):
    return round(math.ceil(value / step - 1e-9) * step, 6)


def _row(centre, start, end, size, pitch):
    """Centres of as many squares as fit between start and end, symmetric about centre."""
    reach = min(centre - start, end - centre) - size / 2
    pairs = int(reach / pitch + 1e-9)
    return [snap(centre + step * pitch) for step in range(-pairs, pairs + 1)]


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def draw_precharge(kit, sizes, frame, name="precharge"):
    canvas = Canvas(kit, name)
    rule = canvas.rule

    precharge_w = to_float(sizes.precharge_w, um)
    equalise_w  = to_float(sizes.equalise_w, um)
    length      = to_float(sizes.length, um)
    pitch       = frame.pitch
    axis        = pitch / 2

    # ------------------------------------------------------------------
    # Rule values
    # ------------------------------------------------------------------

    contact                = rule("Cnt.a")
    contact_space          = rule("Cnt.b")
    contact_in_active      = rule("Cnt.c")
    contact_in_poly        = rule("Cnt.d")
    poly_contact_to_active = rule("Cnt.e")
    contact_to_gate        = rule("Cnt.f")
    psd_to_ntie_contact    = rule("Cnt.g1")
    psd_over_ptie_contact  = rule("Cnt.g2")
    least_width            = rule("Act.a")
    active_space           = rule("Act.b")
    least_length           = rule("Gat.a")
    endcap                 = rule("Gat.c")
    poly_to_active         = rule("Gat.d")
    well_around_p          = rule("NW.c")
    well_around_tie        = rule("NW.e")
    well_to_tie            = rule("NW.f")
    psd_around_p           = rule("pSD.c")
    psd_around_ptie        = rule("pSD.c1")
    psd_to_ntie            = rule("pSD.d1")
    psd_around_gate        = rule("pSD.i")
    metal1_space           = rule("M1.b")
    metal1_endcap          = rule("M1.c1")
    metal1_wide_space      = rule("M1.e")
    metal1_area            = to_float(kit.rule("M1.d"), um ** 2)
    via1                   = rule("V1.a")
    via1_in_metal1         = rule("V1.c")
    via1_endcap            = rule("V1.c1")
    metal2_width           = rule("Mn.a")
    via_in_metal2          = rule("Mn.c")
    # The rule table has no Mn.c1, so Vn.c1 stands in for it. The layout rules
    # give both the same 0.05 um endcap.
    via_endcap_metal2      = rule("Vn.c1")

    # ------------------------------------------------------------------
    # Sizes that can't be drawn
    # ------------------------------------------------------------------

    for field, value, least in (("precharge_w", precharge_w, least_width),
                                ("equalise_w",  equalise_w,  least_width),
                                ("length",      length,      least_length)):
        if not _on_grid(value):
            raise ValueError(f"precharge {field} = {value:g} um is off the 5 nm grid")
        if value < least - 1e-9:
            raise ValueError(f"precharge {field} = {value:g} um is below the least {least:g} um")

    # The equalise gate straddles the axis, so its edges at axis -+ length/2
    # must both lie on the grid for the cell to equal its mirror image.
    if not (_on_grid(axis) and _on_grid(axis - length / 2)):
        raise ValueError(f"a {length:g} um equalise gate can't be centred on the axis of the "
                         f"{pitch:g} um pitch on the 5 nm grid")

    if frame.bitline_layer != "Metal2":
        raise ValueError(f"bitlines on {frame.bitline_layer} are not drawn, only on Metal2")

    contact_pitch  = contact + contact_space
    contact_region = snap(contact + 2 * contact_in_active)
    pad            = snap(contact + 2 * contact_in_poly)
    half_contact   = contact / 2
    strip_height   = max(contact_region, precharge_w, equalise_w)

    # A channel narrower than the strip keeps the wide diffusion one Gat.d
    # away from its gate, so that the end cap never runs beside wide Activ.
    def neck(width):
        return poly_to_active if width < strip_height - 1e-9 else 0.0

    def clearance(width):
        if neck(width):
            return max(contact_to_gate, neck(width) + contact_in_active)
        return contact_to_gate

    # ------------------------------------------------------------------
    # Columns of the left half, outwards from the axis
    # ------------------------------------------------------------------

    equalise_left     = snap(axis - length / 2)
    bitline_contact_x = snap(equalise_left - clearance(equalise_w) - half_contact)
    precharge_right   = snap(bitline_contact_x - half_contact - clearance(precharge_w))
    precharge_left    = snap(precharge_right - length)
    supply_contact_x  = snap(precharge_left - clearance(precharge_w) - half_contact)
    strip_left        = snap(supply_contact_x - half_contact - contact_in_active)
    if strip_left < well_around_p - 1e-9:
        raise ValueError(f"precharge devices of length {length:g} um need "
                         f"{pitch - 2 * (strip_left - well_around_p):.3f} um, more than the "
                         f"{pitch:g} um pitch")

    gate_contact_x = snap(precharge_left + length / 2)

    bitline_column_width  = via1 + 2 * via1_in_metal1
    bitline_strap_height  = max(metal2_width, via1 + 2 * via_in_metal2)
    bitline_strap_right   = bitline_contact_x + via1 / 2 + via_endcap_metal2

    # ------------------------------------------------------------------
    # Contact columns, measured from the strip bottom
    # ------------------------------------------------------------------

    contact_count  = int((strip_height - contact_region) / contact_pitch + 1e-9) + 1
    contact_span   = contact_count * contact_pitch - contact_space
    column_offset  = snap(strip_height / 2)
    bitline_column_length = _ceil(max(contact_span + 2 * metal1_endcap,
                                      via1 + 2 * via1_endcap,
                                      metal1_area / bitline_column_width))
    lowest_metal1 = min(column_offset - bitline_column_length / 2,
                        column_offset - contact_span / 2 - metal1_endcap)

    # ------------------------------------------------------------------
    # Rows, bottom to top
    # ------------------------------------------------------------------

    # VSS rail over the p-tap
    ptap_y      = snap(max(active_space / 2 + contact_region / 2, metal1_space / 2 + RAIL_WIDTH / 2))
    ptap_bottom = ptap_y - contact_region / 2
    ptap_top    = ptap_y + contact_region / 2
    vss_rail    = (snap(ptap_y - RAIL_WIDTH / 2), snap(ptap_y + RAIL_WIDTH / 2))

    # PRE_N strap over the gate bar
    strap_height = contact
    gate_y = snap(max(vss_rail[1] + metal1_wide_space + strap_height / 2,
                      ptap_top + poly_contact_to_active + half_contact,
                      ptap_top + poly_to_active + pad / 2))
    strap = (snap(gate_y - strap_height / 2), snap(gate_y + strap_height / 2))
    bar   = (snap(gate_y - pad / 2), snap(gate_y + pad / 2))

    # Device strip
    strip_bottom = snap(max(bar[1] + poly_to_active,
                            gate_y + half_contact + poly_contact_to_active,
                            ptap_top + well_to_tie + well_around_p,
                            strap[1] + metal1_space - lowest_metal1))
    strip_top = strip_bottom + strip_height
    column_y  = snap(strip_bottom + column_offset)

    def channel(width):
        bottom = snap(strip_bottom + (strip_height - width) / 2)
        return bottom, snap(bottom + width)

    channels = [channel(precharge_w), channel(equalise_w)]
    psd_top  = snap(max(strip_top + psd_around_p, max(top for _, top in channels) + psd_around_gate))
    poly_top = max(top for _, top in channels) + endcap

    # VDD rail over the n-tap
    highest_metal1 = column_y + bitline_column_length / 2
    ntap_bottom = snap(max(strip_top + active_space,
                           psd_top + psd_to_ntie,
                           psd_top + psd_to_ntie_contact - contact_in_active,
                           poly_top + poly_to_active,
                           highest_metal1 + metal1_space + (RAIL_WIDTH - contact_region) / 2))
    ntap_y   = ntap_bottom + contact_region / 2
    ntap_top = ntap_bottom + contact_region
    vdd_rail = (snap(ntap_y - RAIL_WIDTH / 2), snap(ntap_y + RAIL_WIDTH / 2))

    height      = snap(max(ntap_top + well_around_tie, vdd_rail[1] + metal1_space / 2))
    well_bottom = snap(strip_bottom - well_around_p)
    psd_bottom  = snap(ptap_bottom - max(psd_around_ptie, psd_over_ptie_contact - contact_in_active))

    # ------------------------------------------------------------------
    # Left half, mirrored onto the right
    # ------------------------------------------------------------------

    def both(layer, x1, y1, x2, y2):
        canvas.box(layer, x1, y1, x2, y2)
        canvas.box(layer, pitch - x1, y1, pitch - x2, y2)

    def both_contact(x, y):
        canvas.contact(x, y)
        canvas.contact(pitch - x, y)

    def across(layer, y1, y2):
        canvas.box(layer, 0.0, y1, pitch, y2)

    # Diffusions and channels
    precharge_neck = neck(precharge_w)
    equalise_neck  = neck(equalise_w)
    both("Activ", strip_left, strip_bottom, precharge_left - precharge_neck, strip_top)
    both("Activ", precharge_right + precharge_neck, strip_bottom, equalise_left - equalise_neck, strip_top)
    both("Activ", precharge_left - precharge_neck, channels[0][0], precharge_right + precharge_neck,
         channels[0][1])
    canvas.box("Activ", equalise_left - equalise_neck, channels[1][0],
               pitch - equalise_left + equalise_neck, channels[1][1])

    # Gate fingers on one bar
    both("GatPoly", precharge_left, bar[0], precharge_right, channels[0][1] + endcap)
    canvas.box("GatPoly", equalise_left, bar[0], pitch - equalise_left, channels[1][1] + endcap)
    bar_left = min(precharge_left, gate_contact_x - pad / 2)
    canvas.box("GatPoly", bar_left, bar[0], pitch - bar_left, bar[1])
    both_contact(gate_contact_x, gate_y)
    canvas.contact(axis, gate_y)

    # Diffusion contacts
    for step in range(contact_count):
        y = snap(column_y + (step - (contact_count - 1) / 2) * contact_pitch)
        both_contact(supply_contact_x, y)
        both_contact(bitline_contact_x, y)

    # ------------------------------------------------------------------
    # Ties, wells and implants
    # ------------------------------------------------------------------

    ptap_left = active_space / 2
    canvas.box("Activ", ptap_left, ptap_bottom, pitch - ptap_left, ptap_top)
    for x in _row(axis, ptap_left + contact_in_active, pitch - ptap_left - contact_in_active,
                  contact, contact_pitch):
        canvas.contact(x, ptap_y)

    canvas.box("Activ", well_around_tie, ntap_bottom, pitch - well_around_tie, ntap_top)
    for x in _row(axis, well_around_tie + contact_in_active, pitch - well_around_tie - contact_in_active,
                  contact, contact_pitch):
        canvas.contact(x, ntap_y)

    # One implant covers the p-tap and the PMOS, because apart they would
    # stand closer than pSD.b across the well edge.
    across("NWell", well_bottom, height)
    across("pSD", psd_bottom, psd_top)

    # ------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------

    across("Metal1", *vss_rail)
    across("Metal1", *vdd_rail)
    across("Metal1", *strap)

    both("Metal1", supply_contact_x - half_contact, column_y - contact_span / 2 - metal1_endcap,
         supply_contact_x + half_contact, ntap_y)
    both("Metal1", bitline_contact_x - bitline_column_width / 2, column_y - bitline_column_length / 2,
         bitline_contact_x + bitline_column_width / 2, column_y + bitline_column_length / 2)

    # ------------------------------------------------------------------
    # Metal2 bitlines
    # ------------------------------------------------------------------

    bitline_left, bitline_right = frame.bitline_boxes["BL"]
    both(frame.bitline_layer, bitline_left, 0.0, bitline_right, height)
    both(frame.bitline_layer, bitline_left, column_y - bitline_strap_height / 2,
         bitline_strap_right, column_y + bitline_strap_height / 2)
    both("Via1", bitline_contact_x - via1 / 2, column_y - via1 / 2,
         bitline_contact_x + via1 / 2, column_y + via1 / 2)

    # ------------------------------------------------------------------
    # Ports and boundary
    # ------------------------------------------------------------------

    canvas.box("prBoundary", 0.0, 0.0, pitch, height)
    canvas.merge()

    for port, (left, right) in frame.bitline_boxes.items():
        canvas.pin(frame.bitline_layer, port, left, 0.0, right, height)
    straps = {"VSS": vss_rail, "PRE_N": strap, "VDD": vdd_rail}
    for port, (bottom, top) in straps.items():
        canvas.pin(STRAP_LAYER, port, 0.0, bottom, pitch, top)

    geometry = PrechargeGeometry(
        width         = pitch,
        height        = height,
        bitline_layer = frame.bitline_layer,
        bitlines      = {port: tuple(snap(edge) for edge in box) for port, box in frame.bitline_boxes.items()},
        strap_layer   = STRAP_LAYER,
        straps        = straps,
    )
    return canvas, geometry
