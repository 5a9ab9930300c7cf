# ============================================================================
# logic.py             logic bench of pwcdc_readout in Icarus
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from fractions import Fraction
from pathlib import Path

import numpy as np

from .counting import (RATIO_LATENCY, SIGNALS, SUM_MASK, X_MAX, X_SCALE, first_edge_at,
                       first_fall_at, input_changes, ratio, simulate)
from .model import Model

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("pwcdc_counter.sv", "pwcdc_ratio.sv", "pwcdc_readout.sv")]
BENCH = ROOT / "benches" / "logic" / "pwcdc_counter_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "pwcdc_counter_reset_tb.sv"
RATIO_BENCH = ROOT / "benches" / "logic" / "pwcdc_ratio_tb.sv"

CLOCK_PS = 20000                 # 50 MHz
KINDS = {"reading": 0, "stalled": 1, "cleared": 2, "dither": 3, "ratio": 4}
REST = 1.0e-12
SEED = 20
RATIO_SEED = 21
RATIO_RANDOM = 3000
TAIL_CLOCKS = 40
RUN_LIMIT = 600                  # s of wall time for one vvp run

SUMMARY = re.compile(r"^(\w+) = (-?\d+)$")
DIAGNOSTIC = re.compile(r"^(clock \d+ at \d+ ps: |case \d+: |expected event at clock )")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


class BenchError(RuntimeError):
    pass


def picoseconds(seconds):
    return int(round(seconds * 1e12))


# ----------------------------------------------------------------------------
# Exact ratio
# ----------------------------------------------------------------------------

def exact_ratio(n1, n2):
    """x and flag of a reading from exact rational arithmetic, halves away
    from zero and +32767 at the top."""
    flag = int(n1 == 0 or n2 == 0)
    if n1 + n2 == 0:
        return 0, flag
    value = Fraction(X_SCALE * (n1 - n2), n1 + n2)
    magnitude = math.floor(abs(value) + Fraction(1, 2))
    return (min(magnitude, X_MAX) if value >= 0 else -magnitude), flag


