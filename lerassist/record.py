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

FIELDS = {
    "bitcell":      {"pulldown_w_um", "pulldown_l_um", "access_w_um", "access_l_um", "pullup_w_um",
                     "pullup_l_um"},
    "precharge":    {"precharge_w_um", "equalise_w_um", "length_um"},
    "write_driver": {"logic_nmos_w_um", "logic_pmos_w_um", "pulldown_w_um", "switch_w_um", "hold_w_um",
                     "driver_nmos_w_um", "driver_pmos_w_um", "delay_l_um", "delay_stages", "length_um"},
    "boost_cap":    {"mim_side_um"},
}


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
class PrechargeSizes:
    precharge_w: Quantity
    equalise_w:  Quantity
    length:      Quantity


@dataclass(frozen=True)
class WriteDriverSizes:
    logic_nmos_w:  Quantity
    logic_pmos_w:  Quantity
    pulldown_w:    Quantity
    switch_w:      Quantity
    hold_w:        Quantity
    driver_nmos_w: Quantity
    driver_pmos_w: Quantity
    delay_l:       Quantity
    delay_stages:  int
    length:        Quantity


@dataclass(frozen=True)
class BoostCapSizes:
    mim_side: Quantity


@dataclass(frozen=True)
class Record:
    path:         Path
    bitcell:      BitcellSizes
    precharge:    PrechargeSizes
    write_driver: WriteDriverSizes
    boost_cap:    BoostCapSizes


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


def _stages(path, table, section, key):
    if key not in table:
        raise RecordError(f"{path}: [{section}] has no field {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecordError(f"{path}: [{section}] {key} = {value!r} is not a whole number")
    # An odd count would invert boost_en.
    if value < 2 or value % 2:
        raise RecordError(f"{path}: [{section}] {key} = {value} must be an even count of at least 2")
    return value


def _table(path, data, section):
    if section not in data:
        raise RecordError(f"{path}: no [{section}] table")
    table = data[section]
    if not isinstance(table, dict):
        raise RecordError(f"{path}: {section} is not a table")
    return table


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

    def width(section, key):
        return _dimension(path, _table(path, data, section), section, key, MIN_WIDTH_UM)

    def length(section, key):
        return _dimension(path, _table(path, data, section), section, key, MIN_LENGTH_UM)

    bitcell = BitcellSizes(
        pulldown_w = width("bitcell", "pulldown_w_um"),
        pulldown_l = length("bitcell", "pulldown_l_um"),
        access_w   = width("bitcell", "access_w_um"),
        access_l   = length("bitcell", "access_l_um"),
        pullup_w   = width("bitcell", "pullup_w_um"),
        pullup_l   = length("bitcell", "pullup_l_um"),
    )
    precharge = PrechargeSizes(
        precharge_w = width("precharge", "precharge_w_um"),
        equalise_w  = width("precharge", "equalise_w_um"),
        length      = length("precharge", "length_um"),
    )
    write_driver = WriteDriverSizes(
        logic_nmos_w  = width("write_driver", "logic_nmos_w_um"),
        logic_pmos_w  = width("write_driver", "logic_pmos_w_um"),
        pulldown_w    = width("write_driver", "pulldown_w_um"),
        switch_w      = width("write_driver", "switch_w_um"),
        hold_w        = width("write_driver", "hold_w_um"),
        driver_nmos_w = width("write_driver", "driver_nmos_w_um"),
        driver_pmos_w = width("write_driver", "driver_pmos_w_um"),
        delay_l       = length("write_driver", "delay_l_um"),
        delay_stages  = _stages(path, _table(path, data, "write_driver"), "write_driver", "delay_stages"),
        length        = length("write_driver", "length_um"),
    )

    # The side is drawn as recorded, also below the kit's least square, so that
    # DRC and the rows judge it; the sizer is what refuses a side too small.
    boost_cap = BoostCapSizes(
        mim_side = _dimension(path, _table(path, data, "boost_cap"), "boost_cap", "mim_side_um", 0.0),
    )

    # unknown tables and fields
    for section, table in data.items():
        if section not in FIELDS:
            raise RecordError(f"{path}: unknown table [{section}]")
        unknown = sorted(set(table) - FIELDS[section])
        if unknown:
            raise RecordError(f"{path}: [{section}] has an unknown field {', '.join(unknown)}")
    return Record(path=path, bitcell=bitcell, precharge=precharge, write_driver=write_driver,
                  boost_cap=boost_cap)
