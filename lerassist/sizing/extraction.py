# ======================================================================
# extraction.py   BL and NBLT wiring from three extractions
# ======================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from lerassist.build import CELLS
from lerassist.kit import KitError, load_kit
from lerassist.record import DEFAULT_RECORD, RecordError, read_record
from lerassist.sizing import cbl
from lerassist.sizing.assist import RelationError
from lerassist.sizing.mim import SizingError
from lerassist.sizing.relation import BITLINE, BOOST, NODE, couplings, load
from lerassist.units import fF, to_float

CELL   = "column16"
BUILT  = Path("build/column16")
CONFIG = Path("signoff/column16.toml")
KPEX   = Path(".kpex/bin/kpex")
ENGINE = "KPEX/2.5D"

# kpex is stopped after 15 minutes, well past the 90 s that a run of
# column16 takes on one core.
KPEX_MINUTES = 15.0

# kpex instances on NBLT and BOOSTT
PULLDOWN = "xdrv.xpdt"
MIM      = "xcap.xct"

HEADINGS = ("geometry", "kpex 2.5D", "signoff")


class ExtractionError(Exception):
    pass


# ----------------------------------------------------------------------
# kpex netlist
# ----------------------------------------------------------------------

def unescape(word):
    return re.sub(r"\\(.)", r"\1", word)


def in_farads(text):
    """The kpex netlist with its escapes removed and its capacitor values in farads, line for line."""
    lines = []
    for line in text.splitlines():
        line = unescape(line)
        fields = line.split()
        if line[:1] in ("C", "c") and len(fields) == 4 and fields[3][-1:] in ("f", "F"):
            fields[3] = fields[3][:-1] + "e-15"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def kpex_couplings(path, folder):
    """Wiring pairs of a kpex netlist, read by the sign-off reader from a copy in farads.

    The copy keeps the kpex netlist's line numbers, so an error names the
    same line in both.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read the kpex netlist ({error.strerror})") from None
    copy = Path(folder) / f"{path.stem}_farads.spice"
    copy.write_text(in_farads(text))
    return couplings(copy)


def instances(text):
    """The terminals of each instance of a netlist, by lower-case instance name."""
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)

    found = {}
    for line in logical:
        words = [unescape(word).lower() for word in line.split()]
        if not words or not words[0].startswith("x"):
            continue
        parameters = next((index for index, word in enumerate(words) if "=" in word), len(words))
        found[words[0]] = tuple(words[1:parameters - 1])
    return found


def kpex_nodes(text):
    """NBLT and BOOSTT of a kpex netlist, which leaves both unlabelled."""
    devices = instances(text)

    # Pull-down side
    # kpex may give the pull-down's drain and source in either order, so
    # NBLT is whichever of the two is not BL.
    terminals = devices.get(PULLDOWN)
    if terminals is None or len(terminals) != 4:
        raise ExtractionError(f"the kpex netlist has no four-terminal {PULLDOWN.upper()}, so NBLT can't be found")
    drain, _, source, _ = terminals
    sides = {drain, source} - {BITLINE}
    if len(sides) != 1 or BITLINE not in (drain, source):
        raise ExtractionError(f"{PULLDOWN.upper()} joins {drain.upper()} and {source.upper()}, not BL and one other net")
    node = sides.pop()

    # MIM plate
    plates = devices.get(MIM)
    if plates is None or len(plates) != 2 or node not in plates or plates[0] == plates[1]:
        raise ExtractionError(f"the kpex netlist has no {MIM.upper()} from {node.upper()} to another net, "
                              f"so BOOSTT can't be found; kpex must keep the MIM (--blackbox y)")
    boost = plates[1] if plates[0] == node else plates[0]
    return node, boost


def header(text, pattern):
    match = re.search(pattern, text, re.M)
    return match[1] if match else None


# ----------------------------------------------------------------------
# Extraction runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Column:
    heading: str
    source:  str
    bitline: float
    node:    float | None
    names:   str = ""


def check_kpex(kpex):
    kpex = Path(kpex)
    if not kpex.is_file():
        raise ExtractionError(f"kpex is missing: no file {kpex} ('make kpex' installs it in .kpex)")
    if not os.access(kpex, os.X_OK):
        raise ExtractionError(f"kpex is not executable: {kpex}")


def check_tools(kpex):
    check_kpex(kpex)
    if shutil.which("signoff") is None:
        raise ExtractionError("signoff is not on PATH")
    missing = [str(BUILT / f"{cell}.{kind}") for cell in CELLS for kind in ("gds", "spice")
               if not (BUILT / f"{cell}.{kind}").is_file()]
    if missing:
        raise ExtractionError(f"{', '.join(missing)} missing; run 'lerassist build column16 --out build/' first")


def geometry_column(kit, record, record_path):
    wiring = cbl.net_capacitance(kit, cbl.tiled_net(kit, record)).total
    return Column(HEADINGS[0], f"net model of the tiled BL by Magic's nominal rules, from {record_path}",
                  to_float(wiring, fF), None)


def joined_schematic(folder, built=BUILT):
    """The cells' schematics in one file, so that kpex can match devices by name."""
    path = Path(folder) / f"{CELL}_full.spice"
    path.write_text("".join((Path(built) / f"{cell}.spice").read_text() for cell in CELLS))
    return path


