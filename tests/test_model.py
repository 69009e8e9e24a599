import json
import math

import numpy as np
import pytest

from bagstack import model

CS = 2e-12
CF = 0.5e-12
CIN = 0.5e-12                    # so Ctot = 3 pF and beta = 1/6
COUT = 2.5e-12
GM = 3e-3
A0 = 1e4


# SYNTHETIC OTA
# A single-pole OTA of known gm, gain and input capacitance, with a static transfer that may
# carry a cubic term: vin = -(vod/A0 + cubic vod^3).

def synthetic(cubic=0.0, **changes):
    freq = np.logspace(3, 10, 141)
    s = 2j * math.pi * freq
    vod = np.linspace(-1.05, 1.05, 85)
    data = {
        "temp_c": 27.0, "cs": CS, "cf": CF, "cp": 0.0, "cout": COUT, "i0": 250e-6,
        "cap_mismatch": 0.0, "freq": freq.tolist(),
        "y11": pairs(s * CIN), "y12": pairs(0 * s), "y21": pairs(GM + 0 * s),
        "y22": pairs(GM / A0 + 0 * s), "supply_in": pairs(0 * s), "supply_out": pairs(1e-6 + 0 * s),
        "noise_in": np.full(freq.size, 1e-16).tolist(),
        "transfer_vod": vod.tolist(), "transfer_vid": (-(vod / A0 + cubic * vod ** 3)).tolist(),
    }
    data.update(changes)
    return data


def pairs(values):
    return [[float(v.real), float(v.imag)] for v in np.asarray(values, dtype=complex)]


def parameters(**changes):
    return model.parameters_from_dict(synthetic(**changes))


# GAIN ERROR

def test_feedback_factor():
    assert model.feedback_factor(parameters()) == pytest.approx(1 / 6, rel=1e-9)


def test_gain_error_at_finite_loop_gain():
    # (Cs/Cf) / (1 + 1/(A0 beta)) against 4, settled
    expected = 100 * (1 / (1 + 6 / A0) - 1)
    assert model.gain_error_pct(parameters(), 1e-6) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(-0.05996, rel=1e-3)


def test_gain_error_with_capacitor_mismatch():
    # +0.1 % on Cs/Cf adds +0.1 % of gain
    expected = 100 * (1.001 / (1 + 6 / A0) - 1)
    assert model.gain_error_pct(parameters(cap_mismatch=0.001), 1e-6) == pytest.approx(expected, rel=1e-4)


def test_gain_error_ignores_offset():
    data = synthetic()
    data["transfer_vid"] = (np.asarray(data["transfer_vid"]) + 1e-3).tolist()
    expected = 100 * (1 / (1 + 6 / A0) - 1)
    assert model.gain_error_pct(model.parameters_from_dict(data), 1e-6) == pytest.approx(expected, rel=1e-4)


def test_static_gain_at_zero_output():
    assert model.open_loop_gain_db(parameters(), 0.0) == pytest.approx(80.0, abs=1e-6)


# LOOP AND SETTLING

def test_single_pole_crossover():
    p = parameters()
    load = COUT + CF * (CS + CIN) / (CS + CF + CIN)
    expected = math.sqrt((GM / 6) ** 2 - (GM / A0) ** 2) / (2 * math.pi * load)
    fc, pm = model.crossover(p)
    assert fc == pytest.approx(expected, rel=2e-3)
    assert pm == pytest.approx(90.0, abs=0.1)


def test_single_pole_settling_error():
    assert model.linear_error(10e-9, 1.0, 1e8, math.inf) == pytest.approx(math.exp(-1), rel=1e-12)
    assert model.linear_error(20e-9, -0.5, 1e8, math.inf) == pytest.approx(-0.5 * math.exp(-2), rel=1e-12)


def test_two_pole_settling_error():
    # double pole a = w2/2 = 2 wt: e(t) = e^(-a t) (1 + a t)
    wt = 1e8
    a = 2 * wt
    t = 15e-9
    assert model.linear_error(t, 1.0, wt, 4 * wt) == pytest.approx(math.exp(-a * t) * (1 + a * t), rel=1e-9)
    # a far second pole leaves the single pole
    assert model.linear_error(t, 1.0, wt, 1e6 * wt) == pytest.approx(math.exp(-wt * t), rel=1e-4)


