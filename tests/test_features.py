# ======================================================================
# test_features.py   mirror and column feature checks
# ======================================================================

import json
from dataclasses import asdict

import klayout.db as db
import pytest

from lerassist.checks import features
from lerassist.checks.features import FeatureError, mirror_findings
from lerassist.layout.bitcell import draw_bitcell
from lerassist.record import read_record

WINDOW = (1.00, 0.66, 1.40, 0.90)

# ----------------------------------------------------------------------
# Synthetic bitcell
# ----------------------------------------------------------------------
# 2.4 by 1.6 um, centre line at x = 1.2 um. The Q strap crosses the centre
# line on Metal1 and QB passes over it on Metal2. WINDOW is the box of their
# differences from the mirror, the Metal2 one setting all four edges.

SHAPES = [
    ("prBoundary", (0.00, 0.00, 2.40, 1.60)),
    ("Activ",      (0.20, 0.20, 0.50, 0.90)),
    ("Activ",      (1.90, 0.20, 2.20, 0.90)),
    ("Activ",      (0.80, 1.00, 0.95, 1.40)),
    ("Activ",      (1.45, 1.00, 1.60, 1.40)),
    ("GatPoly",    (0.10, 0.50, 1.00, 0.63)),
    ("GatPoly",    (1.40, 0.50, 2.30, 0.63)),
    ("Cont",       (0.27, 0.27, 0.43, 0.43)),
    ("Cont",       (1.97, 0.27, 2.13, 0.43)),
    ("nSD",        (0.10, 0.10, 0.60, 1.00)),
    ("nSD",        (1.80, 0.10, 2.30, 1.00)),
    ("pSD",        (0.70, 0.95, 1.70, 1.50)),
    ("NWell",      (0.60, 0.95, 1.80, 1.60)),
    ("Metal1",     (0.25, 0.25, 0.45, 0.45)),
    ("Metal1",     (1.95, 0.25, 2.15, 0.45)),
    ("Metal1",     (0.60, 0.70, 1.00, 0.86)),
    ("Metal1",     (1.40, 0.70, 1.80, 0.86)),
    ("Metal1",     (1.00, 0.70, 1.30, 0.86)),
    ("Via1",       (1.16, 0.68, 1.35, 0.87)),
    ("Metal2",     (1.10, 0.66, 1.40, 0.90)),
    ("Metal2",     (0.30, 0.00, 0.50, 1.60)),
    ("Metal2",     (1.90, 0.00, 2.10, 1.60)),
]

LABELS = [
    ("Metal2", "BL",  0.40, 0.05),
    ("Metal2", "BLB", 2.00, 0.05),
    ("Metal1", "Q",   0.70, 0.78),
    ("Metal1", "QB",  1.70, 0.78),
    ("Metal1", "WL",  0.05, 1.55),
    ("Metal1", "WL",  2.35, 1.55),
    ("Metal1", "VDD", 1.20, 1.50),
    ("Metal1", "VSS", 0.35, 0.35),
    ("Metal1", "VSS", 2.05, 0.35),
]


@pytest.fixture
def draw(tmp_path, kit):
    def write(shapes=SHAPES, labels=LABELS, cell="bitcell"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        for name, box in shapes:
            top.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(*box))
        for name, text, x, y in labels:
            top.shapes(layout.layer(*kit.layer(name, "text"))).insert(
                db.DText(text, db.DTrans(db.DVector(x, y))))
        path = tmp_path / "features_bitcell.gds"
        layout.write(str(path))
        return path
    return write


def layers_of(findings):
    return {finding.layer for finding in findings}


def labels_of(findings):
    return {finding.label for finding in findings if finding.kind == "label"}


def replaced(items, old, new):
    assert old in items
    return [new if item == old else item for item in items]


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------

def test_symmetric_cell_passes(draw, kit):
    assert mirror_findings(draw(), window=WINDOW, kit=kit) == []


def test_symmetric_cell_without_boundary_passes(draw, kit):
    shapes = [shape for shape in SHAPES if shape[0] != "prBoundary"]
    assert mirror_findings(draw(shapes), window=WINDOW, kit=kit) == []


def test_crossing_needs_the_window(draw, kit):
    assert layers_of(mirror_findings(draw(), kit=kit)) == {"Metal1", "Via1", "Metal2"}


