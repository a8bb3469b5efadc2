#!/usr/bin/env python3
# ============================================================================
# plant_file.py : logic bench plant parameters from a model run
# ============================================================================

import datetime
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.params import ParameterError, load   # noqa: E402

GENERATOR = "make plant (model bench through signoff sim, then tb/logic/plant_file.py)"


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ParameterError(f"no git commit to name the run: {error}") from None
    revision = done.stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if changed.returncode != 0 or changed.stdout.strip():
        revision += " with uncommitted changes"
    return revision


def stamp(source, target, corner, revision):
    """Copy a model run's params.json with its generator and run named."""
    source = Path(source)
    data = load(source)
    if data["corner"] != corner:
        raise ParameterError(f"{source} is for corner {data['corner']}, not {corner}")
    text = json.loads(source.read_text())
    finished = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc)
    stamped = {
        "generator": GENERATOR,
        "run": f"model bench, {corner}, schematic netlist, commit {revision}, "
               f"finished {finished:%Y-%m-%d %H:%M} UTC",
    }
    stamped.update({key: value for key, value in text.items() if key not in stamped})
    Path(target).write_text(json.dumps(stamped, indent=2) + "\n")
    load(target)


def main(argv):
    if len(argv) != 4:
        print("usage: plant_file.py RUN_PARAMS_JSON TARGET_JSON CORNER", file=sys.stderr)
        return 2
    try:
        stamp(argv[1], argv[2], argv[3], commit())
    except ParameterError as error:
        print(f"plant_file: {error}", file=sys.stderr)
        return 1
    print(f"plant_file: {argv[2]} from {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
