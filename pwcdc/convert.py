# ============================================================================
# convert.py           counter reading against the summed edge times
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .conversion import conversions as run_conversions
from .counting import ratio as exact_ratio
from .counting import reading as cycle_reading
from .waveform import WaveformError, column, crossings, read_wrdata

CONVERSIONS_PER_READING = 64
COUNT_BITS = 17
RATIO_BITS = 16
RATIO_SCALE = 1 << 15
DITHER_BITS = 3
# dth must settle this soon after the RST fall that starts a ramp
DITHER_WINDOW = 1e-6
# RST must stay low this long after the start, so that the counter is out of
# reset with its synchronisers filled before the first RST fall it may see
QUIET_START = 200e-9


@dataclass
class Reading:
    time: float           # valid rising edge, s
    n1: int
    n2: int
    stalled: int
    x: int = None         # pwcdc_ratio's quotient of this reading
    x_flag: int = None
    x_time: float = None  # x_valid rising edge, s


# ----------------------------------------------------------------------------
# Counter outputs from the event dump
# ----------------------------------------------------------------------------

def read_vcd(path):
    """Return the value changes of an ngspice eprvcd dump as a list of
    (time in s, {name: value}) in time order, one entry a time stamp."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such event dump")
    names = {}
    scale = None
    steps = []
    in_header = True
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if in_header:
            if fields[0] == "$timescale":
                if len(fields) < 3 or fields[2] not in ("ps", "ns", "fs") or not fields[1].isdigit():
                    raise WaveformError(f"{path}:{number}: unreadable time scale {line.strip()!r}")
                scale = int(fields[1]) * {"ps": 1e-12, "ns": 1e-9, "fs": 1e-15}[fields[2]]
            elif fields[0] == "$var":
                if len(fields) != 6 or fields[2] != "1":
                    raise WaveformError(f"{path}:{number}: unreadable variable {line.strip()!r}")
                names[fields[3]] = fields[4].lower()
            elif fields[0] == "$enddefinitions":
                in_header = False
                steps.append((0.0, {}))
            continue
        token = fields[0]
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            try:
                when = int(token[1:]) * scale
            except ValueError:
                raise WaveformError(f"{path}:{number}: unreadable time {token!r}") from None
            if when < steps[-1][0]:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            steps.append((when, {}))
            continue
        value, code = token[0], token[1:]
        if value not in "01xzXZ" or code not in names:
            raise WaveformError(f"{path}:{number}: unreadable value change {token!r}")
        steps[-1][1][names[code]] = value.lower()
    if in_header or scale is None:
        raise WaveformError(f"{path}: no header or time scale")
    return steps


def number(state, name, bits, when, signed=False):
    """A bus of the dump as an integer, failing on an unknown bit."""
    levels = [state.get(f"{name}_{bit}") for bit in range(bits)]
    if any(level not in ("0", "1") for level in levels):
        raise WaveformError(f"{name} is not a known number at {when:g} s")
    value = sum(int(level) << index for index, level in enumerate(levels))
    if signed and value >= 1 << (bits - 1):
        value -= 1 << bits
    return value


def flag(state, name, when):
    if state.get(name) not in ("0", "1"):
        raise WaveformError(f"{name} is unknown at {when:g} s")
    return int(state[name])


def first_reading(steps):
    """Counter outputs after every change at the time stamp where valid
    first rises, and the ratio at the first x_valid rise after it, where the
    dump holds one."""
    state = {}
    found = None
    for when, changes in steps:
        rose = {name: changes.get(name) == "1" and state.get(name) != "1" for name in ("valid", "x_valid")}
        state.update(changes)
        if found is None and rose["valid"] and when > 0:
            found = Reading(when, number(state, "n1", COUNT_BITS, when),
                            number(state, "n2", COUNT_BITS, when), flag(state, "stalled", when))
        elif found is not None and rose["x_valid"]:
            found.x = number(state, "x", RATIO_BITS, when, signed=True)
            found.x_flag = flag(state, "x_flag", when)
            found.x_time = when
            return found
    if found is None:
        raise WaveformError("valid never rose, so the counter reported no reading")
    return found


def dither_codes(steps):
    """(time, code) of every change of dth, and (time, level) of every change
    of the counter's view of RST, from the dump."""
    state, codes, resets = {}, [], []
    for when, changes in steps:
        before = state.get("conv_rst_bit")
        state.update(changes)
        if any(name.startswith("dth_") for name in changes):
            codes.append((when, number(state, "dth", DITHER_BITS, when)))
        if "conv_rst_bit" in changes and state["conv_rst_bit"] != before:
            resets.append((when, state["conv_rst_bit"]))
    return codes, resets


def check_dither(codes, resets):
    """Every change of dth falls in a ramp, within DITHER_WINDOW of the RST
    fall that started it. Returns the number of changes."""
    for when, code in codes:
        if when == 0:
            continue
        before = [(time, level) for time, level in resets if time <= when]
        if not before or before[-1][1] != "0":
            raise WaveformError(f"dth changed to {code} at {when:g} s while RST was high")
        if when - before[-1][0] > DITHER_WINDOW:
            raise WaveformError(f"dth changed to {code} at {when:g} s, "
                                f"{(when - before[-1][0]) * 1e9:.0f} ns after the RST fall")
    return sum(1 for when, _ in codes if when > 0)