@pytest.mark.parametrize("old, new", [
    (("Activ", (0.20, 0.20, 0.50, 0.90)), ("Activ", (0.20, 0.20, 0.505, 0.90))),
    (("Activ", (1.90, 0.20, 2.20, 0.90)), ("Activ", (1.895, 0.20, 2.20, 0.90))),
])
def test_pull_down_5nm_wider_fails(draw, kit, old, new):
    findings = mirror_findings(draw(replaced(SHAPES, old, new)), window=WINDOW, kit=kit)
    assert layers_of(findings) == {"Activ"}
    assert findings[0].area.m_as("um**2") == pytest.approx(2 * 0.005 * 0.70)


def test_metal2_inside_window_passes(draw, kit):
    shapes = SHAPES + [("Metal2", (1.02, 0.67, 1.08, 0.70))]
    assert mirror_findings(draw(shapes), window=WINDOW, kit=kit) == []


def test_metal2_across_window_edge_fails(draw, kit):
    shapes = SHAPES + [("Metal2", (0.90, 0.62, 1.05, 0.70))]
    assert layers_of(mirror_findings(draw(shapes), window=WINDOW, kit=kit)) == {"Metal2"}


def test_activ_inside_window_fails(draw, kit):
    shapes = SHAPES + [("Activ", (1.02, 0.67, 1.08, 0.70))]
    assert layers_of(mirror_findings(draw(shapes), window=WINDOW, kit=kit)) == {"Activ"}


# ----------------------------------------------------------------------
# Crossing window
# ----------------------------------------------------------------------

def grown(window, side, amount):
    """window with one side moved outwards by amount um."""
    x1, y1, x2, y2 = window
    return {"left":   (round(x1 - amount, 6), y1, x2, y2),
            "bottom": (x1, round(y1 - amount, 6), x2, y2),
            "right":  (x1, y1, round(x2 + amount, 6), y2),
            "top":    (x1, y1, x2, round(y2 + amount, 6))}[side]


SIDES = ("left", "bottom", "right", "top")


def test_window_off_the_centre_line(draw, kit):
    with pytest.raises(FeatureError, match="does not cross the centre line"):
        mirror_findings(draw(), window=(0.2, 0.6, 1.1, 0.95), kit=kit)


@pytest.mark.parametrize("window, message", [
    ((1.00, 0.66, 1.40),                   "not four numbers"),
    ((1.00, 0.66, 1.40, 0.90, 0.0),        "not four numbers"),
    (("1.00", "0.66", "1.40", "0.90"),     "not four numbers"),
    ((1.00, 0.66, 1.40, float("nan")),     "not four numbers"),
    ((1.00, 0.66, float("inf"), 0.90),     "not four numbers"),
    ((1.00, 0.66, 1.40, None),             "not four numbers"),
    ((True, 0.66, 1.40, 0.90),             "not four numbers"),
    (1.00,                                 "not four numbers"),
    ((1.00, 0.66, 1.00, 0.90),             "has no area"),
    ((1.00, 0.66, 1.40, 0.66),             "has no area"),
    ((1.40, 0.66, 1.00, 0.90),             "has no area"),
    ((1.00, 0.66, 1.40, 0.9005),           "off the 0.001 um database grid"),
    ((-0.001, 0.66, 1.40, 0.90),           "does not lie inside"),
    ((1.00, -0.001, 1.40, 0.90),           "does not lie inside"),
    ((1.00, 0.66, 2.401, 0.90),            "does not lie inside"),
    ((1.00, 0.66, 1.40, 1.601),            "does not lie inside"),
    ((-0.04, -0.04, 2.44, 1.64),           "does not lie inside"),
])
def test_unfit_window_is_refused(draw, kit, window, message):
    with pytest.raises(FeatureError, match=message):
        mirror_findings(draw(), window=window, kit=kit)


def test_window_on_the_cell_edges_is_not_refused(draw, kit):
    findings = mirror_findings(draw(), window=(0.0, 0.0, 2.4, 1.6), kit=kit)
    assert {finding.kind for finding in findings} == {"slack"}
    assert len(findings) == 4


