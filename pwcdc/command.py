# ============================================================================
# command.py           trim, drift and noise command benches
# ============================================================================

import sys

from .modelbench import bench as model_bench
from .ngspice import SimulationError
from .noisebench import noise as noise_figures
from .production import Production
from .single import Converter
from .waveform import WaveformError

TRIM_VDD = 1.8
TRIM_TEMP = 27
TRIM_RTRIM = 8
SUPPLIES = {1.71: 1.89, 1.89: 1.71}      # VDD and the host rail opposite to it
TEMPERATURES = (-40, 105)


def largest(values):
    """The signed value of greatest magnitude."""
    return max(values, key=abs)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def trim(converter):
    production = Production(converter.reading())
    result = production.run(TRIM_RTRIM)
    search = production.search
    scale = 1 / result.sensitivity
    bottom, top = production.offset_ff(0), production.offset_ff(31)
    step = (bottom - top) / 31
    # the middle code 15.5 lies half a mean step above code 16
    middle = production.offset_ff(16) + step / 2
    steps = [local * scale for local in search.steps()]

    # the trim holds at its own RTRIM code only, shown at both ends
    moved = {rtrim: converter.tumble(result.otrim, rtrim=rtrim)[1] for rtrim in (0, 15)}
    print("trim DAC weights " + " ".join(f"{name} {weight * scale:+.3f}"
                                         for name, weight in search.weights().items()) + " fF")
    print(f"trim code {result.otrim} at RTRIM {result.rtrim}, sensitivity "
          f"{result.sensitivity * 1e9:.4f} ns/fF, {converter.runs} single conversions")
    # the smallest step keeps its sign, so a code pair that is not monotonic
    # reads negative
    show({
        "offset_ff": result.offset_ff,
        "offset_untrimmed_ff": middle,
        "range_ff": min(bottom - middle, middle - top),
        "step_ff": step,
        "step_max_ff": max(abs(local) for local in steps),
        "step_min_ff": min(steps),
        "code": result.otrim,
        "rtrim0_offset_ff": moved[0],
        "rtrim15_offset_ff": moved[15],
    })


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def drift(converter):
    nominal = {"vdd": TRIM_VDD, "vddd": TRIM_VDD, "temp": TRIM_TEMP}
    result = Production(converter.reading(**nominal)).run(TRIM_RTRIM)
    code, trimmed = result.otrim, result.offset_ff
    print(f"trimmed to code {code} at {TRIM_TEMP} C and {TRIM_VDD} V: {trimmed:+.2f} fF")

    offsets = []
    for vdd, vddd in SUPPLIES.items():
        for temp in TEMPERATURES:
            conditions = {"vdd": vdd, "vddd": vddd, "temp": temp}
            _, offset = converter.tumble(code, **conditions)
            print(f"drift {vdd} V {temp:+d} C: {offset:+.2f} fF")
            offsets.append(offset)
    show({"offset_ff": largest(offsets), "trimmed_ff": trimmed, "code": code})


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise(converter):
    show(noise_figures(converter))


BENCHES = {"trim": trim, "drift": drift, "noise": noise, "model": model_bench}

# The offsets are read as in continuous operation, on the first conversion
# after an RST fall. The first conversion from 0 V misses the charge that
# the RST edge couples into the sources.
AFTER_RESET = ("trim", "drift")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pwcdc.command {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    converter = Converter(after_reset=argv[0] in AFTER_RESET)
    try:
        BENCHES[argv[0]](converter)
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"pwcdc.command {argv[0]}: {error}", file=sys.stderr)
        return 1
    finally:
        converter.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
