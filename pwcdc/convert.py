# ============================================================================
# convert.py           counter reading against the summed edge times
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .conversion import conversions as run_conversions
from .counting import reading as cycle_reading
from .waveform import WaveformError, column, crossings, read_wrdata

CONVERSIONS_PER_READING = 64
BITS = 16
# RST must stay low this long after the start, so that the counter is out of
# reset with its synchronisers filled before the first RST fall it may see
QUIET_START = 200e-9


@dataclass
class Reading:
    time: float           # valid rising edge, s
    n1: int
    n2: int
    stalled: int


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


def first_reading(steps):
    """Counter outputs after every change at the time stamp where valid
    first rises."""
    state = {}
    for when, changes in steps:
        rose = changes.get("valid") == "1" and state.get("valid") != "1"
        state.update(changes)
        if rose and when > 0:
            values = []
            for channel in ("n1", "n2"):
                bits = [state.get(f"{channel}_{bit}") for bit in range(BITS)]
                if any(bit not in ("0", "1") for bit in bits):
                    raise WaveformError(f"{channel} is not a known number when valid rises "
                                        f"at {when:g} s")
                values.append(sum(int(bit) << index for index, bit in enumerate(bits)))
            if state.get("stalled") not in ("0", "1"):
                raise WaveformError(f"stalled is unknown when valid rises at {when:g} s")
            return Reading(when, values[0], values[1], int(state["stalled"]))
    raise WaveformError("valid never rose, so the counter reported no reading")


# ----------------------------------------------------------------------------
# Expected counts from the edge times
# ----------------------------------------------------------------------------

def clock_edges(wave):
    """Period and first rising edge of the clock, at half its swing."""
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
    return period, float(rises[0])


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
    """Summed ramp times of the counted conversions in clock periods."""
    counted = conversions[1:]
    return (sum(item.width1 for item in counted) / period,
            sum(item.width2 for item in counted) / period)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder, vdd):
    folder = Path(folder)
    wave = read_wrdata(folder / "convert.data")
    period, first_edge = clock_edges(wave)
    conversions = counted_conversions(wave, vdd)
    expected1, expected2 = expected_counts(conversions, period)
    result = first_reading(read_vcd(folder / "convert.vcd"))

    end = conversions[-1].end
    print(f"convert clock {period * 1e9:.4f} ns, first edge {first_edge * 1e9:.3f} ns; "
          f"reading of conversions from {conversions[1].start * 1e6:.3f} to {end * 1e6:.3f} us, "
          f"valid at {result.time * 1e6:.3f} us")
    if result.time < end:
        raise WaveformError(f"valid rose at {result.time:g} s, before the last counted "
                            f"conversion ended at {end:g} s")

    phase = first_edge % period
    cycle1, cycle2 = cycle_reading([(item.start, item.edge1, item.edge2, item.end)
                                    for item in conversions], period, phase)
    return {
        "count_error": max(abs(result.n1 - expected1), abs(result.n2 - expected2)),
        "n1": result.n1,
        "n2": result.n2,
        "n1_expected": expected1,
        "n2_expected": expected2,
        "n1_cycle": cycle1,
        "n2_cycle": cycle2,
        "stalled": result.stalled,
        "period_us": (end - conversions[1].start) / CONVERSIONS_PER_READING * 1e6,
    }
