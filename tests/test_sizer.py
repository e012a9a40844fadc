# ======================================================================
# test_sizer.py   assist sizer rules, record writer and size command
# ======================================================================

import math
import os
from pathlib import Path
from types import SimpleNamespace

import pytest
from click.testing import CliRunner

from lerassist.cli import main
from lerassist.kit import load_kit
from lerassist.netlist import column16_cells
from lerassist.record import RecordError, read_record, record_text
from lerassist.sizing.sizer import (LABELS, TRIGGERS, AssistStage, Edge, Margins, Overlap, Point, SizerError,
                                    Trigger, Window, centre_side, depth_range, least_met, margins, node_worst,
                                    overlap_met, overlap_worst, relation_side, release_met, resized, Scratch,
                                    grid_crossing, schematic_cells, trigger_choice, trigger_of, walk, window,
                                    with_side)
from lerassist.spec import DEFAULT_LIMITS, read_spec

PROJECT = Path(__file__).resolve().parents[1]
RECORD  = PROJECT / "designs" / "column16.toml"
COMMAND = "lerassist size --vdd 0.9 --rows 16 --corners tt,ss,ff,sf,fs"

SHALLOW_CORNER = SimpleNamespace(name="tt_cmin_125")
DEEP_CORNERS   = (SimpleNamespace(name="ff_m40"), SimpleNamespace(name="ff_125"))
WINDOW         = Window(shallow = Edge("nbl_depth", (SHALLOW_CORNER,), 0.9, -100.0),
                        deep    = Edge("nbl_floor", DEEP_CORNERS, 1.32, -300.0))


def depths(*values):
    """Depths as given, and floors 10 mV below them."""
    figures = {f"depth_{label}_mv": value for label, value in zip(LABELS, values)}
    figures.update({f"floor_{label}_mv": value - 10.0 for label, value in zip(LABELS, values)})
    return figures


def nodes(worst):
    return {"node_t_mv": 2.0, "node_c_mv": worst, "node_late_t_mv": -3.0, "node_late_c_mv": 1.5}


def overlaps(*values, residual=40.0):
    figures = {f"overlap_{label}_ps": value for label, value in zip(LABELS, values)}
    figures.update({f"residual_{label}_mv": residual for label in LABELS})
    return figures


def linear_margins(shallow_slope, deep_slope, shallow_zero, deep_zero):
    """Shallow margin rising from shallow_zero and deep margin falling to deep_zero, in mV against um."""
    def shallow(side):
        return shallow_slope * (side - shallow_zero)

    def deep(side):
        return deep_slope * (deep_zero - side)

    root = (shallow_slope * shallow_zero + deep_slope * deep_zero) / (shallow_slope + deep_slope)
    return shallow, deep, root


# ----------------------------------------------------------------------
# Margins to the depth window
# ----------------------------------------------------------------------

# The worst shallow run is -145.4 mV and the worst deep run -255.5 mV, each
# on a write other than the first, so that a swapped max or min is caught.
# The deep edge is judged on that run's floor, 10 mV lower.
RUNS = [
    (Point("shallow", SHALLOW_CORNER, 0.9, 1),     depths(-150.0, -145.4, -160.0, -170.0)),
    (Point("shallow", SHALLOW_CORNER, 0.9, 2),     depths(-180.0, -190.0, -175.0, -200.0)),
    (Point("deep",    DEEP_CORNERS[0], 1.32, 1),   depths(-240.0, -255.5, -250.0, -245.0)),
    (Point("deep",    DEEP_CORNERS[1], 1.32, 1),   depths(-230.0, -235.0, -250.0, -250.0)),
]


