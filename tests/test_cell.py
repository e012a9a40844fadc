# ======================================================================
# test_cell.py   cell stage rules, fit and cache
# ======================================================================

import json
from pathlib import Path

import pytest

from lerassist.sizing.cell import (GUARDS, Cache, CellFigures, bitcell_area, fit, least_drawn_pulldown, margins,
                                   on_grid, solve, three_sigma, widths_for, with_widths, worst_of, write_delay)
from lerassist.sizing.sizer import SizerError
from lerassist.spice.runner import Run

PROJECT = Path(__file__).resolve().parents[1]
LIMITS  = {"snm_mv": 120.0, "snm_3sigma_mv": 50.0, "delay_ns": 1.5}


def cell_figures(snm=150.0, sigma=100.0, delay=1.0):
    return CellFigures(snm, "fs_125", sigma, delay, "ss_m40", 0)


# ----------------------------------------------------------------------
# Widths from ratios
# ----------------------------------------------------------------------

def test_widths_of_the_committed_ratios():
    assert widths_for(1.5, 0.75, 0.30) == (0.30, 0.20, 0.15)


def test_widths_keep_the_least_devices_and_the_grid():
    assert widths_for(1.0, 0.5, 0.30) == (0.30, 0.30, 0.15)
    assert widths_for(2.0, 1.0, 0.30) == (0.30, 0.15, 0.15)
    pulldown, access, pullup = widths_for(1.33, 0.61, 0.30)
    for value in (pulldown, access, pullup):
        assert value >= 0.15
        assert abs(value / 0.005 - round(value / 0.005)) < 1e-9
    assert pulldown / access >= 1.33 - 1e-9


def test_on_grid_rounds_up():
    assert on_grid(0.2251) == 0.23
    assert on_grid(0.225) == 0.225


def test_ratios_must_be_positive():
    with pytest.raises(SizerError, match="must be positive"):
        widths_for(0.0, 0.5, 0.30)


def test_least_pulldown_is_what_the_generator_draws(kit):
    from lerassist.record import read_record

    sizes = read_record(PROJECT / "designs" / "column16.toml").bitcell
    least = least_drawn_pulldown(kit, sizes)
    assert least == pytest.approx(0.30)
    assert bitcell_area(kit, with_widths(sizes, (0.30, 0.20, 0.15))) == pytest.approx(3.670 * 2.455, abs=1e-6)


# ----------------------------------------------------------------------
# Figures and guard bands
# ----------------------------------------------------------------------

def test_three_sigma_by_hand():
    assert three_sigma([100.0, 110.0, 120.0], "tt") == pytest.approx(110.0 - 3 * 10.0)
    with pytest.raises(SizerError, match="at least two samples"):
        three_sigma([100.0], "tt")


@pytest.mark.parametrize("first, second", [(0.8, 1.1), (1.1, 0.8)])
def test_write_delay_is_the_slower_side_in_both_orders(first, second):
    assert write_delay({"delay_t_ns": first, "delay_c_ns": second}, "ss_m40") == 1.1


def test_write_delay_without_a_side_fails():
    with pytest.raises(SizerError, match="printed no delay_c_ns"):
        write_delay({"delay_t_ns": 1.0}, "ss_m40")


@pytest.mark.parametrize("pairs", [[(1.0, "a"), (2.0, "b")], [(2.0, "b"), (1.0, "a")]])
def test_worst_of_in_both_orders(pairs):
    assert worst_of(pairs, greatest=True) == (2.0, "b")
    assert worst_of(pairs, greatest=False) == (1.0, "a")
    with pytest.raises(SizerError):
        worst_of([], greatest=True)


