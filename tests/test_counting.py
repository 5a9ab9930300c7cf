# ============================================================================
# test_counting.py     known answers of the counter reference
# ============================================================================

import math
import random
from fractions import Fraction

import pytest

from pwcdc.counting import (LFSR_TAPS, RATIO_LATENCY, RESET_STATE, Event, dither_codes,
                            first_edge_at, input_changes, lfsr_step, ratio, reading, readings,
                            sampled_counts, simulate, simulated_readings)

NS = 1e-9
PERIOD = 20 * NS
SETTLED = {"rst_n": 1, "conv_rst": 1, "vo1": 0, "vo2": 0}


def conversion(start, edge1, edge2, end):
    return (start * NS, edge1 * NS, edge2 * NS, end * NS)


# ----------------------------------------------------------------------------
# Hand-computed readings
# ----------------------------------------------------------------------------
# Rising clock edges at 5 + 20 k ns, falling edges 10 ns later. The first
# conversion is discarded. Every edge from the start of a ramp to the VO
# edge counts. The second conversion counts the rising edges from 905 to
# 1505 ns while VO1 is low (31) and the falling edges from 915 to 1495 ns
# (30), and for VO2 the rising edges to 1285 ns (20) and the falling edges
# to 1295 ns (20). The third counts rising edges from 1705 to 2225 ns (27)
# and falling edges to 2215 ns (26) for VO1, and to 2285 ns (30) and
# 2275 ns (29) for VO2.

HAND = [conversion(100, 700, 500, 720),
        conversion(900, 1510, 1300, 1530),
        conversion(1700, 2230, 2290, 2310)]


def test_hand_computed_reading():
    assert reading(HAND, PERIOD, 5 * NS, conversions_per_reading=2) == (114, 99)


def test_channels_swap_with_the_edges():
    swapped = [(start, edge2, edge1, end) for start, edge1, edge2, end in HAND]
    assert reading(swapped, PERIOD, 5 * NS, conversions_per_reading=2) == (99, 114)


def test_phase_moves_a_count():
    # rising edges at 15 + 20 k ns, so a falling edge opens each ramp: VO1
    # 915 to 1495 and 905 to 1505 (30 + 31), VO2 to 1295 and 1285 (20 + 20),
    # then VO1 1715 to 2215 and 1705 to 2225 (26 + 27), VO2 to 2275 and
    # 2285 (29 + 30); with a 20% duty the falling edges lie at 19 + 20 k ns
    # and open no ramp, so VO1 counts 30 + 30 and 26 + 26, VO2 20 + 20 and
    # 29 + 29
    assert reading(HAND, PERIOD, 15 * NS, conversions_per_reading=2) == (114, 99)
    assert reading(HAND, PERIOD, 15 * NS, conversions_per_reading=2, duty=0.2) == (112, 98)


def test_locked_period_repeats_one_count():
    # 200 clocks a conversion, so every conversion sees the same phase:
    # rising edges 20 to 2980 ns (149) and to 2500 ns (125), falling edges
    # 10 to 2990 ns (150) and to 2490 ns (125)
    items = [conversion(4000 * i + 3, 4000 * i + 2990.5, 4000 * i + 2500.5, 4000 * i + 3100)
             for i in range(66)]
    assert reading(items, PERIOD, 0.0) == (64 * 299, 64 * 250)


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


# ----------------------------------------------------------------------------
# Clock duty and the direct sum
# ----------------------------------------------------------------------------

def test_duty_moves_the_falling_edges():
    # falling edges 16 ns after the rising ones, at 1 + 20 k ns: each ramp
    # opens on a falling edge, so VO1 counts 31 + 31 and 27 + 27, VO2 20 + 20
    # and 30 + 30; at 6 ns the counts are those of a half duty
    assert reading(HAND, PERIOD, 5 * NS, conversions_per_reading=2, duty=0.8) == (116, 100)
    assert reading(HAND, PERIOD, 5 * NS, conversions_per_reading=2, duty=0.3) == (114, 99)


def outcome(function, *arguments):
    try:
        return function(*arguments)
    except ValueError as error:
        return str(error)


def test_direct_sum_matches_the_simulation():
    rng = random.Random(11)
    direct = 0
    for _ in range(300):
        period = rng.choice([20 * NS, 20 * NS * (1 + 1 / 8320), 40 * NS])
        phase = rng.uniform(0, period)
        duty = rng.choice([0.5, 0.45, 0.7])
        start, items = rng.uniform(0, 100 * NS), []
        for _ in range(9):
            ramp = rng.uniform(40 * NS, 3000 * NS)
            edge1, edge2 = start + rng.uniform(0.2, 1) * ramp, start + rng.uniform(0.2, 1) * ramp
            if rng.random() < 0.3:
                # an edge exactly on a falling clock edge
                edge1 = max(start + NS, (phase + round((edge1 - phase) / period) * period)
                            + duty * period)
            end = max(edge1, edge2) + 8.4 * NS
            items.append((start, edge1, edge2, end))
            short = rng.random() < 0.05
            start = end + (rng.uniform(10 * NS, 30 * NS) if short else rng.uniform(150 * NS, 300 * NS))
        direct += sampled_counts(items, period, phase, duty) is not None
        assert outcome(readings, items, period, phase, 4, 2, duty) \
            == outcome(simulated_readings, input_changes(items), period, phase, 4, 2, duty)
    assert 50 < direct < 300


