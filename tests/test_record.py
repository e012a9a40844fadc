# ======================================================================
# test_record.py   sizing record reader and bitcell schematic
# ======================================================================

import pytest

from lerassist.netlist import bitcell_subckt
from lerassist.record import RecordError, read_record
from lerassist.units import um

GOOD = """
[bitcell]
pulldown_w_um = 0.30
pulldown_l_um = 0.13
access_w_um   = 0.20
access_l_um   = 0.13
pullup_w_um   = 0.15
pullup_l_um   = 0.13
"""


def write(tmp_path, text):
    path = tmp_path / "column16.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def test_committed_record_reads():
    sizes = read_record().bitcell
    assert sizes.pulldown_w.m_as(um) == pytest.approx(0.30)
    assert sizes.access_w.m_as(um) == pytest.approx(0.20)
    assert sizes.pullup_w.m_as(um) == pytest.approx(0.15)


@pytest.mark.parametrize("old, new, message", [
    ("pullup_w_um   = 0.15\n", "",                     "no field pullup_w_um"),
    ("access_w_um   = 0.20",    "access_w_um   = -0.20", "must be positive"),
    ("pulldown_w_um = 0.30",    "pulldown_w_um = 0.302", "off the 5 nm grid"),
])
def test_bad_field_fails(tmp_path, old, new, message):
    path = write(tmp_path, GOOD.replace(old, new))
    with pytest.raises(RecordError, match=message):
        read_record(path)


def test_width_just_below_least_fails_and_least_passes(tmp_path):
    below = write(tmp_path, GOOD.replace("pullup_w_um   = 0.15", "pullup_w_um   = 0.145"))
    with pytest.raises(RecordError, match="below the least 0.15"):
        read_record(below)
    least = write(tmp_path, GOOD.replace("pullup_w_um   = 0.15", "pullup_w_um   = 0.150"))
    assert read_record(least).bitcell.pullup_w.m_as(um) == pytest.approx(0.15)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(RecordError, match="line"):
        read_record(write(tmp_path, "[bitcell\npulldown_w_um = 0.3\n"))
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "absent.toml")


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def test_schematic_has_six_devices_and_no_multiplier():
    text = bitcell_subckt(read_record().bitcell)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 6
    assert " m=" not in text
    assert sum("sg13_lv_pmos" in line for line in devices) == 2
    assert "XPDL Q QB VSS VSS sg13_lv_nmos w=0.300u l=0.130u" in devices
    assert "XPUR QB Q VDD VDD sg13_lv_pmos w=0.150u l=0.130u" in devices
