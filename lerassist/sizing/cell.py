# ======================================================================
# cell.py   cell stage of lerassist size
# ======================================================================

import hashlib
import json
import math
import statistics
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
from scipy.optimize import minimize

from lerassist.layout.bitcell import draw_bitcell
from lerassist.netlist import bitcell_subckt
from lerassist.sizing import cbl
from lerassist.sizing.sizer import SizerError, schematic_cells
from lerassist.spice.runner import PROJECT, Run, SpiceError, run_batch
from lerassist.units import Quantity, degC, fF, to_float, um

READ_DECK  = PROJECT / "benches" / "read.sp"
WRITE_DECK = PROJECT / "benches" / "write.sp"
READ_POST  = "python3 -m lerassist.measure.snm"

CELL_RATIOS   = (1.0, 1.25, 1.5, 1.75, 2.0)
PULLUP_RATIOS = (0.5, 0.75, 1.0)
LEAST_WIDTH   = 0.15                # um
GRID          = 0.005               # um

SNM_ROW     = "snm"
SIGMA_ROW   = "snm_3sigma"
WRITE_ROW   = "write_ok"
DELAY_ROW   = "write_delay"
WORD_LINE_NS = 1.5                  # the write bench's word-line pulse, which bounds a passing write

GUARDS = {
    "snm_mv":        10.0,          # mV above the snm limit
    "snm_3sigma_mv": 10.0,          # mV above the snm_3sigma limit
    "delay_ns":      0.1,           # ns below the delay limit and the word-line pulse
}
SCAN_SAMPLES = 8


# ----------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------

class Cache:
    """Figures of earlier runs, one JSON file a run, keyed by deck, cells, corner, supply and seed."""

    def __init__(self, folder, say=print):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.say    = say

    @staticmethod
    def key(run):
        text = "\n".join([Path(run.deck).read_text(), run.cells, run.process, run.cap, f"{run.temp:g}",
                          f"{run.vdd:.10g}", str(run.seed), str(run.post)])
        return hashlib.sha256(text.encode()).hexdigest()

    def path(self, key):
        return self.folder / f"{key}.json"

    def get(self, run):
        """The cached figures, or None; a garbled entry is reported, removed and simulated again."""
        key  = self.key(run)
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            if entry.get("key") != key:
                raise ValueError("its key does not match its name")
            figures = entry["figures"]
            if not isinstance(figures, dict) or not figures:
                raise ValueError("it holds no figures")
            for name, value in figures.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{name} = {value!r} is not a number")
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            self.say(f"  cache entry {path.name} is garbled ({error}); simulating again")
            path.unlink(missing_ok=True)
            return None
        return figures

    def put(self, run, figures):
        key = self.key(run)
        self.path(key).write_text(json.dumps({"key": key, "figures": dict(figures)}, sort_keys=True) + "\n")


class CachedRunner:
    def __init__(self, root, cache, workers=None, progress=False):
        self.root      = Path(root)
        self.cache     = cache
        self.workers   = workers
        self.progress  = progress
        self.simulated = 0
        self.reused    = 0

    def figures(self, runs, tag):
        results = [self.cache.get(run) for run in runs]
        missing = [index for index, found in enumerate(results) if found is None]
        if missing:
            try:
                done = run_batch([runs[index] for index in missing], self.root / tag, workers=self.workers,
                                 progress=self.progress)
            except (SpiceError, ValueError) as error:
                raise SizerError(f"runs of {tag}: {error}") from None
            for index, found in zip(missing, done):
                self.cache.put(runs[index], found)
                results[index] = dict(found)
        self.simulated += len(missing)
        self.reused    += len(runs) - len(missing)
        return results


# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

def on_grid(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 3)


def widths_for(cell_ratio, pullup_ratio, least_pulldown):
    """Pull-down, access and pull-up widths of the smallest devices with the two ratios, on the grid."""
    if not cell_ratio > 0 or not pullup_ratio > 0:
        raise SizerError(f"ratios {cell_ratio:g} and {pullup_ratio:g} must be positive")
    access = on_grid(max(LEAST_WIDTH, least_pulldown / cell_ratio, LEAST_WIDTH / pullup_ratio))
    return on_grid(max(least_pulldown, cell_ratio * access)), access, on_grid(max(LEAST_WIDTH, pullup_ratio * access))


