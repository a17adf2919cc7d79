"""Drift bench: oscillator frequency over temperature and supply with the code held from 27 C"""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import waveform
from .bench import main, report

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["circuits/tone_analog.spice", "circuits/quadrature.spice"]
ENABLE = 2e-6
STOP = 60e-6
# Halving the largest step from 20 to 5 ns moved the frequency 0.35% but the ratio of the
# 85 C and -20 C frequencies only 0.019 points (scratch runs at tt), so the drift figures
# keep the cheaper step.
MAX_STEP = 20e-9
# The frequency is timed only after every cycle peak lies within SETTLED of the final
# amplitude, over at least TIMED_CYCLES cycles. The oscillator's frequency moves with the
# square of its amplitude (the integrators compress), so a run timed during the start reads
# high by a few tenths of a percent.
SETTLED = 0.02
TIMED_CYCLES = 10
TEMPERATURES = [-20, 0, 55, 85]
WORKERS = 1
# A "singular matrix" warning on the first iteration of the operating point is not here,
# because gmin stepping goes on from it; an operating point that does not converge ends in
# an Error line or in the transient fallback, which both are.
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|transient op started")


def deck(header, netlist, code, temperature, supply, logic):
    bits = [(code >> bit) & 1 for bit in range(5)]
    drivers = "\n".join(f"rc{bit} {'code_high' if level else '0'} code{bit} 1k" for bit, level in enumerate(bits))
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    return f"""* drift run, code {code}, {temperature} C, {supply} V
.include {header}
.include {netlist}
{includes}
.param vsupply={supply} vlogic={logic}
vdd vdd 0 {{vsupply}}
vlogic vdd_logic 0 {{vlogic}}
ven en_source 0 pwl(0 0 {ENABLE} 0 {ENABLE + 2e-9} {{vlogic}})
ren en_source en 1k
vhigh code_high 0 {{vlogic}}
{drivers}
xdut vdd vdd_logic 0 en code0 code1 code2 code3 code4 vin osc_i osc_q bp_out lp_out vcm osc_clk tone_analog
cosci osc_i 0 2p
coscq osc_q 0 2p
cbp bp_out 0 2p
clp lp_out 0 2p
cclk osc_clk 0 20f
relectrode osc_i electrode 10k
celectrode electrode vin 10p
.control
set num_threads=1
option temp={temperature}
save v(xdut.xosc.ni)
tran 5n {STOP} 0 {MAX_STEP}
wrdata run.txt v(xdut.xosc.ni)
.endc
.end
"""


class Runner:
    """Runs one oscillator transient a call, each in its own folder, and keeps the CPU time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.logic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "1.2"))
        self.cpu = 0.0
        self.count = 0
        self.lock = threading.Lock()

    def say(self, line):
        with self.lock:
            print(line, flush=True)

    def frequency(self, code, temperature=27, supply=3.3):
        with self.lock:
            self.count += 1
            place = self.folder / f"run{self.count:02d}_code{code}_{temperature}C_{supply}V"
        place.mkdir(parents=True, exist_ok=True)
        (place / "deck.sp").write_text(deck(self.header, self.netlist, code, temperature, supply, self.logic))
        self.say(f"running code {code} at {temperature} C and {supply} V")
        # wait4 gives this child's own CPU time, which holds while two runs share the process
        with open(place / "run.log", "w") as log:
            child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu += usage.ru_utime + usage.ru_stime
        log = (place / "run.log").read_text(errors="replace")
        if child.returncode != 0 or ERRORS.search(log):
            raise waveform.MeasureError(f"ngspice failed in {place}")
        t, (node,) = waveform.read_columns(place / "run.txt", 1)
        centre = float(node[t >= STOP - TIMED_CYCLES * 1e-6].mean())
        settled, amplitude = waveform.settle_time(t, node, centre, ENABLE, share=SETTLED)
        value = waveform.frequency(t, node, centre, start=ENABLE + settled, least_cycles=TIMED_CYCLES)
        self.say(f"  {place.name}: {value / 1e6:.5f} MHz, {amplitude * 1e3:.1f} mV, timed from {settled * 1e6:.1f} us"
                 " after enable")
        return value


def nearest_code(frequency_at, target=1.0e6):
    """The code whose frequency is nearest target, starting from the segment law f = f14 (56 + code) / 70."""
    measured = {14: frequency_at(14)}
    guess = min(31, max(0, round(70 * target / measured[14] - 56)))
    if guess not in measured:
        measured[guess] = frequency_at(guess)
    # measure a neighbour only where the guess may be more than half a step off
    half_step = measured[guess] / (56 + guess) / 2
    step = 1 if measured[guess] < target else -1
    if abs(measured[guess] - target) > half_step and 0 <= guess + step <= 31 and guess + step not in measured:
        measured[guess + step] = frequency_at(guess + step)
    code = min(measured, key=lambda key: abs(measured[key] - target))
    return code, measured[code]


def measure(folder):
    runner = Runner(folder)
    code, reference = nearest_code(runner.frequency)
    # The six runs at the held code are independent and may run WORKERS at a time. CI runs
    # them one after another, because three at a time at each corner overloaded its cores
    # and pushed the system bench past its time-out.
    cases = [{"temperature": temperature} for temperature in TEMPERATURES] + [{"supply": 3.0}, {"supply": 3.6}]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        values = list(pool.map(lambda case: runner.frequency(code, **case), cases))
    held = dict(zip(TEMPERATURES, values))
    low, high = values[len(TEMPERATURES):]
    report("code", code)
    report("f27_mhz", reference / 1e6)
    for temperature, value in held.items():
        report(f"f_{temperature}c_mhz".replace("-", "m"), value / 1e6)
    report("drift_pct", waveform.worst_deviation_pct(list(held.values()), reference))
    report("supply_pct", abs(high - low) / reference * 100)
    report("cpu_s", runner.cpu)


if __name__ == "__main__":
    main(measure)
