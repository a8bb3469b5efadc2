# ============================================================================
# test_plots.py : plots from small CSV cases
# ============================================================================

import importlib.util
import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "plots.py"

_spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def run_plots(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ---------------------------------------------------------------------------
# Good cases
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind, case, size", [
    ("tuning", "tuning_fine.csv", (800, 700)),
    ("lock", "lock_small.csv", (800, 500)),
])
def test_draws(tmp_path, kind, case, size):
    out = tmp_path / f"{kind}.png"
    result = run_plots(kind, CASES / case, out, "unit test, tt, schematic")
    assert result.returncode == 0, result.stderr
    assert png_size(out) == size


def test_title_optional(tmp_path):
    out = tmp_path / "lock.png"
    result = run_plots("lock", CASES / "lock_small.csv", out)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 0


# ---------------------------------------------------------------------------
# Tuning slope
# ---------------------------------------------------------------------------
# f = f0 - k x + c x^2 with x = vctl - 0.30, so Kvco = k - 2 c x
def parabola(f0, k, c, count=11, step=0.025):
    return [(0.30 + step * index, f0 - k * step * index + c * (step * index) ** 2)
            for index in range(count)]


def test_kvco_parabola():
    points = parabola(6.0, 12.0, 8.0)
    expected = [12.0 - 16.0 * (vctl - 0.30) for vctl, _ in points]
    assert plots.kvco(points) == pytest.approx(expected, rel=1e-9)


def test_kvco_uneven():
    points = [(0.30, 6.0), (0.31, 6.0 - 0.12 + 0.0008), (0.40, 6.0 - 1.2 + 0.08), (0.55, 6.0 - 3.0 + 0.5)]
    expected = [12.0 - 16.0 * (vctl - 0.30) for vctl, _ in points]
    assert plots.kvco(points) == pytest.approx(expected, rel=1e-9)


def test_kvco_rising_reads_negative():
    points = [(vctl, 10.0 - f) for vctl, f in parabola(6.0, 12.0, 8.0)]
    assert plots.kvco(points)[0] == pytest.approx(-12.0)
    assert plots.kvco(points)[-1] == pytest.approx(-8.0)


def test_kvco_two_points_secant():
    assert plots.kvco([(0.30, 5.0), (0.55, 4.0)]) == pytest.approx([4.0, 4.0])


def test_slope_ends_known():
    low, bottom, high, top = plots.slope_ends({0: parabola(6.0, 12.0, 8.0)})[0]
    assert (low, high) == pytest.approx((0.30, 0.55))
    assert (bottom, top) == pytest.approx((12.0, 8.0))


@pytest.mark.parametrize("first, second, worst", [((12.0, 8.0), (10.0, 16.0), 1), ((10.0, 16.0), (12.0, 8.0), 0)])
def test_largest_change_either_order(first, second, worst):
    bands = {0: parabola(6.0, *first), 1: parabola(5.0, *second)}
    assert plots.largest_change(plots.slope_ends(bands)) == worst


def test_largest_change_counts_a_turn():
    bands = {0: parabola(6.0, 12.0, 8.0), 1: parabola(5.0, 6.0, 36.0)}
    assert plots.slope_ends(bands)[1][3] == pytest.approx(-12.0)
    assert plots.largest_change(plots.slope_ends(bands)) == 1


def test_report_names_turning_band():
    bands = {0: parabola(6.0, 12.0, 8.0), 1: parabola(5.0, 2.0, 8.0)}
    lines = plots.slope_report(bands).splitlines()
    assert lines[1].split() == ["0", "0.3000", "12.000", "0.5500", "8.000", "1.500"]
    assert lines[2].split() == ["1", "0.3000", "2.000", "0.5500", "-2.000", "-"]
    assert lines[3] == "band 1: f does not fall at vctl 0.4500, 0.4750, 0.5000, 0.5250, 0.5500 V"
    assert lines[4] == "largest change: band 1, 2.000 GHz/V at 0.3000 V and -2.000 GHz/V at 0.5500 V"


def test_tuning_prints_slopes(tmp_path):
    out = tmp_path / "tuning.png"
    result = run_plots("tuning", CASES / "tuning_fine.csv", out)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["0", "0.3000", "12.000", "0.5500", "8.000", "1.500"]
    assert lines[6].split() == ["5", "0.3000", "7.000", "0.5500", "2.800", "2.500"]
    assert lines[-1] == "largest change: band 5, 7.000 GHz/V at 0.3000 V and 2.800 GHz/V at 0.5500 V"


# ---------------------------------------------------------------------------
# Bad cases
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind, case, message", [
    ("tuning", "tuning_garbled.csv", "line 3: f_ghz '4.6x' is not a number"),
    ("lock", "lock_garbled.csv", "line 3: 2 fields, expected 3"),
    ("lock", "lock_header.csv", "line 1: header is time,vctl,phase"),
    ("lock", "no_such_file.csv", "cannot read"),
    ("tuning", "wrdata_empty.txt", "is empty"),
    ("tuning", "lock_small.csv", "line 1: header is time_ns"),
    ("tuning", "tuning_small.csv", "no rows for band 3, 4, 5, 6, 7"),
    ("tuning", "tuning_single.csv", "band 6 has one point"),
    ("tuning", "tuning_repeated.csv", "band 2 has two points at vctl 0.35 V"),
])
def test_fails(tmp_path, kind, case, message):
    out = tmp_path / "bad.png"
    result = run_plots(kind, CASES / case, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_usage():
    result = run_plots("bode", CASES / "lock_small.csv", "out.png")
    assert result.returncode == 2
    assert "Usage" in result.stderr
