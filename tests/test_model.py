# -----------------------------------------------------------------------------
# test_model.py
# Known-answer tests of the model fits and the Verilator model
# -----------------------------------------------------------------------------

import math
import os
import subprocess

import numpy as np
import pytest

from measure import MeasureError
from measure.staircase import power_watt
from model import bench, fit

TEMP_C = 27.0

# A load, rectifier and amplifier near the detector at typ
LOAD      = {"rl": 4.5e3, "g": 0.025, "n": 2.2}
RECTIFIER = {"ic": 54e-6, "eta": 0.43}
NF        = 1.03
RS        = 50.0


def load_sweep(rl, g, n, top=60e-6):
    drop = np.linspace(0.0, 0.25, 200)
    current = fit.load_current(drop, rl, g, n, TEMP_C)
    keep = current <= top
    return current[keep], drop[keep]


def rectified(dbm, ic, eta):
    power = power_watt(np.asarray(dbm))
    x = np.sqrt(2.0 * eta * RS * power) / (NF * fit.thermal_voltage(TEMP_C))
    return ic * (fit.bessel_i0(x) - 1.0)


# ---------------------------------------------------------------- junction and load
def test_ideality_known_slope():
    vbe = np.linspace(0.70, 0.76, 31)
    current = 1e-16 * np.exp(vbe / (1.05 * fit.thermal_voltage(TEMP_C)))
    assert fit.ideality(vbe, current, TEMP_C) == pytest.approx(1.05, rel=1e-6)


def test_ideality_refuses_zero_current():
    with pytest.raises(MeasureError):
        fit.ideality(np.linspace(0.7, 0.8, 5), np.zeros(5), TEMP_C)


@pytest.mark.parametrize("g", [0.01, 0.1])
def test_load_recovers_its_parameters(g):
    current, drop = load_sweep(LOAD["rl"], g, LOAD["n"])
    result = fit.load(current, drop, TEMP_C)
    assert result["rl"] == pytest.approx(LOAD["rl"], rel=1e-3)
    assert result["g"] == pytest.approx(g, rel=1e-2)
    assert result["n"] == pytest.approx(LOAD["n"], rel=1e-3)


def test_load_refuses_a_falling_drop():
    current, drop = load_sweep(**LOAD)
    with pytest.raises(MeasureError):
        fit.load(current, drop[::-1], TEMP_C)


def test_load_current_solves_the_load_equation():
    current, drop = load_sweep(**LOAD)
    unit = LOAD["n"] * fit.thermal_voltage(TEMP_C)
    u = drop / unit
    assert np.allclose(u + LOAD["g"] * np.expm1(u), current * LOAD["rl"] / unit)


# ---------------------------------------------------------------- rectifier
def test_rectifier_recovers_its_parameters():
    dbm = np.array([-36.0, -30, -25, -21, -18, -15, -12])
    result = fit.rectifier(dbm, rectified(dbm, **RECTIFIER), RS, NF, TEMP_C)
    assert result["ic"] == pytest.approx(RECTIFIER["ic"], rel=1e-3)
    assert result["eta"] == pytest.approx(RECTIFIER["eta"], rel=1e-3)


def test_rectifier_twice_the_current_is_twice_ic():
    dbm = np.array([-36.0, -30, -25, -21, -18, -15, -12])
    single = fit.rectifier(dbm, rectified(dbm, **RECTIFIER), RS, NF, TEMP_C)
    double = fit.rectifier(dbm, 2.0 * rectified(dbm, **RECTIFIER), RS, NF, TEMP_C)
    assert double["ic"] == pytest.approx(2.0 * single["ic"], rel=1e-3)
    assert double["eta"] == pytest.approx(single["eta"], rel=1e-3)


def test_rectifier_refuses_a_flipped_sign():
    dbm = np.array([-36.0, -30, -25, -21])
    with pytest.raises(MeasureError):
        fit.rectifier(dbm, -rectified(dbm, **RECTIFIER), RS, NF, TEMP_C)


