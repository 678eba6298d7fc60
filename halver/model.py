"""Behavioural model of the halver converter"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, fields

from scipy import optimize


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units, as the model bench measures them.

    Energies and charges per phase change were taken with VOUT at vout_test and VIN at
    vin_test. The comparator offset is VREF at the trip point minus VOUT.
    """

    # power stage
    cfly: float
    bottom_fraction: float
    r_s1: float
    r_s2: float
    r_s3: float
    r_s4: float

    # each phase change
    gate_drive_energy: float
    vin_charge_per_change: float
    nonoverlap_energy: float
    toggle_energy: float

    # each strobe
    edge_energy: float
    decision_energy_high: float
    decision_energy_low: float

    # static currents
    bias_current: float
    vin_leakage: float
    precharge_vin_current: float
    precharge_vout_current: float
    nonoverlap_idle_current: float
    vref_load: float

    # comparator
    offset: float
    decision_delay: float

    # noise, estimates from .noise
    comparator_noise: float
    vref_noise: float

    # conditions of the block testbenches
    vout_test: float = 1.30
    vin_test: float = 3.30

    @classmethod
    def from_dict(cls, values):
        """Parameters from a mapping, refusing missing, unknown and non-numeric entries."""
        if not isinstance(values, dict):
            raise ModelError(f"parameters must be a mapping, not {type(values).__name__}")
        names = {field.name for field in fields(cls)}
        required = {field.name for field in fields(cls) if field.default is MISSING}
        missing = sorted(required - set(values))
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        numbers = {}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"parameter {name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value}")
            numbers[name] = float(value)
        parameters = cls(**numbers)
        parameters.check()
        return parameters

    def check(self):
        positive = ("cfly", "r_s1", "r_s2", "r_s3", "r_s4", "vout_test", "vin_test")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be above zero, not {getattr(self, name)}")
        for field in fields(self):
            value = getattr(self, field.name)
            if not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value}")
        if not 0 <= self.bottom_fraction < 1:
            raise ModelError(f"bottom_fraction {self.bottom_fraction} lies outside 0 to 1")
        for name in ("decision_delay", "comparator_noise", "vref_noise"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative")

    def to_json(self):
        return json.dumps(asdict(self), indent=2, sort_keys=True)


def load_parameters(path):
    """Parameters from a JSON file that the model bench wrote."""
    try:
        with open(path, encoding="utf-8") as handle:
            values = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return Parameters.from_dict(values)


@dataclass(frozen=True)
class Conditions:
    """The testbench around the converter."""

    vref: float = 1.30
    vref_resistance: float = 100e3
    cout: float = 1e-9
    clock: float = 1e6

    @property
    def strobe_rate(self):
        return 2 * self.clock


@dataclass(frozen=True)
class Point:
    vin: float
    load: float
    regulated: bool
    vout_mean: float
    regulation_error: float
    ripple: float
    efficiency: float
    change_rate: float
    vin_current: float
    output_noise: float


# Output impedance of the 2:1 series-parallel stage
# Each switch carries half the output charge, so both limits take a multiplier of 1/4.

def slow_switching_impedance(capacitance, frequency):
    """1/(4 C f), with f the rate of whole cycles (two phase changes)."""
    return 1.0 / (4.0 * capacitance * frequency)


def fast_switching_impedance(r_s1, r_s2, r_s3, r_s4):
    """Half the sum of the four on-resistances, each phase lasting half the cycle."""
    return 0.5 * (r_s1 + r_s2 + r_s3 + r_s4)


def output_impedance(capacitance, frequency, resistances):
    return math.hypot(slow_switching_impedance(capacitance, frequency),
                      fast_switching_impedance(*resistances))


def packet_step(vin, vout, cfly, cout):
    """VOUT step of one charge packet, (VIN - 2 VOUT) Cfly/(Cfly + Cout)."""
    return (vin - 2.0 * vout) * cfly / (cfly + cout)


class Converter:
    def __init__(self, parameters, conditions=Conditions()):
        parameters.check()
        self.p = parameters
        self.c = conditions

    # Charges and currents at one VOUT

    def packet_charge(self, vin, vout):
        return packet_step(vin, vout, self.p.cfly, self.c.cout) * self.c.cout

    def change_energy(self, vout):
        """Energy from VOUT per phase change: gate drive, non-overlap, toggle, decision, bottom plate."""
        p = self.p
        scale = (vout / p.vout_test) ** 2
        switching = (p.gate_drive_energy + p.nonoverlap_energy + p.toggle_energy
                     + p.decision_energy_low - p.decision_energy_high)
        bottom_plate = 0.5 * p.bottom_fraction * p.cfly * vout ** 2
        return switching * scale + bottom_plate

    def vout_static_current(self, vout):
        """Current from VOUT that flows whatever the load: strobes, decisions, idle logic, precharge."""
        p = self.p
        scale = (vout / p.vout_test) ** 2
        strobes = (p.edge_energy + p.decision_energy_high) * scale * self.c.strobe_rate / vout
        return strobes + p.nonoverlap_idle_current + p.precharge_vout_current

    def vin_static_current(self):
        p = self.p
        return p.bias_current + p.vin_leakage + p.precharge_vin_current

    def vin_overhead(self, vin, vout):
        """Charge from VIN per phase change beyond the packet, scaled as a top-plate charge."""
        p = self.p
        return p.vin_charge_per_change * (vin - vout) / (p.vin_test - p.vout_test)

    def net_charge(self, vin, vout):
        """Charge that each phase change leaves on VOUT."""
        return self.packet_charge(vin, vout) - self.change_energy(vout) / vout

    def trip_point(self):
        return self.c.vref - self.p.vref_load * self.c.vref_resistance - self.p.offset

    def fastest_impedance(self):
        p = self.p
        series = p.cfly * self.c.cout / (p.cfly + self.c.cout)
        return output_impedance(series, self.c.strobe_rate / 2, (p.r_s1, p.r_s2, p.r_s3, p.r_s4))

    # Operating point

    def solve(self, vin, load):
        """Steady state at one VIN and load current."""
        if vin <= 0 or load < 0:
            raise ModelError(f"VIN {vin} V and load {load} A are outside the model")
        trip = self.trip_point()
        rate = self.c.strobe_rate

        # Regulated: one packet for each low decision, as many as the load needs
        # VOUT crosses the trip point at random within a strobe interval, so on average it has
        # drooped for half an interval and the decision delay when the packet lands.
        demand = load + self.vout_static_current(trip)
        vout_low = trip - demand * (0.5 / rate + self.p.decision_delay) / self.c.cout
        net = self.net_charge(vin, vout_low)
        if net > 0 and demand / net <= rate:
            changes = demand / net
            step = net / self.c.cout
            vout_mean = vout_low + 0.5 * step
            # A packet lands up to one strobe interval late while strobes between packets decide
            # high, which stops once every strobe changes the phase.
            ripple = step + demand / (rate * self.c.cout) * (1 - changes / rate)
            return self._point(vin, load, True, vout_mean, vout_low, ripple, changes)

        # Unregulated: a phase change at every strobe, VOUT set by the output impedance
        # The impedance sets VOUT where the packets land, and the mean lies half a step above.
        impedance = self.fastest_impedance()

        def balance(vout):
            overhead = rate * self.change_energy(vout) / vout
            return vin / 2 - impedance * (load + self.vout_static_current(vout) + overhead) - vout

        low, high = 0.05, trip
        if balance(low) <= 0:
            raise ModelError(f"VOUT collapses at VIN {vin} V and {load * 1e6:.3g} uA")
        vout = optimize.brentq(balance, low, high, xtol=1e-9) if balance(high) < 0 else high
        step = max(self.net_charge(vin, vout), 0.0) / self.c.cout
        return self._point(vin, load, False, vout + 0.5 * step, vout, step, rate)

    def _point(self, vin, load, regulated, vout_mean, vout_packet, ripple, changes):
        # VIN gives one packet every whole cycle, so half a packet per phase change
        per_change = 0.5 * self.packet_charge(vin, vout_packet) + self.vin_overhead(vin, vout_packet)
        vin_current = changes * per_change + self.vin_static_current()
        efficiency = 100.0 * vout_mean * load / (vin * vin_current) if load > 0 else 0.0
        noise = math.hypot(self.p.comparator_noise, self.p.vref_noise)
        return Point(vin, load, regulated, vout_mean, vout_mean - self.c.vref, ripple, efficiency,
                     changes, vin_current, noise)

    def sweep(self, vin, loads):
        return [self.solve(vin, load) for load in loads]

    def largest_load(self, vin, upper=1e-3):
        """Highest load that is still regulated at this VIN, found by bisection."""

        def regulated(load):
            try:
                return self.solve(vin, load).regulated
            except ModelError:
                return False

        if not regulated(0.0):
            return 0.0
        if regulated(upper):
            return upper
        low, high = 0.0, upper
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if regulated(middle) else (low, middle)
        return low
