# ============================================================================
# single.py            single conversions on transistors, for trim benches
# ============================================================================

import os
from pathlib import Path

from .conversion import conversions
from .ngspice import Session, SimulationError

REST = 1e-12
TUMBLE = 0.1e-12          # each half moves 0.1 pF at 1 g
FULL_RUN = 4.5e-6
MARGIN = 1.2
SLACK = 0.2e-6
ROOT = Path(__file__).resolve().parent.parent

DECK = """* pwcdc single conversions of one mismatch sample
.include {header}
.include {netlist}
.include {root}/build/layout/pwcdc_core_wired.spice
.include {root}/benches/fixture.spice
.param cs1=1p cs2=1p rtrim=8 otrim=16 dth=0
VDD VDD 0 {{vdd}}
.ic v(s1)=0 v(s2)=0
.save v(s1) v(s2) v(vo1) v(vo2) v(rst)
.end
"""


class Converter:
    """Single conversions of one mismatch sample, each from both nodes at 0 V."""

    def __init__(self, folder=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        deck = self.folder / "single.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                    netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
        self.session = Session(deck, self.folder)
        self.longest = None
        self.runs = 0

    def _stop(self):
        """Run length: the longest ramp seen so far with a margin, or the
        full window before any."""
        if self.longest is None:
            return FULL_RUN
        return min(FULL_RUN, MARGIN * self.longest + SLACK)

    def pulse(self, otrim, **conditions):
        return self.convert(otrim, **conditions)[0].pulse

    def convert(self, otrim, g=0.0, vdd=None, vddd=None, temp=None, rtrim=8):
        """The first conversion of a run and its waveform."""
        params = {"otrim": otrim, "rtrim": rtrim,
                  "cs1": REST + g * TUMBLE, "cs2": REST - g * TUMBLE}
        if vdd is not None:
            params["vdd"] = vdd
        if vddd is not None:
            params["vddd"] = vddd
        level = params.get("vdd", float(os.environ["SIGNOFF_VDD"]))

        # a short run that misses an edge is repeated once over the full window
        for stop in dict.fromkeys((self._stop(), FULL_RUN)):
            self.runs += 1
            wave = self.session.tran(params, "10n", f"{stop:.4g}",
                                     ["v(s1)", "v(s2)", "v(vo1)", "v(vo2)", "v(rst)"],
                                     f"single_{self.runs}", temp=temp)
            found = conversions(wave, level, from_start=True)
            if found and found[0].start == 0:
                first = found[0]
                self.longest = max(self.longest or 0.0, first.width1, first.width2)
                return first, wave
        raise SimulationError(f"run {self.runs}: no conversion from the start "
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
