"""Bench figures from ngspice raw files"""

import math
import os
import re
import sys
from pathlib import Path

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
    figures = []
    for record in records:
        vout, vin, ivin, phase, low = vectors(record, CONVERTER_VECTORS)
        result = measure.regulation(record.time, vout, vin, ivin, phase, low, iload, cout,
                                    suspect_above=suspect_above, **strobe_timing())
        figures += list(result.items())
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
        (vout,) = vectors(record, ("v(vout)",))
        figures.append(("settle_us", 1e6 * measure.settle_time(record.time, vout, ramp_start)))
    return figures, []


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
