# ============================================================================
# test_margins.py : wire-load and crossing tables
# ============================================================================

import pytest

from scripts import margins

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"

[[spec]]
name   = "range_high"
figure = "vco.f_high_ghz"
min    = 4.5
unit   = "GHz"

[[spec]]
name   = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min    = 2.5
max    = 8
unit   = "MHz"

[[spec]]
name    = "power"
figure  = "power.power_mw"
max     = 20
corners = ["tt"]
"""


@pytest.fixture
def rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return margins.read_limits(path)


def values_file(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------
def test_margin_lone_limits(rows):
    assert margins.margin(rows["range_high"], 7.0) == pytest.approx(2.5)
    assert margins.margin(rows["power"], 12.0) == pytest.approx(8.0)
    assert margins.margin(rows["power"], 24.0) == pytest.approx(-4.0)


def test_margin_two_limits_nearer_side(rows):
    assert margins.margin(rows["loop_bandwidth"], 7.4) == pytest.approx(0.6)
    assert margins.margin(rows["loop_bandwidth"], 3.0) == pytest.approx(0.5)


def test_pairs_follow_row_corners(rows):
    assert margins.wire_pairs(rows, ["vco", "power"]) == [("vco", "tt"), ("vco", "ss"), ("power", "tt")]


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
def test_values_keyed_by_base_corner(tmp_path):
    path = values_file(tmp_path, "v.csv", ["range_high,tt cwire=3e-16,7.2,GHz,schematic",
                                           "range_high,ss,5.1,GHz,schematic"])
    assert margins.read_values(path) == {("range_high", "tt"): 7.2, ("range_high", "ss"): 5.1}


def test_values_garbled(tmp_path):
    path = values_file(tmp_path, "v.csv", ["range_high,tt,seven,GHz,schematic"])
    with pytest.raises(ValueError):
        margins.read_values(path)


def test_values_not_a_table(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("this is not a table\n")
    with pytest.raises(ValueError):
        margins.read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        margins.read_values(tmp_path / "none.csv")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def test_wire_table_change_and_miss(rows):
    single = {("loop_bandwidth", "tt"): 7.0, ("loop_bandwidth", "ss"): 5.0}
    doubled = {("loop_bandwidth", "tt"): 8.4, ("loop_bandwidth", "ss"): 4.5}
    table = margins.wire_table(rows, single, doubled, ["model"], {})
    lines = {line.split(" | ")[1]: line for line in table.splitlines() if line.startswith("| loop_bandwidth")}
    assert "missed at 2x" in lines["tt"]
    assert "-0.5" in lines["ss"]


def test_wire_table_names_unbuilt_and_skipped(rows):
    table = margins.wire_table(rows, {}, {}, ["vco"], {"power": "no wire load"})
    assert "| loop_bandwidth | |" in table and "bench not built" in table
    assert "no wire load" in table


def test_crossing_figures_and_failure(tmp_path, rows):
    ran = tmp_path / "ran.log"
    ran.write_text("f_high_ghz = 4.2\nreach_ghz = 9.0\n")
    failed = tmp_path / "failed.log"
    failed.write_text("settle_step_ns = 6.5\nbench failed: hold: error still above 0.005 V\n")
    table = margins.crossing_table(rows, [("vco", "slow_cold", ran), ("hold", "fast_hot_low", failed)])
    assert "ran, range_high missed" in table and "f_high_ghz 4.2" in table
    assert "failed: hold: error still above 0.005 V" in table and "settle_step_ns 6.5" in table


def test_crossing_log_without_figures(tmp_path, rows):
    empty = tmp_path / "empty.log"
    empty.write_text("nothing here\n")
    with pytest.raises(ValueError):
        margins.crossing_table(rows, [("vco", "slow_cold", empty)])


def test_crossing_log_garbled_figure(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text("f_high_ghz = 4.2.1\n")
    with pytest.raises(ValueError):
        margins.read_command_figures(garbled)


# ---------------------------------------------------------------------------
# Project rows from the configuration
# ---------------------------------------------------------------------------
PROJECT = """
include = "limits.toml"

[[spec]]
name   = "window_late"
figure = "detector.window_late_ps"
min    = 30
max    = 100
unit   = "ps"
"""


def test_project_rows_take_the_limit_corners(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "quavel.toml"
    config.write_text(PROJECT)
    rows = margins.read_limits(limits, [config])
    assert rows["window_late"]["bench"] == "detector"
    assert rows["window_late"]["corners"] == margins.read_limits(limits)["range_high"]["corners"]
    assert ("detector", "ss") in margins.wire_pairs(rows, ["detector"])


def test_project_row_defined_twice_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "quavel.toml"
    config.write_text(PROJECT + PROJECT.split("\n", 2)[2])
    with pytest.raises(ValueError, match="defined twice"):
        margins.read_limits(limits, [config])
