# ============================================================================
# modelbench.py        model built from the blocks and held against them
# ============================================================================

import os
from pathlib import Path

import numpy as np

from . import fit
from .conversion import conversions, ramp_slope
from .model import FULL_SCALE, REST, Model
from .ngspice import SimulationError
from .noisebench import source_noise, trigger_noise
from .single import TUMBLE, Converter
from .sweep import SLOPE_HIGH, SLOPE_LOW
from .waveform import WaveformError, column, crossings, first_crossing

STRAY = 0.25e-12
TILTS = (-2, 0, +2)                 # g, so CS1 - CS2 spans the full scale
RUN = 7.2e-6                        # two conversions and a reset at +2 g, every corner
LONG_RUN = 3 * RUN
VECTORS = ["v(s1)", "v(s2)", "v(vo1)", "v(vo2)", "v(rst)"]
SWEEP_STEP = 0.5e-15
SCREEN_TRIALS = 4
WORST_POINTS = 20
CONFIRM_TRIALS = 64
SEED = 20240611


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def tilt_runs(converter, vdd):
    """Per tilt, the first conversion after a self-reset, as in continuous
    conversion, and its waveform. The rest run also gives the conversion
    from 0 V at the start, whose end and next RST fall lie in the run."""
    runs = {}
    first = None
    for g in TILTS:
        params = {"otrim": 16, "rtrim": 8, "cs1": REST + g * TUMBLE, "cs2": REST - g * TUMBLE}

        # a ramp that stalls on its way to UTP is run again over a longer
        # window, so the figure shows it instead of a missing edge
        for stop in (RUN, LONG_RUN):
            wave = converter.session.tran(params, "10n", f"{stop:.4g}", VECTORS, f"model_{g:+d}g")
            found = conversions(wave, vdd)
            if found:
                break
        else:
            raise SimulationError(f"{g:+d} g: no whole conversion after a self-reset "
                                  f"within {LONG_RUN * 1e6:.1f} us")
        runs[g] = (found[0], wave)
        if g == 0:
            first = conversions(wave, vdd, from_start=True)[0]
    return runs, first


def cycle_times(conversion, wave, vdd):
    """Later trigger edge to RST rise, and to the next RST fall."""
    if conversion.end is None:
        raise WaveformError("rest run ends before RST rises")
    time = column(wave, "time")
    falls = crossings(time, column(wave, "v(rst)"), vdd / 2, -1)
    falls = falls[falls > conversion.end]
    if not len(falls):
        raise WaveformError("rest run ends before RST falls again")
    later = max(conversion.edge1, conversion.edge2)
    return conversion.end - later, float(falls[0]) - later


def trigger_delay(conversion, wave, utp):
    """Static trip point crossing to trigger edge on the real ramp, both channels."""
    time = column(wave, "time")
    delays = []
    for node, edge in (("v(s1)", conversion.edge1), ("v(s2)", conversion.edge2)):
        crossing = first_crossing(time, column(wave, node), utp, +1, after=conversion.start)
        if crossing is None or edge <= crossing:
            raise WaveformError(f"{node}: no trigger edge after the static trip point")
        delays.append(edge - crossing)
    return delays


def ramp_currents(runs, utp):
    """IC and the extra node capacitance of each channel from 1/(mid-ramp
    slope) against the bench capacitance over the tilt runs."""
    figures = []
    for channel, node in ((1, "v(s1)"), (2, "v(s2)")):
        bench, inverse = [], []
        for g, (conversion, wave) in runs.items():
            edge = conversion.edge1 if channel == 1 else conversion.edge2
            half = REST + (g if channel == 1 else -g) * TUMBLE
            slope = ramp_slope(wave, node, conversion.start, edge, SLOPE_LOW * utp, SLOPE_HIGH * utp)
            bench.append(half + STRAY)
            inverse.append(1 / slope)
        per_ic, intercept = fit.line(bench, inverse)
        ic = 1 / per_ic
        figures.append((ic, STRAY + intercept * ic))
    return figures