@pytest.mark.parametrize("figures, name, met", [
    (cell_figures(snm=130.1), "snm_mv",        True),
    (cell_figures(snm=129.9), "snm_mv",        False),
    (cell_figures(sigma=60.1), "snm_3sigma_mv", True),
    (cell_figures(sigma=59.9), "snm_3sigma_mv", False),
    (cell_figures(delay=1.39), "delay_ns",      True),
    (cell_figures(delay=1.41), "delay_ns",      False),
])
def test_margins_just_inside_and_past_each_guard_band(figures, name, met):
    assert GUARDS == {"snm_mv": 10.0, "snm_3sigma_mv": 10.0, "delay_ns": 0.1}
    assert (margins(figures, LIMITS)[name] >= 0) is met


# ----------------------------------------------------------------------
# Fit and solve
# ----------------------------------------------------------------------

GRID = [(cell, pullup) for cell in (1.0, 1.25, 1.5, 1.75, 2.0) for pullup in (0.5, 0.75, 1.0)]


def test_fit_reproduces_a_quadratic():
    function = lambda x, y: 3 + 2 * x - y + 0.5 * x * x + 0.25 * x * y - 2 * y * y
    fitted = fit(GRID, [function(*point) for point in GRID])
    assert fitted((1.3, 0.6)) == pytest.approx(function(1.3, 0.6))


def test_solve_stops_at_the_binding_margin():
    # Area falls with the cell ratio and the snm margin binds at ratio 1.4.
    areas   = [8.0 + cell for cell, _ in GRID]
    margin  = [{"snm_mv": 40.0 * (cell - 1.4), "delay_ns": 1.0} for cell, _ in GRID]
    cell, pullup = solve(GRID, areas, margin, (2.0, 0.75))
    assert cell == pytest.approx(1.4, abs=1e-3)
    assert 0.5 <= pullup <= 1.0


# ----------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------

def cached_run(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    return Run(deck, ".subckt bitcell a\n.ends\n", process="tt", vdd=1.2, temp=27.0, seed=3)


def test_cache_returns_what_was_put(tmp_path):
    cache, run = Cache(tmp_path / "cache"), cached_run(tmp_path)
    assert cache.get(run) is None
    cache.put(run, {"snm_mv": 150.5})
    assert cache.get(run) == {"snm_mv": 150.5}
    assert cache.get(Run(run.deck, run.cells, process="tt", vdd=1.2, temp=27.0, seed=4)) is None


@pytest.mark.parametrize("text", [
    "{not json",
    json.dumps({"key": "other", "figures": {"snm_mv": 1.0}}),
    json.dumps({"figures": {"snm_mv": 1.0}}),
    None,
    "KEY_WITH_TEXT",
    "KEY_WITH_NAN",
])
def test_garbled_cache_entry_is_reported_and_dropped(tmp_path, text):
    said = []
    cache, run = Cache(tmp_path / "cache", say=said.append), cached_run(tmp_path)
    key = cache.key(run)
    if text is None:
        text = json.dumps({"key": key, "figures": {}})
    elif text == "KEY_WITH_TEXT":
        text = json.dumps({"key": key, "figures": {"snm_mv": "150"}})
    elif text == "KEY_WITH_NAN":
        text = json.dumps({"key": key, "figures": {"snm_mv": float("nan")}})
    cache.path(key).write_text(text)
    assert cache.get(run) is None
    assert said and "is garbled" in said[0]
    assert not cache.path(key).exists()


def test_a_repeated_call_simulates_nothing(tmp_path):
    from lerassist.sizing.cell import CachedRunner

    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\n"
                    "echo \"tap_v = $&half\"\n.endc\n.end\n")
    runs = [Run(deck, "", process="tt", vdd=vdd, temp=27.0, expect=("tap_v",), label=f"divider_{vdd:g}")
            for vdd in (0.8, 1.2)]
    runner = CachedRunner(tmp_path / "runs", Cache(tmp_path / "cache"), workers=2)
    first = runner.figures(runs, "first")
    assert [figures["tap_v"] for figures in first] == [pytest.approx(0.6), pytest.approx(0.9)]
    assert (runner.simulated, runner.reused) == (2, 0)
    second = runner.figures(runs, "second")
    assert second == first
    assert (runner.simulated, runner.reused) == (2, 2)
