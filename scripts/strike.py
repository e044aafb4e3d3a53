#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

from cell_measure import NODES, SET_LEVEL, level, read_settled, value_at

ROOT = Path(__file__).resolve().parent.parent

# the settled cell holds 0 from the floating levels that a long idle leaves, which the deck finds itself
CELLS = (("zero", 0), ("one", 1), ("settled", 0))
SETTLED = "settled"
FLOATING = ("n1", "n2")
CHARGES = (50, 100)
# second strikes only at 50 fC, because the 100 fC stretch row is about a single strike
SECOND_CHARGES = (50,)
FIRST = 30e-9
SECOND = FIRST + 100e-6
FIRST_STOP = 1.0
SECOND_STOP = SECOND + 100e-6
SECOND_STEP = 10e-6
BEFORE = 1e-9
LANDED = 0.01
OFFSETS_PS = (0, 2, 4, 7, 10, 15, 20, 30, 40, 55, 70, 90, 115, 145, 185, 235, 300, 380, 480, 600, 760, 1000)
STRIKE_END = 1.01e-9
COLUMNS = 2 + 4 * len(CELLS) + 1


def cases():
    """(index, cell, stored, node), numbered from 1: the cell holding zero first, the settled cell last."""
    table = []
    for cell, stored in CELLS:
        for node in NODES:
            table.append((len(table) + 1, cell, stored, node))
    return table


def strike_shape():
    """PWL points (seconds after the start, amperes per fC) of a 5 ps / 50 ps double exponential whose
    trapezoids carry exactly 1 fC."""
    shape = [math.exp(-t / 50.0) - math.exp(-t / 5.0) for t in OFFSETS_PS]
    area = sum((OFFSETS_PS[i + 1] - OFFSETS_PS[i]) * (shape[i] + shape[i + 1]) / 2 for i in range(len(shape) - 1))
    scale = 1e-15 / (area * 1e-12)
    return [(t * 1e-12, value * scale) for t, value in zip(OFFSETS_PS, shape)] + [(STRIKE_END, 0.0)]


def charge_of(points):
    return sum((points[i + 1][0] - points[i][0]) * (points[i][1] + points[i + 1][1]) / 2
               for i in range(len(points) - 1))


def strike_sources(index, cell, stored, node):
    """The first and the second strike on a node, each 1 fC until its multiplier is altered to the charge."""
    # a node at 1 loses charge through its n diffusion, a node at 0 gains it through its p diffusion
    probe = f"x{cell}.{node}"
    ends = f"{probe} 0" if level(stored, node) else f"0 {probe}"
    sources = []
    for start, name in ((FIRST, "Istrike"), (SECOND, "Isecond")):
        points = " ".join(f"{start + offset:.12g} {value:.6e}" for offset, value in strike_shape())
        sources.append(f"{name}{index} {ends} PWL({points}) m=0")
    return sources


def probes():
    return " ".join(f"v(x{cell}.{node})" for cell, _ in CELLS for node in NODES) + " v(vdd)"


LEVEL_FILE = ROOT / "benches" / "level_search.spice"
LEVEL_SEARCH = ".include $ROOT/benches/level_search.spice"


def level_search():
    """The control lines of the level search, for a test that stands its own circuit in for the level cell."""
    text = LEVEL_FILE.read_text()
    return text[text.index(".control\n") + len(".control\n"):text.index(".endc")].rstrip("\n").split("\n")

# After the level search the stored states are held by .ic and checked before every strike.
STRIKE_OPTIONS = ["* the level cell off for the strikes", "alter @vlevel_vdd[dc] = 0",
                  "* At -40 C the operating point of a run is found only by ngspice's transient op, which holds the",
                  "* .ic states. Source stepping before it loses them (the settled N1 at 0.43 V in place of 0.55 V at",
                  "* ss_cold), and full gmin stepping fails there after about ten seconds, so both are cut short.",
                  "option gminsteps=3 srcsteps=0"]


def rest_expression(cell, stored, node):
    if cell == SETTLED and node in FLOATING:
        return f"${node}_settled"
    return "top" if level(stored, node) else "0"


