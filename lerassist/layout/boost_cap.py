# ======================================================================
# boost_cap.py   split MIM boost capacitor with end dummies
# ======================================================================

import math
from dataclasses import dataclass

from lerassist.layout.primitives import Canvas, snap
from lerassist.units import to_float, um

RAIL_WIDTH = 0.30
HALVES     = (("NBLT", "BOOSTT"), ("NBLC", "BOOSTC"))


@dataclass(frozen=True)
class BoostCapGeometry:
    """What the tiler and the checks need to know of a drawn boost capacitor, in um."""
    width:     float
    height:    float
    mim_side:  float
    pin_layer: str
    pins:      dict
    plates:    dict


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def draw_boost_cap(kit, sizes, frame, name="boost_cap"):
    canvas = Canvas(kit, name)
    rule = canvas.rule
    grid = rule("grid")
    pitch = frame.pitch
    side = to_float(sizes.mim_side, um)

    def up(value):
        return snap(math.ceil(value / grid - 1e-6) * grid)

    def down(value):
        return snap(math.floor(value / grid + 1e-6) * grid)

    # ------------------------------------------------------------------
    # Rule values
    # ------------------------------------------------------------------

    mim_space         = rule("Mim.b")
    mim_enclosure     = rule("Mim.c")
    mim_via_inset     = rule("Mim.d")
    top_via           = rule("TV1.a")
    top_via_space     = rule("TV1.b")
    top_via_in_metal5 = rule("TV1.c")
    top_via_in_tm1    = rule("TV1.d")
    tm1_width         = rule("TM1.a")
    tm1_space         = rule("TM1.b")
    metal_width       = rule("Mn.a")
    metal_space       = rule("Mn.b")
    wide_space        = rule("Mn.e")
    metal_area        = to_float(kit.rule("Mn.d"), um ** 2)
    via               = rule("Vn.a")
    via_endcap        = rule("Vn.c1")
    via1              = rule("V1.a")
    via1_endcap       = rule("V1.c1")
    contact           = rule("Cnt.a")
    contact_space     = rule("Cnt.b")
    contact_in_active = rule("Cnt.c")
    active_space      = rule("Act.b")
    psd_space         = rule("pSD.b")
    psd_around_ptie   = rule("pSD.c1")

    # The side is drawn as recorded, also below Mim.a or Mim.f, so that DRC
    # and the rows judge it. Only a plate wider than the pitch is refused.
    if side <= 0 or abs(side / grid - round(side / grid)) > 1e-6:
        raise ValueError(f"MIM side {side:g} um is not a positive multiple of the {grid:g} um grid")
    plate = snap(side + 2 * mim_enclosure)
    if plate > pitch + 1e-9:
        raise ValueError(f"MIM side {side:g} um needs a {plate:g} um Metal5 plate (Mim.c), "
                         f"wider than the {pitch:g} um column pitch")

    # ------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------

    mim_left = down((pitch - side) / 2)
    mim_right = snap(mim_left + side)
    centre = (mim_left + mim_right) / 2

    def centred(size):
        return down(centre - size / 2)

    top_via_left = centred(top_via)
    via_left = centred(via)

    # TopMetal1 reach
    overhang = top_via_in_tm1 - mim_via_inset
    least_reach = up((tm1_width - side) / 2)
    reach = max(overhang, least_reach)
    room = down((pitch - tm1_space - side) / 2)
    reach_x = max(room, least_reach) if reach > room else reach
    tm1_left = snap(mim_left - reach_x)
    tm1_right = snap(mim_right + reach_x)

    # Vmim array
    def via_count(span):
        return max(1, math.floor((span + top_via_space) / (top_via + top_via_space) + 1e-6))

    columns = min(via_count(side - 2 * mim_via_inset),
                  via_count(tm1_right - tm1_left - 2 * top_via_in_tm1))
    rows = via_count(side - 2 * mim_via_inset)

    # A side too small for a full Vmim inside the Mim.d inset gets a smaller
    # one. Magic takes the device from the via grown by that inset, and a full
    # via would report a larger capacitor than the one drawn.
    vmim = min(top_via, snap(side - 2 * mim_via_inset))
    if vmim <= 0:
        raise ValueError(f"MIM side {side:g} um leaves no room for a Vmim inside the "
                         f"{mim_via_inset:g} um Mim.d inset")
    via_pitch = vmim + top_via_space

    # ------------------------------------------------------------------
    # Rows of the lower half, bottom to top
    # ------------------------------------------------------------------

    # Dummy, its tie via in the enclosure ring
    tm1_inset = up(tm1_space / 2)
    tie_via = snap(tm1_inset + top_via_in_tm1)
    dummy = snap(tie_via + mim_enclosure - top_via_in_metal5)

    # Half, TM1.b from the dummy
    outer_gap = max(2 * reach + tm1_space, 2 * mim_enclosure + wide_space, mim_space)
    half = snap(dummy + side + outer_gap)

    # NBL island facing the other half
    island_via = snap(half + side + mim_enclosure + wide_space + top_via_in_metal5)
    tongue = snap(island_via + top_via + top_via_in_tm1)
    half_gap = 2 * (tongue - half - side) + tm1_space

    height = snap(2 * (half + side) + half_gap)

    # ------------------------------------------------------------------
    # Capacitor bodies, each drawn with its mirror image
    # ------------------------------------------------------------------

    def mirrored(layer, x1, y1, x2, y2):
        canvas.box(layer, x1, y1, x2, y2)
        canvas.box(layer, x1, height - y1, x2, height - y2)

    def square(layer, left, bottom, size):
        mirrored(layer, left, bottom, left + size, bottom + size)

    def capacitor(bottom):
        mirrored("MIM", mim_left, bottom, mim_right, bottom + side)
        array_left = down(centre - (columns * via_pitch - top_via_space) / 2)
        array_bottom = down(bottom + (side - rows * via_pitch + top_via_space) / 2)
        for column in range(columns):
            for row in range(rows):
                square("Vmim", array_left + column * via_pitch, array_bottom + row * via_pitch, vmim)

    def metal5(left, bottom, right, top):
        mirrored("Metal5", left, bottom, right, top)

    def stacked_via(bottom):
        level = snap(bottom + (top_via - via) / 2)
        square("TopVia1", top_via_left, bottom, top_via)
        square("Via4", via_left, level, via)
        return level

    # Dummy XCDB, mirrored as XCDT
    capacitor(dummy)
    metal5(mim_left - mim_enclosure, tie_via - top_via_in_metal5,
           mim_right + mim_enclosure, dummy + side + mim_enclosure)
    mirrored("TopMetal1", tm1_left, tm1_inset, tm1_right, dummy + side + reach)
    tie_level = stacked_via(tie_via)

    # Half XCT, mirrored as XCC
    capacitor(half)
    metal5(mim_left - mim_enclosure, half - mim_enclosure, mim_right + mim_enclosure,
           half + side + mim_enclosure)
    metal5(top_via_left - top_via_in_metal5, island_via - top_via_in_metal5,
           top_via_left + top_via + top_via_in_metal5, island_via + top_via + top_via_in_metal5)
    mirrored("TopMetal1", tm1_left, half - reach, tm1_right, tongue)
    island_level = stacked_via(island_via)

    # Bottom plate via in the ring
    ring_level = snap(half + side + down((mim_enclosure - via) / 2))
    square("Via4", via_left, ring_level, via)

    # ------------------------------------------------------------------
    # Routes to the Metal3 tracks
    # ------------------------------------------------------------------

    bar_height = via + 2 * via_endcap
    least_bar = up(metal_area / bar_height)
    track_half = frame.boost_track_width / 2

    def route(net, level, start):
        track = frame.boost_tracks[net]
        via3_left = down(track - via / 2)
        left = snap(min(via3_left, via_left) - via_endcap)
        right = snap(max(max(via3_left, via_left) + via + via_endcap, left + least_bar))
        canvas.box("Metal4", left, level - via_endcap, right, level + via + via_endcap)
        canvas.box("Via3", via3_left, level, via3_left + via, level + via)
        canvas.box(frame.boost_track_layer, track - track_half, start - via_endcap, track + track_half, height)
        return left, right

    # The C tracks run down past their own vias to where the T tracks start,
    # so that both NBL and boost pairs have the same length and neighbours.
    bars = []
    for index, (nbl, boost) in enumerate(HALVES):
        for net, start in ((nbl, island_level), (boost, ring_level)):
            level = snap(height - start - via) if index else start
            bars.append(route(net, level, start))

    # ------------------------------------------------------------------
    # VSS
    # ------------------------------------------------------------------

    # The dummies reach the rail on a Metal4 strap along each edge, since the
    # tracks leave no Metal3 room near the top. Two straps keep the VSS load on
    # NBLT and NBLC the same.
    metal_inset = up(metal_space / 2)
    straps = (
        (metal_inset, snap(min(left for left, _ in bars) - metal_space)),
        (snap(max(right for _, right in bars) + metal_space), snap(pitch - metal_inset)),
    )
    for strap_left, strap_right in straps:
        if strap_right - strap_left < metal_width - 1e-9:
            raise ValueError(f"no room for a {metal_width:g} um VSS strap between the routes and "
                             f"the edge of a {pitch:g} um pitch")

    # Rail
    tie_inset = up(max(active_space / 2, psd_space / 2 + psd_around_ptie))
    contact_row = snap(tie_inset + contact_in_active)
    tap_top = snap(contact_row + contact + contact_in_active)
    stack_level = snap(contact_row + down((contact - via1) / 2))
    rail_top = max(RAIL_WIDTH, tap_top, snap(stack_level + via1 + via1_endcap))
    canvas.box("Metal1", 0.0, 0.0, pitch, rail_top)

    # Substrate tie between the stacks
    tap_left = max(tie_inset, straps[0][1])
    tap_right = min(snap(pitch - tie_inset), straps[1][0])
    canvas.box("Activ", tap_left, tie_inset, tap_right, tap_top)
    canvas.box("pSD", tap_left - psd_around_ptie, tie_inset - psd_around_ptie,
               tap_right + psd_around_ptie, tap_top + psd_around_ptie)
    span = tap_right - tap_left - 2 * contact_in_active
    contacts = math.floor((span + contact_space) / (contact + contact_space) + 1e-6)
    first = snap(tap_left + contact_in_active
                 + down((span - contacts * (contact + contact_space) + contact_space) / 2))
    for index in range(contacts):
        x = snap(first + index * (contact + contact_space))
        canvas.box("Cont", x, contact_row, x + contact, contact_row + contact)

    # Stacks and straps
    for strap_left, strap_right in straps:
        strap_via = down((strap_left + strap_right - via) / 2)
        pad_top = snap(stack_level - via_endcap
                       + max(bar_height, up(metal_area / (strap_right - strap_left))))
        canvas.box("Via1", strap_via, stack_level, strap_via + via1, stack_level + via1)
        for metal, cut in (("Metal2", "Via2"), ("Metal3", "Via3")):
            canvas.box(metal, strap_left, stack_level - via_endcap, strap_right, pad_top)
            canvas.box(cut, strap_via, stack_level, strap_via + via, stack_level + via)
        canvas.box("Metal4", strap_left, stack_level - via_endcap, strap_right,
                   height - tie_level + via_endcap)

    # Dummy bars, strap to strap
    mirrored("Metal4", straps[0][0], tie_level - via_endcap, straps[1][1], tie_level + via + via_endcap)

    # ------------------------------------------------------------------
    # Ports and boundary
    # ------------------------------------------------------------------

    canvas.box("prBoundary", 0.0, 0.0, pitch, height)
    canvas.merge()

    pins = {}
    for net, track in frame.boost_tracks.items():
        pins[net] = (snap(track - track_half), snap(height - frame.boost_track_width),
                     snap(track + track_half), height)
        canvas.pin(frame.boost_track_layer, net, *pins[net])
    pins["VSS"] = (0.0, 0.0, pitch, rail_top)
    canvas.pin("Metal1", "VSS", *pins["VSS"])

    # MIM boxes
    def mim_box(bottom):
        return (mim_left, snap(bottom), mim_right, snap(bottom + side))

    plates = {
        "XCDB": mim_box(dummy),
        "XCT":  mim_box(half),
        "XCC":  mim_box(height - half - side),
        "XCDT": mim_box(height - dummy - side),
    }
    geometry = BoostCapGeometry(width=pitch, height=height, mim_side=side, pin_layer=frame.boost_track_layer,
                                pins=pins, plates=plates)
    return canvas, geometry
