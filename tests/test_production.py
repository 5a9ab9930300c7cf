# ============================================================================
# test_production.py   production trim on test parts and on the model
# ============================================================================

from dataclasses import replace

import pytest

from pwcdc.model import CLOCK, MISMATCH_PER_RTRIM, REST, Model
from pwcdc.production import TUMBLE_FF, Production, counter_reading
from pwcdc.waveform import WaveformError, read_wrdata
from pwcdc.conversion import conversions


class Part:
    """A part whose reading is gain * (offset + dC) in fF, with an offset that
    falls 3 fF a code and moves with RTRIM."""

    def __init__(self, offset_at_zero=40.0, gain=1.6e-9, per_rtrim=0.0, scale=1.0, sign=1.0):
        self.offset_at_zero = offset_at_zero
        self.gain = gain
        self.per_rtrim = per_rtrim
        self.scale = scale
        self.sign = sign
        self.log = []

    def offset(self, rtrim, otrim):
        return self.offset_at_zero + self.per_rtrim * (rtrim - 8) - 3.0 * otrim

    def read(self, rtrim, otrim, g):
        self.log.append((rtrim, otrim, g))
        tilt = self.sign * self.scale * TUMBLE_FF * g
        return self.gain * (self.offset(rtrim, otrim) + tilt)


@pytest.mark.parametrize("untrimmed", [-40.0, -7.4, 0.0, 1.4, 22.0, 45.0])
def test_search_lands_on_the_nearest_code(untrimmed):
    part = Part(offset_at_zero=untrimmed + 15.5 * 3.0)
    result = Production(part.read).run(8)
    best = min(range(32), key=lambda code: abs(part.offset(8, code)))
    assert result.otrim == best
    assert result.offset_ff == pytest.approx(part.offset(8, best))
    assert result.sensitivity == pytest.approx(1.6e-9)


def test_search_comes_before_the_tumble():
    part = Part()
    result = Production(part.read).run(8)
    tilts = [g for _, _, g in part.log]
    assert tilts[-2:] == [+1.0, -1.0]
    assert all(g == 0.0 for g in tilts[:-2])
    assert all(otrim == result.otrim for _, otrim, _ in part.log[-2:])


def test_rtrim_change_searches_again():
    part = Part(per_rtrim=1.2)
    production = Production(part.read)
    first = production.run(8)
    production.set_rtrim(0)
    with pytest.raises(RuntimeError):
        production.offset_ff(first.otrim)
    before = len(part.log)
    second = production.run(0)
    assert abs(second.offset_ff) <= 1.5
    assert second.otrim != first.otrim
    assert len(part.log) - before >= 7
    assert all(rtrim == 0 for rtrim, _, _ in part.log[before:])


def test_search_needs_rtrim_first():
    with pytest.raises(RuntimeError):
        Production(Part().read).search_otrim()


def test_tumble_scale_is_read():
    # a part whose tumble moves twice as far reads twice the sensitivity,
    # so its offset in fF halves; a procedure that assumed the scale would not
    right = Production(Part(offset_at_zero=46.6).read).run(8)
    double = Production(Part(offset_at_zero=46.6, scale=2.0).read).run(8)
    assert double.sensitivity == pytest.approx(2 * right.sensitivity)
    assert double.offset_ff == pytest.approx(right.offset_ff / 2)


def test_swapped_tumble_fails():
    with pytest.raises(ValueError):
        Production(Part(sign=-1.0).read).run(8)


def test_garbled_waveform_fails(tmp_path):
    garbled = tmp_path / "single.data"
    garbled.write_text("time v(s1) v(s2) v(vo1) v(vo2) v(rst)\n0 0 0 0 0\n1e-9 0.1 nan 0 0 0\n")

    def read(rtrim, otrim, g):
        wave = read_wrdata(garbled)
        return conversions(wave, 1.8, from_start=True)[0].pulse

    with pytest.raises(WaveformError):
        Production(read).run(8)


# ----------------------------------------------------------------------------
# Counter readings on the model
# ----------------------------------------------------------------------------

SPLIT = 0.0095            # IC1 low and IC2 high by this share, about +25 fF untrimmed
LOCKED_CLOCKS = 130
SINGLE_CLOCK = (1 / CLOCK,)


def mismatched(noisy=True):
    part = Model.typical()
    if not noisy:
        part = replace(part, source_noise=None, trigger_noise=None, kelvin=0.0)
    return replace(part, ic1=part.ic1 * (1 - SPLIT), ic2=part.ic2 * (1 + SPLIT))


def locked(part, code):
    """The part with a period at rest of a whole number of clocks at one OTRIM code."""
    longest = max(part.at_code(code).ramp_times(REST, REST))
    return replace(part, hold=LOCKED_CLOCKS * CLOCK - longest)


def true_offset_ff(part, code):
    # the part reads the negative of the CS1 - CS2 that balances its edges
    return -part.at_code(code).offset() * 1e15


def nearest_code(part):
    return min(range(32), key=lambda code: abs(true_offset_ff(part, code)))


def trimmed_ff(part, seed, **options):
    result = Production(counter_reading(part, seed=seed, **options)).run(8)
    return true_offset_ff(part, result.otrim)


@pytest.mark.parametrize("noisy", [True, False])
@pytest.mark.parametrize("shift", [-1, 0, +1])
def test_search_at_a_locked_period(noisy, shift):
    free = mismatched(noisy)
    code = nearest_code(free) + shift
    part = locked(free, code)
    assert part.at_code(code).period(REST, REST) == pytest.approx(LOCKED_CLOCKS * CLOCK, abs=1e-15)
    assert true_offset_ff(part, 16) > 20
    for seed in (1, 2):
        assert abs(trimmed_ff(part, seed)) <= 2.0


def test_one_clock_keeps_a_wrong_code_at_a_locked_period():
    # The part is noiseless, because the model's own noise partly dithers the
    # phase and the procedure must not count on it.
    free = mismatched(noisy=False)
    best = nearest_code(free)
    one, several = [], []
    for code in (best - 1, best, best + 1):
        part = locked(free, code)
        one.append(abs(trimmed_ff(part, 1, clocks=SINGLE_CLOCK, readings=16)))
        several.append(abs(trimmed_ff(part, 1)))
    assert max(one) > max(several)
    assert max(one) > 2.0


def test_tumble_on_counter_readings():
    part = mismatched(noisy=False)
    read = counter_reading(part)
    result = Production(read).run(8)
    slope = part.at_code(result.otrim).ratio_slope(REST, REST) * 1e-15
    assert result.sensitivity == pytest.approx(slope, rel=0.02)
    with pytest.raises(ValueError):
        Production(lambda rtrim, otrim, g: read(rtrim, otrim, -g)).run(8)


def test_rtrim_scales_the_ramp_currents():
    dac = Model.typical().at_code(24)
    first, second = dac.currents()
    assert dac.at_rtrim(0).currents() == pytest.approx((0.8 * first, 0.8 * second))

    part = mismatched(noisy=False)
    low1, low2 = part.at_rtrim(0).currents()
    assert low1 + low2 == pytest.approx(0.8 * (part.ic1 + part.ic2))
    assert low1 - low2 == pytest.approx(0.8 * (1 - 8 * MISMATCH_PER_RTRIM) * (part.ic1 - part.ic2))


def test_stalled_counter_fails():
    # a ramp of about 33 us outlasts the counter's 1023-clock idle limit
    part = replace(mismatched(noisy=False), ic1=50e-9, ic2=50e-9)
    with pytest.raises(ValueError):
        Production(counter_reading(part)).run(8)
    with pytest.raises(ValueError):
        counter_reading(part, clocks=())
