"""SPICE netlist reader and flattener"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


LOW_VOLTAGE_MODELS = frozenset({
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
})

PDK_PREFIX = "sky130_fd_pr__"
GROUND_NETS = frozenset({"0", "gnd"})
TERMINALS = ("d", "g", "s", "b")


@dataclass
class Line:
    tokens: list
    source: str
    number: int

    @property
    def where(self):
        return f"{self.source}:{self.number}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list = field(default_factory=list)
    source: str = ""


@dataclass
class Device:
    name: str
    model: str
    terminals: dict


@dataclass
class Netlist:
    subcircuits: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)


def _strip_comment(text):
    text = text.split(";", 1)[0]
    return re.split(r"\s\$\s|\s\$$", text, maxsplit=1)[0]


def _tokens(text):
    """Split on blanks outside quotes, braces and parentheses (expressions such as ad='w * 0.29')."""
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth = max(depth - 1, 0)
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
            continue
        current += char
    if current:
        tokens.append(current)
    return tokens


def _include_path(text, base, root):
    name = text.strip().strip("'\"")
    name = os.path.expandvars(name)
    for folder in (base, root):
        candidate = Path(folder, name)
        if candidate.is_file():
            return candidate
    raise NetlistError(f"included file {name} not found beside {base} or in {root}")


def logical_lines(path, root=".", title=False, stack=()):
    """Lines of a SPICE file with continuations joined, comments dropped and .include files read in.

    A deck's first line is its title and is skipped when title is set.
    """
    path = Path(path)
    if path.resolve() in stack:
        raise NetlistError(f"{path} includes itself")
    try:
        raw_lines = path.read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror or error}") from None

    # Join continuation lines
    joined = []
    for number, text in enumerate(raw_lines, 1):
        if title and number == 1:
            continue
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1][1] += " " + _strip_comment(stripped[1:])
            continue
        joined.append([number, _strip_comment(stripped)])

    # Split into tokens and read includes
    lines = []
    in_control = False
    for number, text in joined:
        text = re.sub(r"\s*=\s*", "=", text.strip())
        if not text:
            continue
        keyword = text.split()[0].lower()
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".end":
            break
        if keyword in (".include", ".inc"):
            fields = text.split(None, 1)
            include = _include_path(fields[1] if len(fields) > 1 else "", path.parent, root)
            lines += logical_lines(include, root, stack=stack + (path.resolve(),))
            continue
        lines.append(Line(_tokens(text.lower()), str(path), number))
    return lines


def parse(paths, root=".", decks=()):
    """Read netlist files into subcircuits and top-level lines.

    Where two files define one subcircuit, the first definition is kept, so list
    the file that was simulated first. Files in decks start with a title line.
    """
    netlist = Netlist()
    for path in paths:
        open_subcircuits = []
        for line in logical_lines(path, root, title=path in decks):
            keyword = line.tokens[0]
            if keyword == ".subckt":
                if len(line.tokens) < 2:
                    raise NetlistError(f"{line.where}: .subckt without a name")
                ports = []
                for token in line.tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                open_subcircuits.append(Subcircuit(line.tokens[1], ports, source=line.where))
            elif keyword == ".ends":
                if not open_subcircuits:
                    raise NetlistError(f"{line.where}: .ends without .subckt")
                subcircuit = open_subcircuits.pop()
                netlist.subcircuits.setdefault(subcircuit.name, subcircuit)
            elif keyword == ".global":
                netlist.globals.update(line.tokens[1:])
            elif open_subcircuits:
                open_subcircuits[-1].body.append(line)
            else:
                netlist.top.append(line)
        if open_subcircuits:
            raise NetlistError(f"{path}: .subckt {open_subcircuits[-1].name} has no .ends")
    return netlist


def instance_parts(line):
    """Nodes and subcircuit name of an X line."""
    names = [token for token in line.tokens[1:] if "=" not in token and token != "params:"]
    if len(names) < 1:
        raise NetlistError(f"{line.where}: instance {line.tokens[0]} names no subcircuit")
    return names[:-1], names[-1]


def find_instance(netlist, subcircuit):
    """The single top-level X line that instantiates subcircuit."""
    found = [line for line in netlist.top
             if line.tokens[0].startswith("x") and instance_parts(line)[1] == subcircuit.lower()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} top-level instances of {subcircuit}, exactly one is needed")
    return found[0]


def flatten(netlist, instance, models=LOW_VOLTAGE_MODELS):
    """Every device of the given models below a top-level instance, with flat net names."""
    devices = []

    def net_name(net, ports, prefix):
        if net in GROUND_NETS:
            return "0"
        if net in ports:
            return ports[net]
        if net in netlist.globals or not prefix:
            return net
        return prefix + net

    def expand(line, ports, prefix, depth):
        nodes, name = instance_parts(line)
        path = prefix + line.tokens[0]
        actual = [net_name(node, ports, prefix) for node in nodes]

        # Keep leaf devices given as PDK subcircuits
        if name in models:
            if len(actual) != 4:
                raise NetlistError(f"{line.where}: {path} has {len(actual)} terminals, 4 are needed")
            devices.append(Device(path, name, dict(zip(TERMINALS, actual))))
            return
        if name.startswith(PDK_PREFIX):
            return

        # Descend into a subcircuit
        if name not in netlist.subcircuits:
            raise NetlistError(f"{line.where}: subcircuit {name} of {path} is not defined")
        if depth > 50:
            raise NetlistError(f"{line.where}: hierarchy deeper than 50 levels at {path}")
        subcircuit = netlist.subcircuits[name]
        if len(actual) != len(subcircuit.ports):
            raise NetlistError(f"{line.where}: {path} has {len(actual)} nodes, "
                               f"{name} has {len(subcircuit.ports)} ports")
        inner_ports = dict(zip(subcircuit.ports, actual))
        for body_line in subcircuit.body:
            element = body_line.tokens[0]
            if element.startswith("x"):
                expand(body_line, inner_ports, path + ".", depth + 1)
            elif element.startswith("m") and len(body_line.tokens) >= 6:
                model = body_line.tokens[5]
                if model in models:
                    nets = [net_name(node, inner_ports, path + ".") for node in body_line.tokens[1:5]]
                    devices.append(Device(f"{path}.{element}", model, dict(zip(TERMINALS, nets))))

    expand(instance, {}, "", 0)
    return devices


def load_devices(deck, cells, top="halver", root="."):
    """Low-voltage devices of the top subcircuit's instance in a deck, leaf cells from cells."""
    netlist = parse([cells, deck], root, decks=(deck,))
    return flatten(netlist, find_instance(netlist, top))
