# ======================================================================
# sizer.py   assist stage of lerassist size
# ======================================================================

import math
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
from scipy.optimize import brentq

from lerassist.netlist import column16_cells
from lerassist.record import RecordError, record_text
from lerassist.sizing import cbl, extraction
from lerassist.sizing.assist import RelationError, relation_depth
from lerassist.sizing.mim import SizingError, legal_side, mim_capacitance
from lerassist.sizing.relation import couplings, relation_terms
from lerassist.spice.runner import PROJECT, Run, SpiceError, run_batch
from lerassist.units import Quantity, degC, fF, mV, to_float, um

NBL_DECK        = PROJECT / "benches" / "nbl.sp"
WRITE_DECK      = PROJECT / "benches" / "write.sp"
CONFIG_FILES    = ("signoff/column16.toml", "signoff/column16.limits.toml")
LABELS          = ("t", "c", "late_t", "late_c")
NBL_MAY_FAIL    = tuple(f"boost_{label}" for label in LABELS)
WRITE_MAY_FAIL  = tuple(f"tcross_{label}" for label in LABELS) + NBL_MAY_FAIL

RESIDUAL        = 0.02            # of VDD
SWITCH_STEP     = 0.25            # um
SWITCH_COUNT    = 9
BBM_STAGES      = (1, 3, 5)
SENSE_GATES     = ((1.0, 2.0), (1.5, 2.5))     # nmos, pmos in um
SIDE_HIGH       = 3.0             # um
GROWTH          = 1.25
SEARCH_SAMPLES  = 8             # three edge corners, so 24 runs fill eight cores thrice
CONFIRM_SAMPLES = 40
ROWS            = 16

SWITCH_CORNER = "ss_m40"
DEPTH_ROW     = "nbl_depth"
FLOOR_ROW     = "nbl_floor"
TRIGGER_ROW   = "write_ok"
OVERLAP_ROW   = "boost_overlap"


class SizerError(Exception):
    """A stop of the sizer; nothing is written."""


class NothingMet(SizerError):
    """No candidate of a step meets its condition."""


# ----------------------------------------------------------------------
# Window of rows 1 and 2
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    row:     str
    corners: tuple
    vdd:     float
    limit:   float                  # mV


@dataclass(frozen=True)
class Window:
    shallow: Edge                   # low MIM, lowest supply: the depth row's upper limit
    deep:    Edge                   # fast corners, highest supply: the floor row's lower limit


def _row_supply(row):
    supplies = row.at.get("vdd")
    if not supplies or len(supplies) != 1:
        raise SizerError(f"row {row.name} does not name one supply")
    return round(supplies[0].m_as("V"), 6)


def _require(corners, processes, purpose):
    missing = sorted({corner.name for corner in corners if corner.process not in processes})
    if missing:
        raise SizerError(f"{purpose} runs at {', '.join(missing)}, which --corners leaves out")
    return tuple(corners)


def window(spec, processes):
    """The shallow edge is the depth row's low-MIM corners, the deep edge the floor row's corners."""
    try:
        depth, floor = spec.row(DEPTH_ROW), spec.row(FLOOR_ROW)
    except KeyError as error:
        raise SizerError(str(error)) from None
    if depth.max is None or floor.min is None:
        raise SizerError(f"rows {DEPTH_ROW} and {FLOOR_ROW} must give a max and a min")
    shallow = [corner for corner in depth.corners if corner.mim == "bcs"]
    if not shallow:
        raise SizerError(f"row {DEPTH_ROW} has no corner with the MIM low")
    deep = list(floor.corners)
    return Window(
        shallow = Edge(DEPTH_ROW, _require(shallow, processes, "the shallow edge"), _row_supply(depth),
                       depth.max.m_as("mV")),
        deep    = Edge(FLOOR_ROW, _require(deep, processes, "the deep edge"), _row_supply(floor),
                       floor.min.m_as("mV")),
    )


# ----------------------------------------------------------------------
# Figures of the nbl and write benches
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    edge:   str
    corner: object
    vdd:    float
    seed:   int | None = None

    @property
    def name(self):
        return f"{self.corner.name} {self.vdd:g} V" + ("" if self.seed is None else f" sample {self.seed}")