@pytest.mark.parametrize("amount", [0.001, 0.005, 0.040])
@pytest.mark.parametrize("side", SIDES)
def test_window_with_slack_fails(draw, kit, side, amount):
    window = grown(WINDOW, side, amount)
    findings = mirror_findings(draw(), window=window, kit=kit)
    assert [(finding.layer, finding.kind) for finding in findings] == [("window", "slack")]
    assert findings[0].detail == f"{side} edge lies {amount:.3f} um beyond the crossing"
    x1, y1, x2, y2 = window
    strip = {"left":   (x1, y1, WINDOW[0], y2),
             "bottom": (x1, y1, x2, WINDOW[1]),
             "right":  (WINDOW[2], y1, x2, y2),
             "top":    (x1, WINDOW[3], x2, y2)}[side]
    assert findings[0].location == pytest.approx(strip, abs=0.0005)


def test_slack_on_two_sides_gives_two_findings(draw, kit):
    window = grown(grown(WINDOW, "left", 0.005), "top", 0.010)
    details = [finding.detail for finding in mirror_findings(draw(), window=window, kit=kit)]
    assert details == ["left edge lies 0.005 um beyond the crossing",
                       "top edge lies 0.010 um beyond the crossing"]


@pytest.mark.parametrize("side, layers", [
    ("left",   {"Metal1", "Metal2"}),
    ("bottom", {"Metal2"}),
    ("right",  {"Metal1", "Metal2"}),
    ("top",    {"Metal2"}),
])
def test_window_short_of_the_crossing_fails(draw, kit, side, layers):
    findings = mirror_findings(draw(), window=grown(WINDOW, side, -0.005), kit=kit)
    assert layers_of(findings) == layers


def test_window_over_a_symmetric_cell_fails(draw, kit):
    crossing = [("Metal1", (1.00, 0.70, 1.30, 0.86)), ("Via1", (1.16, 0.68, 1.35, 0.87)),
                ("Metal2", (1.10, 0.66, 1.40, 0.90))]
    shapes = [shape for shape in SHAPES if shape not in crossing]
    assert len(shapes) == len(SHAPES) - 3
    assert mirror_findings(draw(shapes), kit=kit) == []
    findings = mirror_findings(draw(shapes), window=WINDOW, kit=kit)
    assert [finding.detail for finding in findings] == ["the window excuses no metal or via difference"]


def test_cell_without_activ_fails(draw, kit):
    shapes = [shape for shape in SHAPES if shape[0] != "Activ"]
    findings = mirror_findings(draw(shapes), window=WINDOW, kit=kit)
    assert [finding.detail for finding in findings] == ["no shapes, nothing to compare"]


# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

def test_moved_blb_fails(draw, kit):
    labels = replaced(LABELS, ("Metal2", "BLB", 2.00, 0.05), ("Metal2", "BLB", 2.005, 0.05))
    assert labels_of(mirror_findings(draw(labels=labels), window=WINDOW, kit=kit)) == {"BL", "BLB"}


def test_unswapped_pair_fails(draw, kit):
    labels = replaced(LABELS, ("Metal1", "QB", 1.70, 0.78), ("Metal1", "Q", 1.70, 0.78))
    findings = mirror_findings(draw(labels=labels), window=WINDOW, kit=kit)
    assert labels_of(findings) == {"Q", "QB"}


def test_label_on_other_layer_fails(draw, kit):
    labels = replaced(LABELS, ("Metal2", "BLB", 2.00, 0.05), ("Metal1", "BLB", 2.00, 0.05))
    assert labels_of(mirror_findings(draw(labels=labels), window=WINDOW, kit=kit)) == {"BL", "BLB"}


def test_lone_word_line_label_fails(draw, kit):
    labels = [label for label in LABELS if label != ("Metal1", "WL", 2.35, 1.55)]
    assert labels_of(mirror_findings(draw(labels=labels), window=WINDOW, kit=kit)) == {"WL"}


def test_missing_port_label_fails(draw, kit):
    labels = [label for label in LABELS if label[1] != "VDD"]
    findings = mirror_findings(draw(labels=labels), window=WINDOW, kit=kit)
    assert [finding.detail for finding in findings] == ["no VDD label on any metal text layer"]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run(arguments):
    with pytest.raises(SystemExit) as stop:
        features.main([str(argument) for argument in arguments])
    return stop.value.code


def test_command_passes(draw, capsys):
    assert run(["mirror", draw(), "--window", "1.0,0.66,1.4,0.9"]) == 0
    assert "PASS" in capsys.readouterr().out


