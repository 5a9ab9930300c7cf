# ============================================================================
# production.py        production trim: RTRIM, OTRIM search, tumble
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .counting import readings as count_readings
from .model import CLOCK, READING, SPARE
from .model import REST as REST_CS
from .search import TrimSearch

RTRIM_CODES = 16
TUMBLE_FF = 200.0         # CS1 - CS2 moves 0.2 pF a g
REST = 0.0
PERIOD_CLOCKS = 130       # conversion period at rest, typical model at RTRIM 8
# Step k of the clock adds k clocks of phase walk over one reading at that
# period, so each reading sweeps the whole clock period.
CLOCKS = tuple(1 / CLOCK * (1 + step / (READING * PERIOD_CLOCKS)) for step in (1, 2, 3, 4))


@dataclass
class Trim:
    rtrim: int
    otrim: int
    sensitivity: float    # reading per fF of CS1 - CS2
    offset_ff: float      # at rest, at the chosen codes


class Production:
    """Trim of one part through read(rtrim, otrim, g), a reading that rises
    with CS1 - CS2: the pulse width t1 - t2 of one conversion on transistors,
    or X from averaged counter readings on the model.

    RTRIM is set first, because it moves the offset (a higher IC lowers the
    sources' gm/ID). A new RTRIM code drops the OTRIM code and the
    sensitivity, so nothing trimmed at another code is reported."""

    def __init__(self, read):
        self.read = read
        self.rtrim = None
        self.search = None
        self.result = None

    def set_rtrim(self, code):
        if not 0 <= code < RTRIM_CODES:
            raise ValueError(f"RTRIM code {code} out of range")
        self.rtrim = code
        self.search = None
        self.result = None

    def search_otrim(self):
        if self.rtrim is None:
            raise RuntimeError("RTRIM must be set before the offset search")
        self.search = TrimSearch(lambda code: self.read(self.rtrim, code, REST))
        code, _ = self.search.run()
        return code

    def tumble(self, otrim):
        """Sensitivity from a +-1 g tumble at the chosen codes."""
        up = self.read(self.rtrim, otrim, +1.0)
        down = self.read(self.rtrim, otrim, -1.0)
        sensitivity = (up - down) / (2 * TUMBLE_FF)
        if not sensitivity > 0:
            raise ValueError(f"tumble reads {up:.6g} at +1 g and {down:.6g} at -1 g: "
                             "the reading does not rise with CS1 - CS2")
        return sensitivity

    def run(self, rtrim):
        self.set_rtrim(rtrim)
        code = self.search_otrim()
        sensitivity = self.tumble(code)
        self.result = Trim(rtrim, code, sensitivity, self.search.offset(code) / sensitivity)
        return self.result

    def offset_ff(self, otrim):
        """Offset at rest of an OTRIM code at the present RTRIM, in fF."""
        if self.result is None:
            raise RuntimeError("no trim at the present RTRIM code")
        return self.search.offset(otrim) / self.result.sensitivity


# ----------------------------------------------------------------------------
# Counter readings on the model
# ----------------------------------------------------------------------------

def counter_reading(part, clocks=CLOCKS, readings=4, seed=1):
    """read(rtrim, otrim, g) of a model part: the mean X = (N1 - N2) / (N1 + N2)
    of 64-conversion readings in a row at each clock frequency, each run
    from a random clock phase with fresh noise."""
    if not clocks or readings < 1:
        raise ValueError("a counter reading needs a clock and a reading")
    rng = np.random.default_rng(seed)

    def read(rtrim, otrim, g):
        model = part.at_rtrim(rtrim).at_code(otrim)
        half = g * TUMBLE_FF / 2 * 1e-15
        ratios = []
        for frequency in clocks:
            period = 1 / frequency
            phase = rng.uniform(0, period)
            sequence = model.conversions(REST_CS + half, REST_CS - half,
                                         readings * READING + SPARE, rng=rng)
            for n1, n2 in count_readings(sequence, period, phase, readings):
                ratios.append((n1 - n2) / (n1 + n2))
        return float(np.mean(ratios))

    return read
