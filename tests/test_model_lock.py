# ============================================================================
# test_model_lock.py : band search and acquisition
# ============================================================================
import copy
import json
from pathlib import Path

import pytest

from model import lock
from model.loop import ModelError
from model.params import RATIOS, ParameterError, load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TT = CASES / "model_params_tt.json"


def lock_vctl(params, ratio, band):
    """vctl where the band's measured curve meets N fref, by linear interpolation."""
    target = ratio * params["fref_hz"]
    vctl = params["tuning"]["vctl_v"]
    f_hz = params["tuning"]["f_hz"][band]
    for index in range(len(vctl) - 1):
        if f_hz[index] >= target >= f_hz[index + 1]:
            share = (f_hz[index] - target) / (f_hz[index] - f_hz[index + 1])
            return vctl[index] + share * (vctl[index + 1] - vctl[index])
    raise AssertionError("target outside the band")


def test_band_search_time():
    # Four windows of 32 cycles, each after an 8-cycle settle, and the
    # 8-cycle release, at 250 MHz
    assert lock.band_search_s(250e6) == pytest.approx((4 * 40 + 8) * 4e-9)
    assert lock.band_search_s(250e6, 5) == pytest.approx((5 * 40 + 8) * 4e-9)


def test_search_counts_match_the_sequencer():
    assert lock.sequencer_count("SETTLE_CYCLES") == lock.SETTLE_CYCLES
    assert lock.sequencer_count("WINDOW_CYCLES") == lock.COUNT_WINDOW_CYCLES
    assert lock.sequencer_count("LOCK_CYCLES") == lock.LOCK_CHECK_CYCLES


def test_band_zero_second_window():
    params = copy.deepcopy(load(TT))
    assert lock.search_windows(params, 18, 3) == 4
    # band 0 slow at vmid gets its second window
    params["tuning"]["f_hz"][0] = [f * 0.5 for f in params["tuning"]["f_hz"][0]]
    assert lock.search_windows(params, 18, 0) == 5
    params["tuning"]["f_hz"][0] = [f * 4.0 for f in params["tuning"]["f_hz"][0]]
    assert lock.search_windows(params, 18, 0) == 4


# ---------------------------------------------------------------------------
# Bias count from the sequencer
# ---------------------------------------------------------------------------
def test_bias_count_read_from_its_line():
    # The commented line and BIAS_CYCLES_MAX are not the count
    assert lock.bias_cycles(CASES / "sequencer_bias.sv") == 24


def test_bias_count_of_the_rtl():
    assert lock.bias_cycles() == lock.bias_cycles(ROOT / "rtl" / "pll_ctrl.sv") > 0


@pytest.mark.parametrize("name", ["sequencer_bias_twice.sv", "sequencer_bias_garbled.sv",
                                  "sequencer_bias_missing.sv", "sequencer_bias_zero.sv", "none.sv"])
def test_bias_count_bad_sources_fail(name):
    with pytest.raises(ParameterError):
        lock.bias_cycles(CASES / name)


def test_bias_wait_is_the_count():
    params = load(TT)
    params["startup"]["bias_settle_s"] = 60e-9
    assert lock.bias_wait_s(params, 16) == pytest.approx(64e-9)
    assert lock.bias_wait_s(params, 24) == pytest.approx(96e-9)
    params["startup"]["bias_settle_s"] = 64e-9
    assert lock.bias_wait_s(params, 16) == pytest.approx(64e-9)


def test_bias_slower_than_the_count_fails():
    params = load(TT)
    params["startup"]["bias_settle_s"] = 65e-9
    with pytest.raises(ModelError, match="longer than the bias count of 16 reference cycles"):
        lock.bias_wait_s(params, 16)
    params["startup"]["bias_settle_s"] = 40e-9
    assert lock.bias_wait_s(params, 16) == pytest.approx(64e-9)
    with pytest.raises(ModelError, match="unsettled ring"):
        lock.bias_wait_s(params, 8)