def test_command_reports_findings(draw, capsys):
    shapes = replaced(SHAPES, ("Activ", (0.20, 0.20, 0.50, 0.90)), ("Activ", (0.20, 0.20, 0.505, 0.90)))
    assert run(["mirror", draw(shapes), "--window", "1.0,0.66,1.4,0.9"]) == 1
    assert "Activ" in capsys.readouterr().out


def test_command_refuses_an_unfit_window(draw, capsys):
    assert run(["mirror", draw(), "--window", "1.0,0.66,1.0,0.9"]) == 2
    assert "has no area" in capsys.readouterr().err


def test_command_missing_gds(tmp_path, capsys):
    assert run(["mirror", tmp_path / "features_absent.gds"]) == 2
    assert "no such layout file" in capsys.readouterr().err


def test_command_unreadable_gds(tmp_path, capsys):
    path = tmp_path / "features_garbled.gds"
    path.write_bytes(b"not a stream file")
    assert run(["mirror", path]) == 2
    assert "not readable" in capsys.readouterr().err


def test_command_cell_absent(draw, capsys):
    assert run(["mirror", draw(cell="precharge")]) == 2
    assert "no cell bitcell" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Drawn bitcell and its geometry record
# ----------------------------------------------------------------------
# The generator used to report a band across the whole cell, from the
# crossing's bottom to 35 nm above its top, which hid any one-sided metal
# beside the bitlines.

OLD_BAND_RISE = 0.035


def old_band(geometry):
    return (0.0, geometry.crossing_window[1], geometry.width, geometry.crossing_window[3] + OLD_BAND_RISE)


@pytest.fixture
def built(tmp_path, kit):
    """Writes the drawn bitcell, with extra boxes, and its geometry record."""
    def write(extra=()):
        canvas, geometry = draw_bitcell(kit, read_record().bitcell)
        for layer, box in extra:
            canvas.box(layer, *box)
        gds = tmp_path / "bitcell.gds"
        canvas.write(gds)
        record = tmp_path / "bitcell.json"
        record.write_text(json.dumps(asdict(geometry), indent=2) + "\n")
        return gds, record, geometry
    return write


def with_window(record, window):
    """A copy of a geometry record that reports another window."""
    data = json.loads(record.read_text())
    data["crossing_window"] = window
    path = record.with_name("bitcell_changed.json")
    path.write_text(json.dumps(data))
    return path


def test_generator_window_passes(built, kit):
    gds, _, geometry = built()
    assert mirror_findings(gds, window=geometry.crossing_window, kit=kit) == []


def test_old_band_is_caught(built, kit):
    gds, _, geometry = built()
    findings = mirror_findings(gds, window=old_band(geometry), kit=kit)
    assert {finding.layer for finding in findings} == {"window"}
    assert {finding.detail.split()[0] for finding in findings} == {"left", "right", "top"}


@pytest.mark.parametrize("side", ["BL", "BLB"])
def test_one_sided_bitline_stub_fails(built, kit, side):
    _, _, geometry = built()
    bitline_right = geometry.bitline_x + geometry.bitline_width
    stub = (bitline_right, 0.80, bitline_right + 0.10, 1.00)
    if side == "BLB":
        stub = (geometry.width - stub[2], stub[1], geometry.width - stub[0], stub[3])
    band = old_band(geometry)
    assert band[1] < stub[1] < stub[3] < band[3]

    gds, _, geometry = built([("Metal2", stub)])
    findings = mirror_findings(gds, window=geometry.crossing_window, kit=kit)
    assert [finding.layer for finding in findings] == ["Metal2"]
    left = min(stub[0], geometry.width - stub[2])
    expected = (left, stub[1], geometry.width - left, stub[3])
    assert findings[0].location == pytest.approx(expected, abs=0.0005)
    assert findings[0].area.m_as("um**2") == pytest.approx(2 * 0.10 * 0.20)


def test_command_generator_record_passes(built, capsys):
    gds, record, _ = built()
    assert run(["mirror", gds, "--geometry", record]) == 0
    assert "PASS" in capsys.readouterr().out


def test_command_refuses_a_window_beside_a_record(built, capsys):
    gds, record, _ = built()
    assert run(["mirror", gds, "--geometry", record, "--window", "0,0,3.67,2.455"]) == 2
    assert "not allowed with argument" in capsys.readouterr().err


