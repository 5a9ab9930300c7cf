# ============================================================================
# test_selftest.py     self-test step and mid-ramp change figures
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from pwcdc import post, selftest
from pwcdc.waveform import WaveformError
from synth import STEP, ideal_run, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
IC = 0.75e-6
UTP = 1.2
VDD = 1.8
REST = 1.3e-12
STEP_C = 80e-15            # the known step, on the 1 ns grid of the waveforms
GAIN = UTP / IC            # 1.6 ns/fF


FIRST_C2 = REST - 10e-15   # the first conversion from the start reads 10 fF high


def single(c1, c2):
    return ideal_run(c1, c2, IC, UTP, VDD, conversions=1)


def joined(pieces):
    """Conversions one after another, each starting at the RST fall of the
    one before. A piece is CS1, or CS1 and CS2."""
    pieces = [piece if isinstance(piece, tuple) else (piece, REST) for piece in pieces]
    waves = [ideal_run(c1, c2, IC, UTP, VDD, conversions=1) for c1, c2 in pieces]
    offset = 0.0
    for wave in waves:
        wave["time"] = wave["time"] + offset
        offset = wave["time"][-1] + STEP
    return {name: np.concatenate([wave[name] for wave in waves]) for name in waves[0]}


def with_st(wave, change):
    wave["v(st)"] = np.where(wave["time"] >= change, VDD, 0.0)
    return wave


def write_static(folder, order=("low", "high", "up", "down")):
    runs = {"low": joined([(REST, FIRST_C2), REST]),
            "high": joined([(REST + STEP_C, FIRST_C2), REST + STEP_C]),
            "up": joined([(REST + 0.1e-12, REST - 0.1e-12)] * 2),
            "down": joined([(REST - 0.1e-12, REST + 0.1e-12)] * 2)}
    for name, source in zip(selftest.RUNS, order):
        write_wrdata(folder / selftest.RUNS[name][0], runs[source])


# static pulses, first and later conversion, s
LOW = [(REST - FIRST_C2) * GAIN, 0.0]
HIGH = [(REST + STEP_C - FIRST_C2) * GAIN, STEP_C * GAIN]


def change_run(perturbed=REST + 40e-15, after=REST + STEP_C, into_second=1.0e-6):
    wave = joined([(REST, FIRST_C2), perturbed, after])
    release = wave["time"][np.nonzero(np.diff(wave["v(rst)"]) < 0)[0][0] + 1]
    return with_st(wave, release + into_second)


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------

def test_step_known_answer(tmp_path):
    write_static(tmp_path)
    pulse, sensitivity, step = selftest.step_figures(tmp_path, VDD)
    assert sensitivity == pytest.approx(GAIN, rel=2e-3)
    assert step * 1e15 == pytest.approx(80.0, abs=1.0)
    assert (pulse["low"][0] - pulse["low"][1]) / sensitivity * 1e15 == pytest.approx(10.0, abs=1.0)


def test_swapped_states_change_the_sign(tmp_path):
    write_static(tmp_path, order=("high", "low", "up", "down"))
    assert selftest.step_figures(tmp_path, VDD)[2] * 1e15 == pytest.approx(-80.0, abs=1.0)


def test_swapped_tumble_fails(tmp_path):
    write_static(tmp_path, order=("low", "high", "down", "up"))
    with pytest.raises(WaveformError):
        selftest.step_figures(tmp_path, VDD)


# ----------------------------------------------------------------------------
# ST changed during a ramp
# ----------------------------------------------------------------------------

def test_change_known_answer():
    changed = selftest.change_figures(change_run(), VDD, LOW, HIGH, GAIN)
    assert changed["perturbed"] == 1
    assert changed["after_change_ff"] == pytest.approx(0.0, abs=0.7)


def test_second_perturbed_conversion_counts():
    changed = selftest.change_figures(change_run(after=REST + 60e-15), VDD, LOW, HIGH, GAIN)
    assert changed["perturbed"] == 2
    assert changed["after_change_ff"] == pytest.approx(-20.0, abs=0.7)


def test_change_during_the_hold_perturbs_nothing():
    wave = change_run(perturbed=REST + STEP_C, into_second=-0.1e-6)
    assert selftest.change_figures(wave, VDD, LOW, HIGH, GAIN)["perturbed"] == 0


def test_lockup_fails():
    wave = change_run()
    last_rise = np.nonzero(np.diff(wave["v(rst)"]) > 0)[0][-1]
    wave = {name: values[:last_rise] for name, values in wave.items()}
    with pytest.raises(WaveformError, match="RST never rose"):
        selftest.change_figures(wave, VDD, LOW, HIGH, GAIN)


def test_missing_conversion_after_the_change_fails():
    wave = change_run()
    third = np.nonzero(np.diff(wave["v(rst)"]) < 0)[0][1] + 1
    wave = {name: values[:third] for name, values in wave.items()}
    with pytest.raises(WaveformError, match="no conversion after"):
        selftest.change_figures(wave, VDD, LOW, HIGH, GAIN)


# ----------------------------------------------------------------------------
# Garbled and missing inputs
# ----------------------------------------------------------------------------

def test_garbled_run_fails(tmp_path):
    write_static(tmp_path)
    write_wrdata(tmp_path / selftest.CHANGE_RUN, change_run())
    shutil.copy(CASES / "selftest_garbled.data", tmp_path / selftest.RUNS["high"][0])
    with pytest.raises(WaveformError, match="columns"):
        selftest.figures(tmp_path, VDD)


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    write_static(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["selftest"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_whole_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    write_static(tmp_path)
    write_wrdata(tmp_path / selftest.CHANGE_RUN, change_run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["selftest"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_ff"]) == pytest.approx(80.0, abs=1.0)
    assert float(printed["perturbed"]) == 1
    assert float(printed["first_shift_ff"]) == pytest.approx(10.0, abs=1.0)


def test_run_short_of_a_later_conversion_fails(tmp_path):
    write_static(tmp_path)
    write_wrdata(tmp_path / selftest.RUNS["low"][0], single(REST, FIRST_C2))
    with pytest.raises(WaveformError, match="1 conversions, expected 2"):
        selftest.step_figures(tmp_path, VDD)