def test_tuning_extends_end_segments():
    tuning = lock.Tuning([0.3, 0.4, 0.5], [6e9, 5e9, 3e9])
    assert tuning(0.35) == pytest.approx(5.5e9)
    assert tuning(0.2) == pytest.approx(7e9)
    assert tuning(0.6) == pytest.approx(1e9)
    assert tuning(0.9) == 0.0


@pytest.mark.parametrize("ratio", RATIOS)
def test_search_finds_lock_band(ratio):
    params = load(TT)
    assert lock.search_band(params, ratio) == params["lock"][ratio]["band"]


def test_search_keeps_slower_band():
    # Band 3 counts 32 and band 4 counts 28, so band 4 is kept
    params = load(TT)
    target = 12 * 250e6
    speeds = [1.5, 1.35, 1.2, 1.02, 0.9, 0.85, 0.75, 0.65]
    params["tuning"]["f_hz"] = [[target * speed] * 4 for speed in speeds]
    assert lock.search_band(params, 12) == 4
    # Band 3 counts 31, so it is the slower band of the pair
    speeds[3], speeds[4] = 0.98, 0.9
    params["tuning"]["f_hz"] = [[target * speed] * 4 for speed in speeds]
    assert lock.search_band(params, 12) == 3


def test_search_ends_at_either_end():
    params = load(TT)
    target = 12 * 250e6
    params["tuning"]["f_hz"] = [[target * (1.6 - 0.05 * band)] * 4 for band in range(8)]
    assert lock.search_band(params, 12) == 7
    params["tuning"]["f_hz"] = [[target * (0.95 - 0.05 * band)] * 4 for band in range(8)]
    assert lock.search_band(params, 12) == 0


def test_acquisition_settles_at_lock_point():
    params = load(TT)
    trace = []
    band = params["lock"][18]["band"]
    acquired = lock.acquire(params, 18, band, 0.5, trace=trace)
    assert acquired is not None and 0.05e-6 < acquired < 1.5e-6
    assert abs(trace[-1][1]) < params["lock_window_s"]
    assert trace[-1][2] == pytest.approx(lock_vctl(params, 18, band), abs=2e-3)
    # div starts half a cycle early, so the pump first raises vctl to slow the ring
    assert trace[0][1] < 0.0
    assert max(point[2] for point in trace[:10]) > params["vmid_v"]


def test_rising_tuning_curve_never_locks():
    params = load(TT)
    params["tuning"]["f_hz"] = [list(reversed(curve)) for curve in params["tuning"]["f_hz"]]
    assert lock.acquire(params, 18, 0, 0.5, limit_cycles=400) is None


def test_weak_pump_locks_later():
    params = load(TT)
    weak = copy.deepcopy(params)
    weak["lock"][18]["icp_a"] = 0.5 * params["lock"][18]["icp_a"]
    assert lock.acquire(weak, 18, 0, 0.5) > lock.acquire(params, 18, 0, 0.5)


def test_lock_time_adds_its_parts():
    # The bias count of 16 cycles, not the 24 ns settling, starts the search
    params = load(TT)
    result = lock.lock_time(params, 18, start_phases=(0.5,), cycles=16)
    acquired = lock.acquire(params, 18, 2, 0.5)
    expected = 16 * 4e-9 + lock.band_search_s(250e6) + acquired + 64 * 4e-9
    assert result.reached and result.band == 2
    assert result.time_s == pytest.approx(expected)
    longer = lock.lock_time(params, 18, start_phases=(0.5,), cycles=40)
    assert longer.time_s - result.time_s == pytest.approx(24 * 4e-9)


def test_lock_time_reads_the_rtl_count():
    params = load(TT)
    read = lock.lock_time(params, 18, start_phases=(0.5,))
    given = lock.lock_time(params, 18, start_phases=(0.5,), cycles=lock.bias_cycles())
    assert read.time_s == given.time_s


