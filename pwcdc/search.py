# ============================================================================
# search.py            offset trim search over the OTRIM code
# ============================================================================

CODES = 32
MIDDLE = (15, 16)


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
        """Offset change of each bit set alone, from code 0."""
        base = self.offset(0)
        return [self.offset(1 << bit) - base for bit in range(self.bits)]

    def steps(self):
        """Offset fall between each pair of adjacent codes, built from the bit
        weights. A code's offset is taken as that of code 0 plus the weights
        of its set bits, so only six codes are simulated."""
        weights = self.weights()
        level = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
                 for code in range(1 << self.bits)]
        return [level[code] - level[code + 1] for code in range(len(level) - 1)]
