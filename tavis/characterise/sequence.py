# ---------------------------------------------------------------------------
# sequence.py  Passes of one characterisation, in order
# ---------------------------------------------------------------------------
from .engine import capacitance_pass, extension_pass, sweep
from .refine import split_extension


def characterise(jobs: list, runner, progress=None) -> None:
    sweep(jobs, runner, progress)
    extension_pass(jobs, runner, progress)
    split_extension(jobs, runner, progress)
    capacitance_pass(jobs, runner, progress)
