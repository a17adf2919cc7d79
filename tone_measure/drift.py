"""Drift bench: oscillator frequency over temperature and supply with the code held from 27 C"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import waveform
from .bench import main, newton_iterations, op_fallbacks, report

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["circuits/tone_analog.spice", "circuits/quadrature.spice"]
ENABLE = 2e-6
# Halving the largest step from 20 to 5 ns moved the frequency 0.35% but the ratio of the
# 85 C and -20 C frequencies only 0.019 points (scratch runs at tt), so the drift figures
# keep the cheaper step.
MAX_STEP = 20e-9

# Each run stops once its frequency has settled, and LONGEST only bounds a run that never does.
# The oscillator's frequency moves with the square of its amplitude (the integrators
# compress), so a run timed during the start reads high by a few tenths of a percent. A code
# segment is timed over its last TIMED_CYCLES cycles once every cycle peak lies within SETTLED
# of the final amplitude and that frequency agrees within TOLERANCE with the one taken LAG
# cycles earlier. At tt this stops the runs 34 to 48 us after enable, within 0.003% of the
# last ten cycles of a 60 us run, where timing every cycle after the peaks settled read up to
# 0.006% high.
LONGEST = 150e-6
FIRST_CHECK = 24e-6
CHECK_EVERY = 2e-6
SETTLED = 0.02
TIMED_CYCLES = 10
LAG = 5
TOLERANCE = 3e-5

TEMPERATURES = [-20, 0, 55, 85]
SUPPLIES = [3.0, 3.6]

# The runs leave the filter half of the IP out, because it does not move the oscillator
# measurably and costs half of each run's CPU time. In the whole drift bench at tt, with and
# without it, f27 was 0.998887 and 0.998987 MHz, drift_pct 3.4462 and 3.4550%, and supply_pct
# 2.0863 and 2.0878%, against 286,470 and 283,668 Newton iterations in 1,326 and 650 CPU s.
# At ff_hot, where the filter's vcm ripple is largest, they were 0.993623 and 0.993690 MHz,
# 3.9355 and 3.9396%, and 1.9685 and 1.9681%, in 1,016 and 548 CPU s.
# The empty subcircuit comes ahead of the netlist, and ngspice keeps a subcircuit's first
# definition and warns about the second.
STUBS = """* filter half left out
.subckt bandpass vdd vss vbias vcm_buf release releaseb vin bp_out lp_out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b
.ends bandpass"""

# A "singular matrix" warning on the first iteration of the operating point is not here,
# because gmin stepping goes on from it; an operating point that does not converge ends in
# an Error line or in the transient fallback, which both are.
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|transient op started")


def next_code(measured, target=1.0e6):
    """The next code to measure, from the segment law f = f14 (56 + code) / 70, or None once the nearest is known."""
    guess = min(31, max(0, round(70 * target / measured[14] - 56)))
    if guess not in measured:
        return guess

    # measure a neighbour only where the guess may be more than half a step off
    half_step = measured[guess] / (56 + guess) / 2
    step = 1 if measured[guess] < target else -1
    if abs(measured[guess] - target) > half_step and 0 <= guess + step <= 31 and guess + step not in measured:
        return guess + step
    return None


def nearest_code(frequency_at, target=1.0e6):
    """The code whose frequency is nearest target, and that frequency, measuring codes from 14 on."""
    measured = {14: frequency_at(14)}
    while (code := next_code(measured, target)) is not None:
        measured[code] = frequency_at(code)
    code = min(measured, key=lambda key: abs(measured[key] - target))
    return code, measured[code]


def segments(place):
    """Start time and code of each code segment of a run, as the run recorded them."""
    rows = [line.split() for line in (place / "segments.txt").read_text().splitlines() if line.strip()]
    return [(float(start), int(code)) for start, code in rows]


def timed(t, node, start, stop):
    """Frequency, amplitude and settling time of the segment from start to stop, or MeasureError while it still moves."""
    inside = (t >= start) & (t <= stop)
    t, node = t[inside], node[inside]
    centre = float(node[t >= t[-1] - TIMED_CYCLES * 1e-6].mean())
    settled, amplitude = waveform.settle_time(t, node, centre, start, share=SETTLED)

    # the last cycles against those LAG cycles earlier
    times = waveform.crossings(t, node, centre)
    times = times[times >= start + settled]
    if len(times) < TIMED_CYCLES + LAG + 1:
        raise waveform.MeasureError(f"{len(times)} rising crossings after the peaks settled, {TIMED_CYCLES + LAG + 1} needed")
    value = TIMED_CYCLES / (times[-1] - times[-1 - TIMED_CYCLES])
    earlier = TIMED_CYCLES / (times[-1 - LAG] - times[-1 - LAG - TIMED_CYCLES])
    if abs(value / earlier - 1) > TOLERANCE:
        raise waveform.MeasureError(f"the frequency still moves {(value / earlier - 1) * 100:.4f}% over {LAG} cycles")
    return value, amplitude, settled


def timed_segments(place):
    """{code: (frequency, amplitude, settling time, start)} of every code segment of a run."""
    t, (node,) = waveform.read_columns(place / "run.txt", 1)
    parts = segments(place)
    stops = [start for start, _ in parts[1:]] + [t[-1]]
    return {code: (*timed(t, node, start, stop), start) for (start, code), stop in zip(parts, stops)}


def verdict(place, search):
    """What a stopped run does next: -1 runs on, -2 ends it, and a code steps to that code.

    ngspice runs this between stretches of its transient. A search run steps through the
    codes of next_code, each once its frequency has settled.
    """
    try:
        measured = {code: values[0] for code, values in timed_segments(place).items()}
    except waveform.MeasureError:
        return -1
    following = next_code(measured) if search else None
    if following is None:
        return -2
    t, _ = waveform.read_columns(place / "run.txt", 1)
    with open(place / "segments.txt", "a") as record:
        record.write(f"{t[-1]:.9e} {following}\n")
    return following


def deck(header, netlist, code, temperature, supply, logic, search):
    drivers = "\n".join(f"vb{bit} drive{bit} 0 dc {logic if (code >> bit) & 1 else 0}\nrc{bit} drive{bit} code{bit} 1k" for bit in range(5))
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    checker = f"{sys.executable} -m tone_measure.drift --verdict {'search' if search else 'hold'}"
    return f"""* drift run, code {code}, {temperature} C, {supply} V