# ----------------------------------------------------------------------------
# Stimulus of one run
# ----------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    phase: int                                  # first rising clock edge, ps
    release: int                                # first rst_n rise, ps
    period: int = CLOCK_PS
    high: int = CLOCK_PS // 2                   # clock high time, ps
    dither_en: int = 1                          # before the first change
    changes: list = field(default_factory=list)  # (ps, signal, level)

    def add(self, conversions, vo_fall=None):
        options = {} if vo_fall is None else {"vo_fall": vo_fall}
        for time, name, level in input_changes(conversions, **options):
            self.changes.append((picoseconds(time), name, level))

    def reset(self, near, width):
        """rst_n low for `width` ps from the first point after `near` that
        lies between a falling and the next rising clock edge, so the
        checker, which samples at the falling clock edge, never races the
        asynchronous clear."""
        fall = self.phase + first_edge_at(near, self.period, self.phase) * self.period
        fall -= (self.period - self.high) // 2
        if fall < near:
            fall += self.period
        self.changes += [(fall, "rst_n", 0), (fall + width, "rst_n", 1)]

    def apart(self, changes):
        """Changes moved off the clock edges by 1 ps, because a change on an
        edge would race the flip-flops in the simulator."""
        moved = []
        for time, name, level in changes:
            if (time - self.phase) % self.period in (0, self.high):
                time += 1
            moved.append((time, name, level))
        return sorted(moved, key=lambda change: change[0])

    def files(self, folder):
        if not 1 <= self.phase < self.period:
            raise BenchError(f"{self.name}: clock phase {self.phase} ps outside 1 to {self.period - 1}")
        if not 1 <= self.high < self.period:
            raise BenchError(f"{self.name}: clock high time {self.high} ps outside the period")
        changes = self.apart(self.changes + [(self.release, "rst_n", 1)])
        for time, name, level in changes:
            if name == "rst_n" and level == 0:
                within = (time - self.phase) % self.period
                if not self.high < within < self.period:
                    raise BenchError(f"{self.name}: rst_n falls {within} ps into a clock period")
        last = max(time for time, _, _ in changes)
        clocks = first_edge_at(last, self.period, self.phase) + TAIL_CLOCKS + RATIO_LATENCY
        levels = {"rst_n": 0, "conv_rst": 1, "vo1": 0, "vo2": 0, "dither_en": self.dither_en}
        events = simulate(changes, self.period, self.phase, clocks, levels,
                          duty=self.high / self.period)
        self.check_reference(changes, events)

        stimulus = Path(folder) / f"{self.name}.stimulus"
        expected = Path(folder) / f"{self.name}.expected"
        with open(stimulus, "w") as out:
            out.write(f"{self.period} {self.phase} {self.high} {clocks} "
                      + " ".join(str(levels[name]) for name in SIGNALS) + "\n")
            for time, name, level in changes:
                out.write(f"{time} {SIGNALS.index(name)} {level}\n")
        with open(expected, "w") as out:
            for event in events:
                first, second = {"reading": (event.n1, event.n2), "stalled": (event.level, 0),
                                 "cleared": (0, 0), "dither": (event.code, event.state),
                                 "ratio": (event.x, event.flag)}[event.kind]
                out.write(f"{event.clock} {KINDS[event.kind]} {first} {second}\n")
        tally = {kind: sum(event.kind == kind for event in events) for kind in KINDS}
        return stimulus, expected, clocks, tally

    def check_reference(self, changes, events):
        """The reference's own x against exact rounding, and each dth load
        within the first microsecond of a ramp."""
        readings = [event for event in events if event.kind == "reading"]
        results = [event for event in events if event.kind == "ratio"]
        for event in readings:
            if not (0 <= event.n1 <= SUM_MASK and 0 <= event.n2 <= SUM_MASK):
                raise BenchError(f"{self.name}: reading {event.n1}, {event.n2} beyond 17 bits")
        for reading, result in zip(readings, results):
            if (result.x, result.flag) != exact_ratio(reading.n1, reading.n2):
                raise BenchError(f"{self.name}: reference x {result.x} of {reading.n1}, "
                                 f"{reading.n2} differs from exact rounding")
        falls = [time for time, name, level in changes if name == "conv_rst" and level == 0]
        rises = [time for time, name, level in changes if name == "conv_rst" and level == 1]
        for event in events:
            if event.kind != "dither":
                continue
            time = self.phase + event.clock * self.period
            fell = max((fall for fall in falls if fall <= time), default=None)
            rose = max((rise for rise in rises if rise <= time), default=None)
            if fell is None or time - fell > 1_000_000 or (rose is not None and rose > fell):
                raise BenchError(f"{self.name}: reference loads dth at clock {event.clock} "
                                 f"outside the first microsecond of a ramp")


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


