# ============================================================================
# test_model_loop.py : loop gain, margin and step response
# ============================================================================
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import loop as loopmodel
from model.params import load

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "tests" / "cases" / "model_params_tt.json"

# Loop of the architecture plan at N = 18, no delay and no C2
PLAIN = loopmodel.Loop(ratio=18, fref_hz=250e6, icp_a=45e-6, kvco_hz_per_v=-6e9,
                       r_ohm=2.0e3, c1_f=100e-12, c2_f=0.0, delay_s=0.0)


def hand_crossover(loop):
    """|L| = 1 for L = Icp |Kvco| (1 + s R C1) / (N C1 s^2), solved for w."""
    a = loop.icp_a * abs(loop.kvco_hz_per_v) / (loop.ratio * loop.c1_f)
    b = loop.r_ohm * loop.c1_f
    return math.sqrt((a * a * b * b + math.sqrt(a ** 4 * b ** 4 + 4.0 * a * a)) / 2.0)


# ---------------------------------------------------------------------------
# Bandwidth and margin
# ---------------------------------------------------------------------------
def test_closed_form_crossover_and_margin():
    w = hand_crossover(PLAIN)
    crossover, margin = loopmodel.bandwidth_and_margin(PLAIN)
    assert crossover == pytest.approx(w / (2.0 * math.pi), rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(w * PLAIN.r_ohm * PLAIN.c1_f)), abs=1e-6)
    assert abs(loopmodel.open_loop(PLAIN, crossover)) == pytest.approx(1.0, rel=1e-9)


def test_plan_figure():
    # The plan gives about 4.7 MHz for this loop
    crossover, _ = loopmodel.bandwidth_and_margin(PLAIN)
    assert 4.4e6 < crossover < 5.0e6


def test_pump_current_moves_crossover():
    doubled = replace(PLAIN, icp_a=2.0 * PLAIN.icp_a)
    assert loopmodel.unity_gain_hz(doubled) == pytest.approx(hand_crossover(doubled) / (2.0 * math.pi), rel=1e-6)
    assert loopmodel.unity_gain_hz(doubled) > 1.5 * loopmodel.unity_gain_hz(PLAIN)


def test_delay_takes_its_phase_only():
    delayed = replace(PLAIN, delay_s=2e-9)
    crossover, margin = loopmodel.bandwidth_and_margin(delayed)
    plain_crossover, plain_margin = loopmodel.bandwidth_and_margin(PLAIN)
    assert crossover == pytest.approx(plain_crossover, rel=1e-9)
    assert plain_margin - margin == pytest.approx(math.degrees(2.0 * math.pi * crossover * 2e-9), rel=1e-6)


def test_c2_pole_takes_margin():
    with_c2 = replace(PLAIN, c2_f=2.5e-12)
    _, margin = loopmodel.bandwidth_and_margin(with_c2)
    _, plain_margin = loopmodel.bandwidth_and_margin(PLAIN)
    assert 5.0 < plain_margin - margin < 25.0


def test_parameter_file_delay():
    params = load(TT)
    loop = loopmodel.loop_of(params, 18)
    assert loop.delay_s == pytest.approx(2e-9 + 94.25532e-12)
    assert loop.kvco_hz_per_v == -12.40462e9


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------
def second_order_error(loop, step, times):
    """Phase error of the continuous type-2 loop with no C2 and no delay."""
    a = loop.icp_a * abs(loop.kvco_hz_per_v) / (loop.ratio * loop.c1_f)
    wn = math.sqrt(a)
    zeta = wn * loop.r_ohm * loop.c1_f / 2.0
    wd = wn * math.sqrt(1.0 - zeta ** 2)
    return -step * np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta / math.sqrt(1.0 - zeta ** 2) * np.sin(wd * times))


def test_step_matches_continuous_loop():
    # Small C2 and a bandwidth far below fref, so the sampled loop is nearly continuous
    slow = replace(PLAIN, icp_a=5e-6, r_ohm=1.0e3, c2_f=0.1e-12)
    cycles = 600
    model = loopmodel.step_response(slow, cycles, step_s=100e-12)
    times = np.arange(cycles) / slow.fref_hz
    expected = second_order_error(slow, 100e-12, times)
    assert np.max(np.abs(model - expected)) < 3e-12


def test_step_starts_at_step_and_settles():
    params = load(TT)
    errors = loopmodel.step_response(loopmodel.loop_of(params, 18), 2000, step_s=150e-12)
    assert errors[0] == pytest.approx(-150e-12)
    assert -150e-12 < errors[1] < -100e-12
    assert abs(errors[-1]) < 0.01e-12


def test_fast_ring_pulls_div_early():
    params = load(TT)
    errors = loopmodel.step_response(loopmodel.loop_of(params, 18), 400, initial_frequency_hz=1e6)
    assert errors[0] == 0.0
    assert errors[1] < 0.0
    assert abs(errors[-1]) < 0.05 * abs(errors.min())


def test_initial_error_decays():
    params = load(TT)
    errors = loopmodel.step_response(loopmodel.loop_of(params, 18), 2000, initial_error_s=30e-12)
    assert errors[0] == pytest.approx(30e-12)
    assert errors[1] < 30e-12
    assert abs(errors[-1]) < 0.01e-12


def test_split_drains_into_c1():
    # Pump off: C2 charge shares into C1 over R C1 C2 / (C1 + C2), and the
    # ring slows by Kvco times vctl on the way
    params = load(TT)
    loop = replace(loopmodel.loop_of(params, 18), icp_a=0.0)
    split = 0.5e-3
    errors = loopmodel.step_response(loop, 8, initial_error_s=1e-12,
                                     initial_frequency_hz=loop.kvco_hz_per_v * split, initial_split_v=split)
    c_sum = loop.c1_f + loop.c2_f
    tau = loop.r_ohm * loop.c1_f * loop.c2_f / c_sum
    times = np.arange(8) / loop.fref_hz
    integral = split * (loop.c2_f * times + loop.c1_f * tau * (1.0 - np.exp(-times / tau))) / c_sum
    expected = 1e-12 - loop.kvco_hz_per_v * integral / (loop.ratio * loop.fref_hz)
    assert np.max(np.abs(errors - expected)) < 1e-15


def test_split_fades_unlike_an_offset():
    # The same starting frequency error lasts when both capacitors carry it
    params = load(TT)
    loop = loopmodel.loop_of(params, 18)
    frequency = loop.kvco_hz_per_v * 0.5e-3
    drained = loopmodel.step_response(loop, 12, 30e-12, 0.0, frequency, initial_split_v=0.5e-3)
    offset = loopmodel.step_response(loop, 12, 30e-12, 0.0, frequency)
    assert abs(drained[-1]) < 0.5 * abs(offset[-1])
