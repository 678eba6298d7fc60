"""Leakage and clock energy of the synthesised logic from Liberty tables"""

import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

VOUT = 1.30
SLEW_NS = 0.2
LIBRARY_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LEAKAGE_CORNER = "sky130_fd_sc_hd__tt_025C_1v80"
ENERGY_CORNER = "sky130_fd_sc_hd__ss_n40C_1v28"

# Cells that a count of logic leaves out
SET_ASIDE = re.compile(r"__(buf|clkbuf|dlygate|dlymetal|conb|tap|fill|decap|diode)", re.I)

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibertyError(RuntimeError):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.arguments[:1] == [name]:
                return group
        return None

    def number(self, name, where):
        if name not in self.attributes:
            raise LibertyError(f"{where} has no {name}")
        try:
            return float(self.attributes[name])
        except ValueError:
            raise LibertyError(f"{where}: {name} = {self.attributes[name]!r} is not a number") from None

    def values(self, name):
        """The first use of a complex attribute, such as index_1 or values."""
        return self.complex.get(name, [[]])[0]


# Liberty reading

def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"unreadable Liberty text at character {position}")
        position = match.end()
        word = match.group()
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        yield word[1:-1] if word.startswith('"') else word
    if position != len(text):
        raise LibertyError(f"unreadable Liberty text at character {position}")


def read_list(words, where):
    """Items up to the closing parenthesis, the opening one already read."""
    items = []
    for word in words:
        if word == ")":
            return items
        if word != ",":
            items.append(word)
    raise LibertyError(f"{where} ends inside a parenthesis")


def read_group(words, kind):
    """A group after its kind: its arguments, then its body up to the closing brace."""
    if next(words, None) != "(":
        raise LibertyError(f"group {kind} has no argument list")
    group = Group(kind, read_list(words, kind))
    if next(words, None) != "{":
        raise LibertyError(f"group {kind}({', '.join(group.arguments)}) has no body")
    where = f"{kind}({', '.join(group.arguments)})"

    # Read attributes, complex attributes and inner groups
    for word in words:
        if word == "}":
            return group
        following = next(words, None)
        if following == ":":
            value = next(words, None)
            if value is None or next(words, None) != ";":
                raise LibertyError(f"attribute {word} in {where} is not closed by ';'")
            group.attributes[word] = value
        elif following == "(":
            values = read_list(words, f"{word} in {where}")
            after = next(words, None)
            if after == "{":
                # Chain, not a generator, because closing a generator that delegates with
                # yield from also closes the token stream under it.
                inner = read_group(itertools.chain(["(", *values, ")", "{"], words), word)
                group.groups.append(inner)
            elif after == ";":
                group.complex.setdefault(word, []).append(values)
            else:
                raise LibertyError(f"{word}({', '.join(values)}) in {where} is followed by {after!r}")
        else:
            raise LibertyError(f"unexpected {word!r} {following!r} in {where}")
    raise LibertyError(f"group {where} is not closed")


