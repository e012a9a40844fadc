# ======================================================================
# test_benches.py   write, nbl and disturb benches on the schematic column
# ======================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from lerassist.netlist import SCHEMATICS, column16_cells
from lerassist.record import read_record
from lerassist.spice.runner import Run, SpiceError, run_batch, run_one

pytestmark = pytest.mark.needs_ngspice

PROJECT  = Path(__file__).resolve().parents[1]
BENCHES  = PROJECT / "benches"
RECORD   = PROJECT / "designs" / "column16.toml"
VDD      = 0.9
CORNER   = {"process": "tt", "temp": 125.0, "cap": "typ", "vdd": VDD}
MAY_FAIL = {
    "write":   ("tcross_t", "tcross_c", "tcross_late_t", "tcross_late_c",
                "boost_t", "boost_c", "boost_late_t", "boost_late_c"),
    "nbl":     ("boost_t", "boost_c", "boost_late_t", "boost_late_c"),
    "disturb": (),
}
SIDES    = ("t", "c")
LABELS   = ("t", "c", "late_t", "late_c")
PHASES   = ("t", "c", "half_t", "half_c")
NEAR_MV  = 0.5
STEP_PS  = 30
LOAD     = "5f"


# ----------------------------------------------------------------------
# Deck copies and runs
# ----------------------------------------------------------------------

def bench_copy(folder, bench, name, edits):
    """A copy of a bench with each (old, new) edit made exactly once and its includes pointed at the project."""
    text = (BENCHES / f"{bench}.sp").read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{bench}.sp holds '{old}' {text.count(old)} times"
        text = text.replace(old, new)
    text = text.replace("../build/", f"{PROJECT / 'build'}/")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def bench_run(deck, label, bench, cells, may_fail=None):
    return Run(Path(deck), cells, **CORNER, label=label,
               may_fail=MAY_FAIL[bench] if may_fail is None else may_fail)


def printed(figures, name):
    """Every value printed under a name, in the order of the log."""
    text = (figures.folder / "run.log").read_text()
    return [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", text, re.M)]


def waveform(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, column] for column, name in enumerate(names)}


def crossing(time, values, level, falling):
    """First linear crossing of a level in the given direction."""
    above = values > level
    edges = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    assert edges.size, "the waveform never crosses the level"
    i = edges[0]
    return time[i] + (time[i + 1] - time[i]) * (level - values[i]) / (values[i + 1] - values[i])


# deck edits
SHORT_PULSE = (".param t_wl_pulse = 1.5n", ".param t_wl_pulse = 0.2n")
DEAD_BOOST  = (".tran 5p", "vdead xdut.boostc VDD 0\n.tran 5p")
WAVES       = ("  run\n", "  run\n  wrdata wave_$labels[$k].txt v(bl) v(blb) v(xdut.boostt) v(xdut.boostc) "
                          "v(we) v(pre_n) v(wl15) v(xdut.q15) v(xdut.qb15)\n")
HALF_ONLY   = ("foreach k 1 2 3 4", "foreach k 3 4")
WAVE_FORMAT = ("set num_threads = 1\n", "set num_threads = 1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n")


TRAN = {"write": ".tran 10p", "nbl": ".tran 5p", "disturb": ".tran 20p"}


def load_on(bench, bitline):
    return (TRAN[bench], f"cload {bitline} 0 {LOAD}\n{TRAN[bench]}")


@pytest.fixture(scope="module")
def cells():
    return column16_cells(read_record(RECORD))


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    return {
        "write_short": bench_copy(folder, "write", "write_short", [SHORT_PULSE]),
        "nbl_probe":   bench_copy(folder, "nbl", "nbl_probe", [DEAD_BOOST, WAVES, WAVE_FORMAT]),
        "write_probe": bench_copy(folder, "write", "write_probe", [WAVES, WAVE_FORMAT]),
        "write_bl":    bench_copy(folder, "write", "write_bl", [load_on("write", "BL")]),
        "write_blb":   bench_copy(folder, "write", "write_blb", [load_on("write", "BLB")]),
        "disturb_bl":  bench_copy(folder, "disturb", "disturb_bl", [load_on("disturb", "BL"), HALF_ONLY]),
        "disturb_blb": bench_copy(folder, "disturb", "disturb_blb", [load_on("disturb", "BLB"), HALF_ONLY]),
    }