def kpex_column(kit, kpex, folder, built=BUILT):
    folder = Path(folder)
    output = folder / "kpex"
    log = folder / "kpex.log"
    command = [str(Path(kpex).resolve()), "extract", "--pdk", kit.name,
               "--gds", str((Path(built) / f"{CELL}.gds").resolve()),
               "--schematic", str(joined_schematic(folder, built).resolve()),
               "--cell", CELL, "--2.5D", "--blackbox", "y", "--threads", "1", "--out-dir", str(output.resolve())]
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root.parent))

    # Run
    try:
        with log.open("w") as stream:
            done = subprocess.run(command, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=KPEX_MINUTES * 60)
    except OSError as error:
        raise ExtractionError(f"kpex did not start: {kpex}: {error.strerror}") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"kpex did not finish within {KPEX_MINUTES:g} minutes (log {log})") from None
    if done.returncode != 0:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        last = lines[-1] if lines else "no output"
        raise ExtractionError(f"kpex failed with exit code {done.returncode}: {last} (log {log})")

    # Netlist
    netlist = output / f"{CELL}__{CELL}" / f"{CELL}_k25d_pex_netlist.spice"
    if not netlist.is_file():
        raise ExtractionError(f"kpex wrote no {netlist} (log {log})")
    text = netlist.read_text()
    engine = header(text, r"Extraction Engine:\s*(\S+)")
    if engine != ENGINE:
        raise ExtractionError(f"{netlist}: extraction engine {engine}, not {ENGINE}")
    version = header(text, r"created by (KLayout-PEX \S+)") or "KLayout-PEX of unstated version"
    node, boost = kpex_nodes(text)
    pairs = kpex_couplings(netlist, output)
    return Column(HEADINGS[1], f"{version}, engine {engine}, MIM kept as cap_cmim (--blackbox y)",
                  load(pairs, BITLINE, set()), load(pairs, node, {boost}),
                  f"In the kpex netlist NBLT is {node.upper()}, the side of {PULLDOWN.upper()} away from BL, "
                  f"and BOOSTT is {boost.upper()}, the other plate of {MIM.upper()}.")


def signoff_column(kit, folder):
    folder = Path(folder)
    command = ["signoff", "extract", str(CONFIG), CELL, "--to", str(folder / "signoff"),
               "--out", str(folder / "signoff_log")]
    done = subprocess.run(command, env=dict(os.environ, PDK=kit.name), capture_output=True, text=True)
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise ExtractionError(f"signoff extract failed with exit code {done.returncode}: "
                              f"{lines[-1] if lines else 'no output'}")
    netlist = folder / "signoff" / f"{CELL}.spice"
    extractor = header(netlist.read_text(), r"extracted by (\S+)") or "an unstated extractor"
    pairs = couplings(netlist)
    return Column(HEADINGS[2], f"signoff extract {CONFIG}, {extractor}",
                  load(pairs, BITLINE, set()), load(pairs, NODE, {BOOST}))


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(columns):
    signoff = columns[-1]

    def cell(value):
        return f"{'not built' if value is None else f'{value:.3f}':>12}"

    def off(column):
        return f"{(column.bitline - signoff.bitline) / signoff.bitline * 100:+10.1f} %"

    lines = [f"Wiring capacitance of BL and NBLT in {CELL}, fF, to every other net",
             "",
             f"  {'net':<20}" + "".join(f"{column.heading:>12}" for column in columns),
             f"  {'BL':<20}" + "".join(cell(column.bitline) for column in columns),
             f"  {'NBLT':<20}" + "".join(cell(column.node) for column in columns),
             f"  {'BL against signoff':<20}" + "".join(off(column) for column in columns[:-1]),
             ""]
    lines += [f"  {column.heading:<12}{column.source}" for column in columns]
    lines += ["", "NBLT leaves out its wiring to BOOSTT, so that the MIM does not count."]
    lines += [column.names for column in columns if column.names]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lerassist.sizing.extraction",
                                     description="Print the wiring of BL and NBLT from the geometry, kpex and sign-off.")
    parser.add_argument("--record", default=str(DEFAULT_RECORD), help="sizing record")
    parser.add_argument("--kpex", default=str(KPEX), help=f"kpex executable (default: {KPEX})")
    parser.add_argument("--keep", default=None, help="folder for the extractions (default: a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        check_tools(arguments.kpex)
        kit = load_kit()
        record = read_record(arguments.record)
        with tempfile.TemporaryDirectory(prefix="extraction_") as scratch:
            folder = Path(arguments.keep or scratch)
            folder.mkdir(parents=True, exist_ok=True)
            extracted = kpex_column(kit, arguments.kpex, folder)
            columns = [geometry_column(kit, record, arguments.record), extracted, signoff_column(kit, folder)]
    except (ExtractionError, RelationError, SizingError, KitError, RecordError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    print(report(columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
