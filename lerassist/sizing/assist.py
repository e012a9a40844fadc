# ======================================================================
# assist.py   charge-sharing relation of the NBL boost
# ======================================================================

import math
from dataclasses import dataclass, fields

from lerassist.units import Quantity, fF, mV, to_float, ureg

CAPACITANCES = ("cboost", "cbl", "cnode")
DIMENSIONS   = {
    "vdd":    "[electric_potential]",
    "cboost": "[capacitance]",
    "cbl":    "[capacitance]",
    "cnode":  "[capacitance]",
    "qsw":    "[charge]",
    "vres":   "[electric_potential]",
}

fC = ureg.femtocoulomb


class RelationError(Exception):
    pass


@dataclass(frozen=True)
class BoostTerms:
    """Supply, capacitances, switch charge and residual of one boost."""
    vdd:    Quantity
    cboost: Quantity
    cbl:    Quantity
    cnode:  Quantity
    qsw:    Quantity
    vres:   Quantity


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _checked(name, value):
    if value is None:
        raise RelationError(f"{name} is missing")
    if not isinstance(value, Quantity):
        raise RelationError(f"{name} = {value!r} has no unit")
    if not value.check(DIMENSIONS[name]):
        raise RelationError(f"{name} = {value:~P} is not a {DIMENSIONS[name].strip('[]').replace('_', ' ')}")
    if not math.isfinite(float(value.magnitude)):
        raise RelationError(f"{name} = {value:~P} is not a number")
    return value


def check_terms(terms, skip=()):
    for field in fields(terms):
        if field.name not in skip:
            _checked(field.name, getattr(terms, field.name))
    for name in CAPACITANCES:
        if name not in skip and not to_float(getattr(terms, name), fF) > 0:
            raise RelationError(f"{name} = {getattr(terms, name):~P} must be positive")
    if not to_float(terms.vdd, mV) > 0:
        raise RelationError(f"vdd = {terms.vdd:~P} must be positive")
    if to_float(terms.qsw, fC) < 0:
        raise RelationError(f"qsw = {terms.qsw:~P} must not be negative; it is the charge that deepens the node")
    if abs(to_float(terms.vres, mV)) >= to_float(terms.vdd, mV):
        raise RelationError(f"vres = {terms.vres:~P} is not below the supply {terms.vdd:~P}")
    return terms


# ----------------------------------------------------------------------
# Relation
# ----------------------------------------------------------------------

def relation_depth(terms):
    """Bitline depth with every word line low, from the extended charge-sharing relation."""
    check_terms(terms)
    charge = terms.vdd * terms.cboost + terms.qsw - terms.vres * terms.cbl
    load   = terms.cboost + terms.cbl + terms.cnode
    return (-charge / load).to(mV)


def cboost_for_depth(depth, terms):
    """The Cboost at which the relation gives the depth; the cboost field of terms is not read."""
    check_terms(terms, skip=("cboost",))
    if not isinstance(depth, Quantity) or not depth.check("[electric_potential]"):
        raise RelationError(f"depth = {depth!r} is not a voltage")
    target = to_float(depth, mV)
    if not -to_float(terms.vdd, mV) < target < 0:
        raise RelationError(f"depth = {depth:~P} must lie between the negative supply and 0")

    # depth (Cb + CBL + Cnode) = -(VDD Cb + Qsw - Vres CBL), solved for Cb
    numerator = terms.vres * terms.cbl - terms.qsw - depth * (terms.cbl + terms.cnode)
    cboost    = (numerator / (terms.vdd + depth)).to(fF)
    if not to_float(cboost, fF) > 0:
        raise RelationError(f"no positive Cboost gives {depth:~P}: the switch charge alone reaches it")
    return cboost
