# ============================================================================
# test_logic_plant.py : logic bench plant and result reader
# ============================================================================

import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb" / "logic")]

from model.loop import ModelError                                       # noqa: E402
from model.params import PUMP_STEP_A, ParameterError, load              # noqa: E402
from plant import BIAS_POLE_HZ, EDGE_LEAD, TRIM_STEP, Controls, Plant, Turn   # noqa: E402
import plant_file                                               # noqa: E402
import run as bench                                             # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 4e-9


@pytest.fixture(scope="module")
def params():
    return load(CASES / "model_params_tt.json")


def quiet(params, **options):
    """A plant with its bias settled long ago."""
    plant = Plant(params, detector_offset=0.0, detector_noise=0.0, **options)
    plant.enabled_s = math.inf
    plant.bias = 1.0
    return plant


def place_edge(plant, late):
    """Flat tuning at 18 x 250 MHz, vctl at vmid, first div_clk edge late by this much."""
    plant.curves = [[18 * 250e6] * len(plant.vctl_points)] * 8
    plant.div_phase = ((EDGE_LEAD - late) * 250e6) % 1.0
    plant.v1 = plant.v2 = plant.vmid


def free_run(band=0, msel=3, icp=0, hold=0, hold_sel=0, bias_fast=0):
    return Controls(en=1, bias_fast=bias_fast, vctl_hold=hold, hold_sel=hold_sel, band=band, icp=icp, msel=msel)


def count_window(plant, controls, cycles=32):
    return sum(len(plant.step(controls).div_edges) for _ in range(cycles))


# ---------------------------------------------------------------------------
# Ring and dividers
# ---------------------------------------------------------------------------
def test_frequency_on_and_between_points(params):
    plant = quiet(params)
    curve = params["tuning"]["f_hz"][3]
    points = params["tuning"]["vctl_v"]
    assert plant.frequency(3, points[1]) == pytest.approx(curve[1])
    middle = (points[1] + points[2]) / 2
    assert plant.frequency(3, middle) == pytest.approx((curve[1] + curve[2]) / 2)
    assert plant.frequency(3, 0.10) == pytest.approx(curve[0])
    assert plant.frequency(3, 0.70) == pytest.approx(curve[-1])


def test_turn_rises_to_the_pump_limit(params):
    # 0.528 V to the pump's limit at 0.65 V: half the rise at 0.589 V, all of it at the limit
    flat = quiet(params)
    plant = quiet(params, turn=Turn(0.528, 0.026))
    base = flat.frequency(7, 0.528)
    assert plant.frequency(7, 0.50) == flat.frequency(7, 0.50)
    assert plant.frequency(7, 0.528) == pytest.approx(base)
    assert plant.frequency(7, 0.589) == pytest.approx(1.013 * base)
    assert plant.frequency(7, 0.65) == pytest.approx(1.026 * base)
    assert plant.frequency(7, 0.70) == pytest.approx(1.026 * base)
    assert plant.frequency(0, 0.65) == pytest.approx(1.026 * flat.frequency(0, 0.528))
    # The rise is a share of the turn's frequency, so the scale applies once
    scaled = quiet(params, tuning_scale=1.2, turn=Turn(0.528, 0.010))
    assert scaled.frequency(3, 0.65) == pytest.approx(1.2 * 1.010 * flat.frequency(3, 0.528))


def test_ring_past_the_turn_runs_fast(params):
    # A target inside the rise: slow at the turn, fast at the pump's limit
    plant = quiet(params, turn=Turn(0.528, 0.026))
    plant.curves = [[18 * 250e6 / 1.01] * len(plant.vctl_points)] * 8
    plant.carry_vctl(0.528)
    assert (plant.v1, plant.v2) == (0.528, 0.528)
    assert plant.step(free_run(band=2)).divided == pytest.approx(250e6 / 1.01)
    plant.carry_vctl(0.65)
    assert plant.step(free_run(band=2)).divided == pytest.approx(250e6 * 1.026 / 1.01)


def test_higher_band_is_slower_and_scale_applies(params):
    plant = quiet(params, tuning_scale=0.5)
    assert plant.frequency(1, 0.425) < plant.frequency(0, 0.425)
    assert plant.frequency(0, 0.40) == pytest.approx(0.5 * quiet(params).frequency(0, 0.40))


def test_edge_count_follows_ratio(params):
    plant = quiet(params)
    plant.v1 = plant.v2 = plant.vmid
    controls = free_run(band=0, msel=0, hold=1)
    ring = plant.frequency(0, plant.vmid)
    edges = sum(len(plant.step(controls).div_edges) for _ in range(100))
    assert edges == pytest.approx(100 * PERIOD * ring / 12, abs=1)


