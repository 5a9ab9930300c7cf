# ============================================================================
# dither.py            reading noise against counter edges and hold dither
# ============================================================================
# A record run on the typical model, kept out of CI: run it with `make dither`.

import math
import sys
import time
from dataclasses import replace

from .model import DITHER_CODES, REST, Model, counter_codes
from .modelbench import CONFIRM_TRIALS, worst_point

SEED = 20261224

# Every hold of the lattice is a multiple of 5 ns, half a counting step.
LATTICE_STEP = 5e-9
PERIOD_SHIFTS = (1e-9, 3e-9)

# A falling edge 20 ps after each rising one doubles the rising-edge counts
# of the first release. Against the first release's counter reference, 179
# of 200 readings on the typical model matched exactly and the rest by one
# count.
RISING_ONLY_DUTY = 0.001


def cases(model):
    """(name, model, DTH sequence) of every case."""
    lattice = replace(model, dither_steps=(LATTICE_STEP,) * (DITHER_CODES - 1))
    found = [
        ("Rising edges, no dither", replace(model, duty=RISING_ONLY_DUTY), None),
        ("Both edges, no dither", model, None),
        ("Both edges, built dither", model, counter_codes),
        ("Both edges, lattice dither of 5 ns steps", lattice, counter_codes),
    ]
    for shift in PERIOD_SHIFTS:
        moved = replace(model, hold=model.hold + shift)
        found.append((f"Both edges, no dither, period {shift * 1e9:+.0f} ns", moved, None))
        found.append((f"Both edges, built dither, period {shift * 1e9:+.0f} ns", moved, counter_codes))
    return found


def worst(model, sequence, centred):
    return worst_point(lambda delta, trials, rng:
                       model.reading_errors_ff(REST + delta / 2, REST - delta / 2, trials, rng,
                                               sequence=sequence), SEED, centred)


def main():
    model = Model.typical()
    print("typical model, holds " + " ".join(f"{hold * 1e9:.2f}" for hold in model.holds()) + " ns")
    rows = []
    for name, part, sequence in cases(model):
        start = time.process_time()
        value, delta, mean = worst(part, sequence, False)
        spread, spread_delta, _ = worst(part, sequence, True)
        seconds = time.process_time() - start
        print(f"{name:44s} worst {value:6.3f} fF rms at {delta * 1e15:+7.1f} fF, mean error {mean:+6.3f} fF; "
              f"spread {spread:6.3f} fF at {spread_delta * 1e15:+7.1f} fF ({seconds:.0f} s)")
        rows.append((name, value, mean, delta, spread))

    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for heading in ("Counter and hold", "Worst rms error", "Mean error there", "At CS1 - CS2",
                    "Worst spread about the mean"):
        print(f"   {'*' if heading == 'Counter and hold' else ' '} - {heading}")
    for name, value, mean, delta, spread in rows:
        print(f"   * - {name}")
        for cell in (f"{value:.2f} fF", f"{mean:+.2f} fF", f"{delta * 1e15:+.1f} fF", f"{spread:.2f} fF"):
            print(f"     - {cell}")
    print()
    print(f"{CONFIRM_TRIALS} readings at each confirmed point, standard error about "
          f"{100 / math.sqrt(2 * CONFIRM_TRIALS):.0f}% of each figure")
    print(f"CPU time {time.process_time():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
