# ======================================================================
# budget.py   CPU, run count and wall time of the sign-off
# ======================================================================

import argparse
import datetime
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from lerassist.spice.runner import Run, SpiceError, run_one
from lerassist.spec import SpecError, read_spec

CONFIG         = Path("signoff/column16.toml")
SIGNOFF_FOLDER = Path("build/signoff/column16")
EXTRACTED      = Path("build/extracted/column16.spice")
BENCH          = Path("benches/write.sp")
RUN_FOLDER     = Path("build/budget")
CORES          = (0, 1)


class BudgetError(Exception):
    pass


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def pin_cores(cores=CORES):
    """Holds this process and every child it starts to the given cores."""
    available = os.sched_getaffinity(0)
    if not set(cores) <= available:
        raise BudgetError(f"cores {sorted(cores)} are not all free here (free: {sorted(available)})")
    os.sched_setaffinity(0, set(cores))


def column_run(bench=BENCH, corner="ss_m40", vdd=0.9, seed=1, extracted=EXTRACTED):
    """CPU seconds and peak memory of one run of a column bench on the extracted netlist."""
    if not extracted.is_file():
        raise BudgetError(f"{extracted} is missing; run 'signoff extract {CONFIG} column16' first")
    spec = read_spec()
    try:
        condition = spec.corner(corner)
    except (KeyError, SpecError) as error:
        raise BudgetError(f"no corner {corner} in the specification ({error})") from None

    run = Run(bench, extracted.read_text(), process=condition.process, vdd=vdd,
              temp=condition.temperature.m_as("degC"), seed=seed, cap=condition.mim or "typ",
              label=f"budget_{bench.stem}", may_fail=("tcross_t", "tcross_c"))
    figures = run_one(run, RUN_FOLDER)
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    return figures.cpu_seconds, peak_mb, f"{bench} at {corner}, {vdd:g} V, sample {seed}"


def signoff_run(config=CONFIG):
    """Wall seconds and the verdict line of a whole sign-off run."""
    environment = dict(os.environ)
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), environment.get("PATH", "")])
    started = time.monotonic()
    done = subprocess.run(["signoff", "run", str(config)], env=environment, capture_output=True, text=True)
    wall = time.monotonic() - started
    lines = done.stdout.strip().splitlines()
    verdict = lines[-1] if lines else "no output"
    if done.returncode not in (0, 1) or not verdict.startswith("SIGNOFF"):
        raise BudgetError(f"signoff run ended with {done.returncode}: {verdict}")
    return wall, verdict


def count_runs(folder=SIGNOFF_FOLDER):
    """Simulation run folders of a sign-off run, its faults' runs included."""
    if not folder.is_dir():
        raise BudgetError(f"{folder} is missing; no sign-off run to count")
    return sum(1 for log in folder.rglob("run.log") if (log.parent / "run.sp").is_file())


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lerassist.budget",
                                     description="Measures the budgets on two cores and prints them.")
    parser.add_argument("--skip-signoff", action="store_true",
                        help="measure the column run only and count the runs of the last sign-off")
    arguments = parser.parse_args(argv)

    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    try:
        pin_cores()
        cpu, peak, made = column_run()
        rows = [("one column run, CPU", f"{cpu:.2f} s", "at most 1 s", f"{made}, {stamp}"),
                ("one column run, memory", f"{peak:.0f} MB", "at most 500 MB", f"{made}, {stamp}")]
        if not arguments.skip_signoff:
            wall, verdict = signoff_run()
            rows.append(("signoff run whole, wall", f"{wall / 60:.1f} min", "within 60 min for CI on two cores",
                         f"signoff run {CONFIG} on cores 0 and 1, {stamp}, {verdict}"))
        runs = count_runs()
        rows.append(("simulation runs of the sign-off", f"{runs}", "", f"run folders under {SIGNOFF_FOLDER}"))
    except (BudgetError, SpiceError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    width = max(len(row[0]) for row in rows)
    print(f"{'figure':<{width}}  {'value':>9}  {'budget':<34}  made by")
    for name, value, budget, made in rows:
        print(f"{name:<{width}}  {value:>9}  {budget:<34}  {made}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