@pytest.mark.parametrize("runs", [RUNS, RUNS[::-1]], ids=["worst_first", "worst_last"])
def test_margins_take_the_worst_run_of_each_edge(runs):
    found = margins(WINDOW, runs)
    assert found.shallow_mv == pytest.approx(45.4)
    assert found.deep_mv == pytest.approx(34.5)
    assert (found.shallowest, found.deepest) == (pytest.approx(-145.4), pytest.approx(-265.5))
    assert found.shallow_at == "tt_cmin_125 0.9 V sample 1"
    assert found.deep_at == "ff_m40 1.32 V sample 1"
    assert found.smaller == pytest.approx(34.5)


@pytest.mark.parametrize("figures, message", [
    ({key: value for key, value in depths(-150.0, -160.0, -170.0, -180.0).items() if key != "depth_late_c_mv"},
     "printed no depth_late_c_mv"),
    (depths(-150.0, math.nan, -170.0, -180.0), "depth_c_mv = nan is not a number"),
    ({key: value for key, value in depths(-150.0, -160.0, -170.0, -180.0).items() if key != "floor_t_mv"},
     "printed no floor_t_mv"),
])
def test_margins_refuse_a_missing_or_nan_depth(figures, message):
    runs = [(RUNS[0][0], figures), *RUNS[1:]]
    with pytest.raises(SizerError, match=message):
        margins(WINDOW, runs)


def test_margins_need_a_deep_point():
    with pytest.raises(SizerError, match="both edges"):
        margins(WINDOW, RUNS[:2])


@pytest.mark.parametrize("values", [(-120.0, -200.0, -150.0, -180.0), (-180.0, -150.0, -200.0, -120.0)])
def test_depth_range_in_both_orders(values):
    assert depth_range(depths(*values), "tt_cmin_125 0.9 V") == (-120.0, -210.0)


# ----------------------------------------------------------------------
# Switch release
# ----------------------------------------------------------------------

# The limit is 2 % of VDD, 18 mV at 0.9 V, on the node's distance from ground.
@pytest.mark.parametrize("worst, met", [(17.9, True), (18.1, False), (-17.9, True), (-18.1, False)])
def test_release_just_inside_and_past_2_percent(worst, met):
    assert node_worst(nodes(worst), "ss_m40 0.9 V") == pytest.approx(abs(worst))
    assert release_met(nodes(worst), 0.9, "ss_m40 0.9 V") is met


def test_release_without_a_node_figure_fails():
    figures = nodes(5.0)
    del figures["node_late_t_mv"]
    with pytest.raises(SizerError, match="printed no node_late_t_mv"):
        release_met(figures, 0.9, "ss_m40 0.9 V")


# ----------------------------------------------------------------------
# Boost trigger
# ----------------------------------------------------------------------

SLOW  = SimpleNamespace(name="ss_m40")
FAST  = SimpleNamespace(name="ff_m40")
LIMIT = 500.0

# The worst overlap, 610.0 ps, is on the second write of a slow sample.
OVERLAP_RUNS = [
    (Point("trigger", FAST, 0.9, 1), overlaps(900.0, 880.0, 870.0, 860.0)),
    (Point("trigger", SLOW, 0.9, 3), overlaps(720.0, 610.0, 655.5, 700.0)),
    (Point("trigger", SLOW, 0.9, 4), overlaps(640.0, 630.0, 615.0, 700.0)),
]


@pytest.mark.parametrize("runs", [OVERLAP_RUNS, OVERLAP_RUNS[::-1]], ids=["worst_middle", "worst_reversed"])
def test_overlap_worst_takes_the_least_of_every_write(runs):
    assert overlap_worst(runs) == Overlap(610.0, "ss_m40 0.9 V sample 3, write c")


@pytest.mark.parametrize("figures, message", [
    ({key: value for key, value in overlaps(700.0, 700.0, 700.0, 700.0).items() if key != "overlap_late_c_ps"},
     "the write bench printed no overlap_late_c_ps"),
    (overlaps(700.0, math.nan, 700.0, 700.0), "overlap_c_ps = nan is not a number"),
    (overlaps(700.0, 700.0, math.inf, 700.0), "overlap_late_t_ps = inf is not a number"),
])
def test_overlap_missing_or_garbled_fails(figures, message):
    with pytest.raises(SizerError, match=message):
        overlap_worst([*OVERLAP_RUNS, (Point("trigger", SLOW, 0.9, 5), figures)])