# ---------------------------------------------------------------- amplifier, poles and noise
def test_amplifier_gain_offset_and_floor():
    difference = np.linspace(0.0, -0.3, 61)
    out = np.maximum(0.892 + 2.98 * difference, 0.06)
    result = fit.amplifier(difference, out, 0.890)
    assert result["gain"] == pytest.approx(2.98, rel=1e-6)
    assert result["offset"] == pytest.approx(0.002, abs=1e-9)
    assert result["out_low"] == pytest.approx(0.06)


def test_amplifier_refuses_a_rising_output():
    difference = np.linspace(0.0, -0.1, 21)
    with pytest.raises(MeasureError):
        fit.amplifier(difference, 0.89 - 3.0 * difference, 0.89)


def test_corner_frequency_of_one_pole():
    frequency = np.logspace(5, 10, 201)
    response = 4400.0 / (1.0 + 1j * frequency / 58e6)
    assert fit.corner_frequency(frequency, response) == pytest.approx(58e6, rel=1e-3)


def test_corner_frequency_refuses_a_flat_response():
    with pytest.raises(MeasureError):
        fit.corner_frequency(np.logspace(5, 7, 21), np.ones(21))


def test_noise_white_and_corner():
    frequency = np.logspace(3, 8, 101)
    density = 1.36e-7 * np.sqrt(1.0 + 45e3 / frequency)
    result = fit.noise(frequency, density)
    assert result["noise_white"] == pytest.approx(1.36e-7, rel=1e-6)
    assert result["noise_corner"] == pytest.approx(45e3, rel=1e-6)


# ---------------------------------------------------------------- Verilator model
@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return bench._build(str(folder)), str(folder)


def model_parameters():
    params = {"temp_c": TEMP_C, "rs": RS, "nf": NF, "f_hold": 58e6, "gain": 2.98, "offset": 0.002,
              "out_low": 0.06, "f_amp": 19.7e6, "noise_white": 1.36e-7, "noise_corner": 45e3}
    params.update(LOAD)
    params.update(RECTIFIER)
    return params


def test_model_follows_its_equations(model_binary):
    binary, folder = model_binary
    params = model_parameters()
    levels = [-40.0, -30.0, -20.0, -15.0]
    zero, curve, settle, noise = bench._run_model(binary, folder, params, levels, 0.890, 1.2)
    assert zero == pytest.approx(0.892, abs=1e-9)

    unit = params["n"] * fit.thermal_voltage(TEMP_C)
    for level in levels:
        current = float(rectified([level], **RECTIFIER)[0])
        u = (0.892 - curve[level]) / params["gain"] / unit
        assert u > 0.0
        assert u + params["g"] * math.expm1(u) == pytest.approx(current * params["rl"] / unit, rel=1e-5)

    # two poles at 58 and 19.7 MHz settle to 1% in about 4.6 of the slower time constant
    assert 30.0 < settle < 60.0
    frequency, density = np.array(noise).T
    at_1mhz = np.interp(6.0, np.log10(frequency), density)
    assert at_1mhz == pytest.approx(1.36e-7 * math.sqrt(1.045) / math.sqrt(1.0 + (1e6 / 19.7e6) ** 2), rel=2e-3)


def test_model_refuses_a_missing_parameter(model_binary):
    binary, folder = model_binary
    params = model_parameters()
    with open(os.path.join(folder, "short.params"), "w") as handle:
        for key in bench.MODEL_KEYS[:-1]:
            handle.write(f"{key} {params[key]:.9e}\n")
    with open(os.path.join(folder, "short.levels"), "w") as handle:
        handle.write("-30\n")
    result = subprocess.run([binary, "+params=short.params", "+levels=short.levels", "+out=short.out",
                             "+hold_ns=100", "+vref=0.89", "+vdd=1.2"], cwd=folder, capture_output=True)
    assert result.returncode != 0


# ---------------------------------------------------------------- bench modes
@pytest.mark.parametrize("arguments", [["--fit"], ["--fits", "--curves"], ["fits"]])
def test_bench_refuses_an_unknown_mode(arguments):
    with pytest.raises(MeasureError, match="usage"):
        bench.main(arguments)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="not run by signoff"):
        bench.main(["--fits"])
