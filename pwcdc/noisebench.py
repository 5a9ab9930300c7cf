# ============================================================================
# noisebench.py        noise per conversion, estimate from .noise
# ============================================================================

import math
import os
import re
from pathlib import Path

from . import noise as spectra
from .conversion import ramp_slope
from .ngspice import Session, SimulationError
from .sweep import static_trip_point
from .waveform import column, first_crossing, read_wrdata

BELOW_TRIP   = 5e-3
SPECTRUM     = "dec 20 1 1e9"
BIAS_CURRENT = 0.75e-6
APPROACH     = 100e-6      # ramp of the driven nodes to their bias point
HOLD         = 20e-6
MATCH        = 10e-3       # operating point against the settled transient

FIXTURE = """\
VDD   VDD   0 {vdd}
VRT3  RT3   0 {vddd}
VOT4  OT4   0 {vddd}
RBIAS IBIAS 0 10meg
CBIAS IBIAS 0 1p
XBIAS VDD 0 IBIAS 0 0 0 RT3 PB PC PD pwcdc_bias
XFE   VDD 0 PB PC PD 0 S1 S2 VO1 VO2 0 0 0 0 OT4 0 pwcdc_frontend
CVO1  VO1   0 25f
CVO2  VO2   0 25f"""

SOURCES = """* pwcdc source noise, both nodes held mid-ramp
.include {header}
.include {netlist}
{fixture}
IBIAS 0 IBIAS dc {bias_current} ac 1
VM1   S1 SM 0
VM2   S2 SM 0
VMID  SM 0 dc {level} pwl(0 0 {rise} {level})
HDIFF NDIFF 0 poly(2) VM1 VM2 0 1 -1
RDIFF NDIFF 0 1k
{nodesets}
.end
"""

# S1 is driven by a source, so the ramp current flows into it and no
# source noise reaches the trigger input
TRIGGER = """* pwcdc trigger noise just below its static trip point
.include {header}
.include {netlist}
{fixture}
IBIAS 0 IBIAS {bias_current}
VTIN  S1 0 dc {level} ac 1 pwl(0 0 {rise} {top})
VS2   S2 0 0
{nodesets}
.end
"""


# ----------------------------------------------------------------------------
# Decks and operating points
# ----------------------------------------------------------------------------

def _subckt(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    return found.group(1) if found else None


def inverted_node(netlist, channel):
    """Inverted node of a trigger under XFE, in a flat extracted frontend
    (xtrig1_outb) or in the schematic hierarchy (xtrig1.outb)."""
    text = re.sub(r"\n\+", " ", netlist.lower())
    frontend = _subckt(text, "pwcdc_frontend")
    if frontend is None:
        raise SimulationError("the netlist has no pwcdc_frontend")

    flat = f"xtrig{channel}_outb"
    if re.search(rf"(?<![\w.]){flat}(?![\w.])", frontend):
        return f"xfe.{flat}"

    schmitt = _subckt(text, "pwcdc_schmitt")
    instance = re.search(rf"^xtrig{channel}\s.*\bpwcdc_schmitt\s*$", frontend, re.MULTILINE)
    if instance and schmitt and re.search(r"(?<![\w.])outb(?![\w.])", schmitt):
        return f"xfe.xtrig{channel}.outb"
    raise SimulationError(f"no inverted node of trigger {channel} in the frontend, "
                          f"neither {flat} nor xtrig{channel}.outb")


def nodeset_lines(state):
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items()))


def _value(text, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"ngspice printed no {name}")
    return float(found.group(1))


def _deck(folder, name, template, **fields):
    deck = folder / name
    deck.write_text(template.format(header=os.environ["SIGNOFF_HEADER"],
                                    netlist=os.environ["SIGNOFF_NETLIST"],
                                    fixture=FIXTURE, bias_current=BIAS_CURRENT, **fields))
    return deck


def settle(folder, name, template, **fields):
    """Node voltages at the end of a transient that ramps the driven nodes
    from 0 V to their bias point and holds them there."""
    stop = APPROACH + HOLD
    deck = _deck(folder, f"{name}_settle.sp", template, rise=APPROACH, nodesets="", **fields)
    with Session(deck, folder, f"{name}_settle.log") as session:
        # keep the last microsecond only, because every node is written out
        session.command(f"tran 100n {stop:.6g} {stop - 1e-6:.6g}", f"wrdata {name}_settled.data all")
    wave = read_wrdata(folder / f"{name}_settled.data")
    return {node: values[-1] for node, values in wave.items() if node != "time" and "#" not in node}


