"""Model bench: block testbenches, the model, and the whole converter at 5 uA"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from halver import measure, post
from halver.measure import MeasureError
from halver.model import Converter, ModelError, Parameters
from halver.rawfile import RawFileError, read_raw

VOUT_TEST = 1.30
VIN_COMPARE = 3.3
LOAD_COMPARE = 5e-6
COUT = 1e-9
PROBE_CURRENT = 100e-6
BOLTZMANN = 1.380649e-23

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
ERROR_LINE = re.compile(r"^.*(\berror\b|timestep too small|simulation\(s\) aborted|singular matrix).*$",
                        re.M | re.I)

# Phase changes of the core testbench, in us, from phase B
# A short cycle lets the gates reach their levels, then one whole cycle of 2.5 us phases is
# measured, because the cascode gates relax towards their taps during a phase and the charge
# of the next swing depends on it. 2.5 us is about the phase length at 5 uA and 3.3 V. The
# probes sit in the last two phases.
CORE_CHANGES = (0.3, 1.0, 1.7, 4.2, 6.7, 9.2, 10.0)
CORE_STOP = 10.7
CHARGE_WINDOW = (4.15, 9.15)
LEAK_WINDOW = (6.6, 6.69)
PROBES = {"B": (9.5, 9.48, 9.85), "A": (10.3, 10.28, 10.65)}
PROBE_LENGTH = 0.37

# Windows of the control testbench, in us
IDLE_WINDOW = (0.5, 2.5)
BUSY_WINDOW = (3.0, 5.0)
RAMP_START = 6.0
STROBES_PER_WINDOW = 4


class BenchError(RuntimeError):
    pass


class Bench:
    def __init__(self, root, folder, header, netlist, temperature):
        self.root = Path(root)
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.temperature = temperature
        self.cpu_seconds = {}

    # Deck writing and running

    def deck(self, name, body, substitutions=None):
        """Write a deck: the template's title, the sign-off header and netlist, then its body."""
        title, _, rest = body.partition("\n")
        for key, value in sorted((substitutions or {}).items(), key=lambda item: -len(item[0])):
            if key not in rest:
                raise BenchError(f"{name}: the deck has no {key} to fill in")
            rest = rest.replace(key, value)
        text = (f"{title}\n.include {self.header}\n.include {self.netlist}\n"
                f".param vin={VIN_COMPARE} vo={VOUT_TEST}\n{rest}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def template(self, name):
        path = self.root / "benches" / "model" / f"{name}.sp"
        try:
            return path.read_text()
        except OSError as error:
            raise BenchError(f"{path}: {error.strerror or error}") from None

    def run(self, name, outputs=()):
        """Run one deck in the run folder and return its log."""
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        print(f"model_bench: running {name}.sp", flush=True)
        log_path = self.folder / f"{name}.log"
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        log = log_path.read_text(errors="replace")
        errors = [match.group(0).strip() for match in ERROR_LINE.finditer(log)]
        if result.returncode != 0 or errors:
            shown = "; ".join(errors)[:400]
            raise BenchError(f"{name}.sp: ngspice exited with {result.returncode}"
                             + (f" ({shown})" if shown else "") + f", see {log_path}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BenchError(f"{name}.sp wrote no {output}, see {log_path}")
        seconds = [float(value) for value in CPU_LINE.findall(log)]
        if not seconds:
            raise BenchError(f"{name}.sp: no 'Total analysis time' line in {log_path}")
        self.cpu_seconds[name] = sum(seconds)
        for value in seconds:
            print(f"Total analysis time (seconds) = {value:g}")
        return log

    # Core: packet charges, overhead, leakage and on-resistance

    def core(self):
        phases = phase_waves(CORE_CHANGES, CORE_STOP)
        probe = probe_wave()
        substitutions = {f"PWL_{name}": pwl_text(points) for name, points in phases.items()}
        substitutions["PWL_PROBE"] = pwl_text(probe)
        substitutions["TRAN_STOP"] = f"{CORE_STOP}u"
        self.deck("core", self.template("core"), substitutions)
        self.run("core", ["core.raw"])
        record = read_raw(self.folder / "core.raw")
        time = record.time
        start, stop = (value * 1e-6 for value in CHARGE_WINDOW)
        changes = sum(1 for change in CORE_CHANGES if start < change * 1e-6 < stop)

        charge_vin = measure.integral(time, -record.vector("i(vvin)"), start, stop)
        charge_vout = measure.integral(time, record.vector("i(vvout)"), start, stop)
        bias = measure.integral(time, -record.vector("i(vvinb)"), start, stop) / (stop - start)
        leak_start, leak_stop = (value * 1e-6 for value in LEAK_WINDOW)
        leakage = (measure.integral(time, -record.vector("i(vvin)"), leak_start, leak_stop)
                   / (leak_stop - leak_start))

        # Read each probe step on both plates
        resistance = {}
        for phase, (_, before, after) in PROBES.items():
            ct = np.interp([before * 1e-6, after * 1e-6], time, record.vector("v(ct)"))
            cb = np.interp([before * 1e-6, after * 1e-6], time, record.vector("v(cb)"))
            top, bottom = ("r_s1", "r_s2") if phase == "A" else ("r_s3", "r_s4")
            resistance[top] = float(ct[0] - ct[1]) / PROBE_CURRENT
            resistance[bottom] = float(cb[0] - cb[1]) / PROBE_CURRENT
        for name, value in resistance.items():
            if not 1.0 < value < 1e6:
                raise BenchError(f"core: {name} reads {value:g} Ohm, the probe did not see a closed stack")
        return {"charge_vin": charge_vin, "charge_vout": charge_vout, "changes": changes,
                "window": stop - start, "bias_current": bias, "vin_leakage": leakage, **resistance}

    def capacitances(self):
        self.deck("core_ac", self.template("core_ac"))
        log = self.run("core_ac")
        values = {name: log_figure(log, "ac", name)
                  for name in ("c_top_total", "c_fly_from_top", "c_bottom_total", "c_fly_from_bottom")}
        cfly = 0.5 * (values["c_fly_from_top"] + values["c_fly_from_bottom"])
        if not 1e-12 < cfly < 1e-9:
            raise BenchError(f"core_ac: Cfly reads {cfly:g} F")
        return {"cfly": cfly, "c_bottom": values["c_bottom_total"] - cfly,
                "c_top": values["c_top_total"] - cfly}

    # Control path: strobe, decisions, toggle and non-overlap

    def control(self):
        self.deck("control", self.template("control"))
        self.run("control", ["control.raw"])
        record = read_raw(self.folder / "control.raw")
        time = record.time
        supply = np.full(time.size, VOUT_TEST)
        strobes = measure.logic_edges(time, record.vector("v(strobe)"), supply, rising=True)
        lows = measure.logic_edges(time, record.vector("v(low)"), supply, rising=True)
        phase = record.vector("v(ph)")
        changes = np.sort(np.concatenate((measure.logic_edges(time, phase, supply, rising=True),
                                          measure.logic_edges(time, phase, supply, rising=False))))

        def count(edges, window):
            start, stop = (value * 1e-6 for value in window)
            return int(np.count_nonzero((edges > start) & (edges < stop)))

        def charge(source, window):
            start, stop = (value * 1e-6 for value in window)
            return measure.integral(time, -record.vector(f"i({source})"), start, stop)

        # Check the decisions in each window
        expected = STROBES_PER_WINDOW
        found = {"idle strobes": count(strobes, IDLE_WINDOW), "busy strobes": count(strobes, BUSY_WINDOW),
                 "busy low decisions": count(lows, BUSY_WINDOW), "busy phase changes": count(changes, BUSY_WINDOW)}
        for what, number in found.items():
            if number != expected:
                raise BenchError(f"control: {number} {what}, {expected} expected")
        for what, edges in (("low decisions", lows), ("phase changes", changes)):
            if count(edges, IDLE_WINDOW):
                raise BenchError(f"control: {what} in the idle window")

        idle_length = (IDLE_WINDOW[1] - IDLE_WINDOW[0]) * 1e-6
        figures = {
            "decision_energy_high": VOUT_TEST * charge("vsupc", IDLE_WINDOW) / expected,
            "decision_energy_low": VOUT_TEST * charge("vsupc", BUSY_WINDOW) / expected,
            "edge_energy": VOUT_TEST * charge("vsupp", IDLE_WINDOW) / expected,
            "toggle_energy": VOUT_TEST * (charge("vsupp", BUSY_WINDOW) - charge("vsupp", IDLE_WINDOW)) / expected,
            "nonoverlap_energy": VOUT_TEST * (charge("vsupn", BUSY_WINDOW) - charge("vsupn", IDLE_WINDOW)) / expected,
            "nonoverlap_idle_current": charge("vsupn", IDLE_WINDOW) / idle_length,
        }

        # Time from the strobe to the phase change and to LOW
        busy_start = BUSY_WINDOW[0] * 1e-6
        strobe = strobes[strobes > busy_start][0]
        following = changes[changes > strobe]
        lows_after = lows[lows > strobe]
        if not following.size or not lows_after.size or following[0] - strobe > 0.25e-6:
            raise BenchError("control: no phase change follows the first busy strobe")
        figures["decision_delay"] = float(following[0] - strobe)
        figures["comparator_delay"] = float(lows_after[0] - strobe)

        # Offset from the first low decision on the ramp
        ramp_strobes = strobes[strobes > RAMP_START * 1e-6 + 0.1e-6]
        ramp_lows = lows[lows > RAMP_START * 1e-6 + 0.1e-6]
        if not ramp_lows.size:
            raise BenchError("control: no low decision on the VREF ramp")
        deciding = ramp_strobes[ramp_strobes < ramp_lows[0]]
        if deciding.size < 2:
            raise BenchError("control: the first strobe of the VREF ramp already decided low")
        vref = np.interp(deciding[-2:], time, record.vector("v(vref)"))
        figures["offset"] = float(vref.mean() - VOUT_TEST)
        return figures

    # Precharge and the reference load

    def precharge(self):
        self.deck("precharge", self.template("precharge"))
        self.run("precharge", ["precharge.raw"])
        record = read_raw(self.folder / "precharge.raw")
        time = record.time
        start, stop = 1.5e-6, 3.0e-6
        if record.vector("v(rdyh)")[-1] < 0.5 * VIN_COMPARE:
            raise BenchError("precharge: RDYH is low, READY did not stay latched")

        def mean(name):
            return measure.integral(time, -record.vector(name), start, stop) / (stop - start)

        return {"precharge_vin_current": mean("i(vvin)"), "precharge_vout_current": mean("i(vvout)"),
                "vref_load": mean("i(vrefsrc)")}

    # Noise, estimates from .noise

    def noise(self, comparator_delay):
        self.deck("noise", self.template("noise"))
        log = self.run("noise", ["comparator_noise.txt", "tap_kit_noise.txt", "tap_noise.txt"])
        if "Using SPARSE 1.3" not in log:
            raise BenchError("noise: ngspice did not select the Sparse solver, and KLU breaks .noise")

        # Integrate the comparator's input-referred noise up to its decision bandwidth
        drain = log_figure(log, "noise", "comparator_drain")
        if drain < 0.5 * VOUT_TEST:
            raise BenchError(f"noise: the comparator's input pair drains sit at {drain:.3f} V, "
                             f"so the pair is not amplifying at the operating point")
        frequency, density = read_columns(self.folder / "comparator_noise.txt")
        bandwidth = 0.5 / comparator_delay
        inside = frequency <= bandwidth
        if inside.sum() < 2:
            raise BenchError(f"noise: no comparator noise below {bandwidth:g} Hz")
        comparator = math.sqrt(float(np.trapezoid(density[inside] ** 2, frequency[inside])))

        # Check that the poly resistors make their thermal noise once it is added
        current = log_figure(log, "noise", "bias_current")
        tap = log_figure(log, "noise", "tap_b1")
        upper, lower = (VIN_COMPARE - tap) / current, tap / current
        thevenin = upper * lower / (upper + lower)
        expected = math.sqrt(4 * BOLTZMANN * (self.temperature + 273.15) * thevenin)
        _, kit_density = read_columns(self.folder / "tap_kit_noise.txt")
        _, tap_density = read_columns(self.folder / "tap_noise.txt")
        if not 0.8 * expected <= tap_density[0] <= 1.25 * expected:
            raise BenchError(f"noise: tap B1 shows {tap_density[0]:.3g} V/rtHz at low frequency, its "
                             f"{thevenin / 1e6:.1f} MOhm of poly resistor should give {expected:.3g}")
        return {"comparator_noise": comparator, "vref_noise": log_figure(log, "noise", "vref_rms"),
                "tap_kit_ratio": float(kit_density[0] / expected), "tap_ratio": float(tap_density[0] / expected),
                "noise_bandwidth": bandwidth}

    # Whole converter, the regulation testbench at 5 uA

    def converter(self):
        deck = regulation_deck(self.template_path("regulation"), self.root)
        self.deck("regulation", deck)
        self.run("regulation", ["regulation.raw"])
        record = read_raw(self.folder / "regulation.raw")
        vout, vin, ivin, phase, low = post.vectors(record, post.CONVERTER_VECTORS)
        return measure.regulation(record.time, vout, vin, ivin, phase, low, LOAD_COMPARE, COUT,
                                  suspect_above=VOUT_TEST + 0.025, **post.strobe_timing())

    def template_path(self, name):
        return self.root / "benches" / f"{name}.sp"


def regulation_deck(path, root):
    """The regulation testbench with its circuit from the sign-off netlist and VIN at the comparison point."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    lines = []
    found = False
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".include") and "core.spice" in stripped:
            continue
        if stripped.startswith(".include") and "halver.spice" in stripped:
            line = top_level(root)
            found = True
        if stripped.startswith(".param iload"):
            line = f".param iload={LOAD_COMPARE * 1e6:g}u"
        lines.append(line.replace("{vdd}", "{vin}"))
    deck = "\n".join(lines) + "\n"
    if not found or "{vin}" not in deck:
        raise BenchError(f"{path} no longer has the include and supply that the model bench rewrites")
    return deck


def top_level(root):
    """The halver top level with the logic's subcircuit written in, and the project root filled in.

    signoff fills in $ROOT only in the decks that it runs itself, and this bench runs its own.
    """
    top = root / "spice" / "halver.spice"
    try:
        text = top.read_text()
    except OSError as error:
        raise BenchError(f"{top}: {error.strerror or error}") from None
    lines = []
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".include"):
            included = root / line.split()[1].strip("'\"")
            try:
                line = included.read_text().replace("$ROOT", str(root))
            except OSError as error:
                raise BenchError(f"{included}: {error.strerror or error}") from None
        lines.append(line)
    if "$ROOT" in "\n".join(lines):
        raise BenchError(f"{top} still names $ROOT after its includes are written in")
    return "\n".join(lines)


def phase_waves(changes, stop, edge=2e-9, lead=3e-9, dead=5e-9):
    """PWL corner points of the seven phase inputs, starting in phase B.

    At each change both switches of the old phase open, the bottom-plate switch of the new
    phase closes after the dead time, and its top-plate switch lead later.
    """
    phase = "B"
    level = {"ON1": [(0, 0)], "ON2": [(0, 0)], "ON3": [(0, VOUT_TEST)], "ON4": [(0, VOUT_TEST)]}

    def move(name, time, high):
        value = VOUT_TEST if high else 0.0
        level[name].append((time, level[name][-1][1]))
        level[name].append((time + edge, value))

    for change in changes:
        time = change * 1e-6
        old = ("ON1", "ON2") if phase == "A" else ("ON3", "ON4")
        new_bottom, new_top = ("ON4", "ON3") if phase == "A" else ("ON2", "ON1")
        for name in old:
            move(name, time, False)
        move(new_bottom, time + edge + dead, True)
        move(new_top, time + edge + dead + lead, True)
        phase = "B" if phase == "A" else "A"
    for points in level.values():
        points.append((stop * 1e-6, points[-1][1]))
    waves = dict(level)
    for name in ("ON1", "ON3", "ON4"):
        waves[f"{name}B"] = [(time, VOUT_TEST - value) for time, value in level[name]]
    return waves


def probe_wave(edge=10e-9):
    points = [(0.0, 0.0)]
    for start, _, _ in sorted(PROBES.values()):
        begin = start * 1e-6
        end = begin + PROBE_LENGTH * 1e-6
        points += [(begin, 0.0), (begin + edge, PROBE_CURRENT), (end, PROBE_CURRENT), (end + edge, 0.0)]
    return points


def pwl_text(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def log_figure(log, prefix, name):
    match = re.search(rf"^{prefix}: {name} = (\S+)\s*$", log, re.M)
    if not match:
        raise BenchError(f"{prefix}: the log has no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{prefix}: {name} reads {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{prefix}: {name} is {value}")
    return value


def read_columns(path):
    """Frequency and value columns of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 2 or not np.all(np.isfinite(table[:, :2])):
        raise BenchError(f"{path}: no usable spectrum")
    return table[:, 0], table[:, 1]


def parameters_from(core, capacitances, control, precharge, noise):
    """Model parameters from the block figures."""
    cfly = capacitances["cfly"]
    packet = cfly * (VIN_COMPARE - 2 * VOUT_TEST)
    changes = core["changes"]

    # Split the core's charge into the packets and the overhead of each phase change
    vout_overhead = packet - core["charge_vout"] / changes
    bottom_plate = 0.5 * capacitances["c_bottom"] * VOUT_TEST
    vin_overhead = (core["charge_vin"] - core["vin_leakage"] * core["window"]) / changes - 0.5 * packet

    values = {
        "cfly": cfly,
        "bottom_fraction": capacitances["c_bottom"] / cfly,
        "r_s1": core["r_s1"], "r_s2": core["r_s2"], "r_s3": core["r_s3"], "r_s4": core["r_s4"],
        "gate_drive_energy": VOUT_TEST * (vout_overhead - bottom_plate),
        "vin_charge_per_change": vin_overhead,
        "nonoverlap_energy": control["nonoverlap_energy"],
        "toggle_energy": control["toggle_energy"],
        "edge_energy": control["edge_energy"],
        "decision_energy_high": control["decision_energy_high"],
        "decision_energy_low": control["decision_energy_low"],
        "bias_current": core["bias_current"],
        "vin_leakage": core["vin_leakage"],
        "precharge_vin_current": precharge["precharge_vin_current"],
        "precharge_vout_current": precharge["precharge_vout_current"],
        "nonoverlap_idle_current": control["nonoverlap_idle_current"],
        "vref_load": precharge["vref_load"],
        "offset": control["offset"],
        "decision_delay": control["decision_delay"],
        "comparator_noise": noise["comparator_noise"],
        "vref_noise": noise["vref_noise"],
        "vout_test": VOUT_TEST,
        "vin_test": VIN_COMPARE,
    }
    return Parameters.from_dict(values)


# Printed figures, with the scale of each unit
PRINTED = (
    ("cfly_pf", "cfly", 1e12), ("bottom_fraction_pct", "bottom_fraction", 100),
    ("r_s1_ohm", "r_s1", 1), ("r_s2_ohm", "r_s2", 1), ("r_s3_ohm", "r_s3", 1), ("r_s4_ohm", "r_s4", 1),
    ("gate_drive_pj", "gate_drive_energy", 1e12), ("vin_charge_per_change_pc", "vin_charge_per_change", 1e12),
    ("nonoverlap_fj", "nonoverlap_energy", 1e15), ("toggle_fj", "toggle_energy", 1e15),
    ("edge_fj", "edge_energy", 1e15), ("decision_high_fj", "decision_energy_high", 1e15),
    ("decision_low_fj", "decision_energy_low", 1e15), ("bias_na", "bias_current", 1e9),
    ("vin_leakage_na", "vin_leakage", 1e9), ("precharge_vin_na", "precharge_vin_current", 1e9),
    ("precharge_vout_na", "precharge_vout_current", 1e9), ("nonoverlap_idle_na", "nonoverlap_idle_current", 1e9),
    ("vref_load_na", "vref_load", 1e9), ("offset_mv", "offset", 1e3), ("decision_delay_ns", "decision_delay", 1e9),
    ("comparator_noise_uv", "comparator_noise", 1e6), ("vref_noise_uv", "vref_noise", 1e6),
)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", "").strip()
        header = os.environ.get("SIGNOFF_HEADER", "").strip()
        netlist = os.environ.get("SIGNOFF_NETLIST", "").strip()
        for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not value:
                raise BenchError(f"{name} is not set")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path} is not a file")
        temperature = post.setting("SIGNOFF_TEMP", 27.0)
        bench = Bench(Path.cwd(), Path(folder), header, netlist, temperature)

        # Simulate the blocks, then the whole converter
        core = bench.core()
        capacitances = bench.capacitances()
        control = bench.control()
        precharge = bench.precharge()
        noise = bench.noise(control["comparator_delay"])
        parameters = parameters_from(core, capacitances, control, precharge, noise)
        (Path(folder) / "model_parameters.json").write_text(parameters.to_json() + "\n")
        point = Converter(parameters).solve(VIN_COMPARE, LOAD_COMPARE)
        transistors = bench.converter()
    except (BenchError, MeasureError, RawFileError, ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # Print the figures
    efficiency = transistors["efficiency"]
    figures = [(name, getattr(parameters, key) * scale) for name, key, scale in PRINTED]
    figures += [
        ("c_top_ff", capacitances["c_top"] * 1e15),
        ("poly_noise_kit_ratio", noise["tap_kit_ratio"]),
        ("poly_noise_added_ratio", noise["tap_ratio"]),
        ("noise_bandwidth_mhz", noise["noise_bandwidth"] * 1e-6),
        ("model_vout_mean", point.vout_mean),
        ("model_ripple_mv", point.ripple * 1e3),
        ("model_output_noise_uv", point.output_noise * 1e6),
        ("model_change_rate_khz", point.change_rate * 1e-3),
        ("transistor_vout_mean", transistors["vout_mean"]),
        ("transistor_ripple_mv", transistors["ripple_pp"]),
        ("transistor_changes_per_decision", transistors["changes_per_decision"]),
        ("cpu_seconds", sum(bench.cpu_seconds.values())),
        ("efficiency", point.efficiency),
        ("transistor_efficiency", efficiency),
        ("efficiency_error", abs(point.efficiency - efficiency)),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model_bench: {name} is {value}", file=sys.stderr)
            return 1
    summary = {name: value for name, value in figures}
    summary["cpu_seconds_by_deck"] = bench.cpu_seconds
    (Path(folder) / "model_figures.json").write_text(json.dumps(summary, indent=2, sort_keys=True) + "\n")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
