# ======================================================================
# test_trip.py   write-trip detection and the write_trip bench
# ======================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from lerassist.measure.trip import LEAST_ROWS, SWEEPS, TripError, figures, read_sweep, trip_voltage

VDD     = 0.9
STEP    = 0.001
PROJECT = Path(__file__).resolve().parents[1]
RAMP    = Path(__file__).parent / "cases" / "write_trip_ramp.sp"


# ----------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------
# Q stays at VDD and QB at 0 until the word line passes the trip, then the
# two swap over one 1 mV step.

def sweep(trip=None, points=901, start_q=VDD):
    rows = []
    for index in range(points):
        wl = round(index * STEP, 6)
        flipped = trip is not None and wl > trip
        q = 0.0 if flipped else start_q
        rows.append((wl, q, VDD - q))
    return rows


def write_sweep(path, rows, names=" v-sweep v(q) v(qb)"):
    lines = [names] if names else []
    lines += [f" {wl:.7e}  {q:.7e}  {qb:.7e}" for wl, q, qb in rows]
    path.write_text("\n".join(lines) + "\n")


def test_trip_is_interpolated_where_q_falls_through_qb(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep(trip=0.6925))
    # The split is +0.9 V at 0.692 and -0.9 V at 0.693, so it crosses midway.
    assert trip_voltage(read_sweep(path), VDD) == pytest.approx(0.6925, abs=1e-9)


def test_first_crossing_wins_over_a_later_one():
    rows = sweep(trip=0.4)
    rows = rows[:600] + [(wl, VDD, 0.0) for wl, _, _ in rows[600:700]] + [(wl, 0.0, VDD) for wl, _, _ in rows[700:]]
    assert trip_voltage(rows, VDD) == pytest.approx(0.4005, abs=1e-9)


def test_margin_is_vdd_less_the_trip(tmp_path):
    write_sweep(tmp_path / SWEEPS[""], sweep(trip=0.7695))
    write_sweep(tmp_path / SWEEPS["_nbl"], sweep(trip=0.6385))
    found = figures(tmp_path, VDD)
    assert found["trip_v"] == pytest.approx(0.7695, abs=1e-6)
    assert found["margin_mv"] == pytest.approx(130.5, abs=1e-3)
    assert found["trip_nbl_v"] == pytest.approx(0.6385, abs=1e-6)
    assert found["margin_nbl_mv"] == pytest.approx(261.5, abs=1e-3)


# ----------------------------------------------------------------------
# Sweeps that must fail
# ----------------------------------------------------------------------

def test_a_cell_that_never_flips_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep(trip=None))
    with pytest.raises(TripError, match="never flips up to WL = 0.900 V"):
        trip_voltage(read_sweep(path), VDD)


def test_a_flip_on_the_last_step_is_found():
    assert trip_voltage(sweep(trip=0.8995), VDD) == pytest.approx(0.8995, abs=1e-9)


def test_a_cell_that_starts_low_fails():
    with pytest.raises(TripError, match="does not hold Q high"):
        trip_voltage(sweep(trip=0.5, start_q=0.4), VDD)


def test_a_cell_just_above_half_the_supply_at_the_start_is_taken():
    rows = sweep(trip=0.5)
    rows[0] = (0.0, 0.676, 0.225)
    assert trip_voltage(rows, VDD) == pytest.approx(0.5005, abs=1e-9)
    rows[0] = (0.0, 0.674, 0.225)
    with pytest.raises(TripError, match="does not hold Q high"):
        trip_voltage(rows, VDD)


@pytest.mark.parametrize("text, message", [
    (None,                                          "no such sweep file"),
    (" 0.0 0.9 0.0\n 0.001 0.9\n",                  "2 columns"),
    (" 0.0 0.9 0.0\n 0.001 0.9 nine\n",             "is not three numbers"),
    ("".join(f" {i * 0.001} 0.9 0.0\n" for i in range(LEAST_ROWS - 1)), "fewer than"),
    ("".join(f" {0.5 - i * 0.001} 0.9 0.0\n" for i in range(20)), "does not rise steadily"),
])
def test_missing_or_garbled_sweeps_fail(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TripError, match=message):
        read_sweep(path)


def test_command_fails_without_a_supply_and_without_sweeps(tmp_path):
    command = [sys.executable, "-m", "lerassist.measure.trip", str(tmp_path)]
    done = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2 and "no supply given" in done.stderr
    done = subprocess.run(command + ["--vdd", "0.9"], cwd=PROJECT, capture_output=True, text=True)
    assert done.returncode == 1 and "no such sweep file" in done.stderr


# ----------------------------------------------------------------------
# Bench against a slow transient write
# ----------------------------------------------------------------------

def test_bench_trip_matches_a_slow_word_line_ramp(tmp_path):
    from lerassist.record import read_record
    from lerassist.netlist import bitcell_subckt
    from lerassist.spice.runner import Run, run_one

    sized = PROJECT / "build" / "column16" / "sized.spice"
    assert sized.is_file(), "lerassist build writes sized.spice from the record's [sizing]"
    cells = bitcell_subckt(read_record(PROJECT / "designs" / "column16.toml").bitcell)
    bench = run_one(Run(PROJECT / "benches" / "write_trip.sp", cells, process="tt", temp=27, vdd=VDD,
                        post="python3 -m lerassist.measure.trip", expect=("trip_v", "trip_nbl_v"),
                        label="write_trip"), tmp_path)
    ramp = run_one(Run(RAMP, cells, process="tt", temp=27, vdd=VDD, expect=("trip_ramp_v",), label="ramp"), tmp_path)

    # The ramp rises 1 mV a ns, so the transient flip trails the DC trip by a
    # few mV at most; a factor of 2 or the wrong edge is hundreds of mV off.
    assert abs(ramp["trip_ramp_v"] - bench["trip_v"]) < 0.005
    assert bench["margin_mv"] == pytest.approx((VDD - bench["trip_v"]) * 1000, abs=1e-3)

    # The negative bitline helps the write, so it trips lower.
    assert bench["trip_nbl_v"] < bench["trip_v"] - 0.05
