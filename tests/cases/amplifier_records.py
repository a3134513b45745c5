# -----------------------------------------------------------------------------
# amplifier_records.py
# Hand-made records of the amplifier benches
# -----------------------------------------------------------------------------

import math

import numpy as np

from cases import synthetic

VDD        = 1.2
DROP       = 0.22
SUPPLY     = 445e-6
ZERO_OUT   = 0.896
STEP_EDGE  = 5e-9
STEP_END   = 75e-9
STEP_GRID  = 0.05e-9


# ---------------------------------------------------------------- stability
def open_loop(dc_gain, poles_hz, frequency, sign=1.0):
    return sign * synthetic.loop_gain(dc_gain, poles_hz, frequency)


def write_stability(folder, gain_a1, gain_a2, frequency, loop_a1=None, loop_a2=None):
    loop_a1 = loop_a1 if loop_a1 is not None else synthetic.loop_gain(1e3, [2e4, 200e6], frequency)
    loop_a2 = loop_a2 if loop_a2 is not None else synthetic.loop_gain(1e3, [2e4, 200e6], frequency)
    synthetic.write_raw(folder / "stability_op.raw", [("Operating Point", {"idd": np.array([380e-6])})])
    synthetic.write_raw(folder / "stability.raw", [("AC Analysis", {
        "frequency": frequency, "loop_a1": loop_a1, "loop_a2": loop_a2,
        "gain_a1": gain_a1, "gain_a2": gain_a2})])


# ---------------------------------------------------------------- step
def step_record(change, tau=None, ringing=None, supply=SUPPLY, drop=DROP, end=STEP_END):
    """Zero input, then a carrier from STEP_EDGE on; OUT falls by change.

    tau gives a first-order fall, ringing = (decay, frequency) a damped pair.
    """
    time = np.arange(0.0, end + STEP_GRID / 2, STEP_GRID)
    carrier = time >= STEP_EDGE
    dbm = np.where(carrier, -15.0, -200.0)
    since = np.clip(time - STEP_EDGE, 0.0, None)
    if ringing is not None:
        decay, frequency = ringing
        omega = 2 * math.pi * frequency
        phase = math.atan2(1.0 / decay, omega)
        shape = 1.0 - np.exp(-since / decay) * np.cos(omega * since - phase) / math.cos(phase)
    else:
        shape = 1.0 - np.exp(-since / tau)
    out = ZERO_OUT - change * np.where(carrier, shape, 0.0)
    return {
        "time": time,
        "dbm": dbm,
        "out": out,
        "vdd": np.full_like(time, VDD),
        "idd": np.full_like(time, supply),
        "colr": np.full_like(time, VDD - drop),
    }


def write_step(folder, change, **options):
    synthetic.write_raw(folder / "step.raw", [("Transient Analysis", step_record(change, **options))])


# ---------------------------------------------------------------- supply
def supply_window(vdd, out, supply=SUPPLY, drop=DROP, span=20e-9):
    time = np.linspace(0.0, span, 201)
    return {
        "time": time,
        "dbm": np.full_like(time, -200.0),
        "out": np.full_like(time, out),
        "vdd": np.full_like(time, vdd),
        "idd": np.full_like(time, supply),
        "colr": np.full_like(time, vdd - drop),
    }


def write_supply(folder, out_low, out_high, rejection=None, low_vdd=1.08, high_vdd=1.32,
                 supply=SUPPLY, drop=DROP):
    frequency = np.logspace(3, 7, 81)
    if rejection is None:
        rejection = 0.01 * (1 + 1j * frequency / 1e5)
    synthetic.write_raw(folder / "supply_op.raw", [("Operating Point", {
        "idd": np.array([supply]), "drop": np.array([drop])})])
    synthetic.write_raw(folder / "supply_ac.raw", [("AC Analysis", {
        "frequency": frequency, "rejection": rejection})])
    synthetic.write_raw(folder / "supply_low.raw", [("Transient Analysis",
                                                     supply_window(low_vdd, out_low, supply, drop))])
    synthetic.write_raw(folder / "supply_high.raw", [("Transient Analysis",
                                                      supply_window(high_vdd, out_high, supply, drop))])
