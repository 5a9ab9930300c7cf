# ============================================================================
# test_logic.py        readout RTL tools and logic bench parts
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pwcdc.counting import Event
from pwcdc.logic import (CLOCK_PS, RATIO_CASES, RTL, BenchError, Case, exact_ratio, ratio_cases,
                         summary)

ROOT = Path(__file__).resolve().parent.parent


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


# ----------------------------------------------------------------------------
# RTL lint and synthesis
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("top", ["pwcdc_readout", "pwcdc_counter", "pwcdc_ratio"])
def test_verilator_lint(top):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top]
                            + [str(path) for path in RTL], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_yosys_synthesis(tmp_path):
    script = f"read_slang {' '.join(str(path) for path in RTL)}; synth -top pwcdc_readout; stat"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    # both clock edges in use
    assert re.search(r"\$_DFF_PN0_", result.stdout)
    assert re.search(r"\$_DFF_NN0_", result.stdout)
    # ABC prints its own notes as "ABC: Warning"; only Yosys's count
    assert not re.search(r"^Warning:", result.stdout, re.MULTILINE)


# ----------------------------------------------------------------------------
# Exact ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n1, n2, x, flag", [
    (65539, 65533, 2, 0),          # 1.5 exactly
    (65533, 65539, -2, 0),
    (65537, 65535, 1, 0),          # 0.5, where round() gives 0
    (65541, 65531, 3, 0),          # 2.5, where round() gives 2
    (131071, 1, 32767, 0),         # 32767.5 held at the top
    (1, 131071, -32768, 0),
    (1000, 0, 32767, 1),
    (0, 1000, -32768, 1),
    (0, 0, 0, 1),
    (3000, 1000, 16384, 0),        # a half scale, so a factor of 2 shows
    (1000, 3000, -16384, 0),
])
def test_exact_ratio(n1, n2, x, flag):
    assert exact_ratio(n1, n2) == (x, flag)


def test_ratio_cases_hold_the_named_pairs():
    pairs = ratio_cases()
    assert pairs[:len(RATIO_CASES)] == list(RATIO_CASES)
    assert all(0 <= n1 < 1 << 17 and 0 <= n2 < 1 << 17 for n1, n2 in pairs)
    ties = [pair for pair in pairs if sum(pair) == 1 << 17 and (pair[0] - pair[1]) % 4 == 2]
    assert len(ties) > 100
    assert pairs == ratio_cases()


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

GOOD = """clock 12 at 250000 ps: n1 1 n2 2 valid 1 stalled 0, expected 1 3 1 0
clocks = 100
failures = 1
checks = 3
benches/logic/pwcdc_counter_tb.sv:180: $finish called at 2000000 (1ps)
"""


def test_summary_reads_figures_and_failures():
    figures, diagnostics = summary(GOOD, "run.log")
    assert figures == {"clocks": 100, "failures": 1, "checks": 3}
    assert len(diagnostics) == 1


def test_summary_refuses_a_garbled_line():
    with pytest.raises(BenchError, match="unparsed"):
        summary(GOOD.replace("checks = 3", "checks = three"), "run.log")


def test_summary_refuses_a_repeated_figure():
    with pytest.raises(BenchError, match="twice"):
        summary(GOOD + "failures = 0\n", "run.log")


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("near", [0, 7321, 10000, 15000, 19999, 20000, 123_456])
@pytest.mark.parametrize("high", [CLOCK_PS // 2, 9000])
def test_reset_falls_between_falling_and_rising_edges(near, high):
    case = Case("probe", phase=7321, release=1000, high=high)
    case.reset(near, 500)
    fall = case.changes[0][0]
    assert fall >= near
    assert high < (fall - case.phase) % CLOCK_PS < CLOCK_PS


def test_changes_leave_both_clock_edges():
    case = Case("probe", phase=5, release=1000)
    changes = [(5 + 3 * CLOCK_PS, "vo1", 1), (6, "vo2", 1), (5 + CLOCK_PS // 2, "conv_rst", 0)]
    assert case.apart(changes) == [(6, "vo2", 1), (6 + CLOCK_PS // 2, "conv_rst", 0),
                                   (6 + 3 * CLOCK_PS, "vo1", 1)]


def test_reference_dither_outside_a_ramp_fails():
    # conv_rst fell at 1 us and rose at 1.5 us: a load at clock 100 (2 us)
    # lies in the hold
    case = Case("probe", phase=1, release=1000)
    changes = [(1_000_000, "conv_rst", 0), (1_500_000, "conv_rst", 1)]
    with pytest.raises(BenchError, match="microsecond"):
        case.check_reference(changes, [Event(100, "dither", code=3, state=0x1234)])
    case.check_reference(changes, [Event(60, "dither", code=3, state=0x1234)])


def test_reference_ratio_against_exact_rounding_fails_on_a_slip():
    case = Case("probe", phase=1, release=1000)
    events = [Event(10, "reading", 65537, 65535), Event(29, "ratio", x=0, flag=0)]
    with pytest.raises(BenchError, match="exact rounding"):
        case.check_reference([], events)
