# ============================================================================
# post.py              figures from the transient benches' waveforms
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import selftest, sweep
from .convert import figures as convert_figures
from .conversion import conversions
from .waveform import WaveformError, column, crossings, read_wrdata, value_at

STRAY = 0.25e-12
SETTLED_WIDTH = 0.05
SUPPLY_BAND = 0.01
RELEASE_LEVEL = 0.9


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sweep_figures(folder, vdd):
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    listed = re.findall(r"^sweep_point\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if not listed:
        raise WaveformError(f"{folder}/run.log lists no sweep point")

    points = []
    for index, c1, c2 in listed:
        c1, c2 = float(c1), float(c2)
        wave = read_wrdata(folder / f"sweep_{index}.data")
        points.append(sweep.Point(c1 - c2, c1 + STRAY, c2 + STRAY, wave))
    utp = sweep.static_trip_point(read_wrdata(folder / "trip.data"), vdd)
    result = sweep.analyse(points, utp, vdd)

    for point, pulse in zip(points, result["pulses"]):
        print(f"sweep dC {point.delta_c * 1e15:+8.1f} fF  pulse {pulse * 1e9:+9.2f} ns")
    return {key: result[key] for key in
            ("gain_error_pct", "inl_pct", "ic_ua", "utp_v", "node_extra_pf", "gain_ns_per_ff")}


# ----------------------------------------------------------------------------
# Period and reset residue
# ----------------------------------------------------------------------------

def period_and_residue(wave, vdd):
    """Longest RST release to release time and the largest node voltage left
    at the end of any reset of one run."""
    time = column(wave, "time")
    rst = column(wave, "v(rst)")
    releases = crossings(time, rst, vdd / 2, -1)
    if len(releases) < 2:
        raise WaveformError("fewer than two RST releases, so no whole period")

    # Nodes are read at the last time point with RST still fully high, because
    # the ramp current returns while the switches are still turning off.
    residue = 0.0
    for when in releases:
        held = np.nonzero((time < when) & (rst >= RELEASE_LEVEL * vdd))[0]
        if not len(held):
            raise WaveformError(f"RST was never fully high before the release at {when:g} s")
        residue = max([residue] + [abs(column(wave, node)[held[-1]])
                                   for node in ("v(s1)", "v(s2)", "v(xs1.plate)", "v(xs2.plate)")])
    return float(np.max(np.diff(releases))), residue


def period_figures(folder, vdd):
    """The period at the longest hold (DTH 7) and the residue at the shortest
    (DTH 0), with the other pair for the record."""
    longest = period_and_residue(read_wrdata(folder / "period_dth7.data"), vdd)
    shortest = period_and_residue(read_wrdata(folder / "period_dth0.data"), vdd)
    return {"period_us": longest[0] * 1e6, "residue_mv": shortest[1] * 1e3,
            "period_dth0_us": shortest[0] * 1e6, "residue_dth7_mv": longest[1] * 1e3}


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

STARTS = {"clean": 16, "latch": 16, "s1": 16, "otrim0": 0, "otrim31": 31}
SETTLED_CODES = (0, 16, 31)
FORCED_S1 = 1.0
FORCED_S1_BAND = 0.05
RAIL_BAND = 0.1
OFFSET_BAND_FF = 1.0
REFERENCE_BAND_FF = 0.2


def settled_reference(wave, vdd, tumble_at=None, tumble_c=None):
    """The last whole conversion before tumble_at (or of the run), and with a
    tumble the sensitivity of the pulse t1 - t2 in s/F from the last whole
    conversion after it. The two conversions before the last must agree."""
    found = [conversion for conversion in conversions(wave, vdd, strict=False)
             if conversion.end is not None]
    before = [conversion for conversion in found
              if tumble_at is None or conversion.end < tumble_at]
    if len(before) < 2:
        raise WaveformError("fewer than two whole conversions in the settled run")
    reference, previous = before[-1], before[-2]

    sensitivity = None
    if tumble_at is not None:
        after = [conversion for conversion in found if conversion.start > tumble_at]
        if not after:
            raise WaveformError("no whole conversion after the tumble")
        sensitivity = (after[-1].pulse - reference.pulse) / tumble_c
        if sensitivity <= 0:
            raise WaveformError(f"the tumble of {tumble_c * 1e15:g} fF on S1 moved t1 - t2 "
                                f"by {(after[-1].pulse - reference.pulse) * 1e9:+.3f} ns")
    return reference, previous, sensitivity


def check_reference(code, reference, previous, sensitivity):
    moved = abs(reference.pulse - previous.pulse) / sensitivity * 1e15
    if moved > REFERENCE_BAND_FF:
        raise WaveformError(f"settled run at OTRIM {code}: t1 - t2 moved {moved:.2f} fF "
                            f"between its last conversions")


def settled_runs(folder, log):
    """Tumble time and capacitance of each settled run that run.log lists,
    by OTRIM code."""
    settled = {int(code): (float(at), float(extra)) for code, at, extra in re.findall(
        r"^startup_settled\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)}
    if sorted(settled) != sorted(SETTLED_CODES):
        raise WaveformError(f"{folder}/run.log lists settled runs at OTRIM {sorted(settled)}, "
                            f"expected {', '.join(map(str, SETTLED_CODES))}")
    return settled


def startup_references(folder, vdd, settled):
    """The settled reference conversion of each code and the sensitivity in
    s/F, which the tumble at OTRIM 16 gives for every code."""
    at, extra = settled[16]
    runs = {16: settled_reference(read_wrdata(folder / "startup_settled16.data"), vdd, at, extra)}
    sensitivity = runs[16][2]
    for code in (0, 31):
        runs[code] = settled_reference(read_wrdata(folder / f"startup_settled{code}.data"), vdd)
    for code, (reference, previous, _) in runs.items():
        check_reference(code, reference, previous, sensitivity)
    return {code: run[0] for code, run in runs.items()}, sensitivity


def first_conversion(wave, vdd, reference, sensitivity):
    """Start of the first conversion from which on every whole conversion
    comes with VDD in range, has widths within 5% of the settled reference's
    and a pulse t1 - t2 within 1 fF of it, and the number of whole
    conversions seen."""
    time = column(wave, "time")
    supply = column(wave, "v(vdd)")
    found = [conversion for conversion in conversions(wave, vdd, strict=False)
             if conversion.end is not None]
    if not found:
        raise WaveformError("no whole conversion after start-up")

    def valid(conversion):
        window = (time >= conversion.start) & (time <= conversion.end)
        in_range = np.all(np.abs(supply[window] / vdd - 1) <= SUPPLY_BAND)
        close = all(abs(width / settled - 1) <= SETTLED_WIDTH for width, settled in
                    ((conversion.width1, reference.width1), (conversion.width2, reference.width2)))
        offset = abs(conversion.pulse - reference.pulse) / sensitivity * 1e15
        return in_range and close and offset <= OFFSET_BAND_FF

    flags = [valid(conversion) for conversion in found]
    for index, conversion in enumerate(found):
        if all(flags[index:]):
            return conversion.start, len(found)
    raise WaveformError("no conversion settled within the run")


def release_state(wave, release):
    time = column(wave, "time")
    return {node: value_at(time, column(wave, f"v({node})"), release)
            for node in ("xdut.xrst.latch", "xdut.xrst.latch_n", "s1", "rst")}


def check_forced(start, state, vdd):
    """Fail a forced start whose state is gone by the release, since it would
    only repeat the clean start."""
    high, low = (1 - RAIL_BAND) * vdd, RAIL_BAND * vdd
    if start == "latch":
        if not (state["xdut.xrst.latch"] >= high and state["xdut.xrst.latch_n"] <= low
                and state["rst"] >= high):
            raise WaveformError("latch start: the latch is not set with RST high at the release")
    elif start == "s1":
        if abs(state["s1"] - FORCED_S1) > FORCED_S1_BAND:
            raise WaveformError(f"s1 start: S1 is {state['s1']:.3f} V at the release, "
                                f"not {FORCED_S1:g} V")


def startup_figures(folder, vdd):
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    listed = re.findall(r"^startup_start\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if sorted(start for start, _ in listed) != sorted(STARTS):
        raise WaveformError(f"{folder}/run.log lists starts {[start for start, _ in listed]}, "
                            f"expected {', '.join(STARTS)}")
    settled = settled_runs(folder, log)

    references, sensitivity = startup_references(folder, vdd, settled)
    for code, reference in references.items():
        print(f"startup settled at OTRIM {code:2d}: t1 - t2 {reference.pulse * 1e9:+.3f} ns, "
              f"{reference.pulse / sensitivity * 1e15:+.2f} fF")
    print(f"startup sensitivity {sensitivity * 1e-6:.4f} ns/fF from the tumble")

    figures = {}
    for start, release in listed:
        release = float(release)
        wave = read_wrdata(folder / f"startup_{start}.data")
        state = release_state(wave, release)
        print(f"startup {start:7s} at the release ({release * 1e6:.2f} us): "
              f"latch {state['xdut.xrst.latch']:.3f} V, latch_n {state['xdut.xrst.latch_n']:.3f} V, "
              f"S1 {state['s1']:.3f} V, RST {state['rst']:.3f} V")
        check_forced(start, state, vdd)
        begin, seen = first_conversion(wave, vdd, references[STARTS[start]], sensitivity)
        print(f"startup {start:7s} first valid conversion at {begin * 1e6:.3f} us, "
              f"{seen} whole conversions")
        figures[f"first_conversion_{start}_us"] = begin * 1e6

    return {"first_conversion_us": max(figures.values()), **figures}


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def current_figures(folder, vdd, periods=4):
    wave = read_wrdata(folder / "current.data")
    time = column(wave, "time")
    releases = crossings(time, column(wave, "v(rst)"), vdd / 2, -1)
    if len(releases) < periods + 1:
        raise WaveformError(f"fewer than {periods} whole conversions")

    start, stop = releases[-periods - 1], releases[-1]
    keep = (time >= start) & (time <= stop)
    drawn = -column(wave, "i(vdd)")[keep]
    mean = np.trapezoid(drawn, time[keep]) / (stop - start)
    return {"idd_ua": float(mean) * 1e6, "period_avg_us": (stop - start) / periods * 1e6}


BENCHES = {
    "sweep": sweep_figures,
    "period": period_figures,
    "startup": startup_figures,
    "current": current_figures,
    "selftest": selftest.figures,
    "convert": convert_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pwcdc.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = BENCHES[argv[0]](folder, vdd)
    except (WaveformError, ValueError) as error:
        print(f"pwcdc.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
