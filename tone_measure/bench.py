"""Run folder access and figure printing for bench scripts"""

import os
import re
import sys
from pathlib import Path

from .waveform import MeasureError


def run_folder():
    """The folder of the bench run, from SIGNOFF_DIR, or the current folder when run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} is missing")
    return folder


def run_log(folder, transient_op=False):
    """The ngspice log of the run. An operating point from ngspice's transient fallback is
    the end of a transient, not a converged solution, so a run that used one is refused
    unless the bench checks that transient's settling itself (transient_op=True)."""
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if "Transient op started" in text and not transient_op:
        raise MeasureError("an operating point is ngspice's transient fallback, not a converged solution")
    return text


def transient_ops(log):
    """How many operating points of a run came from ngspice's transient fallback."""
    return log.count("Transient op started")


def cpu_seconds(log):
    """CPU seconds of an ngspice run, from the lines that rusage prints."""
    found = re.findall(r"Total (?:analysis|elapsed) time \(seconds\) = ([\d.eE+-]+)", log)
    if not found:
        raise MeasureError("the log has no rusage time line")
    return float(found[-1])


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(measure):
    """Run a measurement, printing its figures; exit non-zero with the reason when it cannot."""
    try:
        measure(run_folder())
    except MeasureError as error:
        print(f"error: {error}")
        sys.exit(1)
