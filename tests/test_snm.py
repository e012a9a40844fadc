# ======================================================================
# test_snm.py   largest-square SNM on synthetic and simulated butterflies
# ======================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lerassist.measure.snm import (LEAST_POINTS, QB_SWEEP, Q_SWEEP, RAIL_MARGIN, SPAN_TOLERANCE_V, SnmError,
                                   read_curve, snm_of_folder)

VDD       = 1.2
STEP      = 0.002
RAMP      = 0.020
PITCH     = 0.0005
LIMIT_V   = 0.120
PROJECT   = Path(__file__).resolve().parents[1]
SIMULATED = Path(__file__).parent / "cases" / "snm_tt_m40"
GENERATOR = "tests/cases/snm_tt_m40/regenerate.py"
NEAR      = 1e-4


# ----------------------------------------------------------------------
# Synthetic butterflies
# ----------------------------------------------------------------------
# Each curve is flat at the rails with a straight ramp RAMP wide around its
# threshold, all corners on the 2 mV sweep grid, so the joined samples are
# the exact curves and the closed form below holds to rounding.

def ramp_curve(threshold, low=0.0):
    forced   = np.round(np.arange(0.0, VDD + STEP / 2, STEP), 6)
    response = np.interp(forced, [0.0, threshold - RAMP / 2, threshold + RAMP / 2, VDD], [VDD, VDD, low, low])
    return forced, response


def q_low_lobe(qb_threshold, q_threshold):
    """Side of the Q-low lobe, QB of Q falling at qb_threshold and Q of QB at q_threshold."""
    # Bound in y rather than in x, the lobe is the mirror image of one bound in x.
    if qb_threshold > VDD - q_threshold:
        qb_threshold, q_threshold = VDD - q_threshold, VDD - qb_threshold
    slope = VDD / RAMP
    return (slope * (qb_threshold + RAMP / 2) - q_threshold - RAMP / 2) / (slope + 1)


def q_high_lobe(qb_threshold, q_threshold):
    return q_low_lobe(VDD - qb_threshold, VDD - q_threshold)


def write_curve(path, forced, response, names="v-sweep v(x)"):
    lines = [f" {names}"] if names else []
    lines += [f" {x:.7e}  {y:.7e}" for x, y in zip(forced, response)]
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, qb_threshold, q_threshold, q_low=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    write_curve(folder / Q_SWEEP, *ramp_curve(qb_threshold))
    write_curve(folder / QB_SWEEP, *ramp_curve(q_threshold, low=q_low))
    return folder


# ----------------------------------------------------------------------
# Direct search
# ----------------------------------------------------------------------
# A second method for comparison: mark the grid points inside each lobe and
# find the largest square of marked points with a summed-area table.

def _largest_square(mask):
    table = np.pad(mask.astype(np.int64).cumsum(0).cumsum(1), ((1, 0), (1, 0)))
    low, high = 0, min(mask.shape)
    while low < high:
        size = (low + high + 1) // 2
        window = table[size:, size:] - table[:-size, size:] - table[size:, :-size] + table[:-size, :-size]
        low, high = (size, high) if (window == size * size).any() else (low, size - 1)
    return max(0, low - 1) * PITCH


def direct_lobes(folder):
    q_sweep, qb_sweep = read_curve(folder / Q_SWEEP), read_curve(folder / QB_SWEEP)
    grid = np.arange(0.0, VDD + PITCH / 2, PITCH)
    qb_of_q = np.interp(grid, q_sweep.forced, q_sweep.response)
    q_of_qb = np.interp(grid, qb_sweep.forced, qb_sweep.response)
    x, y = grid[None, :], grid[:, None]
    q_low  = (y <= qb_of_q[None, :]) & (x >= q_of_qb[:, None])
    q_high = (y >= qb_of_q[None, :]) & (x <= q_of_qb[:, None])
    return _largest_square(q_low), _largest_square(q_high)


# ----------------------------------------------------------------------
# Limit and lobe order
# ----------------------------------------------------------------------

