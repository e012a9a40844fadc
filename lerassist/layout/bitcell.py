# ======================================================================
# bitcell.py   logic-rule 6T bitcell with its own tie strip
# ======================================================================

from dataclasses import dataclass

from lerassist.layout.primitives import Canvas, snap
from lerassist.units import to_float, um


@dataclass(frozen=True)
class BitcellGeometry:
    """What the tiler and the checks need to know of a drawn bitcell."""
    width: float
    height: float
    bitline_layer: str
    bitline_width: float
    bitline_x: float
    crossing_window: tuple


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def draw_bitcell(kit, sizes, name="bitcell"):
    canvas = Canvas(kit, name)
    rule = canvas.rule

    access_w = to_float(sizes.access_w, um)
    access_l = to_float(sizes.access_l, um)
    pulldown_w = to_float(sizes.pulldown_w, um)
    pulldown_l = to_float(sizes.pulldown_l, um)
    pullup_w = to_float(sizes.pullup_w, um)
    pullup_l = to_float(sizes.pullup_l, um)

    # ------------------------------------------------------------------
    # Rule values
    # ------------------------------------------------------------------

    contact = rule("Cnt.a")
    contact_in_active = rule("Cnt.c")
    contact_in_poly = rule("Cnt.d")
    contact_to_gate = rule("Cnt.f")
    poly_contact_to_active = rule("Cnt.e")
    poly_to_active = rule("Gat.d")
    endcap = rule("Gat.c")
    active_space = rule("Act.b")
    well_around_p = rule("NW.c")
    well_to_n = rule("NW.d")
    well_around_tie = rule("NW.e")
    well_to_tie = rule("NW.f")
    psd_around_gate = rule("pSD.i")
    psd_around_p = rule("pSD.c")
    psd_to_n = rule("pSD.d")
    psd_to_ntie = rule("pSD.d1")
    psd_to_ntie_contact = rule("Cnt.g1")
    psd_around_ptie = rule("pSD.c1")
    psd_space = rule("pSD.b")
    psd_area = to_float(kit.rule("pSD.k"), um ** 2)
    active_area = to_float(kit.rule("Act.d"), um ** 2)
    metal1_area = to_float(kit.rule("M1.d"), um ** 2)
    metal1_space = rule("M1.b")
    metal1_endcap = rule("M1.c1")
    via1 = rule("V1.a")
    via1_in_metal1 = rule("V1.c")
    via1_endcap = rule("V1.c1")
    metal2_width = rule("Mn.a")
    metal2_space = rule("Mn.b")
    via_in_metal2 = rule("Mn.c")
    # The deck's table of defaults has no Mn.c1; Vn.c1 holds the same 0.05 um
    # in the layout rules document.
    via_endcap_metal2 = rule("Vn.c1")

    contact_region = snap(contact + 2 * contact_in_active)
    pad = snap(contact + 2 * contact_in_poly)
    half_contact = contact / 2

    # Channels narrower than their strip keep the wide part one Gat.d away
    # from the gate, so that the poly end cap never runs beside wide Activ.
    def contact_clearance(width, strip):
        if width < strip - 1e-9:
            return poly_to_active + contact_in_active
        return contact_to_gate

    # ------------------------------------------------------------------
    # Columns of the left half
    # ------------------------------------------------------------------

    edge_active = active_space / 2
    edge_metal2 = metal2_space / 2
    bitline_left = snap(edge_metal2)
    bitline_right = snap(bitline_left + metal2_width)

    nmos_width = max(contact_region, pulldown_w, access_w)
    nmos_left = snap(max(edge_active, rule("Gat.b") / 2 + endcap
                         + (nmos_width - min(access_w, pulldown_w)) / 2))
    nmos_right = nmos_left + nmos_width
    nmos_x = (nmos_left + nmos_right) / 2

    # Ties are one contact long and stretched outwards to the least Activ area.
    tie_length = snap(max(contact_region, active_area / contact_region + 0.005))
    tie_x = snap(max(nmos_x, bitline_right + metal2_space + via_in_metal2 + via1 / 2))
    tie_right = tie_x + contact_region / 2
    tie_left = tie_right - tie_length

    well_left = snap(max(nmos_right + well_to_n, tie_right + well_to_tie))
    pmos_width = max(contact_region, pullup_w)
    pmos_left = snap(well_left + well_around_p)
    pmos_right = pmos_left + pmos_width
    pmos_x = (pmos_left + pmos_right) / 2

    gate_contact_x = snap(nmos_right + max(poly_contact_to_active + half_contact,
                                           poly_to_active + pad / 2))

    axis = snap(max(pmos_right + poly_contact_to_active + half_contact,
                    pmos_right + poly_to_active + pad / 2,
                    pmos_x + pullup_w / 2 + endcap + rule("Gat.b") / 2))
    width = snap(2 * axis)

    # ------------------------------------------------------------------
    # Rows, bottom to top
    # ------------------------------------------------------------------

    bitline_contact_y = snap(edge_active + contact_in_active + half_contact)
    access_bottom = snap(bitline_contact_y + half_contact + contact_clearance(access_w, nmos_width))
    access_top = access_bottom + access_l
    # Both storage contacts share one row, so that one Metal1 bar covers them.
    pmos_bottom = snap(access_top + poly_to_active)
    store_y = snap(max(access_top + contact_clearance(access_w, nmos_width) + half_contact,
                       pmos_bottom + contact_in_active + half_contact))
    store_top = store_y + half_contact

    gate_length = max(pulldown_l, pullup_l)
    gate_bottom = snap(store_top + max(contact_clearance(pulldown_w, nmos_width),
                                       contact_clearance(pullup_w, pmos_width)))
    gate_top = gate_bottom + gate_length
    gate_centre = (gate_bottom + gate_top) / 2

    # The gate contact row sits one M1 space above the storage row and carries
    # a via, so its metal is a V1 pad and not a contact pad.
    via_pad_height = via1 + 2 * via1_in_metal1
    cross_bottom = snap(store_top + metal1_space)
    cross_y = snap(cross_bottom + via_pad_height / 2)
    cross_top = cross_bottom + via_pad_height

    supply_y = snap(max(cross_top + metal1_space + half_contact,
                        gate_top + max(contact_clearance(pulldown_w, nmos_width),
                                       contact_clearance(pullup_w, pmos_width)) + half_contact))
    device_top = snap(supply_y + half_contact + contact_in_active)

    psd_top = device_top + psd_around_p
    tie_bottom = snap(max(device_top + active_space, device_top + psd_to_n + psd_around_ptie,
                          psd_top + psd_to_ntie,
                          psd_top + psd_to_ntie_contact - contact_in_active))
    tie_y = snap(tie_bottom + contact_in_active + half_contact)
    tie_top = tie_bottom + contact_region
    height = snap(tie_top + well_around_tie)

    # ------------------------------------------------------------------
    # Left half, mirrored onto the right
    # ------------------------------------------------------------------

    def both(layer, x1, y1, x2, y2, purpose="drawing"):
        canvas.box(layer, x1, y1, x2, y2, purpose)
        canvas.box(layer, width - x1, y1, width - x2, y2, purpose)

    def both_contact(x, y):
        canvas.contact(x, y)
        canvas.contact(width - x, y)

    # NMOS strip: bitline contact, access channel, storage node, pull-down, source
    both("Activ", nmos_left, edge_active, nmos_right,
         access_bottom - contact_clearance(access_w, nmos_width) + contact_in_active)
    both("Activ", nmos_x - access_w / 2, edge_active, nmos_x + access_w / 2, store_y)
    both("Activ", nmos_left, access_top + contact_clearance(access_w, nmos_width) - contact_in_active,
         nmos_right, device_top)
    if pulldown_w < nmos_width - 1e-9:
        raise ValueError("a pull-down narrower than its contact region is not drawn yet")

    # PMOS strip: storage node, pull-up, supply
    wide_below = gate_bottom - (contact_clearance(pullup_w, pmos_width) - contact_in_active)
    wide_above = gate_top + (contact_clearance(pullup_w, pmos_width) - contact_in_active)
    both("Activ", pmos_left, pmos_bottom, pmos_right, wide_below)
    both("Activ", pmos_x - pullup_w / 2, pmos_bottom, pmos_x + pullup_w / 2, device_top)
    both("Activ", pmos_left, wide_above, pmos_right, device_top)

    # Word line poly, across the cell
    canvas.box("GatPoly", nmos_x - access_w / 2 - endcap, access_bottom,
               width - (nmos_x - access_w / 2 - endcap), access_top)

    # Inverter gate poly with its contact pad in the gap between the strips
    gate_left = nmos_x - pulldown_w / 2 - endcap
    gate_right = pmos_x + pullup_w / 2 + endcap
    both("GatPoly", gate_left, gate_centre - pulldown_l / 2, pmos_x - pullup_w / 2, gate_centre + pulldown_l / 2)
    both("GatPoly", nmos_x + pulldown_w / 2, gate_centre - pullup_l / 2, gate_right, gate_centre + pullup_l / 2)
    both("GatPoly", gate_contact_x - pad / 2, min(gate_bottom, cross_y - pad / 2),
         gate_contact_x + pad / 2, max(gate_top, cross_y + pad / 2))
    both_contact(gate_contact_x, cross_y)

    # Word-line contact pad on the axis, below the storage row
    word_contact_y = snap(store_y - via_pad_height / 2 - metal1_space - half_contact)
    word_contact_y = min(word_contact_y, snap(access_bottom + access_l / 2))
    canvas.box("GatPoly", axis - pad / 2, word_contact_y - pad / 2,
               axis + pad / 2, max(access_top, word_contact_y + pad / 2))
    canvas.contact(axis, word_contact_y)

    # Diffusion contacts
    both_contact(nmos_x, bitline_contact_y)
    both_contact(nmos_x, store_y)
    both_contact(pmos_x, store_y)
    both_contact(nmos_x, supply_y)
    both_contact(pmos_x, supply_y)
    both_contact(tie_x, tie_y)
    canvas.box("Activ", axis - tie_length / 2, tie_bottom, axis + tie_length / 2, tie_top)
    both("Activ", tie_left, tie_bottom, tie_right, tie_top)
    canvas.contact(axis, tie_y)

    # ------------------------------------------------------------------
    # Wells and implants
    # ------------------------------------------------------------------

    canvas.box("NWell", well_left, pmos_bottom - well_around_p, width - well_left, height)

    psd_left = min(pmos_left - psd_around_p, pmos_x - pullup_w / 2 - psd_around_gate)
    canvas.box("pSD", psd_left, min(pmos_bottom - psd_around_p, gate_bottom - psd_around_gate),
               width - psd_left, psd_top)

    # The tie implant runs to the tie edge and joins the PMOS implant above the
    # well edge, because a separate tie implant can't keep pSD.b from it.
    tie_psd_bottom = psd_top
    tie_psd_right = snap(psd_left + rule("pSD.a") + 0.05)
    if tie_psd_right > axis - tie_length / 2 - psd_to_ntie:
        raise ValueError("the tie implant reaches the n-tap")
    both("pSD", tie_left - psd_around_ptie - 0.03, tie_psd_bottom, tie_psd_right, height)

    # ------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------

    half_via_pad = via_pad_height / 2
    via_pad_length = via1 + 2 * via1_endcap

    # Bitline contact to the bitline via
    bitline_pad_half = via1 / 2 + via1_endcap
    both("Metal1", bitline_left + (metal2_width - via1) / 2 - via1_in_metal1,
         bitline_contact_y - bitline_pad_half,
         nmos_x + half_contact + metal1_endcap, bitline_contact_y + bitline_pad_half)

    # Storage bars, the symmetric part
    store_bar_right = pmos_x + half_contact + metal1_endcap
    both("Metal1", nmos_x - half_contact - metal1_endcap, store_y - half_contact,
         store_bar_right, store_y + half_contact)

    # Gate contact pads, sized for a via and stretched towards the PMOS to
    # meet the least Metal1 area
    gate_pad_length = snap(max(via_pad_length, metal1_area / via_pad_height + 0.01))
    both("Metal1", gate_contact_x - via_pad_length / 2, cross_bottom,
         gate_contact_x - via_pad_length / 2 + gate_pad_length, cross_top)

    # Sources to their ties
    both("Metal1", nmos_x - half_contact, supply_y - half_contact - metal1_endcap,
         nmos_x + half_contact, tie_y)
    both("Metal1", min(nmos_x - half_contact, tie_x - via_pad_length / 2), tie_y - half_via_pad,
         tie_x + via_pad_length / 2, tie_y + half_via_pad)
    canvas.box("Metal1", pmos_x - half_contact - metal1_endcap, supply_y - half_contact,
               width - (pmos_x - half_contact - metal1_endcap), supply_y + half_contact)
    canvas.box("Metal1", axis - half_contact, supply_y, axis + half_contact,
               tie_y + half_contact + metal1_endcap)

    # Word-line pad
    word_pad_height = contact + 0.02
    word_pad_half = snap(to_float(kit.rule("M1.d"), um ** 2) / word_pad_height / 2 + 0.05)
    canvas.box("Metal1", axis - word_pad_half, word_contact_y + half_contact - word_pad_height,
               axis + word_pad_half, word_contact_y + half_contact)

    # ------------------------------------------------------------------
    # Cross-couple
    # ------------------------------------------------------------------

    # A latch that equals its own mirror would meet its mirror image on the
    # axis, so Q crosses on Metal1 at the gate row and QB on Metal2.
    stub_right = snap(axis - metal1_space / 2)
    stub_left = stub_right - contact
    crossing = [
        canvas.box("Metal1", store_bar_right - 0.01, store_y - half_contact, stub_right,
                   store_y + half_contact),
        canvas.box("Metal1", stub_left, store_y - half_contact, stub_right, cross_y + half_contact),
        canvas.box("Metal1", stub_left, cross_y - half_contact,
                   width - gate_contact_x, cross_y + half_contact),
    ]

    qb_via_x = snap(axis + metal1_space / 2 + via_pad_length / 2)
    half_via2 = via1 / 2 + via_in_metal2
    crossing += [
        canvas.box("Metal1", qb_via_x - via_pad_length / 2, store_y - half_via_pad,
                   max(qb_via_x + via_pad_length / 2, width - store_bar_right + 0.01),
                   store_y + half_via_pad),
        canvas.via("Via1", qb_via_x, store_y),
        canvas.via("Via1", gate_contact_x, cross_y),
        canvas.box("Metal2", qb_via_x - half_via2, store_y - via1 / 2 - via_endcap_metal2,
                   qb_via_x + half_via2, cross_y + half_via2),
        canvas.box("Metal2", gate_contact_x - via1 / 2 - via_endcap_metal2, cross_y - half_via2,
                   qb_via_x + half_via2, cross_y + half_via2),
    ]

    # ------------------------------------------------------------------
    # Metal2 bitlines and ground bar
    # ------------------------------------------------------------------

    both("Metal2", bitline_left, 0.0, bitline_right, height)
    both("Via1", bitline_left + (metal2_width - via1) / 2, bitline_contact_y - via1 / 2,
         bitline_right - (metal2_width - via1) / 2, bitline_contact_y + via1 / 2)
    both("Via1", tie_x - via1 / 2, tie_y - via1 / 2, tie_x + via1 / 2, tie_y + via1 / 2)
    canvas.box("Metal2", tie_x - half_via2, tie_y - via1 / 2 - via_endcap_metal2,
               width - tie_x + half_via2, tie_y + via1 / 2 + via_endcap_metal2)

    # ------------------------------------------------------------------
    # Ports and boundary
    # ------------------------------------------------------------------

    canvas.box("prBoundary", 0.0, 0.0, width, height)
    canvas.merge()

    canvas.pin("Metal2", "BL", bitline_left, height - 0.4, bitline_right, height - 0.2)
    canvas.pin("Metal2", "BLB", width - bitline_right, height - 0.4, width - bitline_left, height - 0.2)
    canvas.pin("Metal1", "WL", axis - 0.1, word_contact_y - 0.08, axis + 0.1, word_contact_y + 0.08)
    canvas.pin("Metal1", "Q", nmos_x - 0.08, store_y - 0.08, nmos_x + 0.08, store_y + 0.08)
    canvas.pin("Metal1", "QB", width - nmos_x - 0.08, store_y - 0.08, width - nmos_x + 0.08,
               store_y + 0.08)
    canvas.pin("Metal1", "VDD", axis - 0.08, supply_y - 0.08, axis + 0.08, supply_y + 0.08)
    canvas.pin("Metal2", "VSS", axis - 0.1, tie_y - 0.1, axis + 0.1, tie_y + 0.1)

    # Crossing window, the cross-couple box made symmetric about the axis
    crossing_left = min(min(shape.left for shape in crossing),
                        width - max(shape.right for shape in crossing))
    window = (snap(crossing_left), snap(min(shape.bottom for shape in crossing)),
              snap(width - crossing_left), snap(max(shape.top for shape in crossing)))
    geometry = BitcellGeometry(width=width, height=height, bitline_layer="Metal2",
                               bitline_width=metal2_width, bitline_x=bitline_left,
                               crossing_window=window)
    return canvas, geometry
