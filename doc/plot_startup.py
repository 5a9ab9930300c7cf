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
from pwcdc.waveform import read_wrdata        # noqa: E402
from run_folder import netlists, shown        # noqa: E402

START = "clean"
PANELS = (("VDD", "RST"), ("S1", "S2"), ("VO1", "VO2"))


def read(path, pattern):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    found = re.search(pattern, path.read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"{path}: no line matching {pattern!r}")
    return float(found.group(1))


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

    figure, panels = plt.subplots(len(PANELS), 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    for axes, names in zip(panels, PANELS):
        for name in names:
            axes.plot(time, wave[f"v({name.lower()})"], linewidth=1, label=name)
        axes.axvline(release, color="grey", linestyle=":", linewidth=1)
        axes.axvline(first, color="tab:red", linestyle="--", linewidth=1)
        axes.set_ylabel("V", fontsize=8)
        axes.tick_params(labelsize=8)
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper left", fontsize=7)
    top = panels[0]
    top.text(release, 1.0, "ramp end ", transform=top.get_xaxis_transform(),
             ha="right", va="bottom", fontsize=7, color="grey")
    top.text(first, 1.0, f" first valid conversion {first:.2f} us", transform=top.get_xaxis_transform(),
             ha="left", va="bottom", fontsize=7, color="tab:red")
    panels[-1].set_xlabel("time (us)", fontsize=9)
    panels[-1].set_xlim(0, time[-1])

    figure.suptitle(f"startup bench at {corner}, clean start", fontsize=10)
    figure.text(0.01, 0.01, f"{shown(folder)}, {netlists(folder)}", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1), h_pad=0.6)
    figure.savefig(HERE / "startup_waveform.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
