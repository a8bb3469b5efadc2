#!/usr/bin/env python3
# ============================================================================
# plant_file.py : logic bench plant parameters from a model run
# ============================================================================

import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.lock import bias_wait_s              # noqa: E402
from model.loop import ModelError               # noqa: E402
from model.params import ParameterError, complete_tuning, load   # noqa: E402

GENERATOR = "make plant (model bench through signoff sim, then tb/logic/plant_file.py)"


def dump(value, depth=0):
    """JSON with objects opened up and each list of numbers on one line."""
    pad = "  " * (depth + 1)
    if isinstance(value, dict) and value:
        items = [f"{pad}{json.dumps(key)}: {dump(entry, depth + 1)}" for key, entry in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + "  " * depth + "}"
    if isinstance(value, list) and any(isinstance(entry, (dict, list)) for entry in value):
        items = [pad + dump(entry, depth + 1) for entry in value]
        return "[\n" + ",\n".join(items) + "\n" + "  " * depth + "]"
    return json.dumps(value)


def stamp(source, target, corner, revision):
    """Copy a model run's params.json with its generator and run named."""
    source = Path(source)
    if not revision:
        raise ParameterError("no revision to name the run")
    data = load(source)
    if data["corner"] != corner:
        raise ParameterError(f"{source} is for corner {data['corner']}, not {corner}")
    if not complete_tuning(data):
        raise ParameterError(f"{source} lacks tuning points that the plant reads; "
                             "run the model bench with QUAVEL_TUNING_FULL=1, as make plant does")

    # The plant's ring runs off frequency until the bias settles, so the run
    # must hold that time, and within the sequencer's bias count
    bias_wait_s(data)

    text = json.loads(source.read_text())
    finished = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc)
    stamped = {
        "generator": GENERATOR,
        "run": f"model bench, {corner}, schematic netlist, revision {revision}, "
               f"finished {finished:%Y-%m-%d %H:%M} UTC",
    }
    stamped.update({key: value for key, value in text.items() if key not in stamped})
    Path(target).write_text(dump(stamped) + "\n")
    load(target)


def main(argv):
    if len(argv) != 5:
        print("usage: plant_file.py RUN_PARAMS_JSON TARGET_JSON CORNER REVISION", file=sys.stderr)
        return 2
    try:
        stamp(argv[1], argv[2], argv[3], argv[4])
    except (ParameterError, ModelError) as error:
        print(f"plant_file: {error}", file=sys.stderr)
        return 1
    print(f"plant_file: {argv[2]} from {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
