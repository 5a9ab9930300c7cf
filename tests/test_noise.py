# ============================================================================
# test_noise.py        noise integration known answers
# ============================================================================

import numpy as np
import pytest

from pwcdc.ngspice import SimulationError
from pwcdc.noise import band_rms, integrated_rms, ktc_rms
from pwcdc.noisebench import check_branch, inverted_node, nodeset_lines

FREQ = np.logspace(0, 10, 201)

EXTRACTED = """* pwcdc_frontend, extracted by Magic
.subckt pwcdc_frontend VDD VSS PB PC PD RST S1 S2 VO1 VO2 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4
X7 xtrig1_pmid S1 xtrig1_outb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X8 xtrig2_pmid S2 xtrig2_outb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends pwcdc_frontend
"""

SCHEMATIC = """.subckt pwcdc_frontend VDD VSS PB PC PD RST S1 S2 VO1 VO2
+ OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4
XTRIG1 VDD VSS S1 VO1 pwcdc_schmitt
XTRIG2 VDD VSS S2
+ VO2 pwcdc_schmitt
.ends pwcdc_frontend
.subckt pwcdc_schmitt VDD VSS IN OUT
XM7 OUT outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pwcdc_schmitt
"""


def test_white_band():
    density = np.full_like(FREQ, 40e-9)
    assert band_rms(FREQ, density, 1.0, 10e6) == pytest.approx(40e-9 * np.sqrt(10e6), rel=1e-3)


def test_flicker_band():
    # 1/f power: v^2 = K ln(f2/f1)
    density = np.sqrt(1e-12 / FREQ)
    expected = np.sqrt(1e-12 * np.log(1e6))
    assert band_rms(FREQ, density, 1.0, 1e6) == pytest.approx(expected, rel=1e-3)


def test_white_current_over_a_window():
    # integral of S T^2 sinc^2(fT) df from 0 to infinity is S T / 2
    density = np.full_like(FREQ, 1e-13)
    window = 2e-6
    expected = np.sqrt(1e-26 * window / 2)
    assert integrated_rms(FREQ, density, window) == pytest.approx(expected, rel=0.02)


def test_ktc():
    assert ktc_rms(1e-12, 300) == pytest.approx(64.4e-6, rel=1e-3)


@pytest.mark.parametrize("density", [
    np.full(201, -1e-9),
    np.concatenate([np.full(200, 1e-9), [np.nan]]),
])
def test_garbled_spectrum_fails(density):
    with pytest.raises(ValueError):
        band_rms(FREQ, density, 1.0, 1e6)


def test_band_outside_spectrum_fails():
    with pytest.raises(ValueError, match="outside"):
        band_rms(FREQ, np.full_like(FREQ, 1e-9), 0.1, 1e6)


@pytest.mark.parametrize("netlist, channel, node", [
    (EXTRACTED, 1, "xfe.xtrig1_outb"),
    (EXTRACTED, 2, "xfe.xtrig2_outb"),
    (SCHEMATIC, 1, "xfe.xtrig1.outb"),
    (SCHEMATIC, 2, "xfe.xtrig2.outb"),
])
def test_inverted_node(netlist, channel, node):
    assert inverted_node(netlist, channel) == node


@pytest.mark.parametrize("netlist", [
    EXTRACTED.replace("xtrig1_outb", "xtrig1_outb2"),
    SCHEMATIC.split(".subckt pwcdc_schmitt")[0],
    SCHEMATIC.replace("pwcdc_frontend", "pwcdc_core"),
])
def test_missing_inverted_node_fails(netlist):
    with pytest.raises(SimulationError):
        inverted_node(netlist, 1)


def test_nodesets():
    lines = nodeset_lines({"xfe.xtrig1_outb": 1.7694441, "vo1": 9.7e-7})
    assert lines.splitlines() == [".nodeset v(vo1)=9.7e-07", ".nodeset v(xfe.xtrig1_outb)=1.7694441"]


SETTLED = {"vo1": 1e-6, "xfe.xtrig1_outb": 1.769}
WATCHED = [("vo1", False), ("xfe.xtrig1_outb", True)]


def test_untripped_branch_passes():
    check_branch("vo1 = 9.7E-07\nxfe.xtrig1_outb = 1.7694\n", SETTLED, WATCHED, 1.8)


@pytest.mark.parametrize("text, message", [
    ("vo1 = 1.8\nxfe.xtrig1_outb = 6.2E-08\n", "tripped"),
    ("vo1 = 3.4E-06\nxfe.xtrig1_outb = 1.694\n", "settled"),
    ("vo1 = 9.7E-07\n", "printed no"),
])
def test_wrong_operating_point_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        check_branch(text, SETTLED, WATCHED, 1.8)
