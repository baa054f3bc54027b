import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import alap_model  # noqa: E402
import model as bench  # noqa: E402
import slew as slew_bench  # noqa: E402
from alap_model import NONE_HZ, ModelError, Noise, Parameters, Slew, follower_gain  # noqa: E402
from levels import NetlistError  # noqa: E402
from settle import MeasureError  # noqa: E402

SWEEP = np.logspace(3, np.log10(3e9), 327)
FOUR_KT = 4 * 1.380649e-23 * 300.15
# the benches take the -3 dB point, which lies just below a single pole's -3.01 dB
THREE_DB = math.sqrt(10**0.3 - 1)
TAU = 1e-9


def ideal(**changes):
    """A conveyor with no parasitics: every pole far away, Zx and the network's capacitance negligible."""
    values = dict(input_pole_hz=1e15, alpha=1.0, alpha_pole_hz=1e15, rx_ohm=0.0, lx_henry=1e-18, beta=1.0,
                  rt_ohm=1e15, ct_farad=1e-12, cz_farad=1e-24, rz_ohm=1.0, gamma=1.0, gamma_pole_hz=1e15,
                  gamma_delay_s=0.0, rf_ohm=1000.0, rf_lag_s=0.0, rg_ohm=1000.0, cx_farad=1e-24)
    values.update(changes)
    return Parameters(**values)


def first_stage(**changes):
    values = dict(tail_a=400e-6, sink_y_a=330e-6, sink_feedback_a=330e-6, mirror=1.0, miller_farad=4.8e-12)
    values.update(changes)
    return Slew(**values)


def quiet(**changes):
    values = dict(follower_v=1e-30, selector_v=1e-30, z_current_a=1e-30, source_ohm=100.0, temperature_c=27.0,
                  frequency_hz=1e3)
    values.update(changes)
    return Noise(**values)


def typical():
    return Parameters(input_pole_hz=4.1e9, alpha=0.999, alpha_pole_hz=242e6, alpha_lag_hz=436e6, alpha_zero_hz=458e6,
                      rx_ohm=-0.0004, lx_henry=563e-9, lx_lag_s=112e-12, beta=0.9993, rt_ohm=988e6,
                      ct_farad=0.154e-12, cz_farad=0.805e-12, rz_ohm=722.0, gamma=0.905, gamma_pole_hz=1.79e9,
                      gamma_delay_s=116e-12, rf_ohm=1000.0, rf_lag_s=38.7e-12, rg_ohm=1000.0, cx_farad=0.156e-12)


# model

def test_single_pole_closed_loop():
    # gain 1 + Rf/Rg and the pole of Rf with Ct
    p = ideal(rf_ohm=1000.0, rg_ohm=1000.0, ct_farad=1e-12)
    assert alap_model.dc_gain(p) == pytest.approx(2.0, rel=1e-6)
    assert alap_model.model_bandwidth_hz(p) == pytest.approx(THREE_DB / (2 * np.pi * 1000 * 1e-12), rel=2e-4)
    p = ideal(rf_ohm=2000.0, rg_ohm=1000.0, ct_farad=1e-12)
    assert alap_model.dc_gain(p) == pytest.approx(3.0, rel=1e-6)
    assert alap_model.model_bandwidth_hz(p) == pytest.approx(THREE_DB / (2 * np.pi * 2000 * 1e-12), rel=2e-4)


def test_inductive_x_in_the_classic_form():
    p = ideal(ct_farad=1e-12, lx_henry=200e-9)
    frequency = np.array([50e6, 150e6])
    s = 2j * np.pi * frequency
    t = 1 / (1 / 1e15 + s * 1e-12)
    classic = 2 * t / (t + 1000 + 2 * s * 200e-9)
    assert np.allclose(alap_model.closed_loop(p, frequency), classic, rtol=1e-6)


def test_x_impedance_with_its_lag():
    p = ideal(rx_ohm=2.0, lx_henry=500e-9, lx_lag_s=100e-12)
    s = 2j * np.pi * 200e6
    assert alap_model.x_impedance(p, s) == pytest.approx(2.0 + s * 500e-9 * (1 + s * 100e-12))


def test_second_order_follower():
    # alpha = A/(1 + A) of a loop A = wa/s/(1 + s/wl) crossing at wa with its second pole at wl
    p = ideal(alpha=0.99, alpha_pole_hz=240e6, alpha_lag_hz=440e6)
    s = 2j * np.pi * np.array([50e6, 150e6, 300e6])
    loop = 2 * np.pi * 240e6 / s / (1 + s / (2 * np.pi * 440e6))
    assert follower_gain(p, s) == pytest.approx(0.99 * loop / (1 + loop), rel=1e-6)
    # without its lag the follower is the old single pole
    single = follower_gain(ideal(alpha=0.99, alpha_pole_hz=240e6), s)
    assert single == pytest.approx(0.99 / (1 + s / (2 * np.pi * 240e6)), rel=1e-6)


