# ======================================================================
# test_extraction.py   BL and NBLT wiring from three extractions
# ======================================================================

import re
import shutil
from pathlib import Path

import pytest

from lerassist.sizing.assist import RelationError
from lerassist.sizing.extraction import KPEX, ExtractionError, in_farads, kpex_couplings, kpex_nodes, main
from lerassist.sizing.relation import load

PROJECT = Path(__file__).resolve().parents[1]

# kpex gives the pull-down's drain and source the other way round from the
# schematic, as it did on column16.
KPEX_CASE = r"""*** NGSPICE file created by KLayout-PEX 0.11.1
***     Extraction Engine: KPEX/2.5D
.SUBCKT column16 BL BLB VDD VSS
XDRV.XPDT \$I2 \$I112 BL VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13
+ ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
XCAP.XCT \$I2 \$I1 cap_cmim w=1.85e-06 l=1.85e-06 m=1
Cext_1 \$I1 \$I2 1.349f
Cext_2 \$I2 VSS 0.5f
Cext_3 BL \$I2 0.25f
Cext_4 VSS BL 1.5f
Cext_5 BL VSS 0.75f
.ENDS column16
"""


def kpex_netlist(tmp_path, text=KPEX_CASE):
    path = tmp_path / "column16_k25d_pex_netlist.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# kpex netlist
# ----------------------------------------------------------------------

def test_kpex_netlist_is_read_in_fF_with_both_orders_of_a_pair(tmp_path):
    pairs = kpex_couplings(kpex_netlist(tmp_path), tmp_path)
    assert pairs[("bl", "vss")] == pytest.approx(2.25)
    assert pairs[("$i2", "bl")] == pytest.approx(0.25)
    assert pairs[("$i1", "$i2")] == pytest.approx(1.349)
    assert len(in_farads(KPEX_CASE).splitlines()) == len(KPEX_CASE.splitlines())


def test_unlabelled_nodes_are_found_by_the_pulldown_and_the_mim(tmp_path):
    node, boost = kpex_nodes(KPEX_CASE)
    assert (node, boost) == ("$i2", "$i1")
    pairs = kpex_couplings(kpex_netlist(tmp_path), tmp_path)
    assert load(pairs, "bl", set()) == pytest.approx(2.5)
    assert load(pairs, node, {boost}) == pytest.approx(0.75)


def test_kpex_netlist_without_the_mim_device_fails():
    with pytest.raises(ExtractionError, match=r"no XCAP\.XCT from \$I2 .*\(--blackbox y\)"):
        kpex_nodes(KPEX_CASE.replace("XCAP.XCT", "XCAP.XCX"))


@pytest.mark.parametrize("garbled", [r"Cext_2 \$I2 VSS 0.5xf", r"Cext_2 \$I2 VSS", r"Cext_2 \$I2 VSS 0.5f 2"])
def test_garbled_kpex_line_fails_at_its_line(tmp_path, garbled):
    text = KPEX_CASE.replace(r"Cext_2 \$I2 VSS 0.5f", garbled)
    number = text.splitlines().index(garbled) + 1
    with pytest.raises(RelationError, match=rf":{number}: .* is not a capacitor with a value in farads"):
        kpex_couplings(kpex_netlist(tmp_path, text), tmp_path)


# ----------------------------------------------------------------------
# Missing or failing kpex
# ----------------------------------------------------------------------

def test_missing_kpex_fails_with_its_path(tmp_path, capsys):
    assert main(["--kpex", str(tmp_path / "none" / "kpex")]) == 1
    assert f"kpex is missing: no file {tmp_path / 'none' / 'kpex'}" in capsys.readouterr().err


def test_failing_kpex_fails_with_its_last_line(tmp_path, capsys, monkeypatch):
    kpex = tmp_path / "kpex"
    kpex.write_text("#!/bin/sh\necho 'ERROR: no technology ihp-sg13g2' >&2\nexit 3\n")
    kpex.chmod(0o755)
    monkeypatch.chdir(PROJECT)
    assert main(["--kpex", str(kpex), "--keep", str(tmp_path / "runs")]) == 1
    assert "kpex failed with exit code 3: ERROR: no technology ihp-sg13g2" in capsys.readouterr().err


# ----------------------------------------------------------------------
# The built column
# ----------------------------------------------------------------------

# kpex's 2.5D model shares out fringe and shielding unlike Magic's rules and
# came 12.6 % under sign-off on BL of column16, so 20 % holds that gap with
# room and still fails an extraction that loses a fifth of the net.
KPEX_TOLERANCE = 0.20


@pytest.fixture
def extraction_tools():
    """Fails, as the ngspice marker does, where kpex or signoff is missing."""
    if not (PROJECT / KPEX).is_file():
        pytest.fail(f"{KPEX} is missing, and this test needs it ('make kpex')", pytrace=False)
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, and this test needs it", pytrace=False)


@pytest.mark.usefixtures("extraction_tools")
def test_kpex_bitline_is_near_signoff_on_the_built_column(tmp_path, capsys, monkeypatch):
    built = PROJECT / "build" / "column16" / "column16.gds"
    assert built.is_file(), f"{built} is missing; the tests run after 'make build'"
    monkeypatch.chdir(PROJECT)
    code = main(["--keep", str(tmp_path)])
    printed = capsys.readouterr()
    assert code == 0, printed.err

    bitline = re.search(r"^  BL\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)$", printed.out, re.M)
    node = re.search(r"^  NBLT\s+not built\s+(\d+\.\d+)\s+(\d+\.\d+)$", printed.out, re.M)
    assert bitline and node, printed.out
    _, kpex, signoff = (float(value) for value in bitline.groups())
    assert kpex == pytest.approx(signoff, rel=KPEX_TOLERANCE)
    assert all(float(value) > 0 for value in node.groups())
