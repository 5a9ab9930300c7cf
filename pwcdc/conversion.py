# ============================================================================
# conversion.py        conversion edges, ramp times and ramp slopes
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, column, crossings, first_crossing


@dataclass
class Conversion:
    start: float          # RST falling edge, or the start of the run
    edge1: float          # VO1 rising edge
    edge2: float          # VO2 rising edge
    end: float            # next RST rising edge, or None

    @property
    def width1(self):
        return self.edge1 - self.start

    @property
    def width2(self):
        return self.edge2 - self.start

    @property
    def pulse(self):
        return self.edge1 - self.edge2


def conversions(wave, vdd, from_start=False, strict=True):
    """Whole conversions in a run, in order.

    A conversion starts at an RST falling edge (or at time zero with
    from_start, for runs whose operating point holds both nodes low) and holds
    both trigger rising edges before the next RST rising edge. With strict
    set, an RST rise that comes before both trigger edges is an error, since
    the latch must wait for both triggers."""
    time = column(wave, "time")
    half = vdd / 2
    rst = column(wave, "v(rst)")
    vo1 = column(wave, "v(vo1)")
    vo2 = column(wave, "v(vo2)")

    starts = list(crossings(time, rst, half, -1))
    if from_start:
        if rst[0] >= half or vo1[0] >= half or vo2[0] >= half:
            raise WaveformError("run does not start with RST and both triggers low")
        starts.insert(0, float(time[0]))
    rises = crossings(time, rst, half, +1)

    found = []
    for start in starts:
        later = rises[rises > start]
        end = float(later[0]) if len(later) else None
        limit = end if end is not None else time[-1]
        edge1 = first_crossing(time, vo1, half, +1, after=start, before=limit)
        edge2 = first_crossing(time, vo2, half, +1, after=start, before=limit)
        if edge1 is None or edge2 is None:
            if strict and end is not None:
                raise WaveformError(f"RST rose at {end:g} s before both trigger edges")
            continue
        found.append(Conversion(start, edge1, edge2, end))
    return found


def ramp_slope(wave, node, start, stop, low, high):
    """Least-squares slope in V/s of a node between the levels low and high,
    within the window start to stop."""
    time = column(wave, "time")
    value = column(wave, node)
    keep = (time >= start) & (time <= stop) & (value >= low) & (value <= high)
    if np.count_nonzero(keep) < 4:
        raise WaveformError(f"{node}: fewer than four samples between {low:g} and {high:g} V")
    slope, _ = np.polyfit(time[keep], value[keep], 1)
    if slope <= 0:
        raise WaveformError(f"{node}: ramp is not rising")
    return float(slope)
