import math
from pathlib import Path

import numpy as np
import pytest

from nentap_measure import model_fit as fit
from nentap_measure.ngspice import run_batch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# power-down and chopper parameters from the model bench at tt, which the parameter case predates
POWER_DOWN = {"isupply_off": 36.4e-12, "gpad_off": 5.74e-12, "t_ready": 0.655e-6}
CHOPPER = {"vos_phase2": 1.0003e-3, "vos_chop": 1.0402e-3}


def case_parameters():
    corner, parameters = fit.read_parameters(CASES / "model_parameters.json")
    return corner, {**parameters, **POWER_DOWN, **CHOPPER}


# bandwidth

def test_one_pole_bandwidth():
    data = fit.read_wrdata(CASES / "model_one_pole.txt")
    assert np.iscomplexobj(data["v(pad)"])
    assert fit.bandwidth_3db(data["frequency"], data["v(pad)"]) == pytest.approx(250e3, rel=0.005)


def test_bandwidth_is_taken_against_the_lowest_frequency():
    frequency = np.logspace(1, 8, 300)
    low = 3 / (1 + 1j * frequency / 40e3)
    high = 3 / (1 + 1j * frequency / 80e3)
    assert fit.bandwidth_3db(frequency, low) == pytest.approx(40e3, rel=0.01)
    assert fit.bandwidth_3db(frequency, high) == pytest.approx(80e3, rel=0.01)


def test_bandwidth_without_a_crossing_fails():
    frequency = np.logspace(1, 5, 100)
    with pytest.raises(fit.FitError, match="does not fall by 3 dB"):
        fit.bandwidth_3db(frequency, 2 / (1 + 1j * frequency / 1e6))


def test_bandwidth_with_nan_fails():
    frequency = np.logspace(1, 8, 100)
    gain = 2 / (1 + 1j * frequency / 1e5)
    gain[50] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.bandwidth_3db(frequency, gain)


def test_error_pct_in_both_orders():
    assert fit.error_pct(800e3, 760e3) == pytest.approx(5.0)
    assert fit.error_pct(800e3, 840e3) == pytest.approx(5.0)
    assert fit.error_pct(400e3, 800e3) == pytest.approx(100.0)
    with pytest.raises(fit.FitError):
        fit.error_pct(0.0, 1.0)


# averages over whole periods

def square(time, period, low, high):
    return np.where(np.mod(time, period) < period / 2, high, low)


def test_period_average_of_a_square_wave_on_uneven_steps():
    generator = np.random.default_rng(5)
    time = np.sort(np.concatenate([[0.0, 40e-6], generator.uniform(0, 40e-6, 20000)]))
    value = square(time, 6.4e-6, -1.7e-3, 2.3e-3)
    assert fit.period_average(time, value, 6.4e-6, 4) == pytest.approx(0.3e-3, abs=2e-6)
    assert fit.period_average(time, -value, 6.4e-6, 2) == pytest.approx(-0.3e-3, abs=2e-6)


def test_period_average_of_a_ramp_knows_its_window():
    time = np.linspace(0, 10.0, 1001)
    assert fit.period_average(time, time, 2.0, 1) == pytest.approx(9.0)
    assert fit.period_average(time, time, 2.0, 3) == pytest.approx(7.0)
    assert fit.period_average(time, time, 2.0, 2, end=5.05) == pytest.approx(3.05)


def test_period_average_refuses_short_or_garbled_records():
    time = np.linspace(0, 10e-6, 101)
    value = np.sin(2 * math.pi * time / 4e-6)
    with pytest.raises(fit.FitError, match="do not lie inside"):
        fit.period_average(time, value, 4e-6, 3)
    with pytest.raises(fit.FitError, match="do not lie inside"):
        fit.period_average(time, value, 4e-6, 1, end=12e-6)
    with pytest.raises(fit.FitError, match="whole number"):
        fit.period_average(time, value, 4e-6, 1.5)
    with pytest.raises(fit.FitError, match="period must be positive"):
        fit.period_average(time, value, 0.0, 1)
    with pytest.raises(fit.FitError, match="does not increase"):
        fit.period_average(time[::-1], value, 4e-6, 1)
    with pytest.raises(fit.FitError, match="equal length"):
        fit.period_average(time, value[:-1], 4e-6, 1)
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.period_average(time, broken, 4e-6, 1)