def test_just_above_the_limit(tmp_path):
    expected = q_low_lobe(0.122, 0.588)
    assert LIMIT_V < expected < LIMIT_V + 1e-4
    result = snm_of_folder(write_butterfly(tmp_path, 0.122, 0.588))
    assert result.snm_v == pytest.approx(expected, abs=1e-9)
    assert result.snm_v > LIMIT_V


def test_just_below_the_limit(tmp_path):
    expected = q_low_lobe(0.122, 0.592)
    assert LIMIT_V - 1e-4 < expected < LIMIT_V
    result = snm_of_folder(write_butterfly(tmp_path, 0.122, 0.592))
    assert result.snm_v == pytest.approx(expected, abs=1e-9)
    assert result.snm_v < LIMIT_V


def test_smaller_lobe_wins_in_either_order(tmp_path):
    small, large = q_low_lobe(0.122, 0.588), q_high_lobe(0.122, 0.588)
    assert large > 4 * small

    low_small = snm_of_folder(write_butterfly(tmp_path / "low", 0.122, 0.588))
    assert low_small.q_low_lobe_v == pytest.approx(small, abs=1e-9)
    assert low_small.q_high_lobe_v == pytest.approx(large, abs=1e-9)
    assert low_small.snm_v == pytest.approx(small, abs=1e-9)

    # point reflection through the centre swaps the two lobes
    high_small = snm_of_folder(write_butterfly(tmp_path / "high", VDD - 0.122, VDD - 0.588))
    assert high_small.q_high_lobe_v == pytest.approx(small, abs=1e-9)
    assert high_small.q_low_lobe_v == pytest.approx(large, abs=1e-9)
    assert high_small.snm_v == pytest.approx(small, abs=1e-9)


# ----------------------------------------------------------------------
# Second method
# ----------------------------------------------------------------------

def test_rotation_agrees_with_direct_search_on_a_synthetic_butterfly(tmp_path):
    folder = write_butterfly(tmp_path, 0.122, 0.588)
    result = snm_of_folder(folder)
    direct_low, direct_high = direct_lobes(folder)
    assert result.q_low_lobe_v == pytest.approx(direct_low, abs=2 * PITCH)
    assert result.q_high_lobe_v == pytest.approx(direct_high, abs=2 * PITCH)


def test_rotation_agrees_with_direct_search_on_a_simulated_butterfly():
    result = snm_of_folder(SIMULATED, VDD)
    direct_low, direct_high = direct_lobes(SIMULATED)
    assert 0.15 < result.snm_v < 0.35
    assert result.q_low_lobe_v == pytest.approx(direct_low, abs=2 * PITCH)
    assert result.q_high_lobe_v == pytest.approx(direct_high, abs=2 * PITCH)


def test_simulated_curves_name_their_generator():
    for name in (Q_SWEEP, QB_SWEEP):
        first = (SIMULATED / name).read_text().splitlines()[0]
        assert first.startswith(f"# generated by {GENERATOR} ")
        assert "ngspice-" in first and "ihp-sg13g2" in first
    assert (PROJECT / GENERATOR).is_file()


# ----------------------------------------------------------------------
# Curve file limits
# ----------------------------------------------------------------------

def write_points(path, count):
    forced = np.linspace(0.0, VDD, count)
    write_curve(path, forced, VDD - forced)
    return path


def test_least_points_is_enough(tmp_path):
    curve = read_curve(write_points(tmp_path / Q_SWEEP, LEAST_POINTS))
    assert len(curve.forced) == LEAST_POINTS


def test_one_point_fewer_than_least_points_fails(tmp_path):
    with pytest.raises(SnmError, match=f"holds {LEAST_POINTS - 1} points, fewer than {LEAST_POINTS}"):
        read_curve(write_points(tmp_path / Q_SWEEP, LEAST_POINTS - 1))


def test_leading_notes_are_skipped(tmp_path):
    plain = read_curve(write_points(tmp_path / "plain.txt", 20))
    noted = tmp_path / "noted.txt"
    noted.write_text("# generated by a script\n#\n" + (tmp_path / "plain.txt").read_text())
    curve = read_curve(noted)
    assert (curve.forced, curve.response) == (plain.forced, plain.response)