class Library:
    """Header, corner and the cells of one Liberty file, read cell by cell as they are asked for."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text(errors="replace")
        except OSError as error:
            raise LibertyError(f"cannot read {self.path}: {error.strerror}") from None
        head = re.match(r'\s*(?:/\*.*?\*/\s*)*library\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', self.text, re.S)
        if not head:
            raise LibertyError(f"{self.path} does not start a library group")
        self.name = head.group(1)
        first_cell = re.search(r"^\s*cell\s*\(", self.text, re.M)
        header_text = self.text[: first_cell.start()] if first_cell else self.text
        self.header = self.read_header(header_text)
        self.cells = {}

        # Read the units and the corner
        self.voltage = self.header.number("nom_voltage", self.name)
        self.temperature = self.header.number("nom_temperature", self.name)
        self.leakage_nw = self.unit("leakage_power_unit", {"1nW": 1.0, "1pW": 1e-3, "1uW": 1e3, "1mW": 1e6})
        load = self.header.values("capacitive_load_unit")
        if len(load) != 2 or load[1].lower() not in ("pf", "ff"):
            raise LibertyError(f"{self.name}: capacitive_load_unit {load!r} is not in pF or fF")
        self.capacitance_pf = float(load[0]) * (1.0 if load[1].lower() == "pf" else 1e-3)
        if self.header.attributes.get("voltage_unit", "1V") != "1V":
            raise LibertyError(f"{self.name}: voltage_unit is not 1V")

    def read_header(self, text):
        """Library attributes and groups before the first cell, with the library group closed."""
        words = tokens(text + "\n}")
        if next(words, None) != "library":
            raise LibertyError(f"{self.path} does not start a library group")
        return read_group(words, "library")

    def unit(self, name, scale):
        value = self.header.attributes.get(name)
        if value not in scale:
            raise LibertyError(f"{self.name}: {name} {value!r} is not one of {', '.join(scale)}")
        return scale[value]

    def cell(self, name):
        if name not in self.cells:
            start = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', self.text, re.M)
            if not start:
                raise LibertyError(f"{self.name} has no cell {name}")
            depth = 0
            for index in range(start.end() - 1, len(self.text)):
                character = self.text[index]
                depth += (character == "{") - (character == "}")
                if depth == 0:
                    break
            else:
                raise LibertyError(f"cell {name} in {self.name} is not closed")
            words = tokens(self.text[start.start(): index + 1])
            if next(words, None) != "cell":
                raise LibertyError(f"cell {name} in {self.name} is unreadable")
            self.cells[name] = read_group(words, "cell")
        return self.cells[name]

    def pin(self, cell_name, pin_name):
        pin = self.cell(cell_name).one("pin", pin_name)
        if pin is None:
            raise LibertyError(f"{cell_name} in {self.name} has no pin {pin_name}")
        return pin

    def wire_pf(self, fanout):
        """Wire capacitance from the library's default wire-load table, none if it has no table."""
        table = self.header.attributes.get("default_wire_load")
        model = self.header.one("wire_load", table) if table else None
        if model is None:
            return 0.0
        lengths = {int(float(count)): float(length) for count, length in model.complex.get("fanout_length", [])}
        if not lengths:
            return 0.0
        largest = max(lengths)
        slope = model.number("slope", f"wire_load {table}") if "slope" in model.attributes else 0.0
        length = lengths[fanout] if fanout in lengths else lengths[largest] + slope * (fanout - largest)
        return model.number("capacitance", f"wire_load {table}") * length * self.capacitance_pf


# Tables

def axis(values, where):
    try:
        return [float(item) for text in values for item in text.split(",") if item.strip()]
    except ValueError:
        raise LibertyError(f"{where}: unreadable numbers") from None