# curves

def test_crossing_of_a_falling_line():
    x = np.linspace(0, 1, 101)
    assert fit.crossing(x, 2 - 4 * x) == pytest.approx(0.5)
    assert fit.crossing(x, 4 * x - 2) == pytest.approx(0.5)
    assert fit.crossing(x, 2 - 4 * x, level=1.0) == pytest.approx(0.25)


def test_crossing_takes_the_first_in_sweep_order():
    x = np.linspace(0, 1, 1001)
    y = np.cos(2 * math.pi * x)
    assert fit.crossing(x, y) == pytest.approx(0.25, abs=1e-4)
    assert fit.crossing(x[::-1], y[::-1]) == pytest.approx(0.75, abs=1e-4)


def test_no_crossing_fails():
    x = np.linspace(0, 1, 11)
    with pytest.raises(fit.FitError, match="does not cross"):
        fit.crossing(x, x + 0.1)


def test_slope_of_an_iv_line_keeps_its_sign():
    gate = np.arange(0.1, 1.5, 0.002)
    current = 1.2e-3 - 2.0e-3 * gate
    assert fit.slope_at(gate, current, 0.6, 0.01) == pytest.approx(-2.0e-3, rel=1e-9)
    assert fit.slope_at(gate, -current, 0.6, 0.01) == pytest.approx(2.0e-3, rel=1e-9)


def test_slope_needs_points_in_its_window():
    with pytest.raises(fit.FitError, match="fewer than 3"):
        fit.slope_at(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]), 1.0, 0.1)


def test_tanh_limit_recovers_its_parameters():
    limit, scale = fit.tanh_limit(0.2, 3e-3 * math.tanh(0.2 / 0.25), 1.0, 3e-3 * math.tanh(1.0 / 0.25))
    assert limit == pytest.approx(3e-3, rel=1e-6)
    assert scale == pytest.approx(0.25, rel=1e-6)


def test_tanh_limit_refuses_currents_that_do_not_saturate():
    with pytest.raises(fit.FitError, match="rise with headroom"):
        fit.tanh_limit(0.2, 2e-3, 1.0, 1e-3)
    with pytest.raises(fit.FitError, match="grows faster"):
        fit.tanh_limit(0.2, 1e-4, 1.0, 1e-3)


def test_series_rc_and_capacitance():
    omega = 2 * math.pi * 1e6
    resistance, capacitance = fit.series_rc(1e6, 2.6e3 + 1 / (1j * omega * 7.35e-12))
    assert resistance == pytest.approx(2.6e3)
    assert capacitance == pytest.approx(7.35e-12)
    assert fit.capacitance(1e6, 1j * omega * 0.3e-12) == pytest.approx(0.3e-12)
    with pytest.raises(fit.FitError, match="not capacitive"):
        fit.series_rc(1e6, 100 + 1j * omega * 1e-6)


def test_lag_pole_of_a_one_pole_response():
    response = 2e-3 / (1 + 1j * 1e6 / 14e6)
    assert fit.lag_pole(1e6, response) == pytest.approx(14e6)
    with pytest.raises(fit.FitError, match="does not lag"):
        fit.lag_pole(1e6, np.conj(response))
    with pytest.raises(fit.FitError, match="does not lag"):
        fit.lag_pole(1e6, -response)


def test_leak_conductance_is_the_slope_of_the_current_into_the_pin():
    assert fit.leak_conductance(0.825, -20.9e-12, 2.475, -11.5e-12) == pytest.approx(5.697e-12, rel=1e-3)
    assert fit.leak_conductance(0.9, 1e-9, 2.7, 10e-9) == pytest.approx(5e-9)


