# -----------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the detector measurements
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, benches, loop, rawfile, settling, transfer

LOW_LEVELS  = list(range(-47, -27))
HIGH_LEVELS = list(range(-30, -9))
LOW_HOLD    = {-30: 150e-9}
ROOT        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_sweep(folder, name, law, levels, hold=None, **options):
    corners = synthetic.staircase(levels, hold=hold)
    synthetic.write_raw(folder / f"{name}.raw", [("Transient Analysis", synthetic.record(law, corners, **options))])


# ---------------------------------------------------------------- raw files
@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 7)
    synthetic.write_raw(tmp_path / "a.raw", [("Transient", {"time": time, "out": time * 2})], binary=binary)
    plot = rawfile.read_one(tmp_path / "a.raw")
    assert np.allclose(plot["out"], time * 2)
    assert np.allclose(plot.scale, time)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    time = np.linspace(0, 1e-6, 50)
    synthetic.write_raw(tmp_path / "a.raw", [("Transient", {"time": time, "out": time})], binary=binary)
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(blob[:-100])
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.read(tmp_path / "a.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(MeasureError):
        rawfile.read(tmp_path / "a.raw")
    (tmp_path / "b.raw").write_bytes(b"")
    with pytest.raises(MeasureError):
        rawfile.read(tmp_path / "b.raw")


def test_missing_signal_fails(tmp_path):
    time = np.linspace(0, 1e-6, 7)
    synthetic.write_raw(tmp_path / "a.raw", [("Transient", {"time": time, "out": time})])
    with pytest.raises(MeasureError, match="missing"):
        rawfile.read_one(tmp_path / "a.raw")["colr"]


# ---------------------------------------------------------------- responsivity
def test_responsivity_known_answer(tmp_path):
    write_sweep(tmp_path, "transfer_low", synthetic.square_law(10e3), LOW_LEVELS, LOW_HOLD)
    figures = benches.transfer_low(tmp_path)
    assert figures["resp_v_per_w"] == pytest.approx(10e3, rel=0.002)


def test_factor_of_two_in_responsivity_is_seen(tmp_path):
    for name, value in (("a", 2e3), ("b", 4e3)):
        folder = tmp_path / name
        folder.mkdir()
        write_sweep(folder, "transfer_low", synthetic.square_law(value), LOW_LEVELS, LOW_HOLD)
    low = benches.transfer_low(tmp_path / "a")["resp_v_per_w"]
    high = benches.transfer_low(tmp_path / "b")["resp_v_per_w"]
    assert low == pytest.approx(2e3, rel=0.002)
    assert high / low == pytest.approx(2.0, rel=0.002)


def test_flipped_output_fails(tmp_path):
    write_sweep(tmp_path, "transfer_low", synthetic.square_law(10e3), LOW_LEVELS, LOW_HOLD, rising=True)
    with pytest.raises(MeasureError, match="wrong way"):
        benches.transfer_low(tmp_path)


def test_flipped_slope_inside_range_fails(tmp_path):
    base = synthetic.square_law(10e3)

    def dipped(power):
        scale = 0.7 if 10 ** ((-33 - 30) / 10) * 0.99 < power < 10 ** ((-33 - 30) / 10) * 1.01 else 1.0
        return base(power) * scale

    write_sweep(tmp_path, "transfer_low", dipped, LOW_LEVELS, LOW_HOLD)
    figures = benches.transfer_low(tmp_path)
    assert figures["step_min_uv"] < 0.0
    assert figures["slope_min"] < 0.0


# ---------------------------------------------------------------- slopes
def test_square_law_with_log_knee_gives_known_slopes(tmp_path):
    law = synthetic.log_knee(10e3, knee_dbm=-22.0)
    write_sweep(tmp_path, "transfer_high", law, HIGH_LEVELS)
    figures = benches.transfer_high(tmp_path)
    binding = synthetic.expected_slopes(law, list(range(-28, -14)))
    wide = synthetic.expected_slopes(law, list(range(-28, -9)))
    assert figures["slope_max"] == pytest.approx(binding.max(), abs=0.005)
    assert figures["slope_min"] == pytest.approx(binding.min(), abs=0.005)
    assert figures["slope_min_wide"] == pytest.approx(wide.min(), abs=0.005)
    assert binding.max() == pytest.approx(1.0, abs=0.1)
    assert wide.min() < 0.5


@pytest.mark.parametrize("half", ["low", "high"])
def test_staircase_with_lag_gives_true_slopes(tmp_path, half):
    law = synthetic.log_knee(10e3, knee_dbm=-18.0)
    levels, hold, span = (LOW_LEVELS, LOW_HOLD, range(-45, -27)) if half == "low" else (HIGH_LEVELS, None, range(-28, -9))
    write_sweep(tmp_path, f"transfer_{half}", law, levels, hold, lag_s=10e-9)
    figures = getattr(benches, f"transfer_{half}")(tmp_path)
    truth = synthetic.expected_slopes(law, list(span))
    assert figures["slope_min_wide"] == pytest.approx(truth.min(), abs=0.05)
    assert figures["slope_max_wide"] == pytest.approx(truth.max(), abs=0.05)


# ---------------------------------------------------------------- function
def write_function(folder, release_out=0.89, overload_tail=0.0):
    law = synthetic.square_law(10e3)
    corners = [(0, -200), (5e-9, -200), (6e-9, -30), (85e-9, -30), (86e-9, -15), (145e-9, -15),
               (146e-9, 0), (185e-9, 0), (186e-9, -200), (325e-9, -200)]
    record = synthetic.record(law, corners, lag_s=8e-9)
    time = record["time"]
    record["pd"] = np.where(time > 285e-9, 1.2, 0.0)
    record["out"] = np.where(time > 285e-9, 1.2, record["out"] - overload_tail * (time > 186e-9))
    synthetic.write_raw(folder / "function.raw", [("Transient", record)])
    release = synthetic.record(law, [(0, -200), (3e-6, -200)], zero_out=release_out, grid_s=5e-9)
    release["pd"] = np.where(release["time"] < 10e-9, 1.2, 0.0)
    synthetic.write_raw(folder / "function_release.raw", [("Transient", release)])


def test_function_figures(tmp_path):
    write_function(tmp_path, release_out=0.8902)
    figures = benches.function(tmp_path)
    assert figures["resp_v_per_w"] == pytest.approx(10e3, rel=0.002)
    assert figures["out_zero_v"] == pytest.approx(0.89)
    assert figures["release_error_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["out_m15_v"] == pytest.approx(0.89 - 10e3 * 10 ** -4.5, abs=1e-3)
    assert figures["vdd_minus_out_pd_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["recovery_ns"] == pytest.approx(8 * math.log(10.0 / 1e-3), abs=2.0)


def test_function_recovery_that_never_returns(tmp_path):
    write_function(tmp_path, overload_tail=0.05)
    figures = benches.function(tmp_path)
    assert figures["recovery_ns"] == pytest.approx(285 - 186, abs=0.5)
    assert figures["recovery_mv"] == pytest.approx(-50.0, rel=0.01)


# ---------------------------------------------------------------- dead circuit
def test_dead_detector_fails(tmp_path):
    write_sweep(tmp_path, "transfer_low", synthetic.square_law(10e3), LOW_LEVELS, LOW_HOLD, drop=0.01)
    with pytest.raises(MeasureError, match="dead detector"):
        benches.transfer_low(tmp_path)


def test_dead_bias_fails(tmp_path):
    write_sweep(tmp_path, "transfer_low", synthetic.square_law(10e3), LOW_LEVELS, LOW_HOLD, supply=5e-6)
    with pytest.raises(MeasureError, match="dead bias"):
        benches.transfer_low(tmp_path)


def test_dead_record_prints_no_figure(tmp_path):
    write_sweep(tmp_path, "transfer_low", synthetic.square_law(10e3), LOW_LEVELS, LOW_HOLD, drop=0.0)
    run = subprocess.run([sys.executable, "-m", "measure", "transfer_low", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "=" not in run.stdout


def test_missing_raw_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure", "noise", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "=" not in run.stdout


# ---------------------------------------------------------------- worst values
@pytest.mark.parametrize("pair", [(3.0, 5.0), (5.0, 3.0)])
def test_least_is_order_free(pair):
    assert transfer.least(pair) == 3.0


def test_drift_takes_the_weaker_end_in_either_order(tmp_path):
    answers = []
    for order in ((8e3, 5e3), (5e3, 8e3)):
        folder = tmp_path / f"{order[0]:.0f}"
        folder.mkdir()
        for name, resp, zero in (("cold", order[0], 0.890), ("room", None, 0.8905), ("hot", order[1], 0.8903)):
            levels = [] if resp is None else [-30]
            corners = synthetic.staircase(levels, hold={-30: 150e-9}) if levels else [(0, -200), (20e-9, -200)]
            law = synthetic.square_law(resp or 1.0)
            synthetic.write_raw(folder / f"drift_{name}.raw",
                                [("Transient", synthetic.record(law, corners, zero_out=zero))])
        answers.append(benches.drift(folder)["drift_uw"])
    assert answers[0] == pytest.approx(answers[1])
    assert answers[0] == pytest.approx(0.5e-3 / 5e3 * 1e6, rel=0.01)


def test_phase_margin_in_either_order(tmp_path):
    frequency = np.logspace(2, 10, 801)
    strong = synthetic.loop_gain(1e4, [1e3, 200e6], frequency)
    weak = synthetic.loop_gain(1e4, [1e3, 10e6], frequency)
    margins = []
    for first, second in ((strong, weak), (weak, strong)):
        folder = tmp_path / str(len(margins))
        folder.mkdir()
        synthetic.write_raw(folder / "stability_op.raw", [("Operating Point", {"idd": np.array([380e-6])})])
        synthetic.write_raw(folder / "stability.raw",
                            [("AC Analysis", {"frequency": frequency, "loop_a1": first, "loop_a2": second})])
        margins.append(benches.stability(folder)["pm_deg"])
    assert margins[0] == pytest.approx(margins[1])
    margin, unity = loop.phase_margin(frequency, weak)
    expected_unity = math.sqrt(1e3 * 1e4 * 10e6)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 10e6)), abs=0.5)
    assert margins[0] == pytest.approx(margin)
    assert unity == pytest.approx(expected_unity, rel=0.3)


def test_loop_with_wrong_sign_fails():
    frequency = np.logspace(2, 9, 200)
    with pytest.raises(MeasureError, match="sign"):
        loop.phase_margin(frequency, -synthetic.loop_gain(1e4, [1e3, 50e6], frequency))


# ---------------------------------------------------------------- noise
def test_nep_known_answer(tmp_path):
    write_sweep(tmp_path, "noise_tran", synthetic.square_law(10e3), [-32, -31, -30], {-30: 150e-9})
    frequency = np.logspace(3, 7, 41)
    density = 1e-6 * np.sqrt(1 + 1e5 / frequency)
    synthetic.write_raw(tmp_path / "noise.raw", [("Noise Spectral Density", {"frequency": frequency,
                                                                              "onoise_spectrum": density})])
    figures = benches.noise_bench(tmp_path)
    assert figures["nep_pw"] == pytest.approx(1e-6 * math.sqrt(1.1) / 10e3 * 1e12, rel=0.01)
    assert figures["nep_10k_pw"] == pytest.approx(1e-6 * math.sqrt(11) / 10e3 * 1e12, rel=0.01)


# ---------------------------------------------------------------- startup
def write_startup(folder, dead):
    nominal = 380e-6
    time = np.linspace(0, 10e-6, 2001)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.2
    synthetic.write_raw(folder / "startup_op.raw", [("Operating Point", {"idd": np.array([nominal])})])
    synthetic.write_raw(folder / "startup_ramp.raw", [("Transient", {
        "time": time, "vdd": vdd, "pd": np.zeros_like(time),
        "idd": synthetic.settling_current(time, nominal, 1e-6, 0.5e-6, dead)})])
    pd = np.where(time < 2e-6, 1.2, 0.0)
    synthetic.write_raw(folder / "startup_release.raw", [("Transient", {
        "time": time, "vdd": np.full_like(time, 1.2), "pd": pd,
        "idd": synthetic.settling_current(time, nominal, 2e-6, 0.3e-6, dead)})])


def test_startup_time_known_answer(tmp_path):
    write_startup(tmp_path, dead=False)
    figures = benches.startup(tmp_path)
    assert figures["t_ramp_us"] == pytest.approx(0.5 * math.log(100), abs=0.02)
    assert figures["t_release_us"] == pytest.approx(0.3 * math.log(100), abs=0.02)
    assert figures["t_us"] == figures["t_ramp_us"]


def test_startup_that_never_arrives_prints_full_length(tmp_path):
    write_startup(tmp_path, dead=True)
    figures = benches.startup(tmp_path)
    assert figures["t_us"] == pytest.approx(10.0)
    assert figures["settled_ramp"] == 0


def test_settle_time_band_edges():
    time = np.linspace(0, 1, 11)
    current = np.array([0, 0, 0.5, 0.98, 0.995, 1.02, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settling.settle_time(time, current, 1.0, 0.1) == pytest.approx(0.6 - 0.1)
