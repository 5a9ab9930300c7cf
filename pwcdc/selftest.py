# ============================================================================
# selftest.py          self-test step and mid-ramp change figures
# ============================================================================

from pathlib import Path

from .conversion import conversions
from .single import TUMBLE
from .waveform import WaveformError, column, crossings, read_wrdata

NORMAL_FF = 1.0            # a conversion this close to its static value is normal

# Run files and the conversions that each must hold from the start. The
# first conversion from the operating point differs from the later ones, so
# the rest runs hold one of each.
RUNS = {
    "low": ("selftest_low.data", 2),
    "high": ("selftest_high.data", 2),
    "up": ("selftest_up.data", 1),
    "down": ("selftest_down.data", 1),
}
CHANGE_RUN = "selftest_change.data"


# ----------------------------------------------------------------------------
# Static runs
# ----------------------------------------------------------------------------

def pulses(path, vdd, count):
    """Pulse widths t1 - t2 of the first count conversions from time zero, s."""
    found = conversions(read_wrdata(path), vdd, from_start=True)
    if not found or found[0].start != 0:
        raise WaveformError(f"{path}: no conversion from the start")
    if len(found) < count:
        raise WaveformError(f"{path}: {len(found)} conversions, expected {count}")
    return [conversion.pulse for conversion in found[:count]]


def step_figures(folder, vdd):
    """The step in CS1 - CS2 that ST high reads as on a later conversion,
    through the sensitivity of the +-1 g tumble in the same run. Returns the
    pulses of every run, first conversion first."""
    pulse = {name: pulses(folder / file, vdd, count) for name, (file, count) in RUNS.items()}
    sensitivity = (pulse["up"][0] - pulse["down"][0]) / (4 * TUMBLE)
    if sensitivity <= 0:
        raise WaveformError(f"the tumble reads a sensitivity of {sensitivity:g} s/F")
    step = (pulse["high"][-1] - pulse["low"][-1]) / sensitivity
    return pulse, sensitivity, step


# ----------------------------------------------------------------------------
# ST changed during a ramp
# ----------------------------------------------------------------------------

def change_figures(wave, vdd, low, high, sensitivity):
    """Conversions around one rise of ST. Each conversion is compared with
    the static pulse of the ST state at its start, the first conversion with
    the first of the static run and the others with its later one (low and
    high are those pulses in order). Counts the conversions off by more than
    NORMAL_FF, which should be the one that holds the change alone, and the
    error of the next one against the ST-high pulse. A run without a
    conversion after the change, or whose RST never rises after it (a
    lock-up), fails."""
    time = column(wave, "time")
    st = column(wave, "v(st)")
    rises = crossings(time, st, st.max() / 2, +1)
    if st.max() < vdd / 2 or len(rises) != 1:
        raise WaveformError(f"ST must rise exactly once, found {len(rises)} rises")
    change = float(rises[0])

    found = conversions(wave, vdd, from_start=True)
    if not found or found[0].start != 0:
        raise WaveformError("the change run has no conversion from the start")
    after = [c for c in found if c.start >= change]
    if not after:
        raise WaveformError(f"no conversion after ST rose at {change:g} s")
    if after[0].end is None:
        raise WaveformError(f"RST never rose after the conversion at {after[0].start:g} s")

    perturbed = 0
    for index, conversion in enumerate(found):
        static = high if conversion.start >= change else low
        expected = static[min(index, len(static) - 1)]
        if abs(conversion.pulse - expected) / sensitivity > NORMAL_FF * 1e-15:
            perturbed += 1
    next_error = (after[0].pulse - high[-1]) / sensitivity * 1e15
    return {"perturbed": perturbed, "after_change_ff": next_error}


def figures(folder, vdd):
    folder = Path(folder)
    pulse, sensitivity, step = step_figures(folder, vdd)
    changed = change_figures(read_wrdata(folder / CHANGE_RUN), vdd,
                             pulse["low"], pulse["high"], sensitivity)
    return {
        "step_ff": step * 1e15,
        "sensitivity_ns_per_ff": sensitivity * 1e-6,
        "pulse_low_ns": pulse["low"][-1] * 1e9,
        "first_shift_ff": (pulse["low"][0] - pulse["low"][-1]) / sensitivity * 1e15,
        **changed,
    }

