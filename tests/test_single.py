# ============================================================================
# test_single.py       tumble sensitivity and offset on a known converter
# ============================================================================

import pytest

from pwcdc.single import TUMBLE, Converter

GAIN = 1.6e-9 / 1e-15      # 1.6 ns/fF in s/F


class Known(Converter):
    """A converter whose pulse is a line in the tumble with a known offset."""

    def __init__(self, offset_ff, gain=GAIN):
        self.offset = offset_ff
        self.gain = gain
        self.runs = 0

    def pulse(self, otrim, g=0.0, **conditions):
        self.runs += 1
        return self.gain * (2 * g * TUMBLE + self.offset * 1e-15)


@pytest.mark.parametrize("offset", [-7.3, 0.0, 12.5])
def test_tumble_reads_sensitivity_and_offset(offset):
    sensitivity, found = Known(offset).tumble(16)
    assert sensitivity == pytest.approx(GAIN, rel=1e-9)
    assert found == pytest.approx(offset, abs=1e-9)


def test_tumble_takes_two_conversions():
    converter = Known(3.0)
    converter.tumble(16)
    assert converter.runs == 2


def test_reading_is_the_pulse_at_the_given_codes():
    converter = Known(-4.0)
    read = converter.reading()
    assert read(8, 16, 0.0) == pytest.approx(-4.0 * GAIN * 1e-15)
    assert read(8, 16, +1.0) - read(8, 16, -1.0) == pytest.approx(4 * TUMBLE * GAIN)
