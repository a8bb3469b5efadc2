#!/usr/bin/env python3
# ============================================================================
# run.py : logic bench, cocotb scenarios and reset test
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl"
TOP = "pll_ctrl"
RELOCK_FIGURES = ("relock_rise_1pct_us", "relock_rise_2p6pct_us")


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------
def declared_scenarios(path):
    text = path.read_text()
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", text)


def read_results(path, expected):
    """Failure message (empty when passed) of each scenario in cocotb's xUnit file."""
    if not path.is_file():
        raise BenchError(f"cocotb wrote no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is not XML: {error}") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name", "")
        if case.find("skipped") is not None:
            raise BenchError(f"scenario {name} was skipped")
        miss = case.find("failure")
        if miss is None:
            miss = case.find("error")
        outcomes[name] = "" if miss is None else (miss.get("message") or "failed")
    missing = [name for name in expected if name not in outcomes]
    if missing:
        raise BenchError(f"scenarios without a result (simulator crash?): {', '.join(missing)}")
    return outcomes


def run_scenarios(folder):
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(ROOT), str(HERE)]
    expected = declared_scenarios(HERE / "test_pll_ctrl.py")
    if not expected:
        raise BenchError("test_pll_ctrl.py declares no scenario")

    build = folder / "cocotb"
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    log = build / "cocotb.log"
    figures = build / "figures.txt"
    figures.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL / "pll_ctrl.sv"], includes=[RTL], hdl_toplevel=TOP,
                     build_dir=build, timescale=("1ps", "1ps"), always=True, log_file=log)
        runner.test(hdl_toplevel=TOP, test_module="test_pll_ctrl", build_dir=build,
                    test_dir=build, results_xml=str(results), log_file=log,
                    extra_env={"LOGIC_FIGURES": str(figures)})
    except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        tail = log.read_text().splitlines()[-40:] if log.is_file() else []
        raise BenchError("cocotb run failed: {}\n{}".format(error, "\n".join(tail))) from None
    outcomes = read_results(results, expected)
    for line in log.read_text().splitlines():
        if "INFO" in line and "cocotb.pll_ctrl" in line:
            print("note: " + line.split("cocotb.pll_ctrl", 1)[1].strip().replace(" = ", "="))
    for name in expected:
        print(f"scenario {name:24s} {'FAIL ' + outcomes[name] if outcomes[name] else 'pass'}")
    return sum(bool(outcomes[name]) for name in expected), len(expected), read_figures(figures)


def read_figures(path):
    """Figures the scenarios wrote, one 'name value' a line; none at all is an empty file."""
    figures = {}
    if not path.is_file():
        return figures
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 2 or not re.fullmatch(r"\w+", fields[0]):
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: '{line}' is not a name and a number") from None
        if fields[0] in figures:
            raise BenchError(f"{path}:{number}: {fields[0]} written twice")
        figures[fields[0]] = value
    return figures


def relock_time(figures):
    """Worse relock time of the runaway scenarios, or None when one of them wrote none."""
    missing = [name for name in RELOCK_FIGURES if name not in figures]
    if missing:
        print(f"note: relock_us not printed, since no scenario wrote {', '.join(missing)}")
        return None
    return max(figures[name] for name in RELOCK_FIGURES)


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------
def run_reset_test(folder):
    image = folder / "reset_test.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(RTL), "-s", "reset_test", "-o", str(image),
                       str(HERE / "reset_test.sv"), str(RTL / "pll_ctrl.sv")]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=300)
    for line in run.stdout.splitlines():
        if not line.startswith("reset_unknowns"):
            print(f"reset test: {line}")
    if run.returncode != 0:
        raise BenchError(f"reset test exited with {run.returncode}:\n{run.stderr}")
    values = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if len(values) != 1:
        raise BenchError("reset test printed no single reset_unknowns line")
    return int(values[0])


def main():
    try:
        check_tools()
        folder = work_folder()
        unknowns = run_reset_test(folder)
        failures, scenarios, figures = run_scenarios(folder)
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    relock = relock_time(figures)
    regained = [value for name, value in figures.items() if name.startswith("regain_")]
    print(f"failures = {failures}")
    print(f"scenarios = {scenarios}")
    print(f"reset_unknowns = {unknowns}")
    if relock is not None:
        print(f"relock_us = {relock:.3f}")
    if regained:
        print(f"acquire_regain_cycles = {max(regained):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
