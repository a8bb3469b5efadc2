# ============================================================================
# margins.py : wire-load and crossing tables from bench results
# ============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

# Figures quoted for the block benches, as patterns of their names
BLOCK_FIGURES = {
    "divider": [r"reach_ghz", r"d2s_slow_ok", r"divider_ok_m\d+", r"chain_delay_ps"],
    "pfdcp":   [r"reset_pulse_ps", r"icp_mismatch_pct", r"zero_charge_offset_ps", r"win_\w+",
                r"iref_cp_ua", r"vmid_v"],
    "clkbuf":  [r"duty_(mid|min|max|step)\w*_pct", r"det_\w+", r"power_mw"],
    "hold":    [r"settle_\w+_ns", r"error_\w+_mv", r"leakage_na"],
}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def read_limits(path, extra=()):
    """Rows of the locked limits file, and the project's own rows of each
    extra configuration at the limits file's corners."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise ValueError(f"{path}: no corners")
    rows = {}
    specs = [(path, spec) for spec in data.get("spec", [])]
    for other in extra:
        with open(other, "rb") as handle:
            specs += [(other, spec) for spec in tomllib.load(handle).get("spec", [])]
    for source, spec in specs:
        for key in ("name", "figure"):
            if key not in spec:
                raise ValueError(f"{source}: a row has no {key}")
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"{source}: row {spec['name']} has no limit")
        if spec["name"] in rows:
            raise ValueError(f"{source}: row {spec['name']} is defined twice")
        rows[spec["name"]] = {
            "figure":  spec["figure"],
            "bench":   spec["figure"].split(".")[0],
            "min":     spec.get("min"),
            "max":     spec.get("max"),
            "unit":    spec.get("unit", ""),
            "corners": spec.get("corners", corners),
            "stretch": spec.get("stretch", False),
        }
    return rows


def read_values(path):
    """Row values of a signoff values.csv, keyed by row and base corner."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table (header {reader.fieldnames})")
        for number, record in enumerate(reader, start=2):
            where = (record["where"] or "").split()
            if not record["row"] or not where:
                raise ValueError(f"{path} line {number}: row or corner missing")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path} line {number}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: '{record['value']}' is not finite")
            values[(record["row"], where[0])] = value
    return values


def read_command_figures(path):
    """Figures a command bench printed as 'name = value', or the reason it failed."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no command log {path}")
    figures = {}
    failure = None
    for line in path.read_text().splitlines():
        match = re.match(r"^bench failed: (.*)$", line)
        if match:
            failure = match.group(1).strip()
            continue
        match = re.match(r"^([A-Za-z_][\w.]*) = (\S+)$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: figure {match.group(1)} is not a number: {match.group(2)}") from None
    if failure is None and not figures:
        raise ValueError(f"{path}: no figure and no failure")
    return figures, failure


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------
def margin(row, value):
    """Distance to the nearer limit, negative when the row is missed."""
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    return min(distances)


def wire_pairs(rows, benches):
    """Bench and corner pairs that the rows bind, for benches with wire loads."""
    pairs = []
    for row in rows.values():
        if row["bench"] not in benches:
            continue
        for corner in row["corners"]:
            if (row["bench"], corner) not in pairs:
                pairs.append((row["bench"], corner))
    return pairs


def wire_table(rows, single, doubled, benches, skipped):
    lines = ["| Row | Corner | Limit | 1x | Margin | 2x | Margin | Change |",
             "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        limit = " to ".join(
            text for text in (f"at least {row['min']:g}" if row["min"] is not None else "",
                              f"at most {row['max']:g}" if row["max"] is not None else "") if text)
        if row["bench"] in skipped:
            lines.append(f"| {name} | | {limit} {row['unit']} | | | | | {skipped[row['bench']]} |")
            continue
        if row["bench"] not in benches:
            lines.append(f"| {name} | | {limit} {row['unit']} | | | | | bench not built |")
            continue
        for corner in row["corners"]:
            key = (name, corner)
            cells = []
            for table in (single, doubled):
                if key in table:
                    cells += [f"{table[key]:.4g}", f"{margin(row, table[key]):.4g}"]
                else:
                    cells += ["no figure", ""]
            if key in single and key in doubled:
                change = margin(row, doubled[key]) - margin(row, single[key])
                status = "missed at 2x" if margin(row, doubled[key]) < 0 else f"{change:+.3g}"
            else:
                status = "incomplete"
            lines.append(f"| {name} | {corner} | {limit} {row['unit']} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def crossing_table(rows, logs):
    """logs: list of (bench, crossing, path to command.log)."""
    lines = ["| Bench | Crossing | Result | Figures |", "|---|---|---|---|"]
    for bench, crossing, path in logs:
        figures, failure = read_command_figures(path)
        wanted = [row["figure"].split(".", 1)[1] for row in rows.values() if row["bench"] == bench]
        patterns = BLOCK_FIGURES.get(bench, [])
        shown = ", ".join(f"{name} {value:.4g}" for name, value in figures.items()
                          if name in wanted or any(re.fullmatch(pattern, name) for pattern in patterns))
        result = f"failed: {failure}" if failure else "ran"
        misses = [f"{name} missed" for name, row in rows.items()
                  if row["bench"] == bench and row["figure"].split(".", 1)[1] in figures
                  and margin(row, figures[row["figure"].split(".", 1)[1]]) < 0]
        if misses and not failure:
            result = "ran, " + ", ".join(misses)
        lines.append(f"| {bench} | {crossing} | {result} | {shown} |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="wire-load and crossing tables")
    sub = parser.add_subparsers(dest="mode", required=True)
    pairs = sub.add_parser("pairs")
    pairs.add_argument("--limits", required=True)
    pairs.add_argument("--rows", nargs="*", default=[], help="configurations with project rows")
    pairs.add_argument("--benches", nargs="+", required=True)
    wires = sub.add_parser("wires")
    wires.add_argument("--limits", required=True)
    wires.add_argument("--rows", nargs="*", default=[], help="configurations with project rows")
    wires.add_argument("--single", required=True)
    wires.add_argument("--doubled", nargs="+", required=True)
    wires.add_argument("--benches", nargs="+", required=True)
    wires.add_argument("--skip", nargs="*", default=[], help="BENCH=reason")
    crossings = sub.add_parser("crossings")
    crossings.add_argument("--limits", required=True)
    crossings.add_argument("--rows", nargs="*", default=[], help="configurations with project rows")
    crossings.add_argument("--log", nargs="+", required=True, help="BENCH:CROSSING:PATH")
    args = parser.parse_args(argv)

    rows = read_limits(args.limits, args.rows)
    if args.mode == "pairs":
        for bench, corner in wire_pairs(rows, args.benches):
            print(bench, corner)
    elif args.mode == "wires":
        doubled = {}
        for path in args.doubled:
            doubled.update(read_values(path))
        skipped = dict(item.split("=", 1) for item in args.skip)
        print(wire_table(rows, read_values(args.single), doubled, args.benches, skipped))
    else:
        logs = []
        for item in args.log:
            parts = item.split(":", 2)
            if len(parts) != 3:
                raise ValueError(f"log '{item}' is not BENCH:CROSSING:PATH")
            logs.append(tuple(parts))
        print(crossing_table(rows, logs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
