# ============================================================================
# plant.py : phase-domain stand-in for pll_core around pll_ctrl
# ============================================================================

import math
import random
from dataclasses import dataclass, field

from model.params import PUMP_STEP_A, RATIOS, need

TRIM_STEP      = 0.006
TRIM_MID       = 16
PHASES         = 8
VCTL_FLOOR_V   = 0.10
VCTL_HEADROOM  = 0.05
EDGE_LEAD      = 20e-12
DETECTOR_POLE  = 100e-9
BIAS_POLE_HZ   = 0.3e6
BIAS_SETTLED   = 0.01


@dataclass
class Controls:
    en:        int = 0
    bias_fast: int = 0
    vctl_hold: int = 1
    hold_sel:  int = 0
    band:      int = 4
    icp:       int = 0
    msel:      int = 3
    trim:      list = field(default_factory=lambda: [TRIM_MID] * PHASES)
    dsel:      int = 0
    chop:      int = 0


@dataclass
class Turn:
    vctl_v: float
    rise:   float


@dataclass
class Cycle:
    div_edges: list
    divided:   float
    win:       int
    up_s:      float
    dn_s:      float


class Plant:
    """Bias lines, ring, pump, filter, detector and duty detector, one reference cycle a step."""

    def __init__(self, params, tuning_scale=1.0, duty_offsets=None,
                 detector_offset=0.007, detector_noise=0.007, ring_jitter=0.0, seed=1,
                 bias_settle_s=None, bypass=True, turn=None):
        self.period = 1.0 / params["fref_hz"]
        self.vdd = params["vdd_v"]
        self.window = tuple(params["window_v"])
        self.vmid = params["vmid_v"]
        self.lock_window = params["lock_window_s"]
        self.vctl_points = list(params["tuning"]["vctl_v"])
        self.curves = [list(curve) for curve in params["tuning"]["f_hz"]]
        self.r = params["filter"]["r_ohm"]
        self.c1 = params["filter"]["c1_f"]
        self.c2 = params["filter"]["c2_f"]
        self.tuning_scale = tuning_scale
        self.turn = turn
        self.duty_offsets = list(duty_offsets) if duty_offsets is not None else [0.0] * PHASES
        if len(self.duty_offsets) != PHASES:
            raise ValueError(f"duty offsets need {PHASES} values")
        self.detector_offset = detector_offset
        self.detector_noise = detector_noise
        self.ring_jitter = ring_jitter
        self.random = random.Random(seed)
        self.averages = [0.0, 0.0]

        # Bias source settling to 1% in bias_settle_s, and the line filters
        settle = need(params, "startup")["bias_settle_s"] if bias_settle_s is None else bias_settle_s
        self.bias_tau = settle / math.log(1.0 / BIAS_SETTLED)
        self.filter_tau = 1.0 / (2.0 * math.pi * BIAS_POLE_HZ)
        self.bypass = bypass
        self.enabled_s = 0.0
        self.bias = 0.0

        # Cold start: the filter capacitors are empty
        self.v1 = 0.0
        self.v2 = 0.0
        self.div_phase = 0.37
        self.carried = []
        self.pfd_state = 0

    # ------------------------------------------------------------------------
    # Ring and hold levels
    # ------------------------------------------------------------------------
    def frequency(self, band, vctl):
        """Ring frequency from the band's tuning curve, held flat past its ends.

        With a turn, every band rises again above the turn's vctl, in a
        straight line to the turn's rise at the pump's upper limit."""
        if self.turn is not None and vctl > self.turn.vctl_v:
            limit = self.vdd - VCTL_HEADROOM
            share = min((vctl - self.turn.vctl_v) / (limit - self.turn.vctl_v), 1.0)
            return self.frequency(band, self.turn.vctl_v) * (1.0 + self.turn.rise * share)
        points = self.vctl_points
        curve = self.curves[band]
        if vctl <= points[0]:
            value = curve[0]
        elif vctl >= points[-1]:
            value = curve[-1]
        else:
            index = 1
            while points[index] < vctl:
                index += 1
            fraction = (vctl - points[index - 1]) / (points[index] - points[index - 1])
            value = curve[index - 1] + fraction * (curve[index] - curve[index - 1])
        return value * self.tuning_scale

    def settle_bias(self, controls, time):
        """Bias line after time, as a share of its settled level.

        The source rises from enable. The filter follows it through its pole,
        or at once while bias_fast closes the bypass."""
        if not controls.en:
            self.enabled_s = 0.0
            self.bias = 0.0
            return
        self.enabled_s += time
        source = 1.0 - math.exp(-self.enabled_s / self.bias_tau) if self.bias_tau > 0.0 else 1.0
        if controls.bias_fast and self.bypass:
            self.bias = source
        else:
            self.bias += (source - self.bias) * (1.0 - math.exp(-time / self.filter_tau))

    def hold_level(self, hold_sel):
        if hold_sel == 1:
            return self.window[0]
        if hold_sel == 2:
            return self.window[1]
        return self.vmid

    def duty(self, phase, code):
        return 0.5 + self.duty_offsets[phase] + (code - TRIM_MID) * TRIM_STEP

    # ------------------------------------------------------------------------
    # One reference cycle
    # ------------------------------------------------------------------------
    def step(self, controls, ref_present=True):
        """Advance one reference period from a reference edge at time 0."""
        period = self.period
        ratio = RATIOS[controls.msel & 3]

        # The ring's frequency scales with its bias current
        self.settle_bias(controls, period)
        ring = self.frequency(controls.band, self.v2) * self.bias if controls.en else 0.0
        divided = ring / ratio

        # div_clk edges where the ring phase crosses a multiple of N. The
        # phase is counted from EDGE_LEAD after the reference edge, so that
        # jitter can move an edge to either side of the next reference edge;
        # edges past the period are carried into the next cycle.
        edges = self.carried
        self.carried = []
        if divided > 0.0:
            time = EDGE_LEAD + ((1.0 - self.div_phase) % 1.0) / divided
            while time < period + EDGE_LEAD:
                jitter = self.random.gauss(0.0, self.ring_jitter) if self.ring_jitter else 0.0
                edges.append(max(time + jitter, 0.0))
                time += 1.0 / divided
            self.div_phase = (self.div_phase + divided * period) % 1.0
        self.carried = [edge - period for edge in edges if edge >= period]
        edges = sorted(edge for edge in edges if edge < period)

        # Tristate detector, state carried across cycles
        events = [(0.0, 0, "ref")] if ref_present else []
        events += [(edge, 1, "div") for edge in edges]
        events.sort()
        up = dn = 0.0
        last = 0.0
        state = self.pfd_state
        for time, _, kind in events:
            if state > 0:
                up += time - last
            elif state < 0:
                dn += time - last
            last = time
            if kind == "ref":
                state = 0 if state < 0 else 1
            else:
                state = 0 if state > 0 else -1
        if state > 0:
            up += period - last
        elif state < 0:
            dn += period - last
        self.pfd_state = state
        win = int(ref_present and abs(up - dn) < self.lock_window)

        # Pump and filter; Kvco is negative, so an up pulse lowers vctl
        # The hold switch sets vctl (C2) only, and C1 follows through R
        if controls.vctl_hold:
            self.v2 = self.hold_level(controls.hold_sel)
            self.v1 += (self.v2 - self.v1) * (1.0 - math.exp(-period / (self.r * self.c1)))
        else:
            current = controls.icp * PUMP_STEP_A if controls.en else 0.0
            self.v2 -= current * (up - dn) / self.c2
            self.relax(period)
        return Cycle(edges, divided, win, up, dn)

    def relax(self, time):
        """Charge shared between C2 and the R, C1 branch, then the pump's limits."""
        total = self.c1 * self.v1 + self.c2 * self.v2
        series = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        difference = (self.v2 - self.v1) * math.exp(-time / series)
        self.v1 = (total - self.c2 * difference) / (self.c1 + self.c2)
        self.v2 = self.v1 + difference
        low, high = VCTL_FLOOR_V, self.vdd - VCTL_HEADROOM
        self.v1 = min(max(self.v1, low), high)
        self.v2 = min(max(self.v2, low), high)

    def detector(self, controls):
        """Duty detector output; chop swaps its inputs and inverts the sense."""
        phase = controls.dsel & 7
        step = 1.0 - math.exp(-self.period / DETECTOR_POLE)
        self.averages[0] += (self.duty(phase, controls.trim[phase]) - 0.5 - self.averages[0]) * step
        self.averages[1] += (self.averages[0] - self.averages[1]) * step
        excess = self.averages[1]
        if controls.chop:
            excess = -excess
        sample = excess + self.detector_offset + self.random.gauss(0.0, self.detector_noise)
        return int(sample > 0.0)

    # ------------------------------------------------------------------------
    # Disturbances
    # ------------------------------------------------------------------------
    def shift_phase(self, cycles):
        self.div_phase = (self.div_phase + cycles) % 1.0

    def carry_vctl(self, vctl):
        """Both filter capacitors moved to vctl at once, as by a charge step."""
        self.v1 = self.v2 = vctl
