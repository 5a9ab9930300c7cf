# ============================================================================
# test_single.py       tumble sensitivity and offset on a known converter
# ============================================================================

import pytest

from pwcdc.single import TUMBLE, Converter, measured_conversion
from pwcdc.waveform import WaveformError
from synth import ideal_run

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


# ----------------------------------------------------------------------------
# Measured conversion of a run
# ----------------------------------------------------------------------------

C1, C2 = 1.02e-12, 0.98e-12
IC, UTP, VDD = 0.75e-6, 1.2, 1.8
RELEASE = 0.3e-6


def test_after_reset_takes_the_measured_conversion_from_the_rst_fall():
    wave = ideal_run(C1, C2, IC, UTP, VDD, start_low=False, dc_start=RELEASE)
    first = measured_conversion(wave, VDD, after_reset=True)
    assert first.start == pytest.approx(RELEASE, abs=2e-9)
    assert first.pulse == pytest.approx((C1 - C2) * UTP / IC, abs=2e-9)


def test_after_reset_needs_rst_high_at_the_start():
    wave = ideal_run(C1, C2, IC, UTP, VDD)
    with pytest.raises(WaveformError):
        measured_conversion(wave, VDD, after_reset=True)


def test_from_start_takes_the_conversion_at_time_zero():
    wave = ideal_run(C1, C2, IC, UTP, VDD)
    first = measured_conversion(wave, VDD, after_reset=False)
    assert first.start == 0
    assert first.pulse == pytest.approx((C1 - C2) * UTP / IC, abs=2e-9)


def test_run_too_short_for_a_conversion_reads_none():
    wave = ideal_run(C1, C2, IC, UTP, VDD, start_low=False, dc_start=RELEASE)
    short = {name: values[wave["time"] < RELEASE + 1e-6] for name, values in wave.items()}
    assert measured_conversion(short, VDD, after_reset=True) is None
