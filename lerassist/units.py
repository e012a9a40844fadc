# ======================================================================
# units.py   shared pint unit registry
# ======================================================================

import pint

ureg = pint.UnitRegistry()
Quantity = ureg.Quantity

um = ureg.micrometer
nm = ureg.nanometer
mV = ureg.millivolt
V = ureg.volt
fF = ureg.femtofarad
ns = ureg.nanosecond
degC = ureg.degC


def to_float(quantity, unit):
    """Magnitude of a quantity in the given unit."""
    return float(quantity.to(unit).magnitude)
