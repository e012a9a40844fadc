# ======================================================================
# build.py   writes the drawn cells and their schematics
# ======================================================================

import json
from dataclasses import asdict
from pathlib import Path

from lerassist.kit import load_kit
from lerassist.layout.bitcell import draw_bitcell
from lerassist.netlist import BITCELL_PORTS, write_bitcell
from lerassist.record import read_record
from lerassist.views.lef import lef_text

BITCELL_USES = {"VDD": "POWER", "VSS": "GROUND"}
BITCELL_DIRECTIONS = {"WL": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}


def build_bitcell(kit, record, folder):
    canvas, geometry = draw_bitcell(kit, record.bitcell)
    canvas.write(folder / "bitcell.gds")
    (folder / "bitcell.json").write_text(json.dumps(asdict(geometry), indent=2) + "\n")
    write_bitcell(record.bitcell, folder / "bitcell.spice")
    (folder / "bitcell.lef").write_text(
        lef_text(kit, canvas.layout, canvas.cell, BITCELL_PORTS,
                 directions=BITCELL_DIRECTIONS, uses=BITCELL_USES))
    return geometry


def build_column16(out, record_path=None):
    kit = load_kit()
    record = read_record(record_path) if record_path else read_record()
    folder = Path(out) / "column16"
    folder.mkdir(parents=True, exist_ok=True)
    geometry = build_bitcell(kit, record, folder)
    return {"bitcell": geometry}
