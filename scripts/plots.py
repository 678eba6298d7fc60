# halver datasheet plots: start-up waveform, VOUT and ripple against load and VIN

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from halver import measure  # noqa: E402
from halver.rawfile import RawFileError, read_raw  # noqa: E402

WINDOW = (1.24, 1.36)
RIPPLE_LIMIT_MV = 40.0
CORNERS = ("typical", "slow_cold", "fast_hot")
CORNER_MARKERS = {"typical": "o", "slow_cold": "v", "fast_hot": "^"}
VIN_COLOURS = {3.0: "tab:blue", 3.3: "tab:green", 3.6: "tab:red"}
RUN_FOLDER = re.compile(r"(?P<corner>.+?)_iload_(?P<iload>[0-9.]+)u_vdd_(?P<vdd>[0-9.]+)(?:_sample_(?P<sample>\d+))?")
WHERE = re.compile(r"(?P<corner>\S+) iload=(?P<iload>[0-9.]+)u vdd=(?P<vdd>[0-9.]+)(?: sample (?P<sample>\d+))?")
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


def core_netlist(run):
    """Name the core's netlist from the cells that signoff wrote for the run."""
    cells = run / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells} not found, so the run's netlist is unknown")
    head = cells.read_text(errors="replace")[:2000]
    return "extracted core" if "core, extracted" in head else "schematic core"


def cpu_seconds(run):
    log = run / "run.log"
    found = CPU_LINE.findall(log.read_text(errors="replace")) if log.is_file() else []
    return sum(float(value) for value in found) if found else None


def save(figure, output, source):
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, metadata={"Software": "scripts/plots.py (matplotlib)", "Source": source})
    plt.close(figure)
    say(f"wrote {output}")