def _figure(figures, key, where, bench="nbl"):
    if key not in figures:
        raise SizerError(f"{where}: the {bench} bench printed no {key}")
    value = figures[key]
    if not math.isfinite(value):
        raise SizerError(f"{where}: {key} = {value} is not a number")
    return value


def depth_range(figures, where):
    """Shallowest depth and lowest floor of the four writes of one run, in mV.

    The deep edge is judged on the floor, the bitline's lowest level over
    the whole run, because that is what row nbl_floor binds.
    """
    depths = [_figure(figures, f"depth_{label}_mv", where) for label in LABELS]
    floors = [_figure(figures, f"floor_{label}_mv", where) for label in LABELS]
    return max(depths), min(floors)


@dataclass(frozen=True)
class Margins:
    shallow_mv: float
    deep_mv:    float
    shallowest: float
    deepest:    float
    shallow_at: str
    deep_at:    str

    @property
    def smaller(self):
        return min(self.shallow_mv, self.deep_mv)

    @property
    def balance(self):
        return self.shallow_mv - self.deep_mv


def margins(window, results):
    """Margins to the shallow and deep limits from (point, figures) pairs, worst run of each edge."""
    shallow, deep = [], []
    for point, figures in results:
        shallowest, deepest = depth_range(figures, point.name)
        if point.edge == "shallow":
            shallow.append((shallowest, point.name))
        elif point.edge == "deep":
            deep.append((deepest, point.name))
    if not shallow or not deep:
        raise SizerError("the runs do not cover both edges of the depth window")
    worst_shallow = max(shallow, key=lambda item: item[0])
    worst_deep    = min(deep, key=lambda item: item[0])
    return Margins(shallow_mv=window.shallow.limit - worst_shallow[0], deep_mv=worst_deep[0] - window.deep.limit,
                   shallowest=worst_shallow[0], deepest=worst_deep[0],
                   shallow_at=worst_shallow[1], deep_at=worst_deep[1])


def node_worst(figures, where):
    """The NBL node's largest distance from ground as the precharge starts, in mV."""
    return max(abs(_figure(figures, f"node_{label}_mv", where)) for label in LABELS)


def release_met(figures, vdd, where):
    return node_worst(figures, where) <= RESIDUAL * vdd * 1000


@dataclass(frozen=True)
class Overlap:
    least_ps: float
    at:       str


def overlap_worst(results):
    """The least boost overlap of (point, figures) pairs of the write bench, with its run and write.

    The residual at boost start is not judged here. A trigger that waits
    for the bitline to reach ground fires after a slow cell has flipped,
    so its small residual comes with a short overlap.
    """
    worst = None
    for point, figures in results:
        for label in LABELS:
            value = _figure(figures, f"overlap_{label}_ps", point.name, "write")
            if worst is None or value < worst.least_ps:
                worst = Overlap(value, f"{point.name}, write {label}")
    if worst is None:
        raise SizerError("the trigger step has no write runs to judge")
    return worst


def overlap_met(overlap, limit):
    return overlap.least_ps >= limit


# ----------------------------------------------------------------------
# Choice rules
# ----------------------------------------------------------------------

def least_met(candidates, verdicts, what):
    """The first candidate whose verdict holds."""
    for candidate, verdict in zip(candidates, verdicts):
        if verdict:
            return candidate
    raise NothingMet(f"no {what} in {', '.join(map(str, candidates))} meets its condition")


def walk(candidates, start, met, what):
    """The least candidate that is met, stepping down or up from start."""
    index = candidates.index(start)
    if met(candidates[index]):
        while index > 0 and met(candidates[index - 1]):
            index -= 1
        return candidates[index]
    for candidate in candidates[index + 1:]:
        if met(candidate):
            return candidate
    raise NothingMet(f"no {what} from {start} to {candidates[-1]} meets its condition")


