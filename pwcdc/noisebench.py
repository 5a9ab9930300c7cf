# ============================================================================
# noisebench.py        noise per conversion, estimate from .noise
# ============================================================================

import math
import os
import re

from . import noise as spectra
from .conversion import ramp_slope
from .ngspice import Session, SimulationError
from .sweep import static_trip_point
from .waveform import column, first_crossing, read_wrdata

BELOW_TRIP = 5e-3
SPECTRUM = "dec 20 1 1e9"

SOURCES = """* pwcdc source noise, both nodes held mid-ramp
.include {header}
.include {netlist}
.param vmid=0.6
* the noise analysis solves its own operating point, which needs more
* iterations than the default with the DC bias of both sources held
.option itl1=1000
VDD VDD 0 {{vdd}}
IBIAS 0 IBIAS dc 0.75u ac 1
RBIAS IBIAS 0 10meg
CBIAS IBIAS 0 1p
VRT3 RT3 0 {{vddd}}
XBIAS VDD 0 IBIAS 0 0 0 RT3 PB PC PD pwcdc_bias
XSRC VDD 0 PB PC PD 0 0 0 VDD VDD VDD VDD 0 S1 S2 pwcdc_sources
VM1 S1 SM 0
VM2 S2 SM 0
VMID SM 0 {{vmid}}
HDIFF NDIFF 0 poly(2) VM1 VM2 0 1 -1
RDIFF NDIFF 0 1k
.end
"""

TRIGGER = """* pwcdc trigger noise just below its static trip point
.include {header}
.include {netlist}
.param vtin=0
VDD VDD 0 {{vdd}}
XTRIG VDD 0 TIN TOUT pwcdc_schmitt
VTIN TIN 0 dc {{vtin}} ac 1 pwl(0 0 1m {{vdd}})
CTOUT TOUT 0 25f
.nodeset v(tout)=0
.end
"""


def _value(text, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"ngspice printed no {name}")
    return float(found.group(1))


def _deck(folder, name, text):
    deck = folder / name
    deck.write_text(text.format(header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"]))
    return deck


def source_noise(folder, vmid):
    """Differential current noise of the two sources and their mean current."""
    with Session(_deck(folder, "source_noise.sp", SOURCES), folder, "source_session.log") as session:
        session.command(f"alterparam vmid={vmid}", "reset")
        text = session.command("op", 'echo "ic1 = $&i(vm1)"', 'echo "ic2 = $&i(vm2)"')
        ic = (abs(_value(text, "ic1")) + abs(_value(text, "ic2"))) / 2
        session.command(f"noise v(ndiff) ibias {SPECTRUM}",
                        "wrdata source_noise.data noise1.onoise_spectrum")
    return ic, read_wrdata(folder / "source_noise.data")


def trigger_noise(folder, vdd):
    """Static trip point, and the input-referred noise of the trigger biased
    just below it on its untripped branch."""
    with Session(_deck(folder, "trigger_noise.sp", TRIGGER), folder, "trigger_session.log") as session:
        # a DC sweep can jump branch inside the hysteresis, so the trip point
        # comes from a 1 ms ramp, as in the sweep bench
        session.command("tran 100n 1m", "wrdata trip_ramp.data v(tin) v(tout)")
        rising = static_trip_point(read_wrdata(folder / "trip_ramp.data"), vdd, "v(tin)", "v(tout)")

        session.command(f"alterparam vtin={rising - BELOW_TRIP}", "reset")
        text = session.command("op", 'echo "tout = $&v(tout)"')
        if _value(text, "tout") > vdd / 2:
            raise SimulationError("trigger biased on its upper branch")
        session.command(f"noise v(xtrig.outb) vtin {SPECTRUM}",
                        "wrdata trigger_noise.data noise1.inoise_spectrum")
    return rising, read_wrdata(folder / "trigger_noise.data")


def noise(converter):
    folder = converter.folder
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    sensitivity = converter.sensitivity(16)
    rest, wave = converter.convert(16)
    utp, trigger = trigger_noise(folder, vdd)
    ic, source = source_noise(folder, utp / 2)

    slope = ramp_slope(wave, "v(s1)", rest.start, rest.edge1, 0.3 * utp, 0.7 * utp)
    crossing = first_crossing(column(wave, "time"), column(wave, "v(s1)"), utp, +1, after=rest.start)
    if crossing is None or rest.edge1 <= crossing:
        raise SimulationError("no trigger delay after the static trip point on the ramp")
    aperture = rest.edge1 - crossing
    bandwidth = 1 / (2 * aperture)

    def referred(volts):
        return volts / slope / sensitivity * 1e15

    charge = spectra.integrated_rms(source["frequency"], source["noise1.onoise_spectrum"], rest.width1)
    source_ff = charge / ic / sensitivity * 1e15
    trigger_v = spectra.band_rms(trigger["frequency"], trigger["noise1.inoise_spectrum"], 1.0, bandwidth)
    ktc_v = spectra.ktc_rms(ic / slope, kelvin)
    total = math.sqrt(source_ff ** 2 + 2 * referred(trigger_v) ** 2 + 2 * referred(ktc_v) ** 2)

    print("noise_ff is an estimate from .noise at fixed operating points, not a transient noise run")
    print(f"trigger aperture {aperture * 1e9:.1f} ns, noise band 1 Hz to {bandwidth / 1e6:.2f} MHz")
    return {
        "noise_ff": total,
        "source_pair_ff": source_ff,
        "trigger_ff": referred(trigger_v),
        "ktc_ff": referred(ktc_v),
        "trigger_uv": trigger_v * 1e6,
        "utp_v": utp,
        "ic_ua": ic * 1e6,
    }
