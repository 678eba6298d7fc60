"""Waveform measurement tests"""

import numpy as np
import pytest

from halver import measure
from halver.measure import MeasureError

IDLE = [300, 520, 410, 700, 350, 600]
CURRENTS = [60e-6, 85e-6, 70e-6, 95e-6, 65e-6, 80e-6]
ILOAD = 5e-6
COUT = 1e-9


def regulate(record, settle, iload=ILOAD, cout=COUT):
    return measure.regulation(record.time, record.vout, record.vin, record.ivin,
                              record.phase, record.low, iload, cout, settle)


def expected_efficiency(record, first, last, iload=ILOAD, cout=COUT):
    start, stop = record.edges[first], record.edges[last]
    energy_in = record.vin[0] * record.charges[first:last].sum()
    levels = np.interp([start, stop], *record.corners)
    energy_out = iload * record.vout_integral(start, stop) + 0.5 * cout * (levels[1]**2 - levels[0]**2)
    return 100 * energy_out / energy_in


# SPICE numbers

@pytest.mark.parametrize("text, value", [
    ("5u", 5e-6), ("0.5u", 5e-7), ("10u", 1e-5), ("1meg", 1e6), ("1MEG", 1e6), ("2.2k", 2.2e3),
    ("3m", 3e-3), ("1n", 1e-9), ("4p", 4e-12), ("7f", 7e-15), ("1e-9", 1e-9), ("20", 20.0),
    ("5uA", 5e-6), (" -2.5e3 ", -2.5e3),
])
def test_spice_number(text, value):
    assert measure.parse_spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u5", "five", "1..2", "nan"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(MeasureError):
        measure.parse_spice_number(text)


# Logic edges

def test_logic_edges_interpolate_half_supply():
    time = np.arange(11) * 1.0
    signal = np.array([0, 0, 1, 2, 2, 2, 1.5, 0.5, 0, 0, 0])
    supply = np.full(11, 2.0)
    assert measure.logic_edges(time, signal, supply, rising=True) == pytest.approx([2.0])
    assert measure.logic_edges(time, signal, supply, rising=False) == pytest.approx([6.5])


def test_logic_edges_ignore_ringing_about_threshold():
    time = np.arange(9) * 1.0
    signal = np.array([0, 0.9, 1.1, 0.9, 1.1, 2, 2, 0, 0])
    supply = np.full(9, 2.0)
    assert measure.logic_edges(time, signal, supply, rising=True) == pytest.approx([3.5])
    assert measure.logic_edges(time, signal, supply, rising=False) == pytest.approx([6.5])


# Regulation figures

def test_regulation_known_answer(converter):
    record = converter(IDLE, CURRENTS, drift=0.002)
    settle = 0.5 * (record.edges[0] + record.edges[1])
    figures = regulate(record, settle)
    start, stop = record.edges[1], record.edges[-1]
    lowest, highest = record.vout_range(start, stop)

    assert figures["vout_mean"] == pytest.approx(record.vout_integral(start, stop) / (stop - start), rel=1e-9)
    assert figures["ripple_pp"] == pytest.approx(1e3 * (highest - lowest), rel=1e-9)
    assert figures["efficiency"] == pytest.approx(expected_efficiency(record, 1, len(IDLE)), rel=1e-9)
    assert 50 < figures["efficiency"] < 90


def test_efficiency_counts_output_capacitor_energy(converter):
    record = converter(IDLE, CURRENTS, drift=0.002)
    with_capacitor = regulate(record, 0.0)["efficiency"]
    without_capacitor = regulate(record, 0.0, cout=0.0)["efficiency"]

    # A rising VOUT stores energy in COUT, which counts as output
    assert with_capacitor > without_capacitor * 1.02
    assert with_capacitor == pytest.approx(expected_efficiency(record, 0, len(IDLE)), rel=1e-9)


def test_efficiency_needs_vin_delivering_power(converter):
    record = converter(IDLE, CURRENTS)
    record.ivin = -record.ivin
    with pytest.raises(MeasureError):
        regulate(record, 0.0)


