# -----------------------------------------------------------------------------
# synthetic.py
# Synthetic detector records with known answers
# -----------------------------------------------------------------------------

import math

import numpy as np

ZERO_LEVEL = -200.0


# ---------------------------------------------------------------- raw writer
def write_raw(path, plots, binary=True):
    """Write plots as an ngspice raw file; each plot is (name, {vector: values}), scale first."""
    with open(path, "wb") as handle:
        for name, vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[key]) for key in names]
            complex_data = any(np.iscomplexobj(column) for column in columns)
            points = len(columns[0])
            lines = [
                "Title: synthetic record",
                "Date: none",
                f"Plotname: {name}",
                f"Flags: {'complex' if complex_data else 'real'}",
                f"No. Variables: {len(names)}",
                f"No. Points: {points}",
                "Variables:",
            ]
            lines += [f"\t{i}\t{key}\t{'time' if i == 0 else 'voltage'}" for i, key in enumerate(names)]
            if binary:
                lines.append("Binary:")
                handle.write(("\n".join(lines) + "\n").encode())
                table = np.column_stack(columns)
                if complex_data:
                    table = table.astype(complex)
                    table = np.stack([table.real, table.imag], axis=-1)
                handle.write(table.astype("<f8").tobytes())
            else:
                lines.append("Values:")
                for point in range(points):
                    for i, column in enumerate(columns):
                        value = column[point]
                        text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
                        lines.append(f" {point}\t{text}" if i == 0 else f"\t{text}")
                handle.write(("\n".join(lines) + "\n").encode())


# ---------------------------------------------------------------- transfer laws
def square_law(responsivity):
    """Output change in volts: a pure square law of the given responsivity."""
    return lambda power: responsivity * power


def log_knee(responsivity, knee_dbm):
    """Square law into a logarithmic load: u + g(e^u - 1) = i, with the knee where i = 1 at knee_dbm.

    The span of the square law ends at the knee; above it the output grows as ln(i).
    """
    knee = 10.0 ** ((knee_dbm - 30.0) / 10.0)
    volt_scale = responsivity * knee
    g = math.exp(-4.0)

    def solve(i):
        u = min(i, math.log(i / g + 1.0) + 1.0)
        for _ in range(100):
            f = u + g * (math.exp(u) - 1.0) - i
            u -= f / (1.0 + g * math.exp(u))
        return u

    def law(power):
        return volt_scale * solve(power / knee)

    return law


# ---------------------------------------------------------------- staircase
def staircase(levels, step_s=25e-9, zero_s=5e-9, edge_s=1e-9):
    """Envelope in dBm as PWL corners: zero input, then the levels, each step_s long."""
    corners = [(0.0, ZERO_LEVEL), (zero_s, ZERO_LEVEL)]
    now = zero_s
    for level in levels:
        corners.append((now + edge_s, level))
        now += step_s
        corners.append((now, level))
    return corners


def settle(target, grid_s, poles):
    """Target through a chain of real poles (seconds) and damped pairs ((seconds, hertz))."""
    out = np.asarray(target, dtype=float)
    for pole in poles:
        if np.isscalar(pole):
            alpha = 1.0 - math.exp(-grid_s / pole)
            state = out[0]
            result = np.empty_like(out)
            for k, value in enumerate(out):
                state += alpha * (value - state)
                result[k] = state
            out = result
        else:
            decay, frequency = pole
            sigma, omega = 1.0 / decay, 2.0 * math.pi * frequency
            natural = sigma ** 2 + omega ** 2
            position, velocity = out[0], 0.0
            result = np.empty_like(out)
            for k, value in enumerate(out):
                # semi-implicit Euler on sub-steps of a tenth of the grid
                for _ in range(10):
                    velocity += grid_s / 10 * (natural * (value - position) - 2.0 * sigma * velocity)
                    position += grid_s / 10 * velocity
                result[k] = position
            out = result
    return out


def record(law, corners, zero_out=0.89, poles=(), grid_s=0.1e-9, vdd=1.2, drop=0.22,
           supply=380e-6, rising=False):
    """A transient record of a detector whose output settles to law(P) below zero_out."""
    end = corners[-1][0]
    time = np.arange(0.0, end + grid_s / 2, grid_s)
    dbm = np.interp(time, [c[0] for c in corners], [c[1] for c in corners])
    power = np.where(dbm < -150.0, 0.0, 10.0 ** ((dbm - 30.0) / 10.0))
    change = np.array([law(p) if p > 0 else 0.0 for p in power])
    target = zero_out + change if rising else zero_out - change
    return {
        "time": time,
        "dbm": dbm,
        "out": settle(target, grid_s, poles),
        "vdd": np.full_like(time, vdd),
        "idd": np.full_like(time, supply),
        "colr": np.full_like(time, vdd - drop),
        "pd": np.zeros_like(time),
    }


def expected_slopes(law, levels):
    changes = [law(10.0 ** ((level - 30.0) / 10.0)) for level in levels]
    decibels = 10.0 * np.log10(changes)
    return np.diff(decibels) / np.diff(levels)


# ---------------------------------------------------------------- other benches
def loop_gain(dc_gain, poles_hz, frequency):
    s = 1j * 2 * np.pi * frequency
    gain = np.full_like(s, dc_gain)
    for pole in poles_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def settling_current(time, nominal, event, tau, dead=False):
    if dead:
        return np.full_like(time, nominal * 1e-4)
    return np.where(time < event, 0.0, nominal * (1 - np.exp(-(time - event) / tau)))
