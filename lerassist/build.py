# ======================================================================
# build.py   writes the drawn cells and their schematics
# ======================================================================

import json
from dataclasses import asdict
from pathlib import Path

from lerassist.kit import load_kit
from lerassist.layout.bitcell import draw_bitcell
from lerassist.layout.boost_cap import draw_boost_cap
from lerassist.layout.column import draw_column16
from lerassist.layout.frame import column_frame
from lerassist.layout.precharge import draw_precharge
from lerassist.layout.write_driver import draw_write_driver
from lerassist.netlist import (BITCELL_PORTS, BOOST_CAP_PORTS, COLUMN16_PORTS, PRECHARGE_PORTS, ROWS,
                               WRITE_DRIVER_PORTS, write_schematic)
from lerassist.record import read_record
from lerassist.views.lef import lef_text

CELLS = ("bitcell", "precharge", "write_driver", "boost_cap", "column16")

PORTS = {
    "bitcell":      BITCELL_PORTS,
    "precharge":    PRECHARGE_PORTS,
    "write_driver": WRITE_DRIVER_PORTS,
    "boost_cap":    BOOST_CAP_PORTS,
    "column16":     COLUMN16_PORTS,
}

INPUTS = {"WL", "PRE_N", "DIN", "WE", "WLEN", "CSEL", *(f"WL{row}" for row in range(ROWS))}
USES   = {"VDD": "POWER", "VSS": "GROUND"}


def directions(ports):
    return {port: "INPUT" if port in INPUTS else "INOUT" for port in ports}


def write_cell(kit, record, cell, canvas, geometry, folder):
    canvas.write(folder / f"{cell}.gds")
    (folder / f"{cell}.json").write_text(json.dumps(asdict(geometry), indent=2) + "\n")
    write_schematic(record, cell, folder / f"{cell}.spice")
    (folder / f"{cell}.lef").write_text(
        lef_text(kit, canvas.layout, canvas.cell, PORTS[cell], directions=directions(PORTS[cell]), uses=USES))


def build_column16(out, record_path=None):
    kit = load_kit()
    record = read_record(record_path) if record_path else read_record()
    folder = Path(out) / "column16"
    folder.mkdir(parents=True, exist_ok=True)

    # Bitcell first, since its pitch and bitline tracks frame the periphery.
    canvas, bitcell = draw_bitcell(kit, record.bitcell)
    write_cell(kit, record, "bitcell", canvas, bitcell, folder)
    frame = column_frame(bitcell)

    drawn = {"bitcell": (canvas, bitcell)}
    draws = {
        "precharge":    lambda: draw_precharge(kit, record.precharge, frame),
        "write_driver": lambda: draw_write_driver(kit, record.write_driver, frame),
        "boost_cap":    lambda: draw_boost_cap(kit, record.boost_cap, frame),
    }
    for cell, draw in draws.items():
        drawn[cell] = draw()
        write_cell(kit, record, cell, *drawn[cell], folder)

    # The column places copies of the cells just written.
    drawn["column16"] = draw_column16(kit, record, drawn)
    write_cell(kit, record, "column16", *drawn["column16"], folder)

    # The bitcell benches take the sized depth from here; a record without
    # it leaves the file out, so that those benches fail.
    sized = folder / "sized.spice"
    sized.unlink(missing_ok=True)
    if "transient_shallow_mv" in record.sizing:
        sized.write_text(f"* sized.spice   written by lerassist build from {record.path}\n"
                         f".param nbl_depth = {record.sizing['transient_shallow_mv'] / 1000:.6g}\n")
    return {cell: geometry for cell, (_, geometry) in drawn.items()}