@pytest.mark.parametrize("lead_phase", ["A", "B"])
@pytest.mark.parametrize("settle_phase", ["A", "B"])
def test_window_start_phase_does_not_matter(converter, lead_phase, settle_phase):
    idle = [400] * 6
    currents = [75e-6] * 6
    record = converter(idle, currents, lead_phase=lead_phase)

    # Start the settling time inside phase A or phase B of the second cycle
    offset = 20 if settle_phase == "A" else 200
    settle = record.edges[1] + offset * 10e-9
    figures = regulate(record, settle)
    iq = measure.quiescent_current(record.time, record.vout, record.ivin, record.phase, record.low, settle)

    cycle = record.edges[1] - record.edges[0]
    per_cycle_out = ILOAD * record.vout_integral(record.edges[2], record.edges[3])
    assert figures["efficiency"] == pytest.approx(100 * per_cycle_out / (3.3 * record.charges[0]), rel=1e-9)
    assert iq == pytest.approx(1e9 * record.charges[0] / cycle, rel=1e-9)


def test_changes_per_decision(converter):
    record = converter(IDLE, CURRENTS)
    figures = regulate(record, record.edges[1])
    cycles = len(IDLE) - 1
    assert (figures["changes"], figures["decisions"]) == (2 * cycles, 2 * cycles)
    assert figures["changes_per_decision"] == 1.0


def test_decision_counted_at_its_rising_edge(converter):
    record = converter(IDLE, CURRENTS)

    # Stretch the last low pulse of the window past the closing B-to-A transition
    last = int(record.edges[-1] / 10e-9)
    record.low[last - 4: last + 20] = record.vout[last - 4: last + 20]
    figures = regulate(record, record.edges[1])
    assert figures["decisions"] == 2 * (len(IDLE) - 1)


def test_changes_per_decision_finds_double_toggle(converter):
    record = converter(IDLE, CURRENTS, double_toggle=True)
    figures = regulate(record, record.edges[1])
    cycles = len(IDLE) - 1
    assert (figures["changes"], figures["decisions"]) == (2 * cycles, cycles)
    assert figures["changes_per_decision"] == 2.0


def test_window_needs_whole_cycles(converter):
    record = converter(IDLE, CURRENTS)
    window = measure.cycle_window(record.time, record.phase, record.vout, record.low, record.edges[-3],
                                  first_strobe=1e-6, strobe=0.5e-6)
    assert window.cycles == 2
    assert regulate(record, record.edges[-2])["changes"] == 2
    with pytest.raises(MeasureError, match="0 whole cycles"):
        regulate(record, record.edges[-1])
    with pytest.raises(MeasureError, match="no phase change"):
        measure.quiescent_current(record.time, record.vout, record.ivin, record.phase, record.low,
                                  record.edges[-1] + 1e-9)


@pytest.mark.parametrize("lead, first_edge", [(105, 1), (200, 0)])
def test_window_starts_at_first_steady_change(converter, lead, first_edge):
    record = converter(IDLE, CURRENTS, lead=lead)

    # A first decision at the first strobe may have found VOUT below the trip point from the start
    figures = regulate(record, 0.0)
    start, stop = record.edges[first_edge], record.edges[-1]
    assert figures["cycles"] == len(IDLE) - first_edge
    assert figures["vout_mean"] == pytest.approx(record.vout_integral(start, stop) / (stop - start), rel=1e-9)


def test_window_needs_a_steady_decision(converter):
    record = converter(IDLE, CURRENTS)
    with pytest.raises(MeasureError, match="after a high one"):
        measure.regulation(record.time, record.vout, record.vin, record.ivin, record.phase, record.low,
                           ILOAD, COUT, strobe=20e-6)


# Efficiency outside 0 to 100 % is a broken record, never a figure
@pytest.mark.parametrize("iload, message", [(-5e-6, "take -"), (5e-3, "more than the")])
def test_efficiency_out_of_range_fails(converter, iload, message):
    record = converter(IDLE, CURRENTS)
    with pytest.raises(MeasureError, match=message):
        regulate(record, 0.0, iload=iload)


def test_window_needs_live_vout(converter):
    record = converter(IDLE, CURRENTS, vout_start=0.4)
    with pytest.raises(MeasureError, match="VOUT falls"):
        regulate(record, 0.0)


# A cycle marker spanning several phase cycles, as the phase-2 switch phase does in 3:2

def every_other_cycle(record, first):
    """A pulse after every second B-to-A transition from cycle first on."""
    marker = np.zeros(record.time.size)
    for edge in record.edges[first::2]:
        start = int(edge / 10e-9) + 1
        marker[start: start + 5] = record.vout[start: start + 5]
    return marker


