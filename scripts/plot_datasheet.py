#!/usr/bin/env python3
"""Draws the datasheet's plots from the signoff sim runs named in the datasheet.

matplotlib is not installed on the project's machine, so each plot is written as Magick Vector
Graphics and rendered to PNG by ImageMagick (magick).
"""
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def row_values(folder, row):
    """Values of one row from a run's spec/values.csv, keyed by the run's where column."""
    path = Path(folder) / "spec" / "values.csv"
    with path.open() as handle:
        found = {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row}
    if not found:
        raise ValueError(f"{path} has no row {row}")
    return found


def printed(log):
    """Every name = value line that a run log prints."""
    return {name: float(value) for name, value in FIGURE.findall(Path(log).read_text())}


def at_value(where, name):
    match = re.search(rf"{name}[=_](-?[\d.]+)", where)
    if not match:
        raise ValueError(f"no {name} in {where}")
    return float(match.group(1))


# drawing

def escape(text):
    return text.replace("\\", "\\\\").replace("'", "\\'")


class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.lines = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0,0 {width},{height}",
                      "font DejaVu-Sans"]

    def text(self, x, y, text, size=11, anchor="middle", colour="black", angle=0):
        self.lines += ["push graphic-context", f"fill {colour}", "stroke none", f"font-size {size}",
                       f"text-anchor {anchor}", f"translate {x:.1f},{y:.1f}", f"rotate {angle}",
                       f"text 0,0 '{escape(text)}'", "pop graphic-context"]

    def polyline(self, points, colour, width=2, dash=None):
        path = " ".join(f"{x:.1f},{y:.1f}" for x, y in points)
        self.lines += ["push graphic-context", f"stroke {colour}", f"stroke-width {width}", "fill none"]
        if dash:
            self.lines.append(f"stroke-dasharray {dash}")
        self.lines += [f"polyline {path}" if len(points) > 1 else "", "pop graphic-context"]

    def marker(self, x, y, colour):
        self.lines += ["push graphic-context", f"fill {colour}", "stroke none",
                       f"circle {x:.1f},{y:.1f} {x + 3.5:.1f},{y:.1f}", "pop graphic-context"]

    def box(self, left, top, right, bottom, colour, outline="none"):
        self.lines += ["push graphic-context", f"fill {colour}", f"stroke {outline}",
                       f"rectangle {left:.1f},{top:.1f} {right:.1f},{bottom:.1f}", "pop graphic-context"]

    def save(self, path):
        mvg = Path(path).with_suffix(".mvg")
        mvg.write_text("\n".join(line for line in self.lines if line) + "\n")
        subprocess.run(["magick", "-size", f"{self.width}x{self.height}", f"mvg:{mvg}", "-strip",
                        "-colors", "64", str(path)], check=True)
        mvg.unlink()


class Axes:
    """A plot area with linear x and linear or logarithmic y."""

    def __init__(self, canvas, left, top, right, bottom, xrange, yrange, log=False):
        self.canvas, self.left, self.top, self.right, self.bottom = canvas, left, top, right, bottom
        self.xrange, self.yrange, self.log = xrange, yrange, log

    def x(self, value):
        low, high = self.xrange
        return self.left + (value - low) / (high - low) * (self.right - self.left)

    def y(self, value):
        low, high = self.yrange
        if self.log:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return self.bottom - (value - low) / (high - low) * (self.bottom - self.top)

    def frame(self, xticks, yticks, xlabel, ylabel, title, xnames=None):
        canvas = self.canvas
        for tick in yticks:
            canvas.polyline([(self.left, self.y(tick)), (self.right, self.y(tick))], "#dddddd", 1)
            canvas.text(self.left - 6, self.y(tick) + 4, f"{tick:g}", 10, "end")
        for index, tick in enumerate(xticks):
            canvas.polyline([(self.x(tick), self.bottom), (self.x(tick), self.bottom + 4)], "black", 1)
            canvas.text(self.x(tick), self.bottom + 16, xnames[index] if xnames else f"{tick:g}", 10)
        canvas.polyline([(self.left, self.top), (self.left, self.bottom), (self.right, self.bottom)], "black", 1)
        canvas.text((self.left + self.right) / 2, self.bottom + 32, xlabel, 11)
        canvas.text(self.left - 40, (self.top + self.bottom) / 2, ylabel, 11, angle=-90)
        canvas.text((self.left + self.right) / 2, self.top - 8, title, 12)

    def series(self, xs, ys, colour, dash=None):
        self.canvas.polyline([(self.x(a), self.y(b)) for a, b in zip(xs, ys)], colour, 2, dash)
        for a, b in zip(xs, ys):
            self.canvas.marker(self.x(a), self.y(b), colour)

    def legend(self, entries, x, y):
        for index, (name, colour) in enumerate(entries):
            top = y + 16 * index
            self.canvas.box(x, top - 8, x + 14, top + 2, colour)
            self.canvas.text(x + 20, top + 2, name, 10, "start")


