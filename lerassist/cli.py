# ======================================================================
# cli.py   lerassist command line
# ======================================================================

import sys
from pathlib import Path

import click

from lerassist.kit import KitError
from lerassist.netlist import ROWS
from lerassist.record import DEFAULT_RECORD, RecordError
from lerassist.sizing.sizer import CONFIRM_SAMPLES, SEARCH_SAMPLES

BLOCKS = ("column16",)


@click.group()
def main():
    """Sizes, draws and signs off the NBL-assisted 6T column."""


@main.command()
@click.argument("block", type=click.Choice(BLOCKS))
@click.option("--out", default="build", show_default=True, help="Folder for the built cells.")
@click.option("--record", "record_path", default=None, help="Sizing record to build from.")
def build(block, out, record_path):
    """Draw BLOCK's cells and write their GDS, SPICE and LEF."""
    from lerassist.build import build_column16

    try:
        geometries = build_column16(out, record_path)
    except (KitError, RecordError, ValueError) as error:
        click.echo(f"lerassist build: {error}", err=True)
        sys.exit(1)
    for cell, geometry in geometries.items():
        click.echo(f"{cell:13s} {geometry.width:.3f} x {geometry.height:.3f} um "
                   f"({geometry.width * geometry.height:.3f} um2)")


PROCESS_NAMES = ("tt", "ss", "ff", "sf", "fs")
STAGES        = ("cell", "assist")


def supply_range(spec):
    supplies = [value.m_as("V") for row in spec.rows if not row.stretch for value in row.at.get("vdd", ())]
    return min(supplies), max(supplies)


def cell_figures(record, found, area):
    cell = record.bitcell
    return {"cell_ratio":       cell.pulldown_w.m_as("um") / cell.access_w.m_as("um"),
            "pullup_ratio":     cell.pullup_w.m_as("um") / cell.access_w.m_as("um"),
            "bitcell_area_um2": area,
            "snm_mv":           found.snm_mv,
            "snm_at":           found.snm_at,
            "snm_3sigma_mv":    found.snm_3sigma_mv,
            "delay_ns":         found.delay_ns,
            "delay_at":         found.delay_at}


def size_command(vdd, rows, processes, samples, confirm, stages=STAGES):
    command = f"lerassist size --vdd {vdd:g} --rows {rows} --corners {','.join(processes)}"
    if list(stages) != list(STAGES):
        command += f" --stages {','.join(stages)}"
    if samples != SEARCH_SAMPLES:
        command += f" --samples {samples}"
    if confirm != CONFIRM_SAMPLES:
        command += f" --confirm {confirm}"
    return command


@main.command()
@click.option("--vdd", type=float, default=0.9, show_default=True, help="Write supply in V.")
@click.option("--rows", type=int, default=16, show_default=True, help="Rows of the column.")
@click.option("--corners", default=",".join(PROCESS_NAMES), show_default=True,
              help="Processes whose corners the sizer may run.")
@click.option("--samples", type=int, default=SEARCH_SAMPLES, show_default=True,
              help="Mismatch samples an edge during the side search.")
@click.option("--confirm", type=int, default=CONFIRM_SAMPLES, show_default=True,
              help="Mismatch samples an edge for the chosen side.")
@click.option("--workers", type=int, default=None, help="ngspice runs at once (default: the free cores).")
@click.option("--record", "record_path", default=str(DEFAULT_RECORD), show_default=True,
              help="Sizing record to read and rewrite.")
@click.option("--scratch", default=None, help="Folder for the scratch build and runs (default: a temporary one).")
@click.option("--stages", default=",".join(STAGES), show_default=True, help="Stages to run, in this order.")
@click.option("--cache", default="build/size_cache", show_default=True, help="Folder of the cell stage's cached runs.")
def size(vdd, rows, corners, samples, confirm, workers, record_path, scratch, stages, cache):
    """Size the bitcell, then the NBL switch, the boost trigger and the MIM side, and rewrite the record."""
    import tempfile
    import time

    from lerassist.kit import load_kit
    from lerassist.record import read_record, record_text
    from lerassist.sizing.cell import Cache, CellStage
    from lerassist.sizing.sizer import AssistStage, SizerError
    from lerassist.spec import SpecError, read_spec

    def stop(message):
        click.echo(f"lerassist size: {message}; nothing was written", err=True)
        sys.exit(1)

    processes = [name.strip() for name in corners.split(",") if name.strip()]
    unknown = [name for name in processes if name not in PROCESS_NAMES]
    if unknown or not processes:
        stop(f"unknown corner {', '.join(unknown) or repr(corners)}; the corners are {', '.join(PROCESS_NAMES)}")
    if rows != ROWS:
        stop(f"--rows {rows}: only the {ROWS}-row column is built")
    if samples < 1 or confirm < 2:
        stop("--samples must be at least 1 and --confirm at least 2")
    chosen = [name.strip() for name in stages.split(",") if name.strip()]
    if not chosen or any(name not in STAGES for name in chosen) or chosen != [name for name in STAGES if name in chosen]:
        stop(f"--stages {stages!r}: the stages are {', '.join(STAGES)}, in that order")
    try:
        spec = read_spec()
        low, high = supply_range(spec)
        if not low <= vdd <= high:
            stop(f"--vdd {vdd:g} V is outside the specification's supplies, {low:g} to {high:g} V")
        kit    = load_kit()
        record = read_record(record_path)
        command = size_command(vdd, rows, processes, samples, confirm, chosen)
        figures = {"command": command}
        started, cell_runs = time.monotonic(), "cell stage not run"
        with tempfile.TemporaryDirectory(prefix="lerassist_size_") as temporary:
            root = Path(scratch or temporary)
            if "cell" in chosen:
                cell = CellStage(kit, spec, record, vdd, processes, root / "cell", samples=samples, confirm=confirm,
                                 workers=workers, progress=True, say=click.echo, cache=Cache(cache, click.echo))
                record, found, area = cell.run()
                cell_runs = f"cell stage {cell.runner.simulated} runs and {cell.runner.reused} from the cache"
                figures |= cell_figures(record, found, area)
            stage = AssistStage(kit, spec, record, vdd, processes, root / "assist", command,
                                samples=samples, confirm=confirm, workers=workers, progress=True, say=click.echo)
            result = stage.run()
    except (KitError, RecordError, SpecError, SizerError, ValueError) as error:
        stop(str(error))

    # The record is replaced whole, so that a stop leaves the old one.
    text = record_text(result.record, command, figures | result.sizing)
    target = Path(record_path)
    partial = target.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(target)
    for key, value in result.sizing.items():
        click.echo(f"{key:22s} {value:.3f}" if isinstance(value, float) else f"{key:22s} {value}")
    click.echo(f"{cell_runs}, assist stage {result.runs} runs in {result.seconds / 60:.1f} min; "
               f"{(time.monotonic() - started) / 60:.1f} min in all, wrote {target}")


# Fault builds run the package from their copy with python -m, because the
# console script of the editable install would import the original tree.
if __name__ == "__main__":
    main()
