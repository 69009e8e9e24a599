import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
IDEAL_GAIN = 4.0
FULL_SCALE_IN = 0.25             # differential input for 1 V differential output
SLEW_SHARE = 1.5                 # differential slew current of the K = 3 RFC OTA, in units of I0
THD_POINTS = 4096
THD_CYCLES = 67                  # prime, so every harmonic lands on its own bin
THD_HARMONICS = 9


class ParameterError(ValueError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    temp_c: float
    cs: float                    # sampling capacitor, a side
    cf: float                    # feedback capacitor, a side
    cp: float                    # summing-node parasitics of the network, a side
    cout: float                  # output load besides Cf and the OTA, a side
    i0: float                    # OTA tail current
    cap_mismatch: float          # relative error of Cs/Cf, an input
    freq: np.ndarray
    y11: np.ndarray              # differential half-circuit admittances of the OTA
    y12: np.ndarray
    y21: np.ndarray
    y22: np.ndarray
    supply_in: np.ndarray        # input and output currents per supply volt, ports held
    supply_out: np.ndarray
    noise_in: np.ndarray         # differential input-referred density, V^2/Hz, on freq
    transfer_vod: np.ndarray     # static transfer: output and the input it needs
    transfer_vid: np.ndarray


SCALARS = ("temp_c", "cs", "cf", "cp", "cout", "i0", "cap_mismatch")
POSITIVE = ("cs", "cf", "cout", "i0")
SPECTRA = ("y11", "y12", "y21", "y22", "supply_in", "supply_out")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"parameter {name} is not finite: {value!r}")
    return float(value)


def _real_array(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"parameter {name} is not a list of numbers") from error
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ParameterError(f"parameter {name} must be a finite list of two or more numbers")
    return array


def _complex_array(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"parameter {name} is not a list of [real, imaginary] pairs") from error
    if array.ndim != 2 or array.shape[1] != 2 or not np.all(np.isfinite(array)):
        raise ParameterError(f"parameter {name} must be a finite list of [real, imaginary] pairs")
    return array[:, 0] + 1j * array[:, 1]


def parameters_from_dict(data):
    """Check every block-bench result and build the parameters; anything missing or odd raises."""
    if not isinstance(data, dict):
        raise ParameterError("parameters must be a mapping")
    names = {field.name for field in fields(Parameters)}
    missing = sorted(names - data.keys())
    if missing:
        raise ParameterError("missing parameters: " + ", ".join(missing))
    unknown = sorted(data.keys() - names)
    if unknown:
        raise ParameterError("unknown parameters: " + ", ".join(unknown))

    values = {name: _number(name, data[name]) for name in SCALARS}
    for name in POSITIVE:
        if values[name] <= 0:
            raise ParameterError(f"parameter {name} must be positive: {values[name]}")
    if values["cp"] < 0:
        raise ParameterError(f"parameter cp must not be negative: {values['cp']}")
    if not -0.5 < values["cap_mismatch"] < 0.5:
        raise ParameterError(f"cap_mismatch out of range: {values['cap_mismatch']}")

    freq = _real_array("freq", data["freq"])
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ParameterError("freq must be positive and rising")
    values["freq"] = freq
    for name in SPECTRA:
        values[name] = _complex_array(name, data[name])
    noise_in = _real_array("noise_in", data["noise_in"])
    if np.any(noise_in <= 0):
        raise ParameterError("noise_in must be positive")
    values["noise_in"] = noise_in
    for name in SPECTRA + ("noise_in",):
        if values[name].size != freq.size:
            raise ParameterError(f"parameter {name} has {values[name].size} points, freq has {freq.size}")

    vod = values["transfer_vod"] = _real_array("transfer_vod", data["transfer_vod"])
    vid = values["transfer_vid"] = _real_array("transfer_vid", data["transfer_vid"])
    if vod.size != vid.size:
        raise ParameterError("transfer_vod and transfer_vid differ in length")
    if vod.size < 8:
        raise ParameterError("too few points in the static transfer")
    if np.any(np.diff(vod) <= 0):
        raise ParameterError("transfer_vod must rise")
    if vod[0] > -1.0 or vod[-1] < 1.0:
        raise ParameterError("the static transfer must span -1 V to +1 V")
    return Parameters(**values)


def load_parameters(path):
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from error
    return parameters_from_dict(data)


