# ============================================================================
# waveform.py          ngspice wrdata reader and edge finder
# ============================================================================

import math
from pathlib import Path

import numpy as np


SCALES = ("time", "frequency", "v-sweep")


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Return {name: array} from a wrdata file written with wr_vecnames and
    wr_singlescale set, keyed by lower-case vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] not in SCALES:
        raise WaveformError(f"{path}: header must start with one of {', '.join(SCALES)}, "
                            f"got {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite sample")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: {names[0]} runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(wave, name):
    try:
        return wave[name.lower()]
    except KeyError:
        raise WaveformError(f"waveform has no vector {name!r} (has {', '.join(wave)})") from None


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), by linear
    interpolation between samples."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = value >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, direction, after=-math.inf, before=math.inf):
    found = crossings(time, value, level, direction)
    found = found[(found > after) & (found <= before)]
    return float(found[0]) if len(found) else None


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} s lies outside the waveform")
    return float(np.interp(when, time, value))
