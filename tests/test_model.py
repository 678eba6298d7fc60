"""Known answers of the converter model"""

import json
import math
from dataclasses import asdict, replace
from pathlib import Path

import pytest

from halver import model
from halver.model import Conditions, Converter, ModelError, Parameters
from halver.model_bench import BenchError, log_figure, phase_waves, regulation_deck

ROOT = Path(__file__).resolve().parents[1]


def lossless(**changes):
    """Parameters with every loss, offset and delay at zero."""
    values = dict(
        cfly=20e-12, bottom_fraction=0.0, r_s1=1e-3, r_s2=1e-3, r_s3=1e-3, r_s4=1e-3,
        gate_drive_energy=0.0, vin_charge_per_change=0.0, nonoverlap_energy=0.0, toggle_energy=0.0,
        edge_energy=0.0, decision_energy_high=0.0, decision_energy_low=0.0,
        bias_current=0.0, vin_leakage=0.0, precharge_vin_current=0.0, precharge_vout_current=0.0,
        nonoverlap_idle_current=0.0, vref_load=0.0, offset=0.0, decision_delay=0.0,
        comparator_noise=0.0, vref_noise=0.0,
    )
    values.update(changes)
    return Parameters(**values)


@pytest.mark.parametrize("vin", [3.0, 3.3, 3.6])
@pytest.mark.parametrize("load", [0.5e-6, 5e-6, 10e-6])
def test_lossless_efficiency_is_the_ideal_ratio(vin, load):
    point = Converter(lossless()).solve(vin, load)
    print(f"VIN {vin} V, {load * 1e6:g} uA: {point.efficiency:.4f} %, VOUT {point.vout_mean:.5f} V")
    assert point.regulated
    assert point.efficiency == pytest.approx(100 * point.vout_mean / (vin / 2), rel=1e-9)
    assert point.vin_current == pytest.approx(load / 2, rel=1e-9)


def test_losses_lower_the_efficiency():
    ideal = Converter(lossless()).solve(3.3, 5e-6)
    lossy = Converter(lossless(bias_current=100e-9, gate_drive_energy=0.5e-12)).solve(3.3, 5e-6)
    print(f"ideal {ideal.efficiency:.3f} %, with losses {lossy.efficiency:.3f} %")
    assert lossy.efficiency < ideal.efficiency - 1


def test_static_vin_current_costs_what_it_draws():
    # 100 nA from VIN on top of the 2.5 uA that 5 uA needs lowers the efficiency by 100/2600
    ideal = Converter(lossless()).solve(3.3, 5e-6)
    bias = Converter(lossless(bias_current=100e-9)).solve(3.3, 5e-6)
    assert bias.efficiency == pytest.approx(ideal.efficiency * 2.5 / 2.6, rel=1e-6)


def test_slow_switching_impedance():
    assert model.slow_switching_impedance(20e-12, 1e6) == pytest.approx(12.5e3, rel=1e-12)
    assert model.slow_switching_impedance(10e-12, 2e6) == pytest.approx(12.5e3, rel=1e-12)
    assert model.slow_switching_impedance(20e-12, 0.5e6) == pytest.approx(25e3, rel=1e-12)


def test_fast_switching_impedance_and_total():
    assert model.fast_switching_impedance(1000, 500, 600, 300) == pytest.approx(1200)
    total = model.output_impedance(20e-12, 1e6, (1000, 500, 600, 300))
    assert total == pytest.approx(math.hypot(12.5e3, 1200))


