# ======================================================================
# test_column.py   column16 tiler
# ======================================================================

import dataclasses
import json
import re
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from lerassist.checks.features import column_findings
from lerassist.checks.rules import tie_distance_findings, wide_space_findings
from lerassist.layout.bitcell import draw_bitcell
from lerassist.layout.boost_cap import draw_boost_cap
from lerassist.layout.column import (NEIGHBOUR_REACH, ColumnGeometry, check_supplies, draw_column16, named_wiring,
                                     stack)
from lerassist.layout.frame import column_frame
from lerassist.layout.precharge import draw_precharge
from lerassist.layout.write_driver import draw_write_driver
from lerassist.netlist import COLUMN16_PORTS, ROWS
from lerassist.record import read_record
from lerassist.units import Quantity, um

METAL_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PERIPHERY    = ("precharge", "write_driver", "boost_cap")


def second_record():
    """The committed record with three break-before-make stages and a 1.60 um MIM side."""
    record = read_record()
    return dataclasses.replace(
        record,
        write_driver = dataclasses.replace(record.write_driver, bbm_stages=3),
        boost_cap    = dataclasses.replace(record.boost_cap, mim_side=Quantity(1.60, um)),
    )


def draw_cells(kit, record):
    drawn = {"bitcell": draw_bitcell(kit, record.bitcell)}
    frame = column_frame(drawn["bitcell"][1])
    drawn["precharge"] = draw_precharge(kit, record.precharge, frame)
    drawn["write_driver"] = draw_write_driver(kit, record.write_driver, frame)
    drawn["boost_cap"] = draw_boost_cap(kit, record.boost_cap, frame)
    return drawn


@pytest.fixture(scope="module", params=["committed", "second"])
def built(request, kit):
    record = read_record() if request.param == "committed" else second_record()
    drawn = draw_cells(kit, record)
    canvas, geometry = draw_column16(kit, record, drawn)
    return record, drawn, canvas, geometry


def text_shapes(canvas, cell):
    """(layer, text, x, y) of every label of one cell, in its own coordinates."""
    found = []
    for layer in METAL_LAYERS:
        index = canvas.layout.find_layer(*canvas.kit.layer(layer, "text"))
        if index is None:
            continue
        for shape in cell.each_shape(index):
            if shape.is_text():
                found.append((layer, shape.text.string, shape.text.x, shape.text.y))
    return found