def toggles(case, conversions, picks):
    """dither_en changes at fractions of given conversions: (index,
    fraction of the conversion from its start, level)."""
    for index, fraction, level in picks:
        start, _, _, end = conversions[index]
        case.changes.append((picoseconds(start + fraction * (end - start)), "dither_en", level))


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

    # Periods of whole and half clock counts, both dither modes
    for name, clocks, phase, dither_en in (("locked_early", 130, 1, 1),
                                           ("locked_late", 130, 19999, 0),
                                           ("locked_middle", 130, 10000, 1),
                                           ("locked_falling", 130.5, 9999, 0),
                                           ("walking", 130.0001, 5003, 1),
                                           ("half_clock", 130.5, 12345, 1)):
        node = locked_node(model, clocks)
        case = Case(name, phase=phase, release=333_333, dither_en=dither_en)
        case.add(train(model, [(node, node, 2 * 64 + 1)], ready))
        found.append(case)

    locked = locked_node(model, 130)
    ramp = model.conversions(locked, locked, 1)[0][1]
    edge = Case("edge_on_clock", phase=max(1, picoseconds(ramp) % CLOCK_PS), release=250_007)
    edge.add(train(model, [(locked, locked, 2 * 64 + 2)], 0.0))
    found.append(edge)
    edge = Case("edge_on_falling", phase=max(1, (picoseconds(ramp) - CLOCK_PS // 2) % CLOCK_PS),
                release=250_007)
    edge.add(train(model, [(locked, locked, 2 * 64 + 2)], 0.0))
    found.append(edge)

    # Uneven clock duty
    duty = Case("duty_45", phase=4321, release=222_223, high=9000)
    duty.add(train(model, [(1.08e-12, 0.92e-12, 2 * 64 + 1)], ready, rng))
    found.append(duty)

    # dither_en switched in mid-run, in the ramp, in the hold and around
    # the LFSR steps
    mode = Case("dither_mode", phase=6789, release=444_445, dither_en=0)
    conversions = train(model, [(1.02e-12, 0.98e-12, 260)], ready, rng)
    mode.add(conversions)
    toggles(mode, conversions, ((20, 0.5, 1), (40, 0.999, 0), (41, 0.0005, 1), (60, 0.01, 0),
                                (61, 0.02, 1), (150, 0.3, 0), (200, 0.7, 1)))
    found.append(mode)

    # Resets in and between conversions
    resets = Case("resets", phase=2468, release=1_234_567)
    conversions = train(model, [(1.1e-12, 0.9e-12, 420)], ready)
    resets.add(conversions)
    for index, offset, width in ((70, 0.5, 100_000), (150, 1.02, 3_000),
                                 (260, 0.3, 50_000_000), (330, 0.999, 45_000),
                                 (400, 0.001, 15_000)):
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

    # Stuck triggers: vo2 high through one reading and vo1 through the
    # next, so one count reads 0 and x goes to full scale with the flag;
    # the third reading is whole again
    stuck = Case("stuck", phase=11111, release=123_457)
    conversions = train(model, [(1.0e-12, 1.0e-12, 3 * 64 + 1)], ready)
    first, second = (conversions[index][0] - model.hold / 2 for index in (65, 129))
    for time, name, level in input_changes(conversions):
        if (time < first and name == "vo2") or (first <= time < second and name == "vo1"):
            continue
        stuck.changes.append((picoseconds(time), name, level))
    stuck.changes += [(picoseconds(ready / 2), "vo2", 1), (picoseconds(first), "vo2", 0),
                      (picoseconds(first), "vo1", 1), (picoseconds(second), "vo1", 0)]
    found.append(stuck)

    # RST pulses shorter than the synchronisers can always see
    for name, high in (("short_rst", 12e-9), ("brief_rst", 27e-9)):
        quick = replace(model, hold=model.latch + high)
        case = Case(name, phase=9876, release=123_457)
        case.add(train(quick, [(1.05e-12, 0.95e-12, 200)], ready), vo_fall=high / 2)
        found.append(case)
    return found


# ----------------------------------------------------------------------------
# Direct cases of pwcdc_ratio
# ----------------------------------------------------------------------------

TOP = SUM_MASK

RATIO_CASES = (
    (0, 0),                      # no counts
    (0, 1000), (0, TOP),         # n1 stuck
    (1000, 0), (TOP, 0), (1, 0),  # n2 stuck, x held at +32767
    (4321, 4321), (TOP, TOP),    # equal counts
    (65539, 65533),              # 1.5, a tie
    (65533, 65539),              # -1.5
    (65537, 65535),              # 0.5
    (65535, 65537),              # -0.5
    (65541, 65531),              # 2.5
    (65531, 65541),              # -2.5
    (TOP, 1),                    # 32767.5, held at +32767
    (1, TOP),                    # -32767.5, reaches -32768
    (TOP, 2), (2, TOP), (TOP, 5), (5, TOP),
    (TOP, TOP - 1), (TOP - 1, TOP),
    (1, 1), (2, 1), (1, 2),
    (87654, 43210), (43210, 87654),
)


def ratio_cases():
    """Direct operand pairs: the fixed cases, then seeded random pairs
    over the whole range and near ties and the ends."""
    rng = np.random.default_rng(RATIO_SEED)
    pairs = list(RATIO_CASES)
    for _ in range(RATIO_RANDOM):
        kind = rng.integers(4)
        if kind == 0:
            n1, n2 = (int(value) for value in rng.integers(0, TOP + 1, 2))
        elif kind == 1:
            n1 = int(rng.integers(0, TOP + 1))
            n2 = int(np.clip(n1 + rng.integers(-40, 41), 0, TOP))
        elif kind == 2:
            difference = 4 * int(rng.integers(-16000, 16000)) + 2
            n1 = (1 << 16) + difference // 2
            n2 = (1 << 16) - difference // 2
        else:
            n1 = int(rng.integers(TOP - 20, TOP + 1))
            n2 = int(rng.integers(0, 20))
            if rng.integers(2):
                n1, n2 = n2, n1
        pairs.append((n1, n2))
    return pairs


def ratio_files(folder):
    """Case file of the ratio testbench. A pair where the reference
    disagrees with exact rounding is written with the exact answer and
    counted."""
    path = Path(folder) / "ratio.cases"
    misses = 0
    pairs = ratio_cases()
    with open(path, "w") as out:
        for n1, n2 in pairs:
            want = exact_ratio(n1, n2)
            if ratio(n1, n2) != want:
                misses += 1
                print(f"logic ratio: reference gives {ratio(n1, n2)} for {n1}, {n2}, exact {want}")
            out.write(f"{n1} {n2} {want[0]} {want[1]}\n")
    return path, len(pairs), misses


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(bench, output, sources=RTL):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(bench.parent),
               "-o", str(output)] + [str(source) for source in sources] + [str(bench)]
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


def agree(figures, wanted, log):
    wrong = [f"{name} {figures[name]} of {count}" for name, count in wanted.items()
             if figures[name] != count]
    if wrong:
        raise BenchError(f"{log}: checked {', '.join(wrong)} expected")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def counter_runs(folder, model):
    compiled = folder / "pwcdc_counter_tb.vvp"
    compile_bench(BENCH, compiled)
    failures = checks = 0
    for case in cases(model):
        stimulus, expected, clocks, tally = case.files(folder)
        log = folder / f"{case.name}.log"
        figures, diagnostics = run(compiled, [f"+stimulus={stimulus}", f"+expected={expected}"], log)
        need(figures, ("failures", "checks", "stall_checks", "dither_checks", "ratio_checks",
                       "window_checks", "clocks"), log.name)
        if figures["clocks"] != clocks:
            raise BenchError(f"{log.name}: {figures['clocks']} clocks run, {clocks} written")
        agree(figures, {"checks": tally["reading"], "stall_checks": tally["stalled"],
                        "dither_checks": tally["dither"], "ratio_checks": tally["ratio"]}, log.name)
        for line in diagnostics:
            print(f"logic {case.name}: {line}")
        print(f"logic {case.name}: {clocks} clocks, {tally['reading']} readings, "
              f"{tally['ratio']} ratios, {tally['dither']} dth loads, "
              f"{figures['window_checks']} dth changes, {tally['stalled']} stall changes, "
              f"{figures['failures']} failures")
        failures += figures["failures"]
        checks += figures["checks"]
    return failures, checks


def ratio_run(folder):
    compiled = folder / "pwcdc_ratio_tb.vvp"
    compile_bench(RATIO_BENCH, compiled, sources=[ROOT / "rtl" / "pwcdc_ratio.sv"])
    cases_file, count, misses = ratio_files(folder)
    log = folder / "ratio.log"
    figures, diagnostics = run(compiled, [f"+cases={cases_file}", f"+latency={RATIO_LATENCY}"],
                               log)
    need(figures, ("failures", "ratio_cases"), log.name)
    agree(figures, {"ratio_cases": count}, log.name)
    for line in diagnostics:
        print(f"logic ratio: {line}")
    print(f"logic ratio: {count} operand pairs, {figures['failures']} failures, "
          f"{misses} reference misses")
    return figures["failures"] + misses


def reset_run(folder):
    compiled = folder / "pwcdc_counter_reset_tb.vvp"
    compile_bench(RESET_BENCH, compiled)
    log = folder / "reset.log"
    figures, _ = run(compiled, [], log)
    need(figures, ("unknown_outputs", "samples", "readings", "ratios", "dither_codes"), log.name)
    if figures["readings"] < 1 or figures["ratios"] < 1 or figures["dither_codes"] < 2:
        raise BenchError(f"{log.name}: the reset test made {figures['readings']} readings, "
                         f"{figures['ratios']} ratios and {figures['dither_codes']} dth codes")
    print(f"logic reset test: {figures['samples']} samples, {figures['readings']} readings, "
          f"{figures['ratios']} ratios, {figures['dither_codes']} dth codes")
    return figures["unknown_outputs"]


def bench(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    failures, checks = counter_runs(folder, Model.typical())
    failures += ratio_run(folder)
    unknown = reset_run(folder)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")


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