@dataclass(frozen=True)
class Trigger:
    stages: int
    nmos_w: float                   # um, sensing gate
    pmos_w: float

    @property
    def name(self):
        return f"{self.stages} stages, sense {self.nmos_w:g}/{self.pmos_w:g} um"


def preference(trigger):
    """More stages first, then the sensing gate with the least gate width on the bitline."""
    return -trigger.stages, trigger.nmos_w + trigger.pmos_w, trigger.nmos_w


TRIGGERS = tuple(sorted((Trigger(stages, nmos, pmos) for stages in BBM_STAGES for nmos, pmos in SENSE_GATES),
                        key=preference))


def trigger_choice(candidates, overlaps, limit):
    """The preferred trigger whose least overlap reaches limit; a stop naming the worst overlap if none does."""
    judged = list(zip(candidates, overlaps, strict=True))
    if not judged:
        raise SizerError("no trigger was judged")
    met = [candidate for candidate, found in judged if overlap_met(found, limit)]
    if met:
        return min(met, key=preference)
    candidate, found = min(judged, key=lambda pair: pair[1].least_ps)
    raise SizerError(f"no trigger meets row {OVERLAP_ROW}: the worst overlap is {found.least_ps:.1f} ps "
                     f"against {limit:g} ps, at {found.at} with {candidate.name}")


def bracket(balance, low, high, start):
    """Two sides about the balance's zero, stepping by GROWTH from start; a bound when none lies inside."""
    start = min(max(start, low), high)
    value = balance(start)
    if value == 0:
        return start, start
    step = 1 / GROWTH if value > 0 else GROWTH
    previous = start
    while True:
        side  = min(max(previous * step, low), high)
        other = balance(side)
        if (other > 0) != (value > 0) or other == 0:
            return tuple(sorted((previous, side)))
        if side in (low, high):
            return side, side
        previous, value = side, other


def cached(function):
    store = {}

    def measured(side):
        key = round(side, 6)
        if key not in store:
            store[key] = function(key)
        return store[key]

    measured.store = store
    return measured


def centre_side(evaluate, low, high, start, grid, judge=None):
    """The grid side whose smaller margin is widest, by brentq on the balance of the two margins.

    The shallow margin grows and the deep margin shrinks with the side, so
    the smaller one is widest where they are equal. evaluate(side) returns
    Margins; judge(side), when given, picks between the two grid sides
    about the root, so that the choice rests on more samples than the search.
    """
    measured = cached(evaluate)

    first, second = bracket(lambda side: measured(side).balance, low, high, start)
    if first == second:
        root = first
    else:
        root = brentq(lambda side: measured(side).balance, first, second, xtol=grid, maxiter=30)

    if judge:
        sides = sorted(measured.store)
        slope = numpy.polyfit(sides, [measured.store[side].balance for side in sides], 1)[0] if len(sides) > 1 else 0
        best, found = grid_crossing(cached(judge), root, grid, low, high, slope)
        return best, found, len(measured.store)

    below = max(low, math.floor(root / grid + 1e-9) * grid)
    above = min(high, max(low, math.ceil(root / grid - 1e-9) * grid))
    choices = sorted({round(below, 6), round(above, 6)})
    best = max(choices, key=lambda side: (round(measured(side).smaller, 6), -side))
    return best, measured(best), len(measured.store)


def grid_crossing(judged, start, grid, low, high, slope, limit=8):
    """The grid side with the widest judged smaller margin, by secant steps on the grid from start.

    The search's slope of the balance sets the first step. The walk ends
    when two neighbouring grid sides hold balances of opposite sign, or at
    a bound whose balance points outward.
    """
    least, most = math.ceil(low / grid - 1e-9), math.floor(high / grid + 1e-9)
    seen = {}

    def at(index):
        if index not in seen:
            seen[index] = judged(round(index * grid, 6))
        return seen[index]

    index = min(max(round(start / grid), least), most)
    for _ in range(limit):
        found = at(index)
        below = [each for each in seen if seen[each].balance < 0]
        above = [each for each in seen if seen[each].balance >= 0]
        if below and above and min(above) - max(below) == 1:
            pair = (max(below), min(above))
            best = max(pair, key=lambda each: (round(seen[each].smaller, 6), -each))
            return round(best * grid, 6), seen[best]
        if (found.balance >= 0 and index == least) or (found.balance < 0 and index == most):
            return round(index * grid, 6), found

        # next grid side
        if below and above:
            first, second = max(below), min(above)
            share = -seen[first].balance / (seen[second].balance - seen[first].balance)
            index = min(max(first + round(share * (second - first)), first + 1), second - 1)
        else:
            jump = -found.balance / slope / grid if slope > 0 else 0
            step = min(-1, round(jump)) if found.balance >= 0 else max(1, round(jump))
            index = min(max(index + step, least), most)
    raise SizerError(f"the balance of the margins did not cross zero within {limit} grid sides")


