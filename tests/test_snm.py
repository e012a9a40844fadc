# ======================================================================
# test_snm.py   largest-square SNM on synthetic and simulated butterflies
# ======================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lerassist.measure.snm import QB_SWEEP, Q_SWEEP, SnmError, butterfly, read_curve, snm_of_folder

VDD       = 1.2
STEP      = 0.002
RAMP      = 0.020
PITCH     = 0.0005
LIMIT_V   = 0.120
PROJECT   = Path(__file__).resolve().parents[1]
SIMULATED = Path(__file__).parent / "cases" / "snm_tt_m40"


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


# ----------------------------------------------------------------------
# Read bench
# ----------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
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
