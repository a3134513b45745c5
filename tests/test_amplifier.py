# -----------------------------------------------------------------------------
# test_amplifier.py
# Known-answer tests of the amplifier measurements
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from cases import amplifier_records as records
from measure import MeasureError, amplifier

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = np.logspace(3, 9, 241)
CHANGE    = 0.3


# ---------------------------------------------------------------- open-loop gain
def test_open_loop_gain_known_answer():
    gain = records.open_loop(3162.0, [20e3, 300e6], FREQUENCY)
    assert amplifier.open_loop_gain_db(FREQUENCY, gain) == pytest.approx(20 * math.log10(3162.0), abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_gain_is_the_lesser_of_both_op_amps(tmp_path, order):
    strong = records.open_loop(3162.0, [20e3, 300e6], FREQUENCY)
    weak = records.open_loop(1000.0, [50e3, 300e6], FREQUENCY)
    first, second = (strong, weak) if order == 0 else (weak, strong)
    records.write_stability(tmp_path, first, second, FREQUENCY)
    figures = amplifier.stability(tmp_path)
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures[f"gain_{'a2' if order == 0 else 'a1'}_db"] == figures["gain_db"]


def test_gain_of_wrong_sign_fails():
    gain = records.open_loop(3162.0, [20e3, 300e6], FREQUENCY, sign=-1.0)
    with pytest.raises(MeasureError, match="input sign"):
        amplifier.open_loop_gain_db(FREQUENCY, gain)


def test_gain_still_rising_fails():
    frequency = np.logspace(3, 9, 7)
    gain = records.open_loop(10.0, [], frequency) * (1 + 1j * frequency / 1e3)
    with pytest.raises(MeasureError, match="rises"):
        amplifier.open_loop_gain_db(frequency, gain)


def test_gain_record_that_starts_too_high_fails():
    frequency = np.logspace(4, 9, 100)
    with pytest.raises(MeasureError, match="does not start"):
        amplifier.open_loop_gain_db(frequency, records.open_loop(3162.0, [2e3], frequency))


# ---------------------------------------------------------------- step
def test_first_order_step_known_answer(tmp_path):
    tau = 8e-9
    records.write_step(tmp_path, CHANGE, tau=tau)
    figures = amplifier.step(tmp_path)
    assert figures["settle_ns"] == pytest.approx(tau * math.log(100) * 1e9, abs=0.4)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["change_mv"] == pytest.approx(-CHANGE * 1e3, rel=1e-3)
    assert figures["out_zero_v"] == pytest.approx(records.ZERO_OUT)


def test_ringing_step_overshoot_known_answer(tmp_path):
    decay, frequency = 4e-9, 40e6
    records.write_step(tmp_path, CHANGE, ringing=(decay, frequency))
    figures = amplifier.step(tmp_path)
    expected = math.exp(-math.pi / (decay * 2 * math.pi * frequency)) * 100
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["settle_ns"] > decay * math.log(100) * 1e9 * 0.8


def test_step_that_is_still_moving_fails(tmp_path):
    records.write_step(tmp_path, CHANGE, tau=30e-9)
    with pytest.raises(MeasureError, match="still moving"):
        amplifier.step(tmp_path)


@pytest.mark.parametrize("change", [0.02, -0.3])
def test_step_too_small_or_rising_fails(tmp_path, change):
    records.write_step(tmp_path, change, tau=5e-9)
    with pytest.raises(MeasureError, match="not down by"):
        amplifier.step(tmp_path)


def test_step_without_zero_input_opening_fails():
    record = records.step_record(CHANGE, tau=5e-9)
    dbm = np.full_like(record["dbm"], -15.0)
    with pytest.raises(MeasureError, match="zero input"):
        amplifier.step_response(record["time"], dbm, record["out"])


def test_dead_step_record_prints_no_figure(tmp_path):
    records.write_step(tmp_path, CHANGE, tau=5e-9, supply=5e-6)
    run = subprocess.run([sys.executable, "-m", "measure", "step", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "dead bias" in run.stderr
    assert "=" not in run.stdout


# ---------------------------------------------------------------- supply
@pytest.mark.parametrize("low, high", [(0.8950, 0.8968), (0.8968, 0.8950)])
def test_zero_shift_known_answer(tmp_path, low, high):
    records.write_supply(tmp_path, low, high)
    figures = amplifier.supply(tmp_path, "slow_hot")
    assert figures["zero_shift_mv"] == pytest.approx(1.8, abs=1e-6)
    assert figures["zero_shift_uw"] == pytest.approx(1.8e-3 / amplifier.RESPONSIVITY["slow_hot"] * 1e6)


def test_zero_shift_takes_the_corner_from_the_run(tmp_path, monkeypatch):
    records.write_supply(tmp_path, 0.8950, 0.8970)
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_cold")
    figures = amplifier.supply(tmp_path)
    assert figures["zero_shift_uw"] == pytest.approx(2e-3 / amplifier.RESPONSIVITY["fast_cold"] * 1e6)


@pytest.mark.parametrize("corner", ["", "nokit_corner"])
def test_zero_shift_without_a_known_corner_fails(tmp_path, corner):
    records.write_supply(tmp_path, 0.8950, 0.8968)
    with pytest.raises(MeasureError, match="no responsivity"):
        amplifier.supply(tmp_path, corner)


def test_supply_record_at_the_wrong_supply_fails(tmp_path):
    records.write_supply(tmp_path, 0.8950, 0.8968, high_vdd=1.30)
    with pytest.raises(MeasureError, match="not 1.32 V"):
        amplifier.supply(tmp_path, "typ")


def test_rejection_known_answer(tmp_path):
    records.write_supply(tmp_path, 0.8950, 0.8968)
    figures = amplifier.supply(tmp_path, "typ")
    assert figures["vdd_out_1k_db"] == pytest.approx(20 * math.log10(0.01 * abs(1 + 0.01j)), abs=0.01)
    assert figures["vdd_out_1m_db"] == pytest.approx(20 * math.log10(0.01 * abs(1 + 10j)), abs=0.01)
    assert figures["vdd_out_10m_db"] == pytest.approx(20 * math.log10(0.01 * abs(1 + 100j)), abs=0.01)


def test_rejection_beyond_the_record_fails():
    with pytest.raises(MeasureError, match="does not reach"):
        amplifier.rejection_db(np.logspace(3, 6, 31), np.full(31, 0.1 + 0j), 1e7)


@pytest.mark.parametrize("dead", [{"drop": 0.01}, {"supply": 5e-6}])
def test_dead_supply_record_fails(tmp_path, dead):
    records.write_supply(tmp_path, 0.8950, 0.8968, **dead)
    with pytest.raises(MeasureError, match="dead"):
        amplifier.supply(tmp_path, "typ")