def with_widths(sizes, widths):
    pulldown, access, pullup = widths
    return replace(sizes, pulldown_w=Quantity(pulldown, um), access_w=Quantity(access, um),
                   pullup_w=Quantity(pullup, um))


def size_label(sizes):
    return "_".join(f"{to_float(value, um):.3f}" for value in (sizes.pulldown_w, sizes.access_w, sizes.pullup_w))


def least_drawn_pulldown(kit, sizes):
    """The narrowest pull-down on the grid that the bitcell generator draws."""
    width = LEAST_WIDTH
    while width < 2.0:
        try:
            draw_bitcell(kit, replace(sizes, pulldown_w=Quantity(width, um)))
            return width
        except ValueError:
            width = round(width + GRID, 3)
    raise SizerError("the bitcell generator draws no pull-down up to 2 um")


def bitcell_area(kit, sizes):
    _, geometry = draw_bitcell(kit, sizes)
    return geometry.width * geometry.height


# ----------------------------------------------------------------------
# Figures of a candidate
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class CellFigures:
    snm_mv:        float
    snm_at:        str
    snm_3sigma_mv: float
    delay_ns:      float
    delay_at:      str
    failures:      int


def three_sigma(values, where):
    if len(values) < 2:
        raise SizerError(f"{where}: mean minus 3 sigma needs at least two samples")
    return statistics.mean(values) - 3 * statistics.stdev(values)


def write_delay(figures, where):
    values = []
    for name in ("delay_t_ns", "delay_c_ns"):
        if name not in figures:
            raise SizerError(f"{where}: the write bench printed no {name}")
        values.append(figures[name])
    return max(values)


def worst_of(pairs, greatest):
    """The (value, place) pair with the greatest or least value."""
    if not pairs:
        raise SizerError("no figures to judge")
    return (max if greatest else min)(pairs, key=lambda pair: pair[0])


def margins(figures, limits):
    """Guard-banded margins of a candidate, positive where it meets its row."""
    return {
        "snm_mv":        figures.snm_mv - limits["snm_mv"] - GUARDS["snm_mv"],
        "snm_3sigma_mv": figures.snm_3sigma_mv - limits["snm_3sigma_mv"] - GUARDS["snm_3sigma_mv"],
        "delay_ns":      limits["delay_ns"] - GUARDS["delay_ns"] - figures.delay_ns,
    }


def normalised(margin):
    """Each margin over its guard band, so that mV and ns can be compared."""
    return {name: value / GUARDS[name] for name, value in margin.items()}


# ----------------------------------------------------------------------
# Fit and solve
# ----------------------------------------------------------------------

def quadratic_terms(x, y):
    return numpy.array([1.0, x, y, x * x, x * y, y * y])


def fit(points, values):
    """Least-squares quadratic in the two ratios."""
    matrix = numpy.array([quadratic_terms(x, y) for x, y in points])
    coefficients, *_ = numpy.linalg.lstsq(matrix, numpy.array(values, dtype=float), rcond=None)
    return lambda ratios: float(quadratic_terms(*ratios) @ coefficients)


def solve(points, areas, margin_values, start):
    """SLSQP on the fitted area under the fitted guard-banded margins, within the scanned ratios."""
    area = fit(points, areas)
    constraints = [{"type": "ineq", "fun": fit(points, [each[name] for each in margin_values])}
                   for name in margin_values[0]]
    bounds = [(min(CELL_RATIOS), max(CELL_RATIOS)), (min(PULLUP_RATIOS), max(PULLUP_RATIOS))]
    result = minimize(area, numpy.array(start, dtype=float), method="SLSQP", bounds=bounds,
                      constraints=constraints, options={"maxiter": 200, "ftol": 1e-6})
    if not result.success:
        raise SizerError(f"SLSQP found no sizes: {result.message}")
    return tuple(float(value) for value in result.x)


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

