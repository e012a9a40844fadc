# ======================================================================
# cli.py   lerassist command line
# ======================================================================

import sys

import click

from lerassist.kit import KitError
from lerassist.record import RecordError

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


# Fault builds run the package from their copy with python -m, because the
# console script of the editable install would import the original tree.
if __name__ == "__main__":
    main()
