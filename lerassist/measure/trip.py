# ======================================================================
# trip.py   write-trip voltage of a word-line sweep
# ======================================================================

# Only the standard library is used, because sign-off and the runner run
# this module under whatever python3 comes first on PATH.

import argparse
import os
import sys
from pathlib import Path

from lerassist.measure.snm import finite_number

SWEEPS      = {"": "write_trip_bl0.txt", "_nbl": "write_trip_nbl.txt"}
LEAST_ROWS  = 10
START_SPLIT = 0.5                  # of VDD, Q above QB before the word line rises


class TripError(Exception):
    pass


# ----------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------

def read_sweep(path):
    """Rows of (WL, Q, QB) from ngspice's wrdata with one scale column, vector names allowed."""
    path = Path(path)
    if not path.is_file():
        raise TripError(f"{path}: no such sweep file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or (not rows and line.lstrip().startswith("#")):
            continue
        values = [finite_number(word) for word in words]
        if None in values:
            if not rows and all(value is None for value in values):
                continue
            raise TripError(f"{path}:{number}: {line.strip()!r} is not three numbers")
        if len(values) != 3:
            raise TripError(f"{path}:{number}: {len(values)} columns, not WL, Q and QB")
        rows.append(tuple(values))
    if len(rows) < LEAST_ROWS:
        raise TripError(f"{path}: {len(rows)} points, fewer than {LEAST_ROWS}")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise TripError(f"{path}: the word line does not rise steadily")
    return rows


# ----------------------------------------------------------------------
# Trip
# ----------------------------------------------------------------------

def trip_voltage(rows, vdd, where="sweep"):
    """The word-line voltage at which Q falls through QB, by linear interpolation."""
    first_split = rows[0][1] - rows[0][2]
    if first_split < START_SPLIT * vdd:
        raise TripError(f"{where}: the cell does not hold Q high at the sweep's start "
                        f"(Q - QB = {first_split * 1000:.1f} mV)")
    for (wl_a, q_a, qb_a), (wl_b, q_b, qb_b) in zip(rows, rows[1:]):
        split_a, split_b = q_a - qb_a, q_b - qb_b
        if split_a > 0 and split_b <= 0:
            return wl_a + (wl_b - wl_a) * split_a / (split_a - split_b)
    raise TripError(f"{where}: the cell never flips up to WL = {rows[-1][0]:.3f} V")


def figures(folder, vdd):
    """trip_v and margin_mv of each sweep in the folder."""
    found = {}
    for suffix, name in SWEEPS.items():
        trip = trip_voltage(read_sweep(Path(folder) / name), vdd, name)
        found[f"trip{suffix}_v"]     = trip
        found[f"margin{suffix}_mv"]  = (vdd - trip) * 1000
    return found


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerassist.measure.trip",
                                     description="Print the write-trip voltage of the word-line sweeps.")
    parser.add_argument("folder", nargs="?", default=".", help="run folder with the sweep files")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    vdd = arguments.vdd
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD", "")
        vdd = finite_number(text) if text else None
    if vdd is None or vdd <= 0:
        print("trip: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        found = figures(arguments.folder, vdd)
    except TripError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
