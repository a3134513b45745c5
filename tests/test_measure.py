# -----------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the detector measurements
# -----------------------------------------------------------------------------

import itertools
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, benches, compare, loop, rawfile, settling, staircase, transfer

LOW_LEVELS  = list(range(-47, -27))
HIGH_LEVELS = list(range(-30, -9))
LOW_STEP    = 20e-9
HIGH_STEP   = 15e-9
ROOT        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Settling of OUT through the real amplifier: a real pole and a damped pair,
# as the chain check reads them at typ and at slow_hot
SETTLING_TYP      = (5.3e-9, (3.4e-9, 44e6))
SETTLING_SLOW_HOT = (9.1e-9, (4.1e-9, 36e6))
TWO_POLES         = (9.1e-9, 5.3e-9)


def write_sweep(folder, name, law, levels, step_s, **options):
    corners = synthetic.staircase(levels, step_s=step_s)
    synthetic.write_raw(folder / f"{name}.raw", [("Transient Analysis", synthetic.record(law, corners, **options))])


def write_low(folder, law, **options):
    write_sweep(folder, "transfer_low", law, LOW_LEVELS, LOW_STEP, **options)


def write_high(folder, law, **options):
    write_sweep(folder, "transfer_high", law, HIGH_LEVELS, HIGH_STEP, **options)


def write_single(folder, name, law, hold_s=34e-9, **options):
    corners = [(0.0, -200.0), (5e-9, -200.0), (6e-9, -30.0), (6e-9 + hold_s, -30.0)]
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


# ---------------------------------------------------------------- staircase reading
def test_settled_level_of_a_single_step_known_answer():
    law = synthetic.square_law(10e3)
    corners = [(0.0, -200.0), (5e-9, -200.0), (6e-9, -30.0), (40e-9, -30.0)]
    record = synthetic.record(law, corners, poles=SETTLING_SLOW_HOT)
    result, tail = staircase.settled_steps(record["time"], record["dbm"], record["out"])
    assert 0.89 - result[1].value == pytest.approx(10e3 * 1e-6, rel=0.006)
    assert tail.slow_ns == pytest.approx(9.1, rel=0.05)
    assert 0.89 - record["out"][-1] < 0.97 * 10e3 * 1e-6


def test_tail_is_measured_in_the_record():
    law = synthetic.square_law(10e3)
    tails = []
    for poles in (SETTLING_TYP, SETTLING_SLOW_HOT):
        corners = synthetic.staircase(LOW_LEVELS, step_s=LOW_STEP)
        record = synthetic.record(law, corners, poles=poles)
        tails.append(staircase.settled_steps(record["time"], record["dbm"], record["out"])[1])
    assert tails[0].slow_ns == pytest.approx(5.3, rel=0.05)
    assert tails[1].slow_ns == pytest.approx(9.1, rel=0.05)
    assert tails[0].ring_mhz == pytest.approx(44.0, rel=0.05)


def test_settled_long_steps_at_the_top_are_read():
    law = synthetic.square_law(10e3)
    corners = synthetic.staircase(HIGH_LEVELS[:-2], step_s=HIGH_STEP)
    now = corners[-1][0]
    for level in HIGH_LEVELS[-2:]:
        corners += [(now + 1e-9, level), (now + 45e-9, level)]
        now += 45e-9
    record = synthetic.record(law, corners, poles=(1.5e-9, (1.0e-9, 150e6)))
    result, _ = staircase.settled_steps(record["time"], record["dbm"], record["out"])
    assert all(np.isfinite(step.value) for step in result)
    assert 0.89 - result[-1].value == pytest.approx(law(1e-4), rel=1e-3)


def test_step_too_short_for_its_tail_fails():
    law = synthetic.square_law(10e3)
    corners = synthetic.staircase(LOW_LEVELS, step_s=11e-9)
    record = synthetic.record(law, corners, poles=SETTLING_TYP)
    with pytest.raises(MeasureError, match="too short"):
        staircase.settled_steps(record["time"], record["dbm"], record["out"])


