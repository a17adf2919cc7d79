"""Deck runs of a command bench, with gentler gmin schedules where the usual one misses"""

import os
import re
import subprocess
from pathlib import Path

from .bench import report
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# The gmin path of the whole enabled IP is chaotic: in scratch runs of its operating point
# over 90 mismatch samples at tt, ss_cold and ff_hot, the usual factor of 10 missed 5 to 8
# points, always others when anything small changed, and a factor of 3 found those. Each
# schedule is a fresh ngspice run of the whole deck, and a run that misses is kept beside
# the one that converged.
GMIN_FACTORS = (10, 3, 2)

# lines of an ngspice log that void its results
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|transient op started")
MISSED = re.compile(r"The operating point could not be simulated successfully")


def compose(deck, header, netlist, gmin_factor):
    """The text of a bench deck for one corner: the configuration's models and cells in place
    of the deck's own cell includes and default supplies, and the gmin factor after optran."""
    text = Path(deck).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{deck} has no title line")
    kept = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if re.match(r"(?i)^\.include\s+(\.\./)?build/netlist/", line):
            continue
        if re.match(r"(?i)^\.param\s+vdd\s*=", line):
            continue
        kept.append(line.replace("../circuits/", f"{ROOT}/circuits/"))
    if not any(line.strip() == "optran 1 1 1 0 0 0" for line in kept):
        raise MeasureError(f"{deck} does not switch off the transient fallback with optran 1 1 1 0 0 0")
    text = "\n".join(kept) + "\n"
    return text.replace("optran 1 1 1 0 0 0\n", f"optran 1 1 1 0 0 0\noption gminfactor={gmin_factor}\n", 1)


def run(deck, folder):
    """Run a bench deck in folder with each gmin schedule in turn until one converges. Returns
    the log of the run that converged, written as run.log, the schedules tried and the CPU
    seconds of every run, which wait4 gives for each child."""
    folder = Path(folder)
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    cpu = 0.0
    for tries, factor in enumerate(GMIN_FACTORS, start=1):
        print(f"running {Path(deck).name} with a gmin factor of {factor}", flush=True)
        (folder / "run.sp").write_text(compose(deck, header, netlist, factor))
        with open(folder / "run.log", "w") as log:
            child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(child.pid, 0)
        cpu += usage.ru_utime + usage.ru_stime
        text = (folder / "run.log").read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) == 0 and not ERRORS.search(text):
            return text, tries, cpu
        if not MISSED.search(text):
            raise MeasureError(f"ngspice failed in {folder / 'run.log'}")
        (folder / "run.log").rename(folder / f"run_gmin{factor}.log")
        print(f"  the operating point was missed with a gmin factor of {factor}", flush=True)
    raise MeasureError(f"no operating point with gmin factors {GMIN_FACTORS}; see {folder}")


def command(name, measure):
    """The command of a bench: run the deck benches/name at the configuration's corner, then
    measure its folder, and print the schedules tried and the CPU seconds of every run."""

    def bench(folder):
        _, tries, cpu = run(ROOT / "benches" / name, folder)
        measure(folder)
        report("op_tries", tries)
        report("cpu_s", cpu)

    return bench
