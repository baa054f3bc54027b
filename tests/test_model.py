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
from alap_model import NONE_HZ, ModelError, Noise, Parameters, follower_gain  # noqa: E402
from settle import MeasureError  # noqa: E402

SWEEP = np.logspace(3, np.log10(3e9), 327)
FOUR_KT = 4 * 1.380649e-23 * 300.15
# the benches take the -3 dB point, which lies just below a single pole's -3.01 dB
THREE_DB = math.sqrt(10**0.3 - 1)


def ideal(**changes):
    """A conveyor with no parasitics: every pole far away, Zx and the network's capacitance negligible."""
    values = dict(input_pole_hz=1e15, alpha=1.0, alpha_pole_hz=1e15, alpha_delay_s=0.0, rx_ohm=0.0, lx_henry=1e-18,
                  beta=1.0, rt_ohm=1e15, ct_farad=1e-12, cz_farad=1e-24, rz_ohm=1.0, gamma=1.0, gamma_pole_hz=1e15,
                  rf_ohm=1000.0, rf_lag_s=0.0, rg_ohm=1000.0, cx_farad=1e-24)
    values.update(changes)
    return Parameters(**values)


def quiet(**changes):
    values = dict(follower_v=1e-30, selector_v=1e-30, z_current_a=1e-30, source_ohm=100.0, temperature_c=27.0,
                  frequency_hz=1e3)
    values.update(changes)
    return Noise(**values)


def typical():
    return Parameters(input_pole_hz=4.1e9, alpha=0.999, alpha_pole_hz=237e6, alpha_delay_s=42e-12, rx_ohm=-0.0004,
                      lx_henry=596e-9, beta=0.9993, rt_ohm=988e6, ct_farad=0.154e-12, cz_farad=0.805e-12,
                      rz_ohm=722.0, gamma=0.905, gamma_pole_hz=793e6, rf_ohm=1000.0, rf_lag_s=38.7e-12,
                      rg_ohm=1000.0, cx_farad=0.156e-12)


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
    pole, zero, delay = bench.pole_and_delay(np.exp(-2j * np.pi * 150e6 * 40e-12) / (1 + 1j * 150 / 240), 150e6)
    assert (pole, zero) == (pytest.approx(240e6), NONE_HZ)
    assert delay == pytest.approx(40e-12)
    pole, zero, delay = bench.pole_and_delay(np.exp(2j * np.pi * 150e6 * 40e-12) / (1 + 1j * 150 / 240), 150e6)
    assert delay == pytest.approx(-40e-12)

    # a follower that peaks in the band reads as a zero
    pole, zero, delay = bench.pole_and_delay(np.exp(-2j * np.pi * 150e6 * 40e-12) * (1 + 1j * 150 / 1300), 150e6)
    assert (pole, zero) == (NONE_HZ, pytest.approx(1300e6))
    assert delay == pytest.approx(40e-12)
    for bad in (0.0, complex(math.inf, 0), complex(math.nan, 0)):
        with pytest.raises(MeasureError, match="neither a pole nor a zero"):
            bench.pole_and_delay(bad, 150e6)


@pytest.mark.parametrize("zero, pole", [(1.3e9, NONE_HZ), (NONE_HZ, 1.3e9)])
def test_follower_zero_and_pole_mirror(zero, pole):
    s = 2j * np.pi * 150e6
    gain = follower_gain(ideal(alpha_pole_hz=pole, alpha_zero_hz=zero), s)
    expected = 1 + s / (2 * np.pi * 1.3e9)
    assert gain == pytest.approx(expected if zero < pole else 1 / expected)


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
onoise_n.xdut.xcore.x12.nsg13_hv_nmos = 6.0000000000e-09
onoise_n.xdut.xcore.x12.nsg13_hv_nmos_idid = 5.9000000000e-09
onoise_n.xdut.xcore.x12.nsg13_hv_nmos_flicker = 0.0000000000e+00
onoise_n.xdut.xcore.x12.nsg13_hv_nmos_flicker = 1.0000000000e-12
onoise_n.xdut.xinsel.xm1.nsg13_hv_nmos = 3.0000000000e-09
onoise_r.xdut.xfb.xr1.r1 = 4.0000000000e-09
onoise_r.xdut.xfb.xr1.r1_thermal = 4.0000000000e-09
onoise_rsrc = 6.0000000000e-09
onoise_rsrc_thermal = 6.0000000000e-09
onoise_spectrum = 9.8488578018e-09
noise marker z
inoise_spectrum = 2.0000000000e-06
onoise_n.xdut.xcore.x12.nsg13_hv_nmos = 3.0000000000e-06
onoise_r.xdut.xfb.xr1.r1 = 4.0000000000e-06
onoise_spectrum = 5.0000000000e-06
"""


def test_noise_listing_read():
    at_x = bench.read_noise(NOISE_TEXT, "noise marker x")
    sources, total, gain = at_x
    assert sources == {"n.xdut.xcore.x12.nsg13_hv_nmos": 6e-9, "n.xdut.xinsel.xm1.nsg13_hv_nmos": 3e-9,
                       "r.xdut.xfb.xr1.r1": 4e-9, "rsrc": 6e-9}
    assert total == pytest.approx(math.sqrt(36 + 9 + 16 + 36) * 1e-9)
    assert gain == pytest.approx(2.0)
    at_z = bench.read_noise(NOISE_TEXT, "noise marker z")
    found = bench.noise_figures(at_x, at_z, input_gain=0.5, zt_noise=1e6, temperature=27.0)
    # core 6 nV at X, gain 2 from the probe and 0.5 into Y, so 1.5 nV at Y; selector 3 nV over 2
    assert found.follower_v == pytest.approx(1.5e-9)
    assert found.selector_v == pytest.approx(1.5e-9)
    assert found.z_current_a == pytest.approx(3e-12)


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
    found = bench.figures(typical(), quiet(frequency_hz=10e6), circuit)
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
