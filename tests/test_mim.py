# ======================================================================
# test_mim.py   MIM side refusal and capacitance from the kit
# ======================================================================

import dataclasses
import shutil

import pytest

from lerassist.sizing.mim import (CORNER_FILE, MODEL_FILE, SizingError, legal_side, mim_capacitance,
                                  side_for_capacitance)
from lerassist.units import Quantity, fF, um


# ----------------------------------------------------------------------
# Least side
# ----------------------------------------------------------------------

def test_side_below_mim_f_is_refused_and_the_least_side_accepted(kit):
    with pytest.raises(SizingError, match=r"refused: MIM side 1.14 um gives 1.2996 um2, below Mim.f"):
        legal_side(kit, Quantity(1.14, um))
    assert legal_side(kit, Quantity(1.145, um)) == Quantity(1.145, um)


def test_side_off_the_grid_is_refused(kit):
    with pytest.raises(SizingError, match="off the 0.005 um grid"):
        legal_side(kit, Quantity(1.362, um))


# ----------------------------------------------------------------------
# Capacitance against the hand figure
# ----------------------------------------------------------------------

# 1.5 fF/um2 of area and 0.04 fF/um of perimeter at cap_typ; bcs and wcs scale the area term only.
@pytest.mark.parametrize("cap, area_scale", [("typ", 1.0), ("bcs", 0.9), ("wcs", 1.1)])
def test_capacitance_equals_the_hand_figure(kit, cap, area_scale):
    side = 1.36
    hand = 1.5 * area_scale * side * side + 0.04 * 4 * side
    assert mim_capacitance(kit, Quantity(side, um), cap).m_as(fF) == pytest.approx(hand, rel=1e-9)


def test_least_side_reaches_its_target(kit):
    side = side_for_capacitance(kit, Quantity(3.0, fF))
    assert side == Quantity(1.365, um)
    assert mim_capacitance(kit, side).m_as(fF) >= 3.0
    assert mim_capacitance(kit, Quantity(1.36, um)).m_as(fF) < 3.0


def test_target_below_the_least_side_is_refused(kit):
    with pytest.raises(SizingError, match="below the kit's least square side of 1.145 um"):
        side_for_capacitance(kit, Quantity(1.0, fF))


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

@pytest.fixture
def copied_kit(tmp_path, kit):
    """A kit whose capacitor model files are copies that a test may spoil."""
    for name in (CORNER_FILE, MODEL_FILE):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit.root / name, tmp_path / name)
    return dataclasses.replace(kit, root=tmp_path)


def test_missing_model_file_fails(copied_kit):
    (copied_kit.root / MODEL_FILE).unlink()
    with pytest.raises(SizingError, match="cannot read the capacitor models"):
        mim_capacitance(copied_kit, Quantity(1.36, um))


def test_garbled_area_coefficient_fails(copied_kit):
    path = copied_kit.root / CORNER_FILE
    path.write_text(path.read_text().replace(".param cap_carea = 1.5E-15", ".param cap_carea = 1.5Q-15"))
    with pytest.raises(SizingError, match="no cap_carea in section cap_typ"):
        mim_capacitance(copied_kit, Quantity(1.36, um))


def test_unknown_cap_corner_and_bad_side_fail(kit):
    with pytest.raises(SizingError, match="not one of"):
        mim_capacitance(kit, Quantity(1.36, um), "nominal")
    with pytest.raises(SizingError, match="not positive"):
        mim_capacitance(kit, Quantity(0.0, um))
