# ======================================================================
# test_netlist.py   schematics of the periphery cells
# ======================================================================

import dataclasses
import re

import pytest

from lerassist.netlist import (BOOST_CAP_PORTS, COLUMN16_PORTS, PRECHARGE_PORTS, SCHEMATICS, WRITE_DRIVER_PORTS, boost_cap_subckt,
                               precharge_subckt, write_driver_subckt)
from lerassist.record import read_record
from lerassist.units import Quantity, um

KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}


def devices(text):
    return [line for line in text.splitlines() if not line.startswith((".subckt", ".ends"))]


@pytest.mark.parametrize("cell", sorted(set(SCHEMATICS) - {"column16"}))
def test_only_kit_devices_and_no_multiplier(cell):
    text = SCHEMATICS[cell](read_record())
    lines = devices(text)
    assert lines and all(line.startswith("X") for line in lines)
    assert {line.split()[-3] for line in lines} <= KIT_MODELS
    assert not re.search(r"\bm\s*=", text)


def test_precharge_devices():
    text = precharge_subckt(read_record().precharge)
    assert text.splitlines()[0] == ".subckt precharge " + " ".join(PRECHARGE_PORTS)
    assert devices(text) == [
        "XPCL BL PRE_N VDD VDD sg13_lv_pmos w=0.600u l=0.130u",
        "XPCR BLB PRE_N VDD VDD sg13_lv_pmos w=0.600u l=0.130u",
        "XEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.400u l=0.130u",
    ]


def test_boost_cap_holds_its_dummies():
    sizes = dataclasses.replace(read_record().boost_cap, mim_side=Quantity(1.36, um))
    text  = boost_cap_subckt(sizes)
    assert text.splitlines()[0] == ".subckt boost_cap " + " ".join(BOOST_CAP_PORTS)
    assert devices(text) == [
        "XCDB VSS VSS cap_cmim w=1.360u l=1.360u",
        "XCT NBLT BOOSTT cap_cmim w=1.360u l=1.360u",
        "XCC NBLC BOOSTC cap_cmim w=1.360u l=1.360u",
        "XCDT VSS VSS cap_cmim w=1.360u l=1.360u",
    ]


@pytest.mark.parametrize("stages", [2, 6, 8])
def test_write_driver_counts_its_delay_stages(stages):
    sizes = dataclasses.replace(read_record().write_driver, delay_stages=stages)
    text = write_driver_subckt(sizes)
    assert text.splitlines()[0] == ".subckt write_driver " + " ".join(WRITE_DRIVER_PORTS)
    assert len(devices(text)) == 42 + 2 * stages
    chain = [line for line in devices(text) if line.startswith(("XNDLY", "XPDLY"))]
    assert len(chain) == 2 * stages and all("l=0.300u" in line for line in chain)
    assert "XNDLY1 DLY1 EN VSS VSS" in text and f"XNDLY{stages} BOOST_EN" in text


SIDE_NAMES = {"SELT": "SELC", "SELT_N": "SELC_N", "SELT_N_X": "SELC_N_X", "SWT": "SWC", "SWT_X": "SWC_X",
              "KT": "KC", "BOOSTT": "BOOSTC", "NBLT": "NBLC", "BL": "BLB", "BLB": "BL", "DIN_N": "DIN"}


def swapped(line):
    """A device line of side T with every name of side T turned into its side C partner."""
    name, *nodes = line.split()
    for token, partner in (("SELT", "SELC"), ("SWT", "SWC"), ("KT", "KC"), ("BOOSTT", "BOOSTC"), ("PDT", "PDC"),
                           ("HOLDT", "HOLDC")):
        name = name.replace(token, partner)
    return " ".join([name, *(SIDE_NAMES.get(node, node) for node in nodes)])


def test_write_driver_sides_are_alike():
    lines = devices(write_driver_subckt(read_record().write_driver))
    true_side = [line for line in lines if re.match(r"X\w*(SELT|SWT|KT|BOOSTT|PDT|HOLDT)\w*\s", line)]
    complement = sorted(line for line in lines if re.match(r"X\w*(SELC|SWC|KC|BOOSTC|PDC|HOLDC)\w*\s", line))
    assert sorted(swapped(line) for line in true_side) == complement and len(true_side) == 17


def test_write_driver_opens_the_switch_before_the_driver_falls():
    text = write_driver_subckt(read_record().write_driver)
    # The switch gate drives the driver through two inverters.
    assert "XSWT NBLT SWT VSS VSS" in text
    assert "XNKT KT SWT VSS VSS" in text and "XNBOOSTT BOOSTT KT VSS VSS" in text
    assert "XPDT BL SELT NBLT VSS" in text and "XPDC BLB SELC NBLC VSS" in text
    assert "XHOLDT BLB SELT_N VDD VDD sg13_lv_pmos w=0.600u" in text and "XHOLDC BL SELC_N VDD VDD" in text


def test_column16_places_each_cell_by_name():
    text = SCHEMATICS["column16"](read_record())
    assert text.splitlines()[0] == ".subckt column16 " + " ".join(COLUMN16_PORTS)
    lines = devices(text)
    assert [line.split()[-1] for line in lines] == ["bitcell"] * 16 + ["precharge", "write_driver", "boost_cap"]
    assert "XROW15 BL BLB WL15 Q15 QB15 VDD VSS bitcell" in lines
    assert not re.search(r"\bm\s*=", text)
