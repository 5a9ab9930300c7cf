# ============================================================================
# sweep.py             pulse-width gain and linearity of a sensor sweep
# ============================================================================

from dataclasses import dataclass

from . import fit
from .conversion import conversions, ramp_slope
from .waveform import WaveformError, column, first_crossing, value_at

# mid-ramp window, as fractions of the trip point
SLOPE_LOW = 0.3
SLOPE_HIGH = 0.7


@dataclass
class Point:
    delta_c: float        # CS1 - CS2, F
    bench_c1: float       # capacitance the bench hangs on S1 (half plus stray), F
    bench_c2: float
    wave: dict


def static_trip_point(wave, vdd, node_in="v(s1)", node_out="v(vo1)"):
    """Input voltage at the first rising output edge of a trigger on a slow ramp."""
    time = column(wave, "time")
    when = first_crossing(time, column(wave, node_out), vdd / 2, +1)
    if when is None:
        raise WaveformError("the trip-point trigger never switched")
    return value_at(time, column(wave, node_in), when)


def measure_point(point, vdd, utp):
    """Pulse width and the two mid-ramp slopes of the last whole conversion
    that follows a self-reset."""
    found = conversions(point.wave, vdd)
    if not found:
        raise WaveformError(f"no whole conversion after a reset at dC = {point.delta_c:g} F")
    last = found[-1]
    low, high = SLOPE_LOW * utp, SLOPE_HIGH * utp
    slope1 = ramp_slope(point.wave, "v(s1)", last.start, last.edge1, low, high)
    slope2 = ramp_slope(point.wave, "v(s2)", last.start, last.edge2, low, high)
    return last, slope1, slope2


def analyse(points, utp, vdd):
    """Gain error against UTP / IC and INL over the sweep.

    IC is the inverse slope of 1/(mid-ramp slope) fitted against the bench
    capacitance of both nodes over every point, so the macro's own node
    capacitance falls into the intercept."""
    if len(points) < 3:
        raise WaveformError("a sweep needs three or more points")

    capacitance, inverse_slope, delta, pulse = [], [], [], []
    for point in points:
        last, slope1, slope2 = measure_point(point, vdd, utp)
        capacitance += [point.bench_c1, point.bench_c2]
        inverse_slope += [1 / slope1, 1 / slope2]
        delta.append(point.delta_c)
        pulse.append(last.pulse)

    per_ic, parasitic = fit.line(capacitance, inverse_slope)
    ic = 1 / per_ic
    expected = utp / ic
    gain, _ = fit.line(delta, pulse)

    full = max(range(len(points)), key=lambda index: abs(delta[index]))
    return {
        "gain_error_pct": fit.gain_error_pct(gain, expected),
        "inl_pct": fit.inl_pct(delta, pulse, pulse[full]),
        "ic_ua": ic * 1e6,
        "utp_v": utp,
        "node_extra_pf": parasitic * ic * 1e12,
        "gain_ns_per_ff": gain * 1e-6,
        "pulses": pulse,
        "deltas": delta,
    }
