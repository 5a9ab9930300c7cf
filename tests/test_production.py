# ============================================================================
# test_production.py   production trim order, search and tumble
# ============================================================================

import pytest

from pwcdc.production import TUMBLE_FF, Production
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
