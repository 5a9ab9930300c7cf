# ============================================================================
# test_search.py       offset trim search and worst-case picking
# ============================================================================

import pytest

from pwcdc import command
from pwcdc.command import largest
from pwcdc.search import TrimSearch


def dac(offset_at_zero, step=3.0):
    return lambda code: offset_at_zero - step * code


@pytest.mark.parametrize("untrimmed", [-44.0, -20.5, -1.0, 0.0, 2.9, 23.8, 46.0])
def test_search_finds_nearest_code(untrimmed):
    offset_of = dac(untrimmed + 15.5 * 3.0)
    best = min(range(32), key=lambda code: abs(offset_of(code)))
    code, offset = TrimSearch(offset_of).run()
    assert code == best
    assert offset == pytest.approx(offset_of(best))
    assert abs(offset) <= 1.5 + 1e-9 or code in (0, 31)


def test_search_tries_the_neighbour():
    # 15 reads +1.4 fF and 16 reads -0.2 fF: the successive approximation
    # stops on 15, and the neighbour wins
    offsets = {code: 46.4 - 3.0 * code for code in range(32)}
    offsets[16] = -0.2
    code, offset = TrimSearch(offsets.__getitem__).run()
    assert (code, offset) == (16, -0.2)


def test_search_runs_few_conversions():
    search = TrimSearch(dac(30.0))
    search.run()
    assert len(search.seen) <= 7


def test_out_of_reach_ends_at_the_last_code():
    assert TrimSearch(dac(200.0)).run()[0] == 31
    assert TrimSearch(dac(-200.0)).run()[0] == 0


def test_swapped_dac_sign_is_not_trimmed():
    # a DAC wired the wrong way round leaves a large offset, which the trim
    # row then shows
    code, offset = TrimSearch(lambda code: -46.5 + 3.0 * code).run()
    assert abs(offset) > 40


@pytest.mark.parametrize("values, expected", [
    ([3.0, -7.5, 5.0], -7.5),
    ([-7.5, 3.0, 5.0], -7.5),
    ([-5.0, 7.5], 7.5),
    ([7.5, -5.0], 7.5),
])
def test_largest_keeps_sign_in_either_order(values, expected):
    assert largest(values) == expected


# ----------------------------------------------------------------------------
# Local steps from the decoder table
# ----------------------------------------------------------------------------

def segmented_dac(binary, segments, offset_at_zero=40.0, coupling=0.0):
    """Offset as code 0 plus the binary bits and segments that the code turns
    on, and a coupling term on codes with both a binary bit and a segment on,
    none of which is in the decoder table."""
    def offset_of(code):
        bits = [bit for bit in range(2) if code >> bit & 1]
        upper = code >> 2
        return (offset_at_zero + sum(binary[bit] for bit in bits) + sum(segments[:upper])
                + (coupling if bits and upper else 0.0))
    return offset_of


def bit_weight_steps(offset_of):
    """The former method: every code from the five bit weights of codes 0,
    1, 2, 4, 8 and 16."""
    weights = [offset_of(1 << bit) - offset_of(0) for bit in range(5)]
    level = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
             for code in range(32)]
    return [level[code] - level[code + 1] for code in range(31)]


EVEN = [-12.0] * 7
UNEQUAL = [-12.0, -11.4, -12.9, -12.3, -11.7, -12.6, -12.1]


@pytest.mark.parametrize("binary, segments, largest_step, smallest_step", [
    # segment 4 is heavy: 13.5 against 12, so 15 to 16 steps 4.5
    ([-3.0, -6.0], EVEN[:3] + [-13.5] + EVEN[4:], 4.5, 3.0),
    # the LSB is heavy: every even code steps 4.5, every odd one 1.5
    ([-4.5, -6.0], EVEN, 4.5, 1.5),
])
def test_steps_from_the_table_either_end(binary, segments, largest_step, smallest_step):
    steps = TrimSearch(segmented_dac(binary, segments, coupling=7.0)).steps()
    assert len(steps) == 31
    assert max(abs(step) for step in steps) == pytest.approx(largest_step)
    assert min(steps) == pytest.approx(smallest_step)


def test_unequal_segments_known_answer():
    offset_of = segmented_dac([-3.0, -6.0], UNEQUAL, offset_at_zero=46.0)
    exact = [offset_of(code) - offset_of(code + 1) for code in range(31)]
    steps = TrimSearch(offset_of).steps()
    assert steps == pytest.approx(exact, abs=1e-12)
    # 15 to 16 turns off both binary bits and three segments, and turns on four
    assert steps[15] == pytest.approx(12.3 - 9.0)
    # the bit weights take code 12 as 4 plus 8, which counts segment 1 twice
    former = bit_weight_steps(offset_of)
    assert max(abs(a - b) for a, b in zip(former, exact)) > 0.5


def test_weights_name_each_element():
    weights = TrimSearch(segmented_dac([-3.0, -6.0], UNEQUAL)).weights()
    assert list(weights) == ["bit0", "bit1"] + ["segment%d" % j for j in range(1, 8)]
    assert weights["bit1"] == pytest.approx(-6.0)
    assert [weights["segment%d" % j] for j in range(1, 8)] == pytest.approx(UNEQUAL)


def test_light_segment_gives_a_negative_step():
    # segment 4 of 4 fF against the 9 fF of the binary bits: 15 to 16 raises
    # the offset by 5 fF
    segments = EVEN[:3] + [-4.0] + EVEN[4:]
    steps = TrimSearch(segmented_dac([-3.0, -6.0], segments)).steps()
    assert steps[15] == pytest.approx(-5.0)
    assert min(steps) == pytest.approx(-5.0)
    assert max(abs(step) for step in steps) == pytest.approx(5.0)


def test_steps_reuse_the_search():
    search = TrimSearch(segmented_dac([-3.0, -6.0], EVEN, offset_at_zero=45.0))
    search.run()
    searched = set(search.seen)
    search.steps()
    table = {0, 1, 2, 4, 8, 12, 16, 20, 24, 28}
    assert set(search.seen) - searched <= table
    assert table <= set(search.seen)


def test_garbled_reading_fails():
    with pytest.raises(ValueError):
        TrimSearch(lambda code: "no reading").steps()


class FakeConverter:
    """Pulse widths from a DAC function of the offset in fF, one run a code,
    and a sensitivity of 1.6 ns/fF."""

    def __init__(self, offset_of):
        self.offset_of = offset_of
        self.runs = 0

    def reading(self):
        def read(rtrim, otrim, g):
            self.runs += 1
            return (self.offset_of(otrim) + 200.0 * g) * 1.6e-9
        return read

    def tumble(self, otrim, rtrim=8):
        self.runs += 2
        return 1.6e-9, self.offset_of(otrim) + 0.5 * (rtrim - 8)


def test_trim_prints_the_local_steps(capsys):
    converter = FakeConverter(segmented_dac([-3.0, -6.0], EVEN[:3] + [-13.5] + EVEN[4:],
                                            offset_at_zero=47.0))
    command.trim(converter)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["step_max_ff"]) == pytest.approx(4.5)
    assert float(printed["step_min_ff"]) == pytest.approx(3.0)
    assert float(printed["rtrim0_offset_ff"]) - float(printed["offset_ff"]) == pytest.approx(-4.0)
    # the search, both ends and the table codes, each code once, the tumble
    # and the two RTRIM ends
    assert converter.runs <= 19
