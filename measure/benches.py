# -----------------------------------------------------------------------------
# benches.py
# Figures of each detector bench from its raw files
# -----------------------------------------------------------------------------

import os
import sys

import numpy as np

from . import MeasureError, health, loop, noise, rawfile, settling, transfer
from .staircase import SETTLE_WINDOW, TAIL_SKIP, mean_over, plateaus, powered, settled_steps, steps, zero_reference

RECOVERY_SHARE = 0.1    # of the -30 dBm change, for the overload recovery

# The lower staircase steps every 20 ns and its opening steps move OUT by a
# fraction of a millivolt. Fitted from 8 ns after each edge, their tail's real
# pole ran to its bound at fast_hot, so that staircase is fitted from 6 ns.
LOW_SKIP       = 6e-9   # s
SKIPS          = {"transfer_low": LOW_SKIP}


def _alive(plot):
    """Refuses a dead record before any step is read."""
    runs = plateaus(plot.scale, plot["dbm"])
    if runs[0][0] is not None:
        raise MeasureError("the record does not open with zero input")
    start, end = runs[0][1], runs[0][2]
    health.check_window(plot, end - min(SETTLE_WINDOW, 0.5 * (end - start)), end)


def sweep(plot, skip=TAIL_SKIP):
    """Settled output change at each RF step, read by the record's fitted tail."""
    _alive(plot)
    record, tail = settled_steps(plot.scale, plot["dbm"], plot["out"], skip)
    zero = zero_reference(record)
    change = transfer.output_change(powered(record), zero)
    transfer.check_direction(change)
    return record, zero, change, tail


def _plain_sweep(plot):
    """Output change at each step, as the mean over the step's end."""
    _alive(plot)
    record = steps(plot.scale, plot["dbm"], plot["out"])
    zero = zero_reference(record)
    change = transfer.output_change(powered(record), zero)
    transfer.check_direction(change)
    return record, zero, change


# ---------------------------------------------------------------- function
def function(folder):
    release = rawfile.read_one(os.path.join(folder, "function_release.raw"))
    time = release.scale
    supply = float(np.max(release["vdd"]))
    released_at = settling.first_crossing(time, -release["pd"], -0.5 * supply, rising=True)
    again = np.nonzero((time > released_at) & (release["pd"] > 0.5 * supply))[0]
    if not again.size:
        raise MeasureError("the release record does not return to power-down")
    held_to = float(time[again[0] - 1])
    health.check_window(release, held_to - SETTLE_WINDOW, held_to)
    released = mean_over(time, release["out"], held_to - SETTLE_WINDOW, held_to)

    plot = rawfile.read_one(os.path.join(folder, "function.raw"))
    record, zero, change, tail = sweep(plot)
    first = record[0]
    figures = {
        "resp_v_per_w": transfer.responsivity(change),
        "p_mw": mean_over(plot.scale, plot["vdd"] * plot["idd"], first.end - SETTLE_WINDOW, first.end) * 1e3,
        "out_zero_v": zero,
        "release_error_uv": abs(released - zero) * 1e6,
        "tail_ns": tail.slow_ns,
    }

    # power-down again at the end of the release record
    if time[-1] - time[again[0]] >= SETTLE_WINDOW:
        pulled = mean_over(time, release["out"], time[-1] - SETTLE_WINDOW, time[-1])
        figures["out_pd_v"] = pulled
        figures["vdd_minus_out_pd_mv"] = (float(release["vdd"][-1]) - pulled) * 1e3
    return figures


