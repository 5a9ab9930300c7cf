# ============================================================================
# logic.py             logic bench of pwcdc_counter in Icarus
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .counting import SIGNALS, first_edge_at, input_changes, simulate
from .model import Model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pwcdc_counter.sv"
BENCH = ROOT / "benches" / "logic" / "pwcdc_counter_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "pwcdc_counter_reset_tb.sv"

CLOCK_PS = 20000                 # 50 MHz
KINDS = {"reading": 0, "stalled": 1, "cleared": 2}
REST = 1.0e-12
SEED = 20
TAIL_CLOCKS = 40
RUN_LIMIT = 600                  # s of wall time for one vvp run

SUMMARY = re.compile(r"^(\w+) = (-?\d+)$")
DIAGNOSTIC = re.compile(r"^(clock \d+ at \d+ ps: |expected event at clock )")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


class BenchError(RuntimeError):
    pass


def picoseconds(seconds):
    return int(round(seconds * 1e12))


# ----------------------------------------------------------------------------
# Stimulus of one run
# ----------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    phase: int                                  # first rising clock edge, ps
    release: int                                # first rst_n rise, ps
    period: int = CLOCK_PS
    changes: list = field(default_factory=list)  # (ps, signal, level)

    def add(self, conversions, vo_fall=None):
        options = {} if vo_fall is None else {"vo_fall": vo_fall}
        for time, name, level in input_changes(conversions, **options):
            self.changes.append((picoseconds(time), name, level))

    def reset(self, near, width):
        """rst_n low for `width` ps from the first point after `near` that
        lies in the second half of a clock period, so the checker, which
        samples at the falling clock edge, never races the asynchronous
        clear."""
        fall = self.phase + first_edge_at(near, self.period, self.phase) * self.period
        fall -= self.period // 4
        if fall < near:
            fall += self.period
        self.changes += [(fall, "rst_n", 0), (fall + width, "rst_n", 1)]

    def apart(self, changes):
        """Changes moved off the rising clock edges by 1 ps, because a change
        on an edge would race the flip-flops in the simulator."""
        moved = []
        for time, name, level in changes:
            if (time - self.phase) % self.period == 0:
                time += 1
            moved.append((time, name, level))
        return sorted(moved, key=lambda change: change[0])

    def files(self, folder):
        if not 1 <= self.phase < self.period:
            raise BenchError(f"{self.name}: clock phase {self.phase} ps outside 1 to {self.period - 1}")
        changes = self.apart(self.changes + [(self.release, "rst_n", 1)])
        for time, name, level in changes:
            if name == "rst_n" and level == 0:
                within = (time - self.phase) % self.period
                if not self.period // 2 < within < self.period:
                    raise BenchError(f"{self.name}: rst_n falls {within} ps into a clock period")
        last = max(time for time, _, _ in changes)
        clocks = first_edge_at(last, self.period, self.phase) + TAIL_CLOCKS
        levels = {"rst_n": 0, "conv_rst": 1, "vo1": 0, "vo2": 0}
        events = simulate(changes, self.period, self.phase, clocks, levels)

        stimulus = Path(folder) / f"{self.name}.stimulus"
        expected = Path(folder) / f"{self.name}.expected"
        with open(stimulus, "w") as out:
            out.write(f"{self.period} {self.phase} {clocks} "
                      + " ".join(str(levels[name]) for name in SIGNALS) + "\n")
            for time, name, level in changes:
                out.write(f"{time} {SIGNALS.index(name)} {level}\n")
        with open(expected, "w") as out:
            for event in events:
                out.write(f"{event.clock} {KINDS[event.kind]} {event.n1} {event.n2} {event.level}\n")
        readings = sum(event.kind == "reading" for event in events)
        stalls = sum(event.kind == "stalled" for event in events)
        return stimulus, expected, clocks, readings, stalls


# ----------------------------------------------------------------------------
# Conversion trains from the model
# ----------------------------------------------------------------------------