def metal(canvas, layer):
    index = canvas.layout.find_layer(*canvas.kit.layer(layer))
    return kdb.Region(canvas.cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------

def test_cells_are_stacked_in_order(built):
    _, drawn, _, geometry = built
    heights = {cell: drawn_geometry.height for cell, (_, drawn_geometry) in drawn.items()}
    driver_y = heights["boost_cap"]
    rows_y = driver_y + heights["write_driver"]
    assert geometry.cells["boost_cap"] == 0.0
    assert geometry.cells["write_driver"] == pytest.approx(driver_y)
    assert geometry.rows == pytest.approx([rows_y + row * heights["bitcell"] for row in range(ROWS)])
    assert geometry.cells["precharge"] == pytest.approx(rows_y + ROWS * heights["bitcell"])
    assert geometry.height == pytest.approx(geometry.cells["precharge"] + heights["precharge"])


def test_instances_sit_at_their_recorded_heights(built):
    _, drawn, canvas, geometry = built
    placed = {}
    for instance in canvas.cell.each_inst():
        trans = instance.trans
        placed.setdefault(instance.cell.name, []).append((trans.disp.x, trans.disp.y, trans.is_mirror()))
    assert sorted(placed) == sorted(drawn)
    height = drawn["bitcell"][1].height
    rows = [(0, round((y + height if mirrored else y) * 1000), mirrored)
            for y, mirrored in zip(geometry.rows, geometry.mirrored)]
    assert sorted(placed["bitcell"]) == sorted(rows)
    for cell in PERIPHERY:
        assert placed[cell] == [(0, round(geometry.cells[cell] * 1000), False)]


def test_every_second_row_is_mirrored_about_its_tie_edge(built):
    _, _, _, geometry = built
    assert geometry.mirrored == tuple(row % 2 == 1 for row in range(ROWS))


def test_column_is_one_pitch_wide(built, frame):
    _, _, canvas, geometry = built
    assert geometry.width == frame.pitch
    # Only the write driver's well may run past the edge, to merge with the
    # next column's, and by no more than its enclosure of P diffusion less
    # half an Activ space.
    layout, cell = canvas.layout, canvas.cell
    for index in layout.layer_indexes():
        extent = cell.dbbox_per_layer(index)
        if extent.empty():
            continue
        name = layout.get_info(index)
        reach = 0.205 if (name.layer, name.datatype) == canvas.kit.layer("NWell") else 0.0
        assert extent.left >= -reach - 1e-9 and extent.right <= frame.pitch + reach + 1e-9, str(name)
    boundary = canvas.region("prBoundary").bbox()
    assert (boundary.width() * 0.001, boundary.height() * 0.001) == pytest.approx((frame.pitch, geometry.height))


def test_drawn_cells_of_another_record_are_refused(kit):
    drawn = draw_cells(kit, read_record())
    with pytest.raises(ValueError, match="MIM side"):
        draw_column16(kit, second_record(), drawn)


def test_a_cell_off_the_pitch_is_refused(kit, frame):
    record = read_record()
    drawn = draw_cells(kit, record)
    wide = dataclasses.replace(frame, pitch=frame.pitch + 0.01)
    drawn["boost_cap"] = draw_boost_cap(kit, record.boost_cap, wide)
    with pytest.raises(ValueError, match="not the 3.67 um column pitch"):
        draw_column16(kit, record, drawn)


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

def test_every_port_is_labelled_once_on_metal(built):
    _, _, canvas, _ = built
    labels = text_shapes(canvas, canvas.cell)
    assert sorted(text for _, text, _, _ in labels) == sorted(COLUMN16_PORTS)
    for layer, text, x, y in labels:
        spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        assert not metal(canvas, layer).interacting(spot).is_empty(), f"{text} lies on no {layer}"


def test_no_label_or_pin_is_left_in_a_subcell(built):
    _, _, canvas, _ = built
    purposes = {numbers for (name, purpose), numbers in canvas.kit.layers.items()
                if purpose in ("pin", "text", "label") and name in METAL_LAYERS}
    for instance in canvas.cell.each_inst():
        cell = instance.cell
        assert text_shapes(canvas, cell) == []
        for index in canvas.layout.layer_indexes():
            info = canvas.layout.get_info(index)
            if (info.layer, info.datatype) in purposes:
                assert cell.shapes(index).is_empty(), f"{cell.name} keeps shapes on {info}"


def test_subcells_keep_their_vias(built):
    _, drawn, canvas, _ = built
    for instance in canvas.cell.each_inst():
        source = drawn[instance.cell.name][0]
        for via in ("Via1", "Via2", "Via3"):
            index = source.layout.find_layer(*source.kit.layer(via))
            if index is None:
                continue
            copied = canvas.layout.find_layer(*canvas.kit.layer(via))
            assert instance.cell.shapes(copied).size() == source.cell.shapes(index).size()


def test_word_lines_sit_on_their_rows(built):
    _, drawn, canvas, geometry = built
    height = drawn["bitcell"][1].height
    for layer, text, x, y in text_shapes(canvas, canvas.cell):
        if re.fullmatch(r"WL\d+", text):
            row = int(text[2:])
            assert geometry.rows[row] < y * 0.001 < geometry.rows[row] + height


# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------

def test_a_strap_cut_at_the_boost_cap_seam_is_reported(built):
    _, drawn, canvas, geometry = built
    placements, _ = stack(drawn)
    straps = {supply: geometry.straps[supply] for supply in ("VDD", "VSS")}
    layout = canvas.layout.dup()
    cut = SimpleNamespace(kit=canvas.kit, layout=layout, cell=layout.cell(canvas.cell.name))

    def check():
        wiring = named_wiring(cut, drawn, placements)
        check_supplies(cut, wiring, drawn, placements, straps, geometry.straps["width"])

    check()
    metal4 = cut.cell.shapes(layout.find_layer(*canvas.kit.layer("Metal4")))
    seam = round(geometry.cells["write_driver"] * 1000)
    kept = kdb.Region(metal4) - kdb.Region(kdb.Box(0, seam - 600, round(geometry.width * 1000), seam - 100))
    metal4.clear()
    metal4.insert(kept)
    with pytest.raises(ValueError, match="VSS Metal1 of XCAP .* is not joined"):
        check()


# ----------------------------------------------------------------------
# Bitline record
# ----------------------------------------------------------------------

@pytest.mark.parametrize("port", ["BL", "BLB"])
def test_bitline_runs_from_the_driver_strip_to_the_precharge(built, port):
    _, drawn, _, geometry = built
    bitline = geometry.bitlines[port]
    driver_strip = geometry.cells["write_driver"] + drawn["write_driver"][1].bitline_bottom
    assert bitline["length"] == pytest.approx(sum(segment["length"] for segment in bitline["segments"]))
    assert min(segment["box"][1] for segment in bitline["segments"]) == pytest.approx(driver_strip)
    assert max(segment["box"][3] for segment in bitline["segments"]) == pytest.approx(geometry.height)
    assert (bitline["bottom"], bitline["top"]) == pytest.approx((driver_strip, geometry.height))
    assert bitline["length"] >= geometry.height - driver_strip
    instances = {segment["instance"] for segment in bitline["segments"]}
    assert instances == {"XDRV", "XPRE", *(f"XROW{row}" for row in range(ROWS))}


@pytest.mark.parametrize("port", ["BL", "BLB"])
def test_bitline_neighbours_are_named_and_spaced(built, kit, port):
    _, _, _, geometry = built
    bitline = geometry.bitlines[port]
    space = kit.rule("Mn.b").m_as("um")
    assert bitline["layer"] == "Metal2"
    assert bitline["neighbours"]
    for neighbour in bitline["neighbours"]:
        assert space - 1e-9 <= neighbour["spacing"] <= NEIGHBOUR_REACH
        assert neighbour["run"] > 0
    rows_with_vss = {neighbour["instance"] for neighbour in bitline["neighbours"] if neighbour["net"] == "VSS"}
    assert {f"XROW{row}" for row in range(ROWS)} <= rows_with_vss
    other = "BLB" if port == "BL" else "BL"
    assert other in {neighbour["net"] for neighbour in bitline["neighbours"]}


def test_bitlines_are_mirror_images(built):
    _, _, _, geometry = built
    width = geometry.width
    left = geometry.bitlines["BL"]
    right = geometry.bitlines["BLB"]
    assert left["length"] == pytest.approx(right["length"])
    assert left["edge_space"] == pytest.approx(right["edge_space"])
    mirrored = sorted((round(width - x2, 3), y1, round(width - x1, 3), y2)
                      for x1, y1, x2, y2 in (segment["box"] for segment in left["segments"]))
    assert mirrored == sorted(tuple(segment["box"]) for segment in right["segments"])


def test_geometry_is_written_as_json(built):
    _, _, _, geometry = built
    assert isinstance(geometry, ColumnGeometry)
    data = json.loads(json.dumps(dataclasses.asdict(geometry)))
    assert data["bitlines"]["BL"]["segments"][0]["instance"] == "XDRV"


# ----------------------------------------------------------------------
# Own checks on the drawn column
# ----------------------------------------------------------------------

def test_own_checks_pass_on_the_drawn_column(built, kit, tmp_path):
    _, _, canvas, _ = built
    path = tmp_path / "column16.gds"
    canvas.write(path)
    assert column_findings(path, kit=kit) == []
    assert tie_distance_findings(path, "column16", kit=kit) == []
    assert wide_space_findings(path, "column16", kit=kit) == []