# ---------------------------------------------------------------- overload
def overload(folder):
    plot = rawfile.read_one(os.path.join(folder, "overload.raw"))
    time = plot.scale
    record, zero, change = _plain_sweep(plot)
    figures = {}
    if -15.0 in change:
        figures["out_m15_v"] = zero - change[-15.0]
    if 0.0 in change:
        # OUT at the end of the 0 dBm burst; a phase reversal would lift it toward zero input
        figures["out_0dbm_v"] = zero - change[0.0]

    rf = powered(record)
    if len(record) <= 1 + len(rf) or record[1 + len(rf)].dbm is not None:
        raise MeasureError("the record has no return to zero input after the RF steps")
    after = record[1 + len(rf)]
    end = after.end
    if -30.0 not in change:
        raise MeasureError("the record has no -30 dBm step")
    band = RECOVERY_SHARE * change[-30.0]
    away = np.nonzero((time >= after.start) & (time <= end) & (np.abs(plot["out"] - zero) > band))[0]
    if not away.size:
        figures["recovery_ns"] = 0.0
    elif time[away[-1]] >= end - 1e-12:
        figures["recovery_ns"] = (end - after.start) * 1e9
    else:
        figures["recovery_ns"] = (float(time[away[-1] + 1]) - after.start) * 1e9
    figures["recovery_mv"] = (mean_over(time, plot["out"], end - SETTLE_WINDOW, end) - zero) * 1e3
    return figures


# ---------------------------------------------------------------- transfer
def _transfer(folder, name, binding, wide, with_responsivity):
    plot = rawfile.read_one(os.path.join(folder, f"{name}.raw"))
    _, _, change, tail = sweep(plot, SKIPS.get(name, TAIL_SKIP))
    figures = {}
    if with_responsivity:
        figures["resp_v_per_w"] = transfer.responsivity(change)
    for suffix, (low, high) in (("", binding), ("_wide", wide)):
        try:
            result = transfer.window(change, low, high)
        except MeasureError as error:
            if suffix == "":
                raise
            # The stretch window alone gives no figure; the binding ones still stand.
            print(f"measure {name}: no stretch figure: {error}", file=sys.stderr)
            continue
        figures[f"step_min{suffix}_uv"] = result["step_min_uv"]
        figures[f"slope_min{suffix}"] = result["slope_min"]
        figures[f"slope_max{suffix}"] = result["slope_max"]
    figures["tail_ns"] = tail.slow_ns
    return figures


def transfer_low(folder):
    return _transfer(folder, "transfer_low", (-40.0, -28.0), (-45.0, -28.0), True)


def transfer_high(folder):
    return _transfer(folder, "transfer_high", (-28.0, -15.0), (-28.0, -10.0), False)


# ---------------------------------------------------------------- noise
def noise_bench(folder):
    plot = rawfile.read_one(os.path.join(folder, "noise_tran.raw"))
    _, _, change, _ = sweep(plot)
    resp = transfer.responsivity(change)
    spectrum = rawfile.read_one(os.path.join(folder, "noise.raw"))
    frequency = spectrum.scale
    density = spectrum["onoise_spectrum"]
    return {
        "resp_v_per_w": resp,
        "onoise_1m_nv": noise.density_at(frequency, density, 1e6) * 1e9,
        "nep_pw": noise.nep(noise.density_at(frequency, density, 1e6), resp) * 1e12,
        "nep_10k_pw": noise.nep(noise.density_at(frequency, density, 1e4), resp) * 1e12,
    }


# ---------------------------------------------------------------- drift
def drift(folder):
    """Zero-input spread over -20, 27 and 85 C over the responsivity at 85 C, the lesser end."""
    zeros = {}
    for name in ("cold", "room"):
        plot = rawfile.read_one(os.path.join(folder, f"drift_{name}.raw"))
        _alive(plot)
        zeros[name] = zero_reference(steps(plot.scale, plot["dbm"], plot["out"]))
    _, zeros["hot"], change, tail = sweep(rawfile.read_one(os.path.join(folder, "drift_hot.raw")))
    weakest = transfer.responsivity(change)
    spread = max(zeros.values()) - min(zeros.values())
    return {
        "out_cold_v": zeros["cold"],
        "out_room_v": zeros["room"],
        "out_hot_v": zeros["hot"],
        "resp_hot_v_per_w": weakest,
        "tail_hot_ns": tail.slow_ns,
        "drift_uw": spread / weakest * 1e6,
    }


# ---------------------------------------------------------------- stability
def stability(folder):
    operating = rawfile.read_one(os.path.join(folder, "stability_op.raw"))
    health.check_supply(float(np.real(operating["idd"][0])), health.AMPLIFIER_NOMINAL)
    plot = rawfile.read_one(os.path.join(folder, "stability.raw"))
    figures = {}
    for name in ("a1", "a2"):
        margin, unity = loop.phase_margin(plot.scale, plot[f"loop_{name}"])
        figures[f"pm_{name}_deg"] = margin
        figures[f"ugf_{name}_mhz"] = unity * 1e-6
    figures["pm_deg"] = transfer.least([figures["pm_a1_deg"], figures["pm_a2_deg"]])
    return figures


