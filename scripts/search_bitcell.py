#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": ("tt", 1.80, 27, "typical"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot": ("ff", 1.98, 125, "low"),
    "sf_hot": ("sf", 1.62, 125, "high"),
    "fs_hot": ("fs", 1.98, 125, "low"),
}

NODES = ("ST", "N1", "STB", "N2")
TRUE_NODES = ("ST", "N1")
PAIRS = ({"ST", "N1"}, {"STB", "N2"})

# role: (type, drain); ST and STB have a holder for each level, N1 and N2 one device each
ROLES = {
    "pu_st": ("p", "ST"),
    "pd_st": ("n", "ST"),
    "pu_stb": ("p", "STB"),
    "pd_stb": ("n", "STB"),
    "pu_n1": ("p", "N1"),
    "pd_n2": ("n", "N2"),
}

DEFAULT_SIZES = {
    "pu_st": (0.42, 0.5), "pd_st": (1.0, 0.35), "pu_stb": (1.0, 0.25),
    "pd_stb": (0.42, 1.0), "pu_n1": (0.42, 0.5), "pd_n2": (0.42, 0.5),
    "a_st": (1.0, 0.15), "a_n1": (0.42, 0.15), "a_stb": (1.5, 0.15), "a_n2": (0.42, 0.25),
}

# access devices: (model, drain, gate, line, bulk)
ACCESS = {
    "a_st": ("nfet_01v8_lvt", "ST", "WWL", "WBL", "VSS"),
    "a_n1": ("nfet_01v8_lvt", "N1", "WWL", "WBL", "VSS"),
    "a_stb": ("pfet_01v8", "STB", "WWLB", "WBLB", "VDD"),
    "a_n2": ("pfet_01v8", "N2", "WWLB", "WBLB", "VDD"),
}
READ_PORT = """XR1 RBL RWL RX VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.059 pd=1.42 ps=0.7
XR2 RX ST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.059 as=0.122 pd=0.7 ps=1.42"""


def levels(stored):
    return {node: stored if node in TRUE_NODES else 1 - stored for node in NODES}


def level_of(name, state):
    if name == "VDD":
        return 1
    if name == "VSS":
        return 0
    return state[name]


def conducts(kind, gate, state):
    return state[gate] == (1 if kind == "n" else 0)


def static_check(wiring):
    """wiring: role -> (gate, source). Returns None when the wiring meets the static conditions."""
    for stored in (0, 1):
        state = levels(stored)
        driven = set()
        for role, (gate, source) in wiring.items():
            kind, drain = ROLES[role]
            if not conducts(kind, gate, state):
                continue
            if level_of(source, state) != state[drain]:
                return f"{role} fights while {stored} is held"
            if {drain, source} in PAIRS:
                return f"{role} joins {drain} and {source} while {stored} is held"
            if source in ("VDD", "VSS"):
                driven.add(drain)
        for node in ("ST", "STB"):
            if node not in driven:
                return f"{node} undriven while {stored} is held"
        for node in ("N1", "N2"):
            # a node may float only at the level that its parked line holds: N1 low on WBL, N2 high on WBLB
            floating_ok = (node == "N1" and state[node] == 0) or (node == "N2" and state[node] == 1)
            if node not in driven and not floating_ok:
                return f"{node} floats at {state[node]} while {stored} is held"
    return None


def enumerate_wirings():
    choices = []
    for role, (kind, drain) in ROLES.items():
        rail = "VDD" if kind == "p" else "VSS"
        gates = [node for node in NODES if node != drain]
        sources = [rail] + [node for node in NODES if node != drain]
        choices.append([(role, gate, source) for gate in gates for source in sources])
    kept, rejected = [], 0
    for combo in itertools.product(*choices):
        wiring = {role: (gate, source) for role, gate, source in combo}
        if static_check(wiring) is None:
            kept.append(wiring)
        else:
            rejected += 1
    return kept, rejected


def wiring_name(wiring):
    return " ".join(f"{role}:{gate}" + ("" if source in ("VDD", "VSS") else f"/{source}")
                    for role, (gate, source) in wiring.items())


