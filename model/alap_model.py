import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15
REFERENCE_HZ = 1e5


class ModelError(Exception):
    pass


def _check(owner, signed=()):
    for field in fields(owner):
        value = getattr(owner, field.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{field.name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ModelError(f"{field.name} is {value}, not finite")
        if field.name not in signed and value <= 0:
            raise ModelError(f"{field.name} is {value}, but it must be positive")


# a pole or zero this high stands for none
NONE_HZ = 1e15


@dataclass(frozen=True)
class Parameters:
    # input network, probe source and selector into Y
    input_pole_hz: float

    # follower, as the current-feedback loop sees it
    alpha: float
    alpha_pole_hz: float
    alpha_delay_s: float
    rx_ohm: float
    lx_henry: float

    # current followers
    beta: float

    # Z node, with Cz and its series Rz as a branch
    rt_ohm: float
    ct_farad: float
    cz_farad: float
    rz_ohm: float

    # diamond into its load
    gamma: float
    gamma_pole_hz: float

    # feedback network: Rf with the lag of its substrate capacitance, Rg, and the capacitance at X
    rf_ohm: float
    rf_lag_s: float
    rg_ohm: float
    cx_farad: float

    # where the follower's gain rises above alpha in the band, a zero takes the place of its pole
    alpha_zero_hz: float = NONE_HZ

    def __post_init__(self):
        _check(self, signed=("alpha_delay_s", "rx_ohm", "ct_farad", "rf_lag_s"))


@dataclass(frozen=True)
class Noise:
    """Noise densities at one frequency: voltages in V/rtHz, currents in A/rtHz."""
    follower_v: float
    selector_v: float
    z_current_a: float
    source_ohm: float
    temperature_c: float
    frequency_hz: float

    def __post_init__(self):
        _check(self, signed=("temperature_c",))
        if self.temperature_c <= -CELSIUS_ZERO:
            raise ModelError(f"temperature {self.temperature_c} C is below absolute zero")


def laplace(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0 or np.any(~np.isfinite(frequency)) or np.any(frequency < 0):
        raise ModelError("frequencies must be finite and not negative")
    return 2j * np.pi * frequency


def network_admittances(rf, rf_lag, rg, cx, s):
    """Admittance from X to ground with OUT held (Yxx) and transfer admittance from OUT into X (Yxo)."""
    return 1 / rf + 1 / rg + s * cx, 1 / (rf * (1 + s * rf_lag))


def feedback_network(p, s):
    return network_admittances(p.rf_ohm, p.rf_lag_s, p.rg_ohm, p.cx_farad, s)


def input_network(p, s):
    return 1 / (1 + s / (2 * np.pi * p.input_pole_hz))


def follower_gain(p, s):
    return (p.alpha * np.exp(-s * p.alpha_delay_s) * (1 + s / (2 * np.pi * p.alpha_zero_hz))
            / (1 + s / (2 * np.pi * p.alpha_pole_hz)))


def x_impedance(p, s):
    return p.rx_ohm + s * p.lx_henry


def z_impedance(p, s):
    branch = s * p.cz_farad / (1 + s * p.rz_ohm * p.cz_farad)
    return 1 / (1 / p.rt_ohm + s * p.ct_farad + branch)


def buffer_gain(p, s):
    return p.gamma / (1 + s / (2 * np.pi * p.gamma_pole_hz))


def transimpedance(p, s):
    return p.beta * z_impedance(p, s) * buffer_gain(p, s)


def loop_terms(p, s):
    """Yxx, Yxo, Zx, T and the loop's denominator 1 + Yxx Zx + T Yxo."""
    yxx, yxo = feedback_network(p, s)
    zx = x_impedance(p, s)
    t = transimpedance(p, s)
    return yxx, yxo, zx, t, 1 + yxx * zx + t * yxo


def closed_loop(p, frequency):
    """Vout/Vin from the probe source. With resistive Rf and Rg it is alpha A T / (T + Rf + A Zx), A = 1 + Rf/Rg."""
    s = laplace(frequency)
    yxx, _, _, t, denominator = loop_terms(p, s)
    return input_network(p, s) * follower_gain(p, s) * t * yxx / denominator


def dc_gain(p):
    return float(np.real(closed_loop(p, [0.0])[0]))


def gain_error_pct(p, ideal=2.0):
    return abs(dc_gain(p) / ideal - 1) * 100


def bandwidth_hz(frequency, response, reference_hz=REFERENCE_HZ):
    """First frequency above reference_hz where |response| falls 3 dB below its value there, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise ModelError("frequency and response must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("frequency must be positive and rising")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ModelError("response must be finite and not zero")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise ModelError(f"the sweep does not hold the reference at {reference_hz:g} Hz")
    level = 20 * np.log10(magnitude)
    limit = np.interp(np.log(reference_hz), np.log(frequency), level) - 3
    above = np.nonzero((frequency > reference_hz) & (level < limit))[0]
    if not above.size:
        raise ModelError("the response never falls 3 dB within the sweep")
    k = above[0]
    fraction = (level[k - 1] - limit) / (level[k - 1] - level[k])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def model_bandwidth_hz(p, start=1e5, stop=3e9, per_decade=200):
    frequency = np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)
    return bandwidth_hz(frequency, closed_loop(p, frequency), reference_hz=start)


def output_noise_terms(p, noise):
    """Output noise density of each source in V/rtHz at noise.frequency_hz.

    The X ends of Rf and Rg carry their Norton currents into X. The OUT end of Rf is driven by the closed loop's low
    output impedance, so its share is left out.
    """
    s = laplace([noise.frequency_hz])
    yxx, _, zx, t, denominator = loop_terms(p, s)
    from_input = closed_loop(p, [noise.frequency_hz])
    from_y = from_input / input_network(p, s)
    from_x = t / denominator
    from_z = buffer_gain(p, s) * z_impedance(p, s) * (1 + yxx * zx) / denominator
    kt4 = 4 * BOLTZMANN * (noise.temperature_c + CELSIUS_ZERO)
    terms = {
        "source": math.sqrt(kt4 * noise.source_ohm) * from_input,
        "selector": noise.selector_v * from_input,
        "follower": noise.follower_v * from_y,
        "z_current": noise.z_current_a * from_z,
        "rf": math.sqrt(kt4 / p.rf_ohm) * from_x,
        "rg": math.sqrt(kt4 / p.rg_ohm) * from_x,
    }
    return {name: float(np.abs(value[0])) for name, value in terms.items()}


def output_noise(p, noise):
    return math.sqrt(sum(value**2 for value in output_noise_terms(p, noise).values()))


def input_noise(p, noise):
    """Output noise referred to the probe source, in V/rtHz."""
    return output_noise(p, noise) / float(np.abs(closed_loop(p, [noise.frequency_hz])[0]))