def test_slewing_then_linear():
    p = parameters()
    rate = model.slew_rate(p)
    assert rate == pytest.approx(1.5 * 250e-6 / model.load_capacitance(p), rel=1e-12)
    wt, _ = model.loop_poles(p)
    step = 2 * rate / wt
    assert model.slew_time(p, step) == pytest.approx(1 / wt, rel=1e-9)
    assert model.slew_time(p, 0.5 * rate / wt) == 0.0
    t = 1 / wt + 3 / wt
    assert model.settling_error(p, step, t) == pytest.approx(rate / wt * math.exp(-3), rel=1e-3)


# DISTORTION

def test_thd_of_a_cubic():
    n = np.arange(4096)
    x = np.sin(2 * math.pi * 67 * n / 4096)
    cubic = 1e-3
    expected = 20 * math.log10((cubic / 4) / (1 + 3 * cubic / 4))
    assert model.harmonic_distortion_dbc(x + cubic * x ** 3, 67) == pytest.approx(expected, abs=0.01)


def test_thd_picks_folded_harmonics():
    n = np.arange(64)
    x = np.sin(2 * math.pi * 13 * n / 64) + 1e-3 * np.sin(2 * math.pi * ((5 * 13) % 64) * n / 64)
    assert model.harmonic_distortion_dbc(x, 13, harmonics=5) == pytest.approx(-60.0, abs=1e-6)


def test_thd_of_output_stage_cubic():
    # vod = 4 vid - 6 (vod/A0 + c vod^3): HD3 is 6 c V^2 / 4 at V = 1
    cubic = 1e-4
    p = parameters(cubic=cubic)
    expected = 20 * math.log10(6 * cubic / 4)
    assert model.thd_dbc(p, 1e-6) == pytest.approx(expected, abs=0.05)


# NOISE AND SUPPLY

def test_sampled_noise():
    kt = model.BOLTZMANN * 300.15
    expected = 2 * kt * 3e-12 / CF ** 2
    assert model.sampled_noise_variance(parameters()) == pytest.approx(expected, rel=1e-9)


def test_amplifier_noise_of_a_white_density():
    # noise gain 1/beta up to the loop's pole, so the band is pi/2 fc
    p = parameters()
    fc, _ = model.crossover(p)
    expected = 1e-16 * 36 * math.pi / 2 * fc
    assert model.amplifier_noise_variance(p) == pytest.approx(expected, rel=0.02)


def test_supply_gain_at_low_frequency():
    gain = model.supply_gain(parameters())
    assert abs(gain[0]) == pytest.approx(1e-6 / (GM / 6 + GM / A0), rel=1e-3)
    assert model.psrr_db(parameters()) == pytest.approx(20 * math.log10(4 * (GM / 6 + GM / A0) / 1e-6), abs=0.01)


# BAD PARAMETERS

def test_missing_parameter_raises():
    data = synthetic()
    del data["cf"]
    with pytest.raises(model.ParameterError, match="cf"):
        model.parameters_from_dict(data)


@pytest.mark.parametrize("name, value", [
    ("cs", "2p"), ("cf", float("nan")), ("cout", -1e-12), ("i0", None), ("temp_c", True),
    ("y21", [[1.0, 0.0]] * 5), ("noise_in", [1e-16, "x"]), ("freq", [1e3, 1e3, 1e4]),
    ("transfer_vid", [0.0, 1.0]), ("transfer_vod", np.linspace(-0.5, 0.5, 85).tolist()),
])
def test_garbled_parameter_raises(name, value):
    data = synthetic()
    data[name] = value
    with pytest.raises(model.ParameterError):
        model.parameters_from_dict(data)


def test_unknown_parameter_raises():
    data = synthetic()
    data["cs_typo"] = 1e-12
    with pytest.raises(model.ParameterError, match="cs_typo"):
        model.parameters_from_dict(data)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(synthetic())[:-20])
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


def test_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(synthetic()))
    assert model.feedback_factor(model.load_parameters(path)) == pytest.approx(1 / 6, rel=1e-9)
