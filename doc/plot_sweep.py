# ============================================================================
# plot_sweep.py        sweep plots for the documents, from a sweep run
# ============================================================================
# Usage: python3 doc/plot_sweep.py RUN_FOLDER (a sweep bench folder at one
# corner, holding sweep_N.data and run.log). Writes doc/sweep_pulse.png and
# doc/sweep_waveform.png.

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pwcdc.conversion import conversions      # noqa: E402
from pwcdc.waveform import read_wrdata        # noqa: E402

HERE = Path(__file__).resolve().parent


def main(folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text()
    points = re.findall(r"^sweep_point\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    vdd = 1.8

    delta, pulse = [], []
    for index, c1, c2 in points:
        wave = read_wrdata(folder / f"sweep_{index}.data")
        delta.append((float(c1) - float(c2)) * 1e15)
        pulse.append(conversions(wave, vdd)[-1].pulse * 1e9)

    # nonlinearity as the sweep bench defines it: distance from the
    # least-squares line over the pulse width at 0.4 pF
    slope, intercept = np.polyfit(delta, pulse, 1)
    full_scale = slope * 400.0
    error = [100 * (width - (slope * dc + intercept)) / full_scale for dc, width in zip(delta, pulse)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True)
    top.plot(delta, pulse, "o-")
    top.set_ylabel("tS1 - tS2 (ns)")
    top.grid(True, alpha=0.3)
    bottom.plot(delta, error, "o-")
    bottom.set_xlabel("CS1 - CS2 (fF)")
    bottom.set_ylabel("nonlinearity (% FS)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "sweep_pulse.png")

    last = max(points, key=lambda point: float(point[1]) - float(point[2]))
    wave = read_wrdata(folder / f"sweep_{last[0]}.data")
    time = wave["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(time, wave["v(s1)"], label="S1")
    top.plot(time, wave["v(s2)"], label="S2")
    top.set_ylabel("V")
    top.legend(loc="upper left")
    for name in ("vo1", "vo2", "rst"):
        bottom.plot(time, wave[f"v({name})"], label=name.upper())
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(HERE / "sweep_waveform.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