def caption(canvas, *lines):
    for index, line in enumerate(lines):
        canvas.text(canvas.width / 2, canvas.height - 8 - 13 * (len(lines) - 1 - index), line, 9, colour="#444444")


# plots

def read_access(runs, out):
    nominal = row_values(runs / "read_access_tt", "read_access")["tt"]
    by_vdd = {at_value(where, "vdd"): value for where, value in row_values(runs / "read_access_vdd", "read_access").items()}
    by_temp = {at_value(where, "temp"): value for where, value in row_values(runs / "read_access_temp", "read_access").items()}
    by_vdd[1.80], by_temp[27.0] = nominal, nominal

    canvas = Canvas(760, 330)
    left = Axes(canvas, 70, 40, 350, 260, (1.6, 2.0), (0, 5.5))
    left.frame([1.62, 1.8, 1.98], [0, 1, 2, 3, 4, 5], "VDD (V), 27 C", "read access (ns)", "tt, against supply")
    canvas.polyline([(left.left, left.y(5)), (left.right, left.y(5))], "#888888", 1.5, "6 4")
    left.series(sorted(by_vdd), [by_vdd[v] for v in sorted(by_vdd)], COLOURS[0])
    right = Axes(canvas, 450, 40, 730, 260, (-50, 135), (0, 5.5))
    right.frame([-40, 27, 125], [0, 1, 2, 3, 4, 5], "temperature (C), 1.80 V", "read access (ns)", "tt, against temperature")
    canvas.polyline([(right.left, right.y(5)), (right.right, right.y(5))], "#888888", 1.5, "6 4")
    right.series(sorted(by_temp), [by_temp[t] for t in sorted(by_temp)], COLOURS[1])
    canvas.text(right.right - 4, right.y(5) - 5, "limit 5 ns", 10, "end", "#555555")
    caption(canvas, "generated by scripts/plot_datasheet.py from signoff sim read_access --corner tt",
            "at 1.80 V and 27 C, --at vdd=1.62,1.98 and --at temp=-40,125, extracted bitcell and kit cells, rest schematic")
    canvas.save(out / "datasheet_read_access.png")
    return {"vdd": by_vdd, "temp": by_temp}


def leakage(runs, out):
    temps, hold0, hold1, refused = [], [], [], []
    logs = sorted((runs / "leakage_tt").glob("spec/leakage/*/post.log")) + \
        sorted((runs / "leakage_tt_low").glob("spec/leakage/*/post.log"))
    for log in logs:
        figures = printed(log)
        temp = at_value(log.parent.name, "temp")
        if "i_hold0_na" not in figures or "i_hold1_na" not in figures:
            refused.append(temp)
            continue
        temps.append(temp)
        hold0.append(figures["i_hold0_na"])
        hold1.append(figures["i_hold1_na"])
    if len(temps) < 2:
        raise ValueError(f"the leakage runs under {runs} give fewer than two temperatures")
    order = sorted(range(len(temps)), key=temps.__getitem__)
    temps, hold0, hold1 = ([values[i] for i in order] for values in (temps, hold0, hold1))

    low = 10 ** math.floor(math.log10(min(hold0 + hold1)))
    high = 10 ** math.ceil(math.log10(max(hold0 + hold1)))
    canvas = Canvas(520, 340)
    axes = Axes(canvas, 80, 40, 490, 270, (-50, 135), (low, high), log=True)
    ticks = [10 ** power for power in range(round(math.log10(low)), round(math.log10(high)) + 1)]
    axes.frame(sorted(set([-40, 27, 125] + temps + refused)), ticks, "temperature (C), tt, 1.80 V", "current per bit (nA)", "Cell leakage")
    axes.series(temps, hold1, COLOURS[1])
    axes.series(temps, hold0, COLOURS[0])
    axes.legend([("holding 1", COLOURS[1]), ("holding 0", COLOURS[0])], 200, 60)
    for temp in refused:
        canvas.text(axes.x(temp) + 4, axes.bottom - 10, "no figure", 10, "start", "#555555", -90)
    caption(canvas, "generated by scripts/plot_datasheet.py from",
            "signoff sim leakage --corner tt --at temp=-40,27,125 and --at temp=-20,0, extracted bitcell")
    canvas.save(out / "datasheet_leakage.png")
    return dict(zip(temps, zip(hold0, hold1))), refused


