# ======================================================================
# spec.py   reader of the locked limits file
# ======================================================================

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pint

from lerassist.units import Quantity, V, degC, ureg

DEFAULT_LIMITS = Path("signoff/column16.limits.toml")

PROCESSES  = ("tt", "ss", "ff", "sf", "fs")
CAP_LEVELS = ("bcs", "wcs")
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")

CORNER_KEYS = {"name", "process", "vdd", "temp", "cap", "res", "hbt"}
ROW_KEYS = {"name", "about", "figure", "min", "max", "unit", "cell", "at", "corners",
            "reason", "samples", "statistic", "stretch", "out_of_reach"}

CONDITION_UNITS = {"vdd": V, "temp": degC}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: Quantity
    temperature: Quantity
    mim: str | None
    resistor: str | None = None
    bipolar: str | None = None


@dataclass(frozen=True)
class Row:
    name: str
    about: str | None
    figure: str
    unit: pint.Unit | None
    min: Quantity | None
    max: Quantity | None
    cell: str | None
    at: dict
    corners: tuple
    samples: int | None
    statistic: str | None
    stretch: bool
    reason: str | None
    out_of_reach: tuple = ()

    @property
    def binding(self):
        return not self.stretch


@dataclass(frozen=True)
class Specification:
    path: Path
    kind: str | None
    kit: str | None
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"{self.path}: no corner {name}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(f"{self.path}: no row {name}")

    @property
    def binding_rows(self):
        return tuple(row for row in self.rows if row.binding)

    @property
    def stretch_rows(self):
        return tuple(row for row in self.rows if row.stretch)


# ----------------------------------------------------------------------
# Places in the file
# ----------------------------------------------------------------------

def _header_lines(text, table):
    pattern = re.compile(r"^\s*\[\[\s*" + re.escape(table) + r"\s*\]\]")
    return [number for number, line in enumerate(text.splitlines(), start=1)
            if pattern.match(line)]


class _Place:
    """File, line and name of one corner or row, for messages."""

    def __init__(self, path, line, kind, name):
        self.path, self.line, self.kind, self.name = path, line, kind, name

    def error(self, message):
        where = f"{self.path}:{self.line}" if self.line else f"{self.path}"
        return SpecError(f"{where}: {self.kind} {self.name}: {message}")


def _places(path, text, table, entries, kind):
    lines = _header_lines(text, table)

    # Inline arrays of tables have no header lines, so their entries carry no line.
    if len(lines) != len(entries):
        lines = [None] * len(entries)
    places = []
    for index, (line, entry) in enumerate(zip(lines, entries)):
        name = entry.get("name") if isinstance(entry, dict) else None
        places.append(_Place(path, line, kind, name if isinstance(name, str) else f"number {index + 1}"))
    return places


# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------

