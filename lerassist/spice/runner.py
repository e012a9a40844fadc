# ======================================================================
# runner.py   batch ngspice runs, one folder a run
# ======================================================================

import contextlib
import math
import os
import re
import resource
import shutil
import subprocess
import time
from collections.abc import Callable, Mapping, Sequence
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from lerassist.kit import KitError, load_kit

PROCESSES  = ("tt", "ss", "ff", "sf", "fs")
CAPS       = ("typ", "bcs", "wcs")
DECK_NAME  = "deck.sp"
LOG_NAME   = "run.log"
POST_LOG   = "post.log"
PROJECT    = Path(__file__).resolve().parents[2]


class SpiceError(Exception):
    """A run that gave no trustworthy figures. The message names its folder."""


class FigureError(ValueError):
    pass


def kit_root():
    try:
        return load_kit().root
    except KitError as error:
        raise SpiceError(str(error)) from None


def spiceinit_path():
    return kit_root() / "libs.tech" / "ngspice" / ".spiceinit"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    deck:     Path
    cells:    str                    = ""
    process:  str                    = "tt"
    vdd:      float                  = 1.2
    temp:     float                  = 27.0
    seed:     int | None             = None
    cap:      str                    = "typ"
    expect:   tuple[str, ...]        = ()
    may_fail: tuple[str, ...]        = ()
    post:     str | Sequence | Callable | None = None
    label:    str                    = ""
    minutes:  float                  = 30.0

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"process {self.process!r} is not one of {', '.join(PROCESSES)}")
        if self.cap not in CAPS:
            raise ValueError(f"cap {self.cap!r} is not one of {', '.join(CAPS)}")
        if self.seed is not None and (isinstance(self.seed, bool) or not isinstance(self.seed, int) or self.seed < 1):
            raise ValueError(f"seed {self.seed!r} must be a whole number of at least 1")
        if not math.isfinite(self.vdd) or self.vdd <= 0:
            raise ValueError(f"vdd {self.vdd!r} must be a positive number")

    @property
    def folder_name(self):
        parts = [self.label or Path(self.deck).stem, self.process]
        if self.cap != "typ":
            parts.append(self.cap)
        parts += [f"{self.vdd:g}V", f"{self.temp:g}C"]
        if self.seed is not None:
            parts.append(f"s{self.seed}")
        return re.sub(r"[^\w.+-]", "_", "_".join(parts))


class Figures(dict):
    """Figures of one run by name, with the run's folder and the CPU seconds of ngspice and post."""

    def __init__(self, values=(), folder=None, cpu_seconds=0.0):
        super().__init__(values)
        self.folder      = folder
        self.cpu_seconds = cpu_seconds


# ----------------------------------------------------------------------
# Deck composition
# ----------------------------------------------------------------------

KIT_LIBRARY = re.compile(r"(^|/)corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib$", re.I)
INCLUDE     = re.compile(r"""^\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)['"]?(.*)$""", re.I)
SUBCKT      = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS        = re.compile(r"^\s*\.ends\b", re.I)
PARAM       = re.compile(r"^\s*\.param\b", re.I)
CONTINUED   = re.compile(r"^\s*\+")
END         = re.compile(r"^\s*\.end\s*$", re.I)
VDD_VALUE   = re.compile(r"""(?<![\w.])vdd\s*=(?!=)\s*(\{[^}]*\}|'[^']*'|"[^"]*"|[^\s,]+)\s*,?""", re.I)
ALTER_VDD   = re.compile(r"^\s*alterparam\b.*(?<![\w.])vdd\s*=(?!=)", re.I)
TAIL_NOTE   = re.compile(r"\s+(\$|;|//).*$")

# The supply that the run used is read back from ngspice through a constant
# vector, because a deck or a file that it includes may still set vdd.
SUPPLY_PARAMETER = "lerassist_supply"
SUPPLY_READBACK  = (f".csparam {SUPPLY_PARAMETER}={{vdd}}\n"
                    f".control\necho \"supply of the run: $&const.{SUPPLY_PARAMETER} V\"\n.endc\n")
