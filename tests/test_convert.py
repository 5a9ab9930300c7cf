# ============================================================================
# test_convert.py      counter reading against summed edge times
# ============================================================================

import numpy as np
import pytest

from pwcdc import convert
from pwcdc.waveform import WaveformError, crossings
from synth import write_wrdata

VDD = 1.8
UTP = 1.2
IC = 0.75e-6
PERIOD = 20e-9
PHASE = 7.5e-9
RUN = 67


EDGE = 1e-12
LATCH = 30e-9
HOLD = 300e-9
VO_FALL = 100e-9


def stepped(events, initial):
    """Breakpoints of a signal that steps to each (time, level) over 1 ps."""
    times, values, level = [0.0], [initial], initial
    for when, new in events:
        times += [when - EDGE / 2, when + EDGE / 2]
        values += [level, new]
        level = new
    return np.array(times), np.array(values)


def clocked_run(c1, c2, conversions=RUN, period=PERIOD):
    """A run from both nodes at 0 V: each ramp lasts c * UTP / IC, RST rises
    LATCH after the later trigger and falls HOLD later, and a clock with
    edges at PHASE + k * period / 2. Returns the waveform and both widths."""
    width1, width2 = c1 * UTP / IC, c2 * UTP / IC
    rst, vo1, vo2 = [], [], []
    start = 0.0
    for _ in range(conversions):
        end = start + max(width1, width2) + LATCH
        vo1 += [(start + width1, VDD), (end + VO_FALL, 0.0)]
        vo2 += [(start + width2, VDD), (end + VO_FALL, 0.0)]
        rst.append((end, VDD))
        start = end + HOLD
        rst.append((start, 0.0))
    stop = start
    ticks = np.arange(PHASE, stop, period / 2)
    clock = [(when, VDD if index % 2 == 0 else 0.0) for index, when in enumerate(ticks)]

    signals = {"v(vo1)": stepped(vo1, 0.0), "v(vo2)": stepped(vo2, 0.0),
               "v(rst)": stepped(rst, 0.0), "v(clk)": stepped(clock, 0.0)}
    time = np.unique(np.concatenate([times for times, _ in signals.values()] + [[stop]]))
    wave = {"time": time}
    for name, (times, values) in signals.items():
        wave[name] = np.interp(time, times, values)
    return wave, width1, width2


def write_vcd(path, readings, stalled="0", unknown=None, names=("n1", "n2"), ratio=None,
              dither=(), resets=()):
    """An eprvcd dump with valid pulsing at each (time, n1, n2), x_valid
    pulsing 40 clocks later with x = ratio (none if ratio is None), dth
    changing at each (time, code) and the counter's view of RST at each
    (time, level)."""
    signals = ["valid", "stalled", "x_valid", "x_flag", "conv_rst_bit"]
    signals += [f"{name}_{bit}" for name in names for bit in range(17)]
    signals += [f"x_{bit}" for bit in range(16)] + [f"dth_{bit}" for bit in range(3)]
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$date today $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{codes[name]}" for name in signals]
    lines.append("$end")

    events = []
    for when, n1, n2 in readings:
        changes = [("valid", 1), ("stalled", int(stalled))]
        for name, value in zip(names, (n1, n2)):
            for bit in range(17):
                level = (value >> bit) & 1
                changes.append((f"{name}_{bit}", "x" if unknown == f"{name}_{bit}" else level))
        events += [(when, changes), (when + PERIOD, [("valid", 0)])]
        if ratio is not None:
            x, flag = ratio
            bits = [(f"x_{bit}", (x >> bit) & 1) for bit in range(16)]
            events += [(when + 40 * PERIOD, [("x_valid", 1), ("x_flag", flag)] + bits),
                       (when + 41 * PERIOD, [("x_valid", 0)])]
    for when, code in dither:
        events.append((when, [(f"dth_{bit}", (code >> bit) & 1) for bit in range(3)]))
    for when, level in resets:
        events.append((when, [("conv_rst_bit", level)]))
    for when, changes in sorted(events, key=lambda event: event[0]):
        lines.append(f"#{round(when * 1e12)}")
        lines += [f"{level}{codes[name]}" for name, level in changes]
    path.write_text("\n".join(lines) + "\n")


