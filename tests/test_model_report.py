# ============================================================================
# test_model_report.py : report and step commands, worst picks, bad inputs
# ============================================================================
import csv
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from model import report, step
from model.loop import impedance, loop_of, step_response
from model.params import ParameterError, load, load_step

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TT = CASES / "model_params_tt.json"
STEP_ONLY = CASES / "model_step_n18.json"

_spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def run_module(name, *args):
    """The command as a child process, so the -m entry itself is exercised."""
    return subprocess.run([sys.executable, "-m", name, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def run_main(capsys, module, *args):
    """The command's main() in this process, which keeps the error cases fast."""
    try:
        code = module.main([str(arg) for arg in args])
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    return Result(code, captured.out, captured.err)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def edited_copy(tmp_path, edit):
    data = json.loads(TT.read_text())
    edit(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


# ---------------------------------------------------------------------------
# Worst picks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values", [{12: 1.2, 18: 1.5}, {12: 1.5, 18: 1.2}])
def test_largest_and_smallest_both_orders(values):
    assert values[report.largest(values)] == 1.5
    assert values[report.smallest(values)] == 1.2
    assert values[report.largest(dict(reversed(list(values.items()))))] == 1.5


@pytest.mark.parametrize("low, high, expected", [
    (3.0, 7.0, 7.0),
    (2.6, 6.0, 2.6),
    (2.0, 7.9, 2.0),
    (3.0, 9.0, 9.0),
])
def test_bandwidth_nearest_limit(low, high, expected):
    assert report.nearest_limit(low, high) == expected


def test_spur_by_hand():
    params = load(TT)
    loop = loop_of(params, 18)
    volts = 2.480341e-8 * abs(impedance(loop, 2j * math.pi * 250e6))
    # R in series with C1 nearly shorted, across C2: about 248 ohm at 250 MHz
    assert volts == pytest.approx(2.480341e-8 * 247.9, rel=0.01)
    assert report.spur_dbc(params, 18) == pytest.approx(20 * math.log10(12.40462e9 * volts / 500e6), abs=1e-9)


# ---------------------------------------------------------------------------
# Report command
# ---------------------------------------------------------------------------
def test_report_prints_every_figure(tmp_path):
    plot_data = tmp_path / "noise.csv"
    result = run_module("model.report", TT, "--plot-data", plot_data)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    for name in ("bandwidth_mhz", "bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg",
                 "jitter_ps", "lock_time_us", "spur_dbc", "lock_reached"):
        assert name in figures
    for ratio in (12, 14, 16, 18):
        assert f"bandwidth_n{ratio}_mhz" in figures and f"lock_time_n{ratio}_us" in figures
        assert figures[f"lock_searches_n{ratio}"] == 1
    # N = 18 regains most, 0.80 cycle, over the four start phases
    assert figures["acquire_regain_cycles"] == pytest.approx(0.799, abs=0.001)
    assert figures["bandwidth_min_mhz"] <= figures["bandwidth_mhz"] <= figures["bandwidth_max_mhz"]
    assert figures["phase_margin_deg"] == min(figures[f"phase_margin_n{n}_deg"] for n in (12, 14, 16, 18))
    assert figures["lock_time_us"] == max(figures[f"lock_time_n{n}_us"] for n in (12, 14, 16, 18))
    shares = [figures[f"jitter_{name}_ps"] for name in ("oscillator", "reference", "divider", "pump", "resistor")]
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(sum(s * s for s in shares)), rel=1e-4)
    with open(plot_data) as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == report.PLOT_HEADER
    assert len(rows) == 1602


def test_noise_plot_drawn(capsys, tmp_path):
    png = tmp_path / "noise.png"
    result = run_main(capsys, plots, "noise", CASES / "model_noise_small.csv", png, "unit test, tt, model")
    assert result.returncode == 0, result.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert data[16:24] == (600).to_bytes(4, "big") + (400).to_bytes(4, "big")


@pytest.mark.parametrize("case, message", [
    ("model_noise_garbled.csv", "line 3: 6 fields, expected 7"),
    ("lock_small.csv", "line 1: header is time_ns"),
])
def test_noise_plot_bad_input(capsys, tmp_path, case, message):
    result = run_main(capsys, plots, "noise", CASES / case, tmp_path / "bad.png")
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("case, message", [
    ("no_such_file.json", "parameter file missing"),
    ("model_params_garbled.json", "is not JSON"),
])
def test_report_bad_file(capsys, case, message):
    result = run_main(capsys, report, CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("group, key, message", [
    ("oscillator", "qmax_c", "missing key 'oscillator.qmax_c'"),
    ("pump", "ripple_a", "missing key 'pump.ripple_a'"),
    ("startup", None, "missing key 'startup'"),
    ("filter", "c1_f", "filter has no 'c1_f'"),
    ("delay", "divider_s", "delay has no 'divider_s'"),
])
def test_report_missing_key(capsys, tmp_path, group, key, message):
    def drop(data):
        if key is None:
            del data[group]
        else:
            del data[group][key]
    result = run_main(capsys, report, edited_copy(tmp_path, drop))
    assert result.returncode != 0
    assert message in result.stderr


def test_report_missing_kvco(capsys, tmp_path):
    result = run_main(capsys, report, edited_copy(tmp_path, lambda data: data["lock"]["18"].pop("kvco_hz_per_v")))
    assert result.returncode != 0
    assert "lock N = 18 has no 'kvco_hz_per_v'" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["oscillator"]["gamma"].__setitem__(3, "0.6x"), "oscillator.gamma is not a finite number"),
    (lambda data: data["oscillator"].__setitem__("white_a2_hz", [1e-22] * 5), "oscillator samples differ in length"),
    (lambda data: data["pump"].__setitem__("noise_a2_hz", -1e-25), "pump.noise_a2_hz is negative"),
    (lambda data: data["oscillator"].__setitem__("nodes", 2.5), "oscillator.nodes is not a whole count"),
    (lambda data: data.__setitem__("reference", [1, 2]), "'reference' should be an object"),
    (lambda data: data["oscillator"]["phase"].reverse(), "oscillator.phase must rise from 0 to below 1"),
    (lambda data: data["oscillator"].__setitem__("qmax_c", 0.0), "oscillator.qmax_c must be above zero"),
])
def test_report_garbled_value(capsys, tmp_path, edit, message):
    result = run_main(capsys, report, edited_copy(tmp_path, edit))
    assert result.returncode != 0
    assert message in result.stderr