SUPPLY_LINE      = re.compile(r"^supply of the run: (\S*) V\s*$", re.M)
# ngspice echoes a constant vector to six significant digits.
SUPPLY_TOLERANCE = 1e-5


def cell_names(text):
    return {match[1].lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def header(run):
    section = "_mismatch" if run.seed is not None else ""
    lines = [
        f"* {Path(run.deck).stem} at {run.process}, cap {run.cap}, {run.vdd:g} V, {run.temp:g} C"
        + (f", sample {run.seed}" if run.seed is not None else ""),
        f".lib cornerMOSlv.lib mos_{run.process}{section}",
        f".lib cornerCAP.lib cap_{run.cap}{section}",
        f".option seed={run.seed if run.seed is not None else 1}",
        ".option num_threads=1",
        f".temp {run.temp:g}",
        f".param vdd={run.vdd:.10g}",
    ]
    return "\n".join(lines) + "\n"


def without_supply(statement):
    """A .param statement less its vdd assignments, or None when nothing else is left."""
    kept = VDD_VALUE.sub(" ", TAIL_NOTE.sub("", statement)).rstrip().rstrip(",")
    return kept if "=" in kept else None


def logical_lines(lines):
    """Lines with the continuations of a .param statement joined onto it."""
    joined = []
    for line in lines:
        if CONTINUED.match(line) and joined and PARAM.match(joined[-1]):
            joined[-1] += " " + CONTINUED.sub("", line, count=1)
        else:
            joined.append(line)
    return joined


def bench_body(deck, given):
    """The bench deck less its title, .end, supply defaults and its own copies of models and given cells."""
    deck  = Path(deck)
    lines = logical_lines(deck.read_text(errors="replace").splitlines()[1:])
    kept, skipping = [], None

    for line in lines:
        if skipping:
            if ENDS.match(line):
                skipping = None
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt[1].lower() in given:
            skipping = subckt[1]
            continue
        if END.match(line):
            continue
        if ALTER_VDD.match(line):
            raise SpiceError(f"{deck}: '{line.strip()}' changes the supply, which the runner sets")
        if PARAM.match(line) and VDD_VALUE.search(TAIL_NOTE.sub("", line)):
            line = without_supply(line)
            if line is None:
                continue

        include = INCLUDE.match(line)
        if include:
            name = os.path.expandvars(include[2])
            if KIT_LIBRARY.search(name):
                continue
            path = Path(name) if Path(name).is_absolute() else deck.parent / name
            if path.is_file() and cell_names(path.read_text(errors="replace")) & given:
                continue
            # Relative paths are taken from the bench's folder, since ngspice runs in the run folder.
            if path.exists():
                line = f".{include[1]} {path.resolve()}{include[3]}"

        kept.append(line)

    return "\n".join(kept) + "\n"


def compose(run):
    given = cell_names(run.cells)
    body  = bench_body(run.deck, given).replace("{vdd}", f"{run.vdd:.10g}")
    cells = run.cells if run.cells.endswith("\n") or not run.cells else run.cells + "\n"
    return header(run) + cells + body + SUPPLY_READBACK + ".end\n"


# ----------------------------------------------------------------------
# Figures and errors
# ----------------------------------------------------------------------

NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE  = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)(.*)$")
MEASURE_TAIL = re.compile(r"^(\s+(at|from|to|targ|trig)\s*=\s*\S+)*\s*$", re.I)
NUMERIC_LOOK = re.compile(r"^([-+.\d]|nan|inf|failed)", re.I)
FAILED_MEAS  = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.I)
ERROR_LINE   = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|"
    r"Unable to open input file|unknown subckt|no simulations run|Too (few|many) parameters for subcircuit|"
    r"^Warning from checkvalid|^Warning: (upper|lower) limit|IC on non-existent node")


