# ============================================================================
# test_counting.py     known answers of the counter reference
# ============================================================================

import random

import pytest

from pwcdc.counting import Event, first_edge_at, input_changes, reading, simulate

NS = 1e-9
PERIOD = 20 * NS
SETTLED = {"rst_n": 1, "conv_rst": 1, "vo1": 0, "vo2": 0}


def conversion(start, edge1, edge2, end):
    return (start * NS, edge1 * NS, edge2 * NS, end * NS)


# ----------------------------------------------------------------------------
# Hand-computed readings
# ----------------------------------------------------------------------------
# Rising clock edges at 5 + 20 k ns, falling edges 10 ns later. The first
# conversion is discarded. A falling edge counts where the rising edge
# before it lies in the ramp. The second conversion counts the rising edges
# from 905 to 1505 ns while VO1 is low (31) and the falling edges from 915
# to 1495 ns (30), and for VO2 the rising edges to 1285 ns (20) and the
# falling edges to 1295 ns (20). The third counts rising edges from 1705
# to 2225 ns (27) and falling edges to 2215 ns (26) for VO1, and to 2285 ns
# (30) and 2275 ns (29) for VO2.

HAND = [conversion(100, 700, 500, 720),
        conversion(900, 1510, 1300, 1530),
        conversion(1700, 2230, 2290, 2310)]


def test_hand_computed_reading():
    assert reading(HAND, PERIOD, 5 * NS, conversions_per_reading=2) == (114, 99)


def test_channels_swap_with_the_edges():
    swapped = [(start, edge2, edge1, end) for start, edge1, edge2, end in HAND]
    assert reading(swapped, PERIOD, 5 * NS, conversions_per_reading=2) == (99, 114)


def test_phase_moves_a_count():
    # rising edges at 15 + 20 k ns: 915 to 1495 (30 + 30) and 1295 (20 + 19),
    # then 1715 to 2215 (26 + 26) and 2275 (29 + 29)
    assert reading(HAND, PERIOD, 15 * NS, conversions_per_reading=2) == (112, 97)


def test_locked_period_repeats_one_count():
    # 200 clocks a conversion, so every conversion sees the same phase:
    # rising edges 20 to 2980 ns (149) and to 2500 ns (125), falling edges
    # 30 to 2990 ns (149) and to 2490 ns (124)
    items = [conversion(4000 * i + 3, 4000 * i + 2990.5, 4000 * i + 2500.5, 4000 * i + 3100)
             for i in range(66)]
    assert reading(items, PERIOD, 0.0) == (64 * 298, 64 * 249)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_too_few_conversions():
    with pytest.raises(ValueError, match="conversions"):
        reading(HAND[:2], PERIOD, 0.0, conversions_per_reading=2)


@pytest.mark.parametrize("index, replaced, message", [
    (1, (900, 1540, 1300, 1530), "outside"),             # an edge after the end
    (2, (1500, 2230, 2290, 2310), "before"),             # overlaps the one before
    (2, (22000, 22530, 22590, 22610), "no whole reading"),   # a stall before it
], ids=["garbled_edges", "overlapping", "stall"])
def test_bad_conversion_lists_fail(index, replaced, message):
    items = list(HAND)
    items[index] = conversion(*replaced)
    with pytest.raises(ValueError, match=message):
        reading(items, PERIOD, 0.0, conversions_per_reading=2)


def test_phase_outside_the_period():
    with pytest.raises(ValueError, match="phase"):
        reading(HAND, PERIOD, PERIOD, conversions_per_reading=2)


# ----------------------------------------------------------------------------
# Stall and reset timing
# ----------------------------------------------------------------------------

def test_stall_after_1024_clocks():
    found = simulate([], 20, 0, 1100, SETTLED, settled=True)
    assert found == [Event(1023, "stalled", level=1)]


def test_reset_release_takes_two_edges():
    # rst_n rises at 30: edge 2 (40) and edge 3 (60) fill the reset
    # synchroniser, the logic runs from edge 4, so the stall comes at 1027
    levels = dict(SETTLED, rst_n=0)
    found = simulate([(30, "rst_n", 1)], 20, 0, 1100, levels)
    assert found == [Event(1027, "stalled", level=1)]


def test_reset_clears_a_stall():
    found = simulate([(30000, "rst_n", 0), (30050, "rst_n", 1)], 20, 0, 1600, SETTLED,
                     settled=True)
    assert found == [Event(1023, "stalled", level=1), Event(1500, "cleared")]


def test_first_edge_at():
    assert first_edge_at(40, 20, 0) == 2
    assert first_edge_at(41, 20, 0) == 3
    assert first_edge_at(-5, 20, 3) == 0


# ----------------------------------------------------------------------------
# Skipping quiet stretches
# ----------------------------------------------------------------------------

def test_skip_matches_every_edge():
    rng = random.Random(7)
    names = ["conv_rst"] * 8 + ["vo1"] * 5 + ["vo2"] * 5 + ["rst_n"]
    changes, time = [], 0
    for _ in range(600):
        time += rng.choice([5, 13, 170, 900, 4000, 4000, 21000])
        changes.append((time, rng.choice(names), rng.randint(0, 1)))
    levels = {"rst_n": 0, "conv_rst": 1, "vo1": 0, "vo2": 0}
    clocks = time // 20 + 10
    fast = simulate(changes, 20, 7, clocks, levels, conversions_per_reading=2)
    slow = simulate(changes, 20, 7, clocks, levels, conversions_per_reading=2, skip=False)
    assert fast == slow
    assert any(event.kind == "reading" for event in fast)


def test_vo_falls_before_the_next_start():
    changes = input_changes([(0.0, 1e-6, 2e-6, 3e-6), (3.01e-6, 4e-6, 5e-6, 6e-6)])
    falls = [time for time, name, level in changes if name == "vo1" and level == 0]
    assert falls == pytest.approx([3.005e-6, 6.02e-6])


def test_stall_boundary():
    # RST rises 1024 clocks after the last one: no stall; 1025: stall
    def ends(gap):
        items = [conversion(100, 500, 600, 700), conversion(800, 1300, 1250, 1400),
                 conversion(800 + gap, 1200 + gap, 1250 + gap, 1400 + gap)]
        changes = [(round(time / NS), name, level) for time, name, level in input_changes(items)]
        return simulate(changes, 20, 3, 2000, SETTLED, settled=True)
    def stalls(gap):
        return [event for event in ends(gap) if event.kind == "stalled"]
    assert not stalls(1024 * 20)
    assert [event.level for event in stalls(1025 * 20)] == [1, 0]
