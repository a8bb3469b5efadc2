# ============================================================================
# report.py : loop figures of one corner parameter file
# ============================================================================
"""Usage: python3 -m model.report PARAMS.json [--plot-data FILE.csv]"""

import argparse
import csv
import math
import sys

import numpy as np

from model import lock, noise
from model.loop import ModelError, bandwidth_and_margin, impedance, loop_of
from model.params import RATIOS, ParameterError, load, need

BANDWIDTH_LIMITS_MHZ = (2.5, 8.0)
PLOT_HEADER = ["offset_hz", *(f"{name}_dbc_hz" for name in noise.SOURCES), "total_dbc_hz"]


# ---------------------------------------------------------------------------
# Worst picks
# ---------------------------------------------------------------------------
def largest(values):
    """Key of the largest value, the first one on a tie."""
    if not values:
        raise ModelError("no values to pick from")
    return max(values, key=lambda key: values[key])


def smallest(values):
    if not values:
        raise ModelError("no values to pick from")
    return min(values, key=lambda key: values[key])


def nearest_limit(low_mhz, high_mhz, limits=BANDWIDTH_LIMITS_MHZ):
    """Of the lowest and highest bandwidth, the one with less room to its limit.

    Room is a ratio, so 3.0 MHz against 2.5 weighs like 6.67 against 8."""
    room_low = math.log(low_mhz / limits[0])
    room_high = math.log(limits[1] / high_mhz)
    return low_mhz if room_low <= room_high else high_mhz


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def dynamics(params):
    bandwidths, margins = {}, {}
    for ratio in RATIOS:
        crossover, margin = bandwidth_and_margin(loop_of(params, ratio))
        bandwidths[ratio] = crossover / 1e6
        margins[ratio] = margin
    return bandwidths, margins


def spur_dbc(params, ratio):
    """Reference spur from the pump's ripple through Z at fref, narrowband FM."""
    ripple = need(params, "pump")["ripple_a"]
    loop = loop_of(params, ratio)
    volts = ripple * abs(impedance(loop, 2j * math.pi * loop.fref_hz))
    sideband = abs(loop.kvco_hz_per_v) * volts / (2.0 * loop.fref_hz)
    return 20.0 * math.log10(sideband) if sideband > 0.0 else -math.inf


def figures(params):
    for name in ("oscillator", "pump", "divider", "reference", "startup"):
        need(params, name)
    lines = []

    def put(name, value):
        lines.append((name, value))

    # Loop dynamics
    bandwidths, margins = dynamics(params)
    low = bandwidths[smallest(bandwidths)]
    high = bandwidths[largest(bandwidths)]
    put("bandwidth_mhz", nearest_limit(low, high))
    put("bandwidth_min_mhz", low)
    put("bandwidth_max_mhz", high)
    put("phase_margin_deg", margins[smallest(margins)])
    for ratio in RATIOS:
        put(f"bandwidth_n{ratio}_mhz", bandwidths[ratio])
        put(f"phase_margin_n{ratio}_deg", margins[ratio])

    # Jitter at N = 18, an estimate from simulated sensitivities and device noise
    total, shares, offsets, spectra = noise.jitter(params)
    put("jitter_ps", total * 1e12)
    for name in noise.SOURCES:
        put(f"jitter_{name}_ps", shares[name] * 1e12)
    for name in noise.SOURCES:
        put(f"jitter_share_{name}_pct", 100.0 * shares[name] ** 2 / total ** 2)
    at_1mhz = {name: float(np.interp(6.0, np.log10(offsets), noise.to_dbc(s_phi)))
               for name, s_phi in spectra.items()}
    for name in noise.SOURCES:
        put(f"phase_noise_1mhz_{name}_dbc_hz", at_1mhz[name])
    oscillator = need(params, "oscillator")
    put("oscillator_free_1mhz_dbc_hz", float(noise.to_dbc(noise.oscillator_free(oscillator, 1e6))))
    put("oscillator_flicker_corner_khz", noise.flicker_corner_hz(oscillator) / 1e3)

    # Lock time from start-up
    times = lock.lock_times(params)
    slowest = largest({ratio: result.time_s for ratio, result in times.items()})
    put("lock_time_us", times[slowest].time_s * 1e6)
    # A ratio that never locks is printed with the time of all its searches
    # and lock_reached 0
    for ratio in RATIOS:
        put(f"lock_time_n{ratio}_us", times[ratio].time_s * 1e6)
        put(f"lock_band_n{ratio}", times[ratio].band)
        put(f"lock_reached_n{ratio}", int(times[ratio].reached))
        put(f"lock_searches_n{ratio}", times[ratio].searches)
    put("lock_reached", int(all(result.reached for result in times.values())))
    put("acquire_regain_cycles", max(result.regained for result in times.values()))

    # Reference spur, a stretch figure
    spurs = {ratio: spur_dbc(params, ratio) for ratio in RATIOS}
    put("spur_dbc", spurs[largest(spurs)])
    return lines, times, (offsets, spectra)


def write_plot_data(path, offsets, spectra):
    total = sum(spectra.values())
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PLOT_HEADER)
        columns = [noise.to_dbc(spectra[name]) for name in noise.SOURCES] + [noise.to_dbc(total)]
        for index, offset in enumerate(offsets):
            writer.writerow([f"{offset:.6g}", *(f"{column[index]:.3f}" for column in columns)])


def show(name, value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} came out as {value}")
    return f"{value:.6g}"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.report", description="Loop figures of one corner.")
    parser.add_argument("params", help="corner parameter file (JSON)")
    parser.add_argument("--plot-data", metavar="FILE.csv", help="write phase noise by source at N = 18")
    args = parser.parse_args(argv)

    try:
        params = load(args.params)
        with np.errstate(divide="ignore"):
            lines, times, (offsets, spectra) = figures(params)
        shown = [f"{name} = {show(name, value)}" for name, value in lines]
        if args.plot_data:
            write_plot_data(args.plot_data, offsets, spectra)
    except (ParameterError, ModelError) as error:
        print(f"model: {args.params}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"model: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1

    print("\n".join(shown))
    return 0


if __name__ == "__main__":
    sys.exit(main())
