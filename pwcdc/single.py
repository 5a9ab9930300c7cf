# ============================================================================
# single.py            single conversions on transistors, for trim benches
# ============================================================================

import os
from pathlib import Path

from .conversion import conversions
from .ngspice import Session, SimulationError
from .waveform import WaveformError, column

REST = 1e-12
TUMBLE = 0.1e-12          # each half moves 0.1 pF at 1 g
FULL_RUN = 4.5e-6
RESET_LEAD = 1e-6         # latch release and the longest hold before the RST fall
MARGIN = 1.2
SLACK = 0.2e-6
ROOT = Path(__file__).resolve().parent.parent

DECK = """* pwcdc single conversions of one mismatch sample
.include {header}
.include {netlist}
.include {root}/build/layout/pwcdc_core_wired.spice
.include {root}/benches/fixture.spice
.param cs1=1p cs2=1p rtrim=8 otrim=16 dth=0 holdlatch=0
VDD VDD 0 {{vdd}}
.ic v(s1)=0 v(s2)=0

* Reset latch held set through the operating point and released at 20 ns
VHL HL_DRIVE 0 pwl(0 {{holdlatch}} 20n {{holdlatch}} 30n 0)
RHL HL_DRIVE HL_GATE 5k
CHL HL_GATE  0       50f
AHL %vd(HL_GATE 0) %gd(xdut.xrst.latch_n 0) swhold
.model swhold aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=10 log=TRUE)

.save v(s1) v(s2) v(vo1) v(vo2) v(rst)
.end
"""


def measured_conversion(wave, vdd, after_reset):
    """The conversion that a single run measures. After a reset it is the
    first one that starts at an RST fall, in a run that starts with RST high;
    otherwise the one that starts at time zero."""
    if not after_reset:
        found = conversions(wave, vdd, from_start=True)
        return found[0] if found and found[0].start == 0 else None
    if column(wave, "v(rst)")[0] < vdd / 2:
        raise WaveformError("run does not start with RST high")
    found = conversions(wave, vdd)
    return found[0] if found else None


class Converter:
    """Single conversions of one mismatch sample. With after_reset each is
    the first conversion after an RST fall, as every conversion is in
    continuous operation: the operating point is taken with the reset latch
    held set, which holds both nodes at 0 V, and the latch is released at
    20 ns. Otherwise each conversion runs from both nodes at 0 V with no
    RST fall before it."""

    def __init__(self, folder=None, after_reset=False):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        deck = self.folder / "single.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                    netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
        self.session = Session(deck, self.folder)
        self.after_reset = after_reset
        self.full = FULL_RUN + (RESET_LEAD if after_reset else 0.0)
        self.latest = None
        self.longest = None
        self.runs = 0

    def _stop(self):
        """Run length: the latest start and the longest ramp seen so far with
        a margin, or the full window before any."""
        if self.longest is None:
            return self.full
        return self.latest + min(FULL_RUN, MARGIN * self.longest + SLACK)

    def pulse(self, otrim, **conditions):
        return self.convert(otrim, **conditions)[0].pulse

    def convert(self, otrim, g=0.0, vdd=None, vddd=None, temp=None, rtrim=8):
        """The measured conversion of a run and its waveform."""
        params = {"otrim": otrim, "rtrim": rtrim, "holdlatch": int(self.after_reset),
                  "cs1": REST + g * TUMBLE, "cs2": REST - g * TUMBLE}
        if vdd is not None:
            params["vdd"] = vdd
        if vddd is not None:
            params["vddd"] = vddd
        level = params.get("vdd", float(os.environ["SIGNOFF_VDD"]))

        # a short run that misses an edge is repeated once over the full window
        for stop in dict.fromkeys((self._stop(), self.full)):
            self.runs += 1
            wave = self.session.tran(params, "10n", f"{stop:.4g}",
                                     ["v(s1)", "v(s2)", "v(vo1)", "v(vo2)", "v(rst)"],
                                     f"single_{self.runs}", temp=temp)
            first = measured_conversion(wave, level, self.after_reset)
            if first is not None:
                self.latest = max(self.latest or 0.0, first.start)
                self.longest = max(self.longest or 0.0, first.width1, first.width2)
                return first, wave
        start = "after an RST fall" if self.after_reset else "from the start"
        raise SimulationError(f"run {self.runs}: no conversion {start} "
                              f"(otrim {otrim}, {g:+g} g)")

    def tumble(self, otrim, **conditions):
        """Sensitivity d(t1 - t2)/d(CS1 - CS2) in s/F and the offset in fF,
        both from a +-1 g tumble; the offset is the mean of the two pulses."""
        up = self.pulse(otrim, g=+1, **conditions)
        down = self.pulse(otrim, g=-1, **conditions)
        sensitivity = (up - down) / (4 * TUMBLE)
        return sensitivity, (up + down) / 2 / sensitivity * 1e15

    def sensitivity(self, otrim, **conditions):
        return self.tumble(otrim, **conditions)[0]

    def reading(self, **conditions):
        """The production procedure's reading: the pulse width of one
        conversion at the given codes and tilt."""
        return lambda rtrim, otrim, g: self.pulse(otrim, g=g, rtrim=rtrim, **conditions)

    def close(self):
        self.session.close()