def test_direct_sum_refuses_a_short_rst():
    # RST high from 720 to 724 ns holds no clock edge
    items = [conversion(100, 700, 500, 720), conversion(724, 1510, 1300, 1530)]
    assert sampled_counts(items, PERIOD, 5 * NS, 0.5) is None


# ----------------------------------------------------------------------------
# RST pulses shorter than a clock
# ----------------------------------------------------------------------------
# Rising edges at 5 + 20 k ns. The conversions are split where the rising
# edges see RST, and each edge counts where conv_rst and the VO are low at
# it, so a pulse seen by one edge kind only never loses or repeats a count.

FIRST = conversion(100, 700, 500, 720)
LAST = conversion(1800, 2230, 2290, 2310)


def test_rst_seen_by_the_rising_edges_only():
    # RST from 1318 to 1326 ns holds the rising edge at 1325 only. VO1
    # counts 905 to 1305 and 915 to 1295 (21 + 20), then 1345 to 1605 and
    # 1335 to 1595 (14 + 14); VO2 18 + 17, then 13 + 13
    items = [FIRST, conversion(900, 1310, 1250, 1318), conversion(1326, 1610, 1590, 1630), LAST]
    assert sampled_counts(items, PERIOD, 5 * NS, 0.5)[1:3] == [[41, 35], [28, 26]]
    assert reading(items, PERIOD, 5 * NS, conversions_per_reading=2) == (69, 61)
    assert simulated_readings(input_changes(items), PERIOD, 5 * NS, 1, 2, 0.5) == [(69, 61)]


def test_rst_seen_by_the_falling_edges_only():
    # RST from 1330 to 1338 ns holds the falling edge at 1335 only, so the
    # second and third conversions count as one, and the edge at 1335 is
    # not counted: VO1 21 + 20 and 14 + 13, VO2 18 + 17 and 13 + 12; the
    # last conversion adds 22 + 21 and 25 + 24
    items = [FIRST, conversion(900, 1310, 1250, 1330), conversion(1338, 1610, 1590, 1630), LAST]
    assert sampled_counts(items, PERIOD, 5 * NS, 0.5) is None
    assert reading(items, PERIOD, 5 * NS, conversions_per_reading=2) == (111, 109)


# ----------------------------------------------------------------------------
# Dither LFSR
# ----------------------------------------------------------------------------

def test_lfsr_steps_from_reset():
    # 0xACE1: taps 15, 14, 12, 3 give 1, 0, 0 into bit 0
    assert [hex(state) for state in (lfsr_step(0xACE1), lfsr_step(0x59C3), lfsr_step(0xB386))] \
        == ["0x59c3", "0xb386", "0x670c"]
    assert RESET_STATE == 0xACE1 and LFSR_TAPS == (15, 14, 12, 3)
    assert dither_codes(1) == [0x670C & 7]


def test_lfsr_is_maximal():
    state, steps = lfsr_step(RESET_STATE), 1
    while state != RESET_STATE:
        state, steps = lfsr_step(state), steps + 1
    assert steps == (1 << 16) - 1


def test_dither_codes_run_on_from_a_state():
    codes = dither_codes(20)
    state = RESET_STATE
    for _ in range(3 * 12):
        state = lfsr_step(state)
    assert dither_codes(8, state) == codes[12:]
    assert set(dither_codes(500)) == set(range(8))


@pytest.mark.parametrize("state", [0, 1 << 16, -5])
def test_dither_codes_refuse_a_dead_state(state):
    with pytest.raises(ValueError, match="LFSR state"):
        dither_codes(4, state)


# ----------------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------------

def rounded(n1, n2):
    value = Fraction(1 << 15) * (n1 - n2) / (n1 + n2)
    magnitude = math.floor(abs(value) + Fraction(1, 2))
    return min(magnitude, 32767) if value >= 0 else -magnitude


@pytest.mark.parametrize("n1, n2, x, flag", [
    (65539, 65533, 2, 0), (65533, 65539, -2, 0),       # 1.5
    (65537, 65535, 1, 0), (65535, 65537, -1, 0),       # 0.5
    (3000, 1000, 16384, 0), (1000, 3000, -16384, 0),
    (131071, 0, 32767, 1), (0, 131071, -32768, 1),
    (131071, 1, 32767, 0), (1, 131071, -32768, 0),
    (0, 0, 0, 1), (131071, 131071, 0, 0),
])
def test_ratio_known_answers(n1, n2, x, flag):
    assert ratio(n1, n2) == (x, flag)