def test_leak_conductance_refuses_a_falling_current_and_bad_levels():
    with pytest.raises(fit.FitError, match="no leakage conductance"):
        fit.leak_conductance(0.825, -11.5e-12, 2.475, -20.9e-12)
    with pytest.raises(fit.FitError, match="voltages must rise"):
        fit.leak_conductance(2.475, -11.5e-12, 0.825, -20.9e-12)
    with pytest.raises(fit.FitError, match="not finite"):
        fit.leak_conductance(0.825, math.nan, 2.475, -11.5e-12)


# files

def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(fit.FitError, match="do not match"):
        fit.read_wrdata(CASES / "model_garbled.txt")
    with pytest.raises(fit.FitError, match="no such file"):
        fit.read_wrdata(tmp_path / "absent.txt")
    bad = tmp_path / "nan.txt"
    bad.write_text(" v-sweep i(vx)\n 0.1 nan\n 0.2 0.3\n")
    with pytest.raises(fit.FitError, match="not finite"):
        fit.read_wrdata(bad)
    bad.write_text(" v-sweep i(vx)\n 0.1 0.2\n 0.2 volts\n")
    with pytest.raises(fit.FitError, match="not numeric"):
        fit.read_wrdata(bad)


def test_figures_must_be_single_numbers():
    log = "figure gm = 7.2E-05\nfigure tail = 1.0E-05\n"
    assert fit.read_figures(log, ["gm", "tail"]) == {"gm": 7.2e-05, "tail": 1.0e-05}
    with pytest.raises(fit.FitError, match="missing figures: cc"):
        fit.read_figures(log, ["gm", "cc"])
    with pytest.raises(fit.FitError, match="printed twice"):
        fit.read_figures(log + "figure gm = 1\n", ["gm"])
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_figures("figure gm = $&gm\n", ["gm"])
    with pytest.raises(fit.FitError, match="nan"):
        fit.read_figures("figure gm = nan\n", ["gm"])


def test_parameters_round_trip_and_refuse_nan(tmp_path):
    corner, parameters = fit.read_parameters(CASES / "model_parameters.json")
    assert corner["corner"] == "tt" and corner["vdd"] == 3.3
    path = tmp_path / "parameters.json"
    fit.write_parameters(path, corner, parameters)
    assert fit.read_parameters(path) == (corner, parameters)
    with pytest.raises(fit.FitError, match="gm2"):
        fit.read_parameters(CASES / "model_parameters_nan.json")
    with pytest.raises(fit.FitError, match="corner lacks vddd"):
        fit.write_parameters(path, {"corner": "tt", "process": "tt", "vdd": 3.3, "temp": 27.0}, parameters)
    with pytest.raises(fit.FitError):
        fit.read_parameters(tmp_path / "absent.json")


# netlists

def test_wire_loads_of_the_parents():
    analog = fit.wire_loads((ROOT / "cells" / "nentap_analog.spice").read_text(), "nentap_analog")
    buffer = fit.wire_loads((ROOT / "cells" / "nentap_buffer.spice").read_text(), "nentap_buffer")
    assert analog == pytest.approx({"mux_out": 80e-15, "fb": 30e-15, "pad": 100e-15})
    assert buffer == pytest.approx({"vgn": 30e-15, "x": 60e-15})


def test_wire_load_without_a_value_fails():
    text = ".subckt top a vss\nxw a vss cparasitic\n.ends\n"
    with pytest.raises(fit.FitError, match="c="):
        fit.wire_loads(text, "top")
    with pytest.raises(fit.FitError, match="not a SPICE number"):
        fit.wire_loads(".subckt top a vss\nxw a vss cparasitic c=big\n.ends\n", "top")


def test_spice_numbers():
    assert fit.spice_number("80f") == pytest.approx(80e-15)
    assert fit.spice_number("1meg") == pytest.approx(1e6)
    assert fit.spice_number("2.5m") == pytest.approx(2.5e-3)


