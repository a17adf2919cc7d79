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


def run_log(folder):
    """The ngspice log of the run."""
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def op_fallbacks(log):
    """How many operating points of a run came from ngspice's transient fallback. The
    benches switch that fallback off, so a count above zero means a deck lost its optran line."""
    return log.count("Transient op started")


def newton_iterations(log):
    """Newton iterations of an ngspice run, from the lines that rusage all prints."""
    found = re.findall(r"Total iterations = (\d+)", log)
    if not found:
        raise MeasureError("the log has no rusage iteration line")
    return int(found[-1])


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
