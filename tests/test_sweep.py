# ============================================================================
# test_sweep.py        pulse width, gain and INL on known waveforms
# ============================================================================

import numpy as np
import pytest

from pwcdc import sweep
from pwcdc.conversion import conversions
from pwcdc.waveform import WaveformError
from synth import ideal_run, slow_ramp

VDD = 1.8
UTP = 1.2
IC = 0.75e-6
DELTAS = [-0.4e-12, -0.2e-12, -0.01e-12, 0.0, 0.01e-12, 0.2e-12, 0.4e-12]


def points(parasitic=0.05e-12, gain=1.0, bend=0.0):
    found = []
    for delta in DELTAS:
        bench1 = 1.25e-12 + delta / 2
        bench2 = 1.25e-12 - delta / 2
        extra = bend * (delta / 0.4e-12) ** 2 * 1e-12
        wave = ideal_run(bench1 + parasitic + extra, bench2 + parasitic, IC, UTP, VDD, gain=gain)
        found.append(sweep.Point(delta, bench1, bench2, wave))
    return found


def test_pulse_width_sign_and_size():
    wave = ideal_run(1.5e-12, 1.1e-12, IC, UTP, VDD)
    found = conversions(wave, VDD)
    assert len(found) == 2
    # channel 1 is the larger, so it trips later and the pulse is positive
    assert found[-1].pulse == pytest.approx(0.4e-12 * UTP / IC, rel=2e-3)
    assert found[-1].width1 == pytest.approx(1.5e-12 * UTP / IC, rel=2e-3)


def test_exact_circuit_has_no_gain_error():
    result = sweep.analyse(points(), UTP, VDD)
    assert result["ic_ua"] == pytest.approx(0.75, rel=1e-3)
    assert abs(result["gain_error_pct"]) < 0.2
    assert result["inl_pct"] < 0.1


def test_parasitic_capacitance_does_not_move_gain():
    small = sweep.analyse(points(parasitic=0.0), UTP, VDD)
    large = sweep.analyse(points(parasitic=0.3e-12), UTP, VDD)
    assert large["gain_error_pct"] == pytest.approx(small["gain_error_pct"], abs=0.2)
    assert large["node_extra_pf"] == pytest.approx(0.3, abs=0.01)


def test_planted_gain_error_is_read():
    result = sweep.analyse(points(gain=1.05), UTP, VDD)
    assert result["gain_error_pct"] == pytest.approx(5.0, abs=0.3)


def test_bow_is_read_as_inl():
    # 10 fF of bow at both ends against 0.4 pF: about 1.7% from the best line
    result = sweep.analyse(points(bend=0.01), UTP, VDD)
    pulse_full = 0.4e-12 * UTP / IC
    bow = 0.01e-12 * UTP / IC
    assert result["inl_pct"] == pytest.approx(100 * bow * 4 / 7 / pulse_full, rel=0.2)


def test_static_trip_point():
    assert sweep.static_trip_point(slow_ramp(1.21, VDD), VDD) == pytest.approx(1.21, abs=2e-3)


def test_trigger_that_never_trips_fails():
    ramp = slow_ramp(1.21, VDD)
    ramp["v(vo1)"] = np.zeros_like(ramp["time"])
    with pytest.raises(WaveformError, match="never switched"):
        sweep.static_trip_point(ramp, VDD)


def test_run_without_reset_fails():
    wave = ideal_run(1.3e-12, 1.3e-12, IC, UTP, VDD, conversions=1)
    with pytest.raises(WaveformError, match="no whole conversion"):
        sweep.measure_point(sweep.Point(0.0, 1.25e-12, 1.25e-12, wave), VDD, UTP)


def test_reset_before_both_edges_fails():
    wave = ideal_run(1.3e-12, 1.3e-12, IC, UTP, VDD, conversions=2)
    # the second trigger never rises in the second conversion
    second = wave["time"] > wave["time"][-1] / 2
    wave["v(vo2)"] = np.where(second, 0.0, wave["v(vo2)"])
    with pytest.raises(WaveformError, match="before both trigger edges"):
        conversions(wave, VDD)
