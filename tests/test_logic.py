# ============================================================================
# test_logic.py        counter RTL tools and logic bench parts
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pwcdc.logic import CLOCK_PS, BenchError, Case, summary

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pwcdc_counter.sv"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


# ----------------------------------------------------------------------------
# RTL lint and synthesis
# ----------------------------------------------------------------------------

def test_verilator_lint():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_yosys_synthesis(tmp_path):
    script = f"read_slang {RTL}; synth -top pwcdc_counter; stat"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "$_DFF" in result.stdout
    # ABC prints its own notes as "ABC: Warning"; only Yosys's count
    assert not re.search(r"^Warning:", result.stdout, re.MULTILINE)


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
def test_reset_falls_in_the_second_half(near):
    case = Case("probe", phase=7321, release=1000)
    case.reset(near, 500)
    fall = case.changes[0][0]
    assert fall >= near
    assert CLOCK_PS // 2 < (fall - case.phase) % CLOCK_PS < CLOCK_PS


def test_changes_leave_the_clock_edges():
    case = Case("probe", phase=5, release=1000)
    changes = [(5 + 3 * CLOCK_PS, "vo1", 1), (6, "vo2", 1)]
    assert case.apart(changes) == [(6, "vo2", 1), (6 + 3 * CLOCK_PS, "vo1", 1)]
