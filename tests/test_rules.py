# ======================================================================
# test_rules.py   own wide-line spacing measurement
# ======================================================================

import math

import klayout.db as db
import pytest

from lerassist.checks import rules
from lerassist.checks.rules import RuleError, wide_space_findings, wide_space_rules

STEP   = 0.005


def rule_of(kit, name, layer):
    return next(rule for rule in wide_space_rules(kit) if rule.name == name and rule.layer == layer)


CASES = [(name, layer) for name, layers in rules.WIDE_SPACE_RULES for layer in layers]


def draw_pair(path, kit, layer, wide, space, run, wide_first=True, other=None):
    """A line `wide` um wide and `run` um long beside a longer line, `space` um apart.

    The other line is narrower than any width rule of its layer unless given.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    index = layout.layer(*kit.layer(layer))
    other = other if other is not None else round(wide * 0.6 / STEP) * STEP
    if wide_first:
        boxes = [(0.0, 1.0, wide, 1.0 + run), (wide + space, 0.0, wide + space + other, run + 2.0)]
    else:
        boxes = [(0.0, 0.0, other, run + 2.0), (other + space, 1.0, other + space + wide, 1.0 + run)]
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------
# Limits on each layer class
# ----------------------------------------------------------------------

@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("name, layer", CASES)
def test_space_just_below_fails_and_at_the_rule_passes(tmp_path, kit, name, layer, wide_first):
    rule = rule_of(kit, name, layer)
    wide, run = rule.width + STEP, rule.run + STEP

    close = draw_pair(tmp_path / "close.gds", kit, layer, wide, rule.space - STEP, run, wide_first)
    findings = wide_space_findings(close, kit=kit)
    assert {(finding.rule, finding.layer) for finding in findings} >= {(name, layer)}
    assert all(finding.space == pytest.approx(rule.space - STEP) for finding in findings)

    legal = draw_pair(tmp_path / "legal.gds", kit, layer, wide, rule.space, run, wide_first)
    assert [finding for finding in wide_space_findings(legal, kit=kit) if finding.rule == name] == []


@pytest.mark.parametrize("name, layer", CASES)
def test_line_at_the_width_rule_is_not_wide(tmp_path, kit, name, layer):
    rule = rule_of(kit, name, layer)
    at_rule = draw_pair(tmp_path / "at.gds", kit, layer, rule.width, rule.space - STEP, rule.run + STEP)
    assert [finding for finding in wide_space_findings(at_rule, kit=kit) if finding.rule == name] == []
    wider = draw_pair(tmp_path / "wider.gds", kit, layer, rule.width + STEP, rule.space - STEP, rule.run + STEP)
    assert [finding.rule for finding in wide_space_findings(wider, kit=kit)].count(name) >= 1


@pytest.mark.parametrize("name, layer", CASES)
def test_run_at_the_run_rule_passes(tmp_path, kit, name, layer):
    rule = rule_of(kit, name, layer)
    at_rule = draw_pair(tmp_path / "at.gds", kit, layer, rule.width + STEP, rule.space - STEP, rule.run)
    assert [finding for finding in wide_space_findings(at_rule, kit=kit) if finding.rule == name] == []
    longer = draw_pair(tmp_path / "longer.gds", kit, layer, rule.width + STEP, rule.space - STEP, rule.run + STEP)
    assert [finding.rule for finding in wide_space_findings(longer, kit=kit)].count(name) >= 1


@pytest.mark.parametrize("name, layer", CASES)
def test_two_wide_lines_are_measured(tmp_path, kit, name, layer):
    rule = rule_of(kit, name, layer)
    wide, run = rule.width + STEP, rule.run + STEP
    close = draw_pair(tmp_path / "close.gds", kit, layer, wide, rule.space - STEP, run, other=wide)
    assert [finding.rule for finding in wide_space_findings(close, kit=kit)].count(name) >= 1
    legal = draw_pair(tmp_path / "legal.gds", kit, layer, wide, rule.space, run, other=wide)
    assert [finding for finding in wide_space_findings(legal, kit=kit) if finding.rule == name] == []


def test_rule_values_come_from_the_kit(kit):
    metal1 = rule_of(kit, "M1.e", "Metal1")
    assert (metal1.space, metal1.width, metal1.run) == pytest.approx((0.22, 0.30, 1.0))
    metal3 = rule_of(kit, "Mn.e", "Metal3")
    assert (metal3.space, metal3.width, metal3.run) == pytest.approx((0.24, 0.39, 1.0))
    top = rule_of(kit, "TM2.bR", "TopMetal2")
    assert (top.space, top.width, top.run) == pytest.approx((5.0, 5.0, 50.0))


def test_finding_location_is_the_gap(tmp_path, kit):
    rule = rule_of(kit, "M1.e", "Metal1")
    wide, space, run = rule.width + STEP, rule.space - STEP, rule.run + STEP
    findings = wide_space_findings(draw_pair(tmp_path / "gap.gds", kit, "Metal1", wide, space, run), kit=kit)
    x1, y1, x2, y2 = findings[0].location
    assert (x1, x2) == pytest.approx((wide, wide + space))

    # The measure is Euclidean, so the other line's edge counts as far as it
    # lies within the rule's space of the wide line's corners.
    reach = math.sqrt(rule.space ** 2 - space ** 2)
    assert (y1, y2) == pytest.approx((1.0 - reach, 1.0 + run + reach), abs=0.0015)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, kit):
    with pytest.raises(RuleError, match="no such layout file"):
        wide_space_findings(tmp_path / "absent.gds", kit=kit)


def test_unreadable_gds_fails(tmp_path, kit):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(RuleError, match="not readable"):
        wide_space_findings(path, kit=kit)


def test_cell_without_metal_fails(tmp_path, kit):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(*kit.layer("Activ"))).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(RuleError, match="nothing to check"):
        wide_space_findings(path, kit=kit)


def run(arguments):
    with pytest.raises(SystemExit) as stop:
        rules.main([str(argument) for argument in arguments])
    return stop.value.code


def test_command_exit_codes(tmp_path, kit, capsys):
    rule = rule_of(kit, "Mn.e", "Metal2")
    legal = draw_pair(tmp_path / "legal.gds", kit, "Metal2", rule.width + STEP, rule.space, rule.run + STEP)
    close = draw_pair(tmp_path / "close.gds", kit, "Metal2", rule.width + STEP, rule.space - STEP, rule.run + STEP)
    assert run(["wide-space", legal]) == 0
    assert run(["wide-space", legal, close]) == 1
    assert "Mn.e" in capsys.readouterr().out
    assert run(["wide-space", legal, tmp_path / "absent.gds"]) == 2
    assert "no such layout file" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Substrate-tie distance
# ----------------------------------------------------------------------

def draw_tie_and_device(path, kit, distance, tie=True, well_over_device=False):
    """A contacted p-tap at the origin and an N+ active strip whose far edge lies `distance` um away."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ties")

    def box(layer, *corners):
        top.shapes(layout.layer(*kit.layer(layer))).insert(db.DBox(*corners))

    if tie:
        box("Activ", 0.0, 0.0, 0.5, 0.5)
        box("pSD", -0.1, -0.1, 0.6, 0.6)
        box("Cont", 0.17, 0.17, 0.33, 0.33)
    box("Activ", 1.5, 0.0, 0.5 + distance, 0.5)
    if well_over_device:
        box("NWell", 1.0, -1.0, distance + 2.0, 1.5)
    layout.write(str(path))
    return path


