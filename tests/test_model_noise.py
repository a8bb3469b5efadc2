# ============================================================================
# test_model_noise.py : phase noise by source and jitter
# ============================================================================
import cmath
import copy
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.params import ParameterError, load

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "tests" / "cases" / "model_params_tt.json"
BOLTZMANN = 1.380649e-23


def sine_ring(dc=0.0, samples=64, white=1e-22, flicker=0.0):
    phase = np.arange(samples) / samples
    return {"f0_hz": 4.5e9, "qmax_c": 1e-13, "nodes": 8, "phase": list(phase),
            "gamma": list(dc + np.sin(2.0 * np.pi * phase)),
            "white_a2_hz": [white] * samples, "flicker_a2": [flicker] * samples}


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------
def test_white_noise_integral():
    # -130 dBc/Hz flat from 10 kHz to 100 MHz at 4.5 GHz: sqrt(2e-13 * (1e8 - 1e4)) rad
    offsets = noise.offsets()
    s_phi = noise.from_dbc(-130.0) * np.ones_like(offsets)
    expected = math.sqrt(2e-13 * (1e8 - 1e4)) / (2.0 * math.pi * 4.5e9)
    assert noise.rms_jitter_s(offsets, s_phi, 4.5e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.1582e-12, rel=1e-3)


def test_one_over_f2_integral():
    offsets = noise.offsets()
    s_phi = 1e-3 / offsets ** 2
    expected = math.sqrt(1e-3 * (1.0 / 1e4 - 1.0 / 1e8)) / (2.0 * math.pi * 4.5e9)
    assert noise.rms_jitter_s(offsets, s_phi, 4.5e9) == pytest.approx(expected, rel=1e-4)


def test_dbc_round_trip():
    assert noise.to_dbc(noise.from_dbc(-93.0)) == pytest.approx(-93.0)
    assert noise.from_dbc(-100.0) == pytest.approx(2e-10)


# ---------------------------------------------------------------------------
# Ring from its ISF
# ---------------------------------------------------------------------------
def test_white_term_of_sine_isf():
    # L = nodes * Grms^2 * S / (2 qmax^2 (2 pi f)^2) with Grms^2 = 1/2
    ring = sine_ring()
    expected = 8 * 0.5 * 1e-22 / (2.0 * 1e-26 * (2.0 * math.pi * 1e6) ** 2)
    assert noise.oscillator_free(ring, 1e6) / 2.0 == pytest.approx(expected, rel=1e-9)


def test_four_stage_ring_form():
    # Eight alike nodes give L = Grms^2 S / (pi qmax f)^2, the four-stage ring's own form
    ring = sine_ring()
    expected = 0.5 * 1e-22 / (math.pi * 1e-13 * 1e5) ** 2
    assert noise.oscillator_free(ring, 1e5) / 2.0 == pytest.approx(expected, rel=1e-9)


def test_noise_modulation_weights_isf():
    # White noise only while the ISF is positive halves the rms term
    ring = sine_ring()
    ring["white_a2_hz"] = [2e-22 if g > 0 else 0.0 for g in ring["gamma"]]
    plain = sine_ring()
    assert noise.isf_coefficients(ring)[0] == pytest.approx(noise.isf_coefficients(plain)[0], rel=1e-9)
    ring["white_a2_hz"] = [1e-22 if g > 0 else 0.0 for g in ring["gamma"]]
    assert noise.isf_coefficients(ring)[0] == pytest.approx(0.5 * noise.isf_coefficients(plain)[0], rel=1e-9)


def test_flicker_term_and_corner():
    # Corner = Gdc^2 Kf / (Grms^2 S) for constant sources
    ring = sine_ring(dc=0.1, flicker=1e-15)
    white, flicker = noise.isf_coefficients(ring)
    assert flicker == pytest.approx(8 * 0.01 * 1e-15, rel=1e-9)
    assert noise.flicker_corner_hz(ring) == pytest.approx(0.01 * 1e-15 / (0.51 * 1e-22), rel=1e-9)
    assert noise.flicker_corner_hz(sine_ring(flicker=1e-15)) < 1e-6