# ---------------------------------------------------------------------------
# Bias lines from enable
# ---------------------------------------------------------------------------
def cold(params, **options):
    return Plant(params, detector_offset=0.0, detector_noise=0.0, **options)


def test_bypassed_bias_settles_in_its_time(params):
    # 1% left after the settling time of ten cycles, 10% after five
    plant = cold(params, bias_settle_s=10 * PERIOD)
    controls = free_run(hold=1, bias_fast=1)
    levels = [(plant.step(controls), plant.bias)[1] for _ in range(10)]
    assert levels[4] == pytest.approx(0.9, abs=1e-9)
    assert levels[9] == pytest.approx(0.99, abs=1e-9)


def test_open_bypass_follows_the_filter_pole(params):
    plant = cold(params, bias_settle_s=0.0)
    controls = free_run(hold=1)
    tau = 1.0 / (2.0 * math.pi * BIAS_POLE_HZ)
    cycles = 100
    for _ in range(cycles):
        plant.step(controls)
    assert plant.bias == pytest.approx(1.0 - math.exp(-cycles * PERIOD / tau), rel=1e-9)
    assert 0.5 < plant.bias < 0.6


def test_bypass_ignored_when_absent(params):
    plant = cold(params, bias_settle_s=0.0, bypass=False)
    plant.step(free_run(hold=1, bias_fast=1))
    assert plant.bias == pytest.approx(1.0 - math.exp(-PERIOD * 2.0 * math.pi * BIAS_POLE_HZ))


def test_bias_falls_with_enable(params):
    plant = quiet(params)
    controls = free_run(hold=1)
    controls.en = 0
    cycle = plant.step(controls)
    assert plant.bias == 0.0 and plant.enabled_s == 0.0 and cycle.divided == 0.0


def test_ring_scales_with_bias(params):
    plant = quiet(params)
    plant.v1 = plant.v2 = plant.vmid
    controls = free_run(band=0, hold=1)
    settled = plant.frequency(0, plant.vmid) / 18
    assert plant.step(controls).divided == pytest.approx(settled)
    plant.bias, plant.bias_tau = 0.5, 0.0
    controls.bias_fast = 1
    assert plant.step(controls).divided == pytest.approx(settled)
    # Half the bias, less what the filter regains within the cycle
    plant.bias = 0.5
    controls.bias_fast = 0
    regained = 0.5 * (1.0 - math.exp(-PERIOD * 2.0 * math.pi * BIAS_POLE_HZ))
    assert plant.step(controls).divided == pytest.approx((0.5 + regained) * settled)


def test_early_count_reads_a_fast_band_as_slow(params):
    # N = 18: band 1 counts 32 settled, so the search keeps its bit, but
    # not while the filter still settles
    controls = free_run(band=1, hold=1)
    settled = quiet(params)
    settled.v1 = settled.v2 = settled.vmid
    assert count_window(settled, controls) >= 32
    early = cold(params, bypass=False)
    for _ in range(24):
        early.step(controls)
    assert count_window(early, controls) < 32
    bypassed = cold(params)
    controls.bias_fast = 1
    for _ in range(16):
        bypassed.step(controls)
    controls.bias_fast = 0
    for _ in range(8):
        bypassed.step(controls)
    assert count_window(bypassed, controls) >= 32


def test_plant_needs_the_bias_settling(params):
    broken = copy.deepcopy(params)
    del broken["startup"]
    with pytest.raises(ParameterError, match="startup"):
        Plant(broken)
    assert Plant(broken, bias_settle_s=20e-9).bias_tau == pytest.approx(20e-9 / math.log(100.0))


# ---------------------------------------------------------------------------
# Detector, pump and filter
# ---------------------------------------------------------------------------
def test_aligned_edges_open_the_window(params):
    plant = quiet(params)
    place_edge(plant, 0.0)
    controls = free_run(icp=6)
    cycles = [plant.step(controls) for _ in range(10)]
    assert all(cycle.win == 1 for cycle in cycles[1:])
    assert all(abs(cycle.up_s - cycle.dn_s) < 1e-15 for cycle in cycles[1:])


def test_late_divider_pumps_up_and_lowers_vctl(params):
    plant = quiet(params)
    place_edge(plant, 0.4e-9)
    cycle = plant.step(free_run(icp=6))
    assert cycle.up_s == pytest.approx(0.4e-9, rel=1e-6)
    assert cycle.dn_s == 0.0
    assert cycle.win == 0
    assert plant.v2 < plant.vmid


def test_early_divider_raises_vctl(params):
    plant = quiet(params)
    place_edge(plant, 0.4e-9)
    plant.step(free_run(icp=0))
    plant.pfd_state = -1
    cycle = plant.step(free_run(icp=6))
    assert cycle.dn_s > cycle.up_s
    assert plant.v2 > plant.vmid


