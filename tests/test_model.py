# ============================================================================
# test_model.py        conversion model and model bench known answers
# ============================================================================

import math

import numpy as np
import pytest

from pwcdc.model import CLOCK, Model
from pwcdc.modelbench import cycle_times, ramp_currents
from pwcdc.conversion import conversions
from pwcdc.waveform import WaveformError
from synth import HOLD, LATCH_DELAY, LTP, TAU, ideal_run

FREQ = np.logspace(0, 10, 201)
BOLTZMANN = 1.380649e-23


def white(density):
    return FREQ, np.full_like(FREQ, density)


def simple(**changes):
    """1 uA, 1 V and no extra node capacitance, so the gain is 1 ns/fF."""
    fields = dict(ic1=1e-6, ic2=1e-6, utp=1.0, delay=50e-9, c_extra=0.0, hold=300e-9,
                  latch=10e-9, kelvin=0.0)
    fields.update(changes)
    return Model(**fields)


# ----------------------------------------------------------------------------
# Ramps, gain and offset
# ----------------------------------------------------------------------------

def test_ramp_times():
    model = simple(ic2=0.5e-6, c_extra=0.3e-12)
    t1, t2 = model.ramp_times(1.2e-12, 0.8e-12)
    assert t1 == pytest.approx(1.5e-12 / 1e-6 + 50e-9)
    assert t2 == pytest.approx(1.1e-12 / 0.5e-6 + 50e-9)


def test_gain_with_unequal_currents():
    model = simple(ic1=1e-6, ic2=0.8e-6)
    assert model.gain() == pytest.approx(0.5 * (1 / 1e-6 + 1 / 0.8e-6))


@pytest.mark.parametrize("ic1, ic2, expected_ff", [(1.01e-6, 1e-6, 12.9353), (1e-6, 1.01e-6, -12.9353)])
def test_offset_from_current_mismatch(ic1, ic2, expected_ff):
    # channel 1 faster needs more capacitance on S1 to tie the edges
    model = simple(ic1=ic1, ic2=ic2, c_extra=0.3e-12)
    offset = model.offset()
    assert offset * 1e15 == pytest.approx(expected_ff, rel=1e-4)
    t1, t2 = model.ramp_times(1e-12 + offset / 2, 1e-12 - offset / 2)
    assert t1 == pytest.approx(t2, rel=1e-12)


def test_dac_code_moves_offset_by_two_units():
    model = simple(c_extra=0.3e-12, dac_unit=1e-9)
    step = model.at_code(17).offset() - model.at_code(16).offset()
    # 2 nA out of 1 uA on a 1.3 pF node
    assert step * 1e15 == pytest.approx(2.6, rel=1e-3)


def test_trip_point_split_sets_offset_sign():
    model = simple(utp_split=0.01)
    assert model.offset() < 0


# ----------------------------------------------------------------------------
# Noise of one conversion, computed by hand
# ----------------------------------------------------------------------------
# A 1 pF half ramps for 1.05 us including the 50 ns delay. White differential
# source noise of 1 pA/rtHz gives a charge variance S T / 2 = 5.25e-31 C^2, so
# 0.72457 ns or fF. 10 nV/rtHz at each trigger over 1 Hz to 10 MHz gives
# 31.62 uV, 0.03162 fF a channel. kT/C at 300 K on 1 pF is 64.36 uV,
# 0.06436 fF a channel.

@pytest.mark.parametrize("source, trigger, kelvin, expected_ff", [
    (1e-12, None, 0.0, 0.72457),
    (None, 1e-8, 0.0, 0.044721),
    (None, None, 300.0, 0.091016),
    (1e-12, 1e-8, 300.0, 0.73163),
])
def test_noise_by_hand(source, trigger, kelvin, expected_ff):
    model = simple(source_noise=white(source) if source else None,
                   trigger_noise=white(trigger) if trigger else None, kelvin=kelvin)
    assert model.noise_ff(1e-12, 1e-12) == pytest.approx(expected_ff, rel=0.01)


def test_jitter_matches_noise_figure():
    model = simple(source_noise=white(1e-12), trigger_noise=white(1e-8), kelvin=300.0)
    rng = np.random.default_rng(7)
    pairs = [model.jitter(1e-12, 1e-12, 100, rng) for _ in range(40)]
    spread = np.std([first - second for first, second in pairs]) / model.gain() * 1e15
    assert spread == pytest.approx(model.noise_ff(1e-12, 1e-12), rel=0.05)


def test_flicker_correlates_conversions():
    flicker = (FREQ, np.sqrt(1e-24 + 1e-20 / FREQ))
    model = simple(source_noise=flicker)
    covariance = model._flicker_covariance(1.05e-6, 1.4e-6, 8)
    assert 0 < covariance[1] < covariance[0]
    assert np.all(np.diff(covariance[1:]) < 0)
    assert simple(source_noise=white(1e-12))._flicker_covariance(1.05e-6, 1.4e-6, 8)[1:] == \
        pytest.approx(np.zeros(7), abs=1e-3 * 5.25e-31)


