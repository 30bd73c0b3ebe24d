"""One ngspice run of a command bench: the deck written into the run's folder, run in batch
mode there, its output kept beside it (NAME.sp, NAME.log).

A run fails (SpiceRunError) on a non-zero exit or on any line of ngspice's that says a run or a
vector went wrong: an error, a fatal stop, an aborted simulation, a time step too small, a
vector that a line asked for and that does not exist. A failed run is never read.
"""

from __future__ import annotations

import os
import re
import subprocess

FAILED = re.compile(r"^Error|fatal|simulation\(s\) aborted|Timestep too small|no such vector",
                    re.M | re.I)


class SpiceRunError(RuntimeError):
    """ngspice failed, or said that part of the run went wrong."""


def run(run_dir: str, name: str, text: str, timeout: float) -> str:
    """Writes run_dir/NAME.sp, runs it, keeps its output in NAME.log; returns stdout."""
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    res = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True,
                         timeout=timeout)
    out = res.stdout + res.stderr
    with open(os.path.join(run_dir, name + ".log"), "w") as fh:
        fh.write(out)
    if res.returncode != 0 or FAILED.search(out):
        raise SpiceRunError(f"ngspice run {name} failed: see {name}.log")
    return res.stdout