def test_jitter_moves_edges_across_the_reference_edge(params):
    plant = quiet(params, ring_jitter=2e-12)
    place_edge(plant, 0.0)
    controls = free_run(hold=1)
    counts = [len(plant.step(controls).div_edges) for _ in range(400)]
    assert sum(counts[1:]) == pytest.approx(399, abs=1)
    assert 0 in counts[1:] and 2 in counts[1:]


def test_pump_charge_is_conserved(params):
    plant = quiet(params)
    place_edge(plant, 0.4e-9)
    before = plant.c1 * plant.v1 + plant.c2 * plant.v2
    cycle = plant.step(free_run(icp=6))
    after = plant.c1 * plant.v1 + plant.c2 * plant.v2
    assert before - after == pytest.approx(6 * PUMP_STEP_A * (cycle.up_s - cycle.dn_s), rel=1e-9)


def test_hold_levels(params):
    plant = quiet(params)
    for hold_sel, level in ((0, params["vmid_v"]), (1, params["window_v"][0]), (2, params["window_v"][1])):
        plant.v1 = plant.v2 = 0.2
        plant.step(free_run(icp=6, hold=1, hold_sel=hold_sel))
        assert plant.v2 == pytest.approx(level)


def test_c1_follows_the_hold_through_r(params):
    plant = quiet(params)
    plant.v1 = plant.v2 = 0.2
    tau = params["filter"]["r_ohm"] * params["filter"]["c1_f"]
    cycles = round(tau / PERIOD)
    for _ in range(cycles):
        plant.step(free_run(hold=1))
    assert plant.v1 == pytest.approx(params["vmid_v"] - (params["vmid_v"] - 0.2) / math.e, abs=2e-3)


def test_missing_reference_pumps_down(params):
    plant = quiet(params)
    cycle = plant.step(free_run(icp=6), ref_present=False)
    assert cycle.up_s == 0.0
    assert cycle.dn_s > 0.0
    assert cycle.win == 0


def test_vctl_stops_at_pump_limits(params):
    plant = quiet(params)
    plant.v1 = plant.v2 = 0.11
    plant.pfd_state = 1
    plant.step(free_run(band=7, icp=15), ref_present=True)
    assert plant.v2 >= 0.10


# ---------------------------------------------------------------------------
# Duty detector
# ---------------------------------------------------------------------------
def settled(plant, controls, cycles=300):
    """Detector output once its averaging poles have settled."""
    for _ in range(cycles):
        level = plant.detector(controls)
    return level


def test_trim_step_and_chop_sense(params):
    plant = quiet(params, duty_offsets=[0.02, -0.02, 0, 0, 0, 0, 0, 0])
    assert plant.duty(0, 17) - plant.duty(0, 16) == pytest.approx(TRIM_STEP)
    controls = free_run()
    controls.dsel = 0
    assert settled(plant, controls) == 1
    controls.chop = 1
    assert plant.detector(controls) == 0
    controls.dsel = 1
    assert settled(plant, controls) == 1
    controls.chop = 0
    assert plant.detector(controls) == 0


def test_detector_lags_a_phase_change(params):
    plant = quiet(params, duty_offsets=[0.02, -0.02, 0, 0, 0, 0, 0, 0])
    controls = free_run()
    assert settled(plant, controls) == 1
    controls.dsel = 1
    assert [plant.detector(controls) for _ in range(5)] == [1] * 5
    assert settled(plant, controls) == 0


def test_detector_offset_flips_a_small_duty_error(params):
    plant = Plant(params, duty_offsets=[-0.002] + [0.0] * 7, detector_offset=0.004, detector_noise=0.0)
    controls = free_run()
    assert settled(plant, controls) == 1
    controls.chop = 1
    assert plant.detector(controls) == 1


def test_bad_inputs_fail(params):
    with pytest.raises(ValueError):
        Plant(params, duty_offsets=[0.0] * 7)
    broken = copy.deepcopy(params)
    del broken["filter"]
    with pytest.raises(KeyError):
        Plant(broken)


# ---------------------------------------------------------------------------
# Bench result reader
# ---------------------------------------------------------------------------
RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="test_pll_ctrl"/>
<testcase name="second" classname="test_pll_ctrl"><failure message="band 6"/></testcase>
<testcase name="third" classname="test_pll_ctrl"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def test_results_count_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcomes = bench.read_results(path, ["first", "second", "third"])
    assert outcomes == {"first": "", "second": "band 6", "third": "crash"}


def test_results_missing_scenario_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(bench.BenchError):
        bench.read_results(path, ["first", "second", "third", "fourth"])