# CAPACITANCES AND FEEDBACK

def omega(p):
    return 2 * math.pi * p.freq


def input_capacitance(p):
    """Cin = Im(Y11)/w with the output held, at the lowest frequency."""
    return p.y11[0].imag / omega(p)[0]


def feedback_parasitic(p):
    """Cx = -Im(Y12)/w, output-to-input capacitance of the OTA, in parallel with Cf."""
    return -p.y12[0].imag / omega(p)[0]


def output_capacitance(p):
    return p.y22[0].imag / omega(p)[0]


def total_capacitance(p):
    return p.cs + p.cf + p.cp + input_capacitance(p)


def feedback_factor(p):
    """beta = (Cf + Cx)/(Cs + Cf + Cp + Cin)"""
    return (p.cf + feedback_parasitic(p)) / total_capacitance(p)


def load_capacitance(p):
    """Differential-mode load of one output: external load, Cf in series with the rest, the OTA's own."""
    c_rest = p.cs + p.cp + input_capacitance(p)
    return p.cout + p.cf * c_rest / (p.cf + c_rest) + output_capacitance(p)


# STATIC TRANSFER

def static_input(p):
    """Differential OTA input that holds a differential output, from the DC sweep."""
    return CubicSpline(p.transfer_vod, p.transfer_vid)


def static_output(p, vid):
    """Charge balance of the summing node: (Cf + Cx) vod = Cs vid + Ctot vin_ota(vod)."""
    vid = np.asarray(vid, dtype=float)
    transfer = static_input(p)
    cs = p.cs * (1 + p.cap_mismatch)
    cfb = p.cf + feedback_parasitic(p)
    ctot = total_capacitance(p)
    vod = cs / cfb * vid
    for _ in range(50):
        update = (cs * vid + ctot * transfer(vod)) / cfb
        if np.max(np.abs(update - vod)) < 1e-14:
            return update
        vod = update
    raise ArithmeticError("static output did not converge")


def open_loop_gain_db(p, vod):
    """Small-signal gain -dvod/dvin of the OTA at an output level."""
    slope = static_input(p)(np.asarray(vod, dtype=float), 1)
    return 20 * np.log10(np.abs(1 / slope))


# LOOP

def loop_gain(p):
    """Amplify-phase loop gain, broken at the OTA gate with the network loaded by Y11."""
    s = 1j * omega(p)
    network = (s * p.cf - p.y12) / (s * (p.cs + p.cp + p.cf) + p.y11)
    output = -p.y21 / (s * (p.cout + p.cf) + p.y22 - s * p.cf * network)
    return -network * output


def crossover(p):
    """Loop crossover frequency (Hz) and phase margin (degrees)."""
    loop = loop_gain(p)
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise ArithmeticError("loop gain does not cross unity in the frequency range")
    k = below[0]
    log_f = np.interp(0, -np.log(magnitude[k - 1:k + 1]), np.log(p.freq[k - 1:k + 1]))
    phase = np.unwrap(np.angle(loop))
    return math.exp(log_f), 180 + math.degrees(np.interp(log_f, np.log(p.freq), phase))


def loop_poles(p):
    """Two-pole loop wt/(s (1 + s/w2)) with the measured crossover and margin."""
    fc, pm = crossover(p)
    wc = 2 * math.pi * fc
    if pm >= 89.99:
        return wc, math.inf
    w2 = wc / math.tan(math.radians(90 - pm))
    return wc * math.sqrt(1 + (wc / w2) ** 2), w2


# SETTLING

def linear_error(t, step, wt, w2):
    """Error left t after a step: E(s) = step (s + w2)/(s^2 + w2 s + wt w2), or step e^(-wt t)."""
    if math.isinf(w2):
        return step * math.exp(-wt * t)
    root = np.sqrt(complex(w2 * w2 / 4 - wt * w2))
    if abs(root) < 1e-9 * w2:
        # double pole at -w2/2
        return step * math.exp(-w2 * t / 2) * (1 + w2 * t / 2)
    s1, s2 = -w2 / 2 + root, -w2 / 2 - root
    error = (s1 + w2) / (s1 - s2) * np.exp(s1 * t) + (s2 + w2) / (s2 - s1) * np.exp(s2 * t)
    return step * error.real


