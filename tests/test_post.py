# ============================================================================
# test_post.py         bench figures from written waveforms
# ============================================================================

import numpy as np
import pytest

import synth
from pwcdc import post
from pwcdc.waveform import WaveformError
from synth import ideal_run, power_up, slow_ramp, write_wrdata

VDD = 1.8
UTP = 1.2
IC = 0.75e-6


def with_plates(wave, residue1, residue2):
    """Add sensor plate nodes that sit a fixed residue above the pins."""
    wave = dict(wave)
    wave["v(xs1.plate)"] = wave["v(s1)"] + residue1
    wave["v(xs2.plate)"] = wave["v(s2)"] + residue2
    return wave


def period_run(monkeypatch, hold, residue1, residue2):
    """Three conversions of 1.7 and 1.6 pF with the given RST hold."""
    monkeypatch.setattr(synth, "HOLD", hold)
    wave = ideal_run(1.7e-12, 1.6e-12, IC, UTP, VDD, conversions=3)
    return with_plates(wave, residue1, residue2)


def ideal_period(hold):
    return 1.7e-12 * UTP / IC + synth.LATCH_DELAY + synth.TAU * np.log(UTP / synth.LTP) + hold


@pytest.mark.parametrize("residue1, residue2", [(0.4e-3, 0.1e-3), (0.1e-3, 0.4e-3)])
def test_period_and_larger_residue(tmp_path, monkeypatch, residue1, residue2):
    write_wrdata(tmp_path / "period_dth7.data", period_run(monkeypatch, 290e-9, 0.05e-3, 0.05e-3))
    write_wrdata(tmp_path / "period_dth0.data", period_run(monkeypatch, 250e-9, residue1, residue2))
    figures = post.period_figures(tmp_path, VDD)
    assert figures["period_us"] * 1e-6 == pytest.approx(ideal_period(290e-9), rel=0.01)
    assert figures["period_dth0_us"] * 1e-6 == pytest.approx(ideal_period(250e-9), rel=0.01)
    assert figures["residue_mv"] == pytest.approx(0.4, rel=0.02)
    assert figures["residue_dth7_mv"] == pytest.approx(0.05, rel=0.02)


@pytest.mark.parametrize("hold7, hold0", [(290e-9, 250e-9), (250e-9, 290e-9)])
def test_period_and_residue_each_from_their_own_code(tmp_path, monkeypatch, hold7, hold0):
    # The period comes from DTH 7 and the residue from DTH 0, never the worse
    # of the two runs.
    write_wrdata(tmp_path / "period_dth7.data", period_run(monkeypatch, hold7, 0.6e-3, 0.6e-3))
    write_wrdata(tmp_path / "period_dth0.data", period_run(monkeypatch, hold0, 0.2e-3, 0.2e-3))
    figures = post.period_figures(tmp_path, VDD)
    assert figures["period_us"] * 1e-6 == pytest.approx(ideal_period(hold7), rel=0.01)
    assert figures["period_dth0_us"] * 1e-6 == pytest.approx(ideal_period(hold0), rel=0.01)
    assert figures["residue_mv"] == pytest.approx(0.2, rel=0.02)
    assert figures["residue_dth7_mv"] == pytest.approx(0.6, rel=0.02)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "period_dth0.data").unlink(), "no such waveform file"),
    (lambda folder: (folder / "period_dth7.data").unlink(), "no such waveform file"),
    (lambda folder: (folder / "period_dth0.data").write_text(
        (folder / "period_dth0.data").read_text().replace("e-0", "e-x", 1)), "unreadable number"),
])
def test_period_with_missing_or_bad_run_fails(tmp_path, monkeypatch, damage, message):
    for code in (7, 0):
        write_wrdata(tmp_path / f"period_dth{code}.data", period_run(monkeypatch, 250e-9, 0.1e-3, 0.1e-3))
    damage(tmp_path)
    with pytest.raises(WaveformError, match=message):
        post.period_figures(tmp_path, VDD)


def test_period_needs_two_releases(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "period_dth7.data", period_run(monkeypatch, 250e-9, 0.1e-3, 0.1e-3))
    wave = period_run(monkeypatch, 250e-9, 0.1e-3, 0.1e-3)
    last = wave["time"] < 4.0e-6
    write_wrdata(tmp_path / "period_dth0.data", {name: values[last] for name, values in wave.items()})
    with pytest.raises(WaveformError, match="fewer than two RST releases"):
        post.period_figures(tmp_path, VDD)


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


