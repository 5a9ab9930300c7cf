# ============================================================================
# plot_reading_noise.py  reading noise against CS1 - CS2, typical model
# ============================================================================
# Usage: python3 doc/plot_reading_noise.py. Writes doc/reading_noise.png.

import sys
from pathlib import Path

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pwcdc.model import FULL_SCALE, REST, Model, counter_codes     # noqa: E402
from pwcdc.modelbench import SWEEP_STEP                             # noqa: E402

HERE = Path(__file__).resolve().parent
TRIALS = 8
SEED = 20261225


def sweep(model, sequence):
    rng = np.random.default_rng(SEED)
    deltas = np.arange(-FULL_SCALE, FULL_SCALE + SWEEP_STEP / 2, SWEEP_STEP)
    noise = [model.reading_noise_ff(REST + delta / 2, REST - delta / 2, TRIALS, rng, sequence=sequence)
             for delta in deltas]
    return deltas * 1e15, np.array(noise)


def main():
    model = Model.typical()
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for label, sequence, colour in (("dither off", None, "tab:red"),
                                    ("dither on", counter_codes, "tab:blue")):
        delta, noise = sweep(model, sequence)
        axes.plot(delta, noise, color=colour, linewidth=0.7, label=label)
    axes.axhline(1.0, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("CS1 - CS2 (fF)")
    axes.set_ylabel("reading noise (fF rms)")
    axes.set_title(f"64-conversion readings, both clock edges, typical model, {TRIALS} readings a point",
                   fontsize=9)
    axes.set_xlim(-FULL_SCALE * 1e15, FULL_SCALE * 1e15)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "reading_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