def test_truncated_staircase_fails(tmp_path):
    write_low(tmp_path, synthetic.square_law(10e3), poles=SETTLING_TYP)
    blob = (tmp_path / "transfer_low.raw").read_bytes()
    (tmp_path / "transfer_low.raw").write_bytes(blob[:len(blob) // 2])
    with pytest.raises(MeasureError, match="truncated"):
        benches.transfer_low(tmp_path)


def test_staircase_that_stops_short_fails(tmp_path):
    write_sweep(tmp_path, "transfer_high", synthetic.square_law(10e3), HIGH_LEVELS[:-8], HIGH_STEP,
                poles=SETTLING_TYP)
    with pytest.raises(MeasureError, match="does not reach"):
        benches.transfer_high(tmp_path)


# ---------------------------------------------------------------- responsivity
def test_responsivity_known_answer(tmp_path):
    write_low(tmp_path, synthetic.square_law(10e3), poles=SETTLING_TYP)
    figures = benches.transfer_low(tmp_path)
    assert figures["resp_v_per_w"] == pytest.approx(10e3, rel=0.006)


def test_factor_of_two_in_responsivity_is_seen(tmp_path):
    for name, value in (("a", 2e3), ("b", 4e3)):
        folder = tmp_path / name
        folder.mkdir()
        write_low(folder, synthetic.square_law(value), poles=SETTLING_TYP)
    low = benches.transfer_low(tmp_path / "a")["resp_v_per_w"]
    high = benches.transfer_low(tmp_path / "b")["resp_v_per_w"]
    assert low == pytest.approx(2e3, rel=0.006)
    assert high / low == pytest.approx(2.0, rel=0.002)


def test_flipped_output_fails(tmp_path):
    write_low(tmp_path, synthetic.square_law(10e3), poles=SETTLING_TYP, rising=True)
    with pytest.raises(MeasureError, match="wrong way"):
        benches.transfer_low(tmp_path)


def test_flipped_slope_inside_range_fails(tmp_path):
    base = synthetic.square_law(10e3)

    def dipped(power):
        scale = 0.7 if 10 ** ((-33 - 30) / 10) * 0.99 < power < 10 ** ((-33 - 30) / 10) * 1.01 else 1.0
        return base(power) * scale

    write_low(tmp_path, dipped)
    figures = benches.transfer_low(tmp_path)
    assert figures["step_min_uv"] < 0.0
    assert figures["slope_min"] < 0.0


# ---------------------------------------------------------------- slopes
def test_square_law_with_log_knee_gives_known_slopes(tmp_path):
    law = synthetic.log_knee(10e3, knee_dbm=-22.0)
    write_high(tmp_path, law)
    figures = benches.transfer_high(tmp_path)
    binding = synthetic.expected_slopes(law, list(range(-28, -14)))
    wide = synthetic.expected_slopes(law, list(range(-28, -9)))
    assert figures["slope_max"] == pytest.approx(binding.max(), abs=0.005)
    assert figures["slope_min"] == pytest.approx(binding.min(), abs=0.005)
    assert figures["slope_min_wide"] == pytest.approx(wide.min(), abs=0.005)
    assert binding.max() == pytest.approx(1.0, abs=0.1)
    assert wide.min() < 0.5


@pytest.mark.parametrize("half", ["low", "high"])
@pytest.mark.parametrize("poles", [SETTLING_TYP, SETTLING_SLOW_HOT, TWO_POLES], ids=["typ", "slow_hot", "two_poles"])
def test_staircase_through_the_measured_settling_gives_true_slopes(tmp_path, half, poles):
    law = synthetic.log_knee(10e3, knee_dbm=-18.0)
    (write_low if half == "low" else write_high)(tmp_path, law, poles=poles)
    figures = getattr(benches, f"transfer_{half}")(tmp_path)
    span = range(-45, -27) if half == "low" else range(-28, -9)
    truth = synthetic.expected_slopes(law, list(span))
    assert figures["slope_min_wide"] == pytest.approx(truth.min(), abs=0.01)
    assert figures["slope_max_wide"] == pytest.approx(truth.max(), abs=0.01)
    assert figures["tail_ns"] == pytest.approx(poles[0] * 1e9, rel=0.1)


# ---------------------------------------------------------------- chain
def write_chain(folder, law, poles, settled_law=None):
    for name, levels, step in (("low", LOW_LEVELS, LOW_STEP), ("high", HIGH_LEVELS, HIGH_STEP)):
        write_sweep(folder, f"chain_{name}", law, levels, step, poles=poles)
        write_sweep(folder, f"chain_{name}_settled", settled_law or law, levels, 200e-9, poles=poles)


def test_chain_reads_a_square_law_as_unit_slopes(tmp_path):
    write_chain(tmp_path, synthetic.square_law(10e3), SETTLING_SLOW_HOT)
    figures = benches.chain(tmp_path)
    assert figures["slope_deviation"] < 0.01
    assert figures["slope_error"] < 0.01
    assert figures["low_tail_ns"] == pytest.approx(9.1, rel=0.05)


def test_chain_sees_a_bent_law(tmp_path):
    write_chain(tmp_path, synthetic.log_knee(10e3, knee_dbm=-20.0), SETTLING_TYP)
    figures = benches.chain(tmp_path)
    assert figures["slope_deviation"] > 0.1
    assert figures["slope_error"] < 0.01


def test_chain_sees_a_reading_that_departs_from_the_settled_one(tmp_path):
    write_chain(tmp_path, synthetic.square_law(10e3), SETTLING_TYP, settled_law=synthetic.log_knee(10e3, knee_dbm=-20.0))
    assert benches.chain(tmp_path)["slope_error"] > 0.1


# ---------------------------------------------------------------- function
def write_function(folder, release_out=0.89, supply=380e-6):
    law = synthetic.square_law(10e3)
    write_single(folder, "function", law, poles=SETTLING_TYP, supply=supply)
    release = synthetic.record(law, [(0, -200), (3.1e-6, -200)], zero_out=release_out, grid_s=5e-9, supply=supply)
    time = release["time"]
    release["pd"] = np.where((time < 10e-9) | (time > 3.0e-6), 1.2, 0.0)
    release["out"] = np.where(time > 3.0e-6, 1.2, release["out"])
    synthetic.write_raw(folder / "function_release.raw", [("Transient", release)])


def test_function_figures(tmp_path):
    write_function(tmp_path, release_out=0.89002)
    figures = benches.function(tmp_path)
    assert figures["resp_v_per_w"] == pytest.approx(10e3, rel=0.006)
    assert figures["out_zero_v"] == pytest.approx(0.89)
    assert figures["p_mw"] == pytest.approx(1.2 * 380e-3)
    assert figures["release_error_uv"] == pytest.approx(20.0, abs=0.01)
    assert figures["vdd_minus_out_pd_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offset", [-50e-6, 50e-6])
def test_release_error_is_a_magnitude(tmp_path, offset):
    write_function(tmp_path, release_out=0.89 + offset)
    assert benches.function(tmp_path)["release_error_uv"] == pytest.approx(50.0, abs=0.01)


def test_dead_release_fails(tmp_path):
    write_function(tmp_path)
    release = rawfile.read_one(tmp_path / "function_release.raw")
    vectors = {name: release[name] for name in release.variables}
    vectors["idd"] = np.full_like(release.scale, 5e-6)
    synthetic.write_raw(tmp_path / "function_release.raw", [("Transient", vectors)])
    with pytest.raises(MeasureError, match="dead bias"):
        benches.function(tmp_path)


# ---------------------------------------------------------------- overload
def write_overload(folder, overload_tail=0.0):
    law = synthetic.square_law(10e3)
    corners = [(0, -200), (5e-9, -200), (6e-9, -30), (85e-9, -30), (86e-9, -15), (145e-9, -15),
               (146e-9, 0), (185e-9, 0), (186e-9, -200), (325e-9, -200)]
    record = synthetic.record(law, corners, poles=(8e-9,))
    record["out"] = record["out"] - overload_tail * (record["time"] > 186e-9)
    synthetic.write_raw(folder / "overload.raw", [("Transient", record)])


def test_overload_figures(tmp_path):
    write_overload(tmp_path)
    figures = benches.overload(tmp_path)
    assert figures["out_m15_v"] == pytest.approx(0.89 - 10e3 * 10 ** -4.5, abs=1e-3)
    assert figures["out_0dbm_v"] == pytest.approx(0.89 - 10.0 * (1.0 - math.exp(-37.0 / 8.0)), abs=0.02)
    assert figures["recovery_ns"] == pytest.approx(8 * math.log(10.0 / 1e-3), abs=2.0)


def test_overload_recovery_that_never_returns(tmp_path):
    write_overload(tmp_path, overload_tail=0.05)
    figures = benches.overload(tmp_path)
    assert figures["recovery_ns"] == pytest.approx(325 - 186, abs=0.5)
    assert figures["recovery_mv"] == pytest.approx(-50.0, rel=0.01)


# ---------------------------------------------------------------- dead circuit
def test_dead_detector_fails(tmp_path):
    write_low(tmp_path, synthetic.square_law(10e3), drop=0.01)
    with pytest.raises(MeasureError, match="dead detector"):
        benches.transfer_low(tmp_path)


def test_dead_bias_fails(tmp_path):
    write_low(tmp_path, synthetic.square_law(10e3), supply=5e-6)
    with pytest.raises(MeasureError, match="dead bias"):
        benches.transfer_low(tmp_path)


def test_dead_record_prints_no_figure(tmp_path):
    write_low(tmp_path, synthetic.square_law(10e3), drop=0.0)
    run = subprocess.run([sys.executable, "-m", "measure", "transfer_low", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "=" not in run.stdout


@pytest.mark.parametrize("bench", ["drift", "noise", "chain"])
def test_dead_records_of_other_benches_fail(tmp_path, bench):
    law = synthetic.square_law(10e3)
    if bench == "drift":
        for name in ("cold", "room", "hot"):
            write_single(tmp_path, f"drift_{name}", law, supply=5e-6)
    elif bench == "noise":
        write_single(tmp_path, "noise_tran", law, supply=5e-6)
        frequency = np.logspace(3, 7, 41)
        synthetic.write_raw(tmp_path / "noise.raw", [("Noise Spectral Density", {
            "frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-6)})])
    else:
        for name, levels, step in (("low", LOW_LEVELS, LOW_STEP), ("high", HIGH_LEVELS, HIGH_STEP)):
            write_sweep(tmp_path, f"chain_{name}", law, levels, step, drop=0.01)
    with pytest.raises(MeasureError, match="dead"):
        getattr(benches, "noise_bench" if bench == "noise" else bench)(tmp_path)


def test_missing_raw_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure", "noise", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "=" not in run.stdout


# ---------------------------------------------------------------- worst values
@pytest.mark.parametrize("pair", [(3.0, 5.0), (5.0, 3.0)])
def test_least_is_order_free(pair):
    assert transfer.least(pair) == 3.0


def write_drift(folder, responsivity, zeros, cold_window=False):
    for name, zero in zip(("cold", "room", "hot"), zeros):
        if name == "hot" or cold_window and name == "cold":
            write_single(folder, f"drift_{name}", synthetic.square_law(responsivity), zero_out=zero, poles=SETTLING_TYP)
        else:
            record = synthetic.record(synthetic.square_law(1.0), [(0, -200), (5e-9, -200)], zero_out=zero)
            synthetic.write_raw(folder / f"drift_{name}.raw", [("Transient", record)])


def test_drift_known_answer(tmp_path):
    write_drift(tmp_path, 5e3, (0.8905, 0.8903, 0.8900))
    figures = benches.drift(tmp_path)
    assert figures["out_cold_v"] == pytest.approx(0.8905, abs=1e-9)
    assert figures["out_hot_v"] == pytest.approx(0.8900, abs=1e-9)
    assert figures["resp_hot_v_per_w"] == pytest.approx(5e3, rel=0.006)
    assert figures["drift_uw"] == pytest.approx(0.5e-3 / 5e3 * 1e6, rel=0.01)


def test_drift_cold_zero_is_read_before_any_window(tmp_path):
    write_drift(tmp_path, 5e3, (0.8905, 0.8903, 0.8900), cold_window=True)
    assert benches.drift(tmp_path)["out_cold_v"] == pytest.approx(0.8905, abs=1e-9)


@pytest.mark.parametrize("zeros", list(itertools.permutations((0.8900, 0.8903, 0.8905))))
def test_drift_spread_is_max_minus_min_in_any_order(tmp_path, zeros):
    write_drift(tmp_path, 5e3, zeros)
    assert benches.drift(tmp_path)["drift_uw"] == pytest.approx(0.5e-3 / 5e3 * 1e6, rel=0.01)


@pytest.mark.parametrize("name", ["cold", "room"])
def test_drift_refuses_a_dead_zero_input_record(tmp_path, name):
    write_drift(tmp_path, 5e3, (0.8905, 0.8903, 0.8900))
    record = synthetic.record(synthetic.square_law(1.0), [(0, -200), (5e-9, -200)], supply=5e-6)
    synthetic.write_raw(tmp_path / f"drift_{name}.raw", [("Transient", record)])
    with pytest.raises(MeasureError, match="dead"):
        benches.drift(tmp_path)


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
    write_single(tmp_path, "noise_tran", synthetic.square_law(10e3), poles=SETTLING_TYP)
    frequency = np.logspace(3, 7, 41)
    density = 1e-6 * np.sqrt(1 + 1e5 / frequency)
    synthetic.write_raw(tmp_path / "noise.raw", [("Noise Spectral Density", {"frequency": frequency,
                                                                              "onoise_spectrum": density})])
    figures = benches.noise_bench(tmp_path)
    assert figures["nep_pw"] == pytest.approx(1e-6 * math.sqrt(1.1) / 10e3 * 1e12, rel=0.01)
    assert figures["nep_10k_pw"] == pytest.approx(1e-6 * math.sqrt(11) / 10e3 * 1e12, rel=0.01)


# ---------------------------------------------------------------- startup
def write_startup(folder, dead, ramp_tau=0.5e-6, release_tau=0.3e-6):
    nominal = 380e-6
    time = np.linspace(0, 10e-6, 2001)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.2
    synthetic.write_raw(folder / "startup_op.raw", [("Operating Point", {"idd": np.array([nominal])})])
    synthetic.write_raw(folder / "startup_ramp.raw", [("Transient", {
        "time": time, "vdd": vdd, "pd": np.zeros_like(time),
        "idd": synthetic.settling_current(time, nominal, 1e-6, ramp_tau, dead)})])
    pd = np.where(time < 2e-6, 1.2, 0.0)
    synthetic.write_raw(folder / "startup_release.raw", [("Transient", {
        "time": time, "vdd": np.full_like(time, 1.2), "pd": pd,
        "idd": synthetic.settling_current(time, nominal, 2e-6, release_tau, dead)})])


def test_startup_time_known_answer(tmp_path):
    write_startup(tmp_path, dead=False)
    figures = benches.startup(tmp_path)
    assert figures["t_ramp_us"] == pytest.approx(0.5 * math.log(100), abs=0.02)
    assert figures["t_release_us"] == pytest.approx(0.3 * math.log(100), abs=0.02)
    assert figures["t_us"] == figures["t_ramp_us"]


@pytest.mark.parametrize("ramp_tau, release_tau", [(0.5e-6, 0.3e-6), (0.3e-6, 0.5e-6)])
def test_startup_takes_the_slower_sequence_in_either_order(tmp_path, ramp_tau, release_tau):
    write_startup(tmp_path, dead=False, ramp_tau=ramp_tau, release_tau=release_tau)
    assert benches.startup(tmp_path)["t_us"] == pytest.approx(0.5 * math.log(100), abs=0.02)


def test_startup_that_never_arrives_prints_full_length(tmp_path):
    write_startup(tmp_path, dead=True)
    figures = benches.startup(tmp_path)
    assert figures["t_us"] == pytest.approx(10.0)
    assert figures["settled_ramp"] == 0


def test_settle_time_band_edges():
    time = np.linspace(0, 1, 11)
    current = np.array([0, 0, 0.5, 0.98, 0.995, 1.02, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settling.settle_time(time, current, 1.0, 0.1) == pytest.approx(0.6 - 0.1)


# ---------------------------------------------------------------- port
def write_port(folder, port, base, supply=445e-6, drop=0.22):
    synthetic.write_raw(folder / "port_op.raw", [("Operating Point", {
        "idd": np.array([supply]), "drop": np.array([drop])})])
    synthetic.write_raw(folder / "port.raw", [("AC Analysis", {
        "frequency": np.array([61.5e9]), "port": np.array([port]), "base": np.array([base])})])


def test_port_known_answer(tmp_path):
    # A port voltage of 0.4 of the 1 V source reflects 0.2, a return loss of 13.98 dB
    write_port(tmp_path, 0.4 + 0j, 0.3 + 0.1j)
    figures = benches.port(tmp_path)
    assert figures["return_loss_db"] == pytest.approx(13.979, abs=1e-3)
    assert figures["port_v2_share"] == pytest.approx(0.64)
    assert figures["eta_base"] == pytest.approx(0.40)


@pytest.mark.parametrize("dead", [{"supply": 5e-6}, {"drop": 0.01}])
def test_port_dead_record_fails(tmp_path, dead):
    write_port(tmp_path, 0.4 + 0j, 0.3 + 0.1j, **dead)
    with pytest.raises(MeasureError, match="dead"):
        benches.port(tmp_path)


# ---------------------------------------------------------------- reference and comparison
REFERENCE_LEVELS = [-41, -40, -31, -30, -29, -28, -27, -17, -16, -15]


def write_reference(folder, law, drift=False):
    folder.mkdir(parents=True)
    if not drift:
        write_sweep(folder, "reference", law, REFERENCE_LEVELS, 30e-9, poles=SETTLING_SLOW_HOT)
        return
    for name in ("window", "cold", "hot"):
        write_single(folder, f"reference_{name}", law, hold_s=54e-9, poles=SETTLING_SLOW_HOT)


def test_level_slopes_known_answer():
    change = {-41.0: 1e-3, -40.0: 1e-3 * 10 ** 0.1, -16.0: 0.5, -15.0: 0.5 * 10 ** 0.05}
    slopes = benches.level_slopes(change)
    assert slopes == {-40.0: pytest.approx(1.0), -15.0: pytest.approx(0.5)}


def test_level_slopes_refuse_the_wrong_side():
    with pytest.raises(MeasureError, match="wrong side"):
        benches.level_slopes({-41.0: -1e-3, -40.0: 1e-3})


def test_reference_known_answer(tmp_path):
    law = synthetic.log_knee(10e3, knee_dbm=-18.0)
    write_reference(tmp_path / "typ", law)
    figures = benches.reference(tmp_path / "typ")
    truth = synthetic.expected_slopes(law, [-16, -15])[0]
    assert figures["resp_v_per_w"] == pytest.approx(law(1e-6) / 1e-6, rel=0.002)
    assert figures["slope_m40"] == pytest.approx(1.0, abs=0.005)
    assert figures["slope_m15"] == pytest.approx(truth, abs=0.005)
    assert truth < 0.97


def test_reference_without_its_levels_fails(tmp_path):
    (tmp_path / "typ").mkdir()
    write_sweep(tmp_path / "typ", "reference", synthetic.square_law(10e3), [-41, -40, -30], 60e-9,
                poles=SETTLING_TYP)
    with pytest.raises(MeasureError, match="lacks"):
        benches.reference(tmp_path / "typ")


@pytest.mark.parametrize("scale, outside", [(1.005, 0), (0.5, 1)])
def test_compare_sees_a_level_error(tmp_path, scale, outside):
    law = synthetic.log_knee(10e3, knee_dbm=-18.0)
    write_reference(tmp_path / "reference" / "typ", law)
    bench = tmp_path / "transfer_low" / "typ"
    bench.mkdir(parents=True)
    write_low(bench, lambda power: scale * law(power), poles=SETTLING_TYP)
    rows = compare.compare([str(tmp_path / "reference" / "typ"), str(bench)])
    levels = {name: error for _, name, error, unit in rows if unit == "%"}
    slopes = [error for _, _, error, unit in rows if unit != "%"]
    assert levels["level_m30"] == pytest.approx((scale - 1) * 100, abs=0.1)
    assert set(levels) == {"level_m41", "level_m40", "level_m31", "level_m30", "level_m29", "level_m28"}
    assert max(abs(error) for error in slopes) < 0.005
    assert (compare.judge(rows) > 0) == outside


def test_compare_reads_the_lower_staircase_as_its_bench(tmp_path):
    law = synthetic.square_law(10e3)
    write_reference(tmp_path / "reference" / "typ", law)
    bench = tmp_path / "transfer_low" / "typ"
    bench.mkdir(parents=True)
    write_low(bench, law, poles=SETTLING_SLOW_HOT)
    reference = benches.reference(tmp_path / "reference" / "typ")["resp_v_per_w"]
    read = benches.transfer_low(bench)["resp_v_per_w"]
    rows = {name: error for _, name, error, _ in compare.compare([str(tmp_path / "reference" / "typ"), str(bench)])}
    assert rows["level_m30"] == pytest.approx((read / reference - 1.0) * 100.0, abs=1e-9)


@pytest.mark.parametrize("poles", [SETTLING_TYP, SETTLING_SLOW_HOT, (5.0e-9, (5.5e-9, 33e6))],
                         ids=["typ", "slow_hot", "fast_hot"])
def test_lower_staircase_is_read_from_its_own_skip(tmp_path, poles):
    law = synthetic.square_law(10e3)
    write_low(tmp_path, law, poles=poles)
    record = rawfile.read_one(tmp_path / "transfer_low.raw")
    _, tail = staircase.settled_steps(record.scale, record["dbm"], record["out"], benches.LOW_SKIP)
    figures = benches.transfer_low(tmp_path)
    assert figures["resp_v_per_w"] == pytest.approx(10e3, rel=0.003)
    assert figures["tail_ns"] == pytest.approx(tail.slow_ns)
    assert figures["tail_ns"] == pytest.approx(poles[0] * 1e9, rel=0.1)


def test_compare_sees_a_bent_slope(tmp_path):
    law = synthetic.log_knee(10e3, knee_dbm=-18.0)
    write_reference(tmp_path / "reference" / "typ", law)
    bench = tmp_path / "transfer_high" / "typ"
    bench.mkdir(parents=True)
    write_high(bench, synthetic.log_knee(10e3, knee_dbm=-24.0), poles=SETTLING_TYP)
    rows = compare.compare([str(tmp_path / "reference" / "typ"), str(bench)])
    slope = {name: error for _, name, error, _ in rows}["slope_m15"]
    assert slope < -0.1


def test_compare_drift_ends(tmp_path):
    law = synthetic.square_law(10e3)
    write_reference(tmp_path / "reference" / "slow_hot", law, drift=True)
    bench = tmp_path / "drift" / "slow_hot"
    bench.mkdir(parents=True)
    write_drift(bench, 9.9e3, (0.890, 0.8905, 0.8903))
    rows = {name: error for _, name, error, _ in compare.compare([str(tmp_path / "reference" / "slow_hot"), str(bench)])}
    assert rows == {"resp_hot": pytest.approx(-1.0, abs=0.1)}


def test_compare_refuses_mixed_corners(tmp_path):
    for corner in ("typ", "slow_hot"):
        (tmp_path / corner).mkdir()
    with pytest.raises(MeasureError, match="more than one corner"):
        compare.compare([str(tmp_path / "typ"), str(tmp_path / "slow_hot")])


def test_compare_without_a_reference_fails(tmp_path):
    bench = tmp_path / "transfer_low" / "typ"
    bench.mkdir(parents=True)
    write_low(bench, synthetic.square_law(10e3), poles=SETTLING_TYP)
    assert compare.main([str(bench)]) == 1
    assert compare.main([str(tmp_path / "empty")]) == 1