# ---------------------------------------------------------------- startup
def startup(folder):
    operating = rawfile.read_one(os.path.join(folder, "startup_op.raw"))
    nominal = float(np.real(operating["idd"][0]))
    health.check_supply(nominal)
    figures = {"idd_nominal_ua": nominal * 1e6}

    times = []
    for name in ("ramp", "release"):
        plot = rawfile.read_one(os.path.join(folder, f"startup_{name}.raw"))
        time = plot.scale
        supply = float(np.max(plot["vdd"]))
        if name == "ramp":
            event = settling.first_crossing(time, plot["vdd"], 0.999 * supply, rising=True)
        else:
            high = settling.first_crossing(time, plot["pd"], 0.5 * supply, rising=True)
            after = time >= high
            low = np.nonzero(after & (plot["pd"] < 0.5 * supply))[0]
            if not low.size:
                raise MeasureError("power-down is never released in the release record")
            event = float(time[low[0]])
            # power-down current, settled, just before the release
            figures["pd_supply_ua"] = mean_over(time, plot["idd"], event - 0.1e-6, event - 1e-9) * 1e6
        taken = settling.settle_time(time, plot["idd"], nominal, event)
        if taken is None:
            taken = float(time[-1] - time[0])
            figures[f"settled_{name}"] = 0
        else:
            figures[f"settled_{name}"] = 1
        figures[f"t_{name}_us"] = taken * 1e6
        times.append(taken * 1e6)
    figures["t_us"] = max(times)
    return figures


# ---------------------------------------------------------------- window
def window(folder):
    plot = rawfile.read_one(os.path.join(folder, "window.raw"))
    time = plot.scale
    record, zero, change = _plain_sweep(plot)
    first, top = record[0], powered(record)[-1]
    if top.dbm != -15.0:
        raise MeasureError("the window record does not end at -15 dBm")

    def settled(name, step):
        return mean_over(time, plot[name], step.end - SETTLE_WINDOW, step.end)

    supply = settled("vdd", first)
    first_amplifier = settled("vo1", first)
    return {
        "out_zero_v": zero,
        "out_m15_v": top.value,
        "vdd_minus_out_zero_mv": (supply - zero) * 1e3,
        "a1_zero_v": first_amplifier,
        "vdd_minus_a1_mv": (supply - first_amplifier) * 1e3,
        "cold_zero_v": settled("cold", first),
        "cold_m15_v": settled("cold", top),
    }


# ---------------------------------------------------------------- rail
def rail(folder):
    plot = rawfile.read_one(os.path.join(folder, "rail.raw"))
    time = plot.scale
    start, end = time[-1] - SETTLE_WINDOW, time[-1]
    health.check_window(plot, start, end)

    def settled(name):
        return mean_over(time, plot[name], start, end)

    supply = settled("vdd")
    first_amplifier = settled("vo1")
    output = settled("out")
    return {
        "a1_zero_v": first_amplifier,
        "vdd_minus_a1_mv": (supply - first_amplifier) * 1e3,
        "out_zero_v": output,
        "vdd_minus_out_zero_mv": (supply - output) * 1e3,
        "colr_zero_v": settled("colr"),
    }


# ---------------------------------------------------------------- port
def port(folder):
    operating = rawfile.read_one(os.path.join(folder, "port_op.raw"))
    health.check_supply(float(np.real(operating["idd"][0])))
    health.check_drop(float(np.real(operating["drop"][0])))
    plot = rawfile.read_one(os.path.join(folder, "port.raw"))
    voltage = complex(plot["port"][0])
    base = complex(plot["base"][0])
    reflection = abs(2.0 * voltage - 1.0)
    if not 0.0 < reflection < 1.0:
        raise MeasureError(f"the port reflection {reflection:.3g} is not that of a passive load")
    return {
        "return_loss_db": -20.0 * np.log10(reflection),
        "port_v2_share": abs(2.0 * voltage) ** 2,
        "eta_base": abs(2.0 * base) ** 2,
    }