@pytest.mark.parametrize("least, met", [(499.9, False), (500.0, True)])
def test_overlap_just_past_the_limit(least, met):
    found = overlap_worst([(Point("trigger", SLOW, 0.9, 1), overlaps(least, 800.0, 800.0, 800.0))])
    assert overlap_met(found, LIMIT) is met
    if met:
        assert trigger_choice([TRIGGERS[0]], [found], LIMIT) == TRIGGERS[0]
    else:
        with pytest.raises(SizerError, match="worst overlap is 499.9 ps against 500 ps"):
            trigger_choice([TRIGGERS[0]], [found], LIMIT)


def test_triggers_in_the_order_of_preference():
    assert [(each.stages, each.nmos_w, each.pmos_w) for each in TRIGGERS] == [
        (stages, nmos, pmos) for stages in (5, 3, 1) for nmos, pmos in ((1.0, 2.0), (1.5, 2.5))]


# The five-stage triggers miss, so three stages with the 1.0/2.0 um gate
# are chosen although 1.5/2.5 um also meets.
@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_most_stages_then_the_least_gate(reverse):
    def least(trigger):
        return 450.0 if trigger.stages == 5 else 560.0 + 10.0 * trigger.pmos_w

    candidates = list(TRIGGERS[::-1] if reverse else TRIGGERS)
    found = [Overlap(least(each), "ss_m40 0.9 V sample 1, write t") for each in candidates]
    assert trigger_choice(candidates, found, LIMIT) == Trigger(3, 1.0, 2.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_with_none_met_names_the_worst_overlap(reverse):
    candidates = [Trigger(5, 1.0, 2.0), Trigger(1, 1.5, 2.5)]
    found = [Overlap(320.5, "ss_m40 0.9 V sample 7, write late_t"), Overlap(480.0, "sf_m40 0.9 V sample 2, write c")]
    if reverse:
        candidates, found = candidates[::-1], found[::-1]
    with pytest.raises(SizerError, match=r"worst overlap is 320.5 ps against 500 ps, at ss_m40 0.9 V sample 7, "
                                         r"write late_t with 5 stages, sense 1/2 um"):
        trigger_choice(candidates, found, LIMIT)


def test_trigger_after_the_flip_is_refused():
    """A trigger that meets the 2 % residual only by firing after the cell has flipped (R1, T1) is refused.

    At 0.9 V its bitline is 10 mV above ground at boost start, inside 18 mV,
    but the boost starts 300 ps before the word line falls. A trigger that
    trips during the fight, 45 mV above ground, is chosen instead although
    it has fewer stages.
    """
    late  = (Point("trigger", SLOW, 0.9, 6), overlaps(300.0, 700.0, 640.0, 900.0, residual=10.0))
    fight = (Point("trigger", SLOW, 0.9, 6), overlaps(620.0, 760.0, 700.0, 950.0, residual=45.0))
    candidates = [Trigger(5, 1.0, 2.0), Trigger(3, 1.0, 2.0)]
    found = [overlap_worst([late]), overlap_worst([fight])]

    with pytest.raises(SizerError, match="worst overlap is 300.0 ps"):
        trigger_choice(candidates[:1], found[:1], LIMIT)
    assert trigger_choice(candidates, found, LIMIT) == Trigger(3, 1.0, 2.0)


def stepped(least_by_trigger, failing=None):
    """An assist stage less its runs, whose write runs give the least overlap of each trigger."""
    judged = []

    def trigger_overlap(cells, tag):
        judged.append(cells)
        if cells == failing:
            raise SizerError(f"write runs of {tag}: 1 of 96 runs failed")
        return Overlap(least_by_trigger[cells], "ss_m40 0.9 V sample 1, write t")

    stage = SimpleNamespace(trigger_overlap=trigger_overlap, overlap_limit=LIMIT, say=lambda text: None)
    return stage, judged


# The walk from the three-stage start finds nothing at one stage, so the
# five-stage triggers that it skipped are judged and one of them is chosen.
def test_trigger_step_judges_the_skipped_triggers_when_the_walk_finds_none():
    least = {each: 400.0 for each in TRIGGERS} | {Trigger(5, 1.5, 2.5): 520.0}
    stage, judged = stepped(least)
    chosen, found = AssistStage.trigger_step(stage, lambda each: each, Trigger(3, 1.0, 2.0), "p2_trigger")
    assert chosen == Trigger(5, 1.5, 2.5)
    assert found.least_ps == 520.0
    assert sorted(judged, key=TRIGGERS.index) == list(TRIGGERS)


def test_trigger_step_stops_on_a_failed_run():
    least = {each: 600.0 for each in TRIGGERS}
    stage, judged = stepped(least, failing=Trigger(5, 1.0, 2.0))
    with pytest.raises(SizerError, match="1 of 96 runs failed"):
        AssistStage.trigger_step(stage, lambda each: each, TRIGGERS[0], "p1_trigger")
    assert judged == [Trigger(5, 1.0, 2.0)]


def test_trigger_step_takes_its_supply_and_limit_from_the_rows(tmp_path):
    spec  = read_spec(PROJECT / DEFAULT_LIMITS)
    stage = AssistStage(load_kit(), spec, read_record(RECORD), 1.32, ["tt", "ss", "ff", "sf", "fs"], tmp_path,
                        COMMAND)
    assert stage.trigger_vdd == 0.9
    assert stage.overlap_limit == 500.0
    assert stage.trigger_corners == spec.row("write_ok").corners
    assert len(stage.trigger_corners) == 12


def test_resized_trigger_reaches_the_netlist():
    record = resized(read_record(RECORD), trigger=Trigger(3, 1.5, 2.5))
    assert trigger_of(record) == Trigger(3, 1.5, 2.5)
    text = column16_cells(record)
    assert "XNBBMT3 KT BBMT2 VSS VSS" in text
    assert "XNBBMT4" not in text
    assert "XNSENSET SENSET BL VSS VSS sg13_lv_nmos w=1.500u" in text


# ----------------------------------------------------------------------
# Choice rules
# ----------------------------------------------------------------------

SWITCH_WIDTHS = [2.0, 2.25, 2.5, 2.75, 3.0]


def test_least_met_takes_the_first_passing_candidate():
    assert least_met(SWITCH_WIDTHS, [False, False, True, False, True], "switch width") == 2.5
    with pytest.raises(SizerError, match="no switch width in 2.0, 2.25 meets"):
        least_met(SWITCH_WIDTHS[:2], [False, False], "switch width")


def counted(least):
    calls = []

    def met(width):
        calls.append(width)
        return width >= least

    return met, calls


@pytest.mark.parametrize("start, least, chosen, asked", [
    (2.5, 2.25, 2.25, [2.5, 2.25, 2.0]),
    (2.5, 2.5, 2.5, [2.5, 2.25]),
    (3.0, 2.0, 2.0, [3.0, 2.75, 2.5, 2.25, 2.0]),
    (2.25, 2.75, 2.75, [2.25, 2.5, 2.75]),
])
def test_walk_steps_down_while_met_and_up_when_the_start_fails(start, least, chosen, asked):
    met, calls = counted(least)
    assert walk(SWITCH_WIDTHS, start, met, "switch width") == chosen
    assert calls == asked


def test_walk_with_nothing_met_fails():
    met, calls = counted(3.25)
    with pytest.raises(SizerError, match="no switch width from 2.5 to 3.0 meets"):
        walk(SWITCH_WIDTHS, 2.5, met, "switch width")
    assert calls == [2.5, 2.75, 3.0]


# ----------------------------------------------------------------------
# Side search
# ----------------------------------------------------------------------

def searched(shallow_zero, deep_zero, start):
    shallow, deep, root = linear_margins(400.0, 250.0, shallow_zero, deep_zero)
    calls = []

    def evaluate(side):
        calls.append(side)
        return Margins(shallow(side), deep(side), 0.0, 0.0, "", "")

    side, found, evaluations = centre_side(evaluate, 1.0, 3.0, start, 0.005)
    return side, found, evaluations, calls, root


# Slopes 400 and 250 mV/um. With zeros at 1.2 and 2.51 um the root is
# 1.70385 um, and the smaller margin is 200.0 mV at 1.700 and 201.25 mV at
# 1.705. With 2.502 um the root is 1.70077 um, and 200.0 mV at 1.700 beats
# 199.25 mV at 1.705.
@pytest.mark.parametrize("start", [1.2, 2.6], ids=["start_below", "start_above"])
@pytest.mark.parametrize("deep_zero, chosen, smaller", [(2.51, 1.705, 201.25), (2.502, 1.700, 200.0)])
def test_centre_side_takes_the_better_grid_side_by_the_root(start, deep_zero, chosen, smaller):
    side, found, evaluations, calls, root = searched(1.2, deep_zero, start)
    assert abs(root - chosen) < 0.005
    assert side == pytest.approx(chosen, abs=1e-9)
    assert found.smaller == pytest.approx(smaller)
    assert evaluations == len(calls) <= 15


@pytest.mark.parametrize("shallow_zero, deep_zero, bound", [(0.2, 0.8, 1.0), (3.5, 4.0, 3.0)],
                         ids=["root_below_low", "root_above_high"])
@pytest.mark.parametrize("start", [1.2, 2.6])
def test_centre_side_stops_at_the_bound(shallow_zero, deep_zero, bound, start):
    side, _, evaluations, calls, _ = searched(shallow_zero, deep_zero, start)
    assert side == pytest.approx(bound)
    assert evaluations == len(calls) <= 15


def relation(shallow_zero, deep_zero):
    shallow, deep, root = linear_margins(400.0, 250.0, shallow_zero, deep_zero)

    def depth_at(side):
        return WINDOW.shallow.limit - shallow(side), WINDOW.deep.limit + deep(side)

    return depth_at, root


def test_relation_side_at_equal_margins():
    depth_at, root = relation(1.2, 2.51)
    side = relation_side(depth_at, WINDOW, 1.0, 3.0)
    assert side == pytest.approx(root, abs=1e-3)
    shallow, deep = depth_at(side)
    assert WINDOW.shallow.limit - shallow == pytest.approx(deep - WINDOW.deep.limit, abs=0.5)


@pytest.mark.parametrize("shallow_zero, deep_zero, bound", [(0.2, 0.8, 1.0), (3.5, 4.0, 3.0)])
def test_relation_side_stops_at_the_bound(shallow_zero, deep_zero, bound):
    depth_at, _ = relation(shallow_zero, deep_zero)
    assert relation_side(depth_at, WINDOW, 1.0, 3.0) == bound


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def test_with_side_sets_every_plate():
    text = "X22 nblc boostc cap_cmim l=1.85u w=1.85u\nX23 nblt boostt cap_cmim l=1.85u w=1.85u\n"
    edited = with_side(text, 1.6)
    assert edited.splitlines() == ["X22 nblc boostc cap_cmim l=1.6000u w=1.6000u",
                                   "X23 nblt boostt cap_cmim l=1.6000u w=1.6000u"]


def test_with_side_without_a_mim_fails():
    with pytest.raises(SizerError, match="no cap_cmim"):
        with_side("X1 a b c d sg13_lv_nmos w=1u l=0.13u\n", 1.6)


def test_wiring_capacitors_sit_inside_the_column():
    text = schematic_cells(read_record(RECORD), {"BL": 12.5, "BLB": 12.25})
    column = text[text.index(".subckt column16 "):text.index(".ends column16")]
    assert "CWIRE_BL BL VSS 12.5000f\n" in column
    assert "CWIRE_BLB BLB VSS 12.2500f\n" in column
    assert text.count("CWIRE_") == 2


# ----------------------------------------------------------------------
# Window from the limits file
# ----------------------------------------------------------------------

def test_window_from_the_limits_file():
    found = window(read_spec(PROJECT / DEFAULT_LIMITS), ["tt", "ss", "ff", "sf", "fs"])
    assert [corner.name for corner in found.shallow.corners] == ["tt_cmin_125"]
    assert (found.shallow.vdd, found.shallow.limit) == (0.9, -100.0)
    assert [corner.name for corner in found.deep.corners] == ["ff_m40", "ff_125"]
    assert (found.deep.vdd, found.deep.limit) == (1.32, -300.0)


def test_window_without_the_fast_process_fails():
    with pytest.raises(SizerError, match="ff_m40"):
        window(read_spec(PROJECT / DEFAULT_LIMITS), ["tt", "ss", "sf", "fs"])


# ----------------------------------------------------------------------
# Record writer
# ----------------------------------------------------------------------

SIZING = {
    "command":             COMMAND,
    "extraction":          "kpex 2.5D",
    "cboost_ff":           27.345,
    "margin_nbl_depth_mv": 45.4,
    "margin_nbl_floor_mv": 44.5,
    "overlap_ps":          612.345,
    "overlap_at":          "ss_m40 0.9 V sample 3, write late_t",
    "samples":             40,
}


def test_record_text_reads_back(tmp_path):
    record = read_record(RECORD)
    path = tmp_path / "column16.toml"
    path.write_text(record_text(record, COMMAND, SIZING))
    back = read_record(path)

    for section in ("bitcell", "precharge", "write_driver", "boost_cap"):
        assert getattr(back, section) == getattr(record, section)
    assert back.sizing == {key: pytest.approx(value, abs=5e-4) if isinstance(value, float) else value
                           for key, value in SIZING.items()}
    assert isinstance(back.sizing["samples"], int)
    assert path.read_text().splitlines()[0].startswith(f"# Generated by {COMMAND}")


@pytest.mark.parametrize("sizing, message", [
    ({"cboost_gf": 27.3},     r"\[sizing\] has an unknown field cboost_gf"),
    ({"cboost_ff": "27.3"},   r"\[sizing\] cboost_ff = '27.3' is not a number"),
    ({"extraction": 3.0},     r"\[sizing\] extraction = 3.0 is not text"),
])
def test_bad_sizing_field_fails(tmp_path, sizing, message):
    path = tmp_path / "column16.toml"
    path.write_text(record_text(read_record(RECORD), COMMAND, sizing))
    with pytest.raises(RecordError, match=message):
        read_record(path)


# ----------------------------------------------------------------------
# Size command stops
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt,nokit"], "unknown corner nokit"),
    (["--vdd", "1.33"],         "--vdd 1.33 V is outside the specification's supplies, 0.9 to 1.32 V"),
    (["--vdd", "0.89"],         "--vdd 0.89 V is outside the specification's supplies, 0.9 to 1.32 V"),
    (["--rows", "15"],          "--rows 15: only the 16-row column is built"),
    (["--rows", "17"],          "--rows 17: only the 16-row column is built"),
    (["--stages", "assist,cell"], "the stages are cell, assist, in that order"),
    (["--stages", "nokit"],     "the stages are cell, assist, in that order"),
    (["--confirm", "1"],        "--confirm at least 2"),
])
def test_size_stops_before_writing(tmp_path, monkeypatch, arguments, message):
    copy = tmp_path / "column16.toml"
    copy.write_bytes(RECORD.read_bytes())
    monkeypatch.chdir(PROJECT)

    result = CliRunner().invoke(main, ["size", *arguments, "--record", str(copy)])
    assert result.exit_code == 1
    assert message in result.stderr
    assert "nothing was written" in result.stderr
    assert copy.read_bytes() == RECORD.read_bytes()
    assert not copy.with_suffix(".partial").exists()


