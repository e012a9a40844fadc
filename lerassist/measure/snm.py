# ======================================================================
# snm.py   largest-square static noise margin of a butterfly
# ======================================================================

# Only the standard library is used, because sign-off runs this module
# under whatever python3 comes first on PATH.

import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

Q_SWEEP          = "read_qb_of_q.txt"
QB_SWEEP         = "read_q_of_qb.txt"
LEAST_POINTS     = 10
SPAN_TOLERANCE_V = 1e-3
RAIL_MARGIN      = 0.1
ROOT_TWO         = math.sqrt(2.0)


class SnmError(Exception):
    pass


@dataclass(frozen=True)
class Curve:
    forced:   tuple
    response: tuple
    source:   str


@dataclass(frozen=True)
class Butterfly:
    snm_v:          float
    q_low_lobe_v:   float
    q_high_lobe_v:  float


# ----------------------------------------------------------------------
# Curve files
# ----------------------------------------------------------------------

def finite_number(token):
    try:
        value = float(token)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_curve(path):
    """A two-column curve written by ngspice's wrdata, with or without its line of vector names.

    Lines that start with '#' ahead of the first pair are notes, such as the line naming the curve's generator.
    """
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path}: no such curve file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SnmError(f"{path}: cannot read the curve ({error})") from None

    forced, response, seen = [], [], False
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens or (not forced and tokens[0].startswith("#")):
            continue
        values = [finite_number(token) for token in tokens]
        if not seen and all(value is None for value in values):
            seen = True
            continue
        seen = True
        if len(tokens) != 2 or None in values:
            raise SnmError(f"{path}, line {number}: '{line.strip()}' is not a pair of finite numbers")
        forced.append(values[0])
        response.append(values[1])

    if not forced:
        raise SnmError(f"{path}: the curve holds no points")
    if len(forced) < LEAST_POINTS:
        raise SnmError(f"{path}: the curve holds {len(forced)} points, fewer than {LEAST_POINTS}")
    return Curve(tuple(forced), tuple(response), str(path))


def check_curve(curve, vdd):
    steps = [b - a for a, b in zip(curve.forced, curve.forced[1:])]
    if min(steps) <= 0:
        raise SnmError(f"{curve.source}: the forced node does not rise at every point")
    if abs(curve.forced[0]) > SPAN_TOLERANCE_V or abs(curve.forced[-1] - vdd) > SPAN_TOLERANCE_V:
        raise SnmError(f"{curve.source}: the sweep runs from {curve.forced[0]:g} to {curve.forced[-1]:g} V, "
                       f"not from 0 to {vdd:g} V")
    low, high = min(curve.response), max(curve.response)
    if low < -RAIL_MARGIN * vdd or high > (1 + RAIL_MARGIN) * vdd:
        raise SnmError(f"{curve.source}: the read node spans {low:g} to {high:g} V, outside the rails of {vdd:g} V")


# ----------------------------------------------------------------------
# Largest square
# ----------------------------------------------------------------------
# Both curves are turned by 45 degrees. In each lobe the largest vertical
# distance between them is the diagonal of the largest square that fits,
# so the side is that distance over sqrt(2) (Seevinck's construction).
# The samples are joined by straight lines and the distance is taken at
# every breakpoint of either curve, so the maximum is exact for the joined
# curves. The cell's SNM is the side of the smaller lobe.

def _rotated(points, source):
    """(u, v) of each point, u = (x - y)/sqrt(2) rising, v = (x + y)/sqrt(2)."""
    turned = [((x - y) / ROOT_TWO, (x + y) / ROOT_TWO) for x, y in points]
    if turned[0][0] > turned[-1][0]:
        turned.reverse()
    for (u0, _), (u1, _) in zip(turned, turned[1:]):
        if u1 <= u0:
            raise SnmError(f"{source}: not a falling transfer curve (the read node rises faster than the forced one "
                           f"near {u0 * ROOT_TWO:+.3f} V of x - y)")
    return [u for u, _ in turned], [v for _, v in turned]


def _interpolate(us, vs, u):
    index = bisect.bisect_left(us, u)
    if index < len(us) and us[index] == u:
        return vs[index]
    low, high = index - 1, index
    share = (u - us[low]) / (us[high] - us[low])
    return vs[low] + share * (vs[high] - vs[low])


def butterfly(q_sweep, qb_sweep, vdd):
    """Lobes and SNM of QB read against forced Q and Q read against forced QB, all in volts."""
    check_curve(q_sweep, vdd)
    check_curve(qb_sweep, vdd)

    # both curves in the (Q, QB) plane
    upper_u, upper_v = _rotated(zip(q_sweep.forced, q_sweep.response), q_sweep.source)
    lower_u, lower_v = _rotated(zip(qb_sweep.response, qb_sweep.forced), qb_sweep.source)

    start, stop = max(upper_u[0], lower_u[0]), min(upper_u[-1], lower_u[-1])
    if start >= stop:
        raise SnmError(f"{q_sweep.source} and {qb_sweep.source} do not overlap once turned, so they are no butterfly")
    grid = sorted({start, stop, *(u for u in upper_u + lower_u if start < u < stop)})
    gaps = [_interpolate(upper_u, upper_v, u) - _interpolate(lower_u, lower_v, u) for u in grid]

    # lobe sides
    q_low  = max(0.0, max(gaps)) / ROOT_TWO
    q_high = max(0.0, -min(gaps)) / ROOT_TWO

    # A lobe narrower than the sweep step can't be told from the curves touching at a stable point.
    resolution = max(max(b - a for a, b in zip(curve.forced, curve.forced[1:])) for curve in (q_sweep, qb_sweep))
    missing = [state for state, side in (("Q low", q_low), ("Q high", q_high)) if side < resolution]
    if missing:
        raise SnmError(f"the butterfly has no lobe for {' or '.join(missing)} (largest squares {q_low * 1e3:.2f} and "
                       f"{q_high * 1e3:.2f} mV, sweep step {resolution * 1e3:.2f} mV): the cell holds one state only")
    return Butterfly(min(q_low, q_high), q_low, q_high)


def snm_of_folder(folder, vdd=None):
    folder   = Path(folder)
    q_sweep  = read_curve(folder / Q_SWEEP)
    qb_sweep = read_curve(folder / QB_SWEEP)
    if vdd is None:
        vdd = q_sweep.forced[-1]
    if not vdd > 0:
        raise SnmError(f"{folder}: the supply {vdd:g} V is not positive")
    return butterfly(q_sweep, qb_sweep, vdd)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def _supply(text, what):
    value = finite_number(text)
    if value is None or value <= 0:
        raise SnmError(f"{what} = {text!r} is not a positive supply in volts")
    return value


# A folder that is given but empty is garbled, not absent, so it fails
# rather than falling back to the current folder.
def _folder(given):
    if given is None and "SIGNOFF_DIR" not in os.environ:
        return "."
    text, what = (given, "the folder argument") if given is not None else (os.environ["SIGNOFF_DIR"], "SIGNOFF_DIR")
    if not text.strip():
        raise SnmError(f"{what} is empty, so it names no run folder")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerassist.measure.snm",
                                     description="Prints snm_mv of the read butterfly in FOLDER.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD, else the end of the Q sweep)")
    arguments = parser.parse_args(argv)

    try:
        folder = _folder(arguments.folder)
        if arguments.vdd is not None:
            vdd = _supply(arguments.vdd, "--vdd")
        elif "SIGNOFF_VDD" in os.environ:
            vdd = _supply(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        else:
            vdd = None
        result = snm_of_folder(folder, vdd)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {result.snm_v * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