# ---------------------------------------------------------------- chain
def _slopes(change, low, high):
    levels = [level for level in sorted(change) if low - 1e-6 <= level <= high + 1e-6]
    transfer.window(change, low, high)
    decibels = 10.0 * np.log10([change[level] for level in levels])
    return np.diff(decibels)


def chain(folder):
    figures = {}
    deviations = []
    errors = []
    for name, binding, wide in (("low", (-40.0, -28.0), (-45.0, -28.0)), ("high", (-28.0, -15.0), (-28.0, -10.0))):
        skip = SKIPS.get(f"transfer_{name}", TAIL_SKIP)
        _, _, change, tail = sweep(rawfile.read_one(os.path.join(folder, f"chain_{name}.raw")), skip)
        _, _, settled = _plain_sweep(rawfile.read_one(os.path.join(folder, f"chain_{name}_settled.raw")))
        figures[f"{name}_tail_ns"] = tail.slow_ns
        for suffix, (low, high) in (("", binding), ("_wide", wide)):
            try:
                read = _slopes(change, low, high)
                truth = _slopes(settled, low, high)
            except MeasureError as error:
                if suffix == "":
                    raise
                print(f"measure chain: no stretch figure: {error}", file=sys.stderr)
                continue
            figures[f"{name}_slope_min{suffix}"] = float(np.min(read))
            figures[f"{name}_slope_max{suffix}"] = float(np.max(read))
            figures[f"{name}_settled_slope_min{suffix}"] = float(np.min(truth))
            figures[f"{name}_settled_slope_max{suffix}"] = float(np.max(truth))
            figures[f"{name}_slope_error{suffix}"] = float(np.max(np.abs(read - truth)))
            if suffix == "":
                deviations.append(float(np.max(np.abs(read - 1.0))))
                errors.append(figures[f"{name}_slope_error"])
    figures["slope_deviation"] = max(deviations)
    figures["slope_error"] = max(errors)
    return figures


# ---------------------------------------------------------------- reference
REFERENCE_SLOPES = ((-41.0, -40.0), (-29.0, -28.0), (-28.0, -27.0), (-16.0, -15.0))


def level_slopes(change, pairs=REFERENCE_SLOPES):
    """Local slope in dB per dB over each pair of levels that the record holds."""
    slopes = {}
    for low, high in pairs:
        if low not in change or high not in change:
            continue
        for level in (low, high):
            transfer.readable(change, level)
        if change[low] <= 0.0 or change[high] <= 0.0:
            raise MeasureError(f"the output from {low:g} to {high:g} dBm is on the wrong side of its zero-input value")
        slopes[high] = 10.0 * np.log10(change[high] / change[low]) / (high - low)
    return slopes


def reference(folder):
    _, _, change, tail = sweep(rawfile.read_one(os.path.join(folder, "reference.raw")))
    figures = {"resp_v_per_w": transfer.responsivity(change)}
    for level, slope in level_slopes(change).items():
        figures[f"slope_m{-level:g}"] = slope
    if len(figures) != 1 + len(REFERENCE_SLOPES):
        raise MeasureError("the reference record lacks a level of its slopes")
    figures["tail_ns"] = tail.slow_ns
    return figures


def reference_window(folder):
    figures = {}
    for name, label in (("window", ""), ("cold", "_cold"), ("hot", "_hot")):
        _, _, change, tail = sweep(rawfile.read_one(os.path.join(folder, f"reference_{name}.raw")))
        figures[f"resp{label}_v_per_w"] = transfer.responsivity(change)
        figures[f"tail{label}_ns"] = tail.slow_ns
    return figures


BENCHES = {
    "function": function,
    "overload": overload,
    "chain": chain,
    "transfer_low": transfer_low,
    "transfer_high": transfer_high,
    "noise": noise_bench,
    "drift": drift,
    "stability": stability,
    "startup": startup,
    "window": window,
    "port": port,
    "rail": rail,
    "reference": reference,
    "reference_window": reference_window,
}