@pytest.mark.parametrize("side", SIDES)
def test_command_catches_a_40nm_larger_window(built, capsys, side):
    gds, record, geometry = built()
    window = grown(geometry.crossing_window, side, 0.040)
    assert run(["mirror", gds, "--geometry", with_window(record, window)]) == 1
    output = capsys.readouterr().out
    assert f"{side} edge lies 0.040 um beyond the crossing" in output
    assert "FAIL  1 finding" in output


def test_command_refuses_five_numbers(built, capsys):
    gds, record, geometry = built()
    window = list(geometry.crossing_window) + [0.0]
    assert run(["mirror", gds, "--geometry", with_window(record, window)]) == 2
    assert "not four numbers" in capsys.readouterr().err


@pytest.mark.parametrize("flat", ["width", "height"])
def test_command_refuses_zero_area(built, capsys, flat):
    gds, record, geometry = built()
    x1, y1, x2, y2 = geometry.crossing_window
    window = (x1, y1, x1, y2) if flat == "width" else (x1, y1, x2, y1)
    assert run(["mirror", gds, "--geometry", with_window(record, window)]) == 2
    assert "has no area" in capsys.readouterr().err


def test_command_refuses_a_window_larger_than_the_cell(built, capsys):
    gds, record, geometry = built()
    window = (-0.04, -0.04, geometry.width + 0.04, geometry.height + 0.04)
    assert run(["mirror", gds, "--geometry", with_window(record, window)]) == 2
    assert "does not lie inside" in capsys.readouterr().err


def test_command_refuses_a_missing_record(built, capsys, tmp_path):
    gds, _, _ = built()
    assert run(["mirror", gds, "--geometry", tmp_path / "absent.json"]) == 2
    assert "no geometry record" in capsys.readouterr().err


@pytest.mark.parametrize("content", [
    '{"width": 3.67, "height": 2.455}',
    '{"crossing_window": null}',
    '[0.695, 0.68, 2.975, 1.29]',
])
def test_command_refuses_a_record_without_window(built, capsys, content):
    gds, record, _ = built()
    record.write_text(content)
    assert run(["mirror", gds, "--geometry", record]) == 2
    assert "no crossing_window" in capsys.readouterr().err


def test_command_refuses_a_garbled_record(built, capsys):
    gds, record, _ = built()
    record.write_text('{"crossing_window": [0.695, 0.68,')
    assert run(["mirror", gds, "--geometry", record]) == 2
    assert "no geometry record" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Synthetic column: capacitor stack and ties
# ----------------------------------------------------------------------
# Four 1 um MIM squares stacked along y, each on its own Metal5 plate under
# its own TopMetal1. A TopVia1 ties the top plate of each end square to its
# Metal5, which makes it a dummy; the two squares between are the halves.
# Beside the stack, an n-well holds P+ active and a contacted n-tap, and
# N+ active outside it has a contacted substrate tie.

MIM_BOTTOMS = {"XCDB": 1.0, "XCT": 3.5, "XCC": 6.0, "XCDT": 8.5}
DUMMIES     = ("XCDB", "XCDT")


def plate(name, side=1.0):
    bottom = MIM_BOTTOMS[name]
    shapes = [
        ("MIM",       (1.0, bottom, 2.0, round(bottom + side, 3))),
        ("Vmim",      (1.3, bottom + 0.3, 1.7, bottom + 0.7)),
        ("Metal5",    (0.6, bottom - 0.4, 2.4, bottom + 1.4)),
        ("TopMetal1", (0.65, bottom - 0.1, 2.1, bottom + 1.1)),
    ]
    if name in DUMMIES:
        shapes.append(("TopVia1", (0.7, bottom + 0.3, 0.9, bottom + 0.7)))
    return shapes


TIES = [
    ("NWell", (2.8, 1.0, 3.8, 3.0)),
    ("Activ", (3.0, 1.2, 3.2, 1.8)),
    ("pSD",   (2.9, 1.1, 3.3, 1.9)),
    ("Activ", (3.3, 2.4, 3.6, 2.7)),
    ("Cont",  (3.4, 2.5, 3.5, 2.6)),
    ("Activ", (3.0, 4.0, 3.3, 4.5)),
    ("Activ", (3.0, 5.0, 3.3, 5.3)),
    ("pSD",   (2.9, 4.9, 3.4, 5.4)),
    ("Cont",  (3.1, 5.1, 3.2, 5.2)),
]