def test_n_plus_just_inside_lu_b_passes(tmp_path, kit):
    assert rules.tie_distance_findings(draw_tie_and_device(tmp_path / "in.gds", kit, 19.9), kit=kit) == []


def test_n_plus_just_past_lu_b_fails_at_its_far_end(tmp_path, kit):
    findings = rules.tie_distance_findings(draw_tie_and_device(tmp_path / "out.gds", kit, 20.1), kit=kit)
    assert [finding.rule for finding in findings] == ["LU.b"]
    x1, y1, x2, y2 = findings[0].location
    assert (x1, x2) == pytest.approx((20.5, 20.6), abs=0.002)


def test_n_plus_inside_a_well_is_not_judged(tmp_path, kit):
    path = draw_tie_and_device(tmp_path / "well.gds", kit, 30.0, well_over_device=True)
    assert rules.tie_distance_findings(path, kit=kit) == []


def test_layout_without_a_tie_fails(tmp_path, kit):
    with pytest.raises(RuleError, match="no substrate tie"):
        rules.tie_distance_findings(draw_tie_and_device(tmp_path / "none.gds", kit, 5.0, tie=False), kit=kit)


def test_uncontacted_p_plus_is_no_tie(tmp_path, kit):
    path = draw_tie_and_device(tmp_path / "bare.gds", kit, 5.0)
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*kit.layer("Cont")))
    layout.write(str(path))
    with pytest.raises(RuleError, match="no substrate tie"):
        rules.tie_distance_findings(path, kit=kit)


def test_lu_b_command_exit_codes(tmp_path, kit, capsys):
    inside = draw_tie_and_device(tmp_path / "in.gds", kit, 19.9)
    outside = draw_tie_and_device(tmp_path / "out.gds", kit, 20.1)
    assert run(["lu-b", inside]) == 0
    assert run(["lu-b", inside, outside]) == 1
    assert "LU.b" in capsys.readouterr().out
    assert run(["lu-b", tmp_path / "absent.gds"]) == 2
