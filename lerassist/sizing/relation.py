# ======================================================================
# relation.py   relation check against a boost transient
# ======================================================================

import argparse
import re
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from lerassist.kit import KitError, load_kit
from lerassist.record import DEFAULT_RECORD, RecordError, read_record
from lerassist.sizing.assist import BoostTerms, RelationError, fC, relation_depth
from lerassist.sizing.cbl import junction_capacitance
from lerassist.sizing.mim import SizingError, mim_capacitance
from lerassist.spec import SpecError, read_spec
from lerassist.netlist import NMOS
from lerassist.spice.runner import Run, SpiceError, run_one
from lerassist.units import Quantity, V, degC, fF, mV, to_float, um

EXTRACTED  = Path("build/extracted/column16.spice")
DECK       = Path("benches/relation.sp")
STANDALONE = "../build/extracted/column16.spice"
LIMIT      = 10.0                   # percent
RESIDUAL   = 0.02                   # of VDD

# Extracted names of the boosted side's nets
BITLINE = "bl"
NODE    = "nblt"
BOOST   = "boostt"
SWITCH  = "xdrv_swt"
KICK    = "xdrv_kt"

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
NUMBER    = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
BL_DRAINS = ("access", "precharge", "equalise", "hold", "sense_n", "sense_p")
FIGURES   = ("residual_mv", "depth_bitline_mv", "depth_node_mv", "depth_wl_up_mv")


# ----------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------

def couplings(path):
    """Wiring capacitance between each pair of nets of an extracted netlist, in fF, names in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RelationError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    pairs = Counter()
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match or not NUMBER.match(match[3]):
            raise RelationError(f"{path}:{number}: {line.strip()!r} is not a capacitor with a value in farads")
        first, second = sorted((match[1].lower(), match[2].lower()))
        pairs[(first, second)] += float(match[3]) * 1e15
    if not pairs:
        raise RelationError(f"{path}: no wiring capacitance found")
    return pairs


def coupling(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def load(pairs, net, moving):
    """A net's wiring to every net that holds still through the boost."""
    total = sum(value for (first, second), value in pairs.items() if net in (first, second)
                and (second if first == net else first) not in moving)
    if total <= 0:
        raise RelationError(f"the extracted netlist has no wiring on {net}")
    return total


# ----------------------------------------------------------------------
# Devices at the boost's bias
# ----------------------------------------------------------------------

def device_deck(sizes):
    """The pull-down on with both ends at 0 V, and the switch off."""
    size = f"w={to_float(sizes.pulldown_w, um):.3f}u l={to_float(sizes.length, um):.3f}u"
    gate = f"w={to_float(sizes.switch_w, um):.3f}u l={to_float(sizes.length, um):.3f}u"
    lines = ["* relation_devices   pull-down and switch at the boost's bias",
             "vhigh HIGH 0 {vdd}",
             "vlow  LOW  0 0",
             f"xpd   LOW HIGH LOW LOW {NMOS} {size}",
             f"xoff  LOW LOW  LOW LOW {NMOS} {gate}",
             ".control", "op"]
    names = {"pd": ("cgg", "cgdol", "cgsol", "cjd", "cjs"), "off": ("cjd", "cgdol", "cdd")}
    for device, parameters in names.items():
        for parameter in parameters:
            lines += [f"let {device}_{parameter} = @n.x{device}.n{NMOS}[{parameter}]",
                      f"print {device}_{parameter}"]
    lines += [".endc", ".end"]
    expect = tuple(f"{device}_{parameter}" for device, parameters in names.items() for parameter in parameters)
    return "\n".join(lines) + "\n", expect


def device_figures(sizes, corner, vdd, root):
    text, expect = device_deck(sizes)
    deck = Path(root) / "relation_devices.sp"
    deck.write_text(text)
    run = Run(deck, process=corner.process, vdd=vdd, temp=to_float(corner.temperature, degC),
              cap=corner.mim or "typ", expect=expect, label="relation_devices", minutes=2.0)
    try:
        return run_one(run, root)
    except SpiceError as error:
        raise RelationError(str(error)) from None