def test_model_fixture_replaces_the_parents():
    instance = fit.instance_line("nbuffer", {"gm1": 7e-5})
    text = fit.model_fixture(fit.read_fixture(ROOT / "benches" / "fixture.inc"), instance)
    assert ".include" not in text
    assert text.startswith(".subckt nentap_analog node0 node1")
    assert "nbuffer node0 node1 node2 node3 pad" in text and "gm1=7e-05" in text
    assert "xdut node0" in text
    assert "ground_in sleep_in chop_in1 chop_in2 vddd vdd vss nentap_model" in text
    assert "v(xdut" not in text and "v(pad)={" in text

    # the model too reaches its operating point in the fixture's way
    assert "optran 1 1 1 0 1u 0" in text

    guessed = ".include cells/nentap_analog.spice\n.nodeset v(xdut.a)=1\n+ v(xdut.b)=2\nr1 a 0 1k\n" \
              ".nodeset v(xdut.c)={vdd} v(pad)={vdd/2 + 0.1}\n+ v(xdut.d)=0 v(top)=2\n" \
              "xdut a nentap_analog\n"
    kept = fit.model_fixture(guessed, instance)
    assert "v(xdut" not in kept and "r1 a 0 1k" in kept and "xdut a nentap_analog" in kept
    assert ".nodeset v(pad)={vdd/2 + 0.1} v(top)=2\n" in kept and kept.count(".nodeset") == 1
    with pytest.raises(fit.FitError, match="0 nentap_analog"):
        fit.model_fixture(".include cells/nentap_analog.spice\nr1 a 0 1k\n", instance)
    with pytest.raises(fit.FitError, match="an OSDI instance"):
        fit.instance_line("xbuffer", {"gm1": 7e-5})
    with pytest.raises(fit.FitError, match="gm1"):
        fit.instance_line("nbuffer", {"gm1": math.nan})


# the model itself

def test_parameter_names_of_the_model():
    names = fit.parameter_names((ROOT / "model" / "nentap_buffer.va").read_text())
    assert {"gm1", "itail", "cc", "rz", "gm2", "fp2", "rs", "rf", "rg", "isupply"} <= names
    assert {"isupply_off", "gpad_off", "t_ready"} <= names
    _, parameters = case_parameters()
    assert names - set(parameters) == {"switch_width", "t_chop"}
    assert {"vos", "vos_phase2", "vos_chop"} <= names
    with pytest.raises(fit.FitError, match="no real parameters"):
        fit.parameter_names("module empty(a); endmodule")


def model_run(folder, title, sleep, body, control, names, node0=0.5, chop=0, changed=None):
    _, parameters = case_parameters()
    parameters.update(changed or {})
    osdi = fit.compile_model(ROOT / "model" / "nentap_buffer.va", folder)
    instance = fit.instance_line("nbuffer", parameters)
    deck = folder / "model.sp"
    deck.write_text("\n".join([
        title,
        f".param vdd=3.3 vddd=1.2 sel=0 force=0 sleep={sleep} node0={node0} node1=0.3 node2=0.6 node3=0.9",
        f".param chop={chop} phase=1 clk_mhz=10",
        fit.model_fixture(fit.read_fixture(ROOT / "benches" / "fixture.inc"), instance),
        f".model nentap_model {fit.MODULE}",
        body,
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ]))
    log = run_batch(deck, folder, lambda text: [line for line in text.splitlines() if "rror" in line])
    return parameters, fit.read_figures(log, names)


def test_model_closes_the_loop_with_a_gain_of_two(tmp_path):
    control = """op
let pad = v(pad)
echo "figure pad = $&pad"
alterparam node0 = 1.2
reset
op
let pad_high = v(pad)
echo "figure pad_high = $&pad_high"
"""
    parameters, figures = model_run(tmp_path, "model loop", 0, "rload pad mid 10k\nvmid mid 0 1.65",
                                    control, ["pad", "pad_high"])

    # the offset is mux_out less fb, and the finite loop gain takes 0.05 % off the pad
    assert figures["pad"] == pytest.approx(2 * (0.5 - parameters["vos"]), abs=1e-3)
    assert figures["pad_high"] == pytest.approx(2 * (1.2 - parameters["vos"]), abs=1.5e-3)