def test_flicker_modulation_gives_dc():
    ring = sine_ring(flicker=1e-15)
    ring["flicker_a2"] = [4e-15 if g > 0 else 0.0 for g in ring["gamma"]]
    # dc of sqrt(Kf) * sin over the positive half is sqrt(4e-15) / pi
    expected = 8 * (math.sqrt(4e-15) / math.pi) ** 2
    assert noise.isf_coefficients(ring)[1] == pytest.approx(expected, rel=1e-3)


# ---------------------------------------------------------------------------
# Sources through the loop
# ---------------------------------------------------------------------------
def test_transfers_at_band_ends():
    params = load(TT)
    offsets = np.array([1e4, 1e8])
    spectra = noise.source_spectra(params, offsets)
    free = noise.oscillator_free(params["oscillator"], offsets)
    assert spectra["oscillator"][1] == pytest.approx(free[1], rel=0.05)
    assert spectra["oscillator"][0] < 1e-3 * free[0]
    divider = noise.from_dbc(-150.0)
    assert spectra["divider"][0] == pytest.approx(18 ** 2 * divider, rel=0.01)
    # Out of band the divider sees the open-loop gain, by hand at 100 MHz
    w = 2.0 * math.pi * 1e8
    lock = params["lock"][18]
    r, c1, c2 = (params["filter"][key] for key in ("r_ohm", "c1_f", "c2_f"))
    branch = r + 1.0 / (1j * w * c1)
    shunt = 1.0 / (1j * w * c2)
    filter_z = branch * shunt / (branch + shunt)
    delay = 2e-9 + params["delay"]["divider_s"]
    gain = lock["icp_a"] * abs(lock["kvco_hz_per_v"]) * filter_z / (1j * w * 18) * cmath.exp(-1j * w * delay)
    assert spectra["divider"][1] == pytest.approx(18 ** 2 * divider * abs(gain / (1 + gain)) ** 2, rel=0.02)
    assert spectra["divider"][1] < 2e-3 * 18 ** 2 * divider


def test_pump_referred_to_reference():
    params = load(TT)
    spectra = noise.source_spectra(params, np.array([1e4]))
    expected = 2.946437e-24 / (58.82821e-6 / (2.0 * math.pi)) ** 2 * 18 ** 2
    assert spectra["pump"][0] == pytest.approx(expected, rel=0.01)


def test_resistor_follows_kelvin():
    params = load(TT)
    hot = copy.deepcopy(params)
    hot["temp_c"] = 125.0
    offsets = np.array([1e6])
    ratio = noise.source_spectra(hot, offsets)["resistor"] / noise.source_spectra(params, offsets)["resistor"]
    assert ratio[0] == pytest.approx(398.15 / 298.15, rel=1e-9)


def test_resistor_at_high_offset():
    # Far above the bandwidth the loop is open: 4kTR Kv^2 / w^2
    params = load(TT)
    offsets = np.array([1e8])
    expected = 4.0 * BOLTZMANN * 298.15 * 1000.0 * (2.0 * math.pi * 20e9 / (2.0 * math.pi * 1e8)) ** 2
    assert noise.source_spectra(params, offsets)["resistor"][0] == pytest.approx(expected, rel=0.05)


def test_total_is_root_sum_of_squares():
    total, shares, _, _ = noise.jitter(load(TT))
    assert total == pytest.approx(math.sqrt(sum(v ** 2 for v in shares.values())))
    assert set(shares) == set(noise.SOURCES)


def test_missing_group_named():
    params = load(TT)
    del params["oscillator"]["qmax_c"]
    with pytest.raises(ParameterError, match=r"missing key 'oscillator\.qmax_c'"):
        noise.jitter(params)
    params = load(TT)
    del params["reference"]
    with pytest.raises(ParameterError, match="missing key 'reference'"):
        noise.jitter(params)


def test_ring_measured_off_carrier():
    params = load(TT)
    params["oscillator"]["f0_hz"] = 3.0e9
    with pytest.raises(ParameterError, match="oscillator.f0_hz is 3e.09 Hz, not within 10% of the N = 18 carrier"):
        noise.jitter(params)