@pytest.mark.parametrize("first", [0, 1])
def test_cycle_marker_sets_the_window(converter, first):
    record = converter(IDLE, CURRENTS, drift=0.002)
    marker = every_other_cycle(record, first)
    figures = measure.regulation(record.time, record.vout, record.vin, record.ivin, record.phase,
                                 record.low, ILOAD, COUT, 0.0, cycle=marker)

    # Whole marker cycles only, while PH still counts every change in them
    marked = list(range(first, len(IDLE) + 1, 2))
    start, stop = marked[0], marked[-1]
    assert figures["cycles"] == len(marked) - 1
    assert figures["changes"] == 2 * (stop - start)
    assert figures["efficiency"] == pytest.approx(expected_efficiency(record, start, stop), rel=1e-9)
    window = (record.edges[start], record.edges[stop])
    assert figures["vout_mean"] == pytest.approx(
        record.vout_integral(*window) / (window[1] - window[0]), rel=1e-9)


def test_cycle_marker_must_follow_a_decision(converter):
    record = converter(IDLE, CURRENTS)
    marker = np.roll(every_other_cycle(record, 0), 100)
    with pytest.raises(MeasureError, match="no phase change"):
        measure.regulation(record.time, record.vout, record.vin, record.ivin, record.phase,
                           record.low, ILOAD, COUT, 0.0, cycle=marker)


# Ratio changes

@pytest.mark.parametrize("after, count", [(0.5e-6, 3), (2.5e-6, 2), (6.5e-6, 0)])
def test_level_changes_after(after, count):
    time = np.arange(0, 8e-6, 10e-9)
    supply = np.full(time.size, 1.3)
    level = np.where((time > 1e-6) & (time < 3e-6) | (time > 5e-6), 1.3, 0.0)
    assert measure.level_changes(time, level, supply, after) == count


def test_level_changes_outside_record():
    time = np.arange(0, 8e-6, 10e-9)
    supply = np.full(time.size, 1.3)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.level_changes(time, supply, supply, 9e-6)


# Quiescent current

def test_quiescent_current_known_answer(converter):
    record = converter(IDLE, CURRENTS)
    iq = measure.quiescent_current(record.time, record.vout, record.ivin, record.phase, record.low, record.edges[2])
    expected = record.charges[2:].sum() / (record.edges[-1] - record.edges[2])
    assert iq == pytest.approx(1e9 * expected, rel=1e-9)
    assert iq > 0


# Start-up settling

def startup_wave(peak, trough, end=300e-6):
    """VOUT ramp to peak at 40 us, swing to trough at 60 us, settle to 1.30 V at 80 us."""
    time = np.linspace(0, end, 30001)
    vout = np.interp(time, [0, 40e-6, 60e-6, 80e-6, end], [0, peak, trough, 1.30, 1.30])
    return time, vout


def test_settle_after_overshoot():
    time, vout = startup_wave(peak=1.40, trough=1.30)
    assert measure.settle_time(time, vout, ramp_start=0.0) == pytest.approx(40e-6 + 20e-6 * 0.04 / 0.10, rel=1e-6)


def test_settle_after_undershoot():
    time, vout = startup_wave(peak=1.30, trough=1.20)
    assert measure.settle_time(time, vout, ramp_start=5e-6) == pytest.approx(60e-6 + 20e-6 * 0.4 - 5e-6, rel=1e-6)


def test_settle_fails_outside_at_end():
    time, vout = startup_wave(peak=1.40, trough=1.30)
    vout[-1] = 1.37
    with pytest.raises(MeasureError, match="end of the record"):
        measure.settle_time(time, vout, ramp_start=0.0)


def test_settle_fails_too_close_to_end():
    time, vout = startup_wave(peak=1.40, trough=1.30, end=90e-6)
    with pytest.raises(MeasureError, match="less than 50 us"):
        measure.settle_time(time, vout, ramp_start=0.0)


def test_settle_fails_without_startup():
    time = np.linspace(0, 200e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.full(101, 1.3), ramp_start=0.0)


# Device stress

def stress_case(first_peak, second_peak):
    time = np.arange(5) * 1e-6
    voltages = {
        "vin": np.full(5, 3.6),
        "a": np.array([3.6, 3.6, 3.6 - first_peak, 3.6, 3.6]),
        "b": np.array([0.0, 0.0, 0.0, second_peak, 0.0]),
    }
    devices = [
        ("xone", {"d": "a", "g": "vin", "s": "vin", "b": "vin"}),
        ("xtwo", {"d": "b", "g": "0", "s": "0", "b": "0"}),
    ]
    return time, devices, voltages


