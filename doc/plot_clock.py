# ============================================================================
# plot_clock.py        worst reading against the counter clock
# ============================================================================
# Usage: python3 doc/plot_clock.py TABLE.csv OUT.png, with the table that
# `make clock` writes.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pwcdc.clock import SENSOR_POINTS, TRIALS, read_table     # noqa: E402

LIMIT = 1.0                    # noise_reading, fF rms


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 doc/plot_clock.py TABLE.csv OUT.png", file=sys.stderr)
        return 2
    rows = read_table(argv[0])
    frequency, on, off = zip(*rows)

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(frequency, off, color="tab:red", linewidth=0.9, marker=".", markersize=3, label="dither off")
    axes.plot(frequency, on, color="tab:blue", linewidth=0.9, marker=".", markersize=3, label="dither on")
    axes.axhline(LIMIT, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("counter clock (MHz)")
    axes.set_ylabel("worst reading error (fF rms)")
    axes.set_title(f"64-conversion readings, typical model, worst of {len(SENSOR_POINTS)} sensor points, "
                   f"{TRIALS} readings a point", fontsize=9)
    axes.set_xlim(min(frequency), max(frequency))
    axes.set_ylim(bottom=0)
    axes.ticklabel_format(axis="x", useOffset=False)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
