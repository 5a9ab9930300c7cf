# ============================================================================
# model.py             conversion model: offset, gain, noise, quantization
# ============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import noise as spectra
from .counting import dither_codes
from .counting import reading as count_reading

CLOCK = 20e-9                  # 50 MHz counter clock, counted on both edges
DUTY = 0.5
DITHER_CODES = 8
LFSR_STATES = 1 << 16
READING = 64                   # conversions per reading
SPARE = 3                      # conversions beyond a reading, for the discarded one
REST = 1e-12
FULL_SCALE = 0.4e-12
MIDDLE_CODE = 16
RTRIM_CODE = 8                 # RTRIM of every model bench run
RTRIM_BASE = 32                # IC = IBIAS (32 + RTRIM) / 40
# Relative change of IC1 - IC2 a code of RTRIM, from the trim bench at tt on
# the extracted frontend (sample 1, 9.37 fF untrimmed): the trimmed offset
# moved -0.045 fF at RTRIM 0 and +0.084 fF at RTRIM 15.
MISMATCH_PER_RTRIM = 0.0009
LINEAR_FROM = 1e3              # covariance grid turns linear here, Hz
LINEAR_TOP = 1e5               # the excess over the white floor is gone by here
LINEAR_STEP = 50.0
SHARED_WITHIN = 0.01           # windows and periods this close share a covariance


def half_decades(low, densities):
    """Spectrum with one density every half decade from low upwards."""
    freq = low * 10 ** (0.5 * np.arange(len(densities)))
    return freq, np.asarray(densities, float)


