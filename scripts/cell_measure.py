#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

NODES = ("st", "n1", "stb", "n2")
TRUE_NODES = ("st", "n1")
SET_LEVEL = 0.01


def level(stored, node):
    return stored if node in TRUE_NODES else 1 - stored


def off_level(value, stored, node, vdd):
    """Distance of a node from its stored rail towards the other rail."""
    return vdd - value if level(stored, node) else value


def read_columns(path, count):
    if not path.exists():
        raise ValueError(f"{path.name}: missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path.name}: unreadable line {line!r}")
        if len(values) != count:
            raise ValueError(f"{path.name}: {len(values)} columns, expected {count}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path.name}: fewer than two rows")
    return rows


def read_printed(path):
    if not path.exists():
        raise ValueError(f"{path.name}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+\d.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_settled(path, vdd):
    """Levels of N1 and N2 that a deck's own level search wrote, after checking that its swept cell held ST
    and STB at their rails at the start of both sweeps and that both levels lie within the supply."""
    values = read_printed(path)
    names = ["n1_level", "n2_level"] + [f"{node}_sweep_{driven}" for node in ("n1", "n2") for driven in ("st", "stb")]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path.name} lacks {', '.join(missing)}")
    for node in ("n1", "n2"):
        if off_level(values[f"{node}_sweep_st"], 0, "st", vdd) > 0.1 * vdd or \
                off_level(values[f"{node}_sweep_stb"], 0, "stb", vdd) > 0.1 * vdd:
            raise ValueError(f"the level search lost the stored state of its cell while sweeping {node.upper()}")
    levels = {"n1": values["n1_level"], "n2": values["n2_level"]}
    if not all(0 <= value <= vdd for value in levels.values()):
        raise ValueError(f"settled levels outside the supply: N1 {levels['n1']:.3f} V, N2 {levels['n2']:.3f} V")
    return levels


def settle_level(sweep, rail_high):
    """Where a swept floating node settles by itself: walk from its own rail, and stop where the current that
    the cell drives into the node turns back towards that rail. sweep: (voltage, current into the node)."""
    points = sorted(sweep, reverse=rail_high)
    towards_rail = 1 if rail_high else -1
    if towards_rail * points[0][1] >= 0:
        return points[0][0]
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if towards_rail * i1 >= 0:
            return v0 + (v1 - v0) * i0 / (i0 - i1)
    return points[-1][0]


def sweep_level(rows, rail_high, vdd):
    inside = [(row[0], row[1]) for row in rows if row[0] <= vdd + 1e-6]
    if len(inside) < 2:
        raise ValueError("the sweep does not reach the supply")
    return settle_level(inside, rail_high)


def hold(folder):
    """Sweep files: voltage, current into the node, ST, STB, VDD. The cell holding 1 drives every node and
    is judged in the traffic bench, because an operating point can lose its state at -40 C."""
    lines, levels, sweeps = [], {}, {}
    for suffix in ("", "_low_gmin"):
        n1 = read_columns(folder / f"n1_sweep{suffix}", 5)
        n2 = read_columns(folder / f"n2_sweep{suffix}", 5)
        vdd = n1[0][4]
        levels[suffix] = (sweep_level(n1, False, vdd), sweep_level(n2, True, vdd))
        sweeps[suffix] = (n1, n2)
    vdd = sweeps[""][0][0][4]
    n1_level, n2_level = levels[""]
    deviation = max(n1_level, vdd - n2_level)
    for n1, n2 in sweeps.values():
        for rows in (n1, n2):
            driven = max(off_level(rows[0][2], 0, "st", vdd), off_level(rows[0][3], 0, "stb", vdd))
            if driven > 0.1 * vdd:
                raise ValueError("ST or STB has lost its stored state at the operating point")
            deviation = max(deviation, driven)
    shift = max(abs(levels[""][0] - levels["_low_gmin"][0]), abs(levels[""][1] - levels["_low_gmin"][1]))
    lines.append(f"floating levels holding 0: N1 {n1_level * 1000:.1f} mV above VSS, "
                 f"N2 {(vdd - n2_level) * 1000:.1f} mV below VDD")
    figures = {"n1_level_mv": n1_level * 1000, "n2_drop_mv": (vdd - n2_level) * 1000,
               "dc_dev_mv": deviation * 1000, "gmin_shift_mv": shift * 1000}
    return lines, figures


def value_at(rows, column, time):
    if time < rows[0][0] or time > rows[-1][0] * (1 + 1e-9):
        raise ValueError(f"time {time:g} outside the run")
    for index in range(1, len(rows)):
        if rows[index][0] >= time:
            t0, t1 = rows[index - 1][0], rows[index][0]
            v0, v1 = rows[index - 1][column], rows[index][column]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return rows[-1][column]


TRAFFIC_START = 20e-9


