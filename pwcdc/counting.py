# ============================================================================
# counting.py          cycle-accurate reference of pwcdc_counter
# ============================================================================

import math
from dataclasses import dataclass

CONVERSIONS_PER_READING = 64
COUNT_MASK = (1 << 10) - 1
SUM_MASK = (1 << 16) - 1
IDLE_LIMIT = 1023
VO_FALL = 20e-9          # trigger outputs fall this long after RST rises
SIGNALS = ("rst_n", "conv_rst", "vo1", "vo2")


@dataclass(frozen=True)
class Event:
    """A change of the counter's outputs, seen after rising clock edge
    `clock` (0 at the first edge).

    kind is "reading" (valid pulses and n1, n2 load), "stalled" (stalled
    takes `level`) or "cleared" (rst_n asserted before this edge cleared
    every output)."""
    clock: int
    kind: str
    n1: int = 0
    n2: int = 0
    level: int = 0


# ----------------------------------------------------------------------------
# Register state
# ----------------------------------------------------------------------------

class Counter:
    """The registers of pwcdc_counter, updated one rising clock edge at a
    time. Inputs are sampled at the edge, and a change exactly at the edge
    counts as seen."""

    def __init__(self, conversions_per_reading=CONVERSIONS_PER_READING):
        if conversions_per_reading < 1:
            raise ValueError("a reading needs at least one conversion")
        self.last = conversions_per_reading - 1
        self.reset_meta = self.reset_sync = 0
        self.clear()

    def clear(self):
        self.conv_meta = self.conv_sync = self.conv_last = 0
        self.vo1_meta = self.vo1_sync = 0
        self.vo2_meta = self.vo2_sync = 0
        self.count1 = self.count2 = 0
        self.running = 0
        self.sum1 = self.sum2 = self.number = 0
        self.discard = 1
        self.idle = 0
        self.stalled = 0
        self.n1 = self.n2 = 0
        self.valid = 0

    def settle(self, level):
        """Out of reset, with every synchroniser holding its input's level."""
        self.reset_meta = self.reset_sync = 1
        self.clear()
        self.conv_meta = self.conv_sync = self.conv_last = level["conv_rst"]
        self.vo1_meta = self.vo1_sync = level["vo1"]
        self.vo2_meta = self.vo2_sync = level["vo2"]

    def outputs(self):
        return self.n1, self.n2, self.stalled

    # ------------------------------------------------------------------------
    # One rising edge
    # ------------------------------------------------------------------------

    def edge(self, clock, level, reset_seen, found):
        before = self.outputs()
        if reset_seen:
            self.reset_meta = self.reset_sync = 0
            self.clear()
            if any(before):
                found.append(Event(clock, "cleared"))
            before = self.outputs()

        active = self.reset_sync
        self.reset_sync = self.reset_meta
        self.reset_meta = level["rst_n"]
        if not active:
            return

        fall = self.conv_last and not self.conv_sync
        rise = self.conv_sync and not self.conv_last
        finish = rise and self.running
        timeout = self.idle == IDLE_LIMIT and not finish
        count1, count2 = self.count1, self.count2

        if self.conv_sync:
            self.count1 = self.count2 = 0
        else:
            self.count1 = (count1 + (not self.vo1_sync)) & COUNT_MASK
            self.count2 = (count2 + (not self.vo2_sync)) & COUNT_MASK
        if fall:
            self.running = 1
        elif rise:
            self.running = 0

        self.valid = 0
        if finish:
            self.idle = 0
            self.stalled = 0
            if self.discard:
                self.discard = 0
            elif self.number == self.last:
                self.n1 = (self.sum1 + count1) & SUM_MASK
                self.n2 = (self.sum2 + count2) & SUM_MASK
                self.valid = 1
                self.sum1 = self.sum2 = self.number = 0
            else:
                self.sum1 = (self.sum1 + count1) & SUM_MASK
                self.sum2 = (self.sum2 + count2) & SUM_MASK
                self.number += 1
        elif timeout:
            self.stalled = 1
            self.discard = 1
            self.sum1 = self.sum2 = self.number = 0
        else:
            self.idle += 1

        self.conv_last = self.conv_sync
        self.conv_sync = self.conv_meta
        self.conv_meta = level["conv_rst"]
        self.vo1_sync, self.vo1_meta = self.vo1_meta, level["vo1"]
        self.vo2_sync, self.vo2_meta = self.vo2_meta, level["vo2"]

        if self.valid:
            found.append(Event(clock, "reading", self.n1, self.n2))
        if self.stalled != before[2]:
            found.append(Event(clock, "stalled", level=self.stalled))

    # ------------------------------------------------------------------------
    # Quiet stretches
    # ------------------------------------------------------------------------

    def quiet(self, level):
        """True once every input has stood long enough that no edge can be
        detected, so the next edges only count and time out."""
        rst_n = level["rst_n"]
        if self.reset_meta != rst_n or self.reset_sync != rst_n:
            return False
        if not rst_n:
            return True
        conv = level["conv_rst"]
        return (self.conv_meta == conv and self.conv_sync == conv and self.conv_last == conv
                and self.vo1_meta == level["vo1"] and self.vo1_sync == level["vo1"]
                and self.vo2_meta == level["vo2"] and self.vo2_sync == level["vo2"])

    def skip(self, clock, edges, found):
        """Advance over `edges` quiet edges, the first of them at `clock`."""
        if edges <= 0 or not self.reset_sync:
            return
        self.valid = 0
        if self.conv_sync:
            self.count1 = self.count2 = 0
        else:
            self.count1 = (self.count1 + edges * (not self.vo1_sync)) & COUNT_MASK
            self.count2 = (self.count2 + edges * (not self.vo2_sync)) & COUNT_MASK

        counting = IDLE_LIMIT - self.idle
        if edges <= counting:
            self.idle += edges
            return
        self.idle = IDLE_LIMIT
        self.discard = 1
        self.sum1 = self.sum2 = self.number = 0
        if not self.stalled:
            self.stalled = 1
            found.append(Event(clock + counting, "stalled", level=1))


