# ======================================================================
# test_spec.py   reader of the limits file
# ======================================================================

from pathlib import Path

import pytest

from lerassist.spec import SpecError, read_spec
from lerassist.units import Quantity, V, degC, mV, ns, um

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "column16.limits.toml"

ALL_CORNERS = ["tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125",
               "sf_m40", "sf_125", "fs_m40", "fs_125", "tt_cmin_125", "tt_cmax_m40"]


# ----------------------------------------------------------------------
# Locked limits file
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def spec():
    return read_spec(LIMITS)


def test_corners(spec):
    assert [corner.name for corner in spec.corners] == ALL_CORNERS
    corner = spec.corner("tt_cmin_125")
    assert corner.process == "tt"
    assert corner.vdd == Quantity(1.2, V)
    assert corner.temperature == Quantity(125, degC)
    assert corner.mim == "bcs"
    assert spec.corner("tt_m40").mim is None
    assert spec.corner("ss_m40").temperature.to("kelvin").magnitude == pytest.approx(233.15)


def test_rows(spec):
    assert len(spec.binding_rows) == 9
    assert [row.name for row in spec.stretch_rows] == ["write_vmin", "bitcell_area", "assist_energy"]

    depth = spec.row("nbl_depth")
    assert depth.min == Quantity(-250, mV)
    assert depth.max == Quantity(-100, mV)
    assert depth.at == {"vdd": (Quantity(0.9, V),)}
    assert [corner.name for corner in depth.corners] == ["tt_m40", "tt_125", "tt_cmin_125", "tt_cmax_m40"]
    assert depth.corners[2] is spec.corner("tt_cmin_125")
    assert depth.samples == 40

    sigma = spec.row("snm_3sigma")
    assert sigma.statistic == "3sigma"
    assert sigma.samples == 40

    assert spec.row("write_delay").max == Quantity(1.5, ns)
    assert spec.row("disturb").at["vdd"] == (Quantity(0.9, V), Quantity(1.32, V))
    assert spec.row("bitcell_area").max == Quantity(5, um ** 2)
    assert spec.row("write_ok").max.magnitude == 0
    assert spec.row("snm").samples is None

    overlap = spec.row("boost_overlap")
    assert overlap.min == Quantity(500, "ps")
    assert overlap.max is None
    assert overlap.at == {"vdd": (Quantity(0.9, V),)}
    assert [corner.name for corner in overlap.corners] == ALL_CORNERS
    assert overlap.samples == 40
    assert [corner.name for corner in spec.row("snm").corners] == ALL_CORNERS


# ----------------------------------------------------------------------
# Small cases
# ----------------------------------------------------------------------

def test_small_case_reads():
    small = read_spec(CASES / "spec_small.toml")
    depth = small.row("depth")
    assert depth.min == depth.max == Quantity(-250, mV)
    assert [corner.name for corner in depth.corners] == ["ff_125"]
    assert small.row("area").stretch


def test_missing_file(tmp_path):
    path = tmp_path / "spec_absent.toml"
    with pytest.raises(SpecError, match="spec_absent.toml: cannot read"):
        read_spec(path)


def test_garbled_file_names_file_and_line():
    with pytest.raises(SpecError, match=r"spec_garbled.toml: .*line 11"):
        read_spec(CASES / "spec_garbled.toml")


def test_unknown_corner():
    with pytest.raises(SpecError, match=r"spec_unknown_corner.toml:11: row depth: unknown corner tt_m45"):
        read_spec(CASES / "spec_unknown_corner.toml")


def test_min_above_max():
    with pytest.raises(SpecError, match=r"spec_min_above_max.toml:11: row depth: min -99 mV is above max"):
        read_spec(CASES / "spec_min_above_max.toml")


def test_unit_pint_cannot_read():
    with pytest.raises(SpecError, match=r"spec_bad_unit.toml:11: row delay: unit 'nsec_per_row'"):
        read_spec(CASES / "spec_bad_unit.toml")


@pytest.mark.parametrize("old, new, message", [
    ('process = "ff"', 'process = "typ"', "corner ff_125: process"),
    ('name    = "ff_125"', 'name    = "tt_m40"', "corner tt_m40: a second corner"),
    ("samples = 40", 'statistic = "3sigma"', "row depth: statistic 3sigma needs samples"),
    ("samples = 40", "samples = 0", "row depth: samples"),
    ("samples = 40", "sample = 40", "row depth: unknown field sample"),
    ("min     = -250", "min     = -249.9", "row depth: min -249.9 mV is above max -250 mV"),
])
def test_bad_fields(tmp_path, old, new, message):
    text = (CASES / "spec_small.toml").read_text()
    assert old in text
    path = tmp_path / "spec_changed.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SpecError, match=message):
        read_spec(path)