def test_model_in_power_down_draws_its_leakage_alone(tmp_path):
    control = """op
let supply = -i(vsupply)
let pad = -i(vpad)
echo "figure supply = $&supply"
echo "figure pad = $&pad"
"""
    parameters, figures = model_run(tmp_path, "model asleep", 1, "vpad pad 0 0.825", control,
                                    ["supply", "pad"])

    # the pad's leakage comes from vdd; the open gates and ground switch add under 1 pA
    leak = parameters["gpad_off"] * (3.3 - 0.825)
    assert figures["supply"] == pytest.approx(parameters["isupply_off"] + leak, abs=1e-12)
    assert figures["pad"] == pytest.approx(-leak, abs=1e-12)


def test_model_drive_waits_t_ready_after_every_wake(tmp_path):
    _, parameters = case_parameters()
    body = """rload pad mid 10k
vmid mid 0 1.65
vwake wake 0 pwl(0 1.2 1u 1.2 1.001u 0 2u 0 2.001u 1.2 2.05u 1.2 2.051u 0)
rwake wake sleep_in 1"""

    # node0 at fb while the pad rests on the string, so that the drive turns on at its quiescent
    # point and adds iq to the supply at once; the second power-down lasts 50 ns only
    threshold = -parameters["isupply"] - parameters["iq"] / 2
    control = f"""tran 1n 4u
meas tran wake1 when v(sleep_in)=0.6 fall=1
meas tran driven1 when i(vsupply)={threshold:.6g} fall=1
meas tran sleep2 when v(sleep_in)=0.6 rise=1
meas tran stopped when i(vsupply)={threshold:.6g} rise=1
meas tran wake2 when v(sleep_in)=0.6 fall=2
meas tran driven2 when i(vsupply)={threshold:.6g} fall=2
let first = driven1 - wake1
let stop = stopped - sleep2
let second = driven2 - wake2
echo "figure first = $&first"
echo "figure stop = $&stop"
echo "figure second = $&second"
"""
    _, figures = model_run(tmp_path, "model wake", 0, body, control, ["first", "stop", "second"],
                           node0=0.776)
    assert figures["first"] == pytest.approx(parameters["t_ready"], rel=0.02)
    assert figures["stop"] < 1e-9
    assert figures["second"] == pytest.approx(parameters["t_ready"], rel=0.02)


def test_model_offset_follows_the_chopper(tmp_path):
    # unequal offsets of both signs, so that a swapped phase or a lost residual shows at the pad
    offsets = {"vos": 2.0e-3, "vos_phase2": -1.5e-3, "vos_chop": 0.4e-3, "t_chop": 20e-6}
    period = 6.4e-6
    control = f"""op
let held1 = v(pad)
echo "figure held1 = $&held1"
alterparam phase = 2
reset
op
let held2 = v(pad)
echo "figure held2 = $&held2"
alterparam phase = 1
alterparam chop = 1
reset
tran 20n {30 * period:g} 0 20n
meas tran chopping avg v(pad) from={26 * period:g} to={30 * period:g}
echo "figure chopping = $&chopping"
"""
    _, figures = model_run(tmp_path, "model chopper", 0, "rload pad mid 10k\nvmid mid 0 1.65", control,
                           ["held1", "held2", "chopping"], changed=offsets)

    # the pad moves by twice the change of offset, less the 0.05 % of the finite loop gain
    gain = 2 * 0.9995
    assert figures["held1"] - figures["held2"] == pytest.approx(
        -gain * (offsets["vos"] - offsets["vos_phase2"]), abs=0.05e-3)
    assert figures["chopping"] - figures["held1"] == pytest.approx(
        -gain * (offsets["vos_chop"] - offsets["vos"]), abs=0.05e-3)