def second_strikes(charge, index, cell, stored, node):
    """Control lines that strike every other node of the cell again 100 us after the first strike, only from a
    state with a node left wrong and the bit not yet flipped, as the measurement judges it."""
    lines = ["let top = v(vdd)[0]", "let wrong = 0"]
    for name in NODES:
        rest = rest_expression(cell, stored, name)
        lines.append(f"meas tran left_{name} find v(x{cell}.{name}) at={SECOND:.12g}")
        if level(stored, name):
            lines.append(f"let wrong = wrong + (({rest} - left_{name}) gt 0.1 * top)")
        else:
            lines.append(f"let wrong = wrong + ((left_{name} - {rest}) gt 0.1 * top)")
    lines += [f"let flipped = left_st {'lt' if stored else 'gt'} 0.5 * top", "if (wrong gt 0) * (flipped eq 0)"]
    for other_index, other_cell, _, other in cases():
        if other_cell != cell or other == node:
            continue
        lines += [f"alter @isecond{other_index}[m] = {charge}", f"tran 10p {SECOND_STOP:.12g} 0 {SECOND_STEP:.12g}",
                  f"let strike_current = @istrike{index}[current] + @isecond{other_index}[current]",
                  f"wrdata second_{charge}_{index}_{other_index} {probes()} strike_current",
                  f"alter @isecond{other_index}[m] = 0"]
    return lines + ["end"]


