"""Bench figures from ngspice raw files"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from halver import measure
from halver.measure import MeasureError
from halver.netlist import NetlistError, load_devices
from halver.rawfile import RawFileError, read_raw

CONVERTER_VECTORS = ("v(vout)", "v(vin)", "i(vvin)", "v(ph)", "v(low)")


def setting(name, default=None):
    """A number from the environment, in SPICE notation."""
    text = os.environ.get(name, "").strip()
    if not text:
        if default is None:
            raise MeasureError(f"{name} is not set")
        return default
    try:
        return measure.parse_spice_number(text)
    except MeasureError:
        raise MeasureError(f"{name}={text!r} is not a number") from None


def microseconds(name, default):
    """A time in microseconds from the environment, as a plain number, returned in seconds."""
    text = os.environ.get(name, "").strip()
    if not text:
        return default * 1e-6
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name}={text!r} must be a plain number of microseconds") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name}={text!r} must be a plain number of microseconds")
    return value * 1e-6


def raw_paths(folder, bench):
    """BENCH.raw, then BENCH_2.raw, BENCH_3.raw and so on in numeric order."""
    folder = Path(folder)
    first = folder / f"{bench}.raw"
    if not first.is_file():
        raise RawFileError(f"{first} not found")
    numbered = []
    for path in folder.glob(f"{bench}_*.raw"):
        match = re.fullmatch(re.escape(bench) + r"_(\d+)\.raw", path.name)
        if match:
            numbered.append((int(match.group(1)), path))
    return [first] + [path for _, path in sorted(numbered)]


def vectors(record, names):
    missing = [name for name in names if not record.has(name)]
    if missing:
        raise RawFileError(f"{record.path}: no vector {', '.join(missing)}")
    return [record.vector(name) for name in names]


def strobe_timing():
    """Earliest start of the window, first strobe and strobe interval, in seconds."""
    return {
        "settle": microseconds("SIGNOFF_SETTLE_US", 0.0),
        "first_strobe": microseconds("SIGNOFF_FIRST_STROBE_US", 1.0),
        "strobe": microseconds("SIGNOFF_STROBE_US", 0.5),
    }


def regulation(records, folder):
    iload = setting("SIGNOFF_ILOAD")
    cout = setting("SIGNOFF_COUT", 1e-9)

    # Count low decisions above VREF plus the comparator's 3-sigma offset budget
    suspect_above = setting("SIGNOFF_VREF", 1.3) + setting("SIGNOFF_OFFSET_3SIGMA", 0.025)
    # Mark 3:2 cycles by the phase-2 switch phase, and count ratio changes after the first
    # strobe, whose sense decision chooses the ratio from the reset state
    ratio_32 = setting("SIGNOFF_MODE1", 0) > 0.5
    timing = strobe_timing()
    decided = timing["first_strobe"] + 0.5 * timing["strobe"]
    figures = []
    for record in records:
        vout, vin, ivin, phase, low, phase_2, hold = vectors(record, CONVERTER_VECTORS + ("on58", "hold"))
        result = measure.regulation(record.time, vout, vin, ivin, phase, low, iload, cout,
                                    suspect_above=suspect_above, cycle=phase_2 if ratio_32 else None,
                                    **timing)
        figures += list(result.items())
        figures.append(("ratio_changes", measure.level_changes(record.time, hold, vout, decided)))
    return figures, []


def quiescent(records, folder):
    figures = []
    for record in records:
        vout, ivin, phase, low = vectors(record, ("v(vout)", "i(vvin)", "v(ph)", "v(low)"))
        iq = measure.quiescent_current(record.time, vout, ivin, phase, low, **strobe_timing())
        figures.append(("iq", iq))
    return figures, []


def startup(records, folder):
    ramp_start = microseconds("SIGNOFF_RAMP_START_US", 0.0)
    figures = []
    for record in records:
        vout, ready, bottom_21, phase_2 = vectors(record, ("v(vout)", "v(xdut.ready)", "on4", "on58"))
        figures.append(("settle_us", 1e6 * measure.settle_time(record.time, vout, ramp_start)))
        figures.append(("starts_32", measure.first_discharge_32(record.time, vout, ready, bottom_21, phase_2)))
    return figures, []


def ratio_change(records, folder):
    # Judge every 1.8 V device as the stress bench does
    figures, notes = stress(records, folder)
    timing = strobe_timing()
    decided = timing["first_strobe"] + 0.5 * timing["strobe"]
    settled = microseconds("SIGNOFF_SETTLE_US", 3.0)

    record = records[0]
    # The logic reads SENSE at the end of the sense block's delayed strobe, which clocks it
    names = ("v(vout)", "v(vin)", "v(xdut.hold)", "v(xdut.strobed)", "v(xdut.sreq)", "v(xdut.sup)",
             "v(xdut.sense)")
    vout, vin, hold, strobe_wave, request, up, sense = vectors(record, names)
    time = record.time

    # Count ratio changes each way after the first strobe's own decision
    falls = logic_edges_after(time, hold, vout, decided, rising=False)
    rises = logic_edges_after(time, hold, vout, decided, rising=True)
    figures += [("changes_down", len(falls)), ("changes_up", len(rises))]

    # Read VIN at the strobe whose sense decided each change
    samples = measure.sense_samples(time, strobe_wave, request, up, sense, vout)
    for name, edges, down in (("vin_down", falls, True), ("vin_up", rises, False)):
        if not edges.size:
            raise MeasureError(f"no ratio change {'down' if down else 'up'} in the record")
        sample = measure.deciding_sense(samples, edges[0], down)
        figures.append((name, float(np.interp(sample.time, time, vin))))
        notes.append(f"# {name}: sense at {sample.time * 1e6:.3f} us, ratio change at {edges[0] * 1e6:.3f} us")

    # Hold VOUT to its window once the first cycle has settled
    _, held = measure.clip(time, vout, settled, float(time[-1]))
    figures += [("vout_min", float(held.min())), ("vout_max", float(held.max()))]
    return figures, notes


def logic_edges_after(time, signal, supply, after, rising):
    edges = measure.logic_edges(time, signal, supply, rising)
    return edges[edges > after]


def stress(records, folder):
    # Read the deck as it was simulated, unless another is named
    deck = os.environ.get("SIGNOFF_DECK", "").strip() or str(Path(folder, "run.sp"))
    top = os.environ.get("SIGNOFF_TOP", "").strip() or "halver"
    devices = load_devices(Path(deck), Path(folder, "cells.spice"), top, Path.cwd())
    nets = sorted({net for device in devices for net in device.terminals.values()} - {"0"})

    # Check every record, then keep the worst
    results = []
    for record in records:
        missing = [net for net in nets if not record.has(net)]
        if missing:
            shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
            raise RawFileError(f"{record.path}: {len(missing)} device nets are not saved ({shown})")
        voltages = {net: record.vector(net) for net in nets}
        pairs = [(device.name, device.terminals) for device in devices]
        results.append(measure.worst_stress(record.time, pairs, voltages, record.path.name))
    worst = measure.worst_of(results)
    note = (f"# worst: {worst.device} {worst.pair} {worst.volts:.4f} V "
            f"at {worst.time * 1e6:.3f} us in {worst.record} ({len(devices)} devices checked)")
    return [("vmax", worst.volts)], [note]


BENCHES = {
    "regulation": regulation,
    "quiescent": quiescent,
    "startup": startup,
    "stress": stress,
    "ratio_change": ratio_change,
}


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.7g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m halver.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    # Measure everything before printing anything
    try:
        folder = os.environ.get("SIGNOFF_DIR", "").strip()
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        records = [read_raw(path) for path in raw_paths(folder, bench)]
        figures, notes = BENCHES[bench](records, folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except (MeasureError, RawFileError, NetlistError, OSError) as error:
        print(f"halver.post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
