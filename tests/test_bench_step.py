# ======================================================================
# test_bench_step.py   nbl bench step against a 1 ps step
# ======================================================================

import subprocess
from pathlib import Path

import pytest

from lerassist.spice.runner import Run, run_batch

pytestmark = pytest.mark.needs_ngspice

PROJECT  = Path(__file__).resolve().parents[1]
BENCH    = PROJECT / "benches" / "nbl.sp"
STEP     = ".tran 5p {t_stop} 0 5p"
FINE     = ".tran 1p {t_stop} 0 1p"
CORNER   = {"process": "ff", "temp": -40.0, "cap": "wcs", "vdd": 1.32}
MAY_FAIL = ("boost_t", "boost_c", "boost_late_t", "boost_late_c")
LABELS   = ("t", "c", "late_t", "late_c")
NEAR_MV  = 2.0


# ----------------------------------------------------------------------
# Extracted column at ff_m40 and 1.32 V
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    built = PROJECT / "build" / "column16" / "column16.gds"
    assert built.is_file(), f"{built} is missing; the tests run after 'make build'"
    folder = tmp_path_factory.mktemp("extract")
    done = subprocess.run(["signoff", "extract", "signoff/column16.toml", "column16", "--to", str(folder / "extracted"),
                           "--out", str(folder / "log")], cwd=PROJECT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (folder / "extracted" / "column16.spice").read_text()


@pytest.fixture(scope="module")
def runs(tmp_path_factory, extracted):
    folder = tmp_path_factory.mktemp("decks")
    text = BENCH.read_text()
    assert text.count(STEP) == 1, f"nbl.sp no longer holds '{STEP}' once"
    decks = {"step": BENCH, "fine": folder / "nbl_fine.sp"}
    decks["fine"].write_text(text.replace(STEP, FINE).replace("../build/", f"{PROJECT / 'build'}/"))
    batch = [Run(deck, cells=extracted, label=f"nbl_{name}", may_fail=MAY_FAIL, minutes=20.0, **CORNER)
             for name, deck in decks.items()]
    return dict(zip(decks, run_batch(batch, tmp_path_factory.mktemp("runs"), workers=2)))


# ----------------------------------------------------------------------
# Extremes on the fast edges
# ----------------------------------------------------------------------

@pytest.mark.parametrize("figure", ["depth", "floor"])
def test_bench_step_resolves_the_extremes_within_2_mv(runs, figure):
    for label in LABELS:
        name = f"{figure}_{label}_mv"
        assert runs["step"][name] == pytest.approx(runs["fine"][name], abs=NEAR_MV), name