def test_lock_time_fails_on_unsettled_bias():
    params = load(TT)
    params["startup"]["bias_settle_s"] = 2 * lock.bias_cycles() / params["fref_hz"]
    with pytest.raises(ModelError, match="unsettled ring"):
        lock.lock_time(params, 18)
    with pytest.raises(ModelError, match="unsettled ring"):
        lock.lock_times(params)


def test_lock_time_is_worst_start_phase():
    params = load(TT)
    each = [lock.lock_time(params, 16, start_phases=(phase,)).time_s for phase in (0.0, 0.75)]
    assert each[0] != each[1]
    assert lock.lock_time(params, 16, start_phases=(0.0, 0.75)).time_s == max(each)
    assert lock.lock_time(params, 16, start_phases=(0.75, 0.0)).time_s == max(each)


def test_lock_time_needs_startup():
    params = load(TT)
    del params["startup"]
    with pytest.raises(Exception, match="missing key 'startup'"):
        lock.lock_time(params, 18)


# ---------------------------------------------------------------------------
# Tuning points that the lock time reads
# ---------------------------------------------------------------------------
def without_high_ends(params, bands=range(8)):
    partial = copy.deepcopy(params)
    for band in bands:
        partial["tuning"]["f_hz"][band][-1] = None
    return partial


def test_full_tuning_misses_nothing():
    assert lock.missing_points(load(TT)) == []


def test_missing_high_ends_asked_step_by_step():
    # vmid (0.433 V) lies above mid-window, so each band the search tries
    # is read on its high end; band 4 comes first for every ratio
    full = load(TT)
    partial = without_high_ends(full)
    asked = []
    while points := lock.missing_points(partial):
        asked.append(points)
        for band, vctl in points:
            assert vctl == pytest.approx(0.55)
            partial["tuning"]["f_hz"][band][-1] = full["tuning"]["f_hz"][band][-1]
    assert asked == [[(4, 0.55)], [(2, 0.55)], [(1, 0.55), (3, 0.55)]]
    assert [band for band in range(8) if partial["tuning"]["f_hz"][band][-1] is None] == [0, 5, 6, 7]
    for ratio in RATIOS:
        assert lock.lock_time(partial, ratio) == lock.lock_time(full, ratio)


def test_kept_band_needs_every_point():
    params = copy.deepcopy(load(TT))
    params["tuning"]["f_hz"][2][0] = None
    assert lock.missing_points(params) == [(2, 0.3)]
    with pytest.raises(lock.MissingPoint, match="band 2 at 0.3000 V"):
        lock.lock_time(params, 18)


