#!/usr/bin/env python3
# ============================================================================
# plots.py : tuning, lock transient and phase noise plots
# ============================================================================
"""Usage: plots.py tuning|lock|noise CSV PNG [RUN]"""

import csv
import io
import math
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

TUNING_HEADER = ["band", "vctl_v", "f_ghz"]
LOCK_HEADER = ["time_ns", "vctl_v", "phase_error_ps"]
NOISE_SOURCES = ["oscillator", "reference", "divider", "pump", "resistor"]
NOISE_HEADER = ["offset_hz", *(f"{source}_dbc_hz" for source in NOISE_SOURCES), "total_dbc_hz"]
NOISE_SIZE_IN = (6.0, 4.0)
F_LOW_GHZ = 3.0
F_HIGH_GHZ = 4.5
SIZE_IN = (8.0, 5.0)
TUNING_SIZE_IN = (8.0, 7.0)
BANDS = range(8)
DPI = 100


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# CSV reading
# ---------------------------------------------------------------------------
def number(path, line, name, text, allow_empty=False):
    text = text.strip()
    if text == "" and allow_empty:
        return math.nan
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path} line {line}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path} line {line}: {name} '{text}' is not finite")
    return value


def read_rows(path, header):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise PlotError(f"{path} is empty")
    found = [field.strip() for field in lines[0]]
    if found != header:
        raise PlotError(f"{path} line 1: header is {','.join(found)}, expected {','.join(header)}")
    rows = []
    for line, fields in enumerate(lines[1:], start=2):
        if not fields or all(field.strip() == "" for field in fields):
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path} line {line}: {len(fields)} fields, expected {len(header)}")
        rows.append((line, fields))
    if not rows:
        raise PlotError(f"{path} holds no data rows")
    return rows


def read_tuning(path):
    bands = {}
    for line, (band, vctl, frequency) in read_rows(path, TUNING_HEADER):
        code = number(path, line, "band", band)
        if code != int(code) or not 0 <= code <= 7:
            raise PlotError(f"{path} line {line}: band '{band.strip()}' is not a code from 0 to 7")
        bands.setdefault(int(code), []).append(
            (number(path, line, "vctl_v", vctl), number(path, line, "f_ghz", frequency)))
    missing = [str(band) for band in BANDS if band not in bands]
    if missing:
        raise PlotError(f"{path}: no rows for band {', '.join(missing)}")
    for band, points in bands.items():
        points.sort()
        if len(points) < 2:
            raise PlotError(f"{path}: band {band} has one point, a curve needs two")
        for first, second in zip(points, points[1:]):
            if second[0] == first[0]:
                raise PlotError(f"{path}: band {band} has two points at vctl {first[0]:g} V")
    return dict(sorted(bands.items()))


def read_lock(path):
    times, vctl, phase = [], [], []
    previous = -math.inf
    for line, (time, control, error) in read_rows(path, LOCK_HEADER):
        time = number(path, line, "time_ns", time)
        if time < previous:
            raise PlotError(f"{path} line {line}: time_ns steps back")
        previous = time
        times.append(time)
        vctl.append(number(path, line, "vctl_v", control))
        phase.append(number(path, line, "phase_error_ps", error, allow_empty=True))
    if all(math.isnan(value) for value in phase):
        raise PlotError(f"{path}: no row holds a phase error")
    return times, vctl, phase


def read_noise(path):
    columns = {name: [] for name in NOISE_HEADER}
    for line, fields in read_rows(path, NOISE_HEADER):
        for name, text in zip(NOISE_HEADER, fields):
            columns[name].append(number(path, line, name, text))
    offsets = columns["offset_hz"]
    if any(offset <= 0.0 for offset in offsets):
        raise PlotError(f"{path}: offset_hz must be above zero")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise PlotError(f"{path}: offset_hz does not rise")
    return columns


# ---------------------------------------------------------------------------
# Tuning slope
# ---------------------------------------------------------------------------
# Kvco (GHz/V) at every point of a band, as -df/dvctl, so a falling curve
# reads positive. Three or more points take the second-order difference of
# numpy.gradient, which is exact for a parabola at the ends too; two points
# give their secant at both.
def kvco(points):
    vctl = numpy.array([p[0] for p in points])
    frequency = numpy.array([p[1] for p in points])
    order = 2 if len(points) > 2 else 1
    return [-value for value in numpy.gradient(frequency, vctl, edge_order=order)]


