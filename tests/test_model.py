# ============================================================================
# test_model.py        conversion model and model bench known answers
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from pwcdc.counting import dither_codes, lfsr_step
from pwcdc.model import CLOCK, READING, REST, Model, counter_codes, independent_codes
from pwcdc.modelbench import cycle_times, fixture_hold, ramp_currents, worst_point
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


# 100 fF against a 15 fF bottom plate: 100^2 / 115 = 86.9565 fF onto CS1
def test_self_test_step_reads_as_series_capacitance():
    low = simple(c_extra=0.3e-12, cst=100e-15, cbp=15e-15)
    high = low.at_self_test(True)
    assert low.self_test_step() * 1e15 == pytest.approx(86.9565, rel=1e-5)
    before = np.subtract(*low.ramp_times(REST, REST))
    after = np.subtract(*high.ramp_times(REST, REST))
    assert (after - before) / low.gain() * 1e15 == pytest.approx(86.9565, rel=1e-5)


def test_self_test_low_leaves_both_nodes():
    plain = simple(c_extra=0.3e-12)
    low = replace(plain, cst=100e-15, cbp=15e-15)
    assert low.ramp_times(1.1e-12, 0.9e-12) == plain.ramp_times(1.1e-12, 0.9e-12)


def test_self_test_step_moves_channel_1_only():
    high = simple(cst=100e-15, cbp=15e-15, self_test=True)
    t1, t2 = high.ramp_times(REST, REST)
    assert t1 - t2 > 0
    assert t2 == pytest.approx(REST / 1e-6 + 50e-9)