@pytest.fixture(scope="module")
def runs(tmp_path_factory, cells, decks):
    batch = {
        "write":       bench_run(BENCHES / "write.sp", "write", "write", cells),
        "nbl":         bench_run(BENCHES / "nbl.sp", "nbl", "nbl", cells),
        "disturb":     bench_run(BENCHES / "disturb.sp", "disturb", "disturb", cells),
        "nbl_probe":   bench_run(decks["nbl_probe"], "nbl_probe", "nbl", cells),
        "write_short": bench_run(decks["write_short"], "write_short", "write", cells),
        "write_probe": bench_run(decks["write_probe"], "write_probe", "write", cells),
        "write_bl":    bench_run(decks["write_bl"], "write_bl", "write", cells),
        "write_blb":   bench_run(decks["write_blb"], "write_blb", "write", cells),
        "disturb_bl":  bench_run(decks["disturb_bl"], "disturb_bl", "disturb", cells),
        "disturb_blb": bench_run(decks["disturb_blb"], "disturb_blb", "disturb", cells),
    }
    results = run_batch(batch.values(), tmp_path_factory.mktemp("runs"), workers=3)
    return dict(zip(batch, results))


# ----------------------------------------------------------------------
# Both sides printed
# ----------------------------------------------------------------------

def test_write_prints_all_four_writes(runs):
    figures  = runs["write"]
    delays   = [figures[f"delay_{label}_ns"] for label in LABELS]
    splits   = [figures[f"split_{label}_mv"] for label in LABELS]
    overlaps = [figures[f"overlap_{label}_ps"] for label in LABELS]

    assert printed(figures, "delay_ns") == delays
    assert printed(figures, "overlap_ps") == overlaps
    assert printed(figures, "residual_mv") == [figures[f"residual_{label}_mv"] for label in LABELS]
    assert all(0 < delay < 3.5 for delay in delays)
    assert all(0 < overlap < 1500 for overlap in overlaps)
    assert all(-VDD * 1e3 - 10 < split < VDD * 1e3 + 10 for split in splits)
    assert printed(figures, "failures") == [sum(figures[f"failures_{label}"] for label in LABELS)]
    assert printed(figures, "min_split_mv") == [min(splits)]


def test_nbl_prints_both_sides_at_both_word_line_rises(runs):
    figures = runs["nbl"]
    for name in ("depth", "residual", "release", "floor"):
        assert printed(figures, f"{name}_mv") == [figures[f"{name}_{label}_mv"] for label in LABELS]
    assert all(-VDD * 1e3 < figures[f"depth_{label}_mv"] < VDD * 1e3 for label in LABELS)


def test_disturb_prints_every_phase(runs):
    figures = runs["disturb"]
    flips   = [figures[f"flips_{phase}"] for phase in PHASES]
    holds   = [figures[f"hold_{phase}_mv"] for phase in PHASES]

    assert all(flip in range(17) for flip in flips)
    assert printed(figures, "flips") == [sum(flips)]
    assert printed(figures, "min_hold_mv") == [min(holds)]


# ----------------------------------------------------------------------
# Failed writes
# ----------------------------------------------------------------------

def test_a_short_word_line_fails_both_writes_without_voiding_the_run(runs):
    # The late word line meets a bitline that is already low, so only the
    # writes whose word line rises with WE fail.
    figures = runs["write_short"]
    assert figures["failures"] == sum(figures[f"failures_{label}"] for label in LABELS)
    assert figures["failures_t"] == figures["failures_c"] == 1
    assert "tcross_t" not in figures and "tcross_c" not in figures
    assert figures["min_split_mv"] < 0
    # A write that never crosses reports the rest of its run as a lower bound.
    assert all(figures[f"delay_{side}_ns"] > 0.2 for side in SIDES)


def test_the_crossing_measures_void_a_run_unless_they_may_fail(decks, cells, tmp_path):
    run = bench_run(decks["write_short"], "write_short", "write", cells, may_fail=())
    # WLEN falls with the short word line before the bitline is low, so no
    # boost starts either.
    with pytest.raises(SpiceError, match="the measure tcross_t, boost_t, tcross_c, boost_c, "):
        run_one(run, tmp_path)


def test_a_word_line_falling_just_before_the_crossing_fails(runs, cells, tmp_path):
    # The word line falls STEP_PS after or before the slower write crosses.
    delay  = max(runs["write"][f"delay_{side}_ns"] for side in SIDES) * 1e3
    pulses = {"after": delay + STEP_PS, "before": delay - STEP_PS}
    batch  = [bench_run(bench_copy(tmp_path, "write", f"write_{name}",
                                   [(SHORT_PULSE[0], f".param t_wl_pulse = {pulse:.0f}p")]),
                        f"write_{name}", "write", cells)
              for name, pulse in pulses.items()]
    after, before = run_batch(batch, tmp_path / "runs", workers=2)

    assert after["failures"] == 0
    assert before["failures_t"] == before["failures_c"] == 1


def test_a_bench_without_its_column_fails(tmp_path):
    record = read_record(RECORD)
    cells  = "".join(SCHEMATICS[cell](record) for cell in ("bitcell", "precharge", "write_driver", "boost_cap"))
    # The copy drops the include of the built column, so no column16 is left to place.
    deck = bench_copy(tmp_path, "write", "write_bare", [(".include ../build/column16/column16.spice\n", "")])
    with pytest.raises(SpiceError, match="unknown subckt"):
        run_one(bench_run(deck, "write", "write", cells), tmp_path)


