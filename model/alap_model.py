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
    gamma_delay_s: float

    # feedback network: Rf with the lag of its substrate capacitance, Rg, and the capacitance at X
    rf_ohm: float
    rf_lag_s: float
    rg_ohm: float
    cx_farad: float

    # the follower's own loop: the lag of GP and the mirror path, and a zero, negative in the right half-plane
    alpha_lag_hz: float = NONE_HZ
    alpha_zero_hz: float = NONE_HZ
    # the lag of the follower's loop as X's inductance carries it
    lx_lag_s: float = 0.0

    def __post_init__(self):
        _check(self, signed=("rx_ohm", "ct_farad", "rf_lag_s", "gamma_delay_s", "alpha_zero_hz", "lx_lag_s"))
        if self.alpha_zero_hz == 0:
            raise ModelError("alpha_zero_hz is 0, but a zero must lie away from the origin")


@dataclass(frozen=True)
class Slew:
    """The follower's first stage at rest and its Miller capacitance from X to the gate nodes."""
    tail_a: float
    # fold sink of the Y half, which pulls on GN through its cascode
    sink_y_a: float
    # fold sink of the XFB half, which pushes into GP through the mirror
    sink_feedback_a: float
    # the mirror's gain, the Y half's fold current over the XFB half's at rest
    mirror: float
    miller_farad: float

    def __post_init__(self):
        _check(self)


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
    """The follower's closed loop, crossing at alpha_pole_hz with the lag of its second pole at alpha_lag_hz."""
    pole, lag = 2 * np.pi * p.alpha_pole_hz, 2 * np.pi * p.alpha_lag_hz
    return p.alpha * (1 + s / (2 * np.pi * p.alpha_zero_hz)) / (1 + s / pole + s**2 / (pole * lag))


def x_impedance(p, s):
    return p.rx_ohm + s * p.lx_henry * (1 + s * p.lx_lag_s)


def z_impedance(p, s):
    branch = s * p.cz_farad / (1 + s * p.rz_ohm * p.cz_farad)
    return 1 / (1 / p.rt_ohm + s * p.ct_farad + branch)


def buffer_gain(p, s):
    return p.gamma * np.exp(-s * p.gamma_delay_s) / (1 + s / (2 * np.pi * p.gamma_pole_hz))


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


# step response

STEP_WINDOW_S = 400e-9
STEP_TOP_HZ = 20e9


def step_response(response, duration=STEP_WINDOW_S, top_hz=STEP_TOP_HZ):
    """Times and unit step response of a frequency response, response(frequency in Hz), from t = 0 to duration.

    The step response less its mean slope is summed as a Fourier series over a period of twice the duration, so the
    response must settle within the duration, and it must be small at top_hz.
    """
    if duration <= 0 or top_hz <= 0:
        raise ModelError("the duration and the top frequency must be positive")
    period = 2 * duration
    count = 2 * int(math.ceil(top_hz * period))
    frequency = np.arange(count // 2 + 1) / period
    near = 1e-3 / period
    values = np.asarray(response(np.append(frequency, near)), dtype=complex)
    if values.shape != (len(frequency) + 1,) or not np.all(np.isfinite(values)):
        raise ModelError("the response is not finite at every frequency")
    values, delay = values[:-1], -values[-1].imag / (2 * np.pi * near * values[0].real)
    integral = np.zeros_like(values)
    integral[1:] = values[1:] / (2j * np.pi * frequency[1:])
    ripple = np.fft.irfft(integral, n=count) * count / period
    time = np.arange(count) * period / count
    # the series' mean comes from the group delay, because the truncated sum is least accurate at the step itself
    step = values[0].real * (time / period + 0.5 - delay / period) + ripple
    keep = time <= duration
    return time[keep], step[keep]


def settling_time(time, wave, final, band):
    """Time from the step at t = 0 until the wave, which starts at 0, last leaves band times final around final.

    The last quarter of the wave must lie within a tenth of that band.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("time and wave must be equal arrays on rising times")
    if not np.all(np.isfinite(wave)) or final == 0 or not 0 < band < 1:
        raise ModelError("the wave must be finite, its final value not zero and the band between 0 and 1")
    tolerance = band * abs(final)
    miss = np.abs(wave - final)
    if np.max(miss[time >= time[0] + 0.75 * (time[-1] - time[0])]) > tolerance / 10:
        raise ModelError(f"the step does not settle at {final:.6g} within {time[-1]:g} s")
    outside = np.nonzero(miss > tolerance)[0]
    if not outside.size:
        return float(time[0])
    k = outside[-1]
    edge = final + np.sign(wave[k] - final) * tolerance
    return float(time[k] + (edge - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k]))


# follower slew limit

def slew_currents(slew):
    """(rise, fall): the current that the first stage can pull from the gate nodes with X rising and push into them
    with X falling, once the input pair is wholly steered.

    Rising, the XFB half carries the whole tail: the Y half's sink pulls on GN, and whatever the XFB half's sink has
    left over the tail reaches GP through the mirror against it. Falling is the mirror image.
    """
    rise = slew.sink_y_a - slew.mirror * max(slew.sink_feedback_a - slew.tail_a, 0.0)
    fall = slew.mirror * slew.sink_feedback_a - max(slew.sink_y_a - slew.tail_a, 0.0)
    if rise <= 0 or fall <= 0:
        raise ModelError(f"the first stage leaves {rise:.4g} A rising and {fall:.4g} A falling, so it cannot slew")
    return rise, fall


def slew_rates(slew):
    """(rise, fall) of X in V/s, the first stage's current over the Miller capacitance."""
    rise, fall = slew_currents(slew)
    return rise / slew.miller_farad, fall / slew.miller_farad


def slewed_step(p, rate, step_v, duration=STEP_WINDOW_S, top_hz=STEP_TOP_HZ):
    """Times and pad of a rising step of step_v at the probe source, which reaches the loop as a ramp of rate.

    The pad is rate times the integral of the model's step response s over the last T = step_v/rate.
    """
    if not rate > 0 or not math.isfinite(rate):
        raise ModelError(f"a slew rate of {rate!r} V/s is not positive and finite")
    time, step = step_response(lambda frequency: closed_loop(p, frequency), duration, top_hz)
    return time, rate * (integral(time, step, time) - integral(time, step, time - step_v / rate))


def integral(time, wave, until):
    """The integral from 0 of a wave, taken as linear between its samples, to each time in until; 0 before 0."""
    until = np.asarray(until, dtype=float)
    width = np.diff(time)
    area = np.concatenate(([0.0], np.cumsum((wave[1:] + wave[:-1]) / 2 * width)))
    k = np.clip(np.searchsorted(time, until, side="right") - 1, 0, len(time) - 2)
    into = until - time[k]
    found = area[k] + wave[k] * into + (wave[k + 1] - wave[k]) * into**2 / (2 * width[k])
    return np.where(until < time[0], 0.0, found)


def edge_settling(p, slew, step_v, bands=(0.01, 0.001), duration=STEP_WINDOW_S, top_hz=STEP_TOP_HZ):
    """{"rise": [...], "fall": [...]}: settling times of a step of step_v in each direction, one for each band.

    The model is linear about one input, so a falling step is a rising one at the falling rate.
    """
    if not step_v > 0:
        raise ModelError(f"a step of {step_v!r} V is not positive")
    found = {}
    for edge, rate in zip(("rise", "fall"), slew_rates(slew)):
        time, pad = slewed_step(p, rate, step_v, duration, top_hz)
        found[edge] = [settling_time(time, pad, step_v * dc_gain(p), band) for band in bands]
    return found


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
