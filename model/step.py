# ============================================================================
# step.py : model step response against a measured one
# ============================================================================
"""Usage: python3 -m model.step PARAMS.json --ratio N --measured FILE.csv --step-ps PS [options]"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np

from model.loop import ModelError, loop_of, step_response
from model.params import RATIOS, ParameterError, load_step

SETTLED_CYCLES = 10
SETTLE_HORIZON_CYCLES = 4000
MEASURED_COLUMNS = ("time_ns", "phase_error_ps")


@dataclass
class Comparison:
    error_pct: float
    cycles: int
    worst_cycle: int
    measured_settled_s: float
    model_settled_s: float
    rows: list


# ---------------------------------------------------------------------------
# Measured response
# ---------------------------------------------------------------------------
def read_measured(path):
    """(time s, phase error s) at each reference edge from a CSV with a header.

    The columns time_ns and phase_error_ps are read by name, others are
    ignored, and rows with no phase error are skipped."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise ParameterError(f"{path} is empty")
    header = [field.strip() for field in lines[0]]
    missing = [name for name in MEASURED_COLUMNS if name not in header]
    if missing:
        raise ParameterError(f"{path} line 1: no column {', '.join(missing)} in header {','.join(header)}")
    time_column, error_column = (header.index(name) for name in MEASURED_COLUMNS)

    samples = []
    for line, fields in enumerate(lines[1:], start=2):
        if not fields or all(field.strip() == "" for field in fields):
            continue
        if len(fields) != len(header):
            raise ParameterError(f"{path} line {line}: {len(fields)} fields, expected {len(header)}")
        if fields[error_column].strip() == "":
            continue
        values = []
        for column, name in ((time_column, "time_ns"), (error_column, "phase_error_ps")):
            try:
                value = float(fields[column])
            except ValueError:
                raise ParameterError(f"{path} line {line}: {name} '{fields[column].strip()}' is not a number") from None
            if not math.isfinite(value):
                raise ParameterError(f"{path} line {line}: {name} is not finite")
            values.append(value)
        if samples and values[0] * 1e-9 <= samples[-1][0]:
            raise ParameterError(f"{path} line {line}: time_ns does not rise")
        samples.append((values[0] * 1e-9, values[1] * 1e-12))
    if not samples:
        raise ParameterError(f"{path} holds no phase errors")
    return samples


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
def compare(loop, samples, step_s, start_s=None, initial_error_s=0.0, initial_frequency_hz=0.0,
            settled_s=None, window_s=None, initial_split_v=0.0):
    """Largest difference of model and measured responses, each less its settled value.

    Measured edges are matched to model cycles by their time from start_s, the
    reference edge where the response begins. The measured settled value is
    settled_s, or the mean of its last SETTLED_CYCLES compared edges."""
    scale = abs(step_s) if step_s != 0.0 else abs(initial_error_s)
    if scale == 0.0:
        raise ModelError("both the step and the initial error are zero, so there is nothing to compare")
    period = 1.0 / loop.fref_hz
    if start_s is None:
        start_s = samples[0][0]
    low, high = window_s if window_s is not None else (0.0, math.inf)

    # Measured edges in the window, one per reference cycle
    matched = {}
    for time, error in samples:
        offset = time - start_s
        if offset < -0.5 * period or not low <= offset <= high:
            continue
        cycle = int(round(offset / period))
        if cycle in matched:
            raise ModelError(f"two measured edges fall in reference cycle {cycle} after the start")
        matched[cycle] = (time, error)
    if len(matched) < 2:
        raise ModelError(f"{len(matched)} measured edges in the compared window, fewer than 2")

    cycles = max(matched) + 1
    model = step_response(loop, max(cycles, SETTLE_HORIZON_CYCLES), step_s, initial_error_s, initial_frequency_hz,
                          initial_split_v)
    model_settled = float(model[-1])
    if settled_s is None:
        tail = sorted(matched)[-SETTLED_CYCLES:]
        settled_s = float(np.mean([matched[cycle][1] for cycle in tail]))

    rows = []
    for cycle in sorted(matched):
        time, error = matched[cycle]
        rows.append((cycle, time, model[cycle] - model_settled, error - settled_s))
    differences = [abs(model_value - measured_value) for _, _, model_value, measured_value in rows]
    worst = int(np.argmax(differences))
    return Comparison(100.0 * differences[worst] / scale, len(rows), rows[worst][0],
                      settled_s, model_settled, rows)


def write_response(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "model_ps", "measured_ps"])
        for cycle, time, model_value, measured_value in rows:
            writer.writerow([cycle, f"{time * 1e9:.4f}", f"{model_value * 1e12:.3f}", f"{measured_value * 1e12:.3f}"])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.step",
        description="Compare the linear model's step response with a measured one. Phase errors are "
                    "div minus reference at the PFD (positive: div late), less each response's settled value.")
    parser.add_argument("params", help="corner parameter file (JSON)")
    parser.add_argument("--ratio", type=int, required=True, choices=RATIOS, help="divide ratio N")
    parser.add_argument("--measured", required=True, metavar="FILE.csv",
                        help="columns time_ns and phase_error_ps, one row per reference edge")
    parser.add_argument("--step-ps", type=float, required=True,
                        help="reference edge moved later by this much from the start edge on (0 for none)")
    parser.add_argument("--start-ns", type=float, metavar="NS",
                        help="time of the first moved reference edge in the CSV's time base (default: first row)")
    parser.add_argument("--initial-error-ps", type=float, default=0.0, metavar="PS",
                        help="phase error at the start edge before any step, less the settled value")
    parser.add_argument("--initial-frequency-hz", type=float, default=0.0, metavar="HZ",
                        help="ring frequency error at the start (positive: ring fast)")
    parser.add_argument("--initial-split-mv", type=float, default=0.0, metavar="MV",
                        help="vctl less the filter's zero node at the start (the charge C2 still holds)")
    parser.add_argument("--settled-ps", type=float, metavar="PS",
                        help="measured settled value (default: mean of the last 10 compared edges)")
    parser.add_argument("--window-ns", type=float, nargs=2, metavar=("FROM", "TO"),
                        help="compared span after the start edge (default: every edge from the start on)")
    parser.add_argument("--response", metavar="FILE.csv", help="write both responses edge by edge")
    args = parser.parse_args(argv)

    try:
        params = load_step(args.params, args.ratio)
        loop = loop_of(params, args.ratio)
        samples = read_measured(args.measured)
        result = compare(
            loop, samples, args.step_ps * 1e-12,
            start_s=None if args.start_ns is None else args.start_ns * 1e-9,
            initial_error_s=args.initial_error_ps * 1e-12,
            initial_frequency_hz=args.initial_frequency_hz,
            settled_s=None if args.settled_ps is None else args.settled_ps * 1e-12,
            window_s=None if args.window_ns is None else (args.window_ns[0] * 1e-9, args.window_ns[1] * 1e-9),
            initial_split_v=args.initial_split_mv * 1e-3)
        if args.response:
            write_response(args.response, result.rows)
    except (ParameterError, ModelError) as error:
        print(f"model.step: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"model.step: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1

    print(f"step_error_pct = {result.error_pct:.6g}")
    print(f"step_compared_cycles = {result.cycles}")
    print(f"step_worst_cycle = {result.worst_cycle}")
    print(f"step_measured_settled_ps = {result.measured_settled_s * 1e12:.6g}")
    print(f"step_model_settled_ps = {result.model_settled_s * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