def traffic(folder):
    """File: time, zero cell ST N1 STB N2, one cell ST N1 STB N2, VDD. Both cells are written before
    TRAFFIC_START, then their column takes writes of the other value to other words."""
    rows = read_columns(folder / "traffic", 10)
    vdd = rows[0][9]
    worst, lines = 0.0, []
    one_before = max(off_level(value_at(rows, 5 + index, TRAFFIC_START), 1, node, vdd)
                     for index, node in enumerate(NODES))
    for offset, stored in ((1, 0), (5, 1)):
        for index, node in enumerate(NODES):
            before = off_level(value_at(rows, offset + index, TRAFFIC_START), stored, node, vdd)
            if before > 0.1 * vdd:
                raise ValueError(f"cell holding {stored}: {node.upper()} not written before the traffic")
            after = off_level(rows[-1][offset + index], stored, node, vdd)
            move = max(0.0, after - max(before, 0.0))
            worst = max(worst, move)
    lines.append(f"largest move towards the other rail after the traffic: {worst * 1000:.1f} mV")
    return lines, {"traffic_dev_mv": worst * 1000, "one_dev_mv": max(one_before, 0.0) * 1000}


def leakage(folder):
    """The floating N1 and N2 of the cell holding 0 are judged against the levels that the deck's own search
    found, every other node against its rail."""
    values = read_printed(folder / "leakage.out")
    names = ["i(vz_vdd)", "i(vz_wwlb)", "i(vz_wblb)", "i(vz_rbl)", "i(vo_vdd)", "i(vo_wwlb)", "i(vo_wblb)",
             "i(vo_rbl)", "v(vdd)"] + [f"v(x{cell}.{node})" for cell in ("zero", "one") for node in NODES]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"leakage.out lacks {', '.join(missing)}")
    vdd = values["v(vdd)"]
    settled = read_settled(folder / "settled_levels", vdd)
    lines = [f"settled levels holding 0: N1 {settled['n1']:.3f} V, N2 {settled['n2']:.3f} V"]
    for cell, stored in (("zero", 0), ("one", 1)):
        for node in NODES:
            value = values[f"v(x{cell}.{node})"]
            if stored == 0 and node in ("n1", "n2"):
                off = abs(value - settled[node])
                lines.append(f"cell holding 0: {node.upper()} at {value:.4f} V, {off * 1000:.1f} mV from its level")
            else:
                off = off_level(value, stored, node, vdd)
            if off > 0.1 * vdd:
                raise ValueError(f"cell holding {stored}: {node.upper()} lost its state at the operating point")
    hold0 = sum(values[f"i(vz_{pin})"] for pin in ("vdd", "wwlb", "wblb", "rbl"))
    hold1 = sum(values[f"i(vo_{pin})"] for pin in ("vdd", "wwlb", "wblb", "rbl"))
    if hold0 <= 0 or hold1 <= 0:
        raise ValueError("a cell draws no current from its high pins")
    return lines, {"i_hold0_na": hold0 * 1e9, "i_hold1_na": hold1 * 1e9, "hold0_over_hold1": hold0 / hold1}


IDLE = 1e-3
READS = ((0, IDLE + 8.9e-9), (1, IDLE + 28.9e-9))
PRECHARGED = IDLE + 20.9e-9


def retention(folder):
    """File: time, SO, word 0 ST N1 STB N2, word 1 ST N1 STB N2, VDD. Word 0 holds 0 from the settled levels and
    word 1 holds 1 through an idle of IDLE, then word 0 and word 1 are read in turn, with a precharge between."""
    rows = read_columns(folder / "retention", 11)
    vdd = rows[0][10]
    settled = read_settled(folder / "settled_levels", vdd)
    lines = [f"settled levels holding 0: N1 {settled['n1']:.3f} V, N2 {settled['n2']:.3f} V"]
    start = rows[0][0]
    for offset, stored in ((2, 0), (6, 1)):
        for index, node in enumerate(NODES):
            value = value_at(rows, offset + index, start)
            if stored == 0 and node in ("n1", "n2"):
                if abs(value - settled[node]) > SET_LEVEL:
                    raise ValueError(f"word 0: {node.upper()} starts at {value:.3f} V, not at its level "
                                     f"{settled[node]:.3f} V")
            elif off_level(value, stored, node, vdd) > 0.1 * vdd:
                raise ValueError(f"word {stored}: {node.upper()} does not start at its rail ({value:.3f} V)")
    figures = {}
    for offset, stored in ((2, 0), (6, 1)):
        ends = [value_at(rows, offset + index, IDLE) for index in range(4)]
        lines.append(f"word {stored} after the idle: " + ", ".join(
            f"{node.upper()} {value:.3f} V" for node, value in zip(NODES, ends)))
        for node, value in zip(NODES, ends):
            figures[f"word{stored}_{node}_v"] = value
    errors = 0
    for stored, time in READS:
        read = value_at(rows, 1, time) > vdd / 2
        errors += read != bool(stored)
        lines.append(f"read of word {stored}: SO {value_at(rows, 1, time):.3f} V, read {int(read)}")
    if value_at(rows, 1, PRECHARGED) > vdd / 2:
        errors += 1
        lines.append("SO still high after the precharge between the reads")
    figures["read_errors"] = errors
    return lines, figures


KINDS = {"hold": hold, "traffic": traffic, "leakage": leakage, "retention": retention}


def main(argv):
    if not argv or argv[0] not in KINDS:
        print(f"usage: cell_measure.py {'|'.join(KINDS)} [folder]")
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{argv[0]} measurement: no run folder")
        return 1
    try:
        lines, figures = KINDS[argv[0]](Path(folder))
    except ValueError as error:
        print(f"{argv[0]} measurement failed: {error}")
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