def device_line(role, wiring, sizes):
    kind, drain = ROLES[role]
    gate, source = wiring[role]
    width, length = sizes[role]
    model = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    bulk = "VDD" if kind == "p" else "VSS"
    area = width * 0.29
    perimeter = 2 * width + 0.58
    return (f"X{role} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def cell(wiring, sizes, caps):
    lines = [".subckt search_cell WWL WWLB WBL WBLB RWL RBL VDD VSS"]
    access = dict(ACCESS)
    if sizes.get("access") == "p_st":
        # st written through a p device, stb through an n device: both pass the level of a written one strongly
        access["a_st"] = ("pfet_01v8", "ST", "WWLB", "WBL", "VDD")
        access["a_stb"] = ("nfet_01v8_lvt", "STB", "WWL", "WBLB", "VSS")
    if sizes.get("access") == "p_both":
        # st and stb both written through p devices: each write has one node passed strongly and the
        # other finished by a holder at full gate drive
        access["a_st"] = ("pfet_01v8", "ST", "WWLB", "WBL", "VDD")
    for role, (model, drain, gate, line, bulk) in access.items():
        width, length = sizes[role]
        area, perimeter = width * 0.29, 2 * width + 0.58
        lines.append(f"X{role} {drain} {gate} {line} {bulk} sky130_fd_pr__{model} w={width} l={length} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    lines.append(READ_PORT)
    lines += [device_line(role, wiring, sizes) for role in ROLES]
    for node, value in caps.items():
        if value:
            side = math.sqrt(value / 2.0)
            lines.append(f"XC{node} {node} VSS sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}")
    lines.append(".ends")
    return "\n".join(lines)


def header(corner):
    process, vdd, temp, rc = CORNERS[corner]
    res = "nom" if rc == "typical" else rc
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{res}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                                "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rc}__cap_{rc}.spice", f"rescap/res_{rc}__cap_{rc}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines.append(f".include {kit}")
    lines += [f".include {ROOT / 'cells' / name}" for name in ("write_driver.spice", "rbl_precharge.spice")]
    return lines


def strike_shape(charge_fc, start):
    """PWL points of a 5 ps / 50 ps double-exponential current carrying exactly charge_fc."""
    offsets = [0, 2, 4, 7, 10, 15, 20, 30, 40, 55, 70, 90, 115, 145, 185, 235, 300, 380, 480, 600, 760, 1000]
    shape = [math.exp(-t / 50.0) - math.exp(-t / 5.0) for t in offsets]
    area = sum((offsets[i + 1] - offsets[i]) * (shape[i] + shape[i + 1]) / 2 for i in range(len(offsets) - 1))
    scale = charge_fc * 1e-15 / (area * 1e-12)
    return [(start + t * 1e-12, value * scale) for t, value in zip(offsets, shape)] + [(start + 1.01e-9, 0.0)]


def pwl(points):
    return " ".join(f"{time:.12g} {value:.6e}" for time, value in points)


def strike_deck(wiring, sizes, caps, corner, stored, strikes, stop, gmin):
    """The cell is written to its state first, then struck. strikes: (node, start, charge_fc, direction),
    direction +1 into the node, -1 out of it."""
    lines = ["* bitcell strike search"] + header(corner)
    lines.append(cell(wiring, sizes, caps))
    lines += environment(word_line="wwl", word_line_bar="wwlb", data="d", enable="wen")
    lines += ["Vwl wl_in 0 PWL(0 0 4n 0 4.1n {vdd} 8.1n {vdd} 8.2n 0)",
              "Xwl wl_in 0 0 vdrv vdrv wwl sky130_fd_sc_hd__buf_4",
              "Xwlb wl_in 0 0 vdrv vdrv wwlb sky130_fd_sc_hd__inv_4",
              "Vd d_in 0 " + ("{vdd}" if stored else "0"), "Xd d_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2",
              "Ven en_in 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)",
              "Xen en_in 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2"]
    for index, (node, start, charge, direction) in enumerate(strikes):
        points = [(0.0, 0.0)] + [(time, value * direction) for time, value in strike_shape(charge, start)]
        lines.append(f"Istrike{index} 0 xcell.{node.lower()} PWL({pwl(points)})")
    lines += [f".option gmin={gmin}", ".save " + " ".join(f"v(xcell.{node.lower()})" for node in NODES),
              f".tran 10p {stop:.6e} 0 {stop / 200:.6e}",
              ".control", "set num_threads=1", "set wr_singlescale", "run",
              "wrdata waves " + " ".join(f"v(xcell.{node.lower()})" for node in NODES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(text)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
        waves = Path(folder) / "waves"
        if result.returncode != 0 or not waves.exists():
            raise RuntimeError("ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
        rows = []
        for line in waves.read_text().split("\n"):
            fields = line.split()
            if len(fields) == 5:
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    continue
    if not rows:
        raise RuntimeError("no waveform rows")
    return rows


def value_at(rows, column, time):
    for index in range(1, len(rows)):
        if rows[index][0] >= time:
            t0, t1 = rows[index - 1][0], rows[index][0]
            v0, v1 = rows[index - 1][column], rows[index][column]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    if time <= rows[-1][0] * (1 + 1e-9):
        return rows[-1][column]
    raise ValueError(f"time {time} past the end of the run")


def peak_move(rows, column, start, stop, rest):
    window = [row[column] for row in rows if start <= row[0] <= stop]
    if not window:
        raise ValueError("no points in the strike window")
    return max(abs(value - rest) for value in window)


def judge(rows, vdd, stored, strike_times, stop):
    """Flip: ST on the other side of VDD/2 (the read port reads ST) 20 ns after any strike or at the end."""
    half = vdd / 2
    times = [time + 20e-9 for time in strike_times] + [stop * 0.999]
    flip = any((value_at(rows, 1, time) > half) != bool(stored) for time in times)
    return flip


def wrong_nodes(rows, vdd, stored, time):
    state = levels(stored)
    wrong = []
    for column, node in enumerate(NODES, start=1):
        # only a move towards the other rail counts; wordline edges push a floating node past its own rail
        value = value_at(rows, column, time)
        if (vdd - value if state[node] else value) > 0.1 * vdd:
            wrong.append(node)
    return wrong


def direction(level_high):
    return -1 if level_high else 1


def environment(word_line="low", word_line_bar="high", data="low", enable="low"):
    return ["Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", "Vlow low_in 0 0",
            "Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2",
            "Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2",
            f"Xwd {data} {enable} low wbl wblb vdd 0 write_driver", "Xpc low rbl vdd 0 rbl_precharge",
            "Cwbl wbl 0 16f", "Cwblb wblb 0 16f", "Crbl rbl 0 16f",
            f"Xcell {word_line} {word_line_bar} wbl wblb low rbl vdd 0 search_cell"]


def hold_deck(wiring, sizes, caps, corner, stored, gmin):
    lines = ["* bitcell hold search"] + header(corner) + [cell(wiring, sizes, caps)] + environment()
    lines += ["Vsense vdd vcell 0"]
    lines[-2] = lines[-2].replace(" vdd 0 search_cell", " vcell 0 search_cell")
    state = levels(stored)
    lines.append(".nodeset " + " ".join(f"v(xcell.{node.lower()})={{{state[node]}*vdd}}" for node in NODES))
    lines += [f".option gmin={gmin}", ".control", "set num_threads=1", "op",
              "print " + " ".join(f"v(xcell.{node.lower()})" for node in NODES) + " i(vsense)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_print(text):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(text)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
    values = {}
    for name, value in re.findall(r"^(\S+) = ([-+\d.eE]+)$", result.stdout, re.M):
        values[name] = float(value)
    if "Transient op" in result.stdout or "gmin stepping" in result.stdout.lower() and not values:
        raise RuntimeError("operating point not reached")
    return values, result.stdout


def hold_cell(job):
    wiring, sizes, caps, corner, gmin = job
    vdd = CORNERS[corner][1]
    out = {}
    for stored in (0, 1):
        state = levels(stored)
        found = []
        for conductance in (float(gmin), float(gmin) / 100):
            values, _ = run_print(hold_deck(wiring, sizes, caps, corner, stored, f"{conductance:g}"))
            found.append({node: values[f"v(xcell.{node.lower()})"] for node in NODES})
            current = -values["i(vsense)"]
        deviation = max(abs(found[0][node] - state[node] * vdd) for node in NODES)
        gmin_shift = max(abs(found[0][node] - found[1][node]) for node in NODES)
        out[stored] = (deviation, gmin_shift, found[1], current)
    return out


def level_deck(wiring, sizes, caps, corner, node, gmin):
    """Cell holding zero with N1 and N2 forced; the forced node is swept across the supply."""
    lines = ["* bitcell floating level"] + header(corner) + [cell(wiring, sizes, caps)] + environment()
    lines += ["Vn1 xcell.n1 0 0", "Vn2 xcell.n2 0 {vdd}"]
    lines.append(".nodeset v(xcell.st)=0 v(xcell.stb)={vdd}")
    source = "vn1" if node == "N1" else "vn2"
    vdd = CORNERS[corner][1]
    lines += [f".option gmin={gmin}", ".control", "set num_threads=1", "set wr_singlescale",
              f"dc {source} 0 {vdd} 0.005",
              f"wrdata waves i({source}) v(xcell.st) v(xcell.stb) v(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_level(rows, rail_high):
    """Stable level of a floating node from a sweep of the current that the circuit drives into it, found by
    walking from its own rail until that current turns back towards the rail. The source current of the
    sweep is the current that the circuit drives into the node."""
    into = [(row[0], row[1]) for row in rows]
    if rail_high:
        into.reverse()
    sign = -1 if rail_high else 1
    if sign * into[0][1] <= 0:
        return into[0][0]
    for (v0, i0), (v1, i1) in zip(into, into[1:]):
        if sign * i1 <= 0:
            return v0 + (v1 - v0) * i0 / (i0 - i1)
    return into[-1][0]


def level_cell(job):
    wiring, sizes, caps, corner, gmin = job
    vdd = CORNERS[corner][1]
    levels_found = {}
    for node in ("N1", "N2"):
        rows = run_deck(level_deck(wiring, sizes, caps, corner, node, gmin))
        levels_found[node] = settle_level(rows, node == "N2")
    return {"N1": levels_found["N1"], "N2": vdd - levels_found["N2"]}


def write_deck(wiring, sizes, caps, corner):
    """Cell holding zero, a 2 ns pulse writes one, a second writes zero."""
    lines = ["* bitcell write search"] + header(corner) + [cell(wiring, sizes, caps)]
    lines += environment(word_line="wwl", word_line_bar="wwlb", data="d", enable="wen")
    lines += ["Vwl wl_in 0 PWL(0 0 5n 0 5.1n {vdd} 7.1n {vdd} 7.2n 0 20n 0 20.1n {vdd} 22.1n {vdd} 22.2n 0)",
              "Xwl wl_in 0 0 vdrv vdrv wwl sky130_fd_sc_hd__buf_4",
              "Xwlb wl_in 0 0 vdrv vdrv wwlb sky130_fd_sc_hd__inv_4",
              "Vd d_in 0 PWL(0 {vdd} 15n {vdd} 15.1n 0)", "Xd d_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2",
              "Ven en_in 0 PWL(0 0 3n 0 3.1n {vdd} 9n {vdd} 9.1n 0 18n 0 18.1n {vdd} 24n {vdd} 24.1n 0)",
              "Xen en_in 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2"]
    lines.append(".nodeset " + " ".join(f"v(xcell.{node.lower()})={{{level}*vdd}}"
                                       for node, level in levels(0).items()))
    lines += [".option gmin=1e-15", ".save " + " ".join(f"v(xcell.{node.lower()})" for node in NODES),
              ".tran 10p 30n", ".control", "set num_threads=1", "set wr_singlescale", "run",
              "wrdata waves " + " ".join(f"v(xcell.{node.lower()})" for node in NODES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_cell(job):
    wiring, sizes, caps, corner = job
    vdd = CORNERS[corner][1]
    rows = run_deck(write_deck(wiring, sizes, caps, corner))
    fails = []
    for stored, time in ((1, 14e-9), (0, 29e-9)):
        state = levels(stored)
        for column, node in enumerate(NODES, start=1):
            if (value_at(rows, column, time) > vdd / 2) != bool(state[node]):
                fails.append(f"w{stored}_{node}")
    return fails


def strike_cell(job):
    wiring, sizes, caps, corner, charge, gmin, second = job
    vdd = CORNERS[corner][1]
    result = {"single": 0, "second": 0, "stuck": 0, "missed": 0, "lines": []}
    first_time = 30e-9
    for stored in (0, 1):
        state = levels(stored)
        for node in NODES:
            strikes = [(node, first_time, charge, direction(state[node]))]
            stop = first_time + 100e-6
            rows = run_deck(strike_deck(wiring, sizes, caps, corner, stored, strikes, stop, gmin))
            before = wrong_nodes(rows, vdd, stored, first_time - 1e-9)
            if before:
                result["lines"].append(f"{corner} hold {stored}: state not set before the strike ({before})")
                result["missed"] += 1
            column = NODES.index(node) + 1
            moved = peak_move(rows, column, first_time, first_time + 2e-9, state[node] * vdd)
            if moved < 0.3:
                result["missed"] += 1
            flip = judge(rows, vdd, stored, [first_time], stop)
            wrong = wrong_nodes(rows, vdd, stored, first_time + 100e-6)
            result["single"] += flip
            result["stuck"] += len(wrong)
            result["lines"].append(f"{corner} hold {stored} {node} moved {moved:.2f} V flip {int(flip)} "
                                   f"wrong {','.join(wrong) or '-'}")
            if not wrong or flip or not second:
                continue
            levels_now = {name: value_at(rows, NODES.index(name) + 1, stop) > vdd / 2 for name in NODES}
            for other in NODES:
                if other == node:
                    continue
                again = strikes + [(other, stop, charge, direction(levels_now[other]))]
                stop2 = stop + 100e-6
                rows2 = run_deck(strike_deck(wiring, sizes, caps, corner, stored, again, stop2, gmin))
                moved2 = peak_move(rows2, NODES.index(other) + 1, stop, stop + 2e-9,
                                   vdd * levels_now[other])
                if moved2 < 0.3:
                    result["missed"] += 1
                flip2 = judge(rows2, vdd, stored, [first_time, stop], stop2)
                result["second"] += flip2
                result["lines"].append(f"{corner} hold {stored} {node} then {other}: flip {int(flip2)}")
    return result


def corner_job(job):
    wiring, sizes, caps, corner, charge, gmin = job
    result = strike_cell((wiring, sizes, caps, corner, charge, gmin, True))
    result["write"] = write_cell((wiring, sizes, caps, corner))
    return result


BEST_WIRING = {"pu_st": ("N2", "VDD"), "pd_st": ("STB", "VSS"), "pu_stb": ("ST", "VDD"),
               "pd_stb": ("N1", "VSS"), "pu_n1": ("STB", "VDD"), "pd_n2": ("ST", "VSS")}
HOLD_SIZES = {"a_n1": (1.0, 0.15), "a_n2": (0.42, 0.15), "pu_n1": (0.42, 2.0), "pd_n2": (0.42, 4.0)}
KNOBS = {
    "pu_st": ([0.42, 0.6, 1.0], [0.35, 0.5, 1.0]),
    "pd_st": ([0.42, 0.84, 1.5, 2.0], [0.15, 0.25, 0.5]),
    "pu_stb": ([0.42, 0.84, 1.5], [0.15, 0.35, 0.5, 1.0]),
    "pd_stb": ([0.42, 0.84, 1.5], [0.15, 0.5, 1.0, 2.0]),
}
CAPS = [0, 5, 10, 20, 30]


def candidates(count, seed):
    import random
    generator = random.Random(seed)
    found = []
    for _ in range(count):
        sizes = dict(DEFAULT_SIZES)
        sizes.update(HOLD_SIZES)
        for role, (widths, lengths) in KNOBS.items():
            sizes[role] = (generator.choice(widths), generator.choice(lengths))
        caps = {"ST": generator.choice(CAPS), "STB": generator.choice(CAPS)}
        found.append((sizes, caps))
    return found


def size_job(job):
    wiring, sizes, caps, corners, charge, gmin = job
    flips, missed = [], 0
    for corner in corners:
        result = strike_cell((wiring, sizes, caps, corner, charge, gmin, True))
        flips.append(result["single"] + result["second"])
        missed += result["missed"]
    return flips, missed


ATTEMPTS = {
    "first sizing": ({}, {}),
    "strong holders, charge on st and stb": (
        {"a_st": (2.0, 0.15), "a_stb": (3.0, 0.15), "pu_stb": (1.0, 0.15), "pd_st": (1.0, 0.15),
         "pd_stb": (0.42, 2.0), "pu_st": (0.42, 1.0)}, {"ST": 40, "STB": 40}),
    "p access on st, n access on stb": (
        {"access": "p_st", "a_st": (1.0, 0.15), "a_stb": (2.0, 0.15), "pu_stb": (1.5, 0.25),
         "pd_st": (1.0, 0.15), "pd_stb": (0.42, 2.0), "pu_st": (0.42, 1.0)}, {"ST": 30, "STB": 40}),
}


def attempt_job(job):
    sizes, caps, corner, charge, gmin = job
    result = strike_cell((BEST_WIRING, sizes, caps, corner, charge, gmin, True))
    result["write"] = write_cell((BEST_WIRING, sizes, caps, corner))
    result["levels"] = level_cell((BEST_WIRING, sizes, caps, corner, gmin))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", choices=["wirings", "sizes", "attempts"], default="wirings")
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--charge", type=float, default=50)
    parser.add_argument("--gmin", default="1e-15")
    parser.add_argument("--second", action="store_true")
    args = parser.parse_args()

    wirings, rejected = enumerate_wirings()
    print(f"wirings meeting the static conditions: {len(wirings)} (rejected {rejected})")
    if args.stage == "wirings":
        jobs = [(wiring, DEFAULT_SIZES, {}, "tt", args.charge, args.gmin, args.second) for wiring in wirings]
        with ProcessPoolExecutor(args.jobs) as pool:
            for wiring, result in zip(wirings, pool.map(strike_cell, jobs)):
                print(f"{wiring_name(wiring)} | single {result['single']} second {result['second']} "
                      f"stuck {result['stuck']} missed {result['missed']}", flush=True)
    if args.stage == "attempts":
        jobs, names = [], []
        for name, (changes, caps) in ATTEMPTS.items():
            sizes = dict(DEFAULT_SIZES)
            sizes.update(HOLD_SIZES)
            sizes.update(changes)
            for corner in CORNERS:
                jobs.append((sizes, caps, corner, args.charge, args.gmin))
                names.append((name, corner))
        with ProcessPoolExecutor(args.jobs) as pool:
            for (name, corner), result in zip(names, pool.map(attempt_job, jobs)):
                levels_mv = result["levels"]
                print(f"{name} | {corner} | single {result['single']} second {result['second']} "
                      f"missed {result['missed']} | unwritten {','.join(result['write']) or '-'} | "
                      f"N1 {levels_mv['N1'] * 1000:.0f} mV N2 {levels_mv['N2'] * 1000:.0f} mV", flush=True)
    if args.stage == "sizes":
        wiring = BEST_WIRING
        pool_jobs = candidates(args.count, args.seed)
        with ProcessPoolExecutor(args.jobs) as pool:
            jobs = [(wiring, sizes, caps, args.corners.split(","), args.charge, args.gmin)
                    for sizes, caps in pool_jobs]
            for (sizes, caps), (flips, missed) in zip(pool_jobs, pool.map(size_job, jobs)):
                knobs = " ".join(f"{role} {sizes[role][0]}/{sizes[role][1]}" for role in KNOBS)
                print(f"flips {sum(flips)} {flips} missed {missed} | {knobs} | cap ST {caps['ST']} "
                      f"STB {caps['STB']}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