def joined(*parts):
    """Runs one after the other, at full supply."""
    wave, shift = {}, 0.0
    for part in parts:
        for name, values in part.items():
            wave.setdefault(name, []).append(values + (shift if name == "time" else 0.0))
        shift += part["time"][-1] + synth.STEP
    wave = {name: np.concatenate(values) for name, values in wave.items()}
    wave["v(vdd)"] = np.full_like(wave["time"], VDD)
    return wave


C_NODE = 1.3e-12
SENSITIVITY = UTP / IC
REFERENCE = post.conversions(joined(synth.ideal_run(C_NODE, C_NODE, IC, UTP, VDD, 2)), VDD)[-1]


def offset_run(*offsets_ff, conversions=2):
    return joined(*(synth.ideal_run(C_NODE + offset * 1e-15, C_NODE, IC, UTP, VDD, conversions,
                                    start_low=False) for offset in offsets_ff))


def test_startup_counts_half_a_femtofarad_but_not_two():
    wave = offset_run(2.0, 0.5)
    begin, seen = post.first_conversion(wave, VDD, REFERENCE, SENSITIVITY)
    found = post.conversions(wave, VDD, strict=False)
    assert seen == 4
    assert begin == pytest.approx(found[2].start)


def test_startup_needs_every_later_conversion_valid():
    with pytest.raises(WaveformError, match="no conversion settled"):
        post.first_conversion(offset_run(0.5, 2.0), VDD, REFERENCE, SENSITIVITY)
    # an offset of the other sign counts the same
    with pytest.raises(WaveformError, match="no conversion settled"):
        post.first_conversion(offset_run(0.5, -2.0), VDD, REFERENCE, SENSITIVITY)


def test_startup_skips_unsettled_conversions():
    slow = synth.ideal_run(C_NODE, C_NODE, 0.5e-6, UTP, VDD, conversions=2, start_low=False)
    fast = synth.ideal_run(C_NODE, C_NODE, IC, UTP, VDD, conversions=4, start_low=False)
    wave = joined(slow, fast)
    begin, seen = post.first_conversion(wave, VDD, REFERENCE, SENSITIVITY)
    # the first conversion of the fast part starts at the release that ends
    # the fast part's leading RST-high stretch
    assert begin == pytest.approx(slow["time"][-1] + synth.STEP + 0.5e-6, abs=5e-9)
    assert seen == 6


def test_startup_needs_supply_in_range():
    wave = offset_run(0.0, conversions=5)
    wave["v(vdd)"] = np.where(wave["time"] < 4e-6, 1.6, VDD)
    begin, _ = post.first_conversion(wave, VDD, REFERENCE, SENSITIVITY)
    assert begin > 4e-6


# ----------------------------------------------------------------------------
# Settled references and the tumble
# ----------------------------------------------------------------------------

TUMBLE_C = 20e-15


def tumbled(step_ff=20.0):
    """Three settled conversions, then two with step_ff more on S1, and the
    time between them."""
    before = synth.ideal_run(C_NODE, C_NODE, IC, UTP, VDD, 3)
    after = synth.ideal_run(C_NODE + step_ff * 1e-15, C_NODE, IC, UTP, VDD, 2)
    return joined(before, after), before["time"][-1] + synth.STEP / 2


def test_tumble_gives_the_sensitivity():
    wave, at = tumbled()
    reference, previous, sensitivity = post.settled_reference(wave, VDD, at, TUMBLE_C)
    assert sensitivity == pytest.approx(SENSITIVITY, rel=0.01)
    assert reference.pulse == pytest.approx(0.0, abs=1e-12)
    assert reference.end < at


def test_tumble_of_the_wrong_sign_fails():
    wave, at = tumbled(step_ff=-20.0)
    with pytest.raises(WaveformError, match="tumble"):
        post.settled_reference(wave, VDD, at, TUMBLE_C)


def test_reference_that_still_moves_fails():
    # 1.25 fF is 2 ns, a whole number of steps of the synthetic grid
    wave = offset_run(0.0, 1.25, conversions=1)
    reference, previous, _ = post.settled_reference(wave, VDD)
    with pytest.raises(WaveformError, match="moved 1.25 fF"):
        post.check_reference(0, reference, previous, SENSITIVITY)


# ----------------------------------------------------------------------------
# Start-up from three states and at both DAC ends
# ----------------------------------------------------------------------------

RELEASE = 10e-6


