"""Post script tests on run folders"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from halver import measure, post
from halver.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
IDLE = [300, 520, 410, 700, 350, 600]
CURRENTS = [60e-6, 85e-6, 70e-6, 95e-6, 65e-6, 80e-6]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


@pytest.fixture
def run(tmp_path, monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SETTLE_US", "0.5")
    return tmp_path


def call(bench, capsys):
    code = post.main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return code, figures, out, err


def converter_vectors(record, bare=False):
    # No phase-2 pulse, and the ratio held in 2:1 (HOLD high) throughout
    no_phase_2 = np.zeros(record.time.size)
    if bare:
        return {"time": record.time, "vout": record.vout, "vin": record.vin, "vvin#branch": record.ivin,
                "ph": record.phase, "low": record.low, "on58": no_phase_2, "hold": record.vout}
    return {"time": record.time, "v(vout)": record.vout, "v(vin)": record.vin, "i(vvin)": record.ivin,
            "v(ph)": record.phase, "v(low)": record.low, "on58": no_phase_2, "hold": record.vout}


# Regulation and quiescent benches

@pytest.mark.parametrize("bare, binary", [(False, True), (True, False)])
def test_regulation(run, capsys, converter, monkeypatch, bare, binary):
    monkeypatch.setenv("SIGNOFF_ILOAD", "5u")
    record = converter(IDLE, CURRENTS, drift=0.002)
    write_raw(run / "regulation.raw", converter_vectors(record, bare), binary=binary)
    code, figures, out, err = call("regulation", capsys)
    assert code == 0, err

    expected = measure.regulation(record.time, record.vout, record.vin, record.ivin, record.phase,
                                  record.low, 5e-6, 1e-9, 0.5e-6)
    assert list(figures) == ["vout_mean", "ripple_pp", "efficiency", "changes_per_decision",
                             "changes", "decisions", "suspect_decisions", "cycles", "ratio_changes"]
    for name, value in expected.items():
        assert figures[name] == [pytest.approx(value, rel=1e-6)]
    assert figures["ratio_changes"] == [0]


def test_regulation_counts_ratio_changes(run, capsys, converter, monkeypatch):
    monkeypatch.setenv("SIGNOFF_ILOAD", "5u")
    record = converter(IDLE, CURRENTS, drift=0.002)
    vectors = converter_vectors(record)

    # Drop HOLD once before the first strobe has decided and twice after it
    hold = record.vout.copy()
    for start, stop in ((0.2e-6, 0.5e-6), (5e-6, 6e-6), (20e-6, 30e-6)):
        hold[(record.time > start) & (record.time < stop)] = 0.0
    vectors["hold"] = hold
    write_raw(run / "regulation.raw", vectors)
    code, figures, _, err = call("regulation", capsys)
    assert code == 0, err
    assert figures["ratio_changes"] == [4]


def test_regulation_needs_hold(run, capsys, converter, monkeypatch):
    monkeypatch.setenv("SIGNOFF_ILOAD", "5u")
    vectors = converter_vectors(converter(IDLE, CURRENTS))
    del vectors["hold"]
    write_raw(run / "regulation.raw", vectors)
    code, _, _, err = call("regulation", capsys)
    assert code == 1
    assert "hold" in err


def test_regulation_output_capacitance(run, capsys, converter, monkeypatch):
    monkeypatch.setenv("SIGNOFF_ILOAD", "5u")
    monkeypatch.setenv("SIGNOFF_COUT", "2n")
    record = converter(IDLE, CURRENTS, drift=0.002)
    write_raw(run / "regulation.raw", converter_vectors(record))
    code, figures, _, _ = call("regulation", capsys)
    expected = measure.regulation(record.time, record.vout, record.vin, record.ivin, record.phase,
                                  record.low, 5e-6, 2e-9, 0.5e-6)
    assert code == 0
    assert figures["efficiency"] == [pytest.approx(expected["efficiency"], rel=1e-6)]


def test_regulation_needs_load_current(run, capsys, converter):
    write_raw(run / "regulation.raw", converter_vectors(converter(IDLE, CURRENTS)))
    code, _, out, err = call("regulation", capsys)
    assert (code, out) == (1, "")
    assert "SIGNOFF_ILOAD" in err


def test_regulation_needs_a_steady_decision(run, capsys, converter, monkeypatch):
    monkeypatch.setenv("SIGNOFF_ILOAD", "5u")
    monkeypatch.setenv("SIGNOFF_STROBE_US", "20")
    write_raw(run / "regulation.raw", converter_vectors(converter(IDLE[:4], CURRENTS[:4])))
    code, _, out, err = call("regulation", capsys)
    assert (code, out) == (1, "")
    assert "after a high one" in err


def test_regulation_counts_suspect_decisions(run, capsys, converter, monkeypatch):
    monkeypatch.setenv("SIGNOFF_ILOAD", "5u")
    record = converter(IDLE, CURRENTS, drift=0.01)
    write_raw(run / "regulation.raw", converter_vectors(record))

    # Decisions fall at 1.30 to 1.36 V before B-to-A changes and at 1.31 to 1.36 V before A-to-B ones
    code, figures, _, err = call("regulation", capsys)
    assert code == 0, err
    assert figures["suspect_decisions"] == [8]
    monkeypatch.setenv("SIGNOFF_OFFSET_3SIGMA", "0.035")
    code, figures, _, err = call("regulation", capsys)
    assert code == 0, err
    assert figures["suspect_decisions"] == [6]


def test_settle_time_in_plain_microseconds(run, capsys, converter, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SETTLE_US", "20u")
    write_raw(run / "quiescent.raw", converter_vectors(converter(IDLE, CURRENTS)))
    code, _, out, err = call("quiescent", capsys)
    assert (code, out) == (1, "")
    assert "plain number" in err


def test_quiescent(run, capsys, converter):
    record = converter(IDLE, CURRENTS)
    write_raw(run / "quiescent.raw", converter_vectors(record))
    code, figures, _, err = call("quiescent", capsys)
    assert code == 0, err
    expected = record.charges.sum() / (record.edges[-1] - record.edges[0])
    assert figures == {"iq": [pytest.approx(1e9 * expected, rel=1e-6)]}


def test_every_record_is_printed(run, capsys, converter):
    write_raw(run / "quiescent.raw", converter_vectors(converter(IDLE, CURRENTS)))
    write_raw(run / "quiescent_2.raw", converter_vectors(converter(IDLE, [2 * c for c in CURRENTS])))
    code, figures, _, _ = call("quiescent", capsys)
    assert code == 0
    first, second = figures["iq"]
    assert second == pytest.approx(2 * first, rel=1e-6)


# Start-up bench

def startup_vectors(time, vout, first):
    """READY at 40 us, then a first discharge pulse of the named kind at 41 us and the other at 43 us.

    Both outputs also pulse while VOUT is still near 0, as the drivers do at power-up.
    """
    ready = np.where((time > 40e-6) | (time < 0.3e-6), vout + 1e-6, 0.0)
    early = np.where((time > 41e-6) & (time < 41.5e-6), vout, 0.0)
    late = np.where((time > 43e-6) & (time < 43.5e-6), vout, 0.0)
    on4, on58 = (late, early) if first == "32" else (early, late)
    on4 = np.where((time > 0.1e-6) & (time < 0.2e-6), vout + 1e-6, on4)
    return {"time": time, "v(vout)": vout, "v(xdut.ready)": ready, "on4": on4, "on58": on58}


@pytest.mark.parametrize("first, starts_32", [("32", 1), ("21", 0)])
def test_startup(run, capsys, monkeypatch, first, starts_32):
    monkeypatch.setenv("SIGNOFF_RAMP_START_US", "10")
    time = np.linspace(0, 300e-6, 3001)
    vout = np.interp(time, [0, 10e-6, 60e-6, 80e-6, 300e-6], [0, 0, 1.40, 1.30, 1.30])
    write_raw(run / "startup.raw", startup_vectors(time, vout, first))
    code, figures, _, err = call("startup", capsys)
    assert code == 0, err
    assert figures == {"settle_us": [pytest.approx(60 + 20 * 0.4 - 10, rel=1e-6)], "starts_32": [starts_32]}


def test_startup_without_discharge(run, capsys):
    time = np.linspace(0, 300e-6, 3001)
    vout = np.interp(time, [0, 10e-6, 60e-6, 80e-6, 300e-6], [0, 0, 1.40, 1.30, 1.30])
    vectors = startup_vectors(time, vout, "32")
    vectors["on4"] = vectors["on58"] = np.zeros(time.size)
    write_raw(run / "startup.raw", vectors)
    code, _, out, err = call("startup", capsys)
    assert (code, out) == (1, "")
    assert "no discharge" in err


def test_startup_not_settled(run, capsys):
    time = np.linspace(0, 300e-6, 3001)
    vout = np.linspace(0, 1.2, 3001)
    write_raw(run / "startup.raw", startup_vectors(time, vout, "32"))
    code, _, out, err = call("startup", capsys)
    assert (code, out) == (1, "")
    assert "end of the record" in err


# Stress bench

def stress_record(path, peak, at):
    """Node voltages of the stored stress case with one excursion on the S1 cascode gate."""
    time = np.linspace(0, 10e-6, 11)
    gate = np.full(11, 2.0)
    gate[at] = 3.6 - peak
    write_raw(path, {
        "time": time, "v(vin)": np.full(11, 3.6), "v(vout)": np.full(11, 1.3), "v(ph)": np.zeros(11),
        "v(xdut.xs1.mid)": np.full(11, 3.0), "v(xdut.g1)": np.full(11, 2.5), "v(xdut.g1c)": gate,
        "v(xdut.ct)": np.full(11, 2.0), "v(xdut.phb)": np.full(11, 1.3),
    })


@pytest.fixture
def stress_run(run, cases, monkeypatch):
    (run / "cells.spice").write_text((cases / "stress" / "cells.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DECK", str(cases / "stress" / "stress.sp"))
    return run


@pytest.mark.parametrize("peaks, worst_file", [((1.90, 1.95), "stress_2.raw"), ((1.95, 1.90), "stress.raw")])
def test_stress_worst_over_records(stress_run, capsys, peaks, worst_file):
    stress_record(stress_run / "stress.raw", peaks[0], at=3)
    stress_record(stress_run / "stress_2.raw", peaks[1], at=7)
    code, figures, out, err = call("stress", capsys)
    assert code == 0, err
    assert figures == {"vmax": [pytest.approx(1.95)]}
    at = "3.000" if worst_file == "stress.raw" else "7.000"
    assert f"# worst: xdut.xs1.xm1b g-b 1.9500 V at {at} us in {worst_file}" in out


def test_stress_net_missing_from_record(stress_run, capsys):
    stress_record(stress_run / "stress.raw", 1.9, at=3)
    text = (stress_run / "cells.spice").read_text()
    (stress_run / "cells.spice").write_text(text.replace("gate_cascode mid well", "gate_cascode mid2 well"))
    code, _, out, err = call("stress", capsys)
    assert (code, out) == (1, "")
    assert "xdut.xs1.mid2" in err


def test_stress_unknown_subcircuit(stress_run, capsys):
    stress_record(stress_run / "stress.raw", 1.9, at=3)
    text = (stress_run / "cells.spice").read_text()
    (stress_run / "cells.spice").write_text(text.replace(".SUBCKT Inverter", ".SUBCKT Inverter2"))
    code, _, out, err = call("stress", capsys)
    assert (code, out) == (1, "")
    assert "subcircuit inverter" in err


def test_stress_needs_deck(stress_run, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DECK")
    stress_record(stress_run / "stress.raw", 1.9, at=3)
    code, _, out, err = call("stress", capsys)
    assert (code, out) == (1, "")
    assert "run.sp" in err


def test_stress_reads_simulated_deck(stress_run, cases, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DECK")
    (stress_run / "run.sp").write_text((cases / "stress" / "stress.sp").read_text())
    (stress_run / "halver.spice").write_text((cases / "stress" / "halver.spice").read_text())
    stress_record(stress_run / "stress.raw", 1.9, at=3)
    code, figures, out, err = call("stress", capsys)
    assert code == 0, err
    assert figures == {"vmax": [pytest.approx(1.9)]}


# Failures

def test_missing_raw_file(run, capsys):
    code, _, out, err = call("quiescent", capsys)
    assert (code, out) == (1, "")
    assert "quiescent.raw not found" in err


def test_missing_vector(run, capsys, converter):
    vectors = converter_vectors(converter(IDLE, CURRENTS))
    del vectors["v(ph)"]
    write_raw(run / "quiescent.raw", vectors)
    code, _, out, err = call("quiescent", capsys)
    assert (code, out) == (1, "")
    assert "v(ph)" in err


def test_truncated_second_record(run, capsys, converter):
    vectors = converter_vectors(converter(IDLE, CURRENTS))
    write_raw(run / "quiescent.raw", vectors)
    write_raw(run / "quiescent_2.raw", vectors)
    blob = (run / "quiescent_2.raw").read_bytes()
    (run / "quiescent_2.raw").write_bytes(blob[:-100])
    code, _, out, err = call("quiescent", capsys)
    assert (code, out) == (1, "")
    assert "truncated" in err


def test_unknown_bench(run, capsys):
    assert post.main(["ripple"]) == 2
    assert capsys.readouterr().out == ""


def test_command_line(run, converter):
    record = converter(IDLE, CURRENTS)
    write_raw(run / "quiescent.raw", converter_vectors(record))
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(run), SIGNOFF_SETTLE_US="0.5")

    finished = subprocess.run([sys.executable, "-m", "halver.post", "quiescent"], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stderr
    assert FIGURE.match(finished.stdout.strip())

    (run / "quiescent.raw").unlink()
    finished = subprocess.run([sys.executable, "-m", "halver.post", "quiescent"], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
    assert (finished.returncode, finished.stdout) == (1, "")
    assert "not found" in finished.stderr