def interpolate(points, values, x):
    """Linear interpolation, held flat outside the table."""
    if len(points) == 1:
        return values[0]
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    for index in range(1, len(points)):
        if x <= points[index]:
            low, high = points[index - 1], points[index]
            share = (x - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def lookup(table, slew, load, where):
    """A power table at an input transition and, for 2-D tables, an output load."""
    first = axis(table.values("index_1"), where)
    values = axis(table.values("values"), where)
    second = axis(table.values("index_2"), where)
    if not first or not values:
        raise LibertyError(f"{where}: table without index_1 or values")
    if not second:
        if len(values) != len(first):
            raise LibertyError(f"{where}: {len(values)} values for {len(first)} points")
        return interpolate(first, values, slew)
    if len(values) != len(first) * len(second):
        raise LibertyError(f"{where}: {len(values)} values for a {len(first)} x {len(second)} table")
    rows = [interpolate(second, values[row * len(second):(row + 1) * len(second)], load)
            for row in range(len(first))]
    return interpolate(first, rows, slew)


def pin_energy_pj(library, cell, pin, slew, load_pf, related=None):
    """Internal energy of one rise and one fall at a pin, averaged over its when conditions."""
    groups = library.pin(cell, pin).all("internal_power")
    if related is not None:
        groups = [group for group in groups if group.attributes.get("related_pin") == related]
    if not groups:
        return 0.0
    total = 0.0
    for group in groups:
        where = f"{cell}/{pin} internal_power"
        for kind in ("rise_power", "fall_power"):
            tables = group.all(kind)
            if len(tables) != 1:
                raise LibertyError(f"{where} has {len(tables)} {kind} tables")
            total += lookup(tables[0], slew, load_pf, where)
    return total / len(groups)


def pin_capacitance_pf(library, cell, pin):
    return library.pin(cell, pin).number("capacitance", f"{cell}/{pin}") * library.capacitance_pf


# Netlist reading

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


def read_netlist(path):
    """Library-cell instances of a flat structural Verilog netlist."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise LibertyError(f"{path} holds {len(modules)} modules, not one flat module")
    body = modules[0][1]
    instances = []
    for match in re.finditer(r"\b(sky130_\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", body, re.S):
        pins = {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)", match.group(3))}
        instances.append(Instance(match.group(1), match.group(2).strip(), pins))
    if not instances:
        raise LibertyError(f"{path} instantiates no library cell")
    return instances


def logic_cells(instances):
    return [instance for instance in instances if not SET_ASIDE.search(instance.cell)]


# Estimate

@dataclass
class Estimate:
    leakage_na: float
    ungated_strobe_fj: float
    clocked_strobe_fj: float
    clocks_fj: dict
    cells: int


def is_output(library, cell, pin):
    return library.pin(cell, pin).attributes.get("direction") == "output"


def net_loads(library, instances):
    """Load of every net: input pin capacitance and the wire-load estimate."""
    sinks = {}
    for instance in instances:
        for pin, net in instance.pins.items():
            if not is_output(library, instance.cell, pin):
                sinks.setdefault(net, []).append((instance, pin))
    loads = {}
    for net, pins in sinks.items():
        loads[net] = sum(pin_capacitance_pf(library, one.cell, pin) for one, pin in pins) + library.wire_pf(len(pins))
    return sinks, loads


def leakage_na(library, instances):
    """Sum of cell_leakage_power, as current at the library's own supply."""
    total_nw = 0.0
    for instance in instances:
        cell = library.cell(instance.cell)
        total_nw += cell.number("cell_leakage_power", instance.cell) * library.leakage_nw
    return total_nw / library.voltage


def clock_energies(library, instances, vout, slew):
    """Energy of an ungated strobe, and of one pulse of each gated clock, from VOUT, in fJ."""
    scale = (vout / library.voltage) ** 2
    sinks, loads = net_loads(library, instances)
    gates = [one for one in instances if "clock_gating_integrated_cell" in library.cell(one.cell).attributes]
    if not gates:
        raise LibertyError("the netlist has no integrated clock gate")

    def pin_with(instance, attribute):
        found = [group.arguments[0] for group in library.cell(instance.cell).all("pin")
                 if group.attributes.get(attribute) == "true"]
        if len(found) != 1:
            raise LibertyError(f"{instance.cell} has {len(found)} pins marked {attribute}")
        return found[0]

    # Find the free-running net that feeds the first gates, and its driver
    outputs = {gate.pins[pin_with(gate, "clock_gate_out_pin")]: gate for gate in gates}
    roots = {gate.pins[pin_with(gate, "clock_gate_clock_pin")] for gate in gates} - set(outputs)
    if len(roots) != 1:
        raise LibertyError(f"the clock gates are fed by {len(roots)} free-running nets, not one")
    strobe_net = roots.pop()
    drivers = [(one, pin) for one in instances for pin, net in one.pins.items()
               if net == strobe_net and is_output(library, one.cell, pin)]

    # Charge the strobe net, the driver and its input, and the first gates' clock pins
    ungated = loads[strobe_net] * vout ** 2 / scale
    for driver, pin in drivers:
        ungated += pin_energy_pj(library, driver.cell, pin, slew, loads[strobe_net])
        for input_pin in driver.pins:
            if not is_output(library, driver.cell, input_pin):
                ungated += pin_energy_pj(library, driver.cell, input_pin, slew, 0.0)
                ungated += pin_capacitance_pf(library, driver.cell, input_pin) * vout ** 2 / scale
    for sink, pin in sinks[strobe_net]:
        ungated += pin_energy_pj(library, sink.cell, pin, slew, 0.0)

    # Add each gated clock's output, wire and the clock pins on it
    clocks = {}
    for net, gate in outputs.items():
        out_pin = pin_with(gate, "clock_gate_out_pin")
        clock_pin = pin_with(gate, "clock_gate_clock_pin")
        energy = pin_energy_pj(library, gate.cell, out_pin, slew, loads.get(net, 0.0), clock_pin)
        energy += loads.get(net, 0.0) * vout ** 2 / scale
        for sink, pin in sinks.get(net, []):
            energy += pin_energy_pj(library, sink.cell, pin, slew, 0.0)
        clocks[net] = energy * scale * 1e3

    # Count a clocked strobe as the first gates and the dearest gate behind them
    first = [net for net, gate in outputs.items() if gate.pins[pin_with(gate, "clock_gate_clock_pin")] == strobe_net]
    behind = [clocks[net] for net in clocks if net not in first]
    clocked = ungated * scale * 1e3 + sum(clocks[net] for net in first) + max(behind, default=0.0)
    return ungated * scale * 1e3, clocked, clocks


def estimate(netlist, leakage_library, energy_library, vout=VOUT, slew=SLEW_NS):
    instances = read_netlist(netlist)
    ungated, clocked, clocks = clock_energies(energy_library, instances, vout, slew)
    return Estimate(leakage_na(leakage_library, instances), ungated, clocked, clocks, len(logic_cells(instances)))


def default_library(corner):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise LibertyError("PDK_ROOT is not set, and no Liberty file was given")
    return Path(root) / LIBRARY_FOLDER / f"{corner}.lib"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/logic/ratio_select.v")
    parser.add_argument("--leakage-liberty", help=f"default: {LEAKAGE_CORNER} of the kit")
    parser.add_argument("--energy-liberty", help=f"default: {ENERGY_CORNER} of the kit")
    parser.add_argument("--vout", type=float, default=VOUT)
    parser.add_argument("--slew", type=float, default=SLEW_NS, help="input transition in ns for the power tables")
    options = parser.parse_args(argv)

    try:
        leakage_library = Library(options.leakage_liberty or default_library(LEAKAGE_CORNER))
        energy_library = Library(options.energy_liberty or default_library(ENERGY_CORNER))
        print(f"liberty_estimate: {options.netlist}, estimates from Liberty tables, not from simulation")
        result = estimate(options.netlist, leakage_library, energy_library, options.vout, options.slew)
    except LibertyError as error:
        print(f"liberty_estimate: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"leakage corner {leakage_library.name} ({leakage_library.voltage:.2f} V, "
          f"{leakage_library.temperature:g} C): current at the Liberty's own supply, not scaled to "
          f"{options.vout:.2f} V")
    print(f"energy corner {energy_library.name} ({energy_library.voltage:.2f} V, "
          f"{energy_library.temperature:g} C): scaled by ({options.vout:.2f}/{energy_library.voltage:.2f})^2, "
          f"input transition {options.slew:g} ns, wire from the library's default wire-load table")
    print(f"cells = {result.cells}")
    print(f"leakage_na = {result.leakage_na:.4g}")
    print(f"ungated_strobe_fj = {result.ungated_strobe_fj:.4g}")
    print(f"clocked_strobe_fj = {result.clocked_strobe_fj:.4g}")
    for net, energy in sorted(result.clocks_fj.items()):
        print(f"gated_clock_fj[{net}] = {energy:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