# ----------------------------------------------------------------------
# Terms of the relation
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Parts:
    terms:    BoostTerms
    mim:      Quantity
    wire_bl:  float
    wire_nbl: float


def relation_terms(kit, record, pairs, corner, vdd, vres, root, node_wired=True):
    """The relation's terms from the extraction's wiring and the devices at the corner.

    Without node_wired the NBL node counts no wiring, which is how the tiler's
    geometry leaves it, since the geometry covers only the bitline.
    """
    devices = device_figures(record.write_driver, corner, vdd, root)
    drains = junction_capacitance(record, root, process=corner.process, vdd=vdd,
                                  temp=to_float(corner.temperature, degC), bitline_v=0.0)
    drain_total = sum(to_float(part.total, fF) for part in drains.drains if part.drain.name in BL_DRAINS)
    femto = lambda name: devices[name] * 1e15

    # The boost net's wiring acts with the MIM, and the switch and kick nets
    # move during the boost, so none of them is load.
    moving   = {BITLINE, NODE, BOOST, SWITCH, KICK}
    mim      = mim_capacitance(kit, record.boost_cap.mim_side, corner.mim or "typ")
    cboost   = to_float(mim, fF) + coupling(pairs, NODE, BOOST) + coupling(pairs, BITLINE, BOOST)
    wire_bl  = load(pairs, BITLINE, moving)
    wire_nbl = load(pairs, NODE, moving) if node_wired else 0.0
    pulldown = sum(femto(f"pd_{name}") for name in ("cgg", "cgdol", "cgsol", "cjd", "cjs"))
    switch   = sum(femto(f"off_{name}") for name in ("cjd", "cgdol", "cdd"))

    # The switch charge counts the gate's whole swing. Counting only the part
    # below the switch's threshold, which suited the slower switch gate of
    # the earlier driver, left the relation 10 to 14 % shallow of the
    # extracted transients at tt_m40, tt_125, ss_m40 and ff_m40, and the
    # whole swing within 5 %. The kick net rises after the switch is open
    # and takes charge back.
    gate_side = femto("off_cgdol") + coupling(pairs, NODE, SWITCH) + coupling(pairs, BITLINE, SWITCH)
    kick_side = coupling(pairs, NODE, KICK) + coupling(pairs, BITLINE, KICK)
    qsw = vdd * (gate_side - kick_side)

    terms = BoostTerms(vdd=Quantity(vdd, V), cboost=Quantity(cboost, fF),
                       cbl=Quantity(wire_bl + drain_total, fF), cnode=Quantity(wire_nbl + pulldown + switch, fF),
                       qsw=Quantity(qsw, fC), vres=vres)
    return Parts(terms=terms, mim=mim, wire_bl=wire_bl, wire_nbl=wire_nbl)


# ----------------------------------------------------------------------
# Transient and comparison
# ----------------------------------------------------------------------

def transient(extracted, corner, vdd, root):
    try:
        cells = Path(extracted).read_text()
    except OSError as error:
        raise RelationError(f"{extracted}: cannot read the extracted netlist ({error.strerror})") from None

    # The deck's own include names the default extraction, which need not
    # exist, so a copy names the one that is given and the runner drops it.
    try:
        text = DECK.read_text()
    except OSError as error:
        raise RelationError(f"{DECK}: cannot read the deck ({error.strerror})") from None
    if STANDALONE not in text:
        raise RelationError(f"{DECK}: the deck does not include {STANDALONE}")
    deck = Path(root) / DECK.name
    Path(root).mkdir(parents=True, exist_ok=True)
    deck.write_text(text.replace(STANDALONE, str(Path(extracted).resolve())))

    run = Run(deck, cells=cells, process=corner.process, vdd=vdd, temp=to_float(corner.temperature, degC),
              cap=corner.mim or "typ", expect=FIGURES, label="relation", minutes=5.0)
    try:
        return run_one(run, root)
    except SpiceError as error:
        raise RelationError(str(error)) from None


