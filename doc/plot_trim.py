# ============================================================================
# plot_trim.py         offset DAC transfer plot from a trim run
# ============================================================================

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from run_folder import ROOT, netlists, shown   # noqa: E402

sys.path.insert(0, str(ROOT))
from pwcdc.search import CODES, elements_on    # noqa: E402

HERE = ROOT / "doc"
TOLERANCE_FF = 0.01


def figures(log):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE)}


def line(log, pattern, path):
    found = re.search(pattern, log, re.MULTILINE)
    if not found:
        raise SystemExit(f"{path}: no line matching {pattern!r}")
    return found


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------

def sample(folder):
    path = folder / "command.log"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    log = path.read_text()
    values = figures(log)
    for name in ("offset_ff", "offset_untrimmed_ff", "range_ff", "step_ff", "code"):
        if name not in values:
            raise SystemExit(f"{path}: the bench printed no {name}")

    words = line(log, r"^trim DAC weights (.+) fF$", path).group(1).split()
    weights = {name: float(weight) for name, weight in zip(words[0::2], words[1::2])}
    needed = set(elements_on(CODES - 1))
    if set(weights) != needed:
        raise SystemExit(f"{path}: DAC weights of {sorted(weights)}, expected {sorted(needed)}")
    code, rtrim = (int(value) for value in line(log, r"^trim code (\d+) at RTRIM (\d+)", path).groups())
    if code != int(values["code"]):
        raise SystemExit(f"{path}: trim code {code} against code = {values['code']:g}")

    # The log carries no offset at code 0. It follows from the middle code,
    # which the bench puts half a mean step above code 16 (code 0 plus the
    # elements that code 16 turns on), and the range figure then checks it
    # against the measured code 31.
    step = values["step_ff"]
    middle = values["offset_untrimmed_ff"]
    base = middle - step / 2 - sum(weights[name] for name in elements_on(CODES // 2))
    top = base - (CODES - 1) * step
    reach = min(base - middle, middle - top)
    if abs(reach - values["range_ff"]) > TOLERANCE_FF:
        raise SystemExit(f"{path}: code 0 taken as {base:.3f} fF gives a range of {reach:.3f} fF, "
                         f"the bench printed {values['range_ff']:g} fF")

    # every code composed from the decoder's table, as the step figures are
    transfer = [base + sum(weights[name] for name in elements_on(level)) for level in range(CODES)]
    header = (folder / "header.spice").read_text().splitlines()[0].lstrip("* ").strip()
    return {"transfer": transfer, "code": code, "offset": values["offset_ff"], "rtrim": rtrim,
            "corner": header.split()[0], "run": header, "netlist": netlists(folder)}


def sample_folders(folder):
    if (folder / "command.log").is_file():
        return [folder]
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no such folder")
    found = [path for path in folder.iterdir() if (path / "command.log").is_file()]
    if not found:
        raise SystemExit(f"{folder}: no trim run folder with a command.log")
    return sorted(found, key=lambda path: [int(part) if part.isdigit() else part
                                           for part in re.split(r"(\d+)", path.name)])


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        print("usage: python3 doc/plot_trim.py TRIM_FOLDER (one sample's folder, "
              "or the bench folder holding its samples)", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    samples = [sample(path) for path in sample_folders(folder)]
    for key in ("corner", "rtrim", "netlist"):
        if len({entry[key] for entry in samples}) != 1:
            raise SystemExit(f"{folder}: the samples differ in {key}")
    first = samples[0]

    many = len(samples) > 1
    colour = "tab:blue"
    width = 0.8 if many else 1.5
    codes = range(CODES)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, entry in enumerate(samples):
        axes.plot(codes, entry["transfer"], "-", color=colour, linewidth=width, alpha=0.7 if many else 1,
                  label=None if index else "from the decoder's table")
        axes.plot(entry["code"], entry["offset"], "o", color="tab:red", markersize=4)
    axes.plot([], [], "o", color="tab:red", markersize=4, label="chosen code, measured")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlim(0, CODES - 1)
    axes.set_xlabel("OTRIM code")
    axes.set_ylabel("offset at rest (fF)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)

    run = f"{first['corner']}, {len(samples)} mismatch samples" if many else first["run"]
    axes.set_title(f"trim bench at {run}, RTRIM {first['rtrim']}", fontsize=10)
    figure.text(0.01, 0.01, f"{shown(folder)}, {first['netlist']}", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(HERE / "trim_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