N_TAP     = [("Activ", (3.3, 2.4, 3.6, 2.7)), ("Cont", (3.4, 2.5, 3.5, 2.6))]
P_TIE_CUT = ("Cont", (3.1, 5.1, 3.2, 5.2))


def column_shapes(sides=None, without=()):
    sides = sides or {}
    shapes = [("prBoundary", (0.0, 0.0, 4.0, 10.5))] + TIES
    for name in MIM_BOTTOMS:
        if name not in without:
            shapes += plate(name, sides.get(name, 1.0))
    return shapes


def kinds_of(findings):
    return sorted(finding.kind for finding in findings)


def test_equal_halves_pass(draw, kit):
    assert features.column_findings(draw(column_shapes(), [], cell="column16"), kit=kit) == []


@pytest.mark.parametrize("larger", ["XCT", "XCC"])
def test_halves_1p1_percent_apart_fail(draw, kit, larger):
    findings = features.column_findings(draw(column_shapes({larger: 1.011}), [], cell="column16"), kit=kit)
    assert kinds_of(findings) == ["match"]
    assert "1.10 %" in findings[0].detail


@pytest.mark.parametrize("larger", ["XCT", "XCC"])
@pytest.mark.parametrize("side", [1.009, 1.010])
def test_halves_up_to_1_percent_apart_pass(draw, kit, larger, side):
    assert features.column_findings(draw(column_shapes({larger: side}), [], cell="column16"), kit=kit) == []


@pytest.mark.parametrize("missing, end", [("XCDB", "below"), ("XCDT", "above")])
def test_missing_dummy_fails(draw, kit, missing, end):
    findings = features.column_findings(draw(column_shapes(without=(missing,)), [], cell="column16"), kit=kit)
    assert [finding.detail for finding in findings] == [f"no dummy MIM plate {end} the capacitor halves"]


def test_untied_dummy_counts_as_a_third_half(draw, kit):
    tie = next(shape for shape in plate("XCDT") if shape[0] == "TopVia1")
    shapes = [shape for shape in column_shapes() if shape != tie]
    findings = features.column_findings(draw(shapes, [], cell="column16"), kit=kit)
    assert [finding.detail for finding in findings] == ["3 capacitor halves, 2 expected"]


def test_mim_off_its_metal5_is_reported(draw, kit):
    bottom_plate = next(shape for shape in plate("XCDT") if shape[0] == "Metal5")
    shapes = [shape for shape in column_shapes() if shape != bottom_plate]
    findings = features.column_findings(draw(shapes, [], cell="column16"), kit=kit)
    assert kinds_of(findings) == ["dummy", "plate"]


@pytest.mark.parametrize("removed", [N_TAP, N_TAP[1:]], ids=["no tap", "tap without contact"])
def test_well_without_tap_fails(draw, kit, removed):
    shapes = [shape for shape in column_shapes() if shape not in removed]
    findings = features.column_findings(draw(shapes, [], cell="column16"), kit=kit)
    assert [(finding.layer, finding.kind) for finding in findings] == [("NWell", "tie")]


def test_substrate_without_tie_fails(draw, kit):
    shapes = [shape for shape in column_shapes() if shape != P_TIE_CUT]
    findings = features.column_findings(draw(shapes, [], cell="column16"), kit=kit)
    assert [(finding.layer, finding.kind) for finding in findings] == [("Substrate", "tie")]


def test_command_column_passes(draw, capsys):
    assert run(["column", draw(column_shapes(), [], cell="column16")]) == 0
    assert "PASS" in capsys.readouterr().out


def test_command_column_reports_findings(draw, capsys):
    assert run(["column", draw(column_shapes({"XCT": 1.011}), [], cell="column16")]) == 1
    assert "FAIL  1 finding" in capsys.readouterr().out


def test_command_column_missing_gds(tmp_path, capsys):
    assert run(["column", tmp_path / "features_absent.gds"]) == 2
    assert "no such layout file" in capsys.readouterr().err


def test_command_column_unreadable_gds(tmp_path, capsys):
    path = tmp_path / "features_garbled.gds"
    path.write_bytes(b"not a stream file")
    assert run(["column", path]) == 2
    assert "not readable" in capsys.readouterr().err


def test_command_column_without_mim(draw, capsys):
    shapes = [shape for shape in column_shapes() if shape[0] != "MIM"]
    assert run(["column", draw(shapes, [], cell="column16")]) == 2
    assert "holds no MIM" in capsys.readouterr().err
