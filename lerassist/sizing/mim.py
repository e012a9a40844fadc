# ======================================================================
# mim.py   MIM plate side and capacitance from the kit
# ======================================================================

import math
import re
from pathlib import Path

from lerassist.units import Quantity, fF, to_float, um

CAP_CORNERS  = ("typ", "bcs", "wcs")
CORNER_FILE  = Path("libs.tech/ngspice/models/cornerCAP.lib")
MODEL_FILE   = Path("libs.tech/ngspice/models/capacitors_mod.lib")

SECTION      = r"^\.LIB\s+cap_{corner}\s*$(.*?)^\.ENDL\s+cap_{corner}\s*$"
AREA_PARAM   = re.compile(r"^\s*\.param\s+cap_carea\s*=\s*([-+*.\dEe]+)\s*$", re.I | re.M)
CORE_MODEL   = re.compile(r"^\s*\.model\s+cmim_core\s+C\s*\((.*?)\)", re.I | re.M)
SIDEWALL     = re.compile(r"\bCJSW\s*=\s*([-+.\dEe]+)", re.I)
PRODUCT      = re.compile(r"^[-+.\dEe]+(\*[-+.\dEe]+)*$")


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------

def _product(text, where):
    if not PRODUCT.match(text):
        raise SizingError(f"{where}: {text!r} is not a number or a product of numbers")
    try:
        return math.prod(float(factor) for factor in text.split("*"))
    except ValueError:
        raise SizingError(f"{where}: {text!r} is not a number or a product of numbers") from None


def _read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise SizingError(f"{path}: cannot read the capacitor models ({error.strerror})") from None


def mim_coefficients(kit, cap="typ"):
    """Area and perimeter coefficients of cap_cmim at a cap corner, in F/um2 and F/um.

    The kit's cmim_core takes w and l in um (sf = 1e-6), so its CJ and CJSW
    are per um2 and per um.
    """
    if cap not in CAP_CORNERS:
        raise SizingError(f"cap corner {cap!r} is not one of {', '.join(CAP_CORNERS)}")

    corners = kit.root / CORNER_FILE
    section = re.search(SECTION.format(corner=cap), _read(corners), re.I | re.M | re.S)
    area = AREA_PARAM.search(section[1]) if section else None
    if area is None:
        raise SizingError(f"{corners}: no cap_carea in section cap_{cap}")

    models = kit.root / MODEL_FILE
    core = CORE_MODEL.search(_read(models))
    sidewall = SIDEWALL.search(core[1]) if core else None
    if sidewall is None:
        raise SizingError(f"{models}: no CJSW in the model cmim_core")
    return _product(area[1], corners), _product(sidewall[1], models)


# ----------------------------------------------------------------------
# Side and capacitance
# ----------------------------------------------------------------------

def mim_capacitance(kit, side, cap="typ"):
    """Capacitance of one square plate, area and perimeter terms."""
    value = to_float(side, um)
    if not value > 0:
        raise SizingError(f"MIM side {value:g} um is not positive")
    area, perimeter = mim_coefficients(kit, cap)
    return Quantity((area * value * value + perimeter * 4 * value) * 1e15, fF)


def legal_side(kit, side):
    """The side if the kit allows it as a square plate; the sizer refuses anything else."""
    try:
        return kit.check_mim_side(side)
    except ValueError as error:
        raise SizingError(f"refused: {error}") from None


def side_for_capacitance(kit, target, cap="typ"):
    """The least grid side whose plate reaches the target capacitance, refused below the kit's least side."""
    goal = to_float(target, fF)
    if not goal > 0:
        raise SizingError(f"target {goal:g} fF is not positive")
    area, perimeter = mim_coefficients(kit, cap)
    grid = to_float(kit.rule("grid"), um)

    # Root of area s^2 + 4 perimeter s = goal, then up to the grid.
    root = (-4 * perimeter + math.sqrt((4 * perimeter) ** 2 + 4 * area * goal * 1e-15)) / (2 * area)
    steps = math.ceil(root / grid - 1e-9)
    while to_float(mim_capacitance(kit, Quantity(steps * grid, um), cap), fF) < goal - 1e-12:
        steps += 1
    side = Quantity(round(steps * grid, 6), um)

    least = kit.min_mim_side()
    if to_float(side, um) < to_float(least, um) - 1e-9:
        raise SizingError(f"refused: {goal:g} fF needs a MIM side of {to_float(side, um):g} um, "
                          f"below the kit's least square side of {to_float(least, um):g} um")
    return legal_side(kit, side)
