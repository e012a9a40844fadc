# ======================================================================
# test_assist.py   charge-sharing relation of the NBL boost
# ======================================================================

import pytest

from lerassist.sizing.assist import BoostTerms, RelationError, cboost_for_depth, fC, relation_depth
from lerassist.units import Quantity, V, fF, mV


def terms(**changes):
    values = dict(vdd=Quantity(0.9, V), cboost=Quantity(5.43, fF), cbl=Quantity(13.745, fF),
                  cnode=Quantity(8.0, fF), qsw=Quantity(1.0, fC), vres=Quantity(18.0, mV))
    values.update(changes)
    return BoostTerms(**values)


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

# -(0.9 V x 5.43 fF + 1 fC - 18 mV x 13.745 fF) / (5.43 + 13.745 + 8 fF)
#   = -(4.887 + 1 - 0.24741) fC / 27.175 fF = -207.53 mV
def test_depth_equals_the_hand_figure():
    assert relation_depth(terms()).m_as(mV) == pytest.approx(-207.528, abs=0.01)


def test_paper_relation_without_the_new_terms():
    plain = terms(cnode=Quantity(1e-9, fF), qsw=Quantity(0, fC), vres=Quantity(0, mV))
    assert relation_depth(plain).m_as(mV) == pytest.approx(-900 * 5.43 / (5.43 + 13.745), rel=1e-6)


# ----------------------------------------------------------------------
# Direction of each term
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, low, high", [
    ("cbl",    Quantity(10, fF), Quantity(20, fF)),
    ("cnode",  Quantity(4, fF),  Quantity(12, fF)),
    ("vres",   Quantity(0, mV),  Quantity(40, mV)),
])
def test_more_load_or_residual_gives_less_depth(name, low, high):
    shallow = relation_depth(terms(**{name: high}))
    deep    = relation_depth(terms(**{name: low}))
    assert deep < shallow < Quantity(0, mV)


@pytest.mark.parametrize("name, low, high", [
    ("qsw",    Quantity(0, fC),  Quantity(2, fC)),
    ("cboost", Quantity(3, fF),  Quantity(6, fF)),
    ("vdd",    Quantity(0.9, V), Quantity(1.32, V)),
])
def test_more_charge_gives_more_depth(name, low, high):
    assert relation_depth(terms(**{name: high})) < relation_depth(terms(**{name: low}))


# ----------------------------------------------------------------------
# Inverse
# ----------------------------------------------------------------------

def test_cboost_for_the_hand_depth_is_the_hand_cboost():
    found = cboost_for_depth(Quantity(-207.528, mV), terms(cboost=None))
    assert found.m_as(fF) == pytest.approx(5.43, abs=1e-3)


@pytest.mark.parametrize("depth", [-120.0, -250.0])
def test_cboost_round_trip(depth):
    cboost = cboost_for_depth(Quantity(depth, mV), terms())
    assert relation_depth(terms(cboost=cboost)).m_as(mV) == pytest.approx(depth, rel=1e-9)


def test_depth_that_the_switch_alone_reaches_is_refused():
    with pytest.raises(RelationError, match="no positive Cboost"):
        cboost_for_depth(Quantity(-30, mV), terms(qsw=Quantity(2, fC), vres=Quantity(0, mV)))


@pytest.mark.parametrize("depth", [Quantity(0, mV), Quantity(10, mV), Quantity(-0.9, V), Quantity(-120, fF), -0.12])
def test_depth_outside_the_supply_or_without_unit_is_refused(depth):
    with pytest.raises(RelationError):
        cboost_for_depth(depth, terms())


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cboost", "cbl", "cnode", "vdd", "qsw", "vres"])
def test_missing_term_fails(name):
    with pytest.raises(RelationError, match=f"{name} is missing"):
        relation_depth(terms(**{name: None}))


@pytest.mark.parametrize("name", ["cboost", "cbl", "cnode"])
@pytest.mark.parametrize("value", [-1.0, 0.0])
def test_capacitance_not_positive_fails(name, value):
    with pytest.raises(RelationError, match=f"{name} = .* must be positive"):
        relation_depth(terms(**{name: Quantity(value, fF)}))


@pytest.mark.parametrize("name, value", [
    ("cbl",  Quantity(13.745, V)),
    ("vdd",  Quantity(0.9, fF)),
    ("qsw",  Quantity(1.0, fF)),
    ("cbl",  13.745),
    ("cbl",  Quantity(float("nan"), fF)),
])
def test_wrong_unit_or_garbled_value_fails(name, value):
    with pytest.raises(RelationError):
        relation_depth(terms(**{name: value}))


def test_negative_switch_charge_and_residual_at_the_supply_fail():
    with pytest.raises(RelationError, match="qsw"):
        relation_depth(terms(qsw=Quantity(-0.1, fC)))
    with pytest.raises(RelationError, match="vres"):
        relation_depth(terms(vres=Quantity(0.9, V)))


def test_terms_just_inside_their_limits_pass():
    relation_depth(terms(vres=Quantity(0.899, V)))
    relation_depth(terms(qsw=Quantity(0, fC)))
    relation_depth(terms(cnode=Quantity(1e-6, fF)))