def control():
    lines = [LEVEL_SEARCH, ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=12"]
    lines += STRIKE_OPTIONS
    for charge in CHARGES:
        for index, cell, stored, node in cases():
            lines += [f"alter @istrike{index}[m] = {charge}", f"tran 10p {FIRST_STOP} 0 {FIRST_STOP / 100}",
                      f"let strike_current = @istrike{index}[current]",
                      f"wrdata first_{charge}_{index} {probes()} strike_current"]
            if charge in SECOND_CHARGES:
                lines += second_strikes(charge, index, cell, stored, node)
            lines += [f"alter @istrike{index}[m] = 0", "destroy all"]
    lines += ["rusage all", ".endc", ".end"]
    return lines


def macro_bench():
    title = ("strike bench: first and second 5 ps / 50 ps strikes on a cell holding 0 and a cell holding 1, written "
             "through the macro's own drivers, and on a cell holding 0 from its settled levels, generated by "
             "scripts/strike.py")
    body = ["Vlow low_in 0 0", "Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2",
            "Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2", "",
            "* one write of word 0, then the decoders and drivers park",
            "Ven en_in 0 PWL(0 0 4n 0 4.1n {vdd} 8.1n {vdd} 8.2n 0)",
            "Xen en_in 0 0 vdrv vdrv en_w sky130_fd_sc_hd__buf_2",
            "Vwen wen_in 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)",
            "Xwen wen_in 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2",
            "Xeqe_delay wen 0 0 vdrv vdrv eqe_slow sky130_fd_sc_hd__clkdlybuf4s50_1",
            "Xeqe eqe_slow 0 0 vdrv vdrv eqe sky130_fd_sc_hd__buf_4",
            "Xwdec low low low low en_w " + " ".join(f"wwl{w}" for w in range(16)) + " "
            + " ".join(f"wwlb{w}" for w in range(16)) + " vdd 0 row_decoder",
            "Xrwl low 0 0 vdrv vdrv rwl0 sky130_fd_sc_hd__buf_4",
            "Xwd0 low wen eqe wbl0 wblb0 vdd 0 write_driver", "Xwd1 high wen eqe wbl1 wblb1 vdd 0 write_driver",
            "Xpc0 low rbl0 vdd 0 rbl_precharge", "Xpc1 low rbl1 vdd 0 rbl_precharge",
            "* the 15 other cells of each column: wire of the extracted cell, 3.5 fF on each write line and "
            "2.6 fF on rbl",
            "Cwbl0 wbl0 0 53f", "Cwblb0 wblb0 0 53f", "Cwbl1 wbl1 0 53f", "Cwblb1 wblb1 0 53f",
            "Crbl0 rbl0 0 38f", "Crbl1 rbl1 0 38f", "",
            "Xzero wwl0 wwlb0 wbl0 wblb0 rwl0 rbl0 vdd 0 rcs_bitcell",
            "Xone wwl0 wwlb0 wbl1 wblb1 rwl0 rbl1 vdd 0 rcs_bitcell",
            "* word 1 of column 0, never written, its read port off",
            "Xsettled wwl1 wwlb1 wbl0 wblb0 rwl0 rbl0 vdd 0 rcs_bitcell"]
    return title, body


def cell_bench():
    title = ("cell_strike bench: first and second 5 ps / 50 ps strikes on the cell alone, holding 0 and 1, and holding "
             "0 from its settled levels, lines driven through kit buffers, generated by scripts/strike.py")
    body = ["* one write, then every line parks at its idle level",
            "Vwl wl_in 0 PWL(0 0 4n 0 4.1n {vdd} 8.1n {vdd} 8.2n 0)",
            "Xwl wl_in 0 0 vdrv vdrv wwl sky130_fd_sc_hd__buf_4",
            "Xwlb wl_in 0 0 vdrv vdrv wwlb sky130_fd_sc_hd__inv_4",
            "Vone one_in 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)",
            "Xwbl0 0 0 0 vdrv vdrv wbl0 sky130_fd_sc_hd__buf_4",
            "Xwblb0 0 0 0 vdrv vdrv wblb0 sky130_fd_sc_hd__inv_4",
            "Xwbl1 one_in 0 0 vdrv vdrv wbl1 sky130_fd_sc_hd__buf_4",
            "Xwblb1 one_in 0 0 vdrv vdrv wblb1 sky130_fd_sc_hd__inv_4",
            "Xwl_idle 0 0 0 vdrv vdrv wwl_idle sky130_fd_sc_hd__buf_4",
            "Xwlb_idle 0 0 0 vdrv vdrv wwlb_idle sky130_fd_sc_hd__inv_4",
            "Xrwl 0 0 0 vdrv vdrv rwl sky130_fd_sc_hd__buf_2",
            "Xrbl0 0 0 0 vdrv vdrv rbl0 sky130_fd_sc_hd__inv_2",
            "Xrbl1 0 0 0 vdrv vdrv rbl1 sky130_fd_sc_hd__inv_2", "",
            "Xzero wwl wwlb wbl0 wblb0 rwl rbl0 vdd 0 rcs_bitcell",
            "Xone wwl wwlb wbl1 wblb1 rwl rbl1 vdd 0 rcs_bitcell",
            "Xsettled wwl_idle wwlb_idle wbl0 wblb0 rwl rbl0 vdd 0 rcs_bitcell"]
    return title, body


def deck(bench):
    title, body = bench
    lines = [title, ".param n1_level=0 n2_level={vdd}", "", "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", ""]
    lines += body + [""]
    held = [("zero", "0 0 {vdd} {vdd}"), ("one", "{vdd} {vdd} 0 0"), ("settled", "0 {n1_level} {vdd} {n2_level}")]
    lines += ["* stored states held through the operating point, the settled cell at the levels found"]
    for cell, values in held:
        text = " ".join(f"v(x{cell}.{node})={value}" for node, value in zip(NODES, values.split()))
        lines += [f".ic {text}", f".nodeset {text}"]
    lines += ["", "* strikes of 1 fC each, switched on and scaled to the charge by their multipliers"]
    for case in cases():
        lines += strike_sources(*case)
    lines += ["* A source sets its next PWL corner as a breakpoint only once it stands on the last one, and a time",
              "* point within 1e-10 of the maximum step of a corner counts as on it. One missed corner then drops",
              "* the rest of the strike, so every corner is also the first point of a zero source of its own."]
    for start, select in ((FIRST, "first"), (SECOND, "second")):
        for number, (offset, _) in enumerate(strike_shape()):
            lines.append(f"Ipace_{select}{number} pace 0 PWL({start + offset:.12g} 0 {2 * FIRST_STOP:g} 0)")
    lines += ["Rpace pace 0 1", "", "* restores no node by itself, so a recovery time is the devices' own",
              ".option gmin=1e-21",
              ".save " + probes() + " " + " ".join(f"@{name}{index}[current]" for index, *_ in cases()
                                                   for name in ("istrike", "isecond")),
              ".save i(vlevel_n1) i(vlevel_n2) v(xlevel.st) v(xlevel.stb) v(level_vdd)", ""]
    lines += control()
    return "\n".join(lines) + "\n"


def read_waves(path):
    """Rows of (time, twelve storage nodes, vdd, strike current) as written by wrdata with a single scale."""
    if not path.exists():
        raise ValueError(f"{path.name}: missing")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if rows:
                raise ValueError(f"{path.name}: unreadable line {line!r}")
            continue
        if len(values) != COLUMNS:
            raise ValueError(f"{path.name}: {len(values)} columns, expected {COLUMNS}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path.name}: no waveform")
    return rows


def column_of(cell, node):
    return 1 + [name for name, _ in CELLS].index(cell) * 4 + NODES.index(node)


VDD_COLUMN = COLUMNS - 2
CURRENT_COLUMN = COLUMNS - 1


def rest_level(cell, stored, node, vdd, settled):
    """Where a node rests: its rail, or for a floating node of the settled cell the level found for it."""
    if cell == SETTLED and node in FLOATING:
        return settled[node]
    return level(stored, node) * vdd


def distance(value, cell, stored, node, vdd, settled):
    """Distance of a node from where it rests, towards the other rail."""
    rest = rest_level(cell, stored, node, vdd, settled)
    return rest - value if level(stored, node) else value - rest


def wrong_nodes(rows, cell, stored, time, vdd, settled):
    return [node for node in NODES
            if distance(value_at(rows, column_of(cell, node), time), cell, stored, node, vdd, settled) > 0.1 * vdd]


def flipped(rows, cell, stored, times, vdd):
    """The read port is gated by ST, so a flip is ST on the other side of VDD/2 at any judging time."""
    column = column_of(cell, "st")
    return any((value_at(rows, column, time) > vdd / 2) != bool(stored) for time in times)


def check_rest(rows, time, vdd, settled, skip=None):
    """Every stored node of every cell at rest before a strike, the cell named in skip excepted: a driven node no
    more than a tenth of VDD off its rail towards the other rail, the settled N1 and N2 within SET_LEVEL of the
    levels set. Returns the largest distance of a driven node from its rail (mV) with its name, and the settled
    levels found there."""
    worst, where = 0.0, "none"
    for cell, stored in CELLS:
        if cell == skip:
            continue
        for node in NODES:
            value = value_at(rows, column_of(cell, node), time)
            if cell == SETTLED and node in FLOATING:
                if abs(value - settled[node]) > SET_LEVEL:
                    raise ValueError(f"{node.upper()} of the settled cell at {value:.3f} V before the strike, "
                                     f"not at its level {settled[node]:.3f} V")
                continue
            if distance(value, cell, stored, node, vdd, settled) > 0.1 * vdd:
                raise ValueError(f"{node.upper()} of the cell {cell} lost its state before the strike "
                                 f"({value:.3f} V)")
            off = abs(value - level(stored, node) * vdd)
            if off >= worst:
                worst, where = off, f"{node.upper()} of the cell {cell}"
    floating = [value_at(rows, column_of(SETTLED, node), time) for node in FLOATING]
    return worst * 1000, where, floating


def delivered(rows, start):
    """Charge (fC) of the strike current over the strike that starts at start, by the trapezoids of the time
    points that the run took."""
    window = [(row[0], row[CURRENT_COLUMN]) for row in rows if start - 1e-12 <= row[0] <= start + STRIKE_END + 1e-12]
    if len(window) < 2:
        return 0.0
    return charge_of(window) * 1e15


def landed(rows, start, charge, label):
    got = delivered(rows, start)
    if abs(got - charge) > LANDED * charge:
        raise ValueError(f"{label}: the strike delivered {got:.2f} fC of {charge} fC")
    return got


def peak_move(rows, cell, node, start):
    """Largest move of the struck node from where it stood when the strike started, within 2 ns."""
    column = column_of(cell, node)
    rest = value_at(rows, column, start)
    window = [row[column] for row in rows if start <= row[0] <= start + 2e-9]
    if not window:
        raise ValueError("no time point inside the strike")
    return max(abs(value - rest) for value in window)


def recovery(rows, cell, stored, node, start, vdd, settled):
    """Time from the strike until the node is back within 10 % of VDD of its rest level for good, or None."""
    column = column_of(cell, node)
    last_wrong = None
    for row in rows:
        if row[0] >= start and distance(row[column], cell, stored, node, vdd, settled) > 0.1 * vdd:
            last_wrong = row[0]
    if last_wrong is None:
        return 0.0
    if last_wrong >= rows[-1][0]:
        return None
    return last_wrong - start


def describe(cell, stored):
    return "holding 0 from the settled levels" if cell == SETTLED else f"holding {stored}"


def second_strike(folder, charge, index, first_rows, other_index, other, cell, stored, vdd, settled):
    """Judges one second strike: the other cells at rest and the struck cell as the first run left it, the charge
    delivered. Returns the flip, the peak move and a line."""
    label = f"case {index} then {other.upper()} at {charge} fC"
    rows = read_waves(folder / f"second_{charge}_{index}_{other_index}")
    before = SECOND - BEFORE
    try:
        check_rest(rows, before, vdd, settled, skip=cell)
    except ValueError as error:
        raise ValueError(f"{label}: {error}")
    for name in NODES:
        column = column_of(cell, name)
        if abs(value_at(rows, column, before) - value_at(first_rows, column, before)) > SET_LEVEL:
            raise ValueError(f"{label}: {name.upper()} before the second strike differs from the first run")
    got = landed(rows, SECOND, charge, label)
    moved = peak_move(rows, cell, other, SECOND)
    flip = flipped(rows, cell, stored, [SECOND + 20e-9, rows[-1][0]], vdd)
    return flip, moved, f"{label}: {got:.2f} fC delivered, peak move {moved:.2f} V, flip {int(flip)}"


def measure(folder):
    folder = Path(folder)
    vdd = read_waves(folder / f"first_{CHARGES[0]}_1")[0][VDD_COLUMN]
    settled = read_settled(folder / "settled_levels", vdd)
    lines = [f"settled levels holding 0: N1 {settled['n1']:.3f} V, N2 {settled['n2']:.3f} V"]
    figures = {}
    for charge in CHARGES:
        single = second = stuck = 0
        moves = []
        for index, cell, stored, node in cases():
            label = f"case {index} at {charge} fC"
            rows = read_waves(folder / f"first_{charge}_{index}")
            vdd = rows[0][VDD_COLUMN]
            try:
                worst, where, floating = check_rest(rows, FIRST - BEFORE, vdd, settled)
            except ValueError as error:
                raise ValueError(f"{label}: {error}")
            lines.append(f"{label}: before the strike every node at a rail is within {worst:.1f} mV of it "
                         f"(farthest {where}), the settled N1 is at {floating[0]:.3f} V and N2 at {floating[1]:.3f} V")
            got = landed(rows, FIRST, charge, label)
            moves.append(peak_move(rows, cell, node, FIRST))
            lines.append(f"{label}: {describe(cell, stored)}, {node.upper()} struck "
                         f"{'down' if level(stored, node) else 'up'}, {got:.2f} fC delivered, "
                         f"peak move {moves[-1]:.2f} V")
            flip = flipped(rows, cell, stored, [FIRST + 20e-9, rows[-1][0]], vdd)
            wrong = wrong_nodes(rows, cell, stored, SECOND, vdd, settled)
            single += flip
            stuck += len(wrong)
            lines.append(f"{label}: flip {int(flip)}, wrong 100 us after the strike: "
                         f"{' '.join(name.upper() for name in wrong) or 'none'}")
            for name in wrong:
                time = recovery(rows, cell, stored, name, FIRST, vdd, settled)
                text = "not within 1 s" if time is None else f"{time:.3g} s"
                lines.append(f"{label}: {name.upper()} back within 10 % of VDD after {text}")
            if charge not in SECOND_CHARGES or not wrong or flipped(rows, cell, stored, [SECOND], vdd):
                continue
            for other_index, other_cell, _, other in cases():
                if other_cell == cell and other != node:
                    flip2, moved, line = second_strike(folder, charge, index, rows, other_index, other, cell, stored,
                                                       vdd, settled)
                    second += flip2
                    moves.append(moved)
                    lines.append(line)
        figures[f"single_flips_{charge}fc"] = single
        if charge in SECOND_CHARGES:
            figures[f"second_flips_{charge}fc"] = second
        figures[f"flips_{charge}fc"] = single + second
        figures[f"stuck_nodes_{charge}fc"] = stuck
        figures[f"least_move_{charge}fc_v"] = round(min(moves), 4)
    return lines, figures


def main(argv):
    if len(argv) >= 1 and argv[0] == "decks":
        (ROOT / "benches" / "strike.sp").write_text(deck(macro_bench()))
        (ROOT / "benches" / "cell_strike.sp").write_text(deck(cell_bench()))
        return 0
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("strike measurement: no run folder")
        return 1
    try:
        lines, figures = measure(folder)
    except ValueError as error:
        print(f"strike measurement failed: {error}")
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
