# ======================================================================
# record.py   reader of the sizing record designs/column16.toml
# ======================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from lerassist.units import Quantity, um

GRID_NM = 5
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13

DEFAULT_RECORD = Path("designs/column16.toml")


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class BitcellSizes:
    pulldown_w: Quantity
    pulldown_l: Quantity
    access_w: Quantity
    access_l: Quantity
    pullup_w: Quantity
    pullup_l: Quantity


@dataclass(frozen=True)
class Record:
    path: Path
    bitcell: BitcellSizes


# ----------------------------------------------------------------------
# Field checks
# ----------------------------------------------------------------------

def _dimension(path, table, section, key, least):
    if key not in table:
        raise RecordError(f"{path}: [{section}] has no field {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{path}: [{section}] {key} = {value!r} is not a number")
    if value <= 0:
        raise RecordError(f"{path}: [{section}] {key} = {value} must be positive")
    nanometres = value * 1000.0
    if abs(nanometres - GRID_NM * round(nanometres / GRID_NM)) > 1e-6:
        raise RecordError(f"{path}: [{section}] {key} = {value} um is off the {GRID_NM} nm grid")
    if value < least - 1e-9:
        raise RecordError(f"{path}: [{section}] {key} = {value} um is below the least {least} um")
    return Quantity(value, um)


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def read_record(path=DEFAULT_RECORD):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the sizing record ({error.strerror})") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from error

    if "bitcell" not in data:
        raise RecordError(f"{path}: no [bitcell] table")
    cell = data["bitcell"]
    sizes = BitcellSizes(
        pulldown_w=_dimension(path, cell, "bitcell", "pulldown_w_um", MIN_WIDTH_UM),
        pulldown_l=_dimension(path, cell, "bitcell", "pulldown_l_um", MIN_LENGTH_UM),
        access_w=_dimension(path, cell, "bitcell", "access_w_um", MIN_WIDTH_UM),
        access_l=_dimension(path, cell, "bitcell", "access_l_um", MIN_LENGTH_UM),
        pullup_w=_dimension(path, cell, "bitcell", "pullup_w_um", MIN_WIDTH_UM),
        pullup_l=_dimension(path, cell, "bitcell", "pullup_l_um", MIN_LENGTH_UM),
    )
    return Record(path=path, bitcell=sizes)
