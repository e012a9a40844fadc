# ======================================================================
# test_bitcell.py   bitcell generator and its LEF abstract
# ======================================================================

import dataclasses

import klayout.db as kdb
import pytest

from lerassist.layout.bitcell import draw_bitcell
from lerassist.netlist import BITCELL_PORTS
from lerassist.record import read_record
from lerassist.units import Quantity, to_float, um
from lerassist.views.lef import lef_text


def gates(canvas):
    """Channel boxes as (width along x, length along y, centre x) in um."""
    channels = canvas.region("Activ") & canvas.region("GatPoly")
    found = []
    for polygon in channels.each():
        box = polygon.bbox()
        found.append((round(box.width() * 0.001, 3), round(box.height() * 0.001, 3),
                      (box.left + box.right) * 0.0005))
    return sorted(found)


def labels(canvas, layer):
    return {shape.text.string for shape in canvas.cell.each_shape(canvas.index(layer, "text"))
            if shape.is_text()}


# ----------------------------------------------------------------------
# Drawn devices
# ----------------------------------------------------------------------

def test_channels_match_the_record(kit):
    sizes = read_record().bitcell
    canvas, geometry = draw_bitcell(kit, sizes)
    found = gates(canvas)
    recorded = [(round(to_float(width, um), 3), round(to_float(length, um), 3))
                for width, length in ((sizes.access_w, sizes.access_l), (sizes.pulldown_w, sizes.pulldown_l),
                                      (sizes.pullup_w, sizes.pullup_l))]
    assert [(w, l) for w, l, _ in found] == sorted(recorded * 2)
    for _, _, centre in found:
        assert any(abs((geometry.width - centre) - other) < 1e-6 for _, _, other in found)


def test_other_sizes_are_drawn_as_recorded(kit):
    sizes = dataclasses.replace(read_record().bitcell, pulldown_w=Quantity(0.40, um),
                                access_w=Quantity(0.25, um), access_l=Quantity(0.15, um), pullup_w=Quantity(0.15, um))
    canvas, _ = draw_bitcell(kit, sizes)
    assert [(w, l) for w, l, _ in gates(canvas)] == sorted(
        [(0.25, 0.15)] * 2 + [(0.4, 0.13)] * 2 + [(0.15, 0.13)] * 2)


def test_no_marker_and_no_instances(kit):
    canvas, geometry = draw_bitcell(kit, read_record().bitcell)
    sram = canvas.layout.find_layer(*kit.layer("SRAM"))
    assert sram is None or canvas.cell.shapes(sram).is_empty()
    assert canvas.cell.child_cells() == 0
    for value in (geometry.width, geometry.height):
        assert round(value / 0.005) * 0.005 == pytest.approx(value)


def test_every_port_is_labelled_on_metal(kit):
    canvas, _ = draw_bitcell(kit, read_record().bitcell)
    assert labels(canvas, "Metal1") | labels(canvas, "Metal2") == set(BITCELL_PORTS)


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

def test_lef_has_every_pin_and_the_cell_size(kit):
    canvas, geometry = draw_bitcell(kit, read_record().bitcell)
    text = lef_text(kit, canvas.layout, canvas.cell, BITCELL_PORTS)
    for port in BITCELL_PORTS:
        assert f"  PIN {port}\n" in text
    assert f"SIZE {geometry.width:.3f} BY {geometry.height:.3f} ;" in text
    assert "  OBS\n" in text


def test_lef_size_is_the_boundary_when_a_well_runs_past_it(kit):
    canvas, geometry = draw_bitcell(kit, read_record().bitcell)
    canvas.box("NWell", -0.2, 0.0, geometry.width + 0.3, geometry.height / 2)
    text = lef_text(kit, canvas.layout, canvas.cell, BITCELL_PORTS)
    assert f"SIZE {geometry.width:.3f} BY {geometry.height:.3f} ;" in text
    assert "ORIGIN -0.000 -0.000 ;" in text or "ORIGIN 0.000 0.000 ;" in text


def test_lef_refuses_a_cell_without_a_boundary(kit):
    canvas, _ = draw_bitcell(kit, read_record().bitcell)
    index = canvas.layout.find_layer(*kit.layer("prBoundary"))
    canvas.cell.shapes(index).clear()
    with pytest.raises(ValueError, match="has no prBoundary"):
        lef_text(kit, canvas.layout, canvas.cell, BITCELL_PORTS)


def test_lef_refuses_a_port_without_a_label(kit):
    canvas, _ = draw_bitcell(kit, read_record().bitcell)
    with pytest.raises(ValueError, match="SPARE"):
        lef_text(kit, canvas.layout, canvas.cell, BITCELL_PORTS + ("SPARE",))


def test_lef_refuses_a_label_off_metal(kit):
    canvas, geometry = draw_bitcell(kit, read_record().bitcell)
    canvas.label("Metal2", "QB", geometry.width / 2, 0.05)
    with pytest.raises(ValueError, match="lies on no metal"):
        lef_text(kit, canvas.layout, canvas.cell, BITCELL_PORTS)


# ----------------------------------------------------------------------
# Mirror symmetry of the drawn cell
# ----------------------------------------------------------------------

def test_drawn_cell_passes_the_mirror_check(kit, tmp_path):
    from lerassist.checks.features import mirror_findings

    canvas, geometry = draw_bitcell(kit, read_record().bitcell)
    canvas.write(tmp_path / "bitcell.gds")
    assert mirror_findings(tmp_path / "bitcell.gds", window=geometry.crossing_window, kit=kit) == []


def test_pulldown_widened_on_one_side_fails_the_mirror_check(kit, tmp_path):
    from lerassist.checks.features import mirror_findings

    canvas, geometry = draw_bitcell(kit, read_record().bitcell)
    channels = (canvas.region("Activ") & canvas.region("GatPoly")).each()
    pulldown = min((polygon.bbox() for polygon in channels if polygon.bbox().width() == 300),
                   key=lambda box: box.left)
    canvas.box("Activ", pulldown.left * 0.001 - 0.005, pulldown.bottom * 0.001,
               pulldown.left * 0.001, pulldown.top * 0.001)
    canvas.write(tmp_path / "bitcell.gds")
    findings = mirror_findings(tmp_path / "bitcell.gds", window=geometry.crossing_window, kit=kit)
    assert [finding.layer for finding in findings] == ["Activ"]


def test_crossing_window_is_symmetric_and_clear_of_the_bitlines(kit):
    _, geometry = draw_bitcell(kit, read_record().bitcell)
    x1, y1, x2, y2 = geometry.crossing_window
    bitline_edge = geometry.bitline_x + geometry.bitline_width
    assert x1 + x2 == pytest.approx(geometry.width, abs=1e-9)
    assert bitline_edge < x1 < x2 < geometry.width - bitline_edge
    assert 0.0 < y1 < y2 < geometry.height


def test_other_sizes_pass_the_mirror_check_with_their_window(kit, tmp_path):
    from lerassist.checks.features import mirror_findings

    sizes = dataclasses.replace(read_record().bitcell, pulldown_w=Quantity(0.40, um),
                                access_w=Quantity(0.25, um), access_l=Quantity(0.15, um), pullup_w=Quantity(0.15, um))
    canvas, geometry = draw_bitcell(kit, sizes)
    canvas.write(tmp_path / "bitcell.gds")
    assert mirror_findings(tmp_path / "bitcell.gds", window=geometry.crossing_window, kit=kit) == []
