# ======================================================================
# test_relation.py   relation check against a boost transient
# ======================================================================

import subprocess
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import pytest

from lerassist.sizing import relation
from lerassist.sizing.assist import RelationError, fC
from lerassist.sizing.relation import (check, check_residual, couplings, find_corner, load, off_percent, verdict,
                                       worst_off)
from lerassist.units import Quantity, mV

PROJECT = Path(__file__).resolve().parents[1]


def netlist(tmp_path, text):
    path = tmp_path / "column16.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------

def test_couplings_add_both_orders_of_a_pair(tmp_path):
    pairs = couplings(netlist(tmp_path, "* x\nX1 a b c d sg13_lv_nmos w=1u l=0.13u\n"
                                        "C1 BL VSS 1e-15\nC2 vss bl 2.5e-15\nC3 BL NBLT 4e-16\n"))
    assert pairs[("bl", "vss")] == pytest.approx(3.5)
    assert pairs[("bl", "nblt")] == pytest.approx(0.4)


def test_load_leaves_out_the_moving_nets(tmp_path):
    pairs = couplings(netlist(tmp_path, "C1 BL VSS 1e-15\nC2 BL NBLT 2e-15\nC3 BL BOOSTT 3e-15\n"))
    assert load(pairs, "bl", {"bl", "nblt", "boostt"}) == pytest.approx(1.0)
    with pytest.raises(RelationError, match="no wiring on nblt"):
        load(pairs, "nblt", {"bl", "nblt", "boostt"})


@pytest.mark.parametrize("text, message", [
    ("C1 BL VSS 1f\n",         "is not a capacitor with a value in farads"),
    ("C1 BL VSS\n",            "is not a capacitor with a value in farads"),
    ("C1 BL VSS 1e-15 extra\n", "is not a capacitor with a value in farads"),
    ("* no capacitors\n",      "no wiring capacitance found"),
])
def test_garbled_or_empty_netlist_fails(tmp_path, text, message):
    with pytest.raises(RelationError, match=message):
        couplings(netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RelationError, match="cannot read the extracted netlist"):
        couplings(tmp_path / "none.spice")


# ----------------------------------------------------------------------
# Comparison and verdict
# ----------------------------------------------------------------------

def test_off_percent_against_the_hand_figure():
    assert off_percent(Quantity(-200, mV), Quantity(-220, mV)) == pytest.approx(10.0)
    assert off_percent(Quantity(-200, mV), Quantity(-180, mV)) == pytest.approx(10.0)
    with pytest.raises(RelationError, match="not below ground"):
        off_percent(Quantity(5, mV), Quantity(-180, mV))


def test_worst_off_in_both_orders():
    assert worst_off({"bitline": 4.0, "NBL node": 12.0}) == ("NBL node", 12.0)
    assert worst_off({"bitline": 12.0, "NBL node": 4.0}) == ("bitline", 12.0)
    with pytest.raises(RelationError):
        worst_off({})


def test_verdict_just_inside_and_just_past_the_limit():
    assert verdict(9.99) == (0, "relation within 10 %")
    assert verdict(10.01) == (1, "relation off by 10 %")
    assert verdict(47.0) == (1, "relation off by 47 %")


@pytest.mark.parametrize("residual, passes", [(17.9, True), (-17.9, True), (18.1, False), (-18.1, False)])
def test_residual_just_inside_and_past_2_percent(residual, passes):
    if passes:
        check_residual(Quantity(residual, mV), 0.9)
    else:
        with pytest.raises(RelationError, match="not under 2 % of VDD"):
            check_residual(Quantity(residual, mV), 0.9)


# Switch gate side 1.5 fF of overlap, 1.2 fF to NBLT and 0.3 fF to BL; kick
# side 0.1 and 0.05 fF. At 0.9 V the hand figure is 0.9 x (3.0 - 0.15) fC.
DEVICES = {"pd_cgg": 1e-15, "pd_cgdol": 0.0, "pd_cgsol": 0.0, "pd_cjd": 0.0, "pd_cjs": 0.0,
           "off_cjd": 0.0, "off_cgdol": 1.5e-15, "off_cdd": 0.0}
PAIRS   = Counter({("bl", "vss"): 5.0, ("nblt", "vss"): 4.0, ("nblt", "xdrv_swt"): 1.2, ("bl", "xdrv_swt"): 0.3,
                   ("nblt", "xdrv_kt"): 0.1, ("bl", "xdrv_kt"): 0.05})


def test_switch_charge_counts_the_whole_gate_swing_less_the_kick(kit, record, tmp_path, monkeypatch):
    monkeypatch.setattr(relation, "device_figures", lambda *args: DEVICES)
    monkeypatch.setattr(relation, "junction_capacitance", lambda *args, **kwargs: SimpleNamespace(drains=()))
    parts = relation.relation_terms(kit, record, PAIRS, find_corner("tt_m40"), 0.9, Quantity(0, mV), tmp_path)
    assert parts.terms.qsw.m_as(fC) == pytest.approx(0.9 * (1.5 + 1.2 + 0.3 - 0.1 - 0.05))


def test_unknown_corner_fails():
    with pytest.raises(RelationError, match="corner 'nokit_m40' is not one of"):
        find_corner("nokit_m40")


# ----------------------------------------------------------------------
# The built column
# ----------------------------------------------------------------------

@pytest.mark.needs_ngspice
def test_relation_holds_on_the_built_column(kit, record, tmp_path, monkeypatch):
    built = PROJECT / "build" / "column16" / "column16.gds"
    assert built.is_file(), f"{built} is missing; the tests run after 'make build'"
    done = subprocess.run(["signoff", "extract", "signoff/column16.toml", "column16", "--to", str(tmp_path / "extracted"),
                           "--out", str(tmp_path / "log")], cwd=PROJECT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    monkeypatch.chdir(PROJECT)
    lines, off = check(kit, record, tmp_path / "extracted" / "column16.spice", find_corner("tt_m40"), 0.9,
                       tmp_path / "runs")
    assert off < 10.0, "\n".join(lines)
    assert any(line.lstrip().startswith("bitline with row 15's word line up") for line in lines)
