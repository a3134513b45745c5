# -----------------------------------------------------------------------------
# fit.py
# Model parameters from the block simulations
# -----------------------------------------------------------------------------

import math

import numpy as np

from measure import MeasureError
from measure.staircase import power_watt

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

LOAD_RMS_MAX      = 0.02     # relative rms error of the load fit
RECTIFIER_RMS_MAX = 0.03     # relative rms error of the rectifier fit
LINEAR_SWING      = 0.4      # V, output fall over which the gain is fitted


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def bessel_i0(x):
    x = np.asarray(x, dtype=float)
    term = np.ones_like(x)
    total = np.ones_like(x)
    for k in range(1, 60):
        term = term * (x / (2.0 * k)) ** 2
        total = total + term
    return total


def _golden(cost, low, high, iterations=80):
    """Minimum of a one-dimensional cost on [low, high]."""
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(iterations):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(d)
    return 0.5 * (a + b)


# ---------------------------------------------------------------- junction
def ideality(vbe, current, temp_c):
    """Junction ideality from the slope of ln(Ic) against Vbe."""
    current = np.abs(np.asarray(current, dtype=float))
    if len(vbe) < 3 or np.any(current <= 0.0):
        raise MeasureError("the junction sweep holds no usable current")
    slope = np.polyfit(vbe, np.log(current), 1)[0]
    value = 1.0 / (slope * thermal_voltage(temp_c))
    if not 0.9 < value < 1.5:
        raise MeasureError(f"junction ideality {value:.3f} is outside 0.9 to 1.5")
    return float(value)


# ---------------------------------------------------------------- load
def load(current, drop, temp_c):
    """rl, g and n of the load, from the drop that an injected current makes.

    The load carries current = v/rl + Ipq*(exp(v/(n*VT)) - 1), with g = Ipq*rl/(n*VT).
    For a trial n this is linear in 1/rl and Ipq, so n alone is searched.
    """
    current = np.asarray(current, dtype=float)
    drop = np.asarray(drop, dtype=float)
    used = current > 0.0
    if np.count_nonzero(used) < 5 or np.any(np.diff(drop) <= 0.0):
        raise MeasureError("the load sweep is too short or its drop does not rise")
    vt = thermal_voltage(temp_c)
    i, v = current[used], drop[used]

    def solve(n):
        basis = np.stack((v, np.expm1(v / (n * vt))), axis=-1) / i[:, None]
        coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(i), rcond=None)
        residual = basis @ coefficients - 1.0
        return coefficients, float(np.sqrt(np.mean(residual ** 2)))

    n = _golden(lambda trial: solve(trial)[1], 0.8, 8.0)
    if not 0.81 < n < 7.99:
        raise MeasureError(f"the load's slope factor of {n:.2f} lies on its search bound")
    (conductance, leak), rms = solve(n)
    if conductance <= 0.0 or leak < 0.0:
        raise MeasureError("the load fit gives a negative resistor or PMOS current")
    rl = 1.0 / conductance
    g = leak * rl / (n * vt)
    if rms > LOAD_RMS_MAX:
        raise MeasureError(f"the load fit leaves {100 * rms:.2f}% rms, above {100 * LOAD_RMS_MAX:.0f}%")
    return {"rl": rl, "g": g, "n": n, "load_rms": rms}


def load_current(drop, rl, g, n, temp_c):
    unit = n * thermal_voltage(temp_c)
    drop = np.asarray(drop, dtype=float)
    return (unit / rl) * (drop / unit + g * np.expm1(drop / unit))


# ---------------------------------------------------------------- rectifier
def rectifier(dbm, current, rs, nf, temp_c):
    """ic and eta from the rectified current, ic*(I0(x) - 1) with x^2 = 2*eta*rs*P/(nf*VT)^2."""
    dbm = np.asarray(dbm, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(dbm) < 3 or np.any(current <= 0.0):
        raise MeasureError("the rectifier levels are too few or hold no rectified current")
    power = power_watt(dbm)
    unit = nf * thermal_voltage(temp_c)

    def solve(eta):
        x = np.sqrt(2.0 * eta * rs * power) / unit
        shape = np.log(bessel_i0(x) - 1.0)
        log_ic = float(np.mean(np.log(current) - shape))
        residual = shape + log_ic - np.log(current)
        return math.exp(log_ic), float(np.sqrt(np.mean(residual ** 2)))

    eta = _golden(lambda trial: solve(trial)[1], 0.01, 2.0)
    ic, rms = solve(eta)
    if rms > RECTIFIER_RMS_MAX:
        raise MeasureError(f"the rectifier fit leaves {100 * rms:.2f}% rms, above {100 * RECTIFIER_RMS_MAX:.0f}%")
    if not 0.02 < eta < 1.9:
        raise MeasureError(f"the fitted eta of {eta:.3f} lies on its search bound")
    return {"ic": ic, "eta": eta, "rectifier_rms": rms}


# ---------------------------------------------------------------- amplifier
def amplifier(difference, out, vref):
    """Gain over the linear part of the output's fall, offset and lowest output."""
    difference = np.asarray(difference, dtype=float)
    out = np.asarray(out, dtype=float)
    linear = out > out[0] - LINEAR_SWING
    if np.count_nonzero(linear) < 5:
        raise MeasureError("the amplifier sweep holds too few points in its linear range")
    slope, _ = np.polyfit(difference[linear] - difference[0], out[linear], 1)
    if slope <= 0.0:
        raise MeasureError("the amplifier output falls the wrong way")
    return {"gain": float(slope), "offset": float(out[0] - vref), "out_low": float(np.min(out))}


def corner_frequency(frequency, magnitude):
    """Frequency where a response falls 3 dB below its low-frequency value."""
    frequency = np.real(np.asarray(frequency))
    magnitude = np.abs(np.asarray(magnitude))
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2.0))[0]
    if not below.size or below[0] == 0:
        raise MeasureError("the response does not fall 3 dB inside the sweep")
    k = below[0]
    target = math.log(magnitude[0] / math.sqrt(2.0))
    share = (math.log(magnitude[k - 1]) - target) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1]))))


# ---------------------------------------------------------------- noise
def noise(frequency, density, top=1e6):
    """White level and 1/f corner of the output noise up to the top frequency."""
    frequency = np.real(np.asarray(frequency))
    power = np.abs(np.asarray(density)) ** 2
    used = frequency <= top * 1.0001
    if np.count_nonzero(used) < 4:
        raise MeasureError("the noise record is too short")
    f, p = frequency[used], power[used]
    basis = np.stack((np.ones_like(f), 1.0 / f), axis=-1) / p[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0.0 or flicker < 0.0:
        raise MeasureError("the noise fit gives a negative white or 1/f part")
    return {"noise_white": math.sqrt(white), "noise_corner": flicker / white}