def _number(place, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise place.error(f"{key} = {value!r} is not a number")
    return value


def _text(place, key, value, required=False):
    if value is None and not required:
        return None
    if not isinstance(value, str) or not value:
        raise place.error(f"{key} = {value!r} is not a text")
    return value


def _choice(place, key, value, allowed):
    if value is None:
        return None
    if value not in allowed:
        raise place.error(f"{key} = {value!r} is not one of {', '.join(allowed)}")
    return value


def _unit(place, spelling):
    if spelling is None:
        return None
    if not isinstance(spelling, str) or not spelling.strip():
        raise place.error(f"unit = {spelling!r} is not a unit")

    # Sign-off spells squares as um2, which pint does not read, so the
    # trailing power is written out before parsing.
    written = re.sub(r"(?<=[A-Za-zµ])([23])$", r"**\1", spelling.strip())
    try:
        return ureg.parse_units(written)
    except Exception as error:
        raise place.error(f"unit {spelling!r} is not a unit that pint reads ({error})") from None


def _condition(place, key, value):
    values = value if isinstance(value, list) else [value]
    if not values:
        raise place.error(f"at.{key} is an empty list")
    unit = CONDITION_UNITS.get(key)
    if unit is None:
        return tuple(values)
    return tuple(Quantity(_number(place, f"at.{key}", item), unit) for item in values)


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def _corner(place, entry):
    if not isinstance(entry, dict):
        raise place.error("is not a table")

    # Fields present
    unknown = sorted(set(entry) - CORNER_KEYS)
    if unknown:
        raise place.error(f"unknown field {', '.join(unknown)}")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise place.error(f"has no field {key}")

    return Corner(
        name        = _text(place, "name", entry["name"], required=True),
        process     = _choice(place, "process", entry["process"], PROCESSES),
        vdd         = Quantity(_number(place, "vdd", entry["vdd"]), V),
        temperature = Quantity(_number(place, "temp", entry["temp"]), degC),
        mim         = _choice(place, "cap", entry.get("cap"), CAP_LEVELS),
        resistor    = _choice(place, "res", entry.get("res"), CAP_LEVELS),
        bipolar     = _choice(place, "hbt", entry.get("hbt"), CAP_LEVELS),
    )


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

def _row(place, entry, corners):
    if not isinstance(entry, dict):
        raise place.error("is not a table")

    # Fields present
    unknown = sorted(set(entry) - ROW_KEYS)
    if unknown:
        raise place.error(f"unknown field {', '.join(unknown)}")
    for key in ("name", "figure"):
        if key not in entry:
            raise place.error(f"has no field {key}")

    figure = _text(place, "figure", entry["figure"], required=True)
    if "." not in figure:
        raise place.error(f"figure {figure!r} is not written as BENCH.NAME or CELL.NAME")

    # Limits
    unit = _unit(place, entry.get("unit"))
    scale = unit if unit is not None else ureg.dimensionless
    least = entry.get("min")
    most = entry.get("max")
    least = None if least is None else Quantity(_number(place, "min", least), scale)
    most = None if most is None else Quantity(_number(place, "max", most), scale)
    if least is not None and most is not None and least > most:
        raise place.error(f"min {least:~g} is above max {most:~g}")

    # Conditions
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise place.error(f"at = {at!r} is not a table")
    conditions = {key: _condition(place, key, value) for key, value in at.items()}

    # Corners
    names = entry.get("corners")
    if names is None:
        chosen = corners
    else:
        if not isinstance(names, list) or not names:
            raise place.error(f"corners = {names!r} is not a list of corner names")
        known = {corner.name: corner for corner in corners}
        missing = [name for name in names if name not in known]
        if missing:
            raise place.error(f"unknown corner {', '.join(map(str, missing))}")
        chosen = tuple(known[name] for name in names)

    # Samples
    samples = entry.get("samples")
    if samples is not None:
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise place.error(f"samples = {samples!r} is not a positive whole number")
    statistic = _choice(place, "statistic", entry.get("statistic"), STATISTICS)
    if statistic is not None and samples is None:
        raise place.error(f"statistic {statistic} needs samples")

    # Stretch and attempts
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise place.error(f"stretch = {stretch!r} is not true or false")

    attempts = entry.get("out_of_reach", [])
    if not isinstance(attempts, list):
        raise place.error("out_of_reach is not a list")

    return Row(
        name         = _text(place, "name", entry["name"], required=True),
        about        = _text(place, "about", entry.get("about")),
        figure       = figure,
        unit         = unit,
        min          = least,
        max          = most,
        cell         = _text(place, "cell", entry.get("cell")),
        at           = conditions,
        corners      = chosen,
        samples      = samples,
        statistic    = statistic,
        stretch      = stretch,
        reason       = _text(place, "reason", entry.get("reason")),
        out_of_reach = tuple(attempts),
    )


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def _unique(places, entries, kind):
    seen = set()
    for place, entry in zip(places, entries):
        if entry.name in seen:
            raise place.error(f"a second {kind} of that name")
        seen.add(entry.name)


def read_spec(path=DEFAULT_LIMITS):
    """Corners and rows of a limits file, with units."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read the limits file ({error.strerror})") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from error

    # Tables
    corner_entries = data.get("corner", [])
    row_entries = data.get("spec", [])
    if not isinstance(corner_entries, list) or not corner_entries:
        raise SpecError(f"{path}: no [[corner]] tables")
    if not isinstance(row_entries, list) or not row_entries:
        raise SpecError(f"{path}: no [[spec]] rows")

    # Corners, then rows
    places = _places(path, text, "corner", corner_entries, "corner")
    corners = tuple(_corner(place, entry) for place, entry in zip(places, corner_entries))
    _unique(places, corners, "corner")

    places = _places(path, text, "spec", row_entries, "row")
    rows = tuple(_row(place, entry, corners) for place, entry in zip(places, row_entries))
    _unique(places, rows, "row")

    return Specification(path=path, kind=data.get("kind"), kit=data.get("kit"),
                         corners=corners, rows=rows)
