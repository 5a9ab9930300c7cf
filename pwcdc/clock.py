# ============================================================================
# clock.py             worst reading against the counter clock frequency
# ============================================================================
# A record run on the typical model, kept out of CI: run it with `make clock`.

import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

from .model import REST, Model, counter_codes

SEED = 20261225
LOWEST = 49.9e6
HIGHEST = 50.1e6
STEPS = 41
# CS1 - CS2 of the sweep bench, F
SENSOR_POINTS = tuple(value * 1e-12 for value in (-0.4, -0.3, -0.2, -0.1, -0.01, 0.0, 0.01, 0.1, 0.2, 0.3, 0.4))
TRIALS = 64
MODES = (("dither_on_ff", counter_codes), ("dither_off_ff", None))
HEADER = ("frequency_mhz",) + tuple(name for name, _ in MODES)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def frequencies(lowest=LOWEST, highest=HIGHEST, steps=STEPS):
    if steps < 2 or not (math.isfinite(lowest) and math.isfinite(highest)) or not 0 < lowest < highest:
        raise ValueError(f"no clock sweep from {lowest:g} to {highest:g} Hz in {steps} steps")
    return tuple(float(value) for value in np.linspace(lowest, highest, steps))


def worst_reading(errors, points, trials, seed):
    """Largest rms of errors(delta, trials, rng) over the sensor points, fF,
    and the CS1 - CS2 where it lies. Every point starts from the same seed,
    so the points and clocks differ only by their own effect."""
    if not points:
        raise ValueError("no sensor point")
    worst = None
    for delta in points:
        found = np.asarray(errors(delta, trials, np.random.default_rng(seed)), float)
        if found.shape != (trials,) or not np.all(np.isfinite(found)):
            raise ValueError(f"{delta * 1e15:+.1f} fF: {found.size} readings of {trials}, "
                             f"or one is not a number")
        rms = float(np.sqrt(np.mean(np.square(found))))
        if worst is None or rms > worst[0]:
            worst = (rms, delta)
    return worst


def sweep(model, clocks, points=SENSOR_POINTS, trials=TRIALS, seed=SEED):
    """Per clock frequency, the worst reading with the dither on and off, fF."""
    rows = []
    for frequency in clocks:
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"clock frequency {frequency!r} is not a positive number")
        period = 1 / frequency
        row = [frequency]
        for _, sequence in MODES:
            def errors(delta, count, rng, sequence=sequence):
                return model.reading_errors_ff(REST + delta / 2, REST - delta / 2, count, rng,
                                               clock=period, sequence=sequence)
            row.append(worst_reading(errors, points, trials, seed)[0])
        rows.append(tuple(row))
    return rows


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(HEADER)
        for frequency, *values in rows:
            table.writerow([f"{frequency / 1e6:.4f}"] + [f"{value:.4f}" for value in values])


def read_table(path):
    """Rows of (MHz, dither on, dither off) from a table of write_table."""
    with Path(path).open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or tuple(lines[0]) != HEADER:
        raise ValueError(f"{path}: header is not {','.join(HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = tuple(float(cell) for cell in line)
        except ValueError:
            raise ValueError(f"{path}, line {number}: {line} is not numeric") from None
        if len(row) != len(HEADER) or not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}, line {number}: {line} has not {len(HEADER)} finite values")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two clock frequencies")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pwcdc.clock TABLE.csv", file=sys.stderr)
        return 2
    model = Model.typical()
    print("typical model, holds " + " ".join(f"{hold * 1e9:.2f}" for hold in model.holds()) + " ns")
    print(f"CS1 - CS2 at {', '.join(f'{point * 1e15:+.0f}' for point in SENSOR_POINTS)} fF, "
          f"{TRIALS} readings a point")

    start = time.process_time()
    rows = sweep(model, frequencies())
    write_table(rows, argv[0])

    print()
    print(f"{'Clock (MHz)':>12s} {'Dither on (fF)':>15s} {'Dither off (fF)':>16s}")
    for frequency, on, off in rows:
        print(f"{frequency / 1e6:12.3f} {on:15.3f} {off:16.3f}")
    print()
    worst_on = max(rows, key=lambda row: row[1])
    worst_off = max(rows, key=lambda row: row[2])
    print(f"worst with dither on  {worst_on[1]:.3f} fF at {worst_on[0] / 1e6:.3f} MHz")
    print(f"worst with dither off {worst_off[2]:.3f} fF at {worst_off[0] / 1e6:.3f} MHz")
    print(f"CPU time {time.process_time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