def test_ratio_matches_exact_rounding():
    rng = random.Random(5)
    for _ in range(20000):
        n1 = rng.randrange(1 << 17)
        n2 = max(0, min((1 << 17) - 1, n1 + rng.randrange(-50, 51))) if rng.random() < 0.3 \
            else rng.randrange(1 << 17)
        if n1 + n2:
            assert ratio(n1, n2)[0] == rounded(n1, n2), (n1, n2)


@pytest.mark.parametrize("n1, n2", [(-1, 5), (5, 1 << 17)])
def test_ratio_refuses_counts_beyond_17_bits(n1, n2):
    with pytest.raises(ValueError, match="count"):
        ratio(n1, n2)


# ----------------------------------------------------------------------------
# Dither loads and ratio timing
# ----------------------------------------------------------------------------
# Rising edges every 20 ns from 0. conv_rst falls at 105 ns: sampled at
# edge 6 (120 ns), seen as a fall at edge 8, the LFSR steps at edges 9 to
# 11 and dth loads at edge 12.

def dither_run(dither_en, extra=()):
    levels = dict(SETTLED, dither_en=dither_en)
    changes = [(105, "conv_rst", 0), (3005, "conv_rst", 1), (3205, "conv_rst", 0)] + list(extra)
    return [event for event in simulate(changes, 20, 0, 300, levels, settled=True)
            if event.kind == "dither"]


def test_dither_loads_early_in_the_ramp():
    codes = dither_codes(2)
    found = dither_run(1)
    assert [(event.clock, event.code) for event in found] == [(12, codes[0]), (167, codes[1])]
    assert found[0].state == 0x670C


def test_dither_off_loads_zero_and_steps_on():
    found = dither_run(0, [(3100, "dither_en", 1)])
    assert [(event.clock, event.code) for event in found] == [(12, 0), (167, dither_codes(2)[1])]


def test_ratio_follows_each_reading():
    items = [conversion(4000 * i + 3, 4000 * i + 2990.5, 4000 * i + 2500.5, 4000 * i + 3100)
             for i in range(66)]
    changes = [(round(time / NS), name, level) for time, name, level in input_changes(items)]
    found = simulate(changes, 20, 0, 14000, SETTLED, settled=True)
    reading_event = next(event for event in found if event.kind == "reading")
    result = next(event for event in found if event.kind == "ratio")
    assert result.clock - reading_event.clock == RATIO_LATENCY == 19
    assert (result.x, result.flag) == ratio(reading_event.n1, reading_event.n2)


def test_reset_clears_dth():
    levels = dict(SETTLED, dither_en=1)
    changes = [(105, "conv_rst", 0), (515, "rst_n", 0), (530, "rst_n", 1)]
    found = simulate(changes, 20, 0, 60, levels, settled=True)
    assert [event.kind for event in found] == ["dither", "cleared"]
    assert found[1].clock == 26


# ----------------------------------------------------------------------------
# Mean count over the clock phase
# ----------------------------------------------------------------------------

def ramp_list(seed, count):
    rng = random.Random(seed)
    items, start = [], 150 * NS
    for _ in range(count):
        edge1 = start + rng.uniform(2000 * NS, 2600 * NS)
        edge2 = start + rng.uniform(2000 * NS, 2600 * NS)
        end = max(edge1, edge2) + 8.4 * NS
        items.append((start, edge1, edge2, end))
        start = end + rng.uniform(150 * NS, 250 * NS)
    return items


@pytest.mark.parametrize("duty", [0.5, 0.4])
def test_mean_count_matches_the_edge_times(duty):
    # Averaged over the clock phase, each edge kind counts (t_vo - t_start)
    # / T, so n1 + n2 is the summed ramp time in half clocks
    items = ramp_list(23, 65)
    half = PERIOD / 2
    want1 = sum(edge1 - start for start, edge1, _, _ in items[1:]) / half
    want2 = sum(edge2 - start for start, _, edge2, _ in items[1:]) / half
    rng = random.Random(29)
    totals, first, second = [], [], []
    for _ in range(200):
        n1, n2 = reading(items, PERIOD, rng.uniform(0, PERIOD), duty=duty)
        totals.append(n1 + n2)
        first.append(n1)
        second.append(n2)
    assert abs(sum(totals) / len(totals) - (want1 + want2)) < 0.1 * 64
    assert abs(sum(first) / len(first) - want1) < 0.1 * 64
    assert abs(sum(second) / len(second) - want2) < 0.1 * 64