def parse_figures(text, expect=(), may_fail=()):
    """Every 'name = number' line of a log, by lower-case name, the last value winning."""
    allowed  = {name.lower() for name in may_fail}
    expected = {name.lower() for name in expect}
    figures, failed = {}, []

    for number, line in enumerate(text.splitlines(), 1):
        measure = FAILED_MEAS.match(line)
        if measure:
            failed.append(measure[1].lower())
            continue
        match = FIGURE_LINE.match(line)
        if not match or not MEASURE_TAIL.match(match[3]):
            continue
        name, token = match[1].lower(), match[2]
        if re.fullmatch(NUMBER, token):
            value = float(token)
            if not math.isfinite(value):
                raise FigureError(f"line {number}: {name} = {token} is not finite")
            figures[name] = value
        elif token.lower() == "failed":
            failed.append(name)
        elif NUMERIC_LOOK.match(token) or name in expected:
            raise FigureError(f"line {number}: '{line.strip()}' is not a number")

    failed = [name for name in dict.fromkeys(failed) if name not in allowed]
    if failed:
        raise FigureError(f"the measure {', '.join(failed)} failed")
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise FigureError(f"no figure {', '.join(missing)} was printed")
    return figures


def log_errors(text):
    return [line.strip()[:200] for line in text.splitlines()
            if ERROR_LINE.search(line) and not FAILED_MEAS.match(line) and "error: measure" not in line.lower()]


def analysis_temperatures(text):
    return {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}


def run_supply(text):
    """The supply that ngspice reports for the run, in volts."""
    values = SUPPLY_LINE.findall(text)
    if not values:
        raise FigureError("the run did not report its supply")
    try:
        supplies = {float(value) for value in values}
    except ValueError:
        raise FigureError(f"the run reported its supply as {values[-1]!r}") from None
    if len(supplies) != 1:
        raise FigureError(f"the run reported the supplies {sorted(supplies)} V")
    return supplies.pop()


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------

def run_environment(run, folder):
    environment = dict(os.environ)
    # A user's SPICE_USERINIT_DIR would hide the start-up file beside the deck, so it is dropped.
    environment.pop("SPICE_USERINIT_DIR", None)
    environment |= {
        "PDK":                  kit_root().name,
        "PDK_ROOT":             str(kit_root().parent),
        "OMP_NUM_THREADS":      "1",
        "OPENBLAS_NUM_THREADS": "1",
        "SIGNOFF_DIR":          str(folder),
        "SIGNOFF_PROCESS":      run.process,
        "SIGNOFF_VDD":          f"{run.vdd:.10g}",
        "SIGNOFF_TEMP":         f"{run.temp:g}",
        "SIGNOFF_CAP":          run.cap,
        "SIGNOFF_SEED":         "" if run.seed is None else str(run.seed),
        "SIGNOFF_CORNER":       run.folder_name,
    }
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(PROJECT), environment.get("PYTHONPATH")]))
    return environment


def _ngspice(folder, environment, minutes):
    if shutil.which("ngspice", path=environment.get("PATH")) is None:
        raise SpiceError(f"{folder}: ngspice is not on PATH")
    command = ["ngspice", "-b", DECK_NAME]
    # Without line buffering a message on stderr can land inside a printed number.
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with open(folder / LOG_NAME, "wb") as log:
        try:
            done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{folder}: ngspice had not finished after {minutes:g} minutes") from None
        except OSError as error:
            raise SpiceError(f"{folder}: ngspice did not start ({error})") from None
    return done.returncode, (folder / LOG_NAME).read_text(errors="replace")