def test_finite_transimpedance_lowers_the_gain():
    p = ideal(rt_ohm=1e5, ct_farad=1e-18, rx_ohm=50.0)
    assert alap_model.dc_gain(p) == pytest.approx(2 * 1e5 / (1e5 + 1000 + 2 * 50), rel=1e-6)
    assert alap_model.gain_error_pct(p) == pytest.approx(100 * (1 - 1e5 / (1e5 + 1100)), rel=1e-5)


@pytest.mark.parametrize("rf, rg", [(1500.0, 1000.0), (1000.0, 1500.0)])
def test_plain_divider_when_zt_is_infinite(rf, rg):
    p = ideal(rf_ohm=rf, rg_ohm=rg, rt_ohm=1e30, ct_farad=1e-30, alpha=0.99)
    assert abs(alap_model.closed_loop(p, [1e3])[0]) == pytest.approx(0.99 * (1 + rf / rg), rel=1e-6)


def test_network_admittances():
    s = 2j * np.pi * np.array([0.0, 150e6])
    own, transfer = alap_model.network_admittances(1000.0, 40e-12, 1500.0, 0.2e-12, s)
    assert own[0] == pytest.approx(1 / 1000 + 1 / 1500)
    assert own[1].imag == pytest.approx(2 * np.pi * 150e6 * 0.2e-12)
    assert transfer[0] == pytest.approx(1e-3)
    assert np.angle(transfer[1]) == pytest.approx(-np.arctan(2 * np.pi * 150e6 * 40e-12))


def test_input_noise_of_the_resistors():
    # out^2 = 4kT (Rs A^2 + Rf + Rf^2/Rg), referred to the input by A = 2
    found = alap_model.input_noise(ideal(), quiet())
    assert found == pytest.approx(math.sqrt(FOUR_KT * (100 * 4 + 1000 + 1000)) / 2, rel=1e-4)


def test_input_noise_of_the_follower_and_z_current():
    follower = alap_model.input_noise(ideal(), quiet(follower_v=10e-9, source_ohm=1e-9))
    assert follower == pytest.approx(math.sqrt(100e-18 + FOUR_KT * 500), rel=1e-4)
    # a Z current reaches the output as i (Rf + A Zx)/beta, like a current at X
    current = alap_model.input_noise(ideal(), quiet(z_current_a=10e-12, source_ohm=1e-9))
    assert current == pytest.approx(math.sqrt((10e-12 * 1000) ** 2 + FOUR_KT * 2000) / 2, rel=1e-4)


@pytest.mark.parametrize("name, value", [("lx_henry", float("nan")), ("rt_ohm", float("inf")), ("beta", None),
                                         ("rf_ohm", "1k"), ("cz_farad", True), ("gamma", -0.9), ("rg_ohm", 0.0)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ModelError):
        replace(typical(), **{name: value})


def test_missing_parameter_fails():
    values = {key: getattr(typical(), key) for key in Parameters.__dataclass_fields__ if key != "lx_henry"}
    with pytest.raises(TypeError):
        Parameters(**values)
    with pytest.raises(ModelError):
        quiet(temperature_c=-300.0)
    with pytest.raises(ModelError):
        quiet(follower_v=float("nan"))


def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(5, 9.5, 226)
    assert alap_model.bandwidth_hz(frequency, 1 / (1 + 1j * frequency / 137e6)) == pytest.approx(137e6 * THREE_DB, rel=5e-4)
    assert alap_model.bandwidth_hz(frequency, 2 / (1 + 1j * frequency / 179e6)) == pytest.approx(179e6 * THREE_DB, rel=5e-4)


def test_bandwidth_fails_on_bad_input():
    frequency = np.logspace(5, 7, 101)
    with pytest.raises(ModelError, match="never falls"):
        alap_model.bandwidth_hz(frequency, 1 / (1 + 1j * frequency / 137e6))
    with pytest.raises(ModelError, match="rising"):
        alap_model.bandwidth_hz(frequency[::-1], np.ones(101))
    with pytest.raises(ModelError, match="not zero"):
        alap_model.bandwidth_hz(frequency, np.zeros(101))
    with pytest.raises(ModelError, match="reference"):
        alap_model.bandwidth_hz(frequency[20:], np.ones(81))


# step response and slew limit

def one_pole(frequency, gain=1.0, tau=TAU, delay=0.0):
    return gain * np.exp(-2j * np.pi * frequency * delay) / (1 + 2j * np.pi * frequency * tau)


def test_single_pole_settles_in_log_time_constants():
    time, step = alap_model.step_response(one_pole, duration=100e-9, top_hz=20e9)
    assert step[-1] == pytest.approx(1.0, abs=1e-6)
    assert np.interp(TAU, time, step) == pytest.approx(1 - math.exp(-1), abs=1e-3)
    assert alap_model.settling_time(time, step, 1.0, 0.01) == pytest.approx(math.log(100) * TAU, rel=2e-3)
    assert alap_model.settling_time(time, step, 1.0, 0.001) == pytest.approx(math.log(1000) * TAU, rel=2e-3)


def test_gain_and_delay_of_the_step():
    time, step = alap_model.step_response(lambda f: one_pole(f, gain=2.0, delay=5e-9), duration=100e-9, top_hz=20e9)
    assert alap_model.settling_time(time, step, 2.0, 0.01) == pytest.approx(5e-9 + math.log(100) * TAU, rel=2e-3)


@pytest.mark.parametrize("tau, final", [(30e-9, 1.0), (TAU, 1.1)])
def test_step_that_does_not_settle_at_its_gain_fails(tau, final):
    time, step = alap_model.step_response(lambda f: one_pole(f, tau=tau), duration=100e-9, top_hz=5e9)
    with pytest.raises(ModelError, match="does not settle"):
        alap_model.settling_time(time, step, final, 0.01)


def test_response_that_is_not_finite_fails():
    with pytest.raises(ModelError, match="not finite"):
        alap_model.step_response(lambda f: np.where(f > 1e9, np.nan, one_pole(f)), duration=10e-9, top_hz=5e9)


def test_garbled_settling_input_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ModelError, match="rising"):
        alap_model.settling_time(time[::-1], np.ones(11), 1.0, 0.01)
    with pytest.raises(ModelError, match="finite"):
        alap_model.settling_time(time, np.full(11, np.nan), 1.0, 0.01)
    with pytest.raises(ModelError, match="band"):
        alap_model.settling_time(time, np.ones(11), 1.0, 1.5)


