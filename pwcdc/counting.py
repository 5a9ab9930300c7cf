# ============================================================================
# counting.py          cycle-accurate reference of pwcdc_readout
# ============================================================================

import math
from dataclasses import dataclass

CONVERSIONS_PER_READING = 64
COUNT_MASK = (1 << 10) - 1
FALL_MASK = (1 << 11) - 1
SUM_MASK = (1 << 17) - 1
IDLE_LIMIT = 1023
VO_FALL = 20e-9          # trigger outputs fall this long after RST rises
DUTY = 0.5
SIGNALS = ("rst_n", "conv_rst", "vo1", "vo2", "dither_en")
REQUIRED = SIGNALS[:4]

# dither LFSR, x^16 + x^15 + x^13 + x^4 + 1, shifted left
LFSR_MASK = (1 << 16) - 1
LFSR_TAPS = (15, 14, 12, 3)
RESET_STATE = 0xACE1
LFSR_STEPS = 3           # steps a conversion
CODE_MASK = 7

# ratio
X_MAX = (1 << 15) - 1
X_SCALE = 1 << 15
QUOTIENT_BITS = 17
RATIO_LATENCY = QUOTIENT_BITS + 2    # valid rise to x_valid rise, clocks


@dataclass(frozen=True)
class Event:
    """A change of the outputs, seen after rising clock edge `clock` (0 at
    the first edge).

    kind is "reading" (valid pulses and n1, n2 load), "stalled" (stalled
    takes `level`), "dither" (dth loads `code`, the LFSR holding `state`),
    "ratio" (x_valid pulses and x, x_flag load `x` and `flag`) or "cleared"
    (rst_n asserted before this edge cleared every output)."""
    clock: int
    kind: str
    n1: int = 0
    n2: int = 0
    level: int = 0
    code: int = 0
    state: int = 0
    x: int = 0
    flag: int = 0


# ----------------------------------------------------------------------------
# Dither LFSR
# ----------------------------------------------------------------------------

def lfsr_step(state):
    feedback = 0
    for tap in LFSR_TAPS:
        feedback ^= (state >> tap) & 1
    return ((state << 1) & LFSR_MASK) | feedback


def dither_codes(count, state=RESET_STATE):
    """dth codes of `count` consecutive conversions from LFSR state `state`.
    Conversion k gets lfsr[2:0] after 3 (k + 1) steps."""
    if not 0 < state <= LFSR_MASK:
        raise ValueError(f"LFSR state {state:#x} outside 1 to {LFSR_MASK:#x}")
    if count < 0:
        raise ValueError("a negative number of conversions")
    codes = []
    for _ in range(count):
        for _ in range(LFSR_STEPS):
            state = lfsr_step(state)
        codes.append(state & CODE_MASK)
    return codes


# ----------------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------------