def write_starts(folder, clean=11.0e-6, latch=10.3e-6, s1=10.4e-6, latch_set=True, s1_level=1.0,
                 otrim0=11.2e-6, otrim31=11.1e-6):
    write_wrdata(folder / "startup_clean.data", power_up(clean, VDD, IC, UTP, RELEASE))
    write_wrdata(folder / "startup_latch.data",
                 power_up(latch, VDD, IC, UTP, RELEASE, latch_set=latch_set))
    write_wrdata(folder / "startup_s1.data", power_up(s1, VDD, IC, UTP, RELEASE, s1=s1_level))
    write_wrdata(folder / "startup_otrim0.data", power_up(otrim0, VDD, IC, UTP, RELEASE))
    write_wrdata(folder / "startup_otrim31.data", power_up(otrim31, VDD, IC, UTP, RELEASE))
    wave, at = tumbled()
    write_wrdata(folder / "startup_settled16.data", wave)
    for code in (0, 31):
        write_wrdata(folder / f"startup_settled{code}.data",
                     synth.ideal_run(C_NODE, C_NODE, IC, UTP, VDD, 3))
    (folder / "run.log").write_text(
        "".join(f"startup_start {start} {RELEASE:G}\n"
                for start in ("clean", "latch", "s1", "otrim0", "otrim31"))
        + f"startup_settled 0 1 {TUMBLE_C:G}\nstartup_settled 31 1 {TUMBLE_C:G}\n"
        + f"startup_settled 16 {at:G} {TUMBLE_C:G}\n")


@pytest.mark.parametrize("latch, s1", [(10.3e-6, 12.4e-6), (12.4e-6, 10.3e-6)])
def test_startup_takes_the_latest_start(tmp_path, capsys, latch, s1):
    write_starts(tmp_path, latch=latch, s1=s1)
    figures = post.startup_figures(tmp_path, VDD)
    assert figures["first_conversion_us"] == pytest.approx(12.4, abs=0.005)
    assert figures["first_conversion_clean_us"] == pytest.approx(11.0, abs=0.005)
    assert figures["first_conversion_latch_us"] == pytest.approx(latch * 1e6, abs=0.005)
    assert figures["first_conversion_s1_us"] == pytest.approx(s1 * 1e6, abs=0.005)
    assert figures["first_conversion_otrim0_us"] == pytest.approx(11.2, abs=0.005)
    assert figures["first_conversion_otrim31_us"] == pytest.approx(11.1, abs=0.005)
    printed = capsys.readouterr().out
    assert "latch 1.800 V, latch_n 0.000 V" in printed
    assert "S1 1.000 V" in printed
    assert "sensitivity 1.6000 ns/fF" in printed


@pytest.mark.parametrize("otrim0, otrim31", [(13.5e-6, 11.1e-6), (11.2e-6, 13.5e-6)])
def test_startup_takes_the_latest_dac_end(tmp_path, otrim0, otrim31):
    write_starts(tmp_path, otrim0=otrim0, otrim31=otrim31)
    assert post.startup_figures(tmp_path, VDD)["first_conversion_us"] == pytest.approx(13.5, abs=0.005)


@pytest.mark.parametrize("change, message", [
    ({"latch_set": False}, "latch is not set"),
    ({"s1_level": 0.3}, "S1 is 0.300 V"),
])
def test_startup_fails_when_a_forced_state_is_lost(tmp_path, change, message):
    write_starts(tmp_path, **change)
    with pytest.raises(WaveformError, match=message):
        post.startup_figures(tmp_path, VDD)


def test_startup_needs_every_start_listed(tmp_path):
    write_starts(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("startup_start otrim31 1E-05\n", ""))
    with pytest.raises(WaveformError, match="lists starts"):
        post.startup_figures(tmp_path, VDD)


def test_startup_needs_every_settled_run_listed(tmp_path):
    write_starts(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("startup_settled 31", "startup_other 31"))
    with pytest.raises(WaveformError, match="lists settled runs"):
        post.startup_figures(tmp_path, VDD)


@pytest.mark.parametrize("name", ["startup_latch.data", "startup_otrim0.data",
                                  "startup_settled16.data", "startup_settled31.data"])
@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "no such waveform file"),
    (lambda path: path.write_text(path.read_text().replace("e-0", "e-x", 1)), "unreadable number"),
])
def test_startup_with_bad_waveform_fails(tmp_path, name, damage, message):
    write_starts(tmp_path)
    damage(tmp_path / name)
    with pytest.raises(WaveformError, match=message):
        post.startup_figures(tmp_path, VDD)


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