@pytest.mark.parametrize("tail, rise, fall", [
    # the tail outruns both sinks: each edge gets its own sink's whole current
    (400e-6, 300e-6, 1.1 * 350e-6),
    # a sink larger than the tail keeps its excess, which the other edge loses
    (320e-6, 300e-6 - 1.1 * 30e-6, 1.1 * 350e-6),
    (250e-6, 300e-6 - 1.1 * 100e-6, 1.1 * 350e-6 - 50e-6),
])
def test_slew_currents(tail, rise, fall):
    found = alap_model.slew_currents(first_stage(tail_a=tail, sink_y_a=300e-6, sink_feedback_a=350e-6, mirror=1.1))
    assert found == pytest.approx((rise, fall), rel=1e-12)


def test_slew_rates_are_the_currents_over_the_miller_capacitance():
    rates = alap_model.slew_rates(first_stage(sink_y_a=300e-6, sink_feedback_a=360e-6, miller_farad=6e-12))
    assert rates == pytest.approx((50e6, 60e6), rel=1e-12)


def test_stage_that_cannot_slew_fails():
    with pytest.raises(ModelError, match="cannot slew"):
        alap_model.slew_currents(first_stage(tail_a=10e-6, sink_y_a=100e-6, sink_feedback_a=200e-6, mirror=2.0))


@pytest.mark.parametrize("name, value", [("tail_a", float("nan")), ("sink_y_a", None), ("sink_feedback_a", "330u"),
                                         ("mirror", -1.0), ("miller_farad", 0.0), ("mirror", True)])
def test_garbled_first_stage_fails(name, value):
    with pytest.raises(ModelError):
        first_stage(**{name: value})


def test_missing_first_stage_value_fails():
    with pytest.raises(TypeError):
        Slew(tail_a=400e-6, sink_y_a=330e-6, sink_feedback_a=330e-6, mirror=1.0)


def test_fast_slew_gives_the_linear_settling():
    p = typical()
    time, step = alap_model.step_response(lambda f: alap_model.closed_loop(p, f))
    final = 0.3 * alap_model.dc_gain(p)
    linear = [alap_model.settling_time(time, 0.3 * step, final, band) for band in (0.01, 0.001)]
    found = alap_model.edge_settling(p, first_stage(miller_farad=1e-18), 0.3)
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(linear, rel=1e-3)


def ramped_pole(step, rate, tau, band):
    """Settling of a single pole driven by a ramp of rate up to step: the ramp's end leaves the pole behind by
    rate tau (1 - exp(-T/tau)), which then decays."""
    ramp = step / rate
    return ramp + tau * math.log(rate * tau * (1 - math.exp(-ramp / tau)) / (band * step))