def slew_rate(p):
    """Differential slew rate, 1.5 I0/CL."""
    return SLEW_SHARE * p.i0 / load_capacitance(p)


def slew_time(p, step):
    wt, _ = loop_poles(p)
    linear_limit = slew_rate(p) / wt
    return max(0.0, (abs(step) - linear_limit) / slew_rate(p))


def settling_error(p, step, t):
    """|output - final| at t into the amplify phase: slewing, then linear settling."""
    wt, w2 = loop_poles(p)
    rate = slew_rate(p)
    t_slew = slew_time(p, step)
    if t <= t_slew:
        return abs(step) - rate * t
    return abs(linear_error(t - t_slew, min(abs(step), rate / wt), wt, w2))


# GAIN

def sampled_output(p, vid, t_amplify):
    """Output at the sampling instant: static charge balance less the settling error."""
    vod = static_output(p, vid)
    error = np.array([settling_error(p, v, t_amplify) for v in np.atleast_1d(vod)])
    return vod - np.sign(vod) * error.reshape(vod.shape)


def gain_error_pct(p, t_amplify, vid=FULL_SCALE_IN):
    """(G/4 - 1) in % from +vid and -vid, as the gain bench reads it."""
    plus, minus = sampled_output(p, np.array([vid, -vid]), t_amplify)
    return 100 * ((plus - minus) / (2 * vid) / IDEAL_GAIN - 1)


# DISTORTION

def harmonic_distortion_dbc(samples, cycles, harmonics=THD_HARMONICS):
    """THD of a coherent record: harmonic power over the fundamental's, bins folded."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[cycles]
    power = 0.0
    for k in range(2, harmonics + 1):
        bin_index = (k * cycles) % points
        if bin_index > points // 2:
            bin_index = points - bin_index
        power += spectrum[bin_index]
    return 10 * math.log10(power / fundamental)


def thd_dbc(p, t_amplify, output_amplitude=1.0):
    """THD of the sampled output over a coherent record at the given differential amplitude."""
    n = np.arange(THD_POINTS)
    vid = output_amplitude / IDEAL_GAIN * np.sin(2 * math.pi * THD_CYCLES * n / THD_POINTS)
    return harmonic_distortion_dbc(sampled_output(p, vid, t_amplify), THD_CYCLES)


# NOISE
# ngspice has no periodic noise analysis and its devices are silent in transient, so the
# amplify-phase noise is an estimate from .noise densities shaped by the closed loop.

def closed_loop_response(p, drive_gate, drive_output):
    """Half-circuit output for currents into the summing node and the output, bottom plates held."""
    s = 1j * omega(p)
    a11 = s * (p.cs + p.cp + p.cf) + p.y11
    a12 = p.y12 - s * p.cf
    a21 = p.y21 - s * p.cf
    a22 = s * (p.cout + p.cf) + p.y22
    return (a11 * -drive_output - a21 * -drive_gate) / (a11 * a22 - a12 * a21)


def noise_gain(p):
    """Output over the input-referred noise voltage, taken as channel noise Y21 vn at the output."""
    return closed_loop_response(p, np.zeros_like(p.y21), p.y21)


def sampled_noise_variance(p):
    """kT/C charge trapped on each summing node as S2 opens, seen at the differential output."""
    kt = BOLTZMANN * (p.temp_c + 273.15)
    return 2 * kt * total_capacitance(p) / (p.cf + feedback_parasitic(p)) ** 2


def amplifier_noise_variance(p):
    """OTA density through the closed loop, from the lowest frequency of the run upward."""
    density = np.abs(noise_gain(p)) ** 2 * p.noise_in
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(p.freq)))


def output_noise_rms(p):
    return math.sqrt(sampled_noise_variance(p) + amplifier_noise_variance(p))


# SUPPLY

def supply_gain(p):
    """Differential output per supply volt through the closed loop."""
    return closed_loop_response(p, p.supply_in, p.supply_out)


def psrr_db(p, f_max=1e6):
    """Input-referred PSRR, worst from the lowest frequency to f_max."""
    band = p.freq <= f_max
    feedthrough = np.max(np.abs(supply_gain(p)[band]))
    if not feedthrough > 0:
        raise ArithmeticError("supply gain is zero, so the PSRR cannot be read")
    return 20 * math.log10(IDEAL_GAIN / feedthrough)
