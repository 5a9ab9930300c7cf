# ============================================================================
# test_search.py       offset trim search and worst-case picking
# ============================================================================

import pytest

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