@pytest.mark.parametrize("sink_y, sink_feedback", [(300e-6, 600e-6), (600e-6, 300e-6)])
def test_slew_limited_step_of_a_single_pole(sink_y, sink_feedback):
    # the closed loop is one pole of 2 ns with a gain of 2
    tau = 2e-9
    p = ideal(alpha_pole_hz=1 / (2 * np.pi * tau), ct_farad=1e-18)
    stage = first_stage(tail_a=1e-3, sink_y_a=sink_y, sink_feedback_a=sink_feedback, miller_farad=10e-12)
    found = alap_model.edge_settling(p, stage, 0.3)
    for edge, current in (("rise", sink_y), ("fall", sink_feedback)):
        for band, settled in zip((0.01, 0.001), found[edge]):
            assert settled == pytest.approx(ramped_pole(0.3, current / 10e-12, tau, band), rel=1e-3), edge


def test_ramp_of_the_step():
    p = typical()
    time, pad = alap_model.slewed_step(p, 20e6, 0.3)
    assert pad[-1] == pytest.approx(0.3 * alap_model.dc_gain(p), rel=1e-6)
    # the pad follows the ramp at the loop's gain
    middle = (time > 5e-9) & (time < 12e-9)
    slope = np.diff(pad[middle]) / np.diff(time[middle])
    assert np.mean(slope) == pytest.approx(2 * 20e6, rel=0.01)


def test_integral_of_a_sampled_wave():
    time = np.linspace(0, 4, 5)
    found = alap_model.integral(time, 3 * time, [-1.0, 0.0, 0.5, 2.25, 4.0])
    assert found == pytest.approx([0.0, 0.0, 0.375, 7.59375, 24.0], rel=1e-12)


def test_garbled_slew_input_fails():
    for rate in (0.0, -1e6, math.nan, math.inf):
        with pytest.raises(ModelError, match="slew rate"):
            alap_model.slewed_step(typical(), rate, 0.3)
    with pytest.raises(ModelError, match="not positive"):
        alap_model.edge_settling(typical(), first_stage(), -0.3)
    # a ramp that outlasts the window never settles
    with pytest.raises(ModelError, match="does not settle"):
        alap_model.edge_settling(typical(), first_stage(miller_farad=1e-6), 0.3)


# readers of the bench

def write(path, frequency, *values):
    with open(path, "w") as handle:
        for k, f in enumerate(frequency):
            handle.write(" " + " ".join(f"{x: .10e}" for v in values for x in (f, v[k].real, v[k].imag)) + " \n")
    return path


def blocks_of(p, folder):
    """The bench's block responses as the model's own equations give them."""
    s = 2j * np.pi * SWEEP
    yxx, yxo = alap_model.feedback_network(p, s)
    zx = alap_model.x_impedance(p, s)
    zt = alap_model.z_impedance(p, s)
    hin = alap_model.input_network(p, s)
    forward = p.beta * yxx * alap_model.follower_gain(p, s) / (1 + yxx * zx)
    feedback = -p.beta * yxo / (1 + yxx * zx)
    blocks = {"input": bench.Response(write(folder / "input.txt", SWEEP, hin, zt * forward * hin), ["y", "z"]),
              "feedback": bench.Response(write(folder / "feedback.txt", SWEEP, zt * feedback), ["z"]),
              "z": bench.Response(write(folder / "z.txt", SWEEP, zt, zt * alap_model.buffer_gain(p, s)), ["z", "out"])}
    network = {"transfer": bench.Response(write(folder / "transfer.txt", SWEEP, yxo), ["i"]),
               "own": bench.Response(write(folder / "own.txt", SWEEP, yxx), ["i"])}
    return blocks, network


@pytest.mark.parametrize("rf, rg", [(1000.0, 1430.0), (1430.0, 1000.0)])
def test_parameters_read_back(tmp_path, rf, rg):
    p = replace(typical(), rf_ohm=rf, rg_ohm=rg)
    found = bench.read_parameters(*blocks_of(p, tmp_path))
    for name in Parameters.__dataclass_fields__:
        if name == "rx_ohm":
            assert abs(found.rx_ohm - p.rx_ohm) < 1e-3
        else:
            assert getattr(found, name) == pytest.approx(getattr(p, name), rel=2e-3), name
    assert alap_model.model_bandwidth_hz(found) == pytest.approx(alap_model.model_bandwidth_hz(p), rel=1e-3)


def test_capacitive_x_fails(tmp_path):
    blocks, network = blocks_of(typical(), tmp_path)
    s = 2j * np.pi * SWEEP
    p = typical()
    yxx, yxo = alap_model.feedback_network(p, s)
    zt = alap_model.z_impedance(p, s)
    zx = 1 / (1 / 50 + s * 2e-12)
    blocks["feedback"] = bench.Response(write(tmp_path / "bad.txt", SWEEP, zt * -yxo / (1 + yxx * zx)), ["z"])
    with pytest.raises(MeasureError, match="inductive"):
        bench.read_parameters(blocks, network)


