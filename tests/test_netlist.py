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


@pytest.mark.parametrize("stages", [1, 3, 5])
def test_write_driver_counts_its_break_before_make_stages(stages):
    sizes = dataclasses.replace(read_record().write_driver, bbm_stages=stages)
    text = write_driver_subckt(sizes)
    assert text.splitlines()[0] == ".subckt write_driver " + " ".join(WRITE_DRIVER_PORTS)
    assert len(devices(text)) == 52 + 4 * stages
    chain = [line for line in devices(text) if line.startswith(("XNBBMT", "XPBBMT"))]
    assert len(chain) == 2 * stages
    assert "XNBBMT1 " + ("KT" if stages == 1 else "BBMT1") + " SWT VSS VSS" in text
    assert f"XNBBMT{stages} KT " in text and "XNBOOSTT BOOSTT KT VSS VSS" in text


def test_write_driver_enables_from_we_csel_and_wlen():
    text = write_driver_subckt(read_record().write_driver)
    assert "XNBENA BOOST_EN_N WE BOOST_EN_N_X VSS" in text and "XNBENB BOOST_EN_N_X CSEL BOOST_EN_N_Y VSS" in text
    assert "XNBENC BOOST_EN_N_Y WLEN VSS VSS" in text
    assert "XNSELTA SELT_N WE SELT_N_X VSS" in text and "XNSELTC SELT_N_Y DIN_N VSS VSS" in text


SIDE_NAMES = {"SELT": "SELC", "SELT_N": "SELC_N", "SELT_N_X": "SELC_N_X", "SELT_N_Y": "SELC_N_Y",
              "SELT_X": "SELC_X", "SWT": "SWC", "SWT_X": "SWC_X", "KT": "KC", "BOOSTT": "BOOSTC", "NBLT": "NBLC",
              "SENSET": "SENSEC", "BL": "BLB", "BLB": "BL", "DIN_N": "DIN"}


def swapped(line):
    """A device line of side T with every name of side T turned into its side C partner."""
    name, *nodes = line.split()
    for token, partner in (("SELT", "SELC"), ("SWT", "SWC"), ("KT", "KC"), ("BOOSTT", "BOOSTC"), ("PDT", "PDC"),
                           ("HOLDT", "HOLDC"), ("SENSET", "SENSEC"), ("BBMT", "BBMC"), ("PDGT", "PDGC")):
        name = name.replace(token, partner)
    return " ".join([name, *(SIDE_NAMES.get(node, node) for node in nodes)])


def test_write_driver_sides_are_alike():
    lines = devices(write_driver_subckt(read_record().write_driver))
    true_side = [line for line in lines if re.match(r"X\w*(SELT|SWT|BBMT|BOOSTT|PDT|PDGT|HOLDT|SENSET)\w*\s", line)]
    complement = sorted(line for line in lines if re.match(r"X\w*(SELC|SWC|BBMC|BOOSTC|PDC|PDGC|HOLDC|SENSEC)\w*\s", line))
    assert sorted(swapped(line) for line in true_side) == complement and len(true_side) == 23


def test_write_driver_opens_the_switch_before_the_driver_falls():
    text = write_driver_subckt(read_record().write_driver)
    # The switch gate drives the driver through the break-before-make inverter.
    assert "XSWT NBLT SWT VSS VSS" in text
    assert "XNBBMT1 KT SWT VSS VSS" in text and "XNBOOSTT BOOSTT KT VSS VSS" in text
    assert "XNPDGTB SELT_X SWT VSS VSS" in text and "XNSENSET SENSET BL VSS VSS" in text
    assert "XPDT BL SELT NBLT VSS" in text and "XPDC BLB SELC NBLC VSS" in text
    assert "XHOLDT BLB SELT_N VDD VDD sg13_lv_pmos w=0.600u" in text and "XHOLDC BL SELC_N VDD VDD" in text


def test_column16_places_each_cell_by_name():
    text = SCHEMATICS["column16"](read_record())
    assert text.splitlines()[0] == ".subckt column16 " + " ".join(COLUMN16_PORTS)
    lines = devices(text)
    assert [line.split()[-1] for line in lines] == ["bitcell"] * 16 + ["precharge", "write_driver", "boost_cap"]
    assert "XROW15 BL BLB WL15 Q15 QB15 VDD VSS bitcell" in lines
    assert not re.search(r"\bm\s*=", text)
