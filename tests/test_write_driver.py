# ======================================================================
# test_write_driver.py   write driver generator
# ======================================================================

import dataclasses
import re

import klayout.db as kdb
import pytest

from lerassist.layout.bitcell import draw_bitcell
from lerassist.layout.frame import column_frame
from lerassist.layout.write_driver import draw_write_driver
from lerassist.netlist import WRITE_DRIVER_PORTS, write_driver_subckt
from lerassist.units import Quantity, to_float, um

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell")
WIRING_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
CONNECTED = (("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"),
             ("Metal3", "Via3"), ("Via3", "Metal4"))


@pytest.fixture(scope="module")
def drawn(kit, record, frame):
    return draw_write_driver(kit, record.write_driver, frame)


def sized(record, **changes):
    values = {key: value if key == "bbm_stages" else Quantity(value, um) for key, value in changes.items()}
    return dataclasses.replace(record.write_driver, **values)


def region(canvas, layer, purpose="drawing"):
    index = canvas.layout.find_layer(*canvas.kit.layer(layer, purpose))
    if index is None:
        return kdb.Region()
    return kdb.Region(canvas.cell.begin_shapes_rec(index)).merged()


def um_box(x1, y1, x2, y2):
    return kdb.Region(kdb.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def channels(canvas, window=None):
    """(model, W, L) of every drawn channel, or of those inside window; gates run vertically, so W is the height."""
    wells = region(canvas, "NWell")
    gates = region(canvas, "Activ") & region(canvas, "GatPoly")
    if window is not None:
        gates = gates.inside(window)
    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        model = "sg13_lv_pmos" if wells.interacting(kdb.Region(box)).count() else "sg13_lv_nmos"
        found.append((model, round(box.height() / 1000, 3), round(box.width() / 1000, 3)))
    return sorted(found)


def schematic_devices(sizes):
    pattern = re.compile(r"^X\S+ .* (sg13_lv_\w+) w=([\d.]+)u l=([\d.]+)u$")
    found = []
    for line in write_driver_subckt(sizes).splitlines():
        if line.startswith("X"):
            model, width, length = pattern.match(line).groups()
            found.append((model, round(float(width), 3), round(float(length), 3)))
    return sorted(found)


def labels(canvas):
    found = {}
    for layer in ("Metal1", "Metal2", "Metal3"):
        index = canvas.layout.find_layer(*canvas.kit.layer(layer, "text"))
        for shape in canvas.cell.each_shape(index):
            if shape.is_text():
                found[shape.text.string] = (layer, shape.text.trans.disp.x / 1000, shape.text.trans.disp.y / 1000)
    return found


# ----------------------------------------------------------------------
# Drawn devices
# ----------------------------------------------------------------------

def test_channels_match_the_schematic(drawn, record):
    canvas, _ = drawn
    assert channels(canvas) == schematic_devices(record.write_driver)


@pytest.mark.parametrize("changes", [
    {"bbm_stages": 3},
    {"bbm_stages": 5},
    {"switch_w": 4.0, "driver_nmos_w": 2.0, "driver_pmos_w": 3.0},
    {"pulldown_w": 0.6, "switch_w": 2.0},
    {"pulldown_w": 2.0, "switch_w": 0.6},
    pytest.param({"logic_nmos_w": 0.15, "logic_pmos_w": 0.15, "sense_nmos_w": 0.5, "sense_pmos_w": 1.0},
                 marks=pytest.mark.xfail(strict=True, raises=ValueError,
                                         reason="known miss: below 0.30 um the NAND2 of the upper window needs "
                                                "0.14 um from contact to gate and no longer places and routes "
                                                "in a 3.67 um column")),
    {"hold_w": 0.15},
    {"hold_w": 1.5},
])
def test_other_sizes_are_drawn_as_recorded(kit, record, frame, changes):
    sizes = sized(record, **changes)
    canvas, geometry = draw_write_driver(kit, sizes, frame)
    assert channels(canvas) == schematic_devices(sizes)
    assert geometry.width == frame.pitch


@pytest.mark.parametrize("changes, message", [
    ({"bbm_stages": 2}, "odd count"),
    ({"bbm_stages": 0}, "odd count"),
    ({"bbm_stages": True}, "odd count"),
    ({"pulldown_w": 0.145}, "below the least"),
    ({"hold_w": 0.145}, "below the least"),
    ({"hold_w": 0.602}, "off the 5 nm grid"),
    ({"length": 0.125}, "below the least"),
    ({"switch_w": 1.002}, "off the 5 nm grid"),
    ({"length": 0.6}, "wider than half the column"),
    ({"sense_nmos_w": 0.152}, "off the 5 nm grid"),
])
def test_undrawable_sizes_fail_with_a_message(kit, record, frame, changes, message):
    with pytest.raises(ValueError, match=message):
        draw_write_driver(kit, sized(record, **changes), frame)


def test_a_width_that_is_no_length_fails(kit, record, frame):
    sizes = dataclasses.replace(record.write_driver, driver_nmos_w="1.0")
    with pytest.raises(ValueError, match="driver_nmos_w .* is not a length"):
        draw_write_driver(kit, sizes, frame)


# ----------------------------------------------------------------------
# Outline, ports and tracks
# ----------------------------------------------------------------------

def test_cell_is_one_pitch_wide(drawn, frame):
    canvas, geometry = drawn
    assert geometry.width == frame.pitch
    boundary = region(canvas, "prBoundary").bbox()
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert (boundary.right, boundary.top) == (round(frame.pitch * 1000), round(geometry.height * 1000))
    sram = canvas.layout.find_layer(*canvas.kit.layer("SRAM"))
    assert sram is None or canvas.cell.shapes(sram).is_empty()
    assert canvas.cell.child_cells() == 0


def test_every_port_is_labelled_on_its_pin(drawn):
    canvas, _ = drawn
    found = labels(canvas)
    assert set(found) == set(WRITE_DRIVER_PORTS)
    for name, (layer, x, y) in found.items():
        spot = um_box(x - 0.001, y - 0.001, x + 0.001, y + 0.001)
        assert not (region(canvas, layer, "pin") & spot).is_empty(), name
        assert not (region(canvas, layer) & spot).is_empty(), name


def test_bitlines_reach_the_top_edge_and_stop_at_the_strip(drawn, frame):
    canvas, geometry = drawn
    low, high = geometry.switch_band
    assert high == geometry.height
    assert low < geometry.bitline_bottom < high
    metal = region(canvas, frame.bitline_layer)
    for x1, x2 in frame.bitline_boxes.values():
        assert (um_box(x1, geometry.bitline_bottom, x2, geometry.height) - metal).is_empty()
        bitline = metal.interacting(um_box(x1, geometry.height - 0.01, x2, geometry.height))
        assert bitline.bbox().bottom == round(geometry.bitline_bottom * 1000)


@pytest.mark.parametrize("changes", [{}, {"pulldown_w": 0.6, "switch_w": 2.0}])
def test_pulldowns_switches_and_holds_sit_in_the_strip_at_the_top(kit, record, frame, changes):
    sizes = sized(record, **changes)
    canvas, geometry = draw_write_driver(kit, sizes, frame)
    low, high = geometry.switch_band
    assert high == geometry.height
    length = round(to_float(sizes.length, um), 3)
    expected = [("sg13_lv_nmos", round(to_float(width, um), 3), length) for width in (sizes.pulldown_w, sizes.switch_w)]
    expected += [("sg13_lv_pmos", round(to_float(sizes.hold_w, um), 3), length)]
    assert channels(canvas, um_box(0.0, low, geometry.width, high)) == sorted(expected * 2)


# Below 0.3 um the n-tap no longer fits beside the hold source and moves under it.
@pytest.mark.parametrize("hold_w", [0.15, 0.6, 1.5])
def test_hold_devices_match_the_record_and_sit_in_the_upper_window(kit, record, frame, hold_w):
    sizes = sized(record, hold_w=hold_w)
    canvas, geometry = draw_write_driver(kit, sizes, frame)
    low, high = geometry.hold_band
    band = um_box(0.0, low, geometry.width, high)
    length = round(to_float(sizes.length, um), 3)
    assert channels(canvas, band) == [("sg13_lv_pmos", hold_w, length)] * 2

    assert geometry.side_windows[1][0] < geometry.switch_band[0] < low < high < geometry.switch_band[1]
    gates = (region(canvas, "Activ") & region(canvas, "GatPoly")).inside(band)
    centres = sorted(polygon.bbox().center().x / 1000 for polygon in gates.each())
    assert centres[0] < geometry.width / 2 < centres[1]
    assert centres[0] + centres[1] == pytest.approx(geometry.width)


def test_hold_drains_meet_the_bitlines_under_the_strip(drawn, frame):
    canvas, geometry = drawn
    low, high = geometry.hold_band
    metal = region(canvas, frame.bitline_layer)
    vias = region(canvas, "Via1")
    for x1, x2 in frame.bitline_boxes.values():
        bitline = metal.interacting(um_box(x1, geometry.height - 0.01, x2, geometry.height))
        assert not (vias & bitline & um_box(x1, low, x2, high)).is_empty()


def test_nbl_tracks_run_from_the_bottom_edge_into_the_strip(drawn, frame):
    canvas, geometry = drawn
    metal = region(canvas, frame.boost_track_layer)
    half = frame.boost_track_width / 2
    for net in ("NBLT", "NBLC"):
        x = frame.boost_tracks[net]
        assert (um_box(x - half, 0.0, x + half, geometry.switch_band[0]) - metal).is_empty(), net


def test_boost_pins_reach_the_bottom_edge(drawn, frame):
    canvas, _ = drawn
    pins = region(canvas, frame.boost_track_layer, "pin")
    half = frame.boost_track_width / 2
    for net, x in frame.boost_tracks.items():
        piece = pins & um_box(x - half, 0.0, x + half, 0.01)
        assert piece.area() == round(frame.boost_track_width * 1000) * 10, net
        assert labels(canvas)[net][1] == pytest.approx(x)


def test_inputs_are_reachable_from_the_left_edge(drawn):
    canvas, geometry = drawn
    metal = region(canvas, geometry.input_layer)
    for net, (x1, y1, x2, y2) in geometry.input_pins.items():
        corridor = um_box(0.0, y1, x2, y2)
        assert ((metal & corridor) ^ um_box(x1, y1, x2, y2)).is_empty(), net
        assert x1 <= 0.105 + 1e-9


# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------

def test_rails_cross_the_cell_and_each_supply_is_one_net(drawn):
    canvas, geometry = drawn
    layout, cell = canvas.layout, canvas.cell
    network = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: network.make_layer(layout.layer(*canvas.kit.layer(name)), name)
              for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")}
    for name in layers:
        network.connect(layers[name])
    for lower, upper in CONNECTED:
        network.connect(layers[lower], layers[upper])
    text = network.make_text_layer(layout.layer(*canvas.kit.layer("Metal1", "text")), "labels")
    network.connect(layers["Metal1"], text)
    network.extract_netlist()

    rails = region(canvas, "Metal1")
    half = geometry.rail_width / 2
    for name, ys in (("VDD", geometry.vdd_rails), ("VSS", geometry.vss_rails)):
        assert len(ys) >= 3
        for y in ys:
            assert (um_box(0.0, y - half, geometry.width, y + half) - rails).is_empty()
            net = network.probe_net(layers["Metal1"], kdb.DPoint(geometry.width / 2, y))
            assert net is not None and net.expanded_name() == name, (name, y)


# ----------------------------------------------------------------------
# Mirror symmetry of the side bands
# ----------------------------------------------------------------------

def mirror_differences(canvas, geometry):
    """Layers whose drawing in the side windows differs from its image about the axis.

    Wiring may differ inside the crossing window, where the hold gates cross over.
    """
    width = round(geometry.width * 1000)
    window = kdb.Region()
    for low, high in geometry.side_windows:
        window += um_box(0.0, low, geometry.width, high)
    wiring_window = window - um_box(*geometry.crossing_window)
    flip = kdb.Trans(kdb.Trans.M90, width, 0)
    differences = []
    for layers, area in ((DEVICE_LAYERS, window), (WIRING_LAYERS, wiring_window)):
        for layer in layers:
            shapes = region(canvas, layer) & area
            if not (shapes ^ shapes.transformed(flip)).is_empty():
                differences.append(layer)
    return differences


def test_sides_are_mirror_images(drawn):
    canvas, geometry = drawn
    (bottom, lower_top), (upper_base, top) = geometry.side_windows
    assert bottom == 0.0 and top == geometry.height
    assert lower_top > 4.0 and top - upper_base > 8.0
    assert mirror_differences(canvas, geometry) == []


def test_crossing_window_is_small_and_under_the_hold_devices(drawn):
    canvas, geometry = drawn
    x1, y1, x2, y2 = geometry.crossing_window
    assert x1 < geometry.width / 2 < x2 and x2 - x1 < 1.0
    assert geometry.switch_band[0] <= (y1 + y2) / 2 and y2 < geometry.hold_band[0]
    assert y2 - y1 < 1.0


@pytest.mark.parametrize("layer, offset, found", [
    ("Metal3", 0.0,  []),
    ("Metal3", 0.3,  ["Metal3"]),
    ("Activ",  0.0,  ["Activ"]),
])
def test_crossing_window_excuses_wiring_only(kit, record, frame, layer, offset, found):
    canvas, geometry = draw_write_driver(kit, record.write_driver, frame)
    x1, y1, x2, y2 = geometry.crossing_window
    canvas.box(layer, x2 - 0.2 + offset, y1 + 0.4, x2 + offset, y1 + 0.5)
    assert mirror_differences(canvas, geometry) == found


@pytest.mark.parametrize("window", [0, 1])
def test_mirror_check_sees_one_side_changed(kit, record, frame, window):
    canvas, geometry = draw_write_driver(kit, record.write_driver, frame)
    low, high = geometry.side_windows[window]
    inside = (region(canvas, "Activ") & region(canvas, "GatPoly")).inside(um_box(0.0, low, geometry.width, high))
    channel = min((polygon.bbox() for polygon in inside.each()), key=lambda box: (box.bottom, box.left))
    canvas.box("Activ", channel.left / 1000, channel.top / 1000, channel.right / 1000, channel.top / 1000 + 0.005)
    assert mirror_differences(canvas, geometry) == ["Activ"]


# ----------------------------------------------------------------------
# Switch net across the windows
# ----------------------------------------------------------------------

GATE_LAYERS = ("GatPoly", "Cont") + WIRING_LAYERS


def gate_network(canvas):
    """Connectivity from gate poly up to Metal4, without Activ, so that no channel joins its terminals."""
    layout, cell = canvas.layout, canvas.cell
    network = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in GATE_LAYERS:
        index = layout.find_layer(*canvas.kit.layer(name))
        layers[name] = network.make_layer(index, name) if index is not None else network.make_layer(name)
        network.connect(layers[name])
    for lower, upper in zip(GATE_LAYERS, GATE_LAYERS[1:]):
        network.connect(layers[lower], layers[upper])
    network.extract_netlist()
    return network, layers


def channel_boxes(canvas, window):
    gates = (region(canvas, "Activ") & region(canvas, "GatPoly")).inside(window)
    return [polygon.bbox() for polygon in gates.each()]


# The pitch grows with the bitcell's pull-up width, and the Metal4 run that
# takes SWT between the windows then moves past its Via3s.
@pytest.mark.parametrize("pullup_w", [0.15, 0.6, 1.2, 1.8, 2.4])
def test_switch_net_joins_its_three_gates_at_every_pitch(kit, record, pullup_w):
    bitcell = dataclasses.replace(record.bitcell, pullup_w=Quantity(pullup_w, um))
    frame = column_frame(draw_bitcell(kit, bitcell)[1])
    canvas, geometry = draw_write_driver(kit, record.write_driver, frame)
    network, layers = gate_network(canvas)
    wells = region(canvas, "NWell")
    (bottom, lower_top), _ = geometry.side_windows
    strip_low, strip_high = geometry.switch_band
    supplies = {network.probe_net(layers["Metal1"], kdb.DPoint(geometry.width / 2, y)).cluster_id
                for y in (geometry.vss_rails[0], geometry.vdd_rails[0])}

    # KT inverter gates over the driver band, switch gate beside the pull-down
    nets = []
    for low, high in ((0.0, geometry.width / 2), (geometry.width / 2, geometry.width)):
        logic = sorted(channel_boxes(canvas, um_box(low, bottom, high, lower_top)), key=lambda box: box.bottom)
        strip = [box for box in channel_boxes(canvas, um_box(low, strip_low, high, strip_high))
                 if wells.interacting(kdb.Region(box)).is_empty()]
        strip.sort(key=lambda box: abs(box.center().x / 1000 - geometry.width / 2))
        gates = logic[-2:] + strip[:1]
        found = {network.probe_net(layers["GatPoly"], box.center()).cluster_id for box in gates}
        assert len(found) == 1, (frame.pitch, low)
        nets.append(found.pop())
    assert nets[0] != nets[1]
    assert not supplies & set(nets)