def test_value_at_between_points():
    frequency = np.logspace(5, 9, 201)
    value = 3 * np.exp(-2j * np.pi * frequency * 1e-9) / (1 + 1j * frequency / 200e6)
    at = bench.value_at(frequency, value, 150e6)
    assert at == pytest.approx(3 * np.exp(-2j * np.pi * 0.15) / (1 + 0.75j), rel=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        bench.value_at(frequency, value, 2e9)


def test_pole_readers():
    assert bench.pole_from_phase(1 / (1 + 1j * 150 / 800), 150e6) == pytest.approx(800e6)
    with pytest.raises(MeasureError, match="single pole"):
        bench.pole_from_phase(1 + 1j * 150 / 800, 150e6)
    pole, delay = bench.pole_and_delay(np.exp(-2j * np.pi * 150e6 * 40e-12) / (1 + 1j * 150 / 1800), 150e6)
    assert (pole, delay) == (pytest.approx(1800e6), pytest.approx(40e-12))
    pole, delay = bench.pole_and_delay(np.exp(2j * np.pi * 150e6 * 40e-12) / (1 + 1j * 150 / 240), 150e6)
    assert (pole, delay) == (pytest.approx(240e6), pytest.approx(-40e-12))
    for bad in (0.0, complex(math.inf, 0), complex(math.nan, 0), 1.01 * np.exp(-0.1j)):
        with pytest.raises(MeasureError, match="no single pole"):
            bench.pole_and_delay(bad, 150e6)


def second_order_response(frequency, pole, lag, zero):
    s = 2j * np.pi * np.asarray(frequency)
    return (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole) + s**2 / (4 * np.pi**2 * pole * lag))


@pytest.mark.parametrize("pole, lag, zero", [(242e6, 436e6, 458e6), (163e6, 327e6, 184e6), (293e6, 595e6, -1.3e9)])
def test_second_order_read_back(pole, lag, zero):
    frequency = np.array(bench.ALPHA_HZ)
    found = bench.second_order(second_order_response(frequency, pole, lag, zero), frequency)
    assert found == pytest.approx((pole, lag, zero), rel=1e-6)


def test_second_order_reads_a_single_pole():
    frequency = np.array(bench.ALPHA_HZ)
    pole, lag, zero = bench.second_order(1 / (1 + 1j * frequency / 240e6), frequency)
    assert pole == pytest.approx(240e6, rel=1e-9)
    assert (lag, zero) == (NONE_HZ, NONE_HZ)


@pytest.mark.parametrize("response, message", [
    # a delay of several periods, and a notch, which needs a second-order numerator
    (lambda f: np.exp(-2j * np.pi * f * 5e-9), "fits"),
    (lambda f: (1 - (f / 200e6) ** 2) / (1 + 1j * f / 100e6), "fits"),
    (lambda f: np.where(f > 200e6, np.nan, 1.0), "finite"),
    (lambda f: np.where(f > 200e6, 0.0, 1.0), "finite"),
])
def test_response_that_no_second_order_form_fits_fails(response, message):
    frequency = np.array([100e6, 150e6, 250e6])
    with pytest.raises(MeasureError, match=message):
        bench.second_order(response(frequency), frequency)


def test_garbled_second_order_input_fails():
    with pytest.raises(MeasureError, match="two frequencies"):
        bench.second_order([0.9], [150e6])
    with pytest.raises(MeasureError, match="two frequencies"):
        bench.second_order([0.9, 0.8], [150e6, 200e6, 250e6])


def test_follower_that_no_form_fits_fails(tmp_path):
    blocks, network = blocks_of(typical(), tmp_path)
    driven = blocks["input"]
    late = np.exp(-2j * np.pi * SWEEP * 5e-9)
    blocks["input"] = bench.Response(write(tmp_path / "late.txt", SWEEP, driven["y"], driven["z"] * late), ["y", "z"])
    with pytest.raises(MeasureError, match="the follower's gain: .*fits"):
        bench.read_parameters(blocks, network)


@pytest.mark.parametrize("rf, rg", [(1000.0, 1432.0), (1432.0, 1000.0)])
def test_network_read_back(rf, rg):
    s = 2j * np.pi * np.array([1e5, 150e6])
    own, transfer = alap_model.network_admittances(rf, 38e-12, rg, 0.16e-12, s)
    found = bench.read_network(transfer[0], transfer[1], own[0], own[1], 1e5, 150e6)
    assert found == pytest.approx((rf, 38e-12, rg, 0.16e-12), rel=1e-3)
    with pytest.raises(MeasureError, match="Rf"):
        bench.read_network(-transfer[0], transfer[1], own[0], own[1], 1e5, 150e6)
    with pytest.raises(MeasureError, match="single pole"):
        bench.read_network(transfer[0], np.conj(transfer[1]), own[0], own[1], 1e5, 150e6)
    with pytest.raises(MeasureError, match="Rg"):
        bench.read_network(transfer[0], transfer[1], transfer[0], own[1], 1e5, 150e6)
    with pytest.raises(MeasureError, match="capacitance"):
        bench.read_network(transfer[0], transfer[1], own[0], np.conj(own[1]), 1e5, 150e6)


