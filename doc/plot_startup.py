# ============================================================================
# plot_startup.py      start-up waveform plot from a startup run
# ============================================================================

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "doc"
sys.path.insert(0, str(ROOT))
import numpy as np                            # noqa: E402

from pwcdc.conversion import conversions      # noqa: E402
from pwcdc.post import settled_runs, startup_references  # noqa: E402
from pwcdc.waveform import read_wrdata        # noqa: E402
from run_folder import netlists, shown        # noqa: E402

START = "clean"
PANELS = (("VDD", "RST"), ("S1", "S2"), ("VO1", "VO2"))
CODES = {"clean": 16, "otrim0": 0, "otrim31": 31}
BAND_FF = 1.0


def read(path, pattern):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    found = re.search(pattern, path.read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"{path}: no line matching {pattern!r}")
    return float(found.group(1))


# ----------------------------------------------------------------------------
# Offset of each conversion from its settled reference
# ----------------------------------------------------------------------------

def errors(folder, vdd):
    """Start time and t1 - t2 less the settled reference, in fF, of every
    whole conversion of each start in CODES, as the post reads them."""
    log = (folder / "run.log").read_text()
    references, sensitivity = startup_references(folder, vdd, settled_runs(folder, log))
    found = {}
    for start, code in CODES.items():
        whole = [conversion for conversion in conversions(read_wrdata(folder / f"startup_{start}.data"),
                                                          vdd, strict=False)
                 if conversion.end is not None]
        found[start] = ([conversion.start * 1e6 for conversion in whole],
                        [(conversion.pulse - references[code].pulse) / sensitivity * 1e15
                         for conversion in whole])
    return found


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        print("usage: python3 doc/plot_startup.py STARTUP_FOLDER (the startup bench at one corner)",
              file=sys.stderr)
        return 2
    folder = Path(argv[0])
    corner = folder.name
    first = read(folder / "post.log", rf"^first_conversion_{START}_us = (\S+)\s*$")
    release = read(folder / "run.log", rf"^startup_start {START} (\S+)\s*$") * 1e6
    wave = read_wrdata(folder / f"startup_{START}.data")
    time = wave["time"] * 1e6
    vdd = float(np.max(wave["v(vdd)"]))
    offsets = errors(folder, vdd)
    firsts = {start: read(folder / "post.log", rf"^first_conversion_{start}_us = (\S+)\s*$")
              for start in CODES}

    figure, panels = plt.subplots(len(PANELS) + 1, 1, figsize=(6.4, 5.6), dpi=100,
                                  gridspec_kw={"height_ratios": [1] * len(PANELS) + [1.6]})
    for axes, names in zip(panels, PANELS):
        for name in names:
            axes.plot(time, wave[f"v({name.lower()})"], linewidth=1, label=name)
        axes.axvline(release, color="grey", linestyle=":", linewidth=1)
        axes.axvline(first, color="tab:red", linestyle="--", linewidth=1)
        axes.set_ylabel("V", fontsize=8)
        axes.set_xlim(0, time[-1])
        axes.tick_params(labelsize=8, labelbottom=False)
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper left", fontsize=7)
    top = panels[0]
    top.text(release, 1.0, "ramp end ", transform=top.get_xaxis_transform(),
             ha="right", va="bottom", fontsize=7, color="grey")
    top.text(first, 1.0, f" first valid conversion {first:.2f} us", transform=top.get_xaxis_transform(),
             ha="left", va="bottom", fontsize=7, color="tab:red")
    panels[-2].tick_params(labelbottom=True)
    panels[-2].set_xlabel("time (us), clean start at OTRIM 16", fontsize=8)

    # every start's conversions against the 1 fF band
    bottom = panels[-1]
    for start, (starts, values) in offsets.items():
        line, = bottom.plot(starts, values, "o-", markersize=3, linewidth=1,
                            label=f"OTRIM {CODES[start]}, valid from {firsts[start]:.1f} us")
        bottom.axvline(firsts[start], color=line.get_color(), linestyle="--", linewidth=0.8)
    bottom.axhspan(-BAND_FF, BAND_FF, color="tab:green", alpha=0.15)
    bottom.set_ylim(-8, 8)
    bottom.set_xlabel("conversion start (us)", fontsize=9)
    bottom.set_ylabel("t1 - t2 off settled (fF)", fontsize=8)
    bottom.tick_params(labelsize=8)
    bottom.grid(True, alpha=0.3)
    bottom.legend(loc="upper right", fontsize=7)

    figure.suptitle(f"startup bench at {corner}", fontsize=10)
    figure.text(0.01, 0.01, f"{shown(folder)}, {netlists(folder)}", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.6)
    figure.savefig(HERE / "startup_waveform.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
