# ============================================================================
# dither.py            reading noise against counter resolution and dither
# ============================================================================
# A record run on the model, kept out of CI: run it with `make dither`.

import sys

import numpy as np

from .counting import reading as count_reading
from .model import CLOCK, READING, REST, SPARE, Model
from .modelbench import worst_point

SEED = 20261224

# clock period that resolves an edge, and the widest extra hold drawn
# afresh for each conversion
CASES = (
    ("rising edges, no dither",             CLOCK,     0.0),
    ("both edges, no dither",               CLOCK / 2, 0.0),
    ("rising edges, hold dither of 20 ns",  CLOCK,     20e-9),
    ("both edges, hold dither of 10 ns",    CLOCK / 2, 10e-9),
)


def dithered_reading(model, cs1, cs2, resolution, dither, rng):
    """(N1, N2) of one reading from a fresh clock phase, each conversion
    delayed by a uniform draw from 0 to dither on top of the ones before."""
    sequence = model.conversions(cs1, cs2, READING + SPARE, rng=rng)
    delay = np.cumsum(rng.uniform(0, dither, len(sequence))) if dither else np.zeros(len(sequence))
    sequence = [tuple(time + shift for time in conversion) for conversion, shift in zip(sequence, delay)]
    return count_reading(sequence, resolution, rng.uniform(0, resolution), READING)


def reading_noise(model, delta, trials, resolution, dither, rng):
    cs1, cs2 = REST + delta / 2, REST - delta / 2
    errors = [model.reading_error_ff(cs1, cs2, *dithered_reading(model, cs1, cs2, resolution, dither, rng))
              for _ in range(trials)]
    return float(np.sqrt(np.mean(np.square(errors))))


def main():
    model = Model.typical()
    for name, resolution, dither in CASES:
        value, delta = worst_point(lambda delta, trials, rng:
                                   reading_noise(model, delta, trials, resolution, dither, rng), SEED)
        print(f"{name:38s} worst {value:6.3f} fF rms at CS1 - CS2 = {delta * 1e15:+7.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
