# ============================================================================
# production.py        production trim: RTRIM, OTRIM search, tumble
# ============================================================================

from dataclasses import dataclass

from .search import TrimSearch

RTRIM_CODES = 16
TUMBLE_FF = 200.0         # CS1 - CS2 moves 0.2 pF a g
REST = 0.0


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
        """Sensitivity from a +-1 g tumble at the chosen codes, and the offset
        at rest in fF through it."""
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