def check_branch(text, settled, watched, vdd):
    """Fail unless the operating point sits on the untripped branch that the
    settling transient reached."""
    for node, high in watched:
        volts = _value(text, node)
        if node not in settled:
            raise SimulationError(f"the settling transient wrote no {node}")
        if (volts > vdd / 2) != high:
            raise SimulationError(f"operating point on the tripped branch: v({node}) = {volts:.4g} V")
        if abs(volts - settled[node]) > MATCH:
            raise SimulationError(f"operating point left the settled state: v({node}) = {volts:.4g} V "
                                  f"against {settled[node]:.4g} V")


def _probe(nodes):
    return [f'echo "{node} = $&v({node})"' for node in nodes]


# ----------------------------------------------------------------------------
# Source and trigger noise
# ----------------------------------------------------------------------------

def source_noise(folder, vmid, vdd, netlist):
    """Differential current noise of the two sources and their mean current."""
    # mid-ramp lies inside the trigger hysteresis, so the operating point is
    # started from every node of a transient that charged both nodes from 0 V
    settled = settle(folder, "source", SOURCES, level=vmid)
    outb = [inverted_node(netlist, channel) for channel in (1, 2)]
    watched = [("vo1", False), ("vo2", False), (outb[0], True), (outb[1], True)]

    deck = _deck(folder, "source_noise.sp", SOURCES, level=vmid, rise=APPROACH,
                 nodesets=nodeset_lines(settled))
    with Session(deck, folder, "source_session.log") as session:
        text = session.command("op", *_probe(node for node, _ in watched),
                               'echo "ic1 = $&i(vm1)"', 'echo "ic2 = $&i(vm2)"')
        check_branch(text, settled, watched, vdd)
        currents = [abs(_value(text, "ic1")), abs(_value(text, "ic2"))]
        if min(currents) < BIAS_CURRENT / 2:
            raise SimulationError(f"ramp currents {currents[0]:.3g} A and {currents[1]:.3g} A, "
                                  "a source is steered to the dump or unbiased")
        session.command(f"noise v(ndiff) ibias {SPECTRUM}",
                        "wrdata source_noise.data noise1.onoise_spectrum")
    return sum(currents) / 2, read_wrdata(folder / "source_noise.data")


def trigger_noise(folder, vdd, netlist):
    """Static trip point, and the input-referred noise of the trigger biased
    just below it on its untripped branch."""
    # a DC sweep can jump branch inside the hysteresis, so the trip point
    # comes from a 1 ms ramp, as in the sweep bench
    deck = _deck(folder, "trip_ramp.sp", TRIGGER, level=0, rise=1e-3, top=vdd, nodesets="")
    with Session(deck, folder, "trip_session.log") as session:
        session.command("tran 100n 1m", "wrdata trip_ramp.data v(s1) v(vo1)")
    rising = static_trip_point(read_wrdata(folder / "trip_ramp.data"), vdd)

    # 5 mV under the fold the stable and the unstable branch lie close
    # together, so the operating point starts from a settled transient
    level = rising - BELOW_TRIP
    settled = settle(folder, "trigger", TRIGGER, level=level, top=level)
    outb = inverted_node(netlist, 1)
    watched = [("vo1", False), (outb, True)]

    deck = _deck(folder, "trigger_noise.sp", TRIGGER, level=level, rise=APPROACH, top=level,
                 nodesets=nodeset_lines(settled))
    with Session(deck, folder, "trigger_session.log") as session:
        text = session.command("op", *_probe(node for node, _ in watched))
        check_branch(text, settled, watched, vdd)
        session.command(f"noise v({outb}) vtin {SPECTRUM}",
                        "wrdata trigger_noise.data noise1.inoise_spectrum")
    return rising, read_wrdata(folder / "trigger_noise.data")


# ----------------------------------------------------------------------------
# Noise per conversion
# ----------------------------------------------------------------------------

def noise(converter):
    folder = converter.folder
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    sensitivity = converter.sensitivity(16)
    rest, wave = converter.convert(16)
    utp, trigger = trigger_noise(folder, vdd, netlist)
    ic, source = source_noise(folder, utp / 2, vdd, netlist)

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