.include {header}
{STUBS}
.include {netlist}
{includes}
.param vsupply={supply} vlogic={logic}
vdd vdd 0 {{vsupply}}
vlogic vdd_logic 0 {{vlogic}}
ven en_source 0 pwl(0 0 {ENABLE} 0 {ENABLE + 2e-9} {{vlogic}})
ren en_source en 1k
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
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0

save v(xdut.xosc.ni)

* run in stretches, and ask the bench after each whether to step the code or stop
stop when time > {ENABLE + FIRST_CHECK}
tran 5n {LONGEST} 0 {MAX_STEP}
let answer = -1
while answer > -2
  let now = time[length(time) - 1]
  if now >= {LONGEST * (1 - 1e-6)}
    break
  end
  wrdata run.txt v(xdut.xosc.ni)
  let answer = `{checker}`

  * step the code drivers to a code that the bench asks for
  if answer >= 0
    let high = {logic}
    let v4 = high * floor(answer / 16)
    let v3 = high * (floor(answer / 8) - 2 * floor(answer / 16))
    let v2 = high * (floor(answer / 4) - 2 * floor(answer / 8))
    let v1 = high * (floor(answer / 2) - 2 * floor(answer / 4))
    let v0 = high * (answer - 2 * floor(answer / 2))
    alter vb0 dc = $&v0
    alter vb1 dc = $&v1
    alter vb2 dc = $&v2
    alter vb3 dc = $&v3
    alter vb4 dc = $&v4
  end

  if answer > -2
    let next = now + {CHECK_EVERY}
    delete all
    stop when time > $&next
    resume
  end
end
wrdata run.txt v(xdut.xosc.ni)
rusage all
.endc
.end
"""


class Runner:
    """Runs the oscillator, one run a call, each in its own folder, and keeps their cost."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.logic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "1.2"))
        self.cpu = 0.0
        self.iterations = 0
        self.fallbacks = 0
        self.count = 0

    def run(self, code, temperature=27, supply=3.3, search=False):
        """{code: frequency} of one run: the held code, or every code that a search run stepped through."""
        self.count += 1
        place = self.folder / f"run{self.count:02d}_code{code}_{temperature}C_{supply}V"
        place.mkdir(parents=True, exist_ok=True)
        (place / "segments.txt").write_text(f"{ENABLE:.9e} {code}\n")
        (place / "deck.sp").write_text(deck(self.header, self.netlist, code, temperature, supply, self.logic, search))
        print(f"running code {code} at {temperature} C and {supply} V", flush=True)

        # wait4 gives this child's own CPU time, the verdicts that it ran included
        environment = os.environ | {"PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
        with open(place / "run.log", "w") as log:
            child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(child.pid, 0)
        self.cpu += usage.ru_utime + usage.ru_stime

        # refuse a failed run and count its cost
        log = (place / "run.log").read_text(errors="replace")
        self.fallbacks += op_fallbacks(log)
        if os.waitstatus_to_exitcode(status) != 0 or ERRORS.search(log):
            report("op_fallbacks", self.fallbacks)
            raise waveform.MeasureError(f"ngspice failed in {place}")
        iterations = newton_iterations(log)
        self.iterations += iterations

        found = timed_segments(place)
        for part, (value, amplitude, settled, start) in found.items():
            since = "enable" if start == ENABLE else "the code step"
            print(f"  {place.name}: code {part}, {value / 1e6:.5f} MHz, {amplitude * 1e3:.1f} mV, peaks settled"
                  f" {settled * 1e6:.1f} us after {since}", flush=True)
        print(f"  {place.name}: {iterations} iterations, {usage.ru_utime + usage.ru_stime:.1f} CPU s", flush=True)
        return {part: values[0] for part, values in found.items()}


def measure(folder):
    runner = Runner(folder)

    # find the code nearest 1.00 MHz at 27 C in one run that steps the code
    measured = runner.run(14, search=True)
    code = min(measured, key=lambda key: abs(measured[key] - 1.0e6))
    reference = measured[code]

    # hold that code over temperature and supply
    held = {temperature: runner.run(code, temperature=temperature)[code] for temperature in TEMPERATURES}
    low, high = (runner.run(code, supply=supply)[code] for supply in SUPPLIES)

    report("code", code)
    report("f27_mhz", reference / 1e6)
    for temperature, value in held.items():
        report(f"f_{temperature}c_mhz".replace("-", "m"), value / 1e6)
    report("drift_pct", waveform.worst_deviation_pct(list(held.values()), reference))
    report("supply_pct", abs(high - low) / reference * 100)
    report("op_fallbacks", runner.fallbacks)
    report("newton_iterations", runner.iterations)
    report("cpu_s", runner.cpu)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--verdict"]:
        print(verdict(Path.cwd(), sys.argv[2:3] == ["search"]))
    else:
        main(measure)
