# ============================================================================
# jitter.py            trigger edge jitter against the .noise band
# ============================================================================
# A record run, kept out of CI: run it with `make jitter`.

import math
import os
import sys
from pathlib import Path

import numpy as np

from .ngspice import Session
from .sweep import static_trip_point
from .waveform import crossings

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SLOPE = 0.6e6           # V/s, a ramp at rest
PERIOD = 3.2e-6
RAMPS = 100
HOLD = 1e-9             # noise sample time
SIGMA = 10e-3           # noise per sample, V

DECK = f"""* pwcdc trigger edge jitter with a seeded input noise
.lib {MODELS} tt
.include {ROOT}/cells/pwcdc_schmitt.spice
.option method=gear reltol=1e-4 seed=11
.param vdd=1.8 sigma=0 slow=0
VDD VDD 0 {{vdd}}
VSLOW SLOW 0 pwl(0 0 1m {{vdd}})
VFAST FAST 0 pulse(0 {{vdd}} 0 {{vdd/{SLOPE}}} 10n 0 {PERIOD})
BRAMP RAMP 0 v = slow ? v(SLOW) : v(FAST)
VNOISE IN RAMP dc 0 trrandom(2 {HOLD} 0 {{sigma}} 0)
XTRIG VDD 0 IN OUT pwcdc_schmitt
CT OUT 0 25f
.save v(ramp) v(out)
.end
"""


def edges(wave, vdd):
    times = crossings(wave["time"], wave["v(out)"], vdd / 2, +1)
    starts = np.floor(times / PERIOD) * PERIOD
    return times - starts


def main():
    folder = ROOT / "build" / "jitter"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "jitter.sp"
    deck.write_text(DECK)
    vdd = 1.8
    with Session(deck, folder) as session:
        slow = session.tran({"slow": 1, "sigma": 0}, "1u", "1m", ["v(ramp)", "v(out)"], "slow")
        utp = static_trip_point(slow, vdd, "v(ramp)", "v(out)")

        stop = f"{RAMPS * PERIOD:g}"
        quiet = edges(session.tran({"slow": 0, "sigma": 0}, "0.2n", stop,
                                   ["v(ramp)", "v(out)"], "quiet"), vdd)
        noisy = edges(session.tran({"slow": 0, "sigma": SIGMA}, "0.2n", stop,
                                   ["v(ramp)", "v(out)"], "noisy"), vdd)

    aperture = float(np.median(quiet)) - utp / SLOPE
    band = 1 / (2 * aperture)
    density = math.sqrt(2 * SIGMA ** 2 * HOLD)
    predicted = density * math.sqrt(band) / SLOPE
    measured = float(np.std(noisy, ddof=1))
    print(f"static trip point {utp:.4f} V, aperture {aperture * 1e9:.1f} ns, band {band / 1e6:.1f} MHz")
    print(f"injected {density * 1e6:.2f} uV/rtHz white; {len(noisy)} noisy edges, {len(quiet)} quiet")
    print(f"edge jitter: predicted {predicted * 1e9:.2f} ns, measured {measured * 1e9:.2f} ns, "
          f"ratio {measured / predicted:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