def reading_time(wave):
    """Shortly after the RST rise that ends the 64th counted conversion."""
    found = convert.counted_conversions(wave, VDD)
    return found[-1].end + 3 * PERIOD


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def ramp_dither(wave, delay=100e-9):
    """dth changing `delay` after every RST fall, and the counter's view of
    RST at every edge of it."""
    time, rst = wave["time"], wave["v(rst)"]
    falls = crossings(time, rst, VDD / 2, -1)
    rises = crossings(time, rst, VDD / 2, +1)
    dither = [(when + delay, index % 8) for index, when in enumerate(falls)]
    resets = sorted([(when, 0) for when in falls] + [(when, 1) for when in rises])
    return dither, resets


@pytest.mark.parametrize("c1, c2", [(1.35e-12, 1.15e-12), (1.15e-12, 1.35e-12)])
def test_reading_against_summed_widths(tmp_path, c1, c2):
    wave, width1, width2 = clocked_run(c1, c2)
    write_wrdata(tmp_path / "convert.data", wave)
    expected1, expected2 = 64 * width1 / (PERIOD / 2), 64 * width2 / (PERIOD / 2)
    n1, n2 = round(expected1) + 3, round(expected2) - 5
    x = round((expected1 - expected2) / (expected1 + expected2) * 2 ** 15) + 7
    dither, resets = ramp_dither(wave)
    write_vcd(tmp_path / "convert.vcd", [(reading_time(wave), n1, n2)], ratio=(x & 0xFFFF, 0),
              dither=dither, resets=resets)

    figures = convert.figures(tmp_path, VDD)
    assert figures["n1_expected"] == pytest.approx(expected1, rel=1e-4)
    assert figures["n2_expected"] == pytest.approx(expected2, rel=1e-4)
    assert (figures["n1"], figures["n2"], figures["x"]) == (n1, n2, x)
    assert figures["count_error"] == pytest.approx(
        max(abs(n1 - expected1), abs(n2 - expected2)), abs=0.05)
    assert figures["x_error_lsb"] == pytest.approx(7, abs=0.6)
    assert figures["dth_changes"] == len(dither)
    assert figures["hold_min_ns"] == pytest.approx(HOLD * 1e9, rel=1e-3)


def test_ratio_sign_is_read(tmp_path):
    wave, _, _ = clocked_run(1.15e-12, 1.35e-12)
    write_vcd(tmp_path / "convert.vcd", [(3e-6, 5000, 7000)], ratio=(-5461 & 0xFFFF, 0))
    reading = convert.first_reading(convert.read_vcd(tmp_path / "convert.vcd"))
    assert (reading.x, reading.x_flag) == (-5461, 0)


def test_first_whole_conversion_is_discarded():
    wave, _, _ = clocked_run(1.3e-12, 1.1e-12)
    conversion = 1.3e-12 * UTP / IC + LATCH + HOLD
    found = convert.counted_conversions(wave, VDD)
    assert len(found) == 65
    assert found[0].start == pytest.approx(conversion, rel=1e-6)
    assert found[1].start == pytest.approx(2 * conversion, rel=1e-6)


def test_clock_period_phase_and_duty():
    wave, _, _ = clocked_run(1.2e-12, 1.2e-12, conversions=2)
    period, first, duty = convert.clock_edges(wave)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert first == pytest.approx(PHASE, abs=1e-12)
    assert duty == pytest.approx(0.5, abs=1e-3)


def test_doubled_clock_period_halves_expected_counts(tmp_path):
    wave, width1, _ = clocked_run(1.3e-12, 1.1e-12, period=2 * PERIOD)
    found = convert.counted_conversions(wave, VDD)
    expected1, _ = convert.expected_counts(found, convert.clock_edges(wave)[0])
    assert expected1 == pytest.approx(64 * width1 / PERIOD, rel=1e-4)