def test_ripple_is_one_packet():
    # 3.6 - 2 x 1.3 = 1.0 V on 20 pF against 1 nF: a step of 1.0 x 20/1020 V
    expected = 1.0 * 20e-12 / 1.02e-9
    assert model.packet_step(3.6, 1.3, 20e-12, 1e-9) == pytest.approx(expected, rel=1e-12)
    point = Converter(lossless()).solve(3.6, 0.0)
    print(f"ripple {point.ripple * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert point.ripple == pytest.approx(expected, rel=1e-9)


def test_packet_grows_with_vin_and_shrinks_with_vout():
    assert model.packet_step(3.6, 1.3, 20e-12, 1e-9) > model.packet_step(3.0, 1.3, 20e-12, 1e-9) > 0
    assert model.packet_step(3.3, 1.4, 20e-12, 1e-9) < model.packet_step(3.3, 1.3, 20e-12, 1e-9)


def test_offset_moves_the_output_down():
    # The offset is VREF at the trip point minus VOUT, so a positive offset lowers VOUT. The
    # packet grows by 2 x 10 mV x 20/1020 at the lower VOUT, which lifts the mean by 0.2 mV.
    plain = Converter(lossless()).solve(3.3, 5e-6)
    shifted = Converter(lossless(offset=0.010)).solve(3.3, 5e-6)
    assert shifted.vout_mean - plain.vout_mean == pytest.approx(-0.010 + 0.010 * 20 / 1020, abs=2e-5)


def test_reference_load_drops_through_the_source_resistance():
    plain = Converter(lossless()).solve(3.3, 5e-6)
    loaded = Converter(lossless(vref_load=40e-9)).solve(3.3, 5e-6)
    assert loaded.vout_mean - plain.vout_mean == pytest.approx(-40e-9 * 100e3, abs=1e-4)


def test_regulation_fails_past_the_largest_load():
    converter = Converter(lossless(r_s1=500, r_s2=250, r_s3=300, r_s4=150))
    largest = converter.largest_load(3.0)
    print(f"largest regulated load at 3.0 V: {largest * 1e6:.2f} uA")
    assert converter.solve(3.0, 0.9 * largest).regulated
    beyond = converter.solve(3.0, 1.5 * largest)
    assert not beyond.regulated
    assert beyond.vout_mean < converter.trip_point()


def test_missing_parameter_fails():
    values = asdict(lossless())
    del values["bottom_fraction"]
    with pytest.raises(ModelError, match="bottom_fraction"):
        Parameters.from_dict(values)


@pytest.mark.parametrize("name, value", [
    ("cfly", "20p"), ("r_s1", float("nan")), ("cfly", -20e-12), ("bottom_fraction", 1.5), ("offset", None),
    ("gate_drive_energy", True),
])
def test_garbled_parameter_fails(name, value):
    values = asdict(lossless())
    values[name] = value
    with pytest.raises(ModelError):
        Parameters.from_dict(values)


def test_unknown_parameter_fails():
    values = asdict(lossless())
    values["cfly_pf"] = 20.0
    with pytest.raises(ModelError, match="unknown"):
        Parameters.from_dict(values)


def test_parameter_file_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(lossless().to_json())
    assert model.load_parameters(path) == lossless()
    path.write_text(lossless().to_json()[:-20])
    with pytest.raises(ModelError):
        model.load_parameters(path)
    with pytest.raises(ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_negative_load_fails():
    with pytest.raises(ModelError):
        Converter(lossless()).solve(3.3, -1e-6)


def test_conditions_set_the_strobe_rate():
    assert Conditions(clock=1e6).strobe_rate == 2e6


def test_log_figure_reads_and_refuses():
    log = "ac: c_fly = 2.1e-11\nnoise: vref_rms = nan\n"
    assert log_figure(log, "ac", "c_fly") == pytest.approx(2.1e-11)
    with pytest.raises(BenchError):
        log_figure(log, "noise", "vref_rms")
    with pytest.raises(BenchError):
        log_figure(log, "ac", "c_top")


def test_phase_waves_close_the_bottom_plate_first():
    waves = phase_waves((0.3, 1.0), 2.0)

    def rise(name, after):
        points = waves[name]
        return next(time for (time, value), (_, before) in zip(points[1:], points) if time > after
                    and value > 0.65 and before < 0.65)

    assert rise("ON2", 0.3e-6) < rise("ON1", 0.3e-6)
    assert rise("ON4", 1.0e-6) < rise("ON3", 1.0e-6)
    assert waves["ON1B"][-1][1] == pytest.approx(1.3 - waves["ON1"][-1][1])


def test_regulation_deck_takes_the_core_from_the_netlist():
    deck = regulation_deck(ROOT / "benches" / "regulation.sp", ROOT)
    assert "core.spice" not in deck
    assert ".subckt halver" in deck and ".subckt ratio_logic" in deck
    assert str(ROOT / "build" / "logic" / "ratio_logic.vvp") in deck and "$ROOT" not in deck
    assert "{vdd}" not in deck and "{vin}" in deck
    assert ".param iload=5u" in deck


def test_parameters_json_is_plain_numbers():
    values = json.loads(lossless().to_json())
    assert all(isinstance(value, float) for value in values.values())


def test_replace_keeps_checks():
    with pytest.raises(ModelError):
        Converter(replace(lossless(), cfly=0.0))


def test_deck_fills_longer_names_first(tmp_path):
    from halver.model_bench import Bench
    bench = Bench(ROOT, tmp_path, "header.spice", "cells.spice", 27.0)
    path = bench.deck("probe", "title\nV1 a 0 pwl(PWL_ON1)\nV2 b 0 pwl(PWL_ON1B)\n",
                      {"PWL_ON1": "0 0", "PWL_ON1B": "0 1.3"})
    text = path.read_text()
    assert "pwl(0 0)" in text and "pwl(0 1.3)" in text
    assert text.splitlines()[1] == ".include header.spice"
    with pytest.raises(BenchError):
        bench.deck("probe", "title\nV1 a 0 1\n", {"PWL_ON1": "0 0"})


def test_plot_refuses_a_missing_or_garbled_values_file(tmp_path):
    from halver.model_plot import PlotError, transistor_points
    with pytest.raises(PlotError, match="missing"):
        transistor_points(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nefficiency,typical iload=5u vdd=3.3,n/a,%,schematic\n")
    with pytest.raises(PlotError):
        transistor_points(garbled)


def test_plot_reads_typical_points(tmp_path):
    from halver.model_plot import transistor_points
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "efficiency,typical iload=5u vdd=3.3,69.1,%,schematic\n"
                      "efficiency,slow_cold iload=5u vdd=3.3,69.6,%,schematic\n"
                      "vout_mean,typical iload=10u vdd=3.6 sample 2,1.31,V,schematic\n")
    points = transistor_points(values)
    assert points["efficiency"] == [(3.3, pytest.approx(5e-6), 69.1, "schematic")]
    assert points["vout_mean"] == [(3.6, pytest.approx(10e-6), 1.31, "schematic")]