def _post(run, folder, environment):
    if callable(run.post):
        try:
            result = run.post(folder)
        except Exception as error:
            raise SpiceError(f"{folder}: post raised {type(error).__name__}: {error}") from error
        if isinstance(result, Mapping):
            text = "\n".join(f"{name} = {value!r}" for name, value in result.items())
        else:
            text = str(result)
        (folder / POST_LOG).write_text(text + "\n")
        return text

    command = ["bash", "-e", "-o", "pipefail", "-c", run.post] if isinstance(run.post, str) else [str(word) for word in run.post]
    with open(folder / POST_LOG, "wb") as log:
        try:
            done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=run.minutes * 60)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{folder}: post had not finished after {run.minutes:g} minutes") from None
    text = (folder / POST_LOG).read_text(errors="replace")
    if done.returncode != 0:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        raise SpiceError(f"{folder}: post exited with {done.returncode}: {last}")
    return text


def run_one(run, root):
    folder = Path(root).resolve() / run.folder_name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (LOG_NAME, POST_LOG):
        (folder / stale).unlink(missing_ok=True)

    source = spiceinit_path()
    if not source.is_file():
        raise SpiceError(f"{folder}: the kit's start-up file {source} is missing")
    shutil.copyfile(source, folder / ".spiceinit")
    try:
        deck = compose(run)
    except SpiceError as error:
        raise SpiceError(f"{folder}: {error}") from None
    (folder / DECK_NAME).write_text(deck)

    environment = run_environment(run, folder)
    started     = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_start   = time.process_time()

    # ngspice
    code, text = _ngspice(folder, environment, run.minutes)
    errors = log_errors(text)
    if code != 0 or errors:
        cause = errors[0] if errors else f"exit code {code}"
        raise SpiceError(f"{folder}: ngspice: {cause}")
    temperatures = analysis_temperatures(text)
    if not temperatures:
        raise SpiceError(f"{folder}: the deck ran no analysis")
    if any(abs(used - run.temp) > 0.01 for used in temperatures):
        raise SpiceError(f"{folder}: the deck ran at {sorted(temperatures)} C, not {run.temp:g} C")
    try:
        supply = run_supply(text)
    except FigureError as error:
        raise SpiceError(f"{folder}: {error}") from None
    if abs(supply - run.vdd) > SUPPLY_TOLERANCE * run.vdd:
        raise SpiceError(f"{folder}: the deck ran at {supply:g} V, not {run.vdd:g} V")

    # post-processing
    if run.post is not None:
        post_text = _post(run, folder, environment)
        text += "\n" + post_text
        post_errors = log_errors(post_text)
        if post_errors:
            raise SpiceError(f"{folder}: post: {post_errors[0]}")

    try:
        values = parse_figures(text, run.expect, run.may_fail)
    except FigureError as error:
        raise SpiceError(f"{folder}: {error}") from None

    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu   = (ended.ru_utime - started.ru_utime) + (ended.ru_stime - started.ru_stime) + (time.process_time() - own_start)
    return Figures(values, folder=folder, cpu_seconds=cpu)


# ----------------------------------------------------------------------
# Batches
# ----------------------------------------------------------------------

def free_cores():
    return len(os.sched_getaffinity(0))


def run_batch(runs, root, workers=None, progress=False):
    """Figures of every run, in the order given. Any failed run raises after the others have finished."""
    runs  = list(runs)
    names = [run.folder_name for run in runs]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise ValueError(f"two runs share the folder {', '.join(twice)}")
    if not runs:
        return []

    workers = max(1, min(len(runs), workers or free_cores()))
    results, failures = [None] * len(runs), []

    with _progress(progress) as bar, ProcessPoolExecutor(max_workers=workers) as pool:
        task    = bar.add_task("runs", total=len(runs)) if bar else None
        pending = {pool.submit(run_one, run, root): index for index, run in enumerate(runs)}
        for future in as_completed(pending):
            try:
                results[pending[future]] = future.result()
            except SpiceError as error:
                failures.append(str(error))
            if bar:
                bar.advance(task)

    if failures:
        raise SpiceError(f"{len(failures)} of {len(runs)} runs failed\n" + "\n".join(sorted(failures)))
    return results


def _progress(shown):
    if not shown:
        return contextlib.nullcontext()
    from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn

    return Progress(TextColumn("ngspice"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(), transient=True)
