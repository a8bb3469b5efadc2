# ============================================================================
# noise.py : phase noise by source and integrated jitter
# ============================================================================
import math

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius
from scipy.integrate import trapezoid

from model.loop import ModelError, closed_loop, error_transfer, loop_of
from model.params import ParameterError, need

JITTER_RATIO = 18
BAND_HZ = (10e3, 100e6)
POINTS_PER_DECADE = 400
SOURCES = ("oscillator", "reference", "divider", "pump", "resistor")
CARRIER_TOLERANCE = 0.10


def offsets(band_hz=BAND_HZ, per_decade=POINTS_PER_DECADE):
    low, high = (math.log10(f) for f in band_hz)
    return np.logspace(low, high, int(round((high - low) * per_decade)) + 1)


def from_dbc(level_dbc_hz):
    """Double-sideband phase PSD (rad^2/Hz) from L in dBc/Hz."""
    return 2.0 * 10.0 ** (np.asarray(level_dbc_hz, dtype=float) / 10.0)


def to_dbc(s_phi):
    return 10.0 * np.log10(np.asarray(s_phi, dtype=float) / 2.0)


# ---------------------------------------------------------------------------
# Free-running ring from its ISF
# ---------------------------------------------------------------------------
def cycle_mean(phase, values):
    """Mean over one cycle of samples at phases in [0, 1), closed around the cycle."""
    phase = np.append(phase, phase[0] + 1.0)
    values = np.append(values, values[0])
    return trapezoid(values, phase) / (phase[-1] - phase[0])


def isf_coefficients(oscillator):
    """Effective ISF terms of one node, summed over the alike nodes.

    Returns (white, flicker): the ring's phase PSD is
    (white + flicker / f) / (qmax^2 (2 pi f)^2)."""
    phase = np.asarray(oscillator["phase"])
    gamma = np.asarray(oscillator["gamma"])
    white = np.asarray(oscillator["white_a2_hz"])
    flicker = np.asarray(oscillator["flicker_a2"])
    nodes = oscillator["nodes"]

    # rms of gamma times the white-noise modulation, dc of gamma times the flicker modulation
    white_term = nodes * cycle_mean(phase, gamma ** 2 * white)
    flicker_term = nodes * cycle_mean(phase, gamma * np.sqrt(flicker)) ** 2
    return white_term, flicker_term


def oscillator_free(oscillator, f_hz):
    """Free-running ring phase PSD (rad^2/Hz, double sideband), an estimate."""
    white, flicker = isf_coefficients(oscillator)
    f_hz = np.asarray(f_hz, dtype=float)
    return (white + flicker / f_hz) / (oscillator["qmax_c"] ** 2 * (2.0 * np.pi * f_hz) ** 2)


def flicker_corner_hz(oscillator):
    white, flicker = isf_coefficients(oscillator)
    if white <= 0.0:
        raise ModelError("oscillator white-noise term is zero, so the 1/f^3 corner is undefined")
    return flicker / white


# ---------------------------------------------------------------------------
# Sources at the output, closed loop
# ---------------------------------------------------------------------------
def source_spectra(params, f_hz, ratio=JITTER_RATIO):
    """Output phase PSD (rad^2/Hz) of each source through its own transfer."""
    oscillator = need(params, "oscillator")
    pump = need(params, "pump")
    divider = need(params, "divider")
    reference = need(params, "reference")

    loop = loop_of(params, ratio)
    carrier = ratio * params["fref_hz"]
    if abs(oscillator["f0_hz"] / carrier - 1.0) > CARRIER_TOLERANCE:
        raise ParameterError(f"oscillator.f0_hz is {oscillator['f0_hz']:.4g} Hz, not within "
                             f"{CARRIER_TOLERANCE:.0%} of the N = {ratio} carrier {carrier:.4g} Hz")
    f_hz = np.asarray(f_hz, dtype=float)
    to_output = ratio ** 2 * np.abs(closed_loop(loop, f_hz)) ** 2
    suppressed = np.abs(error_transfer(loop, f_hz)) ** 2
    kelvin = params["temp_c"] + zero_Celsius

    reference_phase = from_dbc(reference["floor_dbc_hz"]) * (1.0 + reference["flicker_corner_hz"] / f_hz)
    divider_phase = from_dbc(divider["floor_dbc_hz"]) * np.ones_like(f_hz)
    pump_phase = pump["noise_a2_hz"] / (loop.icp_a / (2.0 * np.pi)) ** 2 * np.ones_like(f_hz)
    resistor_volts = 4.0 * Boltzmann * kelvin * loop.r_ohm

    return {
        "oscillator": oscillator_free(oscillator, f_hz) * suppressed,
        "reference":  reference_phase * to_output,
        "divider":    divider_phase * to_output,
        "pump":       pump_phase * to_output,
        "resistor":   resistor_volts * (loop.kv / (2.0 * np.pi * f_hz)) ** 2 * suppressed,
    }


def rms_jitter_s(f_hz, s_phi, carrier_hz):
    """rms jitter of a double-sideband phase PSD over the given offsets."""
    return math.sqrt(trapezoid(s_phi, f_hz)) / (2.0 * math.pi * carrier_hz)


def jitter(params, ratio=JITTER_RATIO, band_hz=BAND_HZ):
    """Jitter (s) by source and in total at N times fref."""
    f_hz = offsets(band_hz)
    spectra = source_spectra(params, f_hz, ratio)
    carrier = ratio * params["fref_hz"]
    shares = {name: rms_jitter_s(f_hz, s_phi, carrier) for name, s_phi in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares, f_hz, spectra
