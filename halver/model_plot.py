"""Model curves against load, with the transistor points of a sign-off run"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from halver.measure import MeasureError, parse_spice_number
from halver.model import Converter, ModelError, load_parameters

VINS = (3.0, 3.3, 3.6)
COLOURS = {3.0: "tab:blue", 3.3: "tab:green", 3.6: "tab:red"}
ROWS = {"efficiency": "efficiency", "vout_mean": "vout_mean", "function_typical": "vout_mean",
        "ripple": "ripple"}


class PlotError(RuntimeError):
    pass


def find_parameters(run):
    """The one model_parameters.json of the typical corner under a model bench run folder."""
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"{run} does not exist; run the model bench into it first")
    found = [path for path in run.rglob("model_parameters.json") if "typical" in path.parent.name]
    if len(found) != 1:
        raise PlotError(f"{len(found)} model_parameters.json of the typical corner under {run}, exactly one is needed")
    return found[0]


def transistor_points(values):
    """Typical-corner points of the regulation rows: figure -> list of (vin, load, value, netlist)."""
    values = Path(values)
    if not values.is_file():
        raise PlotError(f"{values} is missing; run 'signoff run signoff/halver.toml' first, "
                        f"so that the transistor points exist")
    points = {"efficiency": [], "vout_mean": [], "ripple": []}
    with open(values, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or ()):
            raise PlotError(f"{values} lacks the columns row, where, value and netlist")
        for entry in reader:
            figure = ROWS.get(entry["row"])
            words = entry["where"].split()
            if figure is None or not words or words[0] != "typical":
                continue
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            try:
                vin = float(settings["vdd"])
                load = parse_spice_number(settings["iload"])
                value = float(entry["value"])
            except (KeyError, ValueError, MeasureError):
                raise PlotError(f"{values}: unreadable row {entry}") from None
            points[figure].append((vin, load, value, entry["netlist"]))
    if not any(points.values()):
        raise PlotError(f"{values} holds no typical point of the regulation rows")
    return points


def curves(converter, loads):
    table = {}
    for vin in VINS:
        table[vin] = converter.sweep(vin, loads)
    return table


def caption(run, values):
    return (f"Model: parameters from the model bench run in {run} "
            f"(signoff sim signoff/halver.toml model --corner typical). "
            f"Points: transistors, typical, regulation testbench with the core extracted, from {values}.")


def point_label(vin, netlist):
    """signoff labels the mixed netlist, extracted core and schematic blocks, 'schematic'."""
    where = "extracted core" if netlist == "schematic" else netlist
    return f"transistors ({where}), VIN {vin} V"


def save(figure, note, path, bottom):
    """Caption, write and close one figure."""
    from matplotlib import pyplot

    figure.text(0.01, 0.005, note, fontsize=5.5, wrap=True)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)
    return path


def plot(parameters_path, values, out, run, source=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    converter = Converter(load_parameters(parameters_path))
    points = transistor_points(values)

    # Sweep past the largest regulated load at the lowest VIN
    largest = max(converter.largest_load(vin) for vin in VINS)
    loads = np.linspace(0.1e-6, max(1.3 * largest, 12e-6), 200)
    table = curves(converter, loads)
    for vin in VINS:
        print(f"model_plot: VIN {vin} V regulates up to {converter.largest_load(vin) * 1e6:.1f} uA")
    note = caption(run, source or values)
    written = []

    # Efficiency
    figure, axis = pyplot.subplots(figsize=(6.4, 4.4), dpi=100)
    for vin in VINS:
        axis.plot(loads * 1e6, [point.efficiency for point in table[vin]], color=COLOURS[vin],
                  label=f"model, VIN {vin} V")
    for vin, load, value, netlist in points["efficiency"]:
        axis.plot(load * 1e6, value, "o", color=COLOURS.get(vin, "black"), label=point_label(vin, netlist))
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("efficiency (%)")
    axis.set_ylim(0, 100)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    written.append(save(figure, note, Path(out) / "model_efficiency.png", 0.05))

    # VOUT and ripple
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 6.4), dpi=100, sharex=True)
    for vin in VINS:
        top.plot(loads * 1e6, [point.vout_mean for point in table[vin]], color=COLOURS[vin],
                 label=f"model, VIN {vin} V")
        bottom.plot(loads * 1e6, [point.ripple * 1e3 for point in table[vin]], color=COLOURS[vin],
                    label=f"model, VIN {vin} V")
    for axis, key in ((top, "vout_mean"), (bottom, "ripple")):
        seen = set()
        for vin, load, value, netlist in points[key]:
            label = point_label(vin, netlist)
            axis.plot(load * 1e6, value, "o", markersize=3, color=COLOURS.get(vin, "black"),
                      label=None if label in seen else label)
            seen.add(label)
    top.axhspan(1.24, 1.36, color="grey", alpha=0.12, label="row 1 window")
    top.set_ylabel("VOUT mean (V)")
    bottom.set_ylabel("ripple peak to peak (mV)")
    bottom.set_xlabel("load (uA)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6)
    written.append(save(figure, note, Path(out) / "model_vout_ripple.png", 0.04))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halver.model_plot")
    parser.add_argument("--run", required=True, help="output folder of the model bench run")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run of signoff/halver.toml")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--source", help="the sign-off run that wrote values.csv, for the caption (default: its path)")
    arguments = parser.parse_args(argv)
    try:
        parameters = find_parameters(arguments.run)
        print(f"model_plot: parameters from {parameters}")
        for path in plot(parameters, arguments.values, arguments.out, arguments.run, arguments.source):
            print(f"model_plot: wrote {path}")
    except (PlotError, ModelError) as error:
        print(f"model_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
