"""Shared waveform builders for the measurement tests"""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
STEP = 10e-9


@dataclass
class ConverterRecord:
    time: np.ndarray
    vout: np.ndarray
    vin: np.ndarray
    ivin: np.ndarray
    phase: np.ndarray
    low: np.ndarray
    edges: np.ndarray
    charges: np.ndarray
    corners: tuple

    def vout_integral(self, start, stop):
        """Exact integral of the piecewise-linear VOUT from its corner points."""
        corner_time, corner_volts = self.corners
        inside = (corner_time > start) & (corner_time < stop)
        points = np.concatenate(([start], corner_time[inside], [stop]))
        values = np.interp(points, corner_time, corner_volts)
        return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))

    def vout_range(self, start, stop):
        corner_time, corner_volts = self.corners
        inside = (corner_time > start) & (corner_time < stop)
        values = np.concatenate((np.interp([start, stop], corner_time, corner_volts), corner_volts[inside]))
        return float(values.min()), float(values.max())


def build_converter(idle, currents, lead_phase="B", lead=200, phase_a=50, pulse=20,
                    rise=0.010, drift=0.0, vin=3.3, vout_start=1.30, double_toggle=False):
    """PFM converter record with one VIN charge pulse in each phase A.

    Cycle k starts at a B-to-A transition, stays in phase A for phase_a steps and
    then idles in phase B for idle[k] steps. VOUT is held flat for ten steps on
    each side of every B-to-A transition, so the transition falls exactly half a
    step after its sample. The record may begin in either phase.
    """
    cycles = len(idle)
    starts = [lead - 1]
    for length in idle:
        starts.append(starts[-1] + phase_a + length)
    size = starts[-1] + 1 + phase_a
    index = np.arange(size)

    # Lay out VOUT corners and VIN current
    levels = vout_start + drift * np.arange(cycles + 1)
    corner_index = [0]
    corner_volts = [levels[0]]
    current = np.zeros(size)
    if lead_phase == "A":
        current[: lead // 4] = -currents[0]
    for k in range(cycles):
        n = starts[k]
        corner_index += [n - 10, n + 12, n + 14 + pulse]
        corner_volts += [levels[k], levels[k], levels[k] + rise]
        current[n + 13: n + 14 + pulse] = -currents[k]
    corner_index += [starts[-1] - 10, size - 1]
    corner_volts += [levels[-1], levels[-1]]
    vout = np.interp(index, corner_index, corner_volts)

    # Mark phase B samples
    in_b = np.zeros(size, dtype=bool)
    if lead_phase == "B":
        in_b[: lead] = True
    else:
        in_b[lead // 2: lead] = True
    for k in range(cycles):
        in_b[starts[k] + phase_a + 1: starts[k + 1] + 1] = True
    phase = np.where(in_b, vout, 0.0)

    # Place low decisions just ahead of the phase changes
    low = np.zeros(size)
    changes = np.flatnonzero(in_b[1:] != in_b[:-1])
    decided = changes[::2] if double_toggle else changes
    for n in decided:
        low[n - 4: n - 1] = vout[n - 4: n - 1]

    time = index * STEP
    edges = (np.array(starts) + 0.5) * STEP
    charges = np.array(currents) * (pulse + 1) * STEP
    return ConverterRecord(time, vout, np.full(size, vin), current, phase, low, edges, charges,
                           (np.array(corner_index) * STEP, np.array(corner_volts)))


@pytest.fixture
def converter():
    return build_converter


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def ngspice_records(tmp_path_factory):
    """Raw files that ngspice writes from tests/cases/rc.sp, made afresh for each test run."""
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(CASES / "rc.sp", folder)
    print(f"running ngspice -b rc.sp in {folder}")
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or not (folder / "rc.raw").exists():
        pytest.fail(f"ngspice could not make the raw test files: {result.stderr[-500:]}")
    return folder
