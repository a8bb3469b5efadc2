# ============================================================================
# lock.py : start-up, band search and acquisition time
# ============================================================================
import argparse
import math
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from model.loop import ModelError
from model.params import BANDS, RATIOS, ParameterError, load_tuning, need

SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl.sv"

# ---------------------------------------------------------------------------
# Sequencer counts (reference cycles)
# ---------------------------------------------------------------------------
SEARCH_STEPS         = 3
COUNT_WINDOW_CYCLES  = 32
NEIGHBOUR_WINDOWS    = 1
SETTLE_CYCLES        = 8
LOCK_CHECK_CYCLES    = 64

# ---------------------------------------------------------------------------
# Acquisition run
# ---------------------------------------------------------------------------
VCTL_FLOOR_V         = 0.10
VCTL_HEADROOM_V      = 0.05
STEPS_PER_CYCLE      = 50
START_PHASES         = (0.0, 0.25, 0.5, 0.75)
LIMIT_CYCLES         = 5000


@dataclass
class Acquisition:
    ratio: int
    band: int
    reached: bool
    time_s: float
    start_phase: float
    searches: int = 1
    regained: float = 0.0


def band_search_s(fref_hz, windows=SEARCH_STEPS + NEIGHBOUR_WINDOWS):
    """Count windows, each after its settle, then the release back to vmid."""
    return (windows * (SETTLE_CYCLES + COUNT_WINDOW_CYCLES) + SETTLE_CYCLES) / fref_hz


def sequencer_count(name, path=SEQUENCER):
    """One count of pll_ctrl, read from its one localparam line."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"sequencer source missing: {path}")
    values = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*([^;\n]*);", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise ParameterError(f"{path} has {len(values)} {name} lines, not one")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value) or int(value) == 0:
        raise ParameterError(f"{path}: {name} is '{value}', not a whole count above zero")
    return int(value)


def bias_cycles(path=SEQUENCER):
    return sequencer_count("BIAS_CYCLES", path)


@dataclass
class Retry:
    """Acquisition time-out and runaway rule of pll_ctrl, and the searches again they allow."""
    timeout_cycles: int
    runaway_cycles: int
    limit: int


def retry_rule(path=SEQUENCER):
    return Retry(sequencer_count("LOCK_TIMEOUT", path), sequencer_count("RUNAWAY_CYCLES", path),
                 sequencer_count("RETRY_LIMIT", path))


def bias_wait_s(params, cycles=None):
    """Time from enable to the band search, once the bias count covers the settling."""
    cycles = bias_cycles() if cycles is None else cycles
    settle = need(params, "startup")["bias_settle_s"]
    wait = cycles / params["fref_hz"]
    if settle > wait:
        raise ModelError(f"bias settles in {settle * 1e9:.1f} ns, longer than the bias count of {cycles} "
                         f"reference cycles ({wait * 1e9:.1f} ns), so the band search would count an unsettled ring")
    return wait


# ---------------------------------------------------------------------------
# Tuning curve
# ---------------------------------------------------------------------------
class MissingPoint(ModelError):
    """A tuning point that the search or the acquisition reads was not measured."""

    def __init__(self, band, vctl):
        super().__init__(f"the tuning of band {band} at {vctl:.4f} V was not measured, and the lock time reads it")
        self.band = band
        self.vctl = vctl


class Tuning:
    """Ring frequency of one band against vctl, linear beyond the measured points."""

    def __init__(self, vctl_v, f_hz, band=None):
        self.vctl = list(vctl_v)
        self.f = list(f_hz)
        self.band = band

    def __call__(self, vctl):
        points = self.vctl
        index = min(max(bisect_right(points, vctl) - 1, 0), len(points) - 2)
        v0, v1 = points[index], points[index + 1]
        f0, f1 = self.f[index], self.f[index + 1]
        for value, point in ((f0, v0), (f1, v1)):
            if value is None:
                raise MissingPoint(self.band, point)
        return max(f0 + (f1 - f0) * (vctl - v0) / (v1 - v0), 0.0)

    def complete(self):
        """The curve itself, or MissingPoint for its first point not measured."""
        for value, point in zip(self.f, self.vctl):
            if value is None:
                raise MissingPoint(self.band, point)
        return self


def band_curve(params, band):
    return Tuning(params["tuning"]["vctl_v"], params["tuning"]["f_hz"][band], band)


def count(tuning, vctl, ratio, fref_hz):
    """div_clk edges in one count window."""
    return math.floor(tuning(vctl) / ratio / fref_hz * COUNT_WINDOW_CYCLES)


def search_band(params, ratio):
    """Band that the 3-step search and the neighbour window settle on at vmid."""
    fref = params["fref_hz"]
    vmid = params["vmid_v"]
    curves = [band_curve(params, band) for band in range(BANDS)]

    # Band 0 is the fastest, so a count above the window keeps the bit
    code = 0
    for bit in reversed(range(SEARCH_STEPS)):
        trial = code | (1 << bit)
        if count(curves[trial], vmid, ratio, fref) >= COUNT_WINDOW_CYCLES:
            code = trial
    # The slower band of the last pair, so the lock point lies below vmid
    if code + 1 < BANDS and count(curves[code], vmid, ratio, fref) >= COUNT_WINDOW_CYCLES:
        code += 1
    return code


def search_windows(params, ratio, band):
    """Count windows of the search, with band 0's second window at the fast end."""
    windows = SEARCH_STEPS + NEIGHBOUR_WINDOWS
    if band == 0:
        if count(band_curve(params, 0), params["vmid_v"], ratio, params["fref_hz"]) < COUNT_WINDOW_CYCLES:
            windows += 1
    return windows