def test_size_stops_without_the_kit(tmp_path, monkeypatch):
    copy = tmp_path / "column16.toml"
    copy.write_bytes(RECORD.read_bytes())
    monkeypatch.chdir(PROJECT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))

    result = CliRunner().invoke(main, ["size", "--record", str(copy), "--scratch", str(tmp_path / "scratch")])
    assert result.exit_code == 1
    assert "nothing was written" in result.stderr
    assert copy.read_bytes() == RECORD.read_bytes()


def test_scratch_build_stops_when_the_extraction_fails(tmp_path, monkeypatch):
    kit = load_kit()
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text("#!/bin/sh\necho 'extract: no layout' >&2\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    scratch = Scratch(tmp_path / "scratch", kit)
    with pytest.raises(SizerError, match="signoff extract of the scratch build failed: extract: no layout"):
        scratch.build(read_record(RECORD), COMMAND)


# ----------------------------------------------------------------------
# Choice by the judge
# ----------------------------------------------------------------------

def test_judge_picks_between_the_grid_sides_about_the_root():
    shallow, deep, root = linear_margins(400.0, 250.0, 1.6, 1.87)
    assert 1.700 < root < 1.705

    def evaluate(side):
        return Margins(shallow(side), deep(side), 0.0, 0.0, "", "")

    # With more samples the deep edge loses 3 mV more at the upper side.
    def judge(side):
        penalty = 3.0 if side > root else 0.0
        return Margins(shallow(side), deep(side) - penalty, 0.0, 0.0, "", "")

    assert centre_side(evaluate, 1.145, 3.0, 1.5, 0.005)[0] == pytest.approx(1.705)
    side, found, _ = centre_side(evaluate, 1.145, 3.0, 1.5, 0.005, judge)
    assert side == pytest.approx(1.700)
    assert found.smaller == pytest.approx(min(shallow(1.700), deep(1.700)))


# ----------------------------------------------------------------------
# Grid walk on the judged margins
# ----------------------------------------------------------------------

def judged_linear(root, slope=220.0):
    calls = []

    def judged(side):
        calls.append(side)
        return Margins(45.0 + slope / 2 * (side - root), 45.0 - slope / 2 * (side - root), 0.0, 0.0, "", "")

    return judged, calls


@pytest.mark.parametrize("start", [1.860, 1.830], ids=["start_above", "start_below"])
def test_grid_crossing_reaches_the_pair_about_the_root(start):
    judged, calls = judged_linear(1.8512)
    side, found = grid_crossing(judged, start, 0.005, 1.145, 3.0, 220.0)
    assert side == pytest.approx(1.850)
    assert found.smaller == pytest.approx(45.0 - 110.0 * 0.0012)
    assert len(calls) <= 4


def test_grid_crossing_stops_at_a_bound():
    judged, _ = judged_linear(1.0)
    assert grid_crossing(judged, 1.2, 0.005, 1.145, 3.0, 220.0)[0] == pytest.approx(1.145)
    judged, _ = judged_linear(3.5)
    assert grid_crossing(judged, 2.9, 0.005, 1.145, 3.0, 220.0)[0] == pytest.approx(3.0)


def test_grid_crossing_fails_when_the_balance_never_crosses():
    judged, _ = judged_linear(1.5)
    with pytest.raises(SizerError, match="did not cross zero within 8 grid sides"):
        grid_crossing(judged, 1.9, 0.005, 1.145, 3.0, 0.0)