@pytest.mark.parametrize("first_peak, second_peak, device, pair, at", [
    (1.9, 1.5, "xone", "d-g", 2e-6),
    (1.5, 1.9, "xtwo", "d-g", 3e-6),
    (0.5, -1.95, "xtwo", "d-g", 3e-6),
])
def test_worst_stress_picks_largest(first_peak, second_peak, device, pair, at):
    time, devices, voltages = stress_case(first_peak, second_peak)
    worst = measure.worst_stress(time, devices, voltages)
    assert worst.volts == pytest.approx(max(first_peak, abs(second_peak)))
    assert (worst.device, worst.pair, worst.time) == (device, pair, at)


def test_worst_stress_sees_body_and_source():
    time = np.arange(3) * 1e-6
    voltages = {"x": np.array([0.0, 0.0, 0.0]), "y": np.array([0.0, 2.1, 0.0]), "w": np.zeros(3)}
    devices = [("xm", {"d": "x", "g": "x", "s": "y", "b": "w"})]
    worst = measure.worst_stress(time, devices, voltages)
    assert (worst.volts, worst.pair, worst.time) == (pytest.approx(2.1), "d-s", 1e-6)


def test_worst_stress_fails_on_missing_net():
    time, devices, voltages = stress_case(1.0, 1.0)
    del voltages["a"]
    with pytest.raises(MeasureError, match="net a"):
        measure.worst_stress(time, devices, voltages)


@pytest.mark.parametrize("order", [(1.97, 1.99), (1.99, 1.97)])
def test_worst_of_records(order):
    stresses = [measure.Stress(volts, "xm", "d-g", 0.0, f"stress_{index}.raw")
                for index, volts in enumerate(order, 1)]
    worst = measure.worst_of(stresses)
    assert worst.volts == 1.99
    assert worst.record == f"stress_{order.index(1.99) + 1}.raw"


# Low decisions above the trip point

def decision_record(levels):
    """VOUT steps through levels, with one low pulse in the middle of each step."""
    time = np.arange(0, len(levels) * 1e-6, 10e-9)
    step = (time // 1e-6).astype(int)
    vout = np.asarray(levels)[step]
    low = np.where((time % 1e-6 > 0.4e-6) & (time % 1e-6 < 0.45e-6), vout, 0.0)
    return time, vout, low


@pytest.mark.parametrize("levels, count", [
    ([1.30, 1.33, 1.29, 1.30], 1),
    ([1.33, 1.30, 1.29, 1.30], 1),
    ([1.30, 1.29, 1.30, 1.33], 1),
    ([1.326, 1.33, 1.29, 1.324], 2),
])
def test_suspect_decisions(levels, count):
    time, vout, low = decision_record(levels)
    assert measure.suspect_decisions(time, vout, low, 1.325) == count


def test_suspect_decisions_garbled_record():
    time, vout, low = decision_record([1.30, 1.30, 1.30])
    vout[150:] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        measure.suspect_decisions(time, vout, low, 1.325)


# VIN sense decisions

def sense_record():
    """Strobes every 0.5 us, a request at the strobes from 2 us and 6 us on, SENSE high from 4 us."""
    time = np.arange(0, 10e-6, 5e-9)
    supply = np.full(time.size, 1.3)
    phase = np.mod(time, 0.5e-6)
    strobe = np.where((phase > 0.1e-6) & (phase < 0.13e-6), 1.3, 0.0)
    request = np.where(((time > 1.9e-6) & (time < 2.2e-6)) | (time > 5.9e-6), 1.3, 0.0)
    up = np.where(time > 5e-6, 1.3, 0.0)
    sense = np.where((time > 4e-6) & (time < 7e-6), 1.3, 0.0)
    return time, strobe, request, up, sense, supply


def test_sense_samples_at_requested_strobe_ends():
    samples = measure.sense_samples(*sense_record())
    times = [sample.time for sample in samples]
    assert times[0] == pytest.approx(2.13e-6, abs=3e-9)
    assert len(samples) == 1 + 8
    assert [(sample.up, sample.below) for sample in samples[:3]] == [(False, False), (True, True), (True, True)]
    assert samples[-1].below is False


@pytest.mark.parametrize("change, down, expected", [(9.9e-6, False, 9.63e-6), (6.9e-6, True, None)])
def test_deciding_sense(change, down, expected):
    samples = measure.sense_samples(*sense_record())
    if expected is None:
        with pytest.raises(MeasureError, match="below V_dn"):
            measure.deciding_sense(samples, change, down)
    else:
        assert measure.deciding_sense(samples, change, down).time == pytest.approx(expected, abs=3e-9)


def test_sense_samples_garbled():
    time, strobe, request, up, sense, supply = sense_record()
    sense[100] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        measure.sense_samples(time, strobe, request, up, sense, supply)
