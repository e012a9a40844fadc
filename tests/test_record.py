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

[precharge]
precharge_w_um = 0.60
equalise_w_um  = 0.40
length_um      = 0.13

[write_driver]
logic_nmos_w_um       = 0.30
logic_pmos_w_um       = 0.45
select_nmos_w_um      = 0.60
pulldown_w_um         = 1.00
switch_w_um           = 1.00
hold_w_um             = 0.60
driver_nmos_w_um      = 1.00
driver_pmos_w_um      = 1.50
switch_nand_nmos_w_um = 0.60
switch_nand_pmos_w_um = 0.90
sense_nmos_w_um       = 0.50
sense_pmos_w_um       = 1.00
bbm_stages            = 3
length_um             = 0.13

[boost_cap]
mim_side_um = 1.36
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
    assert sizes.access_w.m_as(um) == pytest.approx(0.30)
    assert sizes.pullup_w.m_as(um) == pytest.approx(0.20)


@pytest.mark.parametrize("old, new, message", [
    ("pullup_w_um   = 0.15\n",    "",                          "no field pullup_w_um"),
    ("access_w_um   = 0.20",       "access_w_um   = -0.20",     "must be positive"),
    ("pulldown_w_um = 0.30",       "pulldown_w_um = 0.302",     r"\[bitcell\] pulldown_w_um = 0.302 um is off the 5 nm grid"),
    ("equalise_w_um  = 0.40\n",   "",                          r"\[precharge\] has no field equalise_w_um"),
    ("precharge_w_um = 0.60",      "precharge_w_um = -0.60",    r"\[precharge\] precharge_w_um = -0.6 must be positive"),
    ("precharge_w_um = 0.60",      "precharge_w_um = 0.603",    r"\[precharge\] precharge_w_um = 0.603 um is off"),
    ("switch_w_um           = 1.00\n", "",                          r"\[write_driver\] has no field switch_w_um"),
    ("switch_nand_pmos_w_um = 0.90\n", "",                          r"\[write_driver\] has no field switch_nand_pmos_w_um"),
    ("switch_w_um           = 1.00",    "switch_w_um           = -1.00",  r"\[write_driver\] switch_w_um = -1.0 must be positive"),
    ("driver_pmos_w_um      = 1.50",    "driver_pmos_w_um      = 1.502",  r"\[write_driver\] driver_pmos_w_um = 1.502 um is off"),
    ("bbm_stages            = 3",       "bbm_stages            = 4",      "must be an odd count"),
    ("bbm_stages            = 3",       "bbm_stages            = 0",      "must be an odd count"),
    ("bbm_stages            = 3",       "bbm_stages            = -1",     "must be an odd count"),
    ("bbm_stages            = 3",       "bbm_stages            = 3.0",    "not a whole number"),
    ("bbm_stages            = 3",       "bbm_stages            = true",   "not a whole number"),
    ("bbm_stages            = 3",       "delay_stages          = 4",      r"\[write_driver\] has no field bbm_stages"),
    ("sense_pmos_w_um       = 1.00\n", "",                          r"\[write_driver\] has no field sense_pmos_w_um"),
    ("mim_side_um = 1.36\n",      "",                          r"\[boost_cap\] has no field mim_side_um"),
    ("mim_side_um = 1.36",         "mim_side_um = -1.36",       r"\[boost_cap\] mim_side_um = -1.36 must be positive"),
    ("mim_side_um = 1.36",         "mim_side_um = 1.362",       r"\[boost_cap\] mim_side_um = 1.362 um is off"),
    ("length_um      = 0.13",      "length_um      = 0.13\nlenght_um = 0.13", r"\[precharge\] has an unknown field lenght_um"),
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


def test_missing_table_fails(tmp_path):
    text = GOOD.split("[boost_cap]")[0]
    with pytest.raises(RecordError, match=r"no \[boost_cap\] table"):
        read_record(write(tmp_path, text))


def test_unknown_table_fails(tmp_path):
    with pytest.raises(RecordError, match=r"unknown table \[sense_amp\]"):
        read_record(write(tmp_path, GOOD + "\n[sense_amp]\nwidth_um = 0.5\n"))


def test_mim_side_below_the_kit_minimum_is_read_as_recorded(tmp_path):
    # The record is drawn as it stands, so a small side is for DRC and the sizer to judge.
    path = write(tmp_path, GOOD.replace("mim_side_um = 1.36", "mim_side_um = 0.96"))
    assert read_record(path).boost_cap.mim_side.m_as(um) == pytest.approx(0.96)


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
    assert "XPUR QB Q VDD VDD sg13_lv_pmos w=0.200u l=0.130u" in devices