# ----------------------------------------------------------------------------
# Expected counts from the edge times
# ----------------------------------------------------------------------------

def clock_edges(wave):
    """Period, first rising edge and duty cycle of the clock, at half its
    swing."""
    time = column(wave, "time")
    clock = column(wave, "v(clk)")
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low <= 0:
        raise WaveformError("the clock never moves")
    rises = crossings(time, clock, (low + high) / 2, +1)
    if len(rises) < 3:
        raise WaveformError("fewer than three clock edges")
    intervals = np.diff(rises)
    period = float(np.mean(intervals))
    if np.max(np.abs(intervals - period)) > 0.05 * period:
        raise WaveformError("the clock period is not steady")
    falls = crossings(time, clock, (low + high) / 2, -1)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if not len(falls):
        raise WaveformError("no falling clock edge between the rising ones")
    duty = float(np.mean((falls - rises[0]) % period)) / period
    return period, float(rises[0]), duty


def counted_conversions(wave, vdd, per_reading=CONVERSIONS_PER_READING):
    """The whole conversions of the first reading, led by the one that the
    counter discards.

    The counter starts a conversion on an RST fall that it sees after its
    reset, and drops the first whole conversion. The run starts with RST low,
    so the partial ramp from the start has no fall and is never counted; the
    conversion from the first RST fall is dropped, and the next per_reading
    make the reading."""
    rst = column(wave, "v(rst)")
    falls = crossings(column(wave, "time"), rst, vdd / 2, -1)
    if rst[0] >= vdd / 2:
        raise WaveformError("the run does not start with RST low")
    if len(falls) and falls[0] < QUIET_START:
        raise WaveformError(f"RST falls at {falls[0]:g} s, before the counter is surely "
                            "out of reset")

    found = [item for item in run_conversions(wave, vdd) if item.end is not None][:per_reading + 1]
    if len(found) < per_reading + 1:
        raise WaveformError(f"{len(found)} whole conversions, a reading needs "
                            f"{per_reading + 1} with the discarded one")
    return found


def expected_counts(conversions, period):
    """Summed ramp times of the counted conversions in counts of half a
    clock period, since both clock edges count."""
    counted = conversions[1:]
    return (sum(item.width1 for item in counted) / (period / 2),
            sum(item.width2 for item in counted) / (period / 2))


def holds(wave, vdd):
    """RST high times of the run, s."""
    time, rst = column(wave, "time"), column(wave, "v(rst)")
    rises = crossings(time, rst, vdd / 2, +1)
    falls = crossings(time, rst, vdd / 2, -1)
    return np.array([falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder, vdd):
    folder = Path(folder)
    wave = read_wrdata(folder / "convert.data")
    period, first_edge, duty = clock_edges(wave)
    conversions = counted_conversions(wave, vdd)
    expected1, expected2 = expected_counts(conversions, period)
    steps = read_vcd(folder / "convert.vcd")
    result = first_reading(steps)
    changes = check_dither(*dither_codes(steps))
    held = holds(wave, vdd)

    end = conversions[-1].end
    print(f"convert clock {period * 1e9:.4f} ns, duty {duty:.3f}, first edge {first_edge * 1e9:.3f} ns; "
          f"reading of conversions from {conversions[1].start * 1e6:.3f} to {end * 1e6:.3f} us, "
          f"valid at {result.time * 1e6:.3f} us")
    print(f"convert dth changed {changes} times, each within {DITHER_WINDOW * 1e6:g} us of an RST fall; "
          f"RST high {held.min() * 1e9:.1f} to {held.max() * 1e9:.1f} ns over {len(held)} holds")
    if result.time < end:
        raise WaveformError(f"valid rose at {result.time:g} s, before the last counted "
                            f"conversion ended at {end:g} s")
    if result.x is None:
        raise WaveformError("x_valid never rose after the reading, so the ratio reported nothing")

    phase = first_edge % period
    cycle1, cycle2 = cycle_reading([(item.start, item.edge1, item.edge2, item.end)
                                    for item in conversions], period, phase, duty=duty)
    edges = (expected1 - expected2) / (expected1 + expected2)
    print(f"convert x {result.x} at {result.x_time * 1e6:.3f} us (flag {result.x_flag}), "
          f"X from the summed edge times {edges:+.6f} ({edges * RATIO_SCALE:+.1f})")
    return {
        "count_error": max(abs(result.n1 - expected1), abs(result.n2 - expected2)),
        "n1": result.n1,
        "n2": result.n2,
        "n1_expected": expected1,
        "n2_expected": expected2,
        "n1_cycle": cycle1,
        "n2_cycle": cycle2,
        "stalled": result.stalled,
        "x": result.x,
        "x_flag": result.x_flag,
        "x_exact": exact_ratio(result.n1, result.n2)[0],
        "x_edges": edges * RATIO_SCALE,
        "x_error_lsb": result.x - edges * RATIO_SCALE,
        "dth_changes": changes,
        "hold_min_ns": float(held.min()) * 1e9,
        "hold_max_ns": float(held.max()) * 1e9,
        "period_us": (end - conversions[1].start) / CONVERSIONS_PER_READING * 1e6,
    }
