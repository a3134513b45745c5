# -----------------------------------------------------------------------------
# bench.py
# Model bench: block fits, Verilator model, transistor comparison
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np

from measure import MeasureError, rawfile
from measure.benches import sweep
from measure.noise import density_at
from measure.staircase import power_watt, steps

from . import decks, fit

ROOT         = decks.ROOT
SOURCES      = ["model/labsqd.sv", "model/bench.sv"]
COMPARED     = (-40.0, -15.0)       # dBm, span of the model's agreement
CURVE_DBM    = (-50.0, 0.0, 0.25)   # dBm, first, last and step of the full curve
HOLD_NS      = 400.0                # ns, each model level, many times the slowest pole
LOAD_TOP     = 60e-6                # A, injected current the load fit uses, about -12 dBm
UNIT_CURRENT = (1.5e-6, 6e-6)       # A, span of the junction slope, about 3 uA a unit
DECK_MINUTES = 30


# ---------------------------------------------------------------- environment
def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def _deck_parameter(path, name):
    with open(os.path.join(ROOT, path)) as handle:
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", handle.read(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{path} sets no {name}")
    return float(match.group(1))


# ---------------------------------------------------------------- block fits
def _blocks(env):
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temp_c = float(env["SIGNOFF_TEMP"])
    params = {"temp_c": temp_c, "rs": _deck_parameter("benches/rf_port.spice", "r_source")}

    # load, amplifier, poles and noise about the quiescent point
    outputs = ["load_dc.raw", "load_ac.raw", "load_noise.raw", "junction.raw"]
    decks.run("load.sp", folder, header, netlist, outputs, DECK_MINUTES)

    junction = rawfile.read_one(os.path.join(folder, "junction.raw"))
    current = -junction["i(vce)"]
    span = (current > UNIT_CURRENT[0]) & (current < UNIT_CURRENT[1])
    params["nf"] = fit.ideality(junction.scale[span], current[span], temp_c)

    dc = rawfile.read_one(os.path.join(folder, "load_dc.raw"))
    injected = dc.scale
    difference = dc["cold"] - dc["colr"]
    drop = difference[0] - difference
    fitted = injected <= LOAD_TOP * 1.0001
    params.update(fit.load(injected[fitted], drop[fitted], temp_c))
    vref = float(dc["v(vref)"][0])
    params.update(fit.amplifier(difference, dc["v(out)"], vref))

    ac = rawfile.read_one(os.path.join(folder, "load_ac.raw"))
    params["f_hold"] = fit.corner_frequency(ac.scale, ac["cold"])
    params["f_amp"] = fit.corner_frequency(ac.scale, np.abs(ac["v(out)"]) / np.abs(ac["cold"]))

    spectrum = rawfile.read_one(os.path.join(folder, "load_noise.raw"))
    params.update(fit.noise(spectrum.scale, spectrum["onoise_spectrum"]))

    # rectified current of the core at a few carrier levels
    decks.run("rectifier.sp", folder, header, netlist, ["rectifier.raw"], DECK_MINUTES)
    record = rawfile.read_one(os.path.join(folder, "rectifier.raw"))
    levels = steps(record.scale, record["v(dbm)"], record["v(colr)"] - record["v(cold)"])
    if levels[0].dbm is not None:
        raise MeasureError("the rectifier record does not open with zero input")
    dbm = np.array([step.dbm for step in levels[1:]])
    rise = np.array([step.value - levels[0].value for step in levels[1:]])

    # only levels whose drop the load fit spans, so that the load is not extrapolated
    covered = rise <= drop[fitted][-1]
    if np.count_nonzero(covered) < 4:
        raise MeasureError(f"only {np.count_nonzero(covered)} rectifier levels lie inside the fitted load")
    rectified = fit.load_current(rise[covered], params["rl"], params["g"], params["n"], temp_c)
    params.update(fit.rectifier(dbm[covered], rectified, params["rs"], params["nf"], temp_c))
    params["rectifier_levels"] = int(np.count_nonzero(covered))
    return params, vref


# ---------------------------------------------------------------- Verilator model
MODEL_KEYS = ("temp_c", "rs", "eta", "nf", "ic", "rl", "g", "n", "f_hold",
              "gain", "offset", "out_low", "f_amp", "noise_white", "noise_corner")


def _build(folder):
    log = os.path.join(folder, "verilator.log")
    command = ["verilator", "--binary", "-j", "1", "-Wall", "-Wno-DECLFILENAME", "--no-sched-zero-delay",
               "--top-module", "labsqd_bench", "--Mdir", os.path.join(folder, "obj")]
    with open(log, "w") as handle:
        result = subprocess.run(command + [os.path.join(ROOT, source) for source in SOURCES],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"Verilator could not build the model, see {log}")
    return os.path.join(folder, "obj", "Vlabsqd_bench")