# ---------------------------------------------------------------------------
# Step command
# ---------------------------------------------------------------------------
def measured_case(tmp_path, scale=1.0, static_ps=3.0, cycles=120):
    """The model's own step at N = 18, scaled, on a static offset, after 20 settled edges."""
    errors = step_response(loop_of(load(TT), 18), cycles, step_s=150e-12)
    path = tmp_path / "measured.csv"
    with open(path, "w") as handle:
        handle.write("time_ns,vctl_v,phase_error_ps\n")
        for cycle in range(-20, 0):
            handle.write(f"{400.15 + 4 * cycle:.3f},0.4200,{static_ps:.3f}\n")
        for cycle in range(cycles):
            handle.write(f"{400.15 + 4 * cycle:.3f},0.4200,{scale * errors[cycle] * 1e12 + static_ps:.4f}\n")
    return path


@pytest.mark.parametrize("scale, expected", [(1.0, 0.0), (1.1, 10.0), (0.5, 50.0), (-1.0, 200.0)])
def test_step_error_known(capsys, tmp_path, scale, expected):
    measured = measured_case(tmp_path, scale)
    result = run_main(capsys, step, TT, "--ratio", 18, "--measured", measured, "--step-ps", 150,
                        "--start-ns", 400.15, "--settled-ps", 3.0)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["step_error_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["step_compared_cycles"] == 120


def test_step_own_settled_value(tmp_path):
    measured = measured_case(tmp_path, static_ps=-7.0, cycles=1500)
    response = tmp_path / "response.csv"
    result = run_module("model.step", TT, "--ratio", 18, "--measured", measured, "--step-ps", 150,
                        "--start-ns", 400.15, "--response", response)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["step_measured_settled_ps"] == pytest.approx(-7.0, abs=0.01)
    assert figures["step_error_pct"] < 0.01
    rows = list(csv.reader(open(response)))
    assert rows[0] == ["cycle", "time_ns", "model_ps", "measured_ps"]
    assert float(rows[1][2]) == pytest.approx(-150.0)


def test_step_window(capsys, tmp_path):
    # A 10% larger response differs by 15 ps at the step, less later on
    measured = measured_case(tmp_path, 1.1)
    args = ["--ratio", 18, "--measured", measured, "--step-ps", 150, "--start-ns", 400.15, "--settled-ps", 3.0]
    late = figures_of(run_main(capsys, step, TT, *args, "--window-ns", 38, 478).stdout)
    assert 0.0 < late["step_error_pct"] < 10.0
    assert late["step_compared_cycles"] == 110


@pytest.mark.parametrize("case, message", [
    ("model_step_garbled.csv", "line 3: phase_error_ps '-13x.10' is not a number"),
    ("model_step_header.csv", "line 1: no column time_ns, phase_error_ps"),
    ("no_such_file.csv", "cannot read"),
])
def test_step_bad_measured(capsys, case, message):
    result = run_main(capsys, step, TT, "--ratio", 18, "--measured", CASES / case, "--step-ps", 150)
    assert result.returncode != 0
    assert message in result.stderr


def test_step_bad_params(capsys):
    result = run_main(capsys, step, CASES / "model_params_garbled.json", "--ratio", 18,
                        "--measured", CASES / "lock_small.csv", "--step-ps", 150)
    assert result.returncode != 0
    assert "is not JSON" in result.stderr


@pytest.mark.parametrize("scale, expected", [(1.1, 10.0), (0.5, 50.0)])
def test_step_own_file(capsys, tmp_path, scale, expected):
    # The loop bench's file holds N = 18 alone, and gives what the full one gives
    measured = measured_case(tmp_path, scale)
    args = ["--ratio", 18, "--measured", measured, "--step-ps", 150, "--start-ns", 400.15, "--settled-ps", 3.0]
    own = figures_of(run_main(capsys, step, STEP_ONLY, *args).stdout)
    full = figures_of(run_main(capsys, step, TT, *args).stdout)
    assert own["step_error_pct"] == pytest.approx(expected, abs=0.01)
    assert own == full


@pytest.mark.parametrize("ratio, kvco, band", [(12, -6.932041e9, 4), (18, -12.40462e9, 2)])
def test_load_step_ratio(ratio, kvco, band):
    params = load_step(TT, ratio)
    assert list(params["lock"]) == [ratio]
    assert params["lock"][ratio]["kvco_hz_per_v"] == kvco
    assert params["lock"][ratio]["band"] == band


def test_step_file_other_ratio(capsys, tmp_path):
    result = run_main(capsys, step, STEP_ONLY, "--ratio", 16, "--measured", measured_case(tmp_path),
                      "--step-ps", 150)
    assert result.returncode != 0
    assert "lock has no entry for N = 16" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["delay"].pop("divider_s"), "delay has no 'divider_s'"),
    (lambda data: data["filter"].pop("c2_f"), "filter has no 'c2_f'"),
    (lambda data: data["lock"]["18"].pop("icp_a"), "lock N = 18 has no 'icp_a'"),
    (lambda data: data.pop("fref_hz"), "missing key 'fref_hz'"),
])
def test_load_step_missing(tmp_path, edit, message):
    data = json.loads(STEP_ONLY.read_text())
    edit(data)
    path = tmp_path / "step.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=message):
        load_step(path, 18)