class CellStage:
    """Cell ratio and pull-up ratio at the least bitcell area that meets rows snm, snm_3sigma, write_ok and write_delay."""

    def __init__(self, kit, spec, record, vdd, processes, root, samples=SCAN_SAMPLES, confirm=40, workers=None,
                 progress=False, say=print, cache=None):
        self.kit     = kit
        self.record  = record
        self.vdd     = vdd
        self.root    = Path(root)
        self.samples = samples
        self.confirm = confirm
        self.say     = say
        self.runner  = CachedRunner(self.root / "runs", cache or Cache(self.root / "cache", say), workers, progress)
        self.wiring  = {}
        try:
            rows = {name: spec.row(name) for name in (SNM_ROW, SIGMA_ROW, WRITE_ROW, DELAY_ROW)}
        except KeyError as error:
            raise SizerError(str(error)) from None
        self.read_vdd = rows[SNM_ROW].at["vdd"][0].m_as("V")
        self.read_corners  = self._corners(rows[SNM_ROW], spec, processes)
        self.sigma_corners = self._corners(rows[SIGMA_ROW], spec, processes)
        self.write_corners = self._corners(rows[WRITE_ROW], spec, processes)
        self.limits = {"snm_mv":        rows[SNM_ROW].min.m_as("mV"),
                       "snm_3sigma_mv": rows[SIGMA_ROW].min.m_as("mV"),
                       "delay_ns":      min(rows[DELAY_ROW].max.m_as("ns"), WORD_LINE_NS)}

    @staticmethod
    def _corners(row, spec, processes):
        corners = row.corners or spec.corners
        kept = tuple(corner for corner in corners if corner.process in processes)
        if not kept:
            raise SizerError(f"row {row.name} has no corner among the processes {', '.join(processes)}")
        return kept

    # ------------------------------------------------------------------
    # Runs
    # ------------------------------------------------------------------

    def read_runs(self, sizes, corners, seeds):
        cells = bitcell_subckt(sizes)
        return [Run(READ_DECK, cells, process=corner.process, cap=corner.mim or "typ",
                    temp=to_float(corner.temperature, degC), vdd=self.read_vdd, seed=seed, post=READ_POST,
                    expect=("snm_mv",), label=f"read_{size_label(sizes)}_{corner.name}", minutes=5.0)
                for corner in corners for seed in seeds]

    def column_cells(self, sizes):
        record = replace(self.record, bitcell=sizes)
        _, geometry = draw_bitcell(self.kit, sizes)
        shape = (round(geometry.width, 3), round(geometry.height, 3))
        if shape not in self.wiring:
            self.wiring[shape] = {port: to_float(cbl.net_capacitance(self.kit, cbl.tiled_net(self.kit, record, port=port)).total, fF)
                                  for port in ("BL", "BLB")}
        return schematic_cells(record, self.wiring[shape])

    def write_runs(self, sizes, corners, seeds):
        cells = self.column_cells(sizes)
        return [Run(WRITE_DECK, cells, process=corner.process, cap=corner.mim or "typ",
                    temp=to_float(corner.temperature, degC), vdd=self.vdd, seed=seed,
                    may_fail=("tcross_t", "tcross_c"), expect=("failures", "delay_t_ns", "delay_c_ns"),
                    label=f"write_{size_label(sizes)}_{corner.name}", minutes=10.0)
                for corner in corners for seed in seeds]

    def evaluate(self, candidates, samples, tag, every_corner=False):
        """CellFigures of each width triple, nominal at every corner and mismatch at the worst one or at all."""
        sizes = [with_widths(self.record.bitcell, widths) for widths in candidates]
        seeds = tuple(range(1, samples + 1))

        # nominal
        batches = [(self.read_runs(each, self.read_corners, (None,)), self.write_runs(each, self.write_corners, (None,)))
                   for each in sizes]
        flat = [run for reads, writes in batches for run in reads + writes]
        found = iter(self.runner.figures(flat, f"{tag}_nominal"))
        nominal = [([next(found) for _ in reads], [next(found) for _ in writes]) for reads, writes in batches]

        # mismatch
        plans = []
        for each, (reads, writes) in zip(sizes, nominal):
            worst_read  = min(zip(reads, self.read_corners), key=lambda pair: pair[0]["snm_mv"])[1]
            worst_write = max(zip(writes, self.write_corners),
                              key=lambda pair: write_delay(pair[0], pair[1].name))[1]
            sigma_corners = self.sigma_corners if every_corner else (worst_read,)
            write_corners = self.write_corners if every_corner else (worst_write,)
            plans.append((self.read_runs(each, sigma_corners, seeds), self.write_runs(each, write_corners, seeds),
                          sigma_corners, write_corners))
        flat = [run for reads, writes, _, _ in plans for run in reads + writes]
        found = iter(self.runner.figures(flat, f"{tag}_mismatch"))

        results = []
        for (reads, writes), (sample_reads, sample_writes, sigma_corners, write_corners) in zip(nominal, plans):
            read_samples  = [next(found) for _ in sample_reads]
            write_samples = [next(found) for _ in sample_writes]
            snm = worst_of([(figures["snm_mv"], corner.name) for figures, corner in zip(reads, self.read_corners)],
                           greatest=False)
            sigma = min(three_sigma([figures["snm_mv"] for figures in read_samples[index * samples:(index + 1) * samples]],
                                    corner.name)
                        for index, corner in enumerate(sigma_corners))
            places = [(write_delay(figures, corner.name), corner.name)
                      for figures, corner in zip(writes, self.write_corners)]
            drawn   = [(corner, seed) for corner in write_corners for seed in seeds]
            places += [(write_delay(figures, corner.name), f"{corner.name} sample {seed}")
                       for figures, (corner, seed) in zip(write_samples, drawn)]
            delay = worst_of(places, greatest=True)
            failures = sum(int(figures["failures"]) for figures in writes + write_samples)
            results.append(CellFigures(snm[0], snm[1], sigma, delay[0], delay[1], failures))
        return results

    # ------------------------------------------------------------------
    # Steps
    # ------------------------------------------------------------------

    def run(self):
        least = least_drawn_pulldown(self.kit, self.record.bitcell)
        grid = [(cell, pullup) for cell in CELL_RATIOS for pullup in PULLUP_RATIOS]
        candidates = [widths_for(cell, pullup, least) for cell, pullup in grid]
        self.say(f"cell stage: {len(grid)} ratio pairs, least pull-down {least:.3f} um")

        # Two ratio pairs can round to the same widths, which are run once.
        unique  = list(dict.fromkeys(candidates))
        figures = dict(zip(unique, self.evaluate(unique, self.samples, "scan")))
        scanned = [figures[widths] for widths in candidates]
        areas   = [bitcell_area(self.kit, with_widths(self.record.bitcell, widths)) for widths in candidates]
        found   = [margins(each, self.limits) for each in scanned]
        for (cell, pullup), widths, area, each in zip(grid, candidates, areas, found):
            self.say(f"  CR {cell:4.2f} PR {pullup:4.2f}  {widths[0]:.3f}/{widths[1]:.3f}/{widths[2]:.3f} um  "
                     f"{area:6.3f} um2  " + "  ".join(f"{name} {value:+7.2f}" for name, value in each.items()))

        # Start SLSQP at the smallest scanned cell that meets every margin.
        feasible = [index for index, each in enumerate(found) if min(each.values()) >= 0]
        if not feasible:
            raise SizerError("no scanned cell ratio and pull-up ratio meets rows snm, snm_3sigma, write_ok and "
                             "write_delay with their guard bands")
        start = min(feasible, key=lambda index: (areas[index], -min(normalised(found[index]).values())))
        solved = solve(grid, areas, found, grid[start])
        widths = widths_for(*solved, least)
        self.say(f"  SLSQP: CR {solved[0]:.3f} PR {solved[1]:.3f}, on the grid {widths}")

        # The fitted area is flat where the generator's box does not move, so
        # the snapped sizes compete with the best scanned cell, the smaller
        # drawn box first.
        choices = sorted({widths, candidates[start]},
                         key=lambda choice: (round(bitcell_area(self.kit, with_widths(self.record.bitcell, choice)), 6),
                                             choice != widths))
        for choice in choices:
            confirmed = self.evaluate([choice], self.confirm, "confirm", every_corner=True)[0]
            margin = margins(confirmed, self.limits)
            self.say(f"  confirm {choice}: " + "  ".join(f"{name} {value:+7.2f}" for name, value in margin.items())
                     + f"  failures {confirmed.failures}")
            if min(margin.values()) >= 0 and confirmed.failures == 0:
                sizes = with_widths(self.record.bitcell, choice)
                return replace(self.record, bitcell=sizes), confirmed, bitcell_area(self.kit, sizes)
        raise SizerError("the chosen bitcell sizes did not meet their rows in the full corner and mismatch run")