# ----------------------------------------------------------------------------
# Model and comparison
# ----------------------------------------------------------------------------

def delta_c(g):
    return 2 * g * TUMBLE


def transistor_gain(runs):
    deltas = [delta_c(g) for g in runs]
    pulses = [conversion.pulse for conversion, _ in runs.values()]
    return fit.line(deltas, pulses)[0]


def model_gain(model):
    deltas = [delta_c(g) for g in TILTS]
    pulses = []
    for delta in deltas:
        t1, t2 = model.ramp_times(REST + delta / 2, REST - delta / 2)
        pulses.append(t1 - t2)
    return fit.line(deltas, pulses)[0]


def worst_point(noise, seed):
    """Largest noise(delta, trials, rng) over a sweep of the full scale and
    its CS1 - CS2, screened with few trials and the worst points confirmed
    with many."""
    deltas = np.arange(-FULL_SCALE, FULL_SCALE + SWEEP_STEP / 2, SWEEP_STEP)
    rng = np.random.default_rng(seed)
    screened = [(noise(delta, SCREEN_TRIALS, rng), delta) for delta in deltas]
    rng = np.random.default_rng(seed + 1)
    worst = None
    for _, delta in sorted(screened, reverse=True)[:WORST_POINTS]:
        value = noise(delta, CONFIRM_TRIALS, rng)
        if worst is None or value > worst[0]:
            worst = (value, float(delta))
    return worst


def reading_noise(model):
    return worst_point(lambda delta, trials, rng:
                       model.reading_noise_ff(REST + delta / 2, REST - delta / 2, trials, rng), SEED)


def build(converter):
    folder = converter.folder
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    runs, first = tilt_runs(converter, vdd)
    utp, trigger = trigger_noise(folder, vdd, netlist)
    held_ic, source = source_noise(folder, utp / 2, vdd, netlist)
    rest, wave = runs[0]
    latch, hold = cycle_times(first, wave, vdd)
    delays = trigger_delay(rest, wave, utp)
    (ic1, extra1), (ic2, extra2) = ramp_currents(runs, utp)

    model = Model(ic1=ic1, ic2=ic2, utp=utp, delay=float(np.mean(delays)),
                  c_extra=(extra1 + extra2) / 2, hold=hold, latch=latch,
                  source_noise=(source["frequency"], source["noise1.onoise_spectrum"]),
                  trigger_noise=(trigger["frequency"], trigger["noise1.inoise_spectrum"]),
                  kelvin=kelvin)
    return model, runs, held_ic


def bench(converter):
    model, runs, held_ic = build(converter)
    measured = transistor_gain(runs)
    predicted = model_gain(model)
    worst, where = reading_noise(model)

    print("figures from the whole macro with the extracted frontend; noise from .noise at "
          "fixed operating points, not a transient noise run")
    print(f"transistor gain {measured * 1e-6:.5f} ns/fF over {len(runs)} conversions after a self-reset, "
          f"model {predicted * 1e-6:.5f} ns/fF")
    print(f"worst reading noise at CS1 - CS2 = {where * 1e15:+.1f} fF, "
          f"period {model.period(REST + where / 2, REST - where / 2) * 1e9:.2f} ns")
    show({
        "gain_agreement_pct": fit.gain_error_pct(predicted, measured),
        "noise_reading_ff": worst,
        "noise_ff": model.noise_ff(),
        "offset_ff": model.offset() * 1e15,
        "ic1_ua": model.ic1 * 1e6,
        "ic2_ua": model.ic2 * 1e6,
        "held_ic_ua": held_ic * 1e6,
        "utp_v": model.utp,
        "delay_ns": model.delay * 1e9,
        "c_extra_pf": model.c_extra * 1e12,
        "latch_ns": model.latch * 1e9,
        "hold_ns": model.hold * 1e9,
        "period_rest_us": model.period(REST, REST) * 1e6,
    })
