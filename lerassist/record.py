# ======================================================================
# record.py   reader of the sizing record designs/column16.toml
# ======================================================================

import tomllib
from dataclasses import dataclass, field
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
    "write_driver": {"logic_nmos_w_um", "logic_pmos_w_um", "select_nmos_w_um", "pulldown_w_um", "switch_w_um", "hold_w_um",
                     "driver_nmos_w_um", "driver_pmos_w_um", "switch_nand_nmos_w_um", "switch_nand_pmos_w_um",
                     "sense_nmos_w_um", "sense_pmos_w_um", "bbm_stages", "length_um"},
    "boost_cap":    {"mim_side_um"},
}

# Figures that lerassist size writes beside the sizes; build reads none of them.
SIZING_TEXT    = {"command", "extraction", "transient_shallow_at", "transient_deep_at", "snm_at", "delay_at",
                  "overlap_at"}
SIZING_NUMBERS = {"cell_ratio", "pullup_ratio", "bitcell_area_um2", "snm_mv", "snm_3sigma_mv", "delay_ns",
                  "cbl_geometry_ff", "cbl_extraction_ff", "cbl_signoff_ff", "cnode_extraction_ff",
                  "cnode_signoff_ff", "cboost_ff", "relation_shallow_mv", "relation_deep_mv",
                  "transient_shallow_mv", "transient_deep_mv", "margin_nbl_depth_mv", "margin_nbl_floor_mv",
                  "overlap_ps", "samples"}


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
    logic_nmos_w:       Quantity
    logic_pmos_w:       Quantity
    select_nmos_w:      Quantity
    pulldown_w:         Quantity
    switch_w:           Quantity
    hold_w:             Quantity
    driver_nmos_w:      Quantity
    driver_pmos_w:      Quantity
    switch_nand_nmos_w: Quantity
    switch_nand_pmos_w: Quantity
    sense_nmos_w:       Quantity
    sense_pmos_w:       Quantity
    bbm_stages:         int
    length:             Quantity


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
    sizing:       dict = field(default_factory=dict)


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
    # An even count would turn the boost driver's edge against the switch's.
    if value < 1 or not value % 2:
        raise RecordError(f"{path}: [{section}] {key} = {value} must be an odd count of at least 1")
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
        logic_nmos_w       = width("write_driver", "logic_nmos_w_um"),
        logic_pmos_w       = width("write_driver", "logic_pmos_w_um"),
        select_nmos_w      = width("write_driver", "select_nmos_w_um"),
        pulldown_w         = width("write_driver", "pulldown_w_um"),
        switch_w           = width("write_driver", "switch_w_um"),
        hold_w             = width("write_driver", "hold_w_um"),
        driver_nmos_w      = width("write_driver", "driver_nmos_w_um"),
        driver_pmos_w      = width("write_driver", "driver_pmos_w_um"),
        switch_nand_nmos_w = width("write_driver", "switch_nand_nmos_w_um"),
        switch_nand_pmos_w = width("write_driver", "switch_nand_pmos_w_um"),
        sense_nmos_w       = width("write_driver", "sense_nmos_w_um"),
        sense_pmos_w       = width("write_driver", "sense_pmos_w_um"),
        bbm_stages         = _stages(path, _table(path, data, "write_driver"), "write_driver", "bbm_stages"),
        length             = length("write_driver", "length_um"),
    )

    # The side is drawn as recorded, also below the kit's least square, so that
    # DRC and the rows judge it; the sizer is what refuses a side too small.
    boost_cap = BoostCapSizes(
        mim_side = _dimension(path, _table(path, data, "boost_cap"), "boost_cap", "mim_side_um", 0.0),
    )

    sizing = _sizing(path, data.get("sizing", {}))

    # unknown tables and fields
    for section, table in data.items():
        if section == "sizing":
            continue
        if section not in FIELDS:
            raise RecordError(f"{path}: unknown table [{section}]")
        unknown = sorted(set(table) - FIELDS[section])
        if unknown:
            raise RecordError(f"{path}: [{section}] has an unknown field {', '.join(unknown)}")
    return Record(path=path, bitcell=bitcell, precharge=precharge, write_driver=write_driver,
                  boost_cap=boost_cap, sizing=sizing)


def _sizing(path, table):
    if not isinstance(table, dict):
        raise RecordError(f"{path}: sizing is not a table")
    for key, value in table.items():
        if key in SIZING_TEXT:
            if not isinstance(value, str):
                raise RecordError(f"{path}: [sizing] {key} = {value!r} is not text")
        elif key in SIZING_NUMBERS:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RecordError(f"{path}: [sizing] {key} = {value!r} is not a number")
        else:
            raise RecordError(f"{path}: [sizing] has an unknown field {key}")
    return dict(table)


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

TITLES = {
    "bitcell":      "Bitcell",
    "precharge":    "Precharge and equalise",
    "write_driver": "Write driver and boost_en logic",
    "boost_cap":    "Boost capacitor",
    "sizing":       "Figures of the sizing run",
}
RULE = "# " + "-" * 70


def _micrometres(value):
    number = value.m_as(um) if isinstance(value, Quantity) else float(value)
    text = f"{number:.3f}"
    return text[:-1] if text.endswith("0") else text


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    return f"{float(value):.3f}"


def _fields(sizes, section):
    """A sizes table's fields in the record's spelling, in the dataclass's order."""
    values = {}
    for name, value in vars(sizes).items():
        key = name if isinstance(value, int) else f"{name}_um"
        if key not in FIELDS[section]:
            raise RecordError(f"[{section}] has no field {key} to write")
        values[key] = value if isinstance(value, int) else _micrometres(value)
    return values


def record_text(record, command, sizing):
    """The text of a generated sizing record."""
    lines = [f"# Generated by {command}.", "# Run the command again rather than editing this file."]
    tables = {section: _fields(getattr(record, section), section) for section in FIELDS}
    if sizing:
        tables["sizing"] = {key: _value(value) for key, value in sizing.items()}
    for section, values in tables.items():
        width = max(len(key) for key in values)
        lines += ["", RULE, f"# {TITLES[section]}", RULE, "", f"[{section}]"]
        lines += [f"{key:<{width}} = {value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