def _run_model(binary, folder, params, levels, vref, vdd):
    with open(os.path.join(folder, "model.params"), "w") as handle:
        for key in MODEL_KEYS:
            handle.write(f"{key} {params[key]:.9e}\n")
    with open(os.path.join(folder, "model.levels"), "w") as handle:
        handle.write("".join(f"{level:.4f}\n" for level in levels))
    report = os.path.join(folder, "model.out")
    if os.path.exists(report):
        os.remove(report)
    arguments = [binary, "+params=model.params", "+levels=model.levels", "+out=model.out",
                 f"+hold_ns={HOLD_NS}", f"+vref={vref:.9e}", f"+vdd={vdd:.9e}"]
    with open(os.path.join(folder, "model.log"), "w") as handle:
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0 or not os.path.exists(report):
        raise MeasureError("the Verilator model stopped, see model.log")

    curve, noise = {}, []
    zero = settle = None
    with open(report) as handle:
        for line in handle:
            fields = line.split()
            if fields[0] == "zero":
                zero = float(fields[1])
            elif fields[0] == "level":
                curve[float(fields[1])] = (float(fields[2]), float(fields[3]))
            elif fields[0] == "settle_ns":
                settle = float(fields[1])
            elif fields[0] == "noise":
                noise.append((float(fields[1]), float(fields[2])))
            else:
                raise MeasureError(f"model.out holds an unknown line: {line.strip()}")
    if zero is None or settle is None or len(curve) != len(levels) or not noise:
        raise MeasureError("model.out is incomplete")

    # each level must have settled to its static transfer
    for level, (dynamic, static) in curve.items():
        if abs(dynamic - static) > 1e-6 + 1e-4 * abs(zero - static):
            raise MeasureError(f"the model had not settled at {level:g} dBm")
    return zero, {level: values[0] for level, values in curve.items()}, settle, noise


# ---------------------------------------------------------------- comparison
def _compare(folder, model_change):
    _, _, change, _ = sweep(rawfile.read_one(os.path.join(folder, "sweep.raw")))
    compared = [level for level in change if COMPARED[0] - 1e-6 <= level <= COMPARED[1] + 1e-6]
    if len(compared) < 2 or min(compared) > COMPARED[0] + 1e-6 or max(compared) < COMPARED[1] - 1e-6:
        raise MeasureError("the transistor sweep does not span -40 to -15 dBm")
    errors = {}
    for level in compared:
        if not math.isfinite(change[level]) or change[level] <= 0.0:
            raise MeasureError(f"the transistor step at {level:g} dBm was not read")
        errors[level] = 10.0 * math.log10(model_change[level] / change[level])
    with open(os.path.join(folder, "compare.txt"), "w") as handle:
        for level in compared:
            handle.write(f"{level:8.2f} {change[level]:.6e} {model_change[level]:.6e} {errors[level]:+.4f}\n")
    return max(abs(value) for value in errors.values()), errors


# ---------------------------------------------------------------- main
def main(arguments):
    unknown = [argument for argument in arguments if argument not in ("--curves", "--fits")]
    if unknown or len(arguments) > 1:
        raise MeasureError(f"usage: python3 -m model.bench [--curves | --fits], not {' '.join(arguments)}")
    curves = "--curves" in arguments
    fits_only = "--fits" in arguments
    env = _environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    params, vref = _blocks(env)
    if curves:
        first, last, step = CURVE_DBM
        levels = list(np.round(np.arange(first, last + step / 2, step), 4))
    else:
        levels = [COMPARED[0] + 2.5 * k for k in range(11)]
    binary = _build(folder)
    zero, curve, settle, noise = _run_model(binary, folder, params, sorted(set(levels) | {-30.0}), vref, vdd)
    model_change = {level: zero - value for level, value in curve.items()}

    responsivity = model_change[-30.0] / power_watt(-30.0)
    frequency, density = np.array(noise).T
    figures = {
        "resp_v_per_w":      responsivity,
        "nep_pw":            density_at(frequency, density, 1e6) / responsivity * 1e12,
        "nep_10k_pw":        density_at(frequency, density, 1e4) / responsivity * 1e12,
        "hold_pole_mhz":     params["f_hold"] / 1e6,
        "amp_pole_mhz":      params["f_amp"] / 1e6,
        "settle_ns":         settle,
        "out_zero_v":        zero,
        "eta":               params["eta"],
        "ic_ua":             params["ic"] * 1e6,
        "g":                 params["g"],
        "gain":              params["gain"],
        "load_fit_pct":      params["load_rms"] * 100.0,
        "rectifier_fit_pct": params["rectifier_rms"] * 100.0,
        "rectifier_levels":  params["rectifier_levels"],
    }

    if curves:
        with open(os.path.join(folder, "curve.txt"), "w") as handle:
            for level in levels:
                handle.write(f"{level:8.2f} {curve[level]:.6e}\n")
        with open(os.path.join(folder, "noise.txt"), "w") as handle:
            for hertz, value in noise:
                handle.write(f"{hertz:.6e} {value:.6e}\n")
    elif not fits_only:
        # A sweep that ran but cannot be read leaves err_db unprinted, which
        # fails row model, and the model's own figures still stand.
        decks.run("sweep.sp", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ["sweep.raw"], DECK_MINUTES)
        try:
            worst, errors = _compare(folder, model_change)
        except MeasureError as error:
            print(f"model: no err_db: {error}", file=sys.stderr)
        else:
            figures["err_db"] = worst
            figures["err_m40_db"] = errors[COMPARED[0]]
            figures["err_m15_db"] = errors[COMPARED[1]]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        sys.exit(1)