@dataclass
class Model:
    ic1: float                          # ramp currents at MIDDLE_CODE and RTRIM_CODE, A
    ic2: float
    utp: float                          # static upper trip point, V
    delay: float                        # trip point to trigger edge, s
    c_extra: float                      # node capacitance beyond the sensor half, F
    hold: float                         # later trigger edge to the next ramp at DTH 0, s
    latch: float = 8.4e-9               # later trigger edge to RST rise, s
    dither_steps: tuple = ()            # hold at DTH k + 1 less the hold at DTH k, s
    duty: float = DUTY                  # clock high time over the period
    utp_split: float = 0.0              # UTP of channel 1 less channel 2, V
    dac_unit: float = 0.0               # one OTRIM unit current, A
    code: int = MIDDLE_CODE
    rtrim: int = RTRIM_CODE
    source_noise: tuple = None          # (Hz, A/rtHz) of IC1 - IC2
    trigger_noise: tuple = None         # (Hz, V/rtHz) at one trigger input
    kelvin: float = 300.15
    cst: float = 0.0                    # self-test capacitor on S1, F
    cbp: float = 0.0                    # its bottom plate and switch junction to VSS, F
    self_test: bool = False             # ST high joins the bottom plate to VSS
    _factors: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    # ------------------------------------------------------------------------
    # Typical corner
    # ------------------------------------------------------------------------
    @classmethod
    def typical(cls):
        """tt, 1.8 V, 27 C, RTRIM 8, extracted frontend, 50% clock duty."""
        return cls(
            ic1=0.715e-6,               # sweep bench, ic_ua 0.714983
            ic2=0.715e-6,
            utp=1.254,                  # sweep bench, utp_v 1.25433
            delay=30.9e-9,              # sweep bench rest point, trip point to VO edge
            c_extra=0.31e-12,           # 0.25 pF stray plus node_extra_pf 0.0605 of the sweep
            hold=285.23e-9,             # model bench at tt on the cells of e1db8a0, hold_dth0_ns
            latch=9.08e-9,              # same run, latch_ns
            # same run, pwcdc_reset alone in the hold fixture
            dither_steps=(5.543e-9, 6.712e-9, 5.538e-9, 2.355e-9, 5.531e-9, 6.702e-9, 5.523e-9),
            dac_unit=0.787e-9,          # trim bench step_ff 2.89 fF, two units a code
            cst=103.3e-15,              # 7 x 7 um of MIM at the typical 2.00 fF/um2 and its rim
            cbp=1.6e-15,                # from the selftest bench at tt, step_ff 101.73
            source_noise=half_decades(1.0, [   # noise bench, differential source current
                9.44e-12, 5.32e-12, 3.02e-12, 1.74e-12, 1.06e-12, 7.11e-13, 5.60e-13,
                5.03e-13, 4.84e-13, 4.78e-13, 4.76e-13, 4.78e-13, 4.81e-13, 4.99e-13,
                5.39e-13, 5.55e-13, 5.78e-13, 6.18e-13, 7.04e-13]),
            trigger_noise=half_decades(1.0, [  # noise bench, trigger input 5 mV under UTP
                1.18e-5, 7.26e-6, 4.47e-6, 2.76e-6, 1.70e-6, 1.05e-6, 6.48e-7,
                4.01e-7, 2.49e-7, 1.57e-7, 1.02e-7, 7.09e-8, 5.44e-8, 4.67e-8,
                4.34e-8, 4.20e-8, 4.09e-8, 3.54e-8, 1.91e-8]),
        )

    # ------------------------------------------------------------------------
    # Ramps, offset and gain
    # ------------------------------------------------------------------------
    def currents(self):
        """Ramp currents at the model's OTRIM and RTRIM codes. An OTRIM code
        above the middle moves DAC units from channel 2 to channel 1. RTRIM
        scales both channels and the DAC unit, which carries a fixed share
        of IC at every code."""
        scale = (RTRIM_BASE + self.rtrim) / (RTRIM_BASE + RTRIM_CODE)
        spread = (self.ic1 - self.ic2) / 2 * MISMATCH_PER_RTRIM * (self.rtrim - RTRIM_CODE)
        moved = (self.code - MIDDLE_CODE) * self.dac_unit
        return (self.ic1 + spread + moved) * scale, (self.ic2 - spread - moved) * scale

    def trip_points(self):
        return self.utp + self.utp_split / 2, self.utp - self.utp_split / 2

    def at_code(self, code):
        if not 0 <= code <= 31:
            raise ValueError(f"OTRIM code {code} outside 0 to 31")
        return self._changed(code=code)

    def at_rtrim(self, code):
        if not 0 <= code <= 15:
            raise ValueError(f"RTRIM code {code} outside 0 to 15")
        return self._changed(rtrim=code)

    def at_self_test(self, state):
        return self._changed(self_test=bool(state))

    def _changed(self, **changes):
        # The noise spectra stay the same, so the covariance factors are shared.
        model = replace(self, **changes)
        model._factors = self._factors
        return model

    def node(self, cs):
        return cs + self.c_extra

    def self_test_step(self):
        """Rise of the S1 node when ST is high, F. With ST low each node
        carries CST in series with Cbp, which c_extra already holds; with ST
        high S1 carries the whole CST."""
        if self.cst < 0 or self.cbp < 0:
            raise ValueError("CST and its bottom plate capacitance must not be negative")
        if self.cst == 0:
            return 0.0
        return self.cst ** 2 / (self.cst + self.cbp)

    def nodes(self, cs1, cs2):
        extra = self.self_test_step() if self.self_test else 0.0
        return self.node(cs1) + extra, self.node(cs2)

    def slopes(self, cs1, cs2):
        ic1, ic2 = self.currents()
        node1, node2 = self.nodes(cs1, cs2)
        return ic1 / node1, ic2 / node2

    def ramp_times(self, cs1, cs2):
        """Edge times after the ramp starts: C_node * UTP / IC + delay."""
        ic1, ic2 = self.currents()
        utp1, utp2 = self.trip_points()
        node1, node2 = self.nodes(cs1, cs2)
        if min(ic1, ic2) <= 0 or min(node1, node2) <= 0:
            raise ValueError("ramp currents and node capacitances must be positive")
        return node1 * utp1 / ic1 + self.delay, node2 * utp2 / ic2 + self.delay

    def period(self, cs1, cs2):
        return max(self.ramp_times(cs1, cs2)) + self.hold

    def holds(self):
        """Hold at every DTH code, s. A model without dither steps has only
        the hold at DTH 0."""
        if not self.dither_steps:
            return (self.hold,)
        if len(self.dither_steps) != DITHER_CODES - 1:
            raise ValueError(f"{len(self.dither_steps)} dither steps, expected {DITHER_CODES - 1}")
        if not np.all(np.isfinite(self.dither_steps)):
            raise ValueError("a dither step is not a number")
        return tuple(self.hold + float(np.sum(self.dither_steps[:code])) for code in range(DITHER_CODES))

    def gain(self):
        """d(t1 - t2) / d(CS1 - CS2) with the halves moving in opposition, s/F."""
        ic1, ic2 = self.currents()
        utp1, utp2 = self.trip_points()
        return (utp1 / ic1 + utp2 / ic2) / 2

    def offset(self, rest=REST):
        """CS1 - CS2 at which both edges coincide, F."""
        ic1, ic2 = self.currents()
        utp1, utp2 = self.trip_points()
        per1, per2 = utp1 / ic1, utp2 / ic2
        return 2 * self.node(rest) * (per2 - per1) / (per1 + per2)

    def ratio(self, cs1, cs2):
        """X = (N1 - N2) / (N1 + N2) without quantization or noise."""
        t1, t2 = self.ramp_times(cs1, cs2)
        return (t1 - t2) / (t1 + t2)

    def ratio_slope(self, cs1, cs2, step=1e-18):
        """dX / d(CS1 - CS2) at a sensor point, per F."""
        up = self.ratio(cs1 + step / 2, cs2 - step / 2)
        down = self.ratio(cs1 - step / 2, cs2 + step / 2)
        return (up - down) / (2 * step)

    # ------------------------------------------------------------------------
    # Noise of one conversion
    # ------------------------------------------------------------------------
    def _source_variance(self, window):
        """Charge variance of one channel's source over a ramp window, C^2.
        The channels are independent, so each holds half the differential power."""
        if self.source_noise is None:
            return 0.0
        freq, density = self.source_noise
        return spectra.integrated_rms(freq, density, window) ** 2 / 2

    def trigger_rms(self):
        """Trigger input noise from 1 Hz to 1 / (2 delay), V."""
        if self.trigger_noise is None:
            return 0.0
        if self.delay <= 0:
            raise ValueError("the trigger band needs a positive delay")
        freq, density = self.trigger_noise
        return spectra.band_rms(freq, density, 1.0, 1 / (2 * self.delay))

    def edge_sigmas(self, cs1, cs2):
        """Per channel, the rms edge-time error of one conversion from the
        source charge, the trigger and reset kT/C, s."""
        windows = self.ramp_times(cs1, cs2)
        trigger = self.trigger_rms()
        sigmas = []
        for ic, slope, node, window in zip(self.currents(), self.slopes(cs1, cs2),
                                           self.nodes(cs1, cs2), windows):
            source = self._source_variance(window) / ic ** 2
            reset = spectra.ktc_rms(node, self.kelvin) ** 2
            sigmas.append(math.sqrt(source + (trigger ** 2 + reset) / slope ** 2))
        return sigmas

    def noise_ff(self, cs1=REST, cs2=REST):
        """Input-referred noise of one conversion, fF rms."""
        first, second = self.edge_sigmas(cs1, cs2)
        return math.hypot(first, second) / self.gain() * 1e15

    # ------------------------------------------------------------------------
    # Conversion sequence
    # ------------------------------------------------------------------------
    def _flicker_covariance(self, window, period, count):
        """Covariance over conversions of one channel's source charge, C^2.

        The white floor of the spectrum adds only to the diagonal, because
        windows a period apart do not overlap. The rest, mostly flicker, is
        integrated with the lag's cosine on a grid fine enough for the
        longest lag."""
        lags = np.arange(count)
        covariance = np.zeros(count)
        covariance[0] = self._source_variance(window)
        if self.source_noise is None or count < 2:
            return covariance
        freq, density = (np.asarray(part, float) for part in self.source_noise)
        step = min(LINEAR_STEP, 1 / (16 * count * period))
        top = min(LINEAR_TOP, freq[-1])
        grid = np.concatenate([np.logspace(0, math.log10(LINEAR_FROM), 600)[:-1],
                               np.arange(LINEAR_FROM, top, step)])
        power = 10 ** np.interp(np.log10(grid), np.log10(freq), 2 * np.log10(density))
        excess = np.maximum(power - np.min(density) ** 2, 0) / 2
        weight = excess * (window * np.sinc(grid * window)) ** 2
        for lag in lags[1:]:
            covariance[lag] = np.trapezoid(weight * np.cos(2 * np.pi * grid * lag * period), grid)
        return covariance

    def _source_draws(self, window, period, count, rng):
        # A sensor sweep reuses one factor for nearby points, because the
        # covariance costs far more than a draw.
        key = (round(math.log(window) / SHARED_WITHIN), round(math.log(period) / SHARED_WITHIN), count)
        if key not in self._factors:
            covariance = self._flicker_covariance(window, period, count)
            index = np.arange(count)
            values, vectors = np.linalg.eigh(covariance[np.abs(index[:, None] - index[None, :])])
            self._factors[key] = vectors * np.sqrt(np.clip(values, 0, None))
        return self._factors[key] @ rng.standard_normal(count)

    def jitter(self, cs1, cs2, count, rng):
        """Edge-time errors of count conversions per channel, s. Source
        charge carries its flicker from conversion to conversion; trigger and
        reset noise are fresh each conversion."""
        windows = self.ramp_times(cs1, cs2)
        period = self.period(cs1, cs2)
        trigger = self.trigger_rms()
        errors = []
        for ic, slope, node, window in zip(self.currents(), self.slopes(cs1, cs2),
                                           self.nodes(cs1, cs2), windows):
            charge = self._source_draws(window, period, count, rng)
            fresh = math.sqrt(trigger ** 2 + spectra.ktc_rms(node, self.kelvin) ** 2) / slope
            errors.append(-charge / ic + fresh * rng.standard_normal(count))
        return errors

    def conversions(self, cs1, cs2, count, start=0.0, rng=None, codes=None):
        """(start, edge1, edge2, end) of count conversions in a row, s. end is
        the RST rise, and the next ramp starts after the later edge by the
        hold of that conversion's DTH code (codes, DTH 0 throughout if None)."""
        if count < 1:
            raise ValueError("count must be one or more")
        holds = self.holds()
        if min(holds) <= self.latch:
            raise ValueError("the hold must outlast the latch delay")
        codes = np.zeros(count, int) if codes is None else np.asarray(codes)
        if len(codes) != count:
            raise ValueError(f"{len(codes)} DTH codes for {count} conversions")
        if np.any(codes < 0) or np.any(codes >= len(holds)):
            raise ValueError(f"DTH codes outside 0 to {len(holds) - 1}")
        t1, t2 = self.ramp_times(cs1, cs2)
        jitter1, jitter2 = (np.zeros(count), np.zeros(count)) if rng is None \
            else self.jitter(cs1, cs2, count, rng)

        found = []
        for error1, error2, code in zip(jitter1, jitter2, codes):
            edge1 = start + t1 + float(error1)
            edge2 = start + t2 + float(error2)
            later = max(edge1, edge2)
            found.append((start, edge1, edge2, later + self.latch))
            start = later + holds[code]
        return found

    # ------------------------------------------------------------------------
    # Counter reading
    # ------------------------------------------------------------------------
    def reading(self, cs1, cs2, clock=CLOCK, phase=0.0, rng=None, count=READING, codes=None):
        """N1 and N2 of one reading in half-clock counts, the clock phase
        carried through every conversion of it."""
        sequence = self.conversions(cs1, cs2, count + SPARE, rng=rng, codes=codes)
        return count_reading(sequence, clock, phase, count, duty=self.duty)

    def reading_error_ff(self, cs1, cs2, n1, n2):
        """Error of a reading's X against the model's own, referred to CS1 - CS2."""
        if n1 + n2 <= 0:
            raise ValueError("a reading needs counts")
        measured = (n1 - n2) / (n1 + n2)
        return (measured - self.ratio(cs1, cs2)) / self.ratio_slope(cs1, cs2) * 1e15

    def reading_errors_ff(self, cs1, cs2, trials, rng, clock=CLOCK, sequence=None):
        """Errors of readings over trials, each with a fresh clock phase and
        fresh noise, fF. sequence(count, rng) gives the DTH codes of a
        trial's conversions (DTH 0 throughout if None)."""
        errors = []
        for _ in range(trials):
            codes = None if sequence is None else sequence(READING + SPARE, rng)
            phase = rng.uniform(0, clock)
            n1, n2 = self.reading(cs1, cs2, clock, phase, rng, codes=codes)
            errors.append(self.reading_error_ff(cs1, cs2, n1, n2))
        return np.array(errors)

    def reading_noise_ff(self, cs1, cs2, trials, rng, clock=CLOCK, sequence=None):
        """rms error of readings over trials, fF."""
        errors = self.reading_errors_ff(cs1, cs2, trials, rng, clock, sequence)
        return float(np.sqrt(np.mean(np.square(errors))))


# ----------------------------------------------------------------------------
# DTH sequences
# ----------------------------------------------------------------------------

def counter_codes(count, rng):
    """DTH codes of the counter's LFSR from a random non-zero state."""
    return dither_codes(count, int(rng.integers(1, LFSR_STATES)))


def independent_codes(count, rng):
    """DTH codes drawn afresh for every conversion, for contrast."""
    return rng.integers(0, DITHER_CODES, count)
