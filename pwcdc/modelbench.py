# ============================================================================
# modelbench.py        model built from the blocks and held against them
# ============================================================================

import math
import os
from pathlib import Path

import numpy as np

from . import fit
from .conversion import conversions, ramp_slope
from .model import DITHER_CODES, FULL_SCALE, REST, Model, counter_codes
from .ngspice import Session, SimulationError
from .noisebench import source_noise, trigger_noise
from .single import ROOT, TUMBLE, Converter
from .sweep import SLOPE_HIGH, SLOPE_LOW
from .waveform import WaveformError, column, crossings, first_crossing, read_wrdata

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

HOLD_DECK = """* pwcdc_reset alone at every DTH code
.include {header}
.include {netlist}
.param dth=0
.include {root}/benches/hold_fixture.spice
.save v(vo2) v(rst)
.end
"""
HOLD_RUN = "tran 1n 9u 0 2n"
HELD_CONVERSION = 2                 # the fixture's conversion that holds at code dth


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


def fixture_hold(wave, vdd, conversion=HELD_CONVERSION):
    """The hold fixture's hold of one conversion: the RST fall less the
    VO2 fall before it, which clears the latch."""
    time = column(wave, "time")
    vo2 = crossings(time, column(wave, "v(vo2)"), vdd / 2, -1)
    if len(vo2) < conversion:
        raise WaveformError(f"hold run: {len(vo2)} VO2 falls, conversion {conversion} needs its own")
    cleared = float(vo2[conversion - 1])
    following = float(vo2[conversion]) if len(vo2) > conversion else math.inf
    rst = first_crossing(time, column(wave, "v(rst)"), vdd / 2, -1, after=cleared, before=following)
    if rst is None:
        raise WaveformError(f"hold run: RST does not fall after VO2 in conversion {conversion}")
    return rst - cleared


def reset_holds(folder, vdd):
    """Hold of pwcdc_reset alone at every DTH code, s."""
    deck = folder / "hold.sp"
    deck.write_text(HOLD_DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                     netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    holds = []
    with Session(deck, folder, "hold_session.log") as session:
        for code in range(DITHER_CODES):
            session.command(f"alterparam dth={code}", "reset", HOLD_RUN,
                            f"wrdata hold_{code}.data v(vo2) v(rst)")
            holds.append(fixture_hold(read_wrdata(folder / f"hold_{code}.data"), vdd))
    return holds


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


def worst_point(errors, seed, centred=False):
    """Largest rms of errors(delta, trials, rng) over a sweep of the full
    scale, screened with few trials and the worst points confirmed with
    many: (rms, CS1 - CS2, mean error) of the worst. Centred, the rms is
    taken about the mean error of each point."""
    def spread(values):
        values = np.asarray(values) - (np.mean(values) if centred else 0.0)
        return float(np.sqrt(np.mean(np.square(values))))

    deltas = np.arange(-FULL_SCALE, FULL_SCALE + SWEEP_STEP / 2, SWEEP_STEP)
    rng = np.random.default_rng(seed)
    screened = [(spread(errors(delta, SCREEN_TRIALS, rng)), delta) for delta in deltas]
    rng = np.random.default_rng(seed + 1)
    worst = None
    for _, delta in sorted(screened, reverse=True)[:WORST_POINTS]:
        found = errors(delta, CONFIRM_TRIALS, rng)
        if worst is None or spread(found) > worst[0]:
            worst = (spread(found), float(delta), float(np.mean(found)))
    return worst


def reading_noise(model, sequence=None, centred=False):
    return worst_point(lambda delta, trials, rng:
                       model.reading_errors_ff(REST + delta / 2, REST - delta / 2, trials, rng,
                                               sequence=sequence), SEED, centred)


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
    alone = reset_holds(folder, vdd)

    model = Model(ic1=ic1, ic2=ic2, utp=utp, delay=float(np.mean(delays)),
                  c_extra=(extra1 + extra2) / 2, hold=hold, latch=latch,
                  dither_steps=tuple(float(step) for step in np.diff(alone)),
                  source_noise=(source["frequency"], source["noise1.onoise_spectrum"]),
                  trigger_noise=(trigger["frequency"], trigger["noise1.inoise_spectrum"]),
                  kelvin=kelvin)
    return model, runs, held_ic, alone


def bench(converter):
    model, runs, held_ic, alone = build(converter)
    measured = transistor_gain(runs)
    predicted = model_gain(model)
    dithered, where, mean = reading_noise(model, counter_codes)
    undithered, where_undithered, mean_undithered = reading_noise(model)
    spread, where_spread, _ = reading_noise(model, counter_codes, centred=True)

    print("figures from the whole macro with the extracted frontend; noise from .noise at "
          "fixed operating points, not a transient noise run")
    print(f"transistor gain {measured * 1e-6:.5f} ns/fF over {len(runs)} conversions after a self-reset, "
          f"model {predicted * 1e-6:.5f} ns/fF")
    print("hold at DTH 0 to 7 of pwcdc_reset alone " + " ".join(f"{hold * 1e9:.2f}" for hold in alone)
          + " ns; the model keeps its steps on the macro's hold at DTH 0")
    for name, value, point, error in (("dither on", dithered, where, mean),
                                      ("dither off", undithered, where_undithered, mean_undithered)):
        print(f"worst reading noise, both edges, {name}: {value:.3f} fF rms at CS1 - CS2 = {point * 1e15:+.1f} fF "
              f"(mean error {error:+.3f} fF), period at DTH 0 "
              f"{model.period(REST + point / 2, REST - point / 2) * 1e9:.2f} ns")
    print(f"worst reading spread about its own mean, dither on: {spread:.3f} fF rms at CS1 - CS2 = "
          f"{where_spread * 1e15:+.1f} fF")
    figures = {
        "gain_agreement_pct": fit.gain_error_pct(predicted, measured),
        "noise_reading_ff": dithered,
        "noise_reading_trials": CONFIRM_TRIALS,
        "noise_reading_sigma_ff": dithered / math.sqrt(2 * CONFIRM_TRIALS),
        "noise_reading_mean_ff": mean,
        "noise_reading_spread_ff": spread,
        "noise_reading_undithered_ff": undithered,
        "noise_ff": model.noise_ff(),
        "offset_ff": model.offset() * 1e15,
        "ic1_ua": model.ic1 * 1e6,
        "ic2_ua": model.ic2 * 1e6,
        "held_ic_ua": held_ic * 1e6,
        "utp_v": model.utp,
        "delay_ns": model.delay * 1e9,
        "c_extra_pf": model.c_extra * 1e12,
        "latch_ns": model.latch * 1e9,
        "period_rest_us": model.period(REST, REST) * 1e6,
    }
    holds = model.holds()
    for code, hold in enumerate(holds):
        figures[f"hold_dth{code}_ns"] = hold * 1e9
    figures["dither_span_ns"] = (max(holds) - min(holds)) * 1e9
    show(figures)
