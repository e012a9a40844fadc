# ======================================================================
# test_precharge.py   precharge and equalise generator
# ======================================================================

import dataclasses

import klayout.db as kdb
import pytest

from lerassist.checks.features import mirror_findings
from lerassist.layout.precharge import draw_precharge
from lerassist.netlist import PRECHARGE_PORTS
from lerassist.units import Quantity, um


def resized(record, precharge_w, equalise_w, length):
    return dataclasses.replace(record.precharge, precharge_w=Quantity(precharge_w, um),
                               equalise_w=Quantity(equalise_w, um), length=Quantity(length, um))


def gates(canvas):
    """Channels as (width along y, length along x, centre x) in um."""
    channels = canvas.region("Activ") & canvas.region("GatPoly")
    found = []
    for polygon in channels.each():
        box = polygon.bbox()
        found.append((round(box.height() * 0.001, 3), round(box.width() * 0.001, 3),
                      (box.left + box.right) * 0.0005))
    return sorted(found)


def labels(canvas, layer):
    return {shape.text.string for shape in canvas.cell.each_shape(canvas.index(layer, "text"))
            if shape.is_text()}


def covered(canvas, layer, x1, y1, x2, y2):
    box = kdb.Region(kdb.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return (box - canvas.region(layer)).is_empty()


# ----------------------------------------------------------------------
# Drawn devices
# ----------------------------------------------------------------------

def test_channels_match_the_record(kit, record, frame):
    canvas, geometry = draw_precharge(kit, record.precharge, frame)
    found = gates(canvas)
    assert [(w, l) for w, l, _ in found] == sorted([(0.6, 0.13)] * 2 + [(0.4, 0.13)])
    equalise = [centre for w, _, centre in found if w == 0.4]
    assert equalise == [pytest.approx(geometry.width / 2)]
    precharge = sorted(centre for w, _, centre in found if w == 0.6)
    assert precharge[0] + precharge[1] == pytest.approx(geometry.width)


@pytest.mark.parametrize("precharge_w, equalise_w, length", [
    (1.50, 2.00, 0.20),
    (0.15, 0.15, 0.13),
    (0.60, 0.40, 0.51),
])
def test_other_sizes_are_drawn_as_recorded(kit, record, frame, tmp_path, precharge_w, equalise_w, length):
    canvas, _ = draw_precharge(kit, resized(record, precharge_w, equalise_w, length), frame)
    assert [(w, l) for w, l, _ in gates(canvas)] == sorted(
        [(precharge_w, length)] * 2 + [(equalise_w, length)])
    canvas.write(tmp_path / "precharge.gds")
    assert mirror_findings(tmp_path / "precharge.gds", cell="precharge", kit=kit, ports=PRECHARGE_PORTS) == []


@pytest.mark.parametrize("precharge_w, equalise_w, length, message", [
    (0.60, 0.40, 0.52,   "um, more than the .* um pitch"),
    (0.60, 0.40, 0.135,  "can't be centred on the axis"),
    (0.145, 0.40, 0.13,  "precharge_w = 0.145 um is below the least 0.15 um"),
    (0.60, 0.1525, 0.13, "equalise_w = 0.1525 um is off the 5 nm grid"),
    (0.60, 0.40, 0.125,  "length = 0.125 um is below the least 0.13 um"),
])
def test_undrawable_sizes_fail_with_a_message(kit, record, frame, precharge_w, equalise_w, length, message):
    with pytest.raises(ValueError, match=message):
        draw_precharge(kit, resized(record, precharge_w, equalise_w, length), frame)


# ----------------------------------------------------------------------
# Pitch, tracks and ports
# ----------------------------------------------------------------------

def test_cell_is_one_pitch_wide(kit, record, frame):
    canvas, geometry = draw_precharge(kit, record.precharge, frame)
    boundary = canvas.region("prBoundary").bbox()
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.width() * 0.001 == pytest.approx(frame.pitch)
    assert boundary.height() * 0.001 == pytest.approx(geometry.height)
    assert geometry.width == frame.pitch


def test_bitlines_run_the_full_height_on_the_bitcell_tracks(kit, record, frame):
    canvas, geometry = draw_precharge(kit, record.precharge, frame)
    for port, (left, right) in frame.bitline_boxes.items():
        assert covered(canvas, "Metal2", left, 0.0, right, geometry.height)
        assert geometry.bitlines[port] == pytest.approx((left, right))


def test_every_port_is_labelled_on_metal(kit, record, frame):
    canvas, _ = draw_precharge(kit, record.precharge, frame)
    assert labels(canvas, "Metal1") | labels(canvas, "Metal2") == set(PRECHARGE_PORTS)
    assert labels(canvas, "Metal2") == {"BL", "BLB"}


def test_rails_cross_the_full_width(kit, record, frame):
    canvas, geometry = draw_precharge(kit, record.precharge, frame)
    for port in ("VDD", "VSS", "PRE_N"):
        bottom, top = geometry.straps[port]
        assert covered(canvas, "Metal1", 0.0, bottom, frame.pitch, top)
    for port in ("VDD", "VSS"):
        bottom, top = geometry.straps[port]
        assert top - bottom >= 0.3 - 1e-9


def test_no_marker_and_no_instances(kit, record, frame):
    canvas, _ = draw_precharge(kit, record.precharge, frame)
    sram = canvas.layout.find_layer(*kit.layer("SRAM"))
    assert sram is None or canvas.cell.shapes(sram).is_empty()
    assert canvas.cell.child_cells() == 0


# ----------------------------------------------------------------------
# Mirror symmetry
# ----------------------------------------------------------------------

def test_drawn_cell_equals_its_mirror(kit, record, frame, tmp_path):
    canvas, _ = draw_precharge(kit, record.precharge, frame)
    canvas.write(tmp_path / "precharge.gds")
    assert mirror_findings(tmp_path / "precharge.gds", cell="precharge", kit=kit, ports=PRECHARGE_PORTS) == []


def test_one_sided_channel_fails_the_mirror_check(kit, record, frame, tmp_path):
    canvas, _ = draw_precharge(kit, record.precharge, frame)
    channels = (canvas.region("Activ") & canvas.region("GatPoly")).each()
    left = min((polygon.bbox() for polygon in channels if polygon.bbox().height() == 600),
               key=lambda box: box.left)
    canvas.box("Activ", left.left * 0.001, left.top * 0.001, left.right * 0.001, left.top * 0.001 + 0.005)
    canvas.write(tmp_path / "precharge.gds")
    findings = mirror_findings(tmp_path / "precharge.gds", cell="precharge", kit=kit, ports=PRECHARGE_PORTS)
    assert [finding.layer for finding in findings] == ["Activ"]