def test_a_note_among_the_points_fails(tmp_path):
    path  = write_points(tmp_path / Q_SWEEP, 20)
    lines = path.read_text().splitlines()
    lines.insert(6, "# generated by a script")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SnmError, match="line 7: '# generated by a script' is not a pair"):
        read_curve(path)


# ----------------------------------------------------------------------
# Sweep and rail limits
# ----------------------------------------------------------------------
# Each case edits one point of a valid butterfly in a flat part, so a curve
# within the limit still gives the closed-form lobes.

EXPECTED_LOW  = q_low_lobe(0.122, 0.588)
EXPECTED_HIGH = q_high_lobe(0.122, 0.588)


def edited_butterfly(folder, name, index, forced=None, response=None):
    write_butterfly(folder, 0.122, 0.588)
    curve    = read_curve(folder / name)
    points   = [list(curve.forced), list(curve.response)]
    for column, value in enumerate((forced, response)):
        if value is not None:
            points[column][index] = value
    write_curve(folder / name, *points)
    return folder


def assert_closed_form(result):
    assert result.q_low_lobe_v == pytest.approx(EXPECTED_LOW, abs=1e-9)
    assert result.q_high_lobe_v == pytest.approx(EXPECTED_HIGH, abs=1e-9)


SPAN_CASES = {
    "start_late":  (0,  0.0, +1),
    "start_early": (0,  0.0, -1),
    "end_early":   (-1, VDD, -1),
    "end_late":    (-1, VDD, +1),
}


@pytest.mark.parametrize("name", [Q_SWEEP, QB_SWEEP])
@pytest.mark.parametrize("case", SPAN_CASES)
def test_sweep_end_just_inside_the_tolerance(tmp_path, name, case):
    index, nominal, outward = SPAN_CASES[case]
    inside = nominal + outward * (SPAN_TOLERANCE_V - NEAR)
    assert_closed_form(snm_of_folder(edited_butterfly(tmp_path, name, index, forced=inside), VDD))


@pytest.mark.parametrize("name", [Q_SWEEP, QB_SWEEP])
@pytest.mark.parametrize("case", SPAN_CASES)
def test_sweep_end_just_past_the_tolerance(tmp_path, name, case):
    index, nominal, outward = SPAN_CASES[case]
    past = nominal + outward * (SPAN_TOLERANCE_V + NEAR)
    with pytest.raises(SnmError, match="not from 0 to 1.2 V"):
        snm_of_folder(edited_butterfly(tmp_path, name, index, forced=past), VDD)


# The lower rail is tried at the end of the sweep, where the read node sits
# low, and the upper rail at the start, where it sits high.
RAIL_CASES = {
    "lower": (-1, -RAIL_MARGIN * VDD, -1),
    "upper": (0, (1 + RAIL_MARGIN) * VDD, +1),
}


@pytest.mark.parametrize("name", [Q_SWEEP, QB_SWEEP])
@pytest.mark.parametrize("rail", RAIL_CASES)
def test_read_node_just_inside_the_rail_margin(tmp_path, name, rail):
    index, edge, outward = RAIL_CASES[rail]
    folder = edited_butterfly(tmp_path, name, index, response=edge - outward * NEAR)
    assert_closed_form(snm_of_folder(folder, VDD))


@pytest.mark.parametrize("name", [Q_SWEEP, QB_SWEEP])
@pytest.mark.parametrize("rail", RAIL_CASES)
def test_read_node_just_past_the_rail_margin(tmp_path, name, rail):
    index, edge, outward = RAIL_CASES[rail]
    folder = edited_butterfly(tmp_path, name, index, response=edge + outward * NEAR)
    with pytest.raises(SnmError, match="outside the rails of 1.2 V"):
        snm_of_folder(folder, VDD)