def relation_side(depth_at, window, low, high):
    """The side at which the relation's two margins are equal, within the bounds."""
    def balance(side):
        shallow, deep = depth_at(side)
        return (window.shallow.limit - shallow) - (deep - window.deep.limit)

    if balance(low) >= 0:
        return low
    if balance(high) <= 0:
        return high
    return brentq(balance, low, high, xtol=1e-4, maxiter=60)


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

CMIM = re.compile(r"(\bcap_cmim\b.*?)\bl=\S+\s+w=\S+", re.I)
ENDS = ".ends column16"


def with_side(text, side):
    """An extracted column with every MIM plate of the given side."""
    edited, count = CMIM.subn(lambda match: f"{match[1]}l={side:.4f}u w={side:.4f}u", text)
    if count == 0:
        raise SizerError("the extracted column has no cap_cmim with l= and w=")
    return edited


def schematic_cells(record, wiring):
    """The schematic column with the bitlines' wiring to ground from the tiler's geometry."""
    text = column16_cells(record)
    if ENDS not in text:
        raise SizerError("the schematic has no column16 subcircuit")
    wires = "".join(f"CWIRE_{net} {net} VSS {value:.4f}f\n" for net, value in wiring.items())
    return text.replace(ENDS, wires + ENDS)


def trigger_of(record):
    driver = record.write_driver
    return Trigger(driver.bbm_stages, round(to_float(driver.sense_nmos_w, um), 3),
                   round(to_float(driver.sense_pmos_w, um), 3))


def resized(record, switch_w=None, trigger=None, side=None):
    driver = record.write_driver
    if switch_w is not None:
        driver = replace(driver, switch_w=Quantity(switch_w, um))
    if trigger is not None:
        driver = replace(driver, bbm_stages=trigger.stages, sense_nmos_w=Quantity(trigger.nmos_w, um),
                         sense_pmos_w=Quantity(trigger.pmos_w, um))
    boost = record.boost_cap if side is None else replace(record.boost_cap, mim_side=Quantity(side, um))
    return replace(record, write_driver=driver, boost_cap=boost)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

class Bench:
    """nbl and write runs in one folder tree, with a count of the runs made."""

    def __init__(self, root, workers=None, progress=False):
        self.root     = Path(root)
        self.workers  = workers
        self.progress = progress
        self.runs     = 0

    def nbl(self, jobs, tag):
        """Figures of (point, cells) jobs on the nbl bench, in order."""
        return self.batch("nbl", NBL_DECK, NBL_MAY_FAIL, jobs, tag)

    def write(self, jobs, tag):
        """Figures of (point, cells) jobs on the write bench, in order."""
        return self.batch("write", WRITE_DECK, WRITE_MAY_FAIL, jobs, tag)

    def batch(self, bench, deck, may_fail, jobs, tag):
        runs = [Run(deck, cells=cells, process=point.corner.process, vdd=point.vdd,
                    temp=to_float(point.corner.temperature, degC), seed=point.seed, cap=point.corner.mim or "typ",
                    may_fail=may_fail, label=f"{bench}_{tag}_{index}", minutes=10.0)
                for index, (point, cells) in enumerate(jobs)]
        try:
            results = run_batch(runs, self.root / tag, workers=self.workers, progress=self.progress)
        except (SpiceError, ValueError) as error:
            raise SizerError(f"{bench} runs of {tag}: {error}") from None
        self.runs += len(runs)
        return results