# Kvco at the bottom and top of each band's window, and the band whose two
# differ most in GHz/V. The ratio of the two is given only where both are
# above zero, because a curve that turns back has no meaningful ratio.
def slope_ends(bands):
    ends = {}
    for band, points in bands.items():
        slopes = kvco(points)
        ends[band] = (points[0][0], slopes[0], points[-1][0], slopes[-1])
    return ends


def largest_change(ends):
    return max(ends, key=lambda band: abs(ends[band][1] - ends[band][3]))


def ratio_text(bottom, top):
    return f"{max(bottom, top) / min(bottom, top):.3f}" if min(bottom, top) > 0 else "-"


def slope_report(bands):
    ends = slope_ends(bands)
    lines = ["band  vctl_v  kvco_ghz_v  vctl_v  kvco_ghz_v  ratio"]
    for band, (low, bottom, high, top) in ends.items():
        lines.append(f"{band:>4}  {low:6.4f}  {bottom:10.3f}  {high:6.4f}  {top:10.3f}  {ratio_text(bottom, top):>5}")
    for band, points in bands.items():
        turns = [vctl for (vctl, _), slope in zip(points, kvco(points)) if slope <= 0]
        if turns:
            lines.append(f"band {band}: f does not fall at vctl {', '.join(f'{vctl:.4f}' for vctl in turns)} V")
    worst = largest_change(ends)
    low, bottom, high, top = ends[worst]
    lines.append(f"largest change: band {worst}, {bottom:.3f} GHz/V at {low:.4f} V"
                 f" and {top:.3f} GHz/V at {high:.4f} V")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def titled(text, run):
    return f"{text}, {run}" if run else text


# The committed plot is kept on a 256-colour palette, under a third of the
# size of matplotlib's RGBA file
def save_small(figure, png_path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(png_path, optimize=True)


def plot_tuning(csv_path, png_path, run=""):
    bands = read_tuning(csv_path)
    report = slope_report(bands)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=TUNING_SIZE_IN, dpi=DPI,
                                          height_ratios=(3, 2))
    for band, points in bands.items():
        vctl = [p[0] for p in points]
        line, = upper.plot(vctl, [p[1] for p in points], marker=".", label=f"band {band}")
        lower.plot(vctl, kvco(points), marker=".", color=line.get_color())
    for limit in (F_LOW_GHZ, F_HIGH_GHZ):
        upper.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    upper.set_ylabel("f (GHz)")
    upper.set_title(titled("Tuning curves", run), fontsize="medium")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize="small", ncol=2)
    lower.set_ylabel("Kvco = -df/dvctl (GHz/V)")
    lower.set_xlabel("vctl (V)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    try:
        save_small(figure, png_path)
    finally:
        plt.close(figure)
    print(report)


def plot_lock(csv_path, png_path, run=""):
    times, vctl, phase = read_lock(csv_path)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    upper.plot(times, vctl, linewidth=0.8)
    upper.set_ylabel("vctl (V)")
    upper.set_title(titled("Lock transient", run))
    upper.grid(True, alpha=0.3)

    # Phase error exists only on reference edges, so gaps are skipped, not joined
    defined = [(t, p) for t, p in zip(times, phase) if not math.isnan(p)]
    lower.plot([d[0] for d in defined], [d[1] for d in defined], marker=".", linewidth=0.8)
    lower.axhline(0.0, color="black", linewidth=0.5)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=DPI)
    plt.close(figure)


def plot_noise(csv_path, png_path, run=""):
    columns = read_noise(csv_path)
    offsets = columns["offset_hz"]
    figure, axes = plt.subplots(figsize=NOISE_SIZE_IN, dpi=DPI)
    for source in NOISE_SOURCES:
        axes.semilogx(offsets, columns[f"{source}_dbc_hz"], linewidth=0.9, label=source)
    axes.semilogx(offsets, columns["total_dbc_hz"], color="black", linewidth=1.4, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(titled("Phase noise by source, estimate", run), fontsize="medium")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(png_path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
PLOTS = {"tuning": plot_tuning, "lock": plot_lock, "noise": plot_noise}


def main(argv):
    if len(argv) not in (3, 4) or argv[0] not in PLOTS:
        print(__doc__, file=sys.stderr)
        return 2
    kind, csv_path, png_path = argv[:3]
    run = argv[3] if len(argv) == 4 else ""
    try:
        PLOTS[kind](csv_path, png_path, run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plots: cannot write {png_path}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
