"""Logic bench: the ratio_select testbench on the RTL and on the netlist"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from halver.liberty_estimate import LibertyError, logic_cells, read_netlist

RTL = ("rtl/ratio_select.sv", "rtl/clock_gate.sv")
TESTBENCH = "rtl/ratio_select_tb.sv"
NETLIST = "build/logic/ratio_select.v"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
LAST_LINE = re.compile(r"^(\d+) failures$")
SECONDS = 300
SHOWN = 20
SIMULATION_SECONDS = []


class BenchError(RuntimeError):
    pass


def cell_models():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    paths = [Path(root) / CELL_FOLDER / name for name in CELL_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"cell models not found: {', '.join(missing)}")
    return [str(path) for path in paths]


def run(command, log_path, what):
    """Run one tool, keep its output in a log, and return that output."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {SECONDS} s") from None
    except OSError as error:
        raise BenchError(f"{what} could not start: {error.strerror}") from None
    output = result.stdout + result.stderr
    Path(log_path).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}, see {log_path}")
    return result.stdout


def failures_of(output, what):
    """The failure count on the testbench's last line."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{what} printed nothing")
    match = LAST_LINE.match(lines[-1])
    if not match:
        raise BenchError(f"{what} ended with {lines[-1][:120]!r}, not 'N failures'")
    return int(match.group(1))


def simulate(name, design, folder, models):
    """Compile the testbench around one view of the design and run it."""
    image = folder / f"{name}.vvp"
    print(f"logic_bench: compiling the testbench on the {name}", flush=True)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "ratio_select_tb",
         "-o", str(image), TESTBENCH, *design, *models], folder / f"{name}_compile.log",
        f"iverilog on the {name}")
    print(f"logic_bench: running the testbench on the {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = run(["vvp", "-n", str(image)], folder / f"{name}.log", f"the {name} testbench")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    SIMULATION_SECONDS.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
    count = failures_of(output, f"the {name} testbench")
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN]:
        print(f"{name}: {line}")
    if len(failed) > SHOWN:
        print(f"{name}: {len(failed) - SHOWN} more failures in {folder / (name + '.log')}")
    return count


def synthesise(folder):
    """A netlist of the RTL as it stands, which must equal the one the converter simulates."""
    netlist = folder / "ratio_select.v"
    print("logic_bench: synthesising the RTL", flush=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-c", "rtl/synth.tcl", "--",
                                 str(netlist), str(folder / "ratio_select.stat")],
                                capture_output=True, text=True, timeout=SECONDS, env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"yosys ran past {SECONDS} s") from None
    except OSError as error:
        raise BenchError(f"yosys could not start: {error.strerror}") from None
    if result.returncode != 0 or not netlist.is_file():
        raise BenchError(f"yosys exited with {result.returncode}, see {folder / 'synth.log'}")

    # Count the cells and compare with the built netlist
    try:
        instances = read_netlist(netlist)
    except LibertyError as error:
        raise BenchError(str(error)) from None
    foreign = sorted({one.cell for one in instances if not one.cell.startswith("sky130_fd_sc_hd__")})
    if foreign:
        raise BenchError(f"{netlist} holds cells outside sky130_fd_sc_hd: {', '.join(foreign)}")
    built = Path(NETLIST)
    if not built.is_file() or built.read_text() != netlist.read_text():
        raise BenchError(f"{built} is missing or differs from the RTL's netlist: run 'make logic'")
    return netlist, len(logic_cells(instances))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic-bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        models = cell_models()
        netlist_path, cells = synthesise(folder)
        rtl = simulate("rtl", RTL, folder, models)
        netlist = simulate("netlist", (str(netlist_path),), folder, models)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    # Report the testbench runs' CPU time, as ngspice does for a transient
    print(f"logic_bench: simulation CPU time = {sum(SIMULATION_SECONDS):.2f} s")
    print(f"rtl_failures = {rtl}")
    print(f"netlist_failures = {netlist}")
    print(f"failures = {rtl + netlist}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