def test_missing_points_command(tmp_path, capsys):
    data = json.loads(TT.read_text())
    for curve in data["tuning"]["f_hz"]:
        curve[-1] = None
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(data))
    assert lock.main([str(path)]) == 0
    assert capsys.readouterr().out == "4 0.5500\n"


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["tuning"]["f_hz"][3].__setitem__(1, "fast"), "tuning band 3 is not a finite number"),
    (lambda data: data["tuning"]["vctl_v"].__setitem__(1, None), "tuning.vctl_v is not a finite number"),
    (lambda data: data["tuning"]["vctl_v"].reverse(), "tuning.vctl_v must rise"),
    (lambda data: data["tuning"]["f_hz"].pop(), "f_hz for 8 bands"),
    (lambda data: data.pop("vmid_v"), "missing key 'vmid_v'"),
])
def test_missing_points_command_bad_file(tmp_path, capsys, edit, message):
    data = json.loads(TT.read_text())
    edit(data)
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(data))
    assert lock.main([str(path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_points_command_no_file(tmp_path, capsys):
    assert lock.main([str(tmp_path / "none.json")]) == 1
    assert "parameter file missing" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Runaway rule and searches again
# ---------------------------------------------------------------------------
def test_retry_rule_read_from_the_rtl():
    rule = lock.retry_rule()
    assert (rule.timeout_cycles, rule.runaway_cycles, rule.limit) == (1024, 3, 3)


def test_retry_rule_needs_every_count():
    with pytest.raises(ParameterError):
        lock.retry_rule(CASES / "sequencer_bias.sv")


def test_regained_from_the_lowest_point():
    # 2.6% fast gains 2.6 cycles in 100 edges, 1.3% half that, a slow ring none
    assert lock.regained([1.026 * edge for edge in range(101)]) == pytest.approx(2.6)
    assert lock.regained([1.013 * edge for edge in range(101)]) == pytest.approx(1.3)
    assert lock.regained([0.97 * edge for edge in range(101)]) == 0.0
    # A fall and a rise, in both orders: the rise after the lowest point counts
    assert lock.regained([edge + step for edge, step in enumerate([0.0, -1.0, 0.4, 0.1])]) == pytest.approx(1.4)
    assert lock.regained([edge + step for edge, step in enumerate([0.0, 1.5, 0.0, 0.5])]) == pytest.approx(1.5)


def test_runaway_called_a_cycle_before_the_rule():
    fast = [1.026 * edge for edge in range(200)]
    assert lock.runaway_edge(fast, 3) == 77
    assert lock.runaway_edge(fast, 2) == 39
    assert lock.runaway_edge([0.99 * edge for edge in range(200)], 3) is None


def test_acquisition_phases_follow_the_ring():
    # With the pump off the ring runs at vmid, so the div cycles per
    # reference edge are its frequency over N fref
    params = copy.deepcopy(load(TT))
    params["lock"][18]["icp_a"] = 0.0
    phases = []
    assert lock.acquire(params, 18, 2, 0.25, limit_cycles=100, phases=phases) is None
    rate = lock.band_curve(params, 2)(params["vmid_v"]) / 18 / params["fref_hz"]
    assert 99 <= len(phases) <= 100
    assert phases[0] == pytest.approx(rate)
    assert phases[-1] - phases[0] == pytest.approx((len(phases) - 1) * rate)
    assert rate < 0.9


def test_every_search_times_out_without_pump():
    params = copy.deepcopy(load(TT))
    params["lock"][18]["icp_a"] = 0.0
    rule = lock.Retry(timeout_cycles=1024, runaway_cycles=3, limit=3)
    result = lock.lock_time(params, 18, start_phases=(0.5,), cycles=16, rule=rule)
    search = lock.band_search_s(250e6)
    assert not result.reached and result.searches == 4
    assert result.time_s == pytest.approx(16 * 4e-9 + 4 * (search + 1024 * 4e-9))
    fewer = lock.lock_time(params, 18, start_phases=(0.5,), cycles=16, rule=lock.Retry(1024, 3, 1))
    assert fewer.searches == 2 and result.time_s - fewer.time_s == pytest.approx(2 * (search + 1024 * 4e-9))


def test_runaway_starts_the_search_again():
    # A rule of one cycle is met at the first reference edge, ahead of lock
    params = load(TT)
    rule = lock.Retry(timeout_cycles=1024, runaway_cycles=1, limit=2)
    result = lock.lock_time(params, 18, start_phases=(0.5,), cycles=16, rule=rule)
    assert not result.reached and result.searches == 3
    assert result.time_s == pytest.approx(16 * 4e-9 + 3 * (lock.band_search_s(250e6) + 4e-9))


def test_slow_acquisition_times_out():
    # Half the pump current still locks, but not within a 200-cycle time-out
    params = copy.deepcopy(load(TT))
    params["lock"][18]["icp_a"] *= 0.5
    taken, locked, _ = lock.attempt(params, 18, 2, 0.5, lock.Retry(1024, 3, 3))
    assert locked and 200 < taken < 1024
    taken, locked, _ = lock.attempt(params, 18, 2, 0.5, lock.Retry(200, 3, 3))
    assert not locked and taken == 200


@pytest.mark.parametrize("ratio", RATIOS)
def test_healthy_acquisition_never_runs_away(ratio):
    # The rule counts whole edges, so it can read a cycle more than the ring gained
    result = lock.lock_time(load(TT), ratio)
    assert result.reached and result.searches == 1
    assert 0.0 < result.regained < lock.retry_rule().runaway_cycles - 1
