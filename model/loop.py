# ============================================================================
# loop.py : linear loop gain, bandwidth, margin and step response
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from model.params import RATIOS, ParameterError


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    ratio: int
    fref_hz: float
    icp_a: float
    kvco_hz_per_v: float
    r_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float

    @property
    def kv(self):
        return 2.0 * math.pi * abs(self.kvco_hz_per_v)


def loop_of(params, ratio, sampling_delay=True):
    """Loop of one ratio; the delay is half a reference period plus the divider's own."""
    if ratio not in RATIOS:
        raise ParameterError(f"ratio {ratio} is not one of {RATIOS}")
    lock = params["lock"][ratio]
    fref = params["fref_hz"]
    delay = 0.5 / fref + params["delay"]["divider_s"] if sampling_delay else 0.0
    return Loop(ratio, fref, lock["icp_a"], lock["kvco_hz_per_v"],
                params["filter"]["r_ohm"], params["filter"]["c1_f"], params["filter"]["c2_f"], delay)


# ---------------------------------------------------------------------------
# Transfer functions
# ---------------------------------------------------------------------------
def impedance(loop, s):
    """Z(s) of R in series with C1, C2 across."""
    c_sum = loop.c1_f + loop.c2_f
    tau_zero = loop.r_ohm * loop.c1_f
    tau_pole = loop.r_ohm * loop.c1_f * loop.c2_f / c_sum
    return (1.0 + s * tau_zero) / (s * c_sum * (1.0 + s * tau_pole))


def open_loop(loop, f_hz):
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return (loop.icp_a / (2.0 * np.pi)) * impedance(loop, s) * loop.kv / (loop.ratio * s) \
        * np.exp(-s * loop.delay_s)


def closed_loop(loop, f_hz):
    """L/(1+L), from the divided reference phase to the divided output phase."""
    gain = open_loop(loop, f_hz)
    return gain / (1.0 + gain)


def error_transfer(loop, f_hz):
    return 1.0 / (1.0 + open_loop(loop, f_hz))


# ---------------------------------------------------------------------------
# Bandwidth and phase margin
# ---------------------------------------------------------------------------
def phase_deg(loop, f_hz):
    """Phase of L written term by term, so it never wraps."""
    w = 2.0 * math.pi * f_hz
    c_sum = loop.c1_f + loop.c2_f
    tau_zero = loop.r_ohm * loop.c1_f
    tau_pole = loop.r_ohm * loop.c1_f * loop.c2_f / c_sum
    radians = -math.pi + math.atan(w * tau_zero) - math.atan(w * tau_pole) - w * loop.delay_s
    return math.degrees(radians)


def unity_gain_hz(loop):
    def excess(log_f):
        return math.log(abs(open_loop(loop, 10.0 ** log_f)))

    low, high = 0.0, math.log10(loop.fref_hz) + 2.0
    if excess(low) < 0.0 or excess(high) > 0.0:
        raise ModelError(f"N = {loop.ratio}: |L| never crosses 1 between 1 Hz and {10 ** high:.3g} Hz")
    return 10.0 ** brentq(excess, low, high, xtol=1e-12)


def bandwidth_and_margin(loop):
    crossover = unity_gain_hz(loop)
    return crossover, 180.0 + phase_deg(loop, crossover)


# ---------------------------------------------------------------------------
# Step response of the sampled linear loop
# ---------------------------------------------------------------------------
# The pump delivers Icp times the phase error as one charge at each reference
# edge, and the filter and ring run freely in between. States are the C1 and
# C2 voltages (from the lock point) and the lateness of the div edge (s).
def step_response(loop, cycles, step_s=0.0, initial_error_s=0.0, initial_frequency_hz=0.0, initial_split_v=0.0):
    """Phase error at the PFD (div minus reference, s) at reference edges 0 to cycles - 1.

    The reference edges move later by step_s from edge 0 on. The div edge
    starts initial_error_s late and the ring initial_frequency_hz fast, and
    C2 (vctl) starts initial_split_v above C1 (the filter's zero node)."""
    if loop.c2_f <= 0.0:
        raise ModelError("the sampled step response needs C2 above zero")
    period = 1.0 / loop.fref_hz
    kvco = loop.kvco_hz_per_v
    polarity = math.copysign(1.0, kvco)
    system = np.array([
        [-1.0 / (loop.r_ohm * loop.c1_f), 1.0 / (loop.r_ohm * loop.c1_f), 0.0],
        [1.0 / (loop.r_ohm * loop.c2_f), -1.0 / (loop.r_ohm * loop.c2_f), 0.0],
        [0.0, -kvco / (loop.ratio * loop.fref_hz), 0.0],
    ])
    advance = expm(system * period)

    offset = initial_frequency_hz / kvco
    state = np.array([offset - initial_split_v, offset, initial_error_s])
    errors = np.empty(cycles)
    for cycle in range(cycles):
        errors[cycle] = state[2] - step_s
        state[1] += polarity * loop.icp_a * errors[cycle] / loop.c2_f
        state = advance @ state
    return errors
