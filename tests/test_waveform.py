# ============================================================================
# test_waveform.py     wrdata reading and edge finding
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from pwcdc.waveform import WaveformError, crossings, first_crossing, read_wrdata
from synth import write_wrdata

CASES = Path(__file__).parent / "cases"


def test_round_trip(tmp_path):
    wave = {"time": np.array([0.0, 1e-9, 2e-9]), "v(s1)": np.array([0.0, 0.5, 1.0])}
    write_wrdata(tmp_path / "w.data", wave)
    back = read_wrdata(tmp_path / "w.data")
    assert list(back) == ["time", "v(s1)"]
    assert np.allclose(back["v(s1)"], [0.0, 0.5, 1.0])


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, value, 0.25, +1), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.25, -1), [1.75])
    assert first_crossing(time, value, 0.25, +1, after=1.0) == pytest.approx(2.25)
    assert first_crossing(time, value, 2.0, +1) is None


@pytest.mark.parametrize("name, message", [
    ("garbled.data", "unreadable number"),
    ("short_row.data", "columns"),
    ("no_scale.data", "header"),
    ("missing.data", "no such waveform file"),
])
def test_bad_files_fail_clearly(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_time_running_backwards_fails(tmp_path):
    (tmp_path / "w.data").write_text(" time v(a)\n 0 0\n 2e-9 1\n 1e-9 2\n")
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(tmp_path / "w.data")
