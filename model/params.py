# ============================================================================
# params.py : corner parameters and the pump code table
# ============================================================================
import json
import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PUMP_TABLE = ROOT / "rtl" / "pump_codes.svh"
RATIOS = (12, 14, 16, 18)
PUMP_STEP_A = 5e-6
BANDS = 8

REQUIRED = {
    "corner": str,
    "vdd_v": float,
    "temp_c": float,
    "fref_hz": float,
    "window_v": list,
    "vmid_v": float,
    "tuning": dict,
    "lock": dict,
    "filter": dict,
    "delay": dict,
    "lock_window_s": float,
}

STEP_REQUIRED = {
    "fref_hz": float,
    "lock": dict,
    "filter": dict,
    "delay": dict,
}

# Groups that the model bench adds, checked where a figure needs them
GROUPS = {
    "oscillator": ("f0_hz", "qmax_c", "nodes", "phase", "gamma", "white_a2_hz", "flicker_a2"),
    "pump":       ("noise_a2_hz", "ripple_a"),
    "divider":    ("floor_dbc_hz",),
    "reference":  ("floor_dbc_hz", "flicker_corner_hz"),
    "startup":    ("bias_settle_s",),
}
SAMPLED = ("phase", "gamma", "white_a2_hz", "flicker_a2")
NOT_NEGATIVE = ("white_a2_hz", "flicker_a2", "noise_a2_hz", "ripple_a", "flicker_corner_hz", "bias_settle_s")
POSITIVE = ("f0_hz", "qmax_c", "nodes")