def test_z_node_read_back():
    def admittance(f, rt=950e6, ct=0.16e-12, cz=0.8e-12, rz=800.0):
        s = 2j * np.pi * f
        return 1 / rt + s * ct + s * cz / (1 + s * rz * cz)
    found = bench.z_node(admittance(1e3), admittance(1e6), admittance(150e6), 1e3, 1e6, 150e6)
    assert found == pytest.approx((950e6, 0.16e-12, 0.8e-12, 800.0), rel=2e-3)
    plain = admittance(150e6, cz=1e-24)
    with pytest.raises(MeasureError, match="branch"):
        bench.z_node(admittance(1e3, cz=1e-24), admittance(1e6, cz=1e-24), plain, 1e3, 1e6, 150e6)


def test_response_fails_on_bad_files(tmp_path):
    good = write(tmp_path / "good.txt", SWEEP[:50], np.ones(50) * (1 + 1j), np.ones(50) * 2j)
    assert bench.Response(good, ["a", "b"])["b"][0] == 2j
    lines = good.read_text().splitlines()
    (tmp_path / "text.txt").write_text("\n".join(lines[:10] + [" 1.0e+05 volts 0 1 0 0"] + lines[11:]) + "\n")
    write(tmp_path / "zero.txt", SWEEP[:50], np.zeros(50) + 0j, np.ones(50) + 0j)
    shifted = np.loadtxt(good)
    shifted[:, 3] *= 1.01
    np.savetxt(tmp_path / "sweeps.txt", shifted)
    write(tmp_path / "falling.txt", SWEEP[:50][::-1], np.ones(50) + 0j, np.ones(50) + 0j)
    for name in ("missing.txt", "text.txt", "zero.txt", "sweeps.txt", "falling.txt"):
        with pytest.raises(MeasureError):
            bench.Response(tmp_path / name, ["a", "b"])
    with pytest.raises(MeasureError):
        bench.Response(good, ["a"])


NOISE_TEXT = """noise marker x
frequency = 1.0000000000e+07
inoise_spectrum = 4.9244289009e-09
onoise_n.xdut.xmac.xcore.x12.nsg13_hv_nmos = 6.0000000000e-09
onoise_n.xdut.xmac.xcore.x12.nsg13_hv_nmos_idid = 5.9000000000e-09
onoise_n.xdut.xmac.xcore.x12.nsg13_hv_nmos_flicker = 0.0000000000e+00
onoise_n.xdut.xmac.xcore.x12.nsg13_hv_nmos_flicker = 1.0000000000e-12
onoise_n.xdut.xmac.xinsel.xm1.nsg13_hv_nmos = 3.0000000000e-09
onoise_r.xdut.xmac.xfb.xr1.r1 = 4.0000000000e-09
onoise_r.xdut.xmac.xfb.xr1.r1_thermal = 4.0000000000e-09
onoise_rsrc = 6.0000000000e-09
onoise_rsrc_thermal = 6.0000000000e-09
onoise_spectrum = 9.8488578018e-09
noise marker z
inoise_spectrum = 2.0000000000e-06
onoise_n.xdut.xmac.xcore.x12.nsg13_hv_nmos = 3.0000000000e-06
onoise_r.xdut.xmac.xfb.xr1.r1 = 4.0000000000e-06
onoise_spectrum = 5.0000000000e-06
"""


def test_noise_listing_read():
    at_x = bench.read_noise(NOISE_TEXT, "noise marker x")
    sources, total, gain = at_x
    assert sources == {"n.xdut.xmac.xcore.x12.nsg13_hv_nmos": 6e-9, "n.xdut.xmac.xinsel.xm1.nsg13_hv_nmos": 3e-9,
                       "r.xdut.xmac.xfb.xr1.r1": 4e-9, "rsrc": 6e-9}
    assert total == pytest.approx(math.sqrt(36 + 9 + 16 + 36) * 1e-9)
    assert gain == pytest.approx(2.0)
    at_z = bench.read_noise(NOISE_TEXT, "noise marker z")
    groups = bench.NoiseGroups({"xdut.xmac.xinsel.xm1": ("sg13_hv_nmos", ("probe", "sel_probe", "y", "vss")),
                                "xdut.xmac.xfb.xr1": ("rsil", ("out", "xfb_n1", "vss")),
                                "xdut.xmac.xcore.x12": ("sg13_hv_nmos", ("x", "y", "tail", "vss"))})
    found = bench.noise_figures(at_x, at_z, input_gain=0.5, zt_noise=1e6, temperature=27.0, groups=groups)
    # core 6 nV at X, gain 2 from the probe and 0.5 into Y, so 1.5 nV at Y; selector 3 nV over 2
    assert found.follower_v == pytest.approx(1.5e-9)
    assert found.selector_v == pytest.approx(1.5e-9)
    assert found.z_current_a == pytest.approx(3e-12)


