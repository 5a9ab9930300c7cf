# ============================================================================
# run_time.py          time of each bench from a sign-off run folder
# ============================================================================
# Usage: python3 doc/run_time.py build/signoff/pwcdc/spec
#
# Every run of a bench is one ngspice thread in a folder of its own, so its
# time is taken from the folder's birth to the last file written in it. The
# sum equals the CPU time where no run waited for a core.

import subprocess
import sys
from pathlib import Path


def run_seconds(folder):
    # Python 3.11 has no birth time in os.stat on Linux
    born = int(subprocess.run(["stat", "-c", "%W", str(folder)], check=True,
                              capture_output=True, text=True).stdout)
    if born <= 0:
        raise SystemExit(f"{folder}: the file system gives no birth time")
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        raise SystemExit(f"{folder}: no files")
    return max(path.stat().st_mtime for path in files) - born


def main(spec):
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"{spec}: no bench folders")

    total = 0.0
    print(f"{'bench':<10} {'runs':>5} {'seconds':>9} {'longest run':>12}")
    for bench in benches:
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise SystemExit(f"{bench}: no runs")
        total += sum(runs)
        print(f"{bench.name:<10} {len(runs):>5} {sum(runs):>9.0f} {max(runs):>12.0f}")
    print(f"{'all':<10} {'':>5} {total:>9.0f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/run_time.py SPEC_FOLDER")
    main(sys.argv[1])
