# ============================================================================
# test_plots.py : plots from small CSV cases
# ============================================================================

import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "plots.py"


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
# Bad cases
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind, case, message", [
    ("tuning", "tuning_garbled.csv", "line 3: f_ghz '4.6x' is not a number"),
    ("lock", "lock_garbled.csv", "line 3: 2 fields, expected 3"),
    ("lock", "lock_header.csv", "line 1: header is time,vctl,phase"),
    ("lock", "no_such_file.csv", "cannot read"),
    ("tuning", "wrdata_empty.txt", "is empty"),
    ("tuning", "lock_small.csv", "line 1: header is time_ns"),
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