# ----------------------------------------------------------------------------
# Simulation over input edges
# ----------------------------------------------------------------------------

def first_edge_at(time, period, phase):
    """Index of the first clock edge at or after `time`."""
    index = max(0, math.ceil((time - phase) / period))
    while index > 0 and phase + (index - 1) * period >= time:
        index -= 1
    while phase + index * period < time:
        index += 1
    return index


def simulate(changes, period, phase, clocks, levels, settled=False,
             conversions_per_reading=CONVERSIONS_PER_READING, skip=True):
    """Output events of pwcdc_counter over rising clock edges 0 to clocks-1,
    edge k at phase + k * period.

    changes holds (time, signal, level) for the signals rst_n, conv_rst, vo1
    and vo2, and levels their values before the first change. With settled
    set, the counter starts out of reset with its synchronisers full."""
    if period <= 0:
        raise ValueError("the clock period must be positive")
    if set(levels) != set(SIGNALS):
        raise ValueError(f"levels must give exactly {', '.join(SIGNALS)}")
    changes = sorted(changes, key=lambda change: change[0])
    for _, name, value in changes:
        if name not in SIGNALS or value not in (0, 1):
            raise ValueError(f"bad input change {name} = {value}")

    level = dict(levels)
    counter = Counter(conversions_per_reading)
    if settled:
        if not level["rst_n"]:
            raise ValueError("a settled counter needs rst_n high")
        counter.settle(level)
    found = []
    reset_seen = not level["rst_n"]
    position = 0
    clock = 0
    while clock < clocks:
        time = phase + clock * period
        while position < len(changes) and changes[position][0] <= time:
            _, name, value = changes[position]
            level[name] = value
            if name == "rst_n" and not value:
                reset_seen = True
            position += 1
        counter.edge(clock, level, reset_seen, found)
        reset_seen = not level["rst_n"]
        clock += 1

        if skip and counter.quiet(level):
            if position < len(changes):
                limit = min(clocks, first_edge_at(changes[position][0], period, phase))
            else:
                limit = clocks
            if limit > clock:
                counter.skip(clock, limit - clock, found)
                clock = limit
    return found


# ----------------------------------------------------------------------------
# Conversion lists
# ----------------------------------------------------------------------------

def unpack(conversion):
    if hasattr(conversion, "edge1"):
        return conversion.start, conversion.edge1, conversion.edge2, conversion.end
    start, edge1, edge2, end = conversion
    return start, edge1, edge2, end


def input_changes(conversions, vo_fall=VO_FALL):
    """Input changes of conv_rst, vo1 and vo2 for a list of conversions
    (start, edge1, edge2, end), with RST high before the first start.

    The trigger outputs fall vo_fall after RST rises, or halfway to the
    next start if that comes sooner."""
    items = [unpack(conversion) for conversion in conversions]
    changes = []
    for index, (start, edge1, edge2, end) in enumerate(items):
        if end is None:
            raise ValueError(f"conversion {index} has no end")
        if not (start < edge1 < end and start < edge2 < end):
            raise ValueError(f"conversion {index}: edges {edge1:g}, {edge2:g} s "
                             f"outside {start:g} to {end:g} s")
        following = items[index + 1][0] if index + 1 < len(items) else math.inf
        if following <= end:
            raise ValueError(f"conversion {index + 1} starts before conversion {index} ends")
        fall = end + min(vo_fall, (following - end) / 2)
        changes += [(start, "conv_rst", 0), (edge1, "vo1", 1), (edge2, "vo2", 1),
                    (end, "conv_rst", 1), (fall, "vo1", 0), (fall, "vo2", 0)]
    return changes


def readings(conversions, period, phase, count, conversions_per_reading=CONVERSIONS_PER_READING):
    """(n1, n2) of the first count whole readings that pwcdc_counter reports
    for a list of conversions (start, edge1, edge2, end) in seconds, the
    clock phase running on from one reading into the next.

    The counter is out of reset with RST seen high before the first start,
    so the first conversion is discarded and each reading holds the next
    conversions_per_reading. Clock edges lie at phase + k * period."""
    if not 0 <= phase < period:
        raise ValueError(f"phase {phase:g} s outside 0 to the period {period:g} s")
    if len(conversions) < conversions_per_reading + 1:
        raise ValueError(f"{len(conversions)} conversions, a reading needs "
                         f"{conversions_per_reading + 1} after reset")
    changes = input_changes(conversions)
    stop = max(time for time, _, _ in changes)
    clocks = first_edge_at(stop, period, phase) + 4
    levels = {"rst_n": 1, "conv_rst": 1, "vo1": 0, "vo2": 0}
    found = simulate(changes, period, phase, clocks, levels, settled=True,
                     conversions_per_reading=conversions_per_reading)
    values = [(event.n1, event.n2) for event in found if event.kind == "reading"]
    if not values:
        raise ValueError("no whole reading in the conversion list (a stall or short RST pulses)")
    if len(values) < count:
        raise ValueError(f"{len(values)} of {count} readings reported")
    return values[:count]


def reading(conversions, period, phase=0.0, conversions_per_reading=CONVERSIONS_PER_READING):
    """(n1, n2) of the first whole reading of a list of conversions."""
    return readings(conversions, period, phase, 1, conversions_per_reading)[0]