def test_noise_groups_by_nets():
    # an extracted macro numbers its devices, so the groups come from models and nets
    groups = bench.NoiseGroups({"xdut.xmac.x3": ("sg13_hv_pmos", ("y", "sel_probeb", "probe", "vdd")),
                                "xdut.xmac.x4": ("rppd", ("xinsel_tap", "vdd", "vss")),
                                "xdut.xmac.x5": ("rsil", ("fbout", "xfb_n1", "vss")),
                                "xdut.xmac.x6": ("sg13_hv_pmos", ("xcore_fold", "y", "xcore_tail", "vdd"))})
    assert groups.selector_source("n.xdut.xmac.x3.nsg13_hv_pmos_idid")
    assert groups.selector_source("n.xdut.xmac.x4.nr1")
    assert groups.network_source("n.xdut.xmac.x5.nr1_body") and groups.network_source("rref")
    assert groups.input_source("rsrc") and not groups.input_source("n.xdut.xmac.x6.nsg13_hv_pmos")
    with pytest.raises(bench.NetlistError):
        bench.NoiseGroups({"xdut.xmac.x6": ("sg13_hv_pmos", ("xcore_fold", "y", "xcore_tail", "vdd"))})


def test_noise_listing_fails():
    with pytest.raises(MeasureError, match="add up"):
        bench.read_noise(NOISE_TEXT.replace("9.8488578018e-09", "1.0000000000e-08"), "noise marker x")
    with pytest.raises(MeasureError, match="once"):
        bench.read_noise(NOISE_TEXT, "noise marker y")
    with pytest.raises(MeasureError, match="not a number"):
        bench.read_noise(NOISE_TEXT.replace("3.0000000000e-06", "3.0e-06x"), "noise marker z")
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        bench.read_noise(NOISE_TEXT.replace("onoise_spectrum = 5.0000000000e-06", ""), "noise marker z")


@pytest.mark.parametrize("circuit", [150e6, 170e6])
def test_error_in_both_orders(circuit):
    found = bench.figures(typical(), quiet(frequency_hz=10e6), circuit, first_stage())
    model = found["model_bw_mhz"] * 1e6
    assert found["bw_error_pct"] == pytest.approx(abs(model / circuit - 1) * 100)
    assert found["bw_error_pct"] > 0


def test_responses_for_the_plot(tmp_path):
    # a circuit response equal to the model's must give two equal columns, 6.02 dB at low frequency
    p = typical()
    closed = bench.Response(write(tmp_path / "closed.txt", SWEEP, alap_model.closed_loop(p, SWEEP)), ["out"])
    bench.write_responses(tmp_path / "responses.txt", closed, p)
    table = np.loadtxt(tmp_path / "responses.txt")
    assert table.shape == (len(SWEEP), 3)
    assert np.allclose(table[:, 1], table[:, 2], atol=1e-4)
    assert table[0, 2] == pytest.approx(20 * np.log10(2 * (1 - 0.001)), abs=0.02)


@pytest.mark.parametrize("sink_y, sink_feedback", [(200e-6, 400e-6), (400e-6, 200e-6)])
def test_settling_figure_is_the_slower_edge(sink_y, sink_feedback):
    found = bench.slew_figures(typical(), first_stage(sink_y_a=sink_y, sink_feedback_a=sink_feedback))
    rise, fall = found["model_settle_rise_ns"], found["model_settle_fall_ns"]
    assert (rise > fall) == (sink_y < sink_feedback)
    assert found["model_settle_ns"] == max(rise, fall)
    assert found["slew_rise_ua"] == pytest.approx(sink_y * 1e6)
    assert found["slew_fall_ua"] == pytest.approx(sink_feedback * 1e6)


# first stage of the slew limit

STAGE = """* a follower's first stage as Magic draws it, one fold sink with its channel turned round
.subckt stage Y XFB X VDD VSS NB PB
XT tail PB VDD VDD sg13_hv_pmos w=4u l=1u
XA f1 XFB tail tail sg13_hv_pmos w=8u l=0.5u
XA2 tail XFB f1 tail sg13_hv_pmos w=8u l=0.5u
XB f2 Y tail tail sg13_hv_pmos w=16u l=0.5u
XS1 f1 NB VSS VSS sg13_hv_nmos w=4u l=2u
XS2 VSS NB f2 VSS sg13_hv_nmos w=4u l=2u
XK1 n1 NB f1 VSS sg13_hv_nmos w=4u l=0.5u
XO X g VSS VSS sg13_hv_nmos w=4u l=1u
XCM g X cap_cmim w=20u
+ l=20u $ miller
XCL X VSS cap_cmim w=5u l=5u
.ends stage
.subckt alap_macro PROBE X XFB Z VDD VSS
xs y XFB X VDD VSS nbias pbias stage
xsel PROBE y VDD VSS selector
.ends alap_macro
.subckt selector PROBE Y VDD VSS
XT PROBE VDD Y VSS sg13_hv_nmos w=4u l=0.45u
.ends selector
.subckt alap_ana probe out vdd vss
xmac probe x x out vdd vss alap_macro
.ends alap_ana
"""