def startup(folder, output):
    folder = Path(folder)
    raws = sorted(folder.glob("spec/startup/*/startup.raw"))
    if len(raws) != 1:
        raise PlotError(f"expected one startup.raw under {folder}/spec/startup, found {len(raws)}")
    run = raws[0].parent
    say(f"reading {raws[0]}")
    record = read_raw(raws[0])
    time_us = record.time * 1e6
    vin, vout, ready = (record.vector(name) for name in ("v(vin)", "v(vout)", "v(xdut.ready)"))

    # Measure the settling time as the startup row does
    settle_us = measure.settle_time(record.time, vout, 0.0) * 1e6
    label = f"startup testbench, {run.name.replace('_vdd_', ', VIN ')} V, 10 uA, {core_netlist(run)}"
    say(f"{label}: VOUT settles at {settle_us:.1f} us")
    seconds = cpu_seconds(run)
    if seconds is not None:
        say(f"startup transient took {seconds:.0f} CPU seconds")

    # Draw the whole ramp above, VOUT against its window below
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time_us, vin, color="tab:red", label="VIN")
    top.plot(time_us, vout, color="tab:blue", label="VOUT")
    top.plot(time_us, ready, color="tab:gray", linestyle="--", label="READY")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(label, fontsize=9)

    bottom.plot(time_us, vout, color="tab:blue")
    for level in WINDOW:
        bottom.axhline(level, color="black", linewidth=0.8, linestyle=":")
    bottom.axvline(settle_us, color="black", linewidth=0.8)
    bottom.annotate(f"in window from {settle_us:.1f} us", (settle_us, WINDOW[0]),
                    xytext=(4, 4), textcoords="offset points", fontsize=8)
    bottom.set_ylim(1.0, 1.45)
    bottom.set_ylabel("VOUT (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, Path(output), str(raws[0]))


def read_values(path):
    """Regulation figures of the run, keyed by row and where."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} not found: run the whole sign-off (make signoff) first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise PlotError(f"{path} is not a signoff values table")
    values = {}
    for row in rows:
        if row["row"] in ("vout_mean", "function", "ripple"):
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except ValueError:
                raise PlotError(f"{path}: {row['row']} at {row['where']} is {row['value']!r}") from None
    if not any(row == "vout_mean" for row, _ in values):
        raise PlotError(f"{path} holds no vout_mean row")
    return values


def read_post(run):
    log = run / "post.log"
    if not log.is_file():
        raise PlotError(f"{log} not found")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(errors="replace"), re.M))
    try:
        return float(figures["vout_mean"]), float(figures["ripple_pp"])
    except (KeyError, ValueError):
        raise PlotError(f"{log} lacks a readable vout_mean or ripple_pp") from None


def where_of(match):
    where = f"{match['corner']} iload={match['iload']}u vdd={match['vdd']}"
    return where + (f" sample {match['sample']}" if match["sample"] else "")


def regulation(spec, output):
    spec = Path(spec)
    values = read_values(spec / "values.csv")
    say(f"read {len(values)} regulation figures from {spec / 'values.csv'}")

    # Collect every regulation run of the sign-off
    runs = []
    netlists = set()
    for run in sorted((spec / "regulation").glob("*")):
        match = RUN_FOLDER.fullmatch(run.name)
        if not run.is_dir() or not match:
            continue
        vout, ripple = read_post(run)
        netlists.add(core_netlist(run))
        runs.append({"corner": match["corner"], "iload": float(match["iload"]), "vdd": float(match["vdd"]),
                     "sample": match["sample"], "where": where_of(match), "vout": vout, "ripple": ripple})
    if not runs:
        raise PlotError(f"no regulation runs under {spec / 'regulation'}")
    say(f"read {len(runs)} regulation runs ({', '.join(sorted(netlists))})")

    # Check that the runs are the ones that the table judged
    by_where = {run["where"]: run for run in runs}
    for (row, where), value in values.items():
        if not WHERE.fullmatch(where):
            raise PlotError(f"values.csv: {row} at {where!r} is not a regulation point")
        if where not in by_where:
            raise PlotError(f"values.csv: {row} at {where} has no run folder")
        measured = by_where[where]["ripple" if row == "ripple" else "vout"]
        if not np.isclose(measured, value, rtol=1e-5):
            raise PlotError(f"values.csv: {row} at {where} is {value}, its run printed {measured}")
    say("every vout_mean, function and ripple figure matches its run")

    # Draw both figures against load, one colour per VIN and one marker per corner
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 3.6))
    offsets = {corner: (index - 1) * 0.18 for index, corner in enumerate(CORNERS)}
    for run in runs:
        if run["corner"] not in CORNERS:
            raise PlotError(f"unknown corner {run['corner']}")
        x = run["iload"] + offsets[run["corner"]]
        style = {"color": VIN_COLOURS.get(run["vdd"], "black"), "marker": CORNER_MARKERS[run["corner"]],
                 "linestyle": "none", "markersize": 4 if run["sample"] else 7,
                 "alpha": 0.6 if run["sample"] else 1.0}
        left.plot(x, run["vout"], **style)
        right.plot(x, run["ripple"], **style)

    for level in WINDOW:
        left.axhline(level, color="black", linewidth=0.8, linestyle=":")
    left.set_ylabel("VOUT mean (V)")
    left.set_ylim(1.22, 1.38)
    right.axhline(RIPPLE_LIMIT_MV, color="black", linewidth=0.8, linestyle=":")
    right.annotate("limit at 10 uA, 3.6 V", (0.3, RIPPLE_LIMIT_MV), xytext=(0, -10),
                   textcoords="offset points", fontsize=7)
    right.set_ylabel("ripple peak to peak (mV)")
    right.set_ylim(0, 45)
    for axes in (left, right):
        axes.set_xlabel("load (uA)")
        axes.set_xticks([0.5, 5, 10], ["0.5", "5", "10"])
        axes.grid(alpha=0.3)

    # Key the colours and markers once
    handles = [plt.Line2D([], [], color=colour, marker="s", linestyle="none", label=f"VIN {vdd:.1f} V")
               for vdd, colour in VIN_COLOURS.items()]
    handles += [plt.Line2D([], [], color="black", marker=marker, linestyle="none", label=corner)
                for corner, marker in CORNER_MARKERS.items()]
    figure.legend(handles=handles, fontsize=8, loc="center right")
    figure.suptitle(f"regulation testbench, {len(runs)} runs of the sign-off, three corners, "
                    f"small markers are mismatch samples, {' and '.join(sorted(netlists))}", fontsize=8)
    figure.tight_layout(rect=(0, 0, 0.87, 1))
    save(figure, Path(output), str(spec / "values.csv"))


PLOTS = {"startup": startup, "regulation": regulation}


def main(argv):
    if len(argv) != 3 or argv[0] not in PLOTS:
        print("usage: python3 scripts/plots.py startup SIM_FOLDER OUTPUT.png\n"
              "       python3 scripts/plots.py regulation SPEC_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[0]](argv[1], argv[2])
    except (PlotError, RawFileError, measure.MeasureError, OSError) as error:
        print(f"plots: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
