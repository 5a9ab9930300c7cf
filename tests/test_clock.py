# ============================================================================
# test_clock.py        clock sweep of the worst reading
# ============================================================================

import math

import numpy as np
import pytest

from pwcdc import clock
from pwcdc.model import REST, counter_codes


class Stub:
    """Readings whose error is the clock period in ns, scaled by the sensor
    point and doubled with the dither on."""

    def __init__(self):
        self.calls = []

    def reading_errors_ff(self, cs1, cs2, trials, rng, clock=None, sequence=None):
        assert cs1 + cs2 == pytest.approx(2 * REST)
        self.calls.append(sequence)
        scale = 2.0 if sequence is counter_codes else 1.0
        return np.full(trials, clock * 1e9 * scale * (1 + (cs1 - cs2) / 1e-12))


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("points", [(0.1e-12, -0.2e-12), (-0.2e-12, 0.1e-12)])
def test_worst_reading_in_either_order(points):
    values = {0.1e-12: 1.0, -0.2e-12: -3.0}
    worst = clock.worst_reading(lambda delta, trials, rng: np.full(trials, values[delta]), points, 8, 1)
    assert worst == (pytest.approx(3.0), -0.2e-12)


def test_sweep_known_answer():
    stub = Stub()
    rows = clock.sweep(stub, clock.frequencies(40e6, 50e6, 3), points=(0.0, 0.4e-12), trials=4)
    assert [row[0] for row in rows] == pytest.approx([40e6, 45e6, 50e6])
    on, off = rows[-1][1:]
    assert off == pytest.approx(20 * 1.4)
    assert on == pytest.approx(2 * 20 * 1.4)
    assert rows[0][2] == pytest.approx(25 * 1.4)
    assert stub.calls[:2] == [counter_codes, counter_codes]
    assert stub.calls[2:4] == [None, None]


def test_table_round_trip(tmp_path):
    path = tmp_path / "clock.csv"
    clock.write_table([(49.9e6, 0.41, 1.2), (50.1e6, 0.43, 0.9)], path)
    assert clock.read_table(path) == [pytest.approx((49.9, 0.41, 1.2)), pytest.approx((50.1, 0.43, 0.9))]


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lowest, highest, steps", [(50.1e6, 49.9e6, 21), (math.nan, 50.1e6, 21),
                                                    (0.0, 50e6, 21), (49.9e6, 50.1e6, 1)])
def test_bad_frequency_sweep_fails(lowest, highest, steps):
    with pytest.raises(ValueError):
        clock.frequencies(lowest, highest, steps)


def test_bad_clock_in_sweep_fails():
    with pytest.raises(ValueError):
        clock.sweep(Stub(), (50e6, math.nan), points=(0.0,), trials=2)


@pytest.mark.parametrize("errors", [lambda delta, trials, rng: np.array([0.5] * (trials - 1) + [math.nan]),
                                    lambda delta, trials, rng: np.zeros(trials - 1)])
def test_garbled_readings_fail(errors):
    with pytest.raises(ValueError):
        clock.worst_reading(errors, (0.0, 0.2e-12), 4, 1)


def test_no_sensor_point_fails():
    with pytest.raises(ValueError):
        clock.worst_reading(lambda delta, trials, rng: np.zeros(trials), (), 4, 1)


@pytest.mark.parametrize("text", ["frequency_mhz,dither_on_ff,dither_off_ff\n49.9,0.4,abc\n50.1,0.4,1\n",
                                  "frequency,on,off\n49.9,0.4,1\n50.1,0.4,1\n",
                                  "frequency_mhz,dither_on_ff,dither_off_ff\n49.9,0.4\n50.1,0.4,1\n",
                                  ""])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "clock.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        clock.read_table(path)