class ParameterError(ValueError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number: {value!r}")
    return float(value)


def pump_codes(path=PUMP_TABLE):
    """Pump code by ratio from the SystemVerilog table."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"pump code table missing: {path}")
    codes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*localparam\s+logic\s+\[3:0\]\s+PUMP_CODE_N(\d+)\s*=\s*4'd(\d+)\s*;", line)
        if match:
            codes[int(match.group(1))] = int(match.group(2))
    missing = [ratio for ratio in RATIOS if ratio not in codes]
    if missing:
        raise ParameterError(f"pump code table {path} has no code for N = {missing}")
    for ratio, code in codes.items():
        if not 0 <= code <= 15:
            raise ParameterError(f"pump code {code} for N = {ratio} is outside 0 to 15")
    return codes


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file missing: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameter file {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"parameter file {path} holds no object")
    return path, data


def _required(data, keys, path):
    for key, kind in keys.items():
        if key not in data:
            raise ParameterError(f"{path}: missing key '{key}'")
        if kind is float:
            data[key] = _number(data[key], f"{path}: {key}")
        elif not isinstance(data[key], kind):
            raise ParameterError(f"{path}: '{key}' should be a {kind.__name__}")


def _lock(data, ratios, path):
    lock = {}
    for ratio in ratios:
        entry = data["lock"].get(str(ratio))
        if entry is None:
            raise ParameterError(f"{path}: lock has no entry for N = {ratio}")
        if not isinstance(entry, dict):
            raise ParameterError(f"{path}: lock N = {ratio} should be an object")
        for key in ("band", "vctl_v", "kvco_hz_per_v", "icp_a"):
            if key not in entry:
                raise ParameterError(f"{path}: lock N = {ratio} has no '{key}'")
            entry[key] = _number(entry[key], f"{path}: lock N = {ratio} {key}")
        entry["band"] = int(entry["band"])
        lock[ratio] = entry
    return lock


def _filter(data, path):
    for key in ("r_ohm", "c1_f", "c2_f"):
        if key not in data["filter"]:
            raise ParameterError(f"{path}: filter has no '{key}'")
        data["filter"][key] = _number(data["filter"][key], f"{path}: filter {key}")


def _delay(data, keys, path):
    for key in keys:
        if key not in data["delay"]:
            raise ParameterError(f"{path}: delay has no '{key}'")
        data["delay"][key] = _number(data["delay"][key], f"{path}: delay {key}")


def _tuning(data, path):
    """Tuning points of every band; a point not measured is None."""
    tuning = data["tuning"]
    vctl = [_number(v, f"{path}: tuning.vctl_v") for v in tuning.get("vctl_v", [])]
    curves = tuning.get("f_hz", [])
    if len(vctl) < 2 or not isinstance(curves, list) or len(curves) != BANDS:
        raise ParameterError(f"{path}: tuning needs vctl_v (2 or more points) and f_hz for {BANDS} bands")
    if any(high <= low for low, high in zip(vctl, vctl[1:])):
        raise ParameterError(f"{path}: tuning.vctl_v must rise")
    for band, curve in enumerate(curves):
        if not isinstance(curve, list) or len(curve) != len(vctl):
            raise ParameterError(f"{path}: tuning band {band} does not hold {len(vctl)} points")
        tuning["f_hz"][band] = [None if f is None else _number(f, f"{path}: tuning band {band}") for f in curve]
    tuning["vctl_v"] = vctl


def complete_tuning(data):
    """True when every band holds every tuning point."""
    return all(f is not None for curve in data["tuning"]["f_hz"] for f in curve)


def load(path):
    """Corner parameters from a JSON file, checked key by key."""
    path, data = _read(path)
    _required(data, REQUIRED, path)
    _tuning(data, path)

    data["lock"] = _lock(data, RATIOS, path)
    _filter(data, path)
    _delay(data, ("divider_s", "pfd_reset_s"), path)

    for name in GROUPS:
        if name in data:
            data[name] = _group(data[name], name, f"{path}: ")
    return data


def load_tuning(path):
    """What the band search and the acquisition read: fref, vmid and the tuning points."""
    path, data = _read(path)
    _required(data, {key: REQUIRED[key] for key in ("fref_hz", "vmid_v", "tuning")}, path)
    _tuning(data, path)
    return data


def load_step(path, ratio):
    """What a step response needs: the lock entry of one ratio, the filter and the divider delay."""
    if ratio not in RATIOS:
        raise ParameterError(f"ratio {ratio} is not one of {RATIOS}")
    path, data = _read(path)
    _required(data, STEP_REQUIRED, path)
    data["lock"] = _lock(data, (ratio,), path)
    _filter(data, path)
    _delay(data, ("divider_s",), path)
    return data


# ---------------------------------------------------------------------------
# Groups added by the model bench
# ---------------------------------------------------------------------------
def _group(entry, name, where=""):
    """Check the keys of a group that are present; need() reports missing ones."""
    if not isinstance(entry, dict):
        raise ParameterError(f"{where}'{name}' should be an object")
    checked = dict(entry)
    for key in GROUPS[name]:
        if key not in entry:
            continue
        label = f"{where}{name}.{key}"
        if key in SAMPLED:
            if not isinstance(entry[key], list):
                raise ParameterError(f"{label} should be a list")
            values = [_number(value, label) for value in entry[key]]
        else:
            values = [_number(entry[key], label)]
        if key in NOT_NEGATIVE and min(values, default=0.0) < 0.0:
            raise ParameterError(f"{label} is negative")
        if key in POSITIVE and min(values) <= 0.0:
            raise ParameterError(f"{label} must be above zero")
        checked[key] = values if key in SAMPLED else values[0]
    if "nodes" in checked:
        if checked["nodes"] != int(checked["nodes"]):
            raise ParameterError(f"{where}{name}.nodes is not a whole count")
        checked["nodes"] = int(checked["nodes"])
    return checked


def need(params, name):
    """A group with every key, or a ParameterError naming the first missing one."""
    if name not in params:
        raise ParameterError(f"missing key '{name}'")
    entry = _group(params[name], name)
    for key in GROUPS[name]:
        if key not in entry:
            raise ParameterError(f"missing key '{name}.{key}'")
    if name == "oscillator":
        lengths = {key: len(entry[key]) for key in SAMPLED}
        if len(set(lengths.values())) != 1:
            raise ParameterError(f"oscillator samples differ in length: {lengths}")
        phase = entry["phase"]
        if len(phase) < 4:
            raise ParameterError(f"oscillator has {len(phase)} samples over the cycle, fewer than 4")
        if phase[0] < 0.0 or phase[-1] >= 1.0 or any(b <= a for a, b in zip(phase, phase[1:])):
            raise ParameterError("oscillator.phase must rise from 0 to below 1")
    return entry
