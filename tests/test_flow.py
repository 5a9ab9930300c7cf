# ============================================================================
# test_flow.py         figures of the counter's flow report
# ============================================================================

import importlib.util
import json
import re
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


# ----------------------------------------------------------------------------
# Design and constraints
# ----------------------------------------------------------------------------

ROOT = SCRIPT.parent.parent
CONFIG = (ROOT / "flow" / "config.mk").read_text()
SDC = (ROOT / "flow" / "constraint.sdc").read_text()


def readout_ports():
    text = (ROOT / "rtl" / "pwcdc_readout.sv").read_text()
    header = text[text.index("module pwcdc_readout"):text.index(");")]
    found = re.findall(r"^\s*(input|output)\s+logic\s*(?:signed\s*)?(?:\[[^]]+\]\s*)?(\w+)",
                       header, re.MULTILINE)
    return {name: direction for direction, name in found}


def test_config_builds_the_readout():
    assert re.search(rf"^export DESIGN_NAME\s*=\s*{flow_run.DESIGN}$", CONFIG, re.MULTILINE)
    assert flow_run.DESIGN == "pwcdc_readout"
    assert re.search(r"^current_design pwcdc_readout$", SDC, re.MULTILINE)
    sources = re.findall(r"\$\(PWCDC_ROOT\)/(rtl/\S+\.sv)", CONFIG)
    assert sorted(sources) == ["rtl/pwcdc_counter.sv", "rtl/pwcdc_ratio.sv", "rtl/pwcdc_readout.sv"]
    assert all((ROOT / source).is_file() for source in sources)


def test_every_asynchronous_input_is_cut():
    ports = readout_ports()
    inputs = {name for name, direction in ports.items() if direction == "input"} - {"clk"}
    assert inputs == {"rst_n", "vo1", "vo2", "conv_rst", "dither_en"}
    cut = re.search(r"^set_false_path -from \[get_ports \{([^}]*)\}\]$", SDC, re.MULTILINE)
    assert cut and set(cut[1].split()) == inputs
    outputs = {name for name, direction in ports.items() if direction == "output"}
    assert {"n1", "n2", "valid", "stalled", "dth", "x", "x_valid", "x_flag"} == outputs


def test_design_counts_need_the_metrics(tmp_path):
    with pytest.raises(flow_run.FlowError, match="final metrics"):
        flow_run.design_counts(tmp_path)
    folder = tmp_path / "logs" / "sky130hd" / "pwcdc_readout" / "base"
    folder.mkdir(parents=True)
    (folder / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count": 2419,
        "finish__design__instance__count__class:sequential_cell": 290}))
    assert flow_run.design_counts(tmp_path) == [2419, 290]
    (folder / "6_report.json").write_text(json.dumps({"finish__design__instance__count": "n/a"}))
    with pytest.raises(flow_run.FlowError, match="no integer"):
        flow_run.design_counts(tmp_path)