def points(edge_name, corners, vdd, seeds):
    return [Point(edge_name, corner, vdd, seed) for corner in corners for seed in seeds]


def window_points(window, samples):
    seeds = range(1, samples + 1)
    return (points("shallow", window.shallow.corners, window.shallow.vdd, seeds)
            + points("deep", window.deep.corners, window.deep.vdd, seeds))


# ----------------------------------------------------------------------
# Scratch build and extraction
# ----------------------------------------------------------------------

class Scratch:
    """A project folder that holds one candidate's record, build and extraction."""

    def __init__(self, root, kit):
        self.root = Path(root)
        self.kit  = kit
        for name in CONFIG_FILES:
            source = PROJECT / name
            if not source.is_file():
                raise SizerError(f"{source} is missing")
            (self.root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, self.root / name)

    @property
    def record_path(self):
        return self.root / "designs" / "column16.toml"

    @property
    def built(self):
        return self.root / "build" / "column16"

    @property
    def extracted_path(self):
        return self.root / "build" / "extracted" / "column16.spice"

    def build(self, record, command):
        """Draws the candidate and returns the text of its sign-off extraction."""
        from lerassist.build import build_column16

        self.record_path.parent.mkdir(parents=True, exist_ok=True)
        self.record_path.write_text(record_text(record, command, {}))
        self.extracted_path.unlink(missing_ok=True)
        try:
            build_column16(self.root / "build", self.record_path)
        except (RecordError, ValueError) as error:
            raise SizerError(f"scratch build: {error}") from None
        done = subprocess.run(["signoff", "extract", CONFIG_FILES[0], "column16"], cwd=self.root,
                              env=dict(os.environ, PDK=self.kit.name), capture_output=True, text=True)
        if done.returncode != 0 or not self.extracted_path.is_file():
            lines = (done.stdout + done.stderr).strip().splitlines()
            raise SizerError(f"signoff extract of the scratch build failed: {lines[-1] if lines else 'no output'}")
        return self.extracted_path.read_text()


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

@dataclass
class Result:
    record:   object
    sizing:   dict
    runs:     int   = 0
    seconds:  float = 0.0