# ----------------------------------------------------------------------------
# Quantization with the clock phase carried over
# ----------------------------------------------------------------------------

# a pulse of 5.37 clocks, so the edges fall at different clock phases
C1 = 1.0537e-12
C2 = 0.9463e-12


def locked(clocks, fraction):
    """A model whose period is clocks + fraction clocks."""
    model = simple()
    longest = max(model.ramp_times(C1, C2))
    return simple(hold=(clocks + fraction) * CLOCK - longest)


def worst_error(model, phases=16):
    errors = []
    for phase in np.arange(phases) * CLOCK / phases:
        n1, n2 = model.reading(C1, C2, phase=phase)
        errors.append(model.reading_error_ff(C1, C2, n1, n2))
    return max(abs(error) for error in errors)


def fresh_phase_sigma(model):
    """What a model drawing a fresh phase each conversion predicts: each edge
    errs by a uniform count, independently."""
    counts = math.sqrt(64 * 2 / 12)
    t1, t2 = model.ramp_times(C1, C2)
    total = 64 * (t1 + t2) / CLOCK
    return counts / total / model.ratio_slope(C1, C2) * 1e15


def test_period_of_whole_clocks_locks():
    model = locked(120, 0.0)
    assert model.period(C1, C2) == pytest.approx(120 * CLOCK)
    assert worst_error(model) > 5 * fresh_phase_sigma(model)


def test_walking_phase_averages():
    model = locked(120, (math.sqrt(5) - 1) / 2)
    assert worst_error(model) < 2 * fresh_phase_sigma(model)


def test_reading_needs_counts():
    with pytest.raises(ValueError):
        simple().reading_error_ff(1e-12, 1e-12, 0, 0)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"ic1": -1e-6},
    {"c_extra": -2e-12},
])
def test_impossible_ramp_fails(changes):
    with pytest.raises(ValueError):
        simple(**changes).ramp_times(1e-12, 1e-12)


@pytest.mark.parametrize("spectrum", [
    (FREQ, np.concatenate([np.full(200, 1e-12), [np.nan]])),
    (FREQ[::-1], np.full(201, 1e-12)),
])
def test_garbled_spectrum_fails(spectrum):
    with pytest.raises(ValueError):
        simple(source_noise=spectrum).noise_ff()


def test_hold_shorter_than_latch_fails():
    with pytest.raises(ValueError):
        simple(hold=5e-9).conversions(1e-12, 1e-12, 3)


# ----------------------------------------------------------------------------
# Bench measurements on ideal waveforms
# ----------------------------------------------------------------------------

def test_cycle_times():
    wave = ideal_run(1.3e-12, 1.2e-12, 0.75e-6, 1.2, 1.8, conversions=2)
    first = conversions(wave, 1.8, from_start=True)[0]
    latch, hold = cycle_times(first, wave, 1.8)
    assert latch == pytest.approx(LATCH_DELAY, abs=1.5e-9)
    assert hold == pytest.approx(LATCH_DELAY + TAU * math.log(1.2 / LTP) + HOLD, abs=1.5e-9)


def test_cycle_times_need_the_reset():
    wave = ideal_run(1.3e-12, 1.2e-12, 0.75e-6, 1.2, 1.8, conversions=1)
    first = conversions(wave, 1.8, from_start=True)[0]
    cut = wave["time"] < first.end + 100e-9
    with pytest.raises(WaveformError):
        cycle_times(first, {name: values[cut] for name, values in wave.items()}, 1.8)


@pytest.mark.parametrize("ic1, ic2", [(0.75e-6, 0.70e-6), (0.70e-6, 0.75e-6)])
def test_ramp_currents_from_slopes(ic1, ic2):
    runs = {}
    for g in (-2, 0, 2):
        bench1 = 1e-12 + g * 0.1e-12 + 0.25e-12
        bench2 = 1e-12 - g * 0.1e-12 + 0.25e-12
        # equal currents in the waveform, scaled per node to plant ic1 and ic2
        wave = ideal_run((bench1 + 0.06e-12) * 1e-6 / ic1, (bench2 + 0.04e-12) * 1e-6 / ic2,
                         1e-6, 1.2, 1.8, conversions=1)
        runs[g] = (conversions(wave, 1.8, from_start=True)[0], wave)
    (found1, extra1), (found2, extra2) = ramp_currents(runs, 1.2)
    assert found1 == pytest.approx(ic1, rel=1e-3)
    assert found2 == pytest.approx(ic2, rel=1e-3)
    assert extra1 == pytest.approx(0.31e-12, rel=1e-2)
    assert extra2 == pytest.approx(0.29e-12, rel=1e-2)