def train(model, points, start, rng=None):
    """Conversions of consecutive (cs1, cs2, count) points, each ramp
    starting `hold` after the later edge of the one before."""
    found = []
    for cs1, cs2, count in points:
        part = model.conversions(cs1, cs2, count, start=start, rng=rng)
        found += part
        start = max(part[-1][1], part[-1][2]) + model.hold
    return found


def following(model, conversions):
    """Start of the ramp after the last conversion of a list."""
    return max(conversions[-1][1], conversions[-1][2]) + model.hold


def locked_node(model, clocks):
    """Node capacitance of both halves that makes the period a given
    number of clock periods. The period is linear in the capacitance."""
    low, high = 0.8e-12, 1.2e-12
    period_low, period_high = model.period(low, low), model.period(high, high)
    target = clocks * CLOCK_PS * 1e-12
    return low + (target - period_low) * (high - low) / (period_high - period_low)


def hold_low(conversion, channel, duration, latch):
    """A conversion whose trigger `channel` fires `duration` late, as when a
    node is held low, with RST rising the latch delay after it."""
    start, edge1, edge2, _ = conversion
    if channel == 1:
        edge1 += duration
    else:
        edge2 += duration
    return (start, edge1, edge2, max(edge1, edge2) + latch)


def cases(model):
    rng = np.random.default_rng(SEED)
    ready = 2e-6
    found = []

    # Sensor sweep over full scale with noisy edges
    sweep = Case("sweep", phase=7321, release=411_111)
    deltas = np.linspace(-0.4e-12, 0.4e-12, 41)
    points = [(REST + deltas[0] / 2, REST - deltas[0] / 2, 1)]
    points += [(REST + delta / 2, REST - delta / 2, 128) for delta in deltas]
    sweep.add(train(model, points, ready, rng))
    found.append(sweep)

    # Periods of whole and half clock counts
    for name, clocks, phase in (("locked_early", 130, 1), ("locked_late", 130, 19999),
                                ("locked_middle", 130, 10000), ("walking", 130.0001, 5003),
                                ("half_clock", 130.5, 12345)):
        node = locked_node(model, clocks)
        case = Case(name, phase=phase, release=333_333)
        case.add(train(model, [(node, node, 2 * 64 + 1)], ready))
        found.append(case)

    locked = locked_node(model, 130)
    ramp = model.conversions(locked, locked, 1)[0][1]
    edge = Case("edge_on_clock", phase=max(1, picoseconds(ramp) % CLOCK_PS), release=250_007)
    edge.add(train(model, [(locked, locked, 2 * 64 + 2)], 0.0))
    found.append(edge)

    # Resets in and between conversions
    resets = Case("resets", phase=2468, release=1_234_567)
    conversions = train(model, [(1.1e-12, 0.9e-12, 420)], ready)
    resets.add(conversions)
    for index, offset, width in ((70, 0.5, 100_000), (150, 1.02, 3_000),
                                 (260, 0.3, 50_000_000), (330, 0.999, 45_000)):
        start, _, _, end = conversions[index]
        resets.reset(picoseconds(start + offset * (end - start)), width)
    found.append(resets)

    # Stalls: none after reset, RST held high, a node held low, a reset
    # while stalled
    stalls = Case("stalls", phase=15000, release=777_777)
    period = model.period(0.9e-12, 1.1e-12)
    parts = []
    start = 30e-6
    for gap, late_channel, late in ((1200, None, 0), (1024, None, 0), (1025, None, 0),
                                    (0, 1, 1500), (0, 2, 1100), (0, 1, 1000), (1500, None, 0)):
        part = train(model, [(0.9e-12, 1.1e-12, 70)], start)
        if late_channel:
            part[-1] = hold_low(part[-1], late_channel, late * CLOCK_PS * 1e-12, model.latch)
            start = following(model, part)
        else:
            # the gap is counted from one RST rise to the next
            start = following(model, part) + gap * CLOCK_PS * 1e-12 - period
        parts += part
    parts += train(model, [(0.9e-12, 1.1e-12, 140)], start)
    stalls.add(parts)
    stalled = parts[-141][3] + 1100 * CLOCK_PS * 1e-12
    stalls.reset(picoseconds(stalled), 2_000_000)

    # a last ramp whose node 1 never trips, ended by a reset
    last = following(model, parts)
    edge2 = last + model.ramp_times(0.9e-12, 1.1e-12)[1]
    stalls.changes += [(picoseconds(last), "conv_rst", 0), (picoseconds(edge2), "vo2", 1)]
    stalls.reset(picoseconds(last + 1500 * CLOCK_PS * 1e-12), 1_000_000)
    found.append(stalls)

    # RST pulses shorter than the synchronisers can always see
    for name, high in (("short_rst", 12e-9), ("brief_rst", 27e-9)):
        quick = replace(model, hold=model.latch + high)
        case = Case(name, phase=9876, release=123_457)
        case.add(train(quick, [(1.05e-12, 0.95e-12, 200)], ready), vo_fall=high / 2)
        found.append(case)
    return found


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(bench, output):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(bench.parent),
               "-o", str(output), str(RTL), str(bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name}:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        print(result.stderr.strip())


