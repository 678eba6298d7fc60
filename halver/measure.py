"""Waveform measurements for the halver benches"""

import re
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

STRESS_PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))


def parse_spice_number(text):
    """Read a SPICE number such as 5u, 1.2meg or 1e-9 (trailing unit letters are ignored)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?([a-z]*)\s*",
                         str(text).lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def logic_edges(time, signal, supply, rising):
    """Times where a logic signal between 0 and its supply crosses half the supply.

    An edge counts only once the signal has passed 30 % and 70 % of the supply, so
    that ringing about the threshold is not taken for a pair of edges.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    supply = np.asarray(supply, dtype=float)

    # Classify samples with hysteresis
    code = np.full(signal.shape, -1)
    code[(signal < 0.3 * supply) & (supply > 0)] = 0
    code[(signal > 0.7 * supply) & (supply > 0)] = 1
    known = np.where(code >= 0, np.arange(code.size), 0)
    np.maximum.accumulate(known, out=known)
    state = code[known]

    # Find the changes of state
    before, after = (0, 1) if rising else (1, 0)
    changes = np.flatnonzero((state[:-1] == before) & (state[1:] == after)) + 1
    if changes.size == 0:
        return np.empty(0)

    # Interpolate the half-supply crossing before each change
    offset = signal - 0.5 * supply
    far_side = np.flatnonzero(offset < 0 if rising else offset > 0)
    last = far_side[np.searchsorted(far_side, changes) - 1]
    fraction = offset[last] / (offset[last] - offset[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def clip(time, values, start, stop):
    """Samples between start and stop, with interpolated end points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    ends = np.interp([start, stop], time, values)
    clipped_values = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return clipped_time, clipped_values


def integral(time, values, start, stop):
    clipped_time, clipped_values = clip(time, values, start, stop)
    return float(np.sum(0.5 * (clipped_values[1:] + clipped_values[:-1]) * np.diff(clipped_time)))


@dataclass
class Window:
    start: float
    stop: float
    cycles: int

    @property
    def length(self):
        return self.stop - self.start


def steady_decisions(decisions, first_strobe, strobe):
    """Low decisions that follow a strobe which decided high.

    VOUT has then come down to the comparator's own trip point, as it does in steady
    operation, whatever state the record started in. A strobe before the first one
    is assumed to have decided low.
    """
    previous = np.concatenate(([first_strobe - strobe], decisions[:-1]))
    return decisions[decisions - previous > 1.5 * strobe]


def cycle_window(time, phase, vout, low, settle, first_strobe, strobe, min_cycles=1):
    """Window over whole cycles, between like phase changes from the first steady one on.

    The first phase change counted is the first one at or after settle that a steady
    low decision made, within one strobe interval of that decision.
    """
    rising = logic_edges(time, phase, vout, rising=True)
    falling = logic_edges(time, phase, vout, rising=False)
    decisions = logic_edges(time, low, vout, rising=True)

    # Find the phase change that the first steady decision made
    start = None
    for decided in steady_decisions(decisions, first_strobe, strobe):
        following = [edges[edges > decided] for edges in (rising, falling)]
        following = sorted((edges for edges in following if edges.size and edges[0] - decided <= strobe),
                           key=lambda edges: edges[0])
        if following and following[0][0] >= settle:
            start = following[0]
            break
    if start is None:
        raise MeasureError(f"no phase change from {settle * 1e6:g} us on follows a low decision "
                           f"after a high one")

    # Take whole cycles between like phase changes
    cycles = start.size - 1
    if cycles < min_cycles:
        raise MeasureError(f"{cycles} whole cycles after the first steady phase change at "
                           f"{start[0] * 1e6:.3f} us, at least {min_cycles} are needed")
    window = Window(float(start[0]), float(start[-1]), cycles)

    # Require live logic in the window
    _, supply = clip(time, vout, window.start, window.stop)
    if supply.min() < 0.5:
        raise MeasureError(f"VOUT falls to {supply.min():.3f} V in the window")
    return window


def count_in(times, window):
    return int(np.count_nonzero((times > window.start) & (times <= window.stop)))


def suspect_decisions(time, vout, low, threshold):
    """Low decisions taken while VOUT stood above threshold."""
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(low))):
        raise MeasureError("VOUT or LOW is not a number in the record")
    decisions = logic_edges(time, low, vout, rising=True)
    return int(np.count_nonzero(np.interp(decisions, time, vout) > threshold))


def regulation(time, vout, vin, ivin, phase, low, iload, cout, settle=0.0,
               first_strobe=1e-6, strobe=0.5e-6, suspect_above=1.325, cycle=None):
    """Mean, ripple, efficiency and phase changes per low decision over the cycle window.

    The window spans whole cycles of the cycle signal, which is PH itself in 2:1. A 3:2 cycle
    takes three phase changes, so there a signal that rises once a cycle (the phase-2 switch
    phase) marks it, and PH still counts the changes.
    """
    cycle = phase if cycle is None else cycle
    time, vout, vin, ivin, phase, low, cycle = (np.asarray(wave, dtype=float)
                                                for wave in (time, vout, vin, ivin, phase, low, cycle))
    if not all(np.all(np.isfinite(wave)) for wave in (time, vout, vin, ivin, phase, low, cycle)):
        raise MeasureError("the record holds a sample that is not a number")
    window = cycle_window(time, cycle, vout, low, settle, first_strobe, strobe)
    _, vout_clipped = clip(time, vout, window.start, window.stop)

    # Add up energy in and out
    energy_in = integral(time, vin * -ivin, window.start, window.stop)
    if energy_in <= 0:
        raise MeasureError(f"VIN delivers {energy_in:g} J in the window")
    vout_start, vout_stop = vout_clipped[0], vout_clipped[-1]
    energy_out = (iload * integral(time, vout, window.start, window.stop)
                  + 0.5 * cout * (vout_stop**2 - vout_start**2))
    if energy_out <= 0:
        raise MeasureError(f"the load and Cout take {energy_out:g} J in the window")
    if energy_out > energy_in:
        raise MeasureError(f"the load and Cout take {energy_out:g} J, more than the {energy_in:g} J from VIN")

    # Count phase changes and low decisions
    changes = (count_in(logic_edges(time, phase, vout, rising=True), window)
               + count_in(logic_edges(time, phase, vout, rising=False), window))
    decisions = count_in(logic_edges(time, low, vout, rising=True), window)
    if decisions == 0:
        raise MeasureError("no low decision in the window")

    return {
        "vout_mean": integral(time, vout, window.start, window.stop) / window.length,
        "ripple_pp": 1e3 * float(vout_clipped.max() - vout_clipped.min()),
        "efficiency": 100.0 * energy_out / energy_in,
        "changes_per_decision": changes / decisions,
        "changes": changes,
        "decisions": decisions,
        "suspect_decisions": suspect_decisions(time, vout, low, suspect_above),
        "cycles": window.cycles,
    }


def level_changes(time, signal, vout, after):
    """Changes of a logic level, either way, after a given time."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"{after * 1e6:g} us is outside the record")
    edges = np.concatenate((logic_edges(time, signal, vout, rising=True),
                            logic_edges(time, signal, vout, rising=False)))
    return int(np.count_nonzero(edges > after))


@dataclass
class SenseSample:
    time: float
    up: bool
    below: bool


def sense_samples(time, strobe, request, up, sense, vout):
    """VIN sense decisions as the logic samples them, at each falling edge of its clock that carried a request."""
    time, strobe, request, up, sense, vout = (np.asarray(wave, dtype=float)
                                              for wave in (time, strobe, request, up, sense, vout))
    if not all(np.all(np.isfinite(wave)) for wave in (strobe, request, up, sense, vout)):
        raise MeasureError("a sense vector holds a sample that is not a number")
    ends = logic_edges(time, strobe, vout, rising=False)
    supply = np.interp(ends, time, vout)
    levels = [np.interp(ends, time, wave) > 0.5 * supply for wave in (request, up, sense)]
    return [SenseSample(float(at), bool(is_up), bool(below))
            for at, asked, is_up, below in zip(ends, *levels) if asked]


def deciding_sense(samples, change, down):
    """The last sense sample before a ratio change that asked for it.

    Going down (2:1 to 3:2) needs VIN found below V_dn, going up VIN found above V_up.
    """
    wanted = [sample for sample in samples if sample.time < change
              and sample.up != down and sample.below == down]
    if not wanted:
        direction = "below V_dn" if down else "above V_up"
        raise MeasureError(f"no sense decision found VIN {direction} before the ratio change at "
                           f"{change * 1e6:.3f} us")
    return wanted[-1]


def first_discharge_32(time, vout, ready, bottom_21, phase_2, live=0.6):
    """1 if the first discharge after READY is a 3:2 phase 2, 0 if it is a 2:1 phase B.

    Edges while VOUT is below live are the drivers' noise at power-up, not logic.
    """
    starts = logic_edges(time, ready, vout, rising=True)
    starts = starts[np.interp(starts, time, vout) > live]
    if not starts.size:
        raise MeasureError("READY never rises in the record")
    firsts = []
    for wave in (bottom_21, phase_2):
        edges = logic_edges(time, wave, vout, rising=True)
        edges = edges[edges > starts[0]]
        firsts.append(edges[0] if edges.size else np.inf)
    if not np.isfinite(min(firsts)):
        raise MeasureError("no discharge follows READY in the record")
    return int(firsts[1] < firsts[0])


def quiescent_current(time, vout, ivin, phase, low, settle=0.0, first_strobe=1e-6, strobe=0.5e-6):
    """Mean current delivered by VIN over the cycle window, in nA."""
    window = cycle_window(time, phase, vout, low, settle, first_strobe, strobe)
    charge = integral(time, -np.asarray(ivin, dtype=float), window.start, window.stop)
    return 1e9 * charge / window.length


def settle_time(time, vout, ramp_start, low=1.24, high=1.36, hold=50e-6):
    """Time from ramp_start after which vout stays within low..high to the end of the record."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    inside = (vout >= low) & (vout <= high)
    if not inside[-1]:
        raise MeasureError(f"VOUT is {vout[-1]:.3f} V at the end of the record")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        raise MeasureError("VOUT is inside the window from the first sample, so no start-up is recorded")

    # Interpolate the last entry into the window
    last = outside[-1]
    bound = high if vout[last] > high else low
    fraction = (bound - vout[last]) / (vout[last + 1] - vout[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - entry < hold:
        raise MeasureError(f"VOUT settles {(time[-1] - entry) * 1e6:.1f} us before the end of the record, "
                           f"less than {hold * 1e6:g} us")
    return entry - ramp_start


@dataclass
class Stress:
    volts: float
    device: str
    pair: str
    time: float
    record: str = ""


def worst_stress(time, devices, voltages, record=""):
    """Largest voltage between two terminals of any device.

    devices holds (name, terminals) with terminals mapping d, g, s and b to nets,
    and voltages maps each net other than ground (0) to its waveform.
    """
    if not devices:
        raise MeasureError("no device to check")
    time = np.asarray(time, dtype=float)
    ground = np.zeros(time.size)
    worst = None
    seen = {}

    for name, terminals in devices:
        for first, second in STRESS_PAIRS:
            nets = (terminals[first], terminals[second])
            if nets[0] == nets[1]:
                continue

            # Reuse pairs of nets shared by several devices
            key = tuple(sorted(nets))
            if key not in seen:
                waves = []
                for net in key:
                    if net == "0":
                        waves.append(ground)
                    elif net in voltages:
                        waves.append(np.asarray(voltages[net], dtype=float))
                    else:
                        raise MeasureError(f"no voltage for net {net} of {name}")
                difference = np.abs(waves[0] - waves[1])
                index = int(np.argmax(difference))
                seen[key] = (float(difference[index]), float(time[index]))

            volts, at = seen[key]
            if worst is None or volts > worst.volts:
                worst = Stress(volts, name, f"{first}-{second}", at, record)

    if worst is None:
        raise MeasureError("every device has all four terminals on one net")
    if not np.isfinite(worst.volts):
        raise MeasureError(f"stress on {worst.device} is not a number")
    return worst


def worst_of(stresses):
    """The largest of several stress results, the first one on a tie."""
    if not stresses:
        raise MeasureError("no stress result")
    worst = stresses[0]
    for stress in stresses[1:]:
        if stress.volts > worst.volts:
            worst = stress
    return worst