def ratio(n1, n2):
    """(x, flag) of pwcdc_ratio: x = round(2^15 (n1 - n2) / (n1 + n2)) with
    halves away from zero, held at +32767 at the top; flag where either
    count is zero (x = 0 where both are)."""
    for value in (n1, n2):
        if not 0 <= value <= SUM_MASK:
            raise ValueError(f"count {value} outside 0 to {SUM_MASK}")
    flag = int(n1 == 0 or n2 == 0)
    total = n1 + n2
    if total == 0:
        return 0, flag
    # round(a / b) = floor((floor(2 a / b) + 1) / 2) for a, b > 0
    magnitude = ((2 * X_SCALE * abs(n1 - n2)) // total + 1) >> 1
    if n1 >= n2:
        return min(magnitude, X_MAX), flag
    return -magnitude, flag


# ----------------------------------------------------------------------------
# Register state
# ----------------------------------------------------------------------------

class Counter:
    """The registers of pwcdc_readout, updated one clock edge at a time.
    Inputs are sampled at the edge, and a change exactly at the edge counts
    as seen."""

    def __init__(self, conversions_per_reading=CONVERSIONS_PER_READING):
        if conversions_per_reading < 1:
            raise ValueError("a reading needs at least one conversion")
        self.last = conversions_per_reading - 1
        self.clear()

    def clear(self):
        self.reset_meta = self.reset_sync = self.reset_fall = 0
        self.conv_meta = self.conv_sync = self.conv_last = 0
        self.vo1_meta = self.vo1_sync = 0
        self.vo2_meta = self.vo2_sync = 0
        self.dither_meta = self.dither_sync = 0
        self.count1 = self.count2 = 0
        self.held1 = self.held2 = 0
        self.late1 = self.late2 = 0
        self.base1 = self.base2 = 0
        self.running = self.add = 0
        self.sum1 = self.sum2 = self.number = 0
        self.discard = 1
        self.idle = 0
        self.stalled = 0
        self.n1 = self.n2 = 0
        self.valid = 0
        self.lfsr = RESET_STATE
        self.steps = self.load = 0
        self.dth = 0
        self.operands = (0, 0)
        self.divide = self.done = 0
        self.x = self.flag = 0
        # falling-edge registers
        self.conv_fall_meta = self.conv_fall_sync = 0
        self.vo1_fall_meta = self.vo1_fall_sync = 0
        self.vo2_fall_meta = self.vo2_fall_sync = 0
        self.fall1 = self.fall2 = 0

    def settle(self, level):
        """Out of reset, with every synchroniser holding its input's level."""
        self.clear()
        self.reset_meta = self.reset_sync = self.reset_fall = 1
        conv = level["conv_rst"]
        self.conv_meta = self.conv_sync = self.conv_last = conv
        self.conv_fall_meta = self.conv_fall_sync = conv
        self.vo1_meta = self.vo1_sync = self.vo1_fall_meta = self.vo1_fall_sync = level["vo1"]
        self.vo2_meta = self.vo2_sync = self.vo2_fall_meta = self.vo2_fall_sync = level["vo2"]
        self.dither_meta = self.dither_sync = level.get("dither_en", 0)

    def outputs(self):
        return self.n1, self.n2, self.stalled, self.dth, self.x, self.flag

    def reset(self, clock, found):
        if any(self.outputs()):
            found.append(Event(clock, "cleared"))
        self.clear()

    # ------------------------------------------------------------------------
    # Rising edge
    # ------------------------------------------------------------------------

    def rise(self, clock, level, found):
        active = self.reset_sync
        self.reset_sync = self.reset_meta
        self.reset_meta = level["rst_n"]
        if not active:
            return

        conv_sync, conv_last = self.conv_sync, self.conv_last
        started = conv_last and not conv_sync
        ended = conv_sync and not conv_last
        finish = ended and self.running
        timeout = self.idle == IDLE_LIMIT and not finish
        stalled = self.stalled
        valid = self.valid
        operands = self.n1, self.n2

        # ramp counts
        count1, count2 = self.count1, self.count2
        if conv_sync:
            self.count1 = self.count2 = 0
        else:
            self.count1 = (count1 + (not self.vo1_sync)) & COUNT_MASK
            self.count2 = (count2 + (not self.vo2_sync)) & COUNT_MASK
        late1, late2 = self.late1, self.late2
        span1 = (late1 - self.base1) & FALL_MASK
        span2 = (late2 - self.base2) & FALL_MASK
        self.late1, self.late2 = self.fall1, self.fall2
        if conv_last:
            self.base1, self.base2 = late1, late2
        if started:
            self.running = 1
        elif ended:
            self.running = 0

        # reading
        held1, held2 = self.held1, self.held2
        add = self.add
        self.add = finish
        if finish:
            self.held1, self.held2 = count1, count2
        self.valid = 0
        if add:
            if self.discard:
                self.discard = 0
            elif self.number == self.last:
                self.n1 = (self.sum1 + held1 + span1) & SUM_MASK
                self.n2 = (self.sum2 + held2 + span2) & SUM_MASK
                self.valid = 1
                self.sum1 = self.sum2 = self.number = 0
            else:
                self.sum1 = (self.sum1 + held1 + span1) & SUM_MASK
                self.sum2 = (self.sum2 + held2 + span2) & SUM_MASK
                self.number += 1
        if finish:
            self.idle = 0
            self.stalled = 0
        elif timeout:
            self.stalled = 1
            self.discard = 1
            self.sum1 = self.sum2 = self.number = 0
        else:
            self.idle += 1

        # dither
        steps, load, lfsr = self.steps, self.load, self.lfsr
        if steps:
            self.lfsr = lfsr_step(lfsr)
            self.steps = steps - 1
        if started:
            self.steps = LFSR_STEPS
        self.load = int(steps == 1)
        if load:
            self.dth = lfsr & CODE_MASK if self.dither_sync else 0

        # ratio
        divide, done = self.divide, self.done
        if valid:
            self.operands = operands
            self.divide = QUOTIENT_BITS
            self.done = 0
        elif divide:
            self.divide = divide - 1
            self.done = int(divide == 1)
        elif done:
            self.x, self.flag = ratio(*self.operands)
            self.done = 0

        # synchronisers
        self.conv_last = conv_sync
        self.conv_sync = self.conv_meta
        self.conv_meta = level["conv_rst"]
        self.vo1_sync, self.vo1_meta = self.vo1_meta, level["vo1"]
        self.vo2_sync, self.vo2_meta = self.vo2_meta, level["vo2"]
        self.dither_sync, self.dither_meta = self.dither_meta, level["dither_en"]

        if self.valid:
            found.append(Event(clock, "reading", self.n1, self.n2))
        if self.stalled != stalled:
            found.append(Event(clock, "stalled", level=self.stalled))
        if load:
            found.append(Event(clock, "dither", code=self.dth, state=self.lfsr))
        if done and not valid and not divide:
            found.append(Event(clock, "ratio", x=self.x, flag=self.flag))

    # ------------------------------------------------------------------------
    # Falling edge
    # ------------------------------------------------------------------------

    def fall(self, level):
        active = self.reset_fall
        self.reset_fall = self.reset_sync
        if not active:
            return
        if not self.conv_fall_sync:
            self.fall1 = (self.fall1 + (not self.vo1_fall_sync)) & FALL_MASK
            self.fall2 = (self.fall2 + (not self.vo2_fall_sync)) & FALL_MASK
        self.conv_fall_sync, self.conv_fall_meta = self.conv_fall_meta, level["conv_rst"]
        self.vo1_fall_sync, self.vo1_fall_meta = self.vo1_fall_meta, level["vo1"]
        self.vo2_fall_sync, self.vo2_fall_meta = self.vo2_fall_meta, level["vo2"]

    # ------------------------------------------------------------------------
    # Quiet stretches
    # ------------------------------------------------------------------------

    def quiet(self, level):
        """True once every input has stood long enough that no edge can be
        detected and no pipeline holds work, so the next clocks only count
        and time out."""
        rst_n = level["rst_n"]
        if self.reset_meta != rst_n or self.reset_sync != rst_n or self.reset_fall != rst_n:
            return False
        if not rst_n:
            return True
        conv, vo1, vo2 = level["conv_rst"], level["vo1"], level["vo2"]
        return (self.conv_meta == conv and self.conv_sync == conv and self.conv_last == conv
                and self.conv_fall_meta == conv and self.conv_fall_sync == conv
                and self.vo1_meta == vo1 and self.vo1_sync == vo1
                and self.vo2_meta == vo2 and self.vo2_sync == vo2
                and self.vo1_fall_meta == vo1 and self.vo1_fall_sync == vo1
                and self.vo2_fall_meta == vo2 and self.vo2_fall_sync == vo2
                and self.dither_meta == level["dither_en"]
                and self.dither_sync == level["dither_en"]
                and not (self.add or self.valid or self.steps or self.load
                         or self.divide or self.done))

    def skip(self, clock, clocks, found):
        """Advance over `clocks` quiet clock periods, the first rising edge
        at `clock`."""
        if clocks <= 0 or not self.reset_sync:
            return
        if self.conv_sync:
            self.count1 = self.count2 = 0
        else:
            self.count1 = (self.count1 + clocks * (not self.vo1_sync)) & COUNT_MASK
            self.count2 = (self.count2 + clocks * (not self.vo2_sync)) & COUNT_MASK
        ramp = not self.conv_fall_sync
        step1 = ramp and not self.vo1_fall_sync
        step2 = ramp and not self.vo2_fall_sync
        if self.conv_last:
            if clocks > 1:
                self.base1 = (self.fall1 + (clocks - 2) * step1) & FALL_MASK
                self.base2 = (self.fall2 + (clocks - 2) * step2) & FALL_MASK
            else:
                self.base1, self.base2 = self.late1, self.late2
        self.late1 = (self.fall1 + (clocks - 1) * step1) & FALL_MASK
        self.late2 = (self.fall2 + (clocks - 1) * step2) & FALL_MASK
        self.fall1 = (self.fall1 + clocks * step1) & FALL_MASK
        self.fall2 = (self.fall2 + clocks * step2) & FALL_MASK

        counting = IDLE_LIMIT - self.idle
        if clocks <= counting:
            self.idle += clocks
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


def first_fall_at(time, period, phase, high):
    """Index of the first falling clock edge at or after `time`, the edges
    computed exactly as the simulation does."""
    index = max(0, math.ceil((time - phase - high) / period))
    while index > 0 and (phase + (index - 1) * period) + high >= time:
        index -= 1
    while (phase + index * period) + high < time:
        index += 1
    return index


def simulate(changes, period, phase, clocks, levels, settled=False,
             conversions_per_reading=CONVERSIONS_PER_READING, skip=True, duty=DUTY):
    """Output events of pwcdc_readout over clock periods 0 to clocks-1, the
    rising edge of period k at phase + k * period and its falling edge
    duty * period later.

    changes holds (time, signal, level) for the signals rst_n, conv_rst,
    vo1, vo2 and dither_en, and levels their values before the first change
    (dither_en 0 if not given). With settled set, the counter starts out of
    reset with its synchronisers full."""
    if period <= 0:
        raise ValueError("the clock period must be positive")
    if not 0 < duty < 1:
        raise ValueError(f"clock duty {duty:g} outside 0 to 1")
    if not set(REQUIRED) <= set(levels) <= set(SIGNALS):
        raise ValueError(f"levels must give {', '.join(REQUIRED)} and may give dither_en")
    changes = sorted(changes, key=lambda change: change[0])
    for _, name, value in changes:
        if name not in SIGNALS or value not in (0, 1):
            raise ValueError(f"bad input change {name} = {value}")

    level = {"dither_en": 0}
    level.update(levels)
    counter = Counter(conversions_per_reading)
    if settled:
        if not level["rst_n"]:
            raise ValueError("a settled counter needs rst_n high")
        counter.settle(level)
    found = []
    reset_seen = not level["rst_n"]
    position = 0
    count = len(changes)
    high = duty * period

    def take(time):
        """Apply every input change up to an edge at `time`."""
        nonlocal position, reset_seen
        while position < count and changes[position][0] <= time:
            _, name, value = changes[position]
            level[name] = value
            if name == "rst_n" and not value:
                reset_seen = True
            position += 1

    clock = 0
    while clock < clocks:
        # rising edge
        time = phase + clock * period
        take(time)
        if reset_seen:
            counter.reset(clock, found)
        counter.rise(clock, level, found)
        reset_seen = not level["rst_n"]

        # falling edge
        take(time + high)
        if reset_seen:
            counter.reset(clock, found)
        counter.fall(level)
        reset_seen = not level["rst_n"]
        clock += 1

        if skip and not reset_seen and counter.quiet(level):
            if position < count:
                upcoming = changes[position][0]
                limit = min(clocks, first_edge_at(upcoming, period, phase),
                            first_fall_at(upcoming, period, phase, high))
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


def sampled_counts(items, period, phase, duty):
    """(n1, n2) of every conversion where each is plain sampling of the
    inputs, or None where a ramp or an RST time holds no rising clock edge
    or a conversion stalls.

    Each clock edge counts while conv_rst and the VO are both low at it, so
    a channel counts the edges of both kinds from the start of its ramp up
    to its VO edge."""
    high = duty * period
    counts = []
    finished = -1
    for index, (start, edge1, edge2, end) in enumerate(items):
        first = first_edge_at(start, period, phase)
        stop = first_edge_at(end, period, phase)
        if stop <= first:
            return None
        if index + 1 < len(items) and first_edge_at(items[index + 1][0], period, phase) <= stop:
            return None
        if stop + 2 - finished > IDLE_LIMIT + 1:
            return None
        finished = stop + 2
        opening = first_fall_at(start, period, phase, high)
        counts.append([first_edge_at(edge, period, phase) - first
                       + first_fall_at(edge, period, phase, high) - opening
                       for edge in (edge1, edge2)])
    return counts


def readings(conversions, period, phase, count, conversions_per_reading=CONVERSIONS_PER_READING,
             duty=DUTY):
    """(n1, n2) of the first count whole readings that pwcdc_counter reports
    for a list of conversions (start, edge1, edge2, end) in seconds, the
    clock phase running on from one reading into the next. Both clock edges
    count, so the values are in half clocks.

    The counter is out of reset with RST seen high before the first start,
    so the first conversion is discarded and each reading holds the next
    conversions_per_reading. Rising clock edges lie at phase + k * period
    and falling edges duty * period after them. Conversion lists that the
    counter samples plainly are summed directly, the rest simulated."""
    if not 0 <= phase < period:
        raise ValueError(f"phase {phase:g} s outside 0 to the period {period:g} s")
    if not 0 < duty < 1:
        raise ValueError(f"clock duty {duty:g} outside 0 to 1")
    if len(conversions) < conversions_per_reading + 1:
        raise ValueError(f"{len(conversions)} conversions, a reading needs "
                         f"{conversions_per_reading + 1} after reset")
    changes = input_changes(conversions)
    counts = sampled_counts([unpack(item) for item in conversions], period, phase, duty)
    if counts is not None:
        whole = (len(counts) - 1) // conversions_per_reading
        values = []
        for number in range(min(whole, count)):
            group = counts[1 + number * conversions_per_reading:
                           1 + (number + 1) * conversions_per_reading]
            values.append((sum(item[0] for item in group), sum(item[1] for item in group)))
        if len(values) < count:
            raise ValueError(f"{len(values)} of {count} readings reported")
        return values
    return simulated_readings(changes, period, phase, count, conversions_per_reading, duty)


def simulated_readings(changes, period, phase, count, conversions_per_reading, duty):
    stop = max(time for time, _, _ in changes)
    clocks = first_edge_at(stop, period, phase) + 8
    levels = {"rst_n": 1, "conv_rst": 1, "vo1": 0, "vo2": 0}
    found = simulate(changes, period, phase, clocks, levels, settled=True,
                     conversions_per_reading=conversions_per_reading, duty=duty)
    values = [(event.n1, event.n2) for event in found if event.kind == "reading"]
    if not values:
        raise ValueError("no whole reading in the conversion list (a stall or short RST pulses)")
    if len(values) < count:
        raise ValueError(f"{len(values)} of {count} readings reported")
    return values[:count]


def reading(conversions, period, phase=0.0, conversions_per_reading=CONVERSIONS_PER_READING,
            duty=DUTY):
    """(n1, n2) of the first whole reading of a list of conversions."""
    return readings(conversions, period, phase, 1, conversions_per_reading, duty)[0]