def summary(text, name):
    """Figures and failure lines of a testbench's output. Any other line
    is an error."""
    figures, diagnostics = {}, []
    for line in text.splitlines():
        line = line.strip()
        match = SUMMARY.match(line)
        if match:
            if match[1] in figures:
                raise BenchError(f"{name}: {match[1]} printed twice")
            figures[match[1]] = int(match[2])
        elif DIAGNOSTIC.match(line):
            diagnostics.append(line)
        elif line and not FINISH.match(line):
            raise BenchError(f"{name}: unparsed line: {line}")
    return figures, diagnostics


def run(compiled, arguments, log):
    try:
        result = subprocess.run([tool("vvp"), "-n", str(compiled)] + arguments, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp {compiled.name} ran out of time") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp {compiled.name} exited with {result.returncode}, see {log}")
    if result.stderr.strip():
        raise BenchError(f"{log.name}: simulator errors:\n{result.stderr.strip()}")
    return summary(result.stdout, log.name)


def need(figures, names, log):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{log}: no {', '.join(missing)} printed")


def bench(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = Model.typical()

    compiled = folder / "pwcdc_counter_tb.vvp"
    compile_bench(BENCH, compiled)
    failures = checks = 0
    for case in cases(model):
        stimulus, expected, clocks, readings, stalls = case.files(folder)
        log = folder / f"{case.name}.log"
        figures, diagnostics = run(compiled, [f"+stimulus={stimulus}", f"+expected={expected}"], log)
        need(figures, ("failures", "checks", "stall_checks", "clocks"), log.name)
        if figures["clocks"] != clocks:
            raise BenchError(f"{log.name}: {figures['clocks']} clocks run, {clocks} written")
        if figures["checks"] != readings or figures["stall_checks"] != stalls:
            raise BenchError(f"{log.name}: {figures['checks']} readings and "
                             f"{figures['stall_checks']} stall changes checked, "
                             f"{readings} and {stalls} expected")
        for line in diagnostics:
            print(f"logic {case.name}: {line}")
        print(f"logic {case.name}: {clocks} clocks, {readings} readings, "
              f"{stalls} stall changes, {figures['failures']} failures")
        failures += figures["failures"]
        checks += figures["checks"]

    compiled = folder / "pwcdc_counter_reset_tb.vvp"
    compile_bench(RESET_BENCH, compiled)
    log = folder / "reset.log"
    figures, _ = run(compiled, [], log)
    need(figures, ("unknown_outputs", "samples", "readings"), log.name)
    if figures["readings"] < 1:
        raise BenchError(f"{log.name}: the reset test made no reading")
    print(f"logic reset test: {figures['samples']} samples, {figures['readings']} readings")

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m pwcdc.logic [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pwcdc.logic: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        bench(folder)
    except (BenchError, ValueError, OSError) as error:
        print(f"pwcdc.logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
