# ============================================================================
# test_post.py         bench figures from written waveforms
# ============================================================================

import numpy as np
import pytest

from pwcdc import post
from pwcdc.waveform import WaveformError
from synth import ideal_run, slow_ramp, write_wrdata

VDD = 1.8
UTP = 1.2
IC = 0.75e-6


def with_plates(wave, residue1, residue2):
    """Add sensor plate nodes that sit a fixed residue above the pins."""
    wave = dict(wave)
    wave["v(xs1.plate)"] = wave["v(s1)"] + residue1
    wave["v(xs2.plate)"] = wave["v(s2)"] + residue2
    return wave


@pytest.mark.parametrize("residue1, residue2", [(0.4e-3, 0.1e-3), (0.1e-3, 0.4e-3)])
def test_period_and_larger_residue(tmp_path, residue1, residue2):
    wave = ideal_run(1.7e-12, 1.6e-12, IC, UTP, VDD, conversions=3)
    write_wrdata(tmp_path / "period.data", with_plates(wave, residue1, residue2))
    figures = post.period_figures(tmp_path, VDD)
    width = 1.7e-12 * UTP / IC
    assert figures["period_us"] * 1e-6 == pytest.approx(width + 20e-9 + 10e-9 * np.log(2.4) + 250e-9,
                                                        rel=0.01)
    assert figures["residue_mv"] == pytest.approx(0.4, rel=0.02)


def test_current_is_mean_over_whole_conversions(tmp_path):
    wave = ideal_run(1.3e-12, 1.3e-12, IC, UTP, VDD, conversions=6)
    # 8 uA while RST is low and 20 uA while it is high
    high = wave["v(rst)"] > VDD / 2
    wave["i(vdd)"] = -np.where(high, 20e-6, 8e-6)
    write_wrdata(tmp_path / "current.data", {"time": wave["time"], "v(rst)": wave["v(rst)"],
                                             "i(vdd)": wave["i(vdd)"]})
    figures = post.current_figures(tmp_path, VDD)
    period = figures["period_avg_us"] * 1e-6
    high_time = 10e-9 * np.log(2.4) + 250e-9
    expected = (8e-6 * (period - high_time) + 20e-6 * high_time) / period
    assert figures["idd_ua"] == pytest.approx(expected * 1e6, rel=0.01)


def test_startup_skips_unsettled_conversions(tmp_path):
    slow = ideal_run(1.3e-12, 1.3e-12, 0.5e-6, UTP, VDD, conversions=2, start_low=False)
    fast = ideal_run(1.3e-12, 1.3e-12, IC, UTP, VDD, conversions=4, start_low=False)
    shift = slow["time"][-1] + 1e-9
    wave = {name: np.concatenate([slow[name], fast[name] + (shift if name == "time" else 0)])
            for name in slow}
    wave["v(vdd)"] = np.full_like(wave["time"], VDD)
    write_wrdata(tmp_path / "startup.data", wave)
    figures = post.startup_figures(tmp_path, VDD)
    # the first conversion of the fast part starts at the release that ends
    # the fast part's leading RST-high stretch
    assert figures["first_conversion_us"] * 1e-6 == pytest.approx(shift + 0.5e-6, abs=5e-9)


def test_startup_needs_supply_in_range(tmp_path):
    wave = ideal_run(1.3e-12, 1.3e-12, IC, UTP, VDD, conversions=4, start_low=False)
    wave["v(vdd)"] = np.where(wave["time"] < 4e-6, 1.6, VDD)
    write_wrdata(tmp_path / "startup.data", wave)
    figures = post.startup_figures(tmp_path, VDD)
    assert figures["first_conversion_us"] > 4.0


def test_sweep_needs_listed_points(tmp_path):
    (tmp_path / "run.log").write_text("no points here\n")
    with pytest.raises(WaveformError, match="lists no sweep point"):
        post.sweep_figures(tmp_path, VDD)


def test_sweep_with_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("sweep_point 0 8e-13 1.2e-12\n")
    write_wrdata(tmp_path / "trip.data", slow_ramp(UTP, VDD))
    with pytest.raises(WaveformError, match="no such waveform file"):
        post.sweep_figures(tmp_path, VDD)


def test_main_reports_error_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["period"]) == 1
    assert "no such waveform file" in capsys.readouterr().err
