# ======================================================================
# test_features.py   mirror-symmetry check on synthetic bitcells
# ======================================================================

import klayout.db as db
import pytest

from lerassist.checks import features
from lerassist.checks.features import FeatureError, mirror_findings
from lerassist.kit import load_kit

WINDOW = (0.95, 0.60, 1.45, 0.95)

# ----------------------------------------------------------------------
# Synthetic bitcell
# ----------------------------------------------------------------------
# 2.4 by 1.6 um, centre line at x = 1.2 um. The Q strap crosses the centre
# line on Metal1 and QB passes over it on Metal2, both inside WINDOW.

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


@pytest.fixture(scope="module")
def kit():
    return load_kit()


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
    shapes = SHAPES + [("Metal2", (1.00, 0.62, 1.10, 0.69))]
    assert mirror_findings(draw(shapes), window=WINDOW, kit=kit) == []


def test_metal2_across_window_edge_fails(draw, kit):
    shapes = SHAPES + [("Metal2", (0.90, 0.62, 1.10, 0.69))]
    assert layers_of(mirror_findings(draw(shapes), window=WINDOW, kit=kit)) == {"Metal2"}


def test_activ_inside_window_fails(draw, kit):
    shapes = SHAPES + [("Activ", (1.00, 0.62, 1.10, 0.69))]
    assert layers_of(mirror_findings(draw(shapes), window=WINDOW, kit=kit)) == {"Activ"}


def test_window_off_the_centre_line(draw, kit):
    with pytest.raises(FeatureError, match="does not cross the centre line"):
        mirror_findings(draw(), window=(0.2, 0.6, 1.1, 0.95), kit=kit)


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
    assert run(["mirror", draw(), "--window", "0.95,0.6,1.45,0.95"]) == 0
    assert "PASS" in capsys.readouterr().out


def test_command_reports_findings(draw, capsys):
    shapes = replaced(SHAPES, ("Activ", (0.20, 0.20, 0.50, 0.90)), ("Activ", (0.20, 0.20, 0.505, 0.90)))
    assert run(["mirror", draw(shapes), "--window", "0.95,0.6,1.45,0.95"]) == 1
    assert "Activ" in capsys.readouterr().out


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