def test_swapped_channels_show_as_count_error(tmp_path):
    wave, width1, width2 = clocked_run(1.35e-12, 1.15e-12)
    write_wrdata(tmp_path / "convert.data", wave)
    n1, n2 = round(128 * width1 / PERIOD), round(128 * width2 / PERIOD)
    write_vcd(tmp_path / "convert.vcd", [(reading_time(wave), n2, n1)], ratio=(0, 0))
    figures = convert.figures(tmp_path, VDD)
    assert figures["count_error"] > 0.9 * abs(n1 - n2)


def test_event_dump_takes_values_after_the_whole_time_stamp(tmp_path):
    write_vcd(tmp_path / "convert.vcd", [(3e-6, 1234, 4321), (5e-6, 7, 8)])
    reading = convert.first_reading(convert.read_vcd(tmp_path / "convert.vcd"))
    assert (reading.time, reading.n1, reading.n2, reading.stalled) == \
        (pytest.approx(3e-6), 1234, 4321, 0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_unknown_count_bit_fails(tmp_path):
    write_vcd(tmp_path / "convert.vcd", [(3e-6, 1234, 4321)], unknown="n2_3")
    with pytest.raises(WaveformError, match="n2"):
        convert.first_reading(convert.read_vcd(tmp_path / "convert.vcd"))


def test_no_reading_fails(tmp_path):
    write_vcd(tmp_path / "convert.vcd", [])
    with pytest.raises(WaveformError, match="valid never rose"):
        convert.first_reading(convert.read_vcd(tmp_path / "convert.vcd"))


def test_missing_and_garbled_dumps_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        convert.read_vcd(tmp_path / "convert.vcd")
    (tmp_path / "convert.vcd").write_text("$timescale 1 ps $end\n$var wire 1 ! valid $end\n"
                                          "$enddefinitions $end\n#10\n1?\n")
    with pytest.raises(WaveformError, match="unreadable"):
        convert.read_vcd(tmp_path / "convert.vcd")


def test_too_few_conversions_fail():
    wave, _, _ = clocked_run(1.3e-12, 1.1e-12, conversions=60)
    with pytest.raises(WaveformError, match="a reading needs 65"):
        convert.counted_conversions(wave, VDD)


def test_run_starting_in_reset_fails():
    wave, _, _ = clocked_run(1.3e-12, 1.1e-12, conversions=3)
    wave["v(rst)"] = wave["v(rst)"].copy()
    wave["v(rst)"][0] = VDD
    with pytest.raises(WaveformError, match="RST low"):
        convert.counted_conversions(wave, VDD)


def test_dither_change_in_the_hold_fails(tmp_path):
    wave, _, _ = clocked_run(1.3e-12, 1.1e-12)
    dither, resets = ramp_dither(wave)
    rise = [when for when, level in resets if level == 1][3]
    dither.append((rise + 50e-9, 5))
    with pytest.raises(WaveformError, match="while RST was high"):
        convert.check_dither(*convert.dither_codes(dumped(tmp_path, dither, resets)))


def test_late_dither_change_fails(tmp_path):
    wave, _, _ = clocked_run(1.3e-12, 1.1e-12)
    dither, resets = ramp_dither(wave, delay=1.5e-6)
    with pytest.raises(WaveformError, match="after the RST fall"):
        convert.check_dither(*convert.dither_codes(dumped(tmp_path, dither, resets)))


def test_missing_ratio_fails(tmp_path):
    wave, width1, width2 = clocked_run(1.3e-12, 1.1e-12)
    write_wrdata(tmp_path / "convert.data", wave)
    write_vcd(tmp_path / "convert.vcd", [(reading_time(wave), 100, 100)])
    with pytest.raises(WaveformError, match="x_valid never rose"):
        convert.figures(tmp_path, VDD)


def dumped(tmp_path, dither, resets):
    write_vcd(tmp_path / "convert.vcd", [], dither=dither, resets=resets)
    return convert.read_vcd(tmp_path / "convert.vcd")


def test_reading_before_its_conversions_end_fails(tmp_path):
    wave, width1, width2 = clocked_run(1.3e-12, 1.1e-12)
    write_wrdata(tmp_path / "convert.data", wave)
    write_vcd(tmp_path / "convert.vcd", [(reading_time(wave) - 1e-6, 100, 100)], ratio=(0, 0))
    with pytest.raises(WaveformError, match="before the last counted"):
        convert.figures(tmp_path, VDD)