def stage_of(tmp_path, text=STAGE):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    # no level of the project's own stands in for one that the netlist lacks
    return slew_bench.core_stage(path, {name: "" for name in slew_bench.LEVELS})


def test_first_stage_by_its_connections(tmp_path):
    stage = stage_of(tmp_path)
    names = {field: [device.name for device in getattr(stage, field)] for field in stage._fields}
    assert names == {"pair_feedback": ["xdut.xmac.xs.xa", "xdut.xmac.xs.xa2"], "pair_y": ["xdut.xmac.xs.xb"],
                     "sink_feedback": ["xdut.xmac.xs.xs1"], "sink_y": ["xdut.xmac.xs.xs2"],
                     "miller": ["xdut.xmac.xs.xcm"]}
    assert stage.miller[0].parameters == "w=20u l=20u"
    assert slew_bench.ngspice_name(stage.pair_y[0]) == "n.xdut.xmac.xs.xb.nsg13_hv_pmos"


def test_first_stage_of_the_schematic(tmp_path):
    texts = [slew_bench.level_text(name) for name in ("alap_vfollow", "alap_rgc_n", "alap_rgc_p", "alap_core", "alap_bias",
                                                       "alap_insel", "alap_diamond", "alap_fbnet", "alap_lshift",
                                                       "alap_macro", "alap_ana")]
    stage = stage_of(tmp_path, "\n".join(texts))
    for field in stage._fields:
        assert getattr(stage, field), field
    assert all("x" in device.nodes[:2] for device in stage.miller)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XCM g X", "XCM g VSS"), "no MIM capacitor"),
    (lambda text: text.replace("XS2 VSS NB f2 VSS", "XS2 VSS NB n2 VSS"), "no fold sink"),
    (lambda text: text.replace("XB f2 Y tail", "XB f2 Y t2"), "tail"),
    (lambda text: text.replace("XA2 tail XFB f1", "XA2 tail XFB f3"), "not one fold node"),
    (lambda text: text.replace("XB f2 Y", "XB f2 YY"), "gate on Y"),
    (lambda text: text.replace("xmac probe", "* xmac probe"), "not one"),
    (lambda text: text.replace(".subckt alap_macro", ".subckt other_macro"), "no alap_ana or no alap_macro"),
])
def test_garbled_first_stage_netlist_fails(tmp_path, change, message):
    with pytest.raises(NetlistError, match=message):
        stage_of(tmp_path, change(STAGE))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot be read"):
        slew_bench.core_stage(tmp_path / "none.spice", {name: "" for name in slew_bench.LEVELS})


LISTING = """@n.xdut.xmac.xs.xa.nsg13_hv_pmos[ids] = 1.0e-04
@n.xdut.xmac.xs.xa2.nsg13_hv_pmos[ids] = -1.0e-04
@n.xdut.xmac.xs.xb.nsg13_hv_pmos[ids] = 2.0e-04
@n.xdut.xmac.xs.xs1.nsg13_hv_nmos[ids] = 3.3e-04
@n.xdut.xmac.xs.xs2.nsg13_hv_nmos[ids] = -3.4e-04
miller0 = -3.0159289474e-05
"""


def test_slew_from_the_listing(tmp_path):
    found = slew_bench.read_slew(LISTING, stage_of(tmp_path))
    assert found.tail_a == pytest.approx(400e-6)
    assert found.sink_feedback_a == pytest.approx(330e-6)
    assert found.sink_y_a == pytest.approx(340e-6)
    assert found.mirror == pytest.approx(140 / 130)
    assert found.miller_farad == pytest.approx(3.0159289474e-05 / (2 * np.pi * 1e6))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("@n.xdut.xmac.xs.xs1", "@n.xdut.xmac.xs.xq"), "no current of"),
    (lambda text: text.replace("2.0e-04", "2.0e-O4"), "not a number"),
    (lambda text: text.replace("2.0e-04", "nan"), "not finite"),
    (lambda text: text.replace("miller0 =", "other ="), "Miller capacitors measured"),
    (lambda text: text.replace("3.3e-04", "1.9e-04"), "not folded"),
])
def test_garbled_listing_fails(tmp_path, change, message):
    with pytest.raises(NetlistError, match=message):
        slew_bench.read_slew(change(LISTING), stage_of(tmp_path))