# ---------------------------------------------------------------------------
# Nonlinear loop, step by step
# ---------------------------------------------------------------------------
def acquire(params, ratio, band, start_phase=0.0, limit_cycles=LIMIT_CYCLES, trace=None, phases=None):
    """Time from pump release at vmid until the lock check starts (s).

    The tristate PFD is simulated edge by edge, the pump adds exactly its
    charge in each step, and vctl is clipped at the pump's limits. The
    result is the first reference edge of the run of LOCK_CHECK_CYCLES edges
    that each see one div edge and a phase error inside lock_window_s.
    A list given as trace receives (time, phase error, vctl) at every
    reference edge, and a list given as phases the div cycles run since the
    release at every reference edge."""
    fref = params["fref_hz"]
    period = 1.0 / fref
    step = period / STEPS_PER_CYCLE
    icp = params["lock"][ratio]["icp_a"]
    window = params["lock_window_s"]
    low, high = VCTL_FLOOR_V, params["vdd_v"] - VCTL_HEADROOM_V
    tuning = band_curve(params, band).complete()
    r, c1, c2 = (params["filter"][key] for key in ("r_ohm", "c1_f", "c2_f"))

    # Filter over one step with a constant pump current (states vc1, vctl)
    system = np.array([
        [-1.0 / (r * c1), 1.0 / (r * c1), 0.0],
        [1.0 / (r * c2), -1.0 / (r * c2), 1.0 / c2],
        [0.0, 0.0, 0.0],
    ])
    exact = expm(system * step)
    a11, a12, a21, a22 = exact[0, 0], exact[0, 1], exact[1, 0], exact[1, 1]
    b1, b2 = exact[0, 2], exact[1, 2]

    vc1 = vctl = params["vmid_v"]
    div_phase = start_phase
    up = down = False
    time = 0.0
    next_ref = period
    run = 0
    run_start = None
    div_edges = 0

    for _ in range(limit_cycles * STEPS_PER_CYCLE):
        rate = tuning(vctl) / ratio
        end = time + step
        next_div = time + (math.floor(div_phase) + 1.0 - div_phase) / rate if rate > 0.0 else math.inf

        # Edges inside the step, in time order
        up_time = down_time = 0.0
        mark = time
        while True:
            edge = min(next_ref, next_div)
            if edge > end:
                break
            if up:
                up_time += edge - mark
            if down:
                down_time += edge - mark
            mark = edge
            if next_ref <= next_div:
                phase = (edge - time) * rate + div_phase
                error = -(phase - round(phase)) / rate if rate > 0.0 else math.inf
                if trace is not None:
                    trace.append((edge, error, vctl))
                if phases is not None:
                    phases.append(phase - start_phase)
                if div_edges == 1 and abs(error) < window:
                    if run == 0:
                        run_start = edge
                    run += 1
                    if run >= LOCK_CHECK_CYCLES:
                        return run_start
                else:
                    run = 0
                div_edges = 0
                up = True
                next_ref += period
            else:
                div_edges += 1
                down = True
                next_div += 1.0 / rate
            if up and down:
                up = down = False
        if up:
            up_time += end - mark
        if down:
            down_time += end - mark

        # Up lowers vctl, because the ring's gain is negative
        current = icp * (down_time - up_time) / step
        vc1, vctl = (a11 * vc1 + a12 * vctl + b1 * current,
                     a21 * vc1 + a22 * vctl + b2 * current)
        vctl = min(max(vctl, low), high)
        div_phase += rate * step
        time = end
    return None