@pytest.mark.parametrize("name", [Q_SWEEP, QB_SWEEP])
@pytest.mark.parametrize("fault", ["repeated", "falling"])
def test_forced_node_that_does_not_rise_fails(tmp_path, name, fault):
    folder = write_butterfly(tmp_path, 0.122, 0.588)
    curve  = read_curve(folder / name)
    forced, response = list(curve.forced), list(curve.response)
    if fault == "repeated":
        forced.insert(300, forced[300])
        response.insert(300, response[300])
    else:
        forced[300], forced[301] = forced[301], forced[300]
    write_curve(folder / name, forced, response)
    with pytest.raises(SnmError, match="the forced node does not rise at every point"):
        snm_of_folder(folder, VDD)


# ----------------------------------------------------------------------
# Lobe resolution
# ----------------------------------------------------------------------
# One curve gets a single coarse step in a flat part, so the joined curve
# and its lobes are unchanged and only the step moves against the Q-low
# lobe. The other curve keeps the 2 mV step, so the coarser one must set
# the resolution whichever curve holds it.

COARSE_FROM = {Q_SWEEP: 0.400, QB_SWEEP: 0.700}


def coarse_butterfly(folder, name, step):
    write_butterfly(folder, 0.122, 0.588)
    curve = read_curve(folder / name)
    start = COARSE_FROM[name]
    level = curve.response[curve.forced.index(start)]
    kept  = [(x, y) for x, y in zip(curve.forced, curve.response) if not start < x <= start + step]
    kept.insert(kept.index((start, level)) + 1, (start + step, level))
    write_curve(folder / name, *zip(*kept))
    return folder


@pytest.mark.parametrize("name", [Q_SWEEP, QB_SWEEP])
def test_lobe_just_above_the_sweep_step(tmp_path, name):
    folder = coarse_butterfly(tmp_path, name, EXPECTED_LOW - 5 * NEAR)
    steps  = np.diff(read_curve(folder / name).forced)
    assert steps.max() == pytest.approx(EXPECTED_LOW - 5 * NEAR, abs=1e-7)
    result = snm_of_folder(folder, VDD)
    assert_closed_form(result)
    assert result.snm_v == pytest.approx(EXPECTED_LOW, abs=1e-9)


@pytest.mark.parametrize("name", [Q_SWEEP, QB_SWEEP])
def test_lobe_just_below_the_sweep_step(tmp_path, name):
    step   = EXPECTED_LOW + 5 * NEAR
    folder = coarse_butterfly(tmp_path, name, step)
    with pytest.raises(SnmError, match=rf"no lobe for Q low \(.*sweep step {step * 1e3:.2f} mV"):
        snm_of_folder(folder, VDD)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def broken_folders(root):
    """Folders that hold no usable butterfly, by the reason that must be given."""
    cases = []

    missing = write_butterfly(root / "missing", 0.5, 0.5)
    (missing / QB_SWEEP).unlink()
    cases.append(("no such curve file", missing))

    empty = write_butterfly(root / "empty", 0.5, 0.5)
    (empty / Q_SWEEP).write_text("")
    cases.append(("holds no points", empty))

    names_only = write_butterfly(root / "names_only", 0.5, 0.5)
    (names_only / Q_SWEEP).write_text(" v-sweep        v(QB)\n")
    cases.append(("holds no points", names_only))

    garbled = write_butterfly(root / "garbled", 0.5, 0.5)
    lines = (garbled / Q_SWEEP).read_text().splitlines()
    lines[200] = " 3.9800000e-01  1.19999#9e+00"
    (garbled / Q_SWEEP).write_text("\n".join(lines) + "\n")
    cases.append(("line 201", garbled))

    short = write_butterfly(root / "short", 0.5, 0.5)
    forced, response = ramp_curve(0.5)
    write_curve(short / QB_SWEEP, forced[forced <= 1.0], response[forced <= 1.0])
    cases.append(("not from 0 to 1.2 V", short))

    late = write_butterfly(root / "late", 0.5, 0.5)
    write_curve(late / Q_SWEEP, forced[forced >= 0.1], response[forced >= 0.1])
    cases.append(("not from 0 to 1.2 V", late))

    # the read bump holds Q at 0.5 V, above the threshold of QB of Q
    cases.append(("no lobe for Q low", write_butterfly(root / "monostable", 0.3, 0.6, q_low=0.5)))
    return cases


