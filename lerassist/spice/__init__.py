# ======================================================================
# __init__.py   ngspice runs of the project's benches
# ======================================================================

from lerassist.spice.runner import Figures, Run, SpiceError, compose, parse_figures, run_batch, run_one

__all__ = ["Figures", "Run", "SpiceError", "compose", "parse_figures", "run_batch", "run_one"]