def regained(phases):
    """Most div cycles gained on the reference since the difference was at its lowest."""
    most = 0.0
    lowest = math.inf
    for edge, phase in enumerate(phases):
        difference = phase - edge
        lowest = min(lowest, difference)
        most = max(most, difference - lowest)
    return most


def runaway_edge(phases, cycles):
    """First reference edge where the cycles regained reach the rule's count, or None.

    pll_ctrl counts whole div edges, and an edge at the sampling instant can
    be counted a cycle early, so the model calls a runaway one cycle sooner
    than the rule does."""
    lowest = math.inf
    for edge, phase in enumerate(phases):
        difference = phase - edge
        lowest = min(lowest, difference)
        if difference - lowest >= cycles - 1:
            return edge
    return None


def attempt(params, ratio, band, start_phase, rule):
    """One acquisition: (cycles it took, locked, cycles regained).

    It ends at lock, at a runaway or at the time-out, whichever comes first."""
    fref = params["fref_hz"]
    phases = []
    acquired = acquire(params, ratio, band, start_phase, limit_cycles=rule.timeout_cycles, phases=phases)
    locked_at = None if acquired is None else acquired * fref + LOCK_CHECK_CYCLES
    fired = runaway_edge(phases, rule.runaway_cycles)
    if fired is not None and (locked_at is None or fired + 1 < locked_at):
        return fired + 1, False, regained(phases[:fired + 1])
    if locked_at is None or locked_at > rule.timeout_cycles:
        return rule.timeout_cycles, False, regained(phases)
    return locked_at, True, regained(phases)


def lock_time(params, ratio, start_phases=START_PHASES, cycles=None, rule=None):
    """Worst lock time over the start phases, from enable to lock.

    An acquisition that runs away or times out searches again, up to the
    rule's limit. The model starts every search from the same state, so a
    search again repeats the first; a loop that never locks is given the
    time of all its searches and reached = False."""
    fref = params["fref_hz"]
    rule = retry_rule() if rule is None else rule
    band = search_band(params, ratio)
    search = band_search_s(fref, search_windows(params, ratio, band))
    wait = bias_wait_s(params, cycles)
    worst = None
    most = 0.0
    for phase in start_phases:
        elapsed = wait
        for searches in range(1, rule.limit + 2):
            taken, locked, gained = attempt(params, ratio, band, phase, rule)
            elapsed += search + taken / fref
            most = max(most, gained)
            if locked:
                break
        result = Acquisition(ratio, band, locked, elapsed, phase, searches, most)
        if not locked:
            return result
        if worst is None or result.time_s > worst.time_s:
            worst = result
    worst.regained = most
    return worst


def lock_times(params, ratios=RATIOS):
    cycles = bias_cycles()
    rule = retry_rule()
    return {ratio: lock_time(params, ratio, cycles=cycles, rule=rule) for ratio in ratios}


# ---------------------------------------------------------------------------
# Tuning points that the lock time reads
# ---------------------------------------------------------------------------
def missing_points(params, ratios=RATIOS):
    """(band, vctl) of each point not measured that a ratio's search or its
    band's acquisition reads next. A point measured may reveal another, so
    the bench asks again until none is left."""
    missing = set()
    for ratio in ratios:
        try:
            band_curve(params, search_band(params, ratio)).complete()
        except MissingPoint as point:
            missing.add((point.band, point.vctl))
    return sorted(missing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.lock",
                                     description="Tuning points not measured that the lock time reads.")
    parser.add_argument("params", help="parameter file with fref_hz, vmid_v and tuning (JSON)")
    args = parser.parse_args(argv)
    try:
        params = load_tuning(args.params)
        points = missing_points(params)
    except (ParameterError, ModelError) as error:
        print(f"model: {args.params}: {error}", file=sys.stderr)
        return 1
    for band, vctl in points:
        print(f"{band} {vctl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