def test_results_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:60])
    with pytest.raises(bench.BenchError):
        bench.read_results(path, ["first"])
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path / "none.xml", ["first"])


def test_every_scenario_is_declared():
    names = bench.declared_scenarios(ROOT / "tb" / "logic" / "test_pll_ctrl.py")
    assert len(names) == len(set(names)) >= 6
    assert "unreachable_slow" in names and "duty_trim" in names
    assert "slip_rule_code11" in names and "slip_rule_code12" in names
    assert "runaway_rise_1pct" in names and "runaway_rise_2p6pct" in names


# ---------------------------------------------------------------------------
# Figures the scenarios write
# ---------------------------------------------------------------------------
def test_figures_read_by_name(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("relock_rise_1pct_us 2.904\nregain_n12 1\nrelock_rise_2p6pct_us 1.95\n")
    figures = bench.read_figures(path)
    assert figures == {"relock_rise_1pct_us": 2.904, "regain_n12": 1.0, "relock_rise_2p6pct_us": 1.95}
    assert bench.read_figures(tmp_path / "none.txt") == {}


@pytest.mark.parametrize("text", ["relock_rise_1pct_us fast\n", "relock_rise_1pct_us 2.9 us\n",
                                  "2.9\n", "relock us 2.9\n", "regain_n12 1\nregain_n12 0\n"])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_figures(path)


def test_relock_is_the_worse_scenario():
    assert bench.relock_time({"relock_rise_1pct_us": 2.9, "relock_rise_2p6pct_us": 1.9}) == 2.9
    assert bench.relock_time({"relock_rise_1pct_us": 1.9, "relock_rise_2p6pct_us": 2.9}) == 2.9


def test_relock_missing_a_scenario_is_not_printed(capsys):
    assert bench.relock_time({"relock_rise_2p6pct_us": 1.9, "regain_n12": 1.0}) is None
    assert "relock_rise_1pct_us" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Plant parameter file from a model run
# ---------------------------------------------------------------------------
def test_stamp_names_generator_and_run(tmp_path):
    source = CASES / "model_params_tt.json"
    target = tmp_path / "params.json"
    plant_file.stamp(source, target, "tt", "abc1234")
    written = json.loads(target.read_text())
    original = json.loads(source.read_text())
    assert list(written)[:2] == ["generator", "run"]
    assert written["generator"].startswith("make plant")
    assert written["run"].startswith("model bench, tt, schematic netlist, revision abc1234, finished ")
    assert {key: value for key, value in written.items() if key not in ("generator", "run")} == \
        {key: value for key, value in original.items() if key not in ("generator", "run")}
    assert load(target)["lock"][18]["band"] == load(source)["lock"][18]["band"]


def test_stamp_bad_inputs_fail(tmp_path):
    target = tmp_path / "params.json"
    with pytest.raises(ParameterError):
        plant_file.stamp(CASES / "model_params_tt.json", target, "ss", "abc1234")
    with pytest.raises(ParameterError):
        plant_file.stamp(CASES / "model_params_garbled.json", target, "tt", "abc1234")
    with pytest.raises(ParameterError):
        plant_file.stamp(tmp_path / "none.json", target, "tt", "abc1234")
    with pytest.raises(ParameterError):
        plant_file.stamp(CASES / "model_params_tt.json", target, "tt", "")
    assert not target.exists()


def test_stamp_needs_bias_settling_within_the_count(tmp_path):
    target = tmp_path / "params.json"
    data = json.loads((CASES / "model_params_tt.json").read_text())
    del data["startup"]
    source = tmp_path / "no_startup.json"
    source.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match="startup"):
        plant_file.stamp(source, target, "tt", "abc1234")
    data["startup"] = {"bias_settle_s": 1e-6}
    source.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="bias count"):
        plant_file.stamp(source, target, "tt", "abc1234")
    assert plant_file.main(["plant_file.py", str(source), str(target), "tt", "abc1234"]) == 1
    assert not target.exists()


def test_plant_file_names_its_run():
    data = json.loads((CASES / "model_params_tt.json").read_text())
    assert data.get("generator", "").startswith("make plant")
    assert data.get("run", "").startswith("model bench, tt, schematic netlist, revision ")


def test_stamp_needs_every_tuning_point(tmp_path):
    data = json.loads((CASES / "model_params_tt.json").read_text())
    data["tuning"]["f_hz"][6][-1] = None
    source = tmp_path / "partial.json"
    source.write_text(json.dumps(data))
    target = tmp_path / "params.json"
    with pytest.raises(ParameterError, match="QUAVEL_TUNING_FULL"):
        plant_file.stamp(source, target, "tt", "abc1234")
    assert not target.exists()
