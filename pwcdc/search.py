# ============================================================================
# search.py            offset trim search over the OTRIM code
# ============================================================================

CODES = 32
MIDDLE = (15, 16)

# Decoder of the offset DAC: OTRIM bits 0 and 1 are binary, and the code
# over 4 turns on that many thermometer segments of four units.
BINARY_BITS = 2
SEGMENT_CODE = 1 << BINARY_BITS
SEGMENTS = CODES // SEGMENT_CODE - 1


def elements_on(code):
    """The binary bits and segments that a code turns on, by name."""
    on = ["bit%d" % bit for bit in range(BINARY_BITS) if code >> bit & 1]
    on += ["segment%d" % segment for segment in range(1, code // SEGMENT_CODE + 1)]
    return on


def table_codes():
    """Code 0, each binary bit alone and each thermometer code."""
    return ([0] + [1 << bit for bit in range(BINARY_BITS)]
            + [SEGMENT_CODE * segment for segment in range(1, SEGMENTS + 1)])


class TrimSearch:
    """Successive approximation of the OTRIM code, on a measured offset that
    falls as the code rises (a higher code sends more DAC current to
    channel 1). The code found and its upper neighbour are both tried and
    the smaller magnitude is kept."""

    def __init__(self, offset_of, bits=5):
        self.offset_of = offset_of
        self.bits = bits
        self.seen = {}

    def offset(self, code):
        if not 0 <= code < (1 << self.bits):
            raise ValueError(f"OTRIM code {code} out of range")
        if code not in self.seen:
            self.seen[code] = float(self.offset_of(code))
        return self.seen[code]

    def run(self):
        code = 0
        for bit in reversed(range(self.bits)):
            trial = code | (1 << bit)
            if self.offset(trial) >= 0:
                code = trial
        candidates = [code] + ([code + 1] if code + 1 < (1 << self.bits) else [])
        best = min(candidates, key=lambda candidate: abs(self.offset(candidate)))
        return best, self.offset(best)

    def weights(self):
        """Offset change of each binary bit alone from code 0, and of each
        segment from the thermometer code below it."""
        if self.bits != BINARY_BITS + SEGMENTS.bit_length():
            raise ValueError(f"the DAC decoder has 5 bits, not {self.bits}")
        base = self.offset(0)
        weights = {"bit%d" % bit: self.offset(1 << bit) - base for bit in range(BINARY_BITS)}
        for segment in range(1, SEGMENTS + 1):
            weights["segment%d" % segment] = (self.offset(SEGMENT_CODE * segment)
                                              - self.offset(SEGMENT_CODE * (segment - 1)))
        return weights

    def levels(self):
        """Offset of every code, as code 0 plus the elements it turns on."""
        weights = self.weights()
        base = self.offset(0)
        return [base + sum(weights[name] for name in elements_on(code)) for code in range(CODES)]

    def steps(self):
        """Offset fall between each pair of adjacent codes, built from the
        decoder table, so only the table's ten codes are simulated."""
        level = self.levels()
        return [level[code] - level[code + 1] for code in range(len(level) - 1)]
