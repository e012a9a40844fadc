# ======================================================================
# test_boost_cap.py   split boost capacitor generator
# ======================================================================

import dataclasses
import json

import klayout.db as kdb
import pytest

from lerassist.layout.boost_cap import draw_boost_cap
from lerassist.netlist import BOOST_CAP_PORTS
from lerassist.record import read_record
from lerassist.units import Quantity, to_float, um

BODY_LAYERS = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4")
STACK       = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4", "Via3", "Metal3",
               "Via2", "Metal2", "Via1", "Metal1")
PARTNERS    = {"NBLT": "NBLC", "NBLC": "NBLT", "BOOSTT": "BOOSTC", "BOOSTC": "BOOSTT", "VSS": "VSS"}


def sized(side):
    return dataclasses.replace(read_record().boost_cap, mim_side=Quantity(side, um))


def boxes(canvas, layer):
    region = canvas.region(layer)
    region.merge()
    return sorted(tuple(round(value * 0.001, 4) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox() for polygon in region.each()))


def labels(canvas, layer):
    return {shape.text.string: (shape.text.x * 0.001, shape.text.y * 0.001)
            for shape in canvas.cell.each_shape(canvas.index(layer, "text")) if shape.is_text()}


def mirror(height):
    return kdb.Trans(kdb.Trans.M0, kdb.Vector(0, round(height * 1000)))


# ----------------------------------------------------------------------
# Drawn capacitors
# ----------------------------------------------------------------------

def test_four_squares_of_the_recorded_side_stacked_along_the_column(kit, frame):
    sizes = read_record().boost_cap
    side  = round(to_float(sizes.mim_side, um), 3)
    canvas, geometry = draw_boost_cap(kit, sizes, frame)
    squares = boxes(canvas, "MIM")
    assert len(squares) == 4
    assert {(round(x2 - x1, 3), round(y2 - y1, 3)) for x1, y1, x2, y2 in squares} == {(side, side)}
    assert len({(x1, x2) for x1, _, x2, _ in squares}) == 1
    assert sorted(geometry.plates.values(), key=lambda box: box[1]) == squares
    assert [name for name, _ in sorted(geometry.plates.items(), key=lambda item: item[1][1])] == \
        ["XCDB", "XCT", "XCC", "XCDT"]


@pytest.mark.parametrize("side", [1.145, 1.60, 1.14, 0.96, 2.47])
def test_other_sides_are_drawn_as_recorded(kit, frame, side):
    canvas, geometry = draw_boost_cap(kit, sized(side), frame)
    assert {(round(x2 - x1, 3), round(y2 - y1, 3)) for x1, y1, x2, y2 in boxes(canvas, "MIM")} == {(side, side)}
    assert geometry.width == frame.pitch

    # Every Vmim inside its MIM at the Mim.d inset
    inset = round(canvas.rule("Mim.d") * 1000)
    vias = canvas.region("Vmim")
    assert not vias.is_empty()
    assert (vias - canvas.region("MIM").sized(-inset)).is_empty()


def test_no_marker_no_devices_no_instances(kit, frame):
    canvas, _ = draw_boost_cap(kit, read_record().boost_cap, frame)
    for layer in ("SRAM", "GatPoly"):
        index = canvas.layout.find_layer(*kit.layer(layer))
        assert index is None or canvas.cell.shapes(index).is_empty()
    assert canvas.cell.child_cells() == 0


# ----------------------------------------------------------------------
# Outline and ports
# ----------------------------------------------------------------------

def test_cell_is_one_pitch_wide_and_holds_every_shape(kit, frame):
    canvas, geometry = draw_boost_cap(kit, read_record().boost_cap, frame)
    assert boxes(canvas, "prBoundary") == [(0.0, 0.0, frame.pitch, geometry.height)]
    assert canvas.cell.dbbox() == kdb.DBox(0, 0, frame.pitch, geometry.height)
    assert round(geometry.height / 0.005) * 0.005 == pytest.approx(geometry.height)


