"""CPU minutes table from run logs"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sim_minutes.py"


def make_run(spec, bench, point, log_text, command=False):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    if command:
        (folder / "command.log").write_text(log_text)
    else:
        (folder / "run.sp").write_text("* run\n")
        (folder / "run.log").write_text(log_text)


def table(*folders):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)
    rows = {}
    for line in done.stdout.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 3 and cells[1].isdigit():
            rows[cells[0]] = (int(cells[1]), float(cells[2]))
    return done.returncode, rows, done.stderr


# Known sums, one run with three transients
def test_sums_every_transient(tmp_path):
    spec = tmp_path / "halver" / "spec"
    make_run(spec, "stress", "fast_hot", "Total analysis time (seconds) = 60\n"
             "Total analysis time (seconds) = 120.0\nTotal analysis time (seconds) = 180\n")
    make_run(spec, "regulation", "typical", "noise\nTotal analysis time (seconds) = 30 \n")
    make_run(spec, "regulation", "slow_cold", "Total analysis time (seconds) = 90\n")
    code, rows, _ = table(spec)
    assert code == 0
    assert rows["halver/stress"] == (1, 6.0)
    assert rows["halver/regulation"] == (2, 2.0)
    assert rows["all"] == (3, 8.0)


# Two configurations, in both orders
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_configurations(tmp_path, order):
    specs = [tmp_path / "core" / "spec", tmp_path / "halver" / "spec"]
    make_run(specs[0], "regulation", "typical", "Total analysis time (seconds) = 6\n")
    make_run(specs[1], "regulation", "typical", "Total analysis time (seconds) = 600\n")
    code, rows, _ = table(*(specs[i] for i in order))
    assert code == 0
    assert rows["core/regulation"] == (1, 0.1)
    assert rows["halver/regulation"] == (1, 10.0)


# A run without its CPU line, or with a garbled one, fails
@pytest.mark.parametrize("log_text", ["Total elapsed time (seconds) = 5\n", "Total analysis time (seconds) = 1.2.3\n", ""])
def test_missing_or_garbled_line_fails(tmp_path, log_text):
    spec = tmp_path / "halver" / "spec"
    make_run(spec, "regulation", "typical", "Total analysis time (seconds) = 30\n")
    make_run(spec, "startup", "typical", log_text)
    code, rows, err = table(spec)
    assert code != 0
    assert "sim_minutes" in err


# A command bench writes its transients' CPU lines to command.log
def test_command_bench(tmp_path):
    spec = tmp_path / "halver" / "spec"
    make_run(spec, "model", "typical", "Total analysis time (seconds) = 12\nTotal analysis time (seconds) = 48\n", command=True)
    make_run(spec, "regulation", "typical", "Total analysis time (seconds) = 60\n")
    code, rows, _ = table(spec)
    assert code == 0
    assert rows["halver/model"] == (1, 1.0)
    assert rows["all"] == (2, 2.0)


def test_logic_bench_line(tmp_path):
    spec = tmp_path / "halver" / "spec"
    make_run(spec, "logic", "typical", "logic_bench: simulation CPU time = 30.00 s\nfailures = 0\n", command=True)
    make_run(spec, "regulation", "typical", "Total analysis time (seconds) = 90\n")
    code, rows, _ = table(spec)
    assert code == 0
    assert rows["halver/logic"] == (1, 0.5)
    assert rows["all"] == (2, 2.0)


def test_command_bench_without_cpu_line_fails(tmp_path):
    spec = tmp_path / "halver" / "spec"
    make_run(spec, "model", "typical", "model: efficiency = 69.1\n", command=True)
    code, _, err = table(spec)
    assert code != 0
    assert "command.log" in err


# A fault's own runs are counted under the fault
def test_fault_runs(tmp_path):
    spec = tmp_path / "build" / "signoff" / "halver" / "spec"
    fault = tmp_path / "build" / "signoff" / "halver" / "faults" / "fault-circuit-1" / "run" / "spec"
    make_run(spec, "regulation", "typical", "Total analysis time (seconds) = 120\n")
    make_run(fault, "regulation", "typical", "Total analysis time (seconds) = 60\n")
    code, rows, _ = table(spec, fault)
    assert code == 0
    assert rows["halver/regulation"] == (1, 2.0)
    assert rows["halver/faults/fault-circuit-1/regulation"] == (1, 1.0)
    assert rows["all"] == (2, 3.0)


def test_no_runs_fails(tmp_path):
    code, _, err = table(tmp_path)
    assert code != 0
    assert "no runs" in err