def strike(runs, out):
    figures = {}
    for corner in CORNERS:
        logs = list((runs / f"strike_{corner}" / "spec" / "strike").glob("*/post.log"))
        if len(logs) != 1:
            raise ValueError(f"strike at {corner}: expected one measurement log, found {len(logs)}")
        figures[corner] = printed(logs[0])
    names = ["single_flips_50fc", "second_flips_50fc", "single_flips_100fc"]
    for corner, values in figures.items():
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"strike at {corner} prints no {', '.join(missing)}")

    top = max(8, max(values[name] for values in figures.values() for name in names))
    canvas = Canvas(620, 340)
    axes = Axes(canvas, 70, 40, 600, 260, (0, len(CORNERS)), (0, top + 2))
    axes.frame([index + 0.5 for index in range(len(CORNERS))], range(0, int(top) + 3, 2), "corner",
               "flips", "Strike flips, first strike and second strike", CORNERS)
    bars = [("50 fC, first", "single_flips_50fc", COLOURS[0]), ("50 fC, second", "second_flips_50fc", COLOURS[2]),
            ("100 fC, first", "single_flips_100fc", COLOURS[1])]
    for index, corner in enumerate(CORNERS):
        for slot, (_, name, colour) in enumerate(bars):
            x = index + 0.17 + slot * 0.22
            value = figures[corner][name]
            axes.canvas.box(axes.x(x), axes.y(value), axes.x(x + 0.2), axes.y(0), colour)
            axes.canvas.text(axes.x(x + 0.1), axes.y(value) - 3, f"{value:g}", 9)
    axes.legend([(name, colour) for name, _, colour in bars], 90, 55)
    caption(canvas, "generated by scripts/plot_datasheet.py from signoff sim strike --corner C at the five corners,",
            "extracted bitcell and kit cells, decoder and write drivers schematic, 12 cases with the settled cell")
    canvas.save(out / "datasheet_strike.png")
    return figures


def read_window(runs, out):
    path = runs / "window_tt" / "spec" / "read_window" / "tt" / "window.txt"
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != 10:
        raise ValueError(f"{path} does not hold five signals")
    start, stop = 89.5e-9, 93e-9
    rows = [row for row in rows if start <= row[0] <= stop]
    names = ["CLK", "OLG", "RBL", "SO", "Q"]
    canvas = Canvas(620, 450)
    height = 62
    for index, name in enumerate(names):
        top = 40 + index * (height + 8)
        axes = Axes(canvas, 70, top, 600, top + height, (start * 1e9, stop * 1e9), (-0.1, 1.9))
        canvas.polyline([(axes.left, axes.bottom), (axes.right, axes.bottom)], "#dddddd", 1)
        axes.canvas.polyline([(axes.x(row[0] * 1e9), axes.y(row[2 * index + 1])) for row in rows],
                             COLOURS[index], 2)
        canvas.text(axes.left - 10, (axes.top + axes.bottom) / 2 + 4, name, 11, "end")
    for tick in [89.5 + 0.5 * step for step in range(8)]:
        x = axes.x(tick)
        canvas.polyline([(x, axes.bottom), (x, axes.bottom + 4)], "black", 1)
        canvas.text(x, axes.bottom + 16, f"{tick:g}", 10)
    canvas.text((axes.left + axes.right) / 2, axes.bottom + 32, "time (ns), each trace 0 to 1.8 V", 11)
    canvas.text(canvas.width / 2, 24, "Read of a 1 after a read of a 1, tt", 12)
    caption(canvas, "generated by scripts/plot_datasheet.py from signoff sim read_window --corner tt, the read_access",
            "deck with a fifth cycle, extracted bitcell and kit cells, rest schematic")
    canvas.save(out / "datasheet_read_window.png")


def main(argv):
    runs = Path(argv[0]) if argv else ROOT / "build" / "sheet"
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc"
    try:
        access = read_access(runs, out)
        leaks, refused = leakage(runs, out)
        strikes = strike(runs, out)
        read_window(runs, out)
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"plot_datasheet: {error}")
        return 1
    for name, values in access.items():
        print(f"read access against {name}: " + ", ".join(f"{key:g} {value:.3f} ns" for key, value in sorted(values.items())))
    for temp, (zero, one) in leaks.items():
        print(f"leakage at {temp:g} C: holding 0 {zero:.4g} nA, holding 1 {one:.4g} nA")
    if refused:
        print("leakage bench refused its operating point at " + ", ".join(f"{temp:g} C" for temp in refused))
    for corner, values in strikes.items():
        print(f"strike at {corner}: " + ", ".join(f"{name} {values[name]:g}" for name in sorted(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