def test_broken_inputs_fail_with_their_reason(tmp_path):
    for reason, folder in broken_folders(tmp_path):
        with pytest.raises(SnmError, match=reason):
            snm_of_folder(folder, VDD)


def test_a_rising_curve_fails(tmp_path):
    folder = write_butterfly(tmp_path, 0.5, 0.5)
    forced, _ = ramp_curve(0.5)
    write_curve(folder / Q_SWEEP, forced, forced)
    with pytest.raises(SnmError, match="not a falling transfer curve"):
        snm_of_folder(folder, VDD)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "lerassist.measure.snm", *map(str, arguments)], cwd=PROJECT,
                          env=environment or {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")},
                          capture_output=True, text=True)


def test_script_prints_the_figure(tmp_path):
    folder = write_butterfly(tmp_path, 0.122, 0.588)
    done = run_script(folder)
    assert done.returncode == 0
    assert done.stdout == f"snm_mv = {q_low_lobe(0.122, 0.588) * 1e3:.3f}\n"


def test_script_reads_the_signoff_folder_and_supply(tmp_path):
    folder = write_butterfly(tmp_path, 0.122, 0.588)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    assert run_script(environment=environment).stdout.startswith("snm_mv = 120.0")

    environment["SIGNOFF_VDD"] = "0.9"
    done = run_script(environment=environment)
    assert done.returncode != 0 and "snm_mv" not in done.stdout and "not from 0 to 0.9 V" in done.stderr


def test_script_fails_without_a_number_on_broken_inputs(tmp_path):
    for reason, folder in broken_folders(tmp_path):
        done = run_script(folder, "--vdd", VDD)
        assert done.returncode != 0, reason
        assert done.stdout == "", reason
        assert reason in done.stderr


@pytest.mark.parametrize("text", ["0,9", "abc", "-1", "0", "nan", ""])
def test_script_fails_on_a_garbled_vdd(tmp_path, text):
    folder = write_butterfly(tmp_path, 0.122, 0.588)
    done = run_script(folder, "--vdd", text)
    assert done.returncode != 0
    assert done.stdout == ""
    assert f"--vdd = {text!r} is not a positive supply" in done.stderr


@pytest.mark.parametrize("text", ["1.2V", "", " "])
def test_script_fails_on_a_garbled_signoff_vdd(tmp_path, text):
    folder = write_butterfly(tmp_path, 0.122, 0.588)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=text)
    done = run_script(environment=environment)
    assert done.returncode != 0
    assert done.stdout == ""
    assert f"SIGNOFF_VDD = {text!r} is not a positive supply" in done.stderr


def test_script_fails_on_an_empty_signoff_dir(tmp_path):
    write_butterfly(tmp_path, 0.122, 0.588)
    environment = dict(os.environ, SIGNOFF_DIR="", SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, "-m", "lerassist.measure.snm"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR is empty" in done.stderr


# ----------------------------------------------------------------------
# Read bench
# ----------------------------------------------------------------------

@pytest.mark.needs_ngspice
def test_read_bench_gives_the_direct_search_figure(tmp_path):
    from lerassist.netlist import bitcell_subckt
    from lerassist.record import read_record
    from lerassist.spice.runner import Run, run_one

    cells = bitcell_subckt(read_record(PROJECT / "designs" / "column16.toml").bitcell)
    run = Run(PROJECT / "benches" / "read.sp", cells, process="tt", temp=-40, vdd=VDD, expect=("snm_mv",),
              post=[sys.executable, "-m", "lerassist.measure.snm"])
    figures = run_one(run, tmp_path)
    direct = min(direct_lobes(figures.folder))
    assert figures["snm_mv"] == pytest.approx(direct * 1e3, abs=2 * PITCH * 1e3)