def test_negative_bottom_plate_fails():
    with pytest.raises(ValueError):
        simple(cst=100e-15, cbp=-15e-15).self_test_step()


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
    errs by a uniform count of half a clock, independently."""
    counts = math.sqrt(64 * 2 / 12)
    t1, t2 = model.ramp_times(C1, C2)
    total = 64 * (t1 + t2) / (CLOCK / 2)
    return counts / total / model.ratio_slope(C1, C2) * 1e15


def test_period_of_whole_clocks_locks():
    model = locked(120, 0.0)
    assert model.period(C1, C2) == pytest.approx(120 * CLOCK)
    assert worst_error(model) > 5 * fresh_phase_sigma(model)


def test_period_of_half_clocks_locks_on_both_edges():
    model = locked(120, 0.5)
    assert worst_error(model) > 5 * fresh_phase_sigma(model)


def test_walking_phase_averages():
    model = locked(120, (math.sqrt(5) - 1) / 2)
    assert worst_error(model) < 2 * fresh_phase_sigma(model)


def test_counts_are_half_clocks():
    model = simple()
    n1, n2 = model.reading(C1, C2, phase=0.37 * CLOCK)
    t1, t2 = model.ramp_times(C1, C2)
    assert n1 == pytest.approx(READING * t1 / (CLOCK / 2), abs=READING)
    assert n2 == pytest.approx(READING * t2 / (CLOCK / 2), abs=READING)


def test_duty_sets_the_falling_samples():
    # Over 120.5 clocks a 50% duty puts every conversion's samples on the
    # same two phases, a 25% duty on four.
    model = locked(120, 0.5)
    assert worst_error(model) > 1.5 * worst_error(replace(model, duty=0.25))


# ----------------------------------------------------------------------------
# Hold dither
# ----------------------------------------------------------------------------
# Holds from three bit weights, in ns
SPAN_20NS = (3.0, 6.5, 10.5)      # the span of the shortest corner, two counting steps


def steps_of(weights):
    holds = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(8)]
    return tuple(np.diff(holds) * 1e-9)


def once_shifted_codes(count, rng):
    """Three adjacent bits of an LFSR that shifts once a conversion."""
    state = int(rng.integers(1, 1 << 16))
    codes = []
    for _ in range(count):
        state = lfsr_step(state)
        codes.append(state & 7)
    return codes


def locked_noise(model, sequence, trials, seed=11):
    return model.reading_noise_ff(C1, C2, trials, np.random.default_rng(seed), sequence=sequence)


def test_holds_from_steps():
    model = simple(dither_steps=steps_of((5.0, 11.0, 18.0)))
    holds = np.array(model.holds()) - model.hold
    assert holds * 1e9 == pytest.approx([0, 5, 11, 16, 18, 23, 29, 34])


@pytest.mark.parametrize("codes, held", [((7, 0, 0), 7), ((0, 7, 0), 0)])
def test_hold_after_a_conversion_takes_its_code(codes, held):
    model = simple(dither_steps=steps_of((5.0, 11.0, 18.0)))
    found = model.conversions(C1, C2, 3, codes=codes)
    later = max(found[0][1], found[0][2])
    assert found[1][0] - later == pytest.approx(model.holds()[held], rel=1e-12)


def test_counter_codes_replay_the_lfsr():
    state = int(np.random.default_rng(5).integers(1, 1 << 16))
    expected = []
    for _ in range(12):
        for _ in range(3):
            state = lfsr_step(state)
        expected.append(state & 7)
    assert list(counter_codes(12, np.random.default_rng(5))) == expected


def test_lattice_dither_reads_worse_than_built_weights():
    # a period of whole clocks, where an undithered reading locks
    built = replace(locked(120, 0.0), dither_steps=Model.typical().dither_steps)
    lattice = replace(built, dither_steps=(5e-9,) * 7)
    assert locked_noise(lattice, counter_codes, 200) > 2 * locked_noise(built, counter_codes, 200)


# At 400 trials an rms carries a standard error of 3.5%, so 15% between two
# of them is three standard errors.
SEQUENCE_TOLERANCE = 0.15


@pytest.mark.parametrize("steps", [steps_of(SPAN_20NS),
                                   tuple(np.array(Model.typical().dither_steps) * 20e-9
                                         / sum(Model.typical().dither_steps))],
                         ids=["weights 3, 6.5, 10.5 ns", "built weights scaled to 20 ns"])
def test_counter_sequence_reads_like_independent_draws(steps):
    model = replace(locked(120, 0.0), dither_steps=steps)
    independent = locked_noise(model, independent_codes, 400)
    assert locked_noise(model, counter_codes, 400) == pytest.approx(independent, rel=SEQUENCE_TOLERANCE)
    # three adjacent bits of a once-shifted LFSR fall back onto a lattice
    assert locked_noise(model, once_shifted_codes, 400) > 2 * independent


# worst point of both edges without dither on the typical model, `make dither`
ZERO_SPAN_POINT = 87.0e-15
ZERO_SPAN_NOISE = 1.09


def test_zero_span_reads_as_the_undithered_counter():
    model = replace(Model.typical(), dither_steps=(0.0,) * 7)
    cs1, cs2 = REST + ZERO_SPAN_POINT / 2, REST - ZERO_SPAN_POINT / 2
    for seed in range(4):
        phase = (0.1 + 0.2 * seed) * CLOCK
        undithered = model.reading(cs1, cs2, phase=phase, rng=np.random.default_rng(seed))
        dithered = model.reading(cs1, cs2, phase=phase, rng=np.random.default_rng(seed),
                                 codes=dither_codes(READING + 3, 0xACE1 + seed))
        assert dithered == undithered
    noise = model.reading_noise_ff(cs1, cs2, 64, np.random.default_rng(3),
                                   sequence=lambda count, rng: dither_codes(count))
    assert noise == pytest.approx(ZERO_SPAN_NOISE, rel=0.25)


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


@pytest.mark.parametrize("steps, codes", [
    ((), (0, 1, 0)),                            # no dither steps
    ((1e-9,) * 6, (0, 0, 0)),                   # six steps
    ((1e-9,) * 7, (0, 8, 0)),                   # code out of range
    ((1e-9,) * 7, (0, 1)),                      # a code short
    ((1e-9, math.nan) + (1e-9,) * 5, (0, 0, 0)),
])
def test_bad_dither_fails(steps, codes):
    with pytest.raises(ValueError):
        simple(dither_steps=steps).conversions(1e-12, 1e-12, 3, codes=codes)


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


# ----------------------------------------------------------------------------
# Hold of pwcdc_reset alone
# ----------------------------------------------------------------------------

def hold_wave(vo2_falls, rst_falls, vdd=1.8, stop=9e-6, step=0.1e-9):
    """VO2 high for 40 ns before each of its falls and RST high from 20 ns
    after each VO2 rise to each of its falls, 1 ns edges."""
    time = np.arange(0, stop, step)

    def pulses(edges):
        level = np.zeros_like(time)
        for rise, fall in edges:
            level = np.maximum(level, np.clip(np.minimum(time - rise, fall - time) / 1e-9, 0, 1))
        return vdd * level

    vo2 = pulses([(fall - 40e-9, fall) for fall in vo2_falls])
    rst = pulses([(vo2_fall - 20e-9, rst_fall) for vo2_fall, rst_fall in zip(vo2_falls, rst_falls)])
    return {"time": time, "v(vo2)": vo2, "v(rst)": rst}


@pytest.mark.parametrize("holds", [(270e-9, 290e-9, 280e-9), (290e-9, 270e-9, 300e-9)])
def test_fixture_hold_of_the_second_conversion(holds):
    vo2 = (2.1e-6, 5.1e-6, 8.1e-6)
    wave = hold_wave(vo2, [fall + hold for fall, hold in zip(vo2, holds)])
    assert fixture_hold(wave, 1.8) == pytest.approx(holds[1], abs=0.05e-9)


def test_fixture_hold_needs_its_rst_fall():
    vo2 = (2.1e-6, 5.1e-6, 8.1e-6)
    wave = hold_wave(vo2, [2.4e-6, 5.4e-6, 8.4e-6])
    cut = wave["time"] < 5.2e-6
    with pytest.raises(WaveformError):
        fixture_hold({name: values[cut] for name, values in wave.items()}, 1.8)
    with pytest.raises(WaveformError):
        fixture_hold(hold_wave(vo2[:1], [2.4e-6]), 1.8)


# ----------------------------------------------------------------------------
# Worst point of a sweep
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("where", [-0.3e-12, 0.25e-12])
def test_worst_point_finds_the_planted_point(where):
    def errors(delta, trials, rng):
        level = 3.0 if abs(delta - where) < 1e-16 else 1.0
        return level * np.where(np.arange(trials) % 2, 1.0, -1.0) + 0.5

    value, delta, mean = worst_point(errors, 1)
    assert delta == pytest.approx(where, abs=1e-18)
    assert value == pytest.approx(math.sqrt(3.0 ** 2 + 0.5 ** 2))
    assert mean == pytest.approx(0.5)
    assert worst_point(errors, 1, centred=True)[0] == pytest.approx(3.0)