def test_report_needs_full_file(capsys):
    with pytest.raises(ParameterError, match="missing key 'vdd_v'"):
        load(STEP_ONLY)
    result = run_main(capsys, report, STEP_ONLY)
    assert result.returncode != 0


def test_step_nothing_to_compare(capsys, tmp_path):
    result = run_main(capsys, step, TT, "--ratio", 18, "--measured", measured_case(tmp_path), "--step-ps", 0)
    assert result.returncode != 0
    assert "nothing to compare" in result.stderr


def test_report_unlocked_ratio(capsys, tmp_path):
    # A band that never reaches 4.5 GHz inside the pump's limits cannot lock N = 18
    def slow_band(data):
        points = len(data["tuning"]["vctl_v"])
        data["tuning"]["f_hz"][0] = [2.0e9 - 0.1e9 * index for index in range(points)]
        data["tuning"]["f_hz"][1] = [1.9e9 - 0.1e9 * index for index in range(points)]
    result = run_main(capsys, report, edited_copy(tmp_path, slow_band))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["lock_reached_n18"] == 0 and figures["lock_reached"] == 0
    assert figures["lock_reached_n12"] == 1
    # Every search ends in the 1024-cycle time-out, and three more follow the first
    assert figures["lock_searches_n18"] == 4 and figures["lock_searches_n12"] == 1
    assert figures["lock_time_us"] == figures["lock_time_n18_us"] > 4 * 1024 * 4e-3


def test_report_silent_source(capsys, tmp_path):
    result = run_main(capsys, report, edited_copy(tmp_path, lambda data: data["pump"].__setitem__("noise_a2_hz", 0.0)))
    assert result.returncode != 0
    assert "phase_noise_1mhz_pump_dbc_hz came out as -inf" in result.stderr
    assert result.stdout == ""


def test_step_initial_split(capsys, tmp_path):
    # A run that starts with C2 charged matches its own model exactly, and the
    # same run read as a lasting frequency offset misses by far
    loop = loop_of(load(TT), 18)
    frequency = loop.kvco_hz_per_v * 0.4e-3
    errors = step_response(loop, 12, 0.0, 30e-12, frequency, initial_split_v=0.4e-3)
    measured = tmp_path / "measured.csv"
    with open(measured, "w") as handle:
        handle.write("time_ns,phase_error_ps\n")
        for cycle, error in enumerate(errors):
            handle.write(f"{4.0 + 4 * cycle:.3f},{error * 1e12 + 2.0:.4f}\n")
    args = ["--ratio", 18, "--measured", measured, "--step-ps", 0, "--start-ns", 4.0,
            "--initial-error-ps", 30, f"--initial-frequency-hz={frequency}", "--settled-ps", 2.0]
    drained = figures_of(run_main(capsys, step, TT, *args, "--initial-split-mv", 0.4).stdout)
    lasting = figures_of(run_main(capsys, step, TT, *args).stdout)
    assert drained["step_error_pct"] < 0.01
    assert lasting["step_error_pct"] > 50.0
