# ============================================================================
# test_flow.py         figures of the counter's flow report
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

REPORT = """[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
flow_slack slow setup {slow_setup}
flow_slack slow hold {slow_hold}
flow_slack fast setup {fast_setup}
flow_slack fast hold {fast_hold}
[INFO ANT-0002] Found 0 net violations.
flow_antenna {antenna}
"""


def report(**values):
    figures = dict(slow_setup="9.9194", slow_hold="0.8365", fast_setup="14.8964",
                   fast_hold="0.0954", antenna="0")
    figures.update(values)
    return REPORT.format(**figures)


@pytest.mark.parametrize("slow_hold, fast_hold, worst", [("-0.2500", "0.0954", -0.25),
                                                         ("0.8365", "-0.0300", -0.03)])
def test_worst_slack_over_corners_and_checks(slow_hold, fast_hold, worst):
    slacks, antenna = flow_run.parse_report(report(slow_hold=slow_hold, fast_hold=fast_hold))
    assert min(slacks.values()) == pytest.approx(worst)
    assert slacks[("slow", "setup")] == pytest.approx(9.9194)
    assert antenna == 0


def test_antenna_count_is_read():
    assert flow_run.parse_report(report(antenna="3"))[1] == 3


def test_missing_corner_fails():
    text = "\n".join(line for line in report().splitlines() if "fast hold" not in line)
    with pytest.raises(flow_run.FlowError, match="fast hold"):
        flow_run.parse_report(text)


@pytest.mark.parametrize("values", [{"slow_setup": "INF?"}, {"antenna": "-"}])
def test_garbled_report_fails(values):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_report(report(**values))


def test_empty_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_report("")