def test_every_port_is_labelled_and_the_tracks_reach_the_top_edge(kit, frame):
    canvas, geometry = draw_boost_cap(kit, read_record().boost_cap, frame)
    tracks = labels(canvas, frame.boost_track_layer)
    assert set(tracks) | set(labels(canvas, "Metal1")) == set(BOOST_CAP_PORTS)
    assert set(tracks) == set(frame.boost_tracks)

    half = frame.boost_track_width / 2
    metal = canvas.region(frame.boost_track_layer)
    for net, centre in frame.boost_tracks.items():
        x1, y1, x2, y2 = geometry.pins[net]
        assert (x1, x2, y2) == pytest.approx((centre - half, centre + half, geometry.height))
        assert tracks[net] == pytest.approx(((x1 + x2) / 2, (y1 + y2) / 2))
        edge = kdb.Region(kdb.DBox(x1, geometry.height - 0.005, x2, geometry.height).to_itype(0.001))
        assert (edge - metal).is_empty()

    x1, y1, x2, y2 = geometry.pins["VSS"]
    assert (x1, x2) == (0.0, frame.pitch) and y2 - y1 >= 0.3


def test_geometry_is_written_as_json(kit, frame):
    _, geometry = draw_boost_cap(kit, read_record().boost_cap, frame)
    assert json.loads(json.dumps(dataclasses.asdict(geometry)))["pins"].keys() == set(BOOST_CAP_PORTS)


# ----------------------------------------------------------------------
# Mirror about the horizontal centre line
# ----------------------------------------------------------------------

def nets(canvas):
    """Net names of every conducting layer, labels on Metal3 and Metal1 included."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(canvas.layout, canvas.cell, []))
    layers = {name: extractor.make_layer(canvas.index(name), name) for name in STACK}
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name in ("Metal3", "Metal1"):
        text = extractor.make_text_layer(canvas.index(name, "text"), f"{name}_text")
        extractor.connect(layers[name], text)
    extractor.extract_netlist()

    def probe(layer, x, y):
        net = extractor.probe_net(layers[layer], kdb.DPoint(x, y))
        return None if net is None else net.name

    return probe


def test_halves_are_mirror_images_with_their_nets_swapped(kit, frame):
    canvas, geometry = draw_boost_cap(kit, read_record().boost_cap, frame)
    flip = mirror(geometry.height)
    for layer in BODY_LAYERS:
        region = canvas.region(layer)
        assert not region.is_empty()
        assert (region ^ region.transformed(flip)).is_empty(), layer

    # Top plate on the MIM, bottom plate on the Metal5 ring
    probe = nets(canvas)
    ring = canvas.rule("Mim.c") / 2
    expected = {"XCDB": ("VSS", "VSS"), "XCT": ("NBLT", "BOOSTT")}
    for name, (top, bottom) in expected.items():
        x1, y1, x2, y2 = geometry.plates[name]
        for layer, x, net in (("MIM", (x1 + x2) / 2, top), ("Metal5", x1 - ring, bottom)):
            assert probe(layer, x, (y1 + y2) / 2) == net, (name, layer)
            assert probe(layer, x, geometry.height - (y1 + y2) / 2) == PARTNERS[net], (name, layer)


def test_a_widened_half_fails_the_mirror(kit, frame):
    canvas, geometry = draw_boost_cap(kit, read_record().boost_cap, frame)
    x1, y1, x2, y2 = geometry.plates["XCT"]
    canvas.box("MIM", x2, y1, x2 + 0.005, y2)
    region = canvas.region("MIM")
    assert not (region ^ region.transformed(mirror(geometry.height))).is_empty()


# ----------------------------------------------------------------------
# Sides that can't be drawn
# ----------------------------------------------------------------------

def test_a_plate_wider_than_the_pitch_is_refused(kit, frame):
    largest = round(frame.pitch - 2 * to_float(kit.rule("Mim.c"), um), 3)
    draw_boost_cap(kit, sized(largest), frame)
    with pytest.raises(ValueError, match="Metal5 plate"):
        draw_boost_cap(kit, sized(largest + 0.005), frame)


@pytest.mark.parametrize("side, message", [(1.3625, "grid"), (0.0, "grid"), (0.72, "Vmim")])
def test_undrawable_sides_fail_with_a_message(kit, frame, side, message):
    with pytest.raises(ValueError, match=message):
        draw_boost_cap(kit, sized(side), frame)


@pytest.mark.parametrize("inset, drawn", [(0.66, True), (0.655, False)])
def test_tracks_too_near_the_edge_leave_no_room_for_the_strap(kit, frame, inset, drawn):
    tracks = dict(frame.boost_tracks, NBLT=inset, NBLC=round(frame.pitch - inset, 3))
    narrow = dataclasses.replace(frame, boost_tracks=tracks)
    if drawn:
        draw_boost_cap(kit, read_record().boost_cap, narrow)
        return
    with pytest.raises(ValueError, match="VSS strap"):
        draw_boost_cap(kit, read_record().boost_cap, narrow)