class AssistStage:
    """Switch, boost trigger and MIM side, sized on the schematic and again on the extraction."""

    def __init__(self, kit, spec, record, vdd, processes, root, command, samples=SEARCH_SAMPLES,
                 confirm=CONFIRM_SAMPLES, workers=None, progress=False, say=print, kpex=PROJECT / extraction.KPEX):
        self.kit       = kit
        self.spec      = spec
        self.record    = record
        self.vdd       = vdd
        self.root      = Path(root)
        self.command   = command
        self.samples   = samples
        self.confirm   = confirm
        self.say       = say
        self.kpex      = Path(kpex)
        self.window    = window(spec, processes)
        self.bench     = Bench(self.root / "runs", workers, progress)
        self.grid      = to_float(kit.rule("grid"), um)
        self.least     = to_float(kit.min_mim_side(), um)
        try:
            self.switch_corner = spec.corner(SWITCH_CORNER)
            trigger_row        = spec.row(TRIGGER_ROW)
            overlap_row        = spec.row(OVERLAP_ROW)
        except KeyError as error:
            raise SizerError(str(error)) from None
        _require([self.switch_corner], processes, "the switch step")
        if overlap_row.min is None:
            raise SizerError(f"row {OVERLAP_ROW} must give a min")
        self.trigger_corners = _require(trigger_row.corners, processes, "the trigger step")
        self.trigger_vdd     = _row_supply(trigger_row)
        self.overlap_limit   = overlap_row.min.m_as("ps")

    # ------------------------------------------------------------------
    # Switch and boost driver
    # ------------------------------------------------------------------

    def switch_candidates(self, record):
        # The switch carries the bitline's discharge in series with the
        # pull-down, so it starts at the pull-down's width.
        base = to_float(record.write_driver.pulldown_w, um)
        return [round(base + step * SWITCH_STEP, 3) for step in range(SWITCH_COUNT)]

    def switch_jobs(self, cells):
        return [(Point("switch", self.switch_corner, self.vdd), cells)]

    def release_verdict(self, figures):
        return release_met(figures[0], self.vdd, f"{SWITCH_CORNER} {self.vdd:g} V")

    # ------------------------------------------------------------------
    # Boost trigger
    # ------------------------------------------------------------------

    def trigger_overlap(self, cells, tag):
        """The least overlap at every corner of row write_ok, with the search samples."""
        runs_at = points("trigger", self.trigger_corners, self.trigger_vdd, range(1, self.samples + 1))
        figures = self.bench.write([(point, cells) for point in runs_at], tag)
        return overlap_worst(list(zip(runs_at, figures)))

    def trigger_step(self, cells_for, start, tag):
        """The chosen trigger and its least overlap, walking the preference order from start.

        The overlap is expected to grow along that order, so the walk judges
        few candidates. When the walk finds none, the candidates that it
        skipped are judged as well, so that the choice does not rest on
        that expectation.
        """
        order  = list(TRIGGERS)
        judged = {}

        def met(candidate):
            cells = cells_for(candidate)
            found = self.trigger_overlap(cells, f"{tag}_{candidate.stages}_{candidate.nmos_w:g}_{candidate.pmos_w:g}")
            judged[candidate] = found
            self.say(f"  trigger {candidate.name}   least overlap {found.least_ps:7.1f} ps at {found.at}")
            return overlap_met(found, self.overlap_limit)

        try:
            walk(order, start if start in order else order[0], met, "trigger")
        except NothingMet:
            for candidate in order:
                if candidate not in judged:
                    met(candidate)
        chosen = trigger_choice(list(judged), list(judged.values()), self.overlap_limit)
        return chosen, judged[chosen]

    # ------------------------------------------------------------------
    # Relation
    # ------------------------------------------------------------------

    def relation_depths(self, record, pairs, node_wired, tag):
        """A function of the side giving the relation's depths at both edges, shallowest and deepest."""
        terms = []
        for edge in (self.window.shallow, self.window.deep):
            for corner in edge.corners:
                folder = self.root / "relation" / tag / corner.name
                folder.mkdir(parents=True, exist_ok=True)
                try:
                    parts = relation_terms(self.kit, record, pairs, corner, edge.vdd, Quantity(0.0, mV), folder,
                                           node_wired=node_wired)
                except (RelationError, SizingError) as error:
                    raise SizerError(f"relation at {corner.name}: {error}") from None
                terms.append((edge is self.window.shallow, corner, parts))

        def depth_at(side):
            shallow, deep = [], []
            for is_shallow, corner, parts in terms:
                mim    = mim_capacitance(self.kit, Quantity(side, um), corner.mim or "typ")
                cboost = parts.terms.cboost - parts.mim + mim
                depth  = to_float(relation_depth(replace(parts.terms, cboost=cboost)), mV)
                (shallow if is_shallow else deep).append(depth)
            return max(shallow), min(deep)

        return depth_at, terms

    # ------------------------------------------------------------------
    # MIM side
    # ------------------------------------------------------------------

    def window_margins(self, cells_for, samples, tag):
        window_at = window_points(self.window, samples)

        def evaluate(side):
            cells   = cells_for(side)
            figures = self.bench.nbl([(point, cells) for point in window_at], f"{tag}_{side:.4f}")
            found   = margins(self.window, list(zip(window_at, figures)))
            self.say(f"  side {side:.4f} um, {samples:2d} samples   shallow margin {found.shallow_mv:6.1f} mV   "
                     f"deep margin {found.deep_mv:6.1f} mV")
            return found

        return evaluate

    def side_search(self, cells_for, start, tag, samples, judge=None):
        evaluate = self.window_margins(cells_for, samples, tag)
        try:
            side, found, evaluations = centre_side(evaluate, self.least, SIDE_HIGH, start, self.grid, judge)
        except ValueError as error:
            raise SizerError(f"side search: {error}") from None
        if found.smaller < 0:
            edge = DEPTH_ROW if found.shallow_mv < found.deep_mv else FLOOR_ROW
            raise SizerError(f"no MIM side meets rows {DEPTH_ROW} and {FLOOR_ROW}: at the centred side {side:.3f} um "
                             f"row {edge} misses by {-found.smaller:.1f} mV")
        return side, found, evaluations

    # ------------------------------------------------------------------
    # Passes
    # ------------------------------------------------------------------

    def geometry_pass(self):
        record = self.record
        self.say("pass 1: schematic with the tiler's bitline wiring")
        wiring = {}
        for port in ("BL", "BLB"):
            net = cbl.tiled_net(self.kit, record, port=port)
            wiring[port] = to_float(cbl.net_capacitance(self.kit, net).total, fF)

        # switch
        candidates = self.switch_candidates(record)
        jobs = [job for width in candidates
                for job in self.switch_jobs(schematic_cells(resized(record, switch_w=width), wiring))]
        figures = self.bench.nbl(jobs, "p1_switch")
        switch = least_met(candidates, [self.release_verdict([each]) for each in figures], "switch width")
        record = resized(record, switch_w=switch)
        self.say(f"  switch {switch:.2f} um")

        # trigger
        trigger, _ = self.trigger_step(lambda candidate: schematic_cells(resized(record, trigger=candidate), wiring),
                                       TRIGGERS[0], "p1_trigger")
        record = resized(record, trigger=trigger)
        self.say(f"  trigger {trigger.name}")

        # MIM side
        pairs = Counter({("bl", "vss"): wiring["BL"]})
        depth_at, _ = self.relation_depths(record, pairs, False, "geometry")
        start = relation_side(depth_at, self.window, self.least, SIDE_HIGH)
        self.say(f"  relation's side {start:.3f} um")
        # The first pass only places the scratch build, so it searches on half the samples.
        side, found, evaluations = self.side_search(
            lambda side: schematic_cells(resized(record, side=side), wiring), start, "p1_side",
            max(1, self.samples // 2))
        self.say(f"  side {side:.3f} um after {evaluations} evaluations")
        return resized(record, side=side), wiring

    def extraction_pass(self, record, wiring, scratch):
        self.say("pass 2: scratch build and its extraction")
        built = {}

        def extracted(candidate):
            key = (to_float(candidate.write_driver.switch_w, um), trigger_of(candidate),
                   to_float(candidate.boost_cap.mim_side, um))
            if key not in built:
                built.clear()
                built[key] = scratch.build(candidate, self.command)
            return built[key]

        # switch
        candidates = self.switch_candidates(record)
        def switch_met(width):
            cells = extracted(resized(record, switch_w=width))
            return self.release_verdict(self.bench.nbl(self.switch_jobs(cells), f"p2_switch_{width:.2f}"))
        switch = walk(candidates, round(to_float(record.write_driver.switch_w, um), 3), switch_met, "switch width")
        record = resized(record, switch_w=switch)
        self.say(f"  switch {switch:.2f} um")

        # trigger
        trigger, overlap = self.trigger_step(lambda candidate: extracted(resized(record, trigger=candidate)),
                                             trigger_of(record), "p2_trigger")
        record = resized(record, trigger=trigger)
        self.say(f"  trigger {trigger.name}")

        # The search and the grid walk edit the plates of one extracted
        # candidate. Its device order stays fixed, so each mismatch sample
        # falls on the same devices at every side and the margins move
        # smoothly; a rebuilt layout can order them anew.
        text  = extracted(record)
        pairs = couplings(scratch.extracted_path)
        depth_at, _ = self.relation_depths(record, pairs, True, "candidate")
        start = relation_side(depth_at, self.window, self.least, SIDE_HIGH)
        self.say(f"  relation's side {start:.3f} um")
        judge = self.window_margins(lambda side: with_side(text, side), self.confirm, "p2_judged")
        side, _, evaluations = self.side_search(lambda side: with_side(text, side), start, "p2_side",
                                                self.samples, judge=judge)
        self.say(f"  side {side:.3f} um after {evaluations} evaluations")
        record = resized(record, side=side)

        # The chosen record is built and extracted once more, so that the
        # figures written are those of the layout that sign-off will judge.
        # kpex takes about a minute on one core and runs beside the last runs.
        self.say("  final build at the chosen side")
        text  = extracted(record)
        pairs = couplings(scratch.extracted_path)
        copy  = self.root / "kpex" / "column16"
        shutil.rmtree(copy, ignore_errors=True)
        shutil.copytree(scratch.built, copy)
        with ThreadPoolExecutor(max_workers=1) as pool:
            kpex_job = pool.submit(self.kpex_column, copy.parent, copy)
            found = self.window_margins(lambda _: text, self.confirm, "p2_final")(side)
            own   = kpex_job.result()
        if found.smaller < 0:
            edge = DEPTH_ROW if found.shallow_mv < found.deep_mv else FLOOR_ROW
            raise SizerError(f"no MIM side meets rows {DEPTH_ROW} and {FLOOR_ROW}: the built side {side:.3f} um "
                             f"misses row {edge} by {-found.smaller:.1f} mV over {self.confirm} samples")
        depth_at, terms = self.relation_depths(record, pairs, True, "chosen")
        sizing = self.figures(record, wiring, own, pairs, depth_at(side), found, terms, overlap)
        return record, sizing

    def kpex_column(self, folder, built):
        """kpex's column, or the reason why kpex did not run."""
        try:
            extraction.check_kpex(self.kpex)
            return extraction.kpex_column(self.kit, self.kpex, folder, built=built)
        except extraction.ExtractionError as error:
            return error

    def figures(self, record, wiring, own, pairs, relation, found, terms, overlap):
        signoff_bl   = extraction.load(pairs, extraction.BITLINE, set())
        signoff_node = extraction.load(pairs, extraction.NODE, {extraction.BOOST})
        shallow_parts = terms[0][2]
        junction = to_float(shallow_parts.terms.cbl, fF) - shallow_parts.wire_bl
        devices  = to_float(shallow_parts.terms.cnode, fF) - shallow_parts.wire_nbl
        if isinstance(own, Exception):
            name     = f"own klayout.db net model, since kpex did not run ({own})"
            own_bl   = wiring["BL"]
            own_node = None
        else:
            name     = own.source
            own_bl   = own.bitline
            own_node = own.node
        side = to_float(record.boost_cap.mim_side, um)
        sizing = {
            "extraction":           name,
            "cbl_geometry_ff":      wiring["BL"] + junction,
            "cbl_extraction_ff":    own_bl + junction,
            "cbl_signoff_ff":       signoff_bl + junction,
            "cnode_signoff_ff":     signoff_node + devices,
            "cboost_ff":            to_float(mim_capacitance(self.kit, Quantity(side, um)), fF),
            "relation_shallow_mv":  relation[0],
            "relation_deep_mv":     relation[1],
            "transient_shallow_mv": found.shallowest,
            "transient_deep_mv":    found.deepest,
            "transient_shallow_at": found.shallow_at,
            "transient_deep_at":    found.deep_at,
            "margin_nbl_depth_mv":  found.shallow_mv,
            "margin_nbl_floor_mv":  found.deep_mv,
            "overlap_ps":           overlap.least_ps,
            "overlap_at":           overlap.at,
            "samples":              self.confirm,
        }
        if own_node is not None:
            sizing["cnode_extraction_ff"] = own_node + devices
        return sizing

    def run(self):
        started = time.monotonic()
        self.root.mkdir(parents=True, exist_ok=True)
        record, wiring = self.geometry_pass()
        scratch = Scratch(self.root / "scratch", self.kit)
        record, sizing = self.extraction_pass(record, wiring, scratch)
        try:
            legal_side(self.kit, record.boost_cap.mim_side)
        except SizingError as error:
            raise SizerError(str(error)) from None
        return Result(record=record, sizing=sizing, runs=self.bench.runs, seconds=time.monotonic() - started)