# ----------------------------------------------------------------------
# Depth against the waveform
# ----------------------------------------------------------------------

def test_depth_residual_and_release_agree_with_the_waveform(runs):
    figures = runs["nbl_probe"]
    for label in ("t", "late_t"):
        wave     = waveform(figures.folder / f"wave_{label}.txt")
        time     = wave["time"]
        bitline  = wave["v(bl)"]
        start    = crossing(time, wave["v(xdut.boostt)"], 0.5 * VDD, falling=True)
        we_fall  = crossing(time, wave["v(we)"], 0.5 * VDD, falling=True)
        stop     = crossing(time, wave["v(pre_n)"], 0.9 * VDD, falling=True)
        depth    = bitline[(time >= start) & (time <= we_fall)].min() * 1e3
        release  = bitline[(time >= we_fall) & (time <= stop)].min() * 1e3
        residual = np.interp(start, time, bitline) * 1e3
        floor    = min(bitline.min(), wave["v(blb)"].min()) * 1e3

        assert depth < -50
        assert figures[f"depth_{label}_mv"] == pytest.approx(depth, abs=NEAR_MV)
        assert figures[f"release_{label}_mv"] == pytest.approx(release, abs=NEAR_MV)
        assert figures[f"residual_{label}_mv"] == pytest.approx(residual, abs=NEAR_MV)
        assert figures[f"floor_{label}_mv"] == pytest.approx(floor, abs=NEAR_MV)
        assert figures[f"floor_{label}_mv"] <= min(depth, release) + NEAR_MV


def test_overlap_residual_and_fight_agree_with_the_waveform(runs):
    figures = runs["write_probe"]
    for label, bitline, boost in (("t", "v(bl)", "v(xdut.boostt)"), ("late_c", "v(blb)", "v(xdut.boostc)")):
        wave     = waveform(figures.folder / f"wave_{label}.txt")
        time     = wave["time"]
        start    = crossing(time, wave[boost], 0.5 * VDD, falling=True)
        wl_fall  = crossing(time, wave["v(wl15)"], 0.5 * VDD, falling=True)
        overlap  = (wl_fall - start) * 1e12
        residual = np.interp(start, time, wave[bitline]) * 1e3
        split    = wave["v(xdut.q15)"] - wave["v(xdut.qb15)"]
        flips    = np.flatnonzero(np.sign(split[:-1]) != np.sign(split[1:]))
        i        = flips[-1]
        flip     = time[i] - split[i] * (time[i + 1] - time[i]) / (split[i + 1] - split[i])
        fight    = np.interp(flip, time, wave[bitline]) * 1e3

        assert overlap > 100
        assert figures[f"overlap_{label}_ps"] == pytest.approx(overlap, abs=1.0)
        assert figures[f"residual_{label}_mv"] == pytest.approx(residual, abs=NEAR_MV)
        assert figures[f"fight_{label}_mv"] == pytest.approx(fight, abs=NEAR_MV)


def test_a_dead_boost_prints_a_shallow_depth_without_voiding_the_run(runs):
    figures = runs["nbl_probe"]
    for label in ("c", "late_c"):
        wave    = waveform(figures.folder / f"wave_{label}.txt")
        time    = wave["time"]
        we_rise = crossing(time, wave["v(we)"], 0.5 * VDD, falling=False)
        we_fall = crossing(time, wave["v(we)"], 0.5 * VDD, falling=True)
        depth   = wave["v(blb)"][(time >= we_rise) & (time <= we_fall)].min() * 1e3

        assert f"residual_{label}_mv" not in figures
        assert figures[f"depth_{label}_mv"] == pytest.approx(depth, abs=NEAR_MV)
        assert figures[f"depth_{label}_mv"] > -100
    for label in ("t", "late_t"):
        assert figures[f"depth_{label}_mv"] == pytest.approx(runs["nbl"][f"depth_{label}_mv"], abs=NEAR_MV)


# ----------------------------------------------------------------------
# Least of both sides
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench, figure, first, second, others", [
    ("write", "min_split_mv", "split_t_mv", "split_c_mv", ("split_late_t_mv", "split_late_c_mv")),
    ("disturb", "min_hold_mv", "hold_half_t_mv", "hold_half_c_mv", ()),
])
def test_the_least_side_is_taken_in_both_orders(runs, bench, figure, first, second, others):
    loaded_bl, loaded_blb = runs[f"{bench}_bl"], runs[f"{bench}_blb"]
    assert (loaded_bl[first] < loaded_bl[second]) != (loaded_blb[first] < loaded_blb[second])
    for figures in (loaded_bl, loaded_blb):
        assert figures[first] != figures[second]
        assert figures[figure] == min(figures[name] for name in (first, second, *others))