def off_percent(simulated, predicted):
    simulated, predicted = to_float(simulated, mV), to_float(predicted, mV)
    if not simulated < 0:
        raise RelationError(f"the transient's depth {simulated:g} mV is not below ground")
    return abs(predicted - simulated) / abs(simulated) * 100


def worst_off(offs):
    """The place and deviation of the larger of the deviations."""
    if not offs:
        raise RelationError("no depth to compare")
    return max(offs.items(), key=lambda item: item[1])


def verdict(off):
    """Exit code and last line for the larger deviation."""
    if off > LIMIT:
        return 1, f"relation off by {off:.0f} %"
    return 0, f"relation within {LIMIT:g} %"


def check_residual(vres, vdd):
    residual = to_float(vres, mV)
    if abs(residual) > RESIDUAL * vdd * 1000:
        raise RelationError(f"the residual {residual:g} mV is not under {RESIDUAL * 100:g} % of VDD, "
                            f"so the run is outside the relation's assumptions")
    return vres


def find_corner(name):
    corners = {corner.name: corner for corner in read_spec().corners}
    if name not in corners:
        raise RelationError(f"corner {name!r} is not one of {', '.join(corners)}")
    return corners[name]


def check(kit, record, extracted, corner, vdd, root):
    """Lines of the report and the larger of the two deviations in percent."""
    pairs   = couplings(extracted)
    figures = transient(extracted, corner, vdd, root)
    vres    = check_residual(Quantity(figures["residual_mv"], mV), vdd)
    parts     = relation_terms(kit, record, pairs, corner, vdd, vres, root)
    predicted = relation_depth(parts.terms)
    bitline   = Quantity(figures["depth_bitline_mv"], mV)
    node      = Quantity(figures["depth_node_mv"], mV)
    offs      = {"bitline": off_percent(bitline, predicted), "NBL node": off_percent(node, predicted)}

    terms = parts.terms
    lines = [f"relation check at {corner.name}, {vdd:g} V, every word line low",
             f"  Cboost   {to_float(terms.cboost, fF):8.3f} fF   (MIM {to_float(parts.mim, fF):.3f} fF and wiring)",
             f"  CBL      {to_float(terms.cbl, fF):8.3f} fF   (wiring {parts.wire_bl:.3f} fF)",
             f"  Cnode    {to_float(terms.cnode, fF):8.3f} fF   (wiring {parts.wire_nbl:.3f} fF)",
             f"  Qsw      {to_float(terms.qsw, fC):8.3f} fC",
             f"  Vres     {to_float(terms.vres, mV):8.2f} mV",
             f"  relation {to_float(predicted, mV):8.1f} mV",
             f"  bitline  {to_float(bitline, mV):8.1f} mV   off by {offs['bitline']:.1f} %",
             f"  NBL node {to_float(node, mV):8.1f} mV   off by {offs['NBL node']:.1f} %",
             f"  bitline with row 15's word line up {figures['depth_wl_up_mv']:8.1f} mV"]
    return lines, worst_off(offs)[1]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lerassist.sizing.relation",
                                     description="Hold the charge-sharing relation against a transient of the boost.")
    parser.add_argument("--corner", default="tt_m40", help="corner of the specification (default: tt_m40)")
    parser.add_argument("--vdd", type=float, default=0.9, help="supply in V (default: the write supply)")
    parser.add_argument("--record", default=str(DEFAULT_RECORD), help="sizing record")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="sign-off extraction of column16")
    parser.add_argument("--keep", default=None, help="folder for the ngspice runs (default: a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        kit    = load_kit()
        record = read_record(arguments.record)
        corner = find_corner(arguments.corner)
        with tempfile.TemporaryDirectory(prefix="relation_") as scratch:
            lines, off = check(kit, record, arguments.extracted, corner, arguments.vdd, arguments.keep or scratch)
    except (RelationError, SizingError, KitError, RecordError, SpecError, ValueError) as error:
        print(f"relation: {error}", file=sys.stderr)
        return 2
    code, last = verdict(off)
    print("\n".join(lines + [last]))
    return code


if __name__ == "__main__":
    sys.exit(main())
