# ============================================================================
# synth.py             ideal conversion waveforms with known answers
# ============================================================================

import numpy as np

LATCH_DELAY = 20e-9
TAU = 10e-9
LTP = 0.5
HOLD = 250e-9
STEP = 1e-9


def ideal_run(c1, c2, ic, utp, vdd, conversions=3, gain=1.0, start_low=True, dc_start=0.5e-6):
    """Both nodes ramp at ic / c from 0 V to utp, the triggers rise there, RST
    rises after both and holds for HOLD after both triggers have fallen.

    gain scales the ramp times without touching the slopes (the nodes ramp on
    to gain * utp), to plant a known gain error. The run begins with RST low at time zero when start_low is
    set, else with RST high until dc_start."""
    pieces = []
    t = 0.0
    if not start_low:
        grid = np.arange(0, dc_start, STEP)
        pieces.append((grid, np.zeros_like(grid), np.zeros_like(grid),
                       np.zeros_like(grid), np.zeros_like(grid), np.full_like(grid, vdd)))
        t = dc_start

    for _ in range(conversions):
        width1 = gain * c1 * utp / ic
        width2 = gain * c2 * utp / ic
        ramp_end = max(width1, width2)
        rst_rise = ramp_end + LATCH_DELAY
        fall1 = rst_rise + TAU * np.log(utp / LTP)
        rst_fall = fall1 + HOLD
        grid = np.arange(0, rst_fall, STEP)

        def node(c, width):
            top = ic * width / c
            ramp = np.minimum(ic * grid / c, top)
            return np.where(grid < rst_rise, ramp, top * np.exp(-(grid - rst_rise) / TAU))

        s1, s2 = node(c1, width1), node(c2, width2)
        vo1 = np.where((grid >= width1) & (grid < fall1), vdd, 0.0)
        vo2 = np.where((grid >= width2) & (grid < fall1), vdd, 0.0)
        rst = np.where(grid >= rst_rise, vdd, 0.0)
        pieces.append((grid + t, s1, s2, vo1, vo2, rst))
        t += rst_fall

    columns = [np.concatenate(parts) for parts in zip(*pieces)]
    names = ["time", "v(s1)", "v(s2)", "v(vo1)", "v(vo2)", "v(rst)"]
    return dict(zip(names, columns))


def power_up(first, vdd, ic, utp, release=10e-6, latch_set=False, s1=None, conversions=4):
    """A supply ramp to release with RST high until the first conversion
    starts at first. The latch reads set up to the release when latch_set is
    given, and S1 sits at s1 volts up to the release when s1 is given."""
    wave = ideal_run(1.3e-12, 1.3e-12, ic, utp, vdd, conversions=conversions,
                     start_low=False, dc_start=first)
    time = wave["time"]
    held = time <= release
    wave["v(vdd)"] = vdd * np.minimum(time / release, 1.0)
    wave["v(xdut.xrst.latch)"] = np.where(held & latch_set, vdd, 0.0)
    wave["v(xdut.xrst.latch_n)"] = vdd - wave["v(xdut.xrst.latch)"]
    if s1 is not None:
        wave["v(s1)"] = np.where(held, s1, wave["v(s1)"])
    return wave


def slow_ramp(utp, vdd, stop=1e-3, points=2001):
    time = np.linspace(0, stop, points)
    ramp = vdd * time / stop
    return {"time": time, "v(s1)": ramp, "v(vo1)": np.where(ramp >= utp, vdd, 0.0)}


def write_wrdata(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    with open(path, "w") as out:
        out.write(" " + "  ".join(names) + "\n")
        for row in rows:
            out.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")
