#!/usr/bin/env python3
"""Types out the benches whose stimulus or held cells follow from a list: the whole-macro benches from their
cycles, the block benches from their cycles and cells, and the columns of traffic."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 20.0
EDGE = 0.1
INPUT_CHANGE = 3.0
BITS = 16


def value_of(word):
    return ((word << 12) | ((15 - word) << 8) | (word << 4) | (~word & 0xF)) & 0xFFFF


def checkerboard(word, inverse):
    value = 0xAAAA if word % 2 else 0x5555
    return value ^ 0xFFFF if inverse else value


class Stream:
    """A list of cycles: (write word or None, data, read word or None)."""

    def __init__(self):
        self.cycles = []
        self.expect = []

    def cycle(self, write=None, data=0, read=None, wa_idle=0, ra_idle=0):
        self.cycles.append((write, data, read, wa_idle, ra_idle))


def pwl(points):
    return " ".join(f"{time:.3f}n {level}" for time, level in points)


def waveform(levels):
    """levels: list of 0/1 per cycle, applied INPUT_CHANGE after each cycle start."""
    points = [(0.0, "0" if not levels[0] else "{vdd}")]
    last = levels[0]
    for index, level in enumerate(levels):
        if level != last:
            start = index * PERIOD + INPUT_CHANGE
            points.append((start, "{vdd}" if last else "0"))
            points.append((start + EDGE, "{vdd}" if level else "0"))
            last = level
    return pwl(points)


def stimulus(stream):
    cycles = stream.cycles
    signals = {}
    signals["we"] = [1 if write is not None else 0 for write, _, _, _, _ in cycles]
    signals["re"] = [1 if read is not None else 0 for _, _, read, _, _ in cycles]
    for bit in range(4):
        signals[f"wa{bit}"] = [((write if write is not None else idle) >> bit) & 1 for write, _, _, idle, _ in cycles]
        signals[f"ra{bit}"] = [((read if read is not None else idle) >> bit) & 1 for _, _, read, _, idle in cycles]
    for bit in range(BITS):
        signals[f"d{bit}"] = [(data >> bit) & 1 for _, data, _, _, _ in cycles]
    lines = ["* inputs from the tester, through kit buffers on their own supply"]
    for name, levels in signals.items():
        lines.append(f"V{name} {name}_in 0 PWL({waveform(levels)})")
        lines.append(f"X{name} {name}_in 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2")
    count = len(cycles)
    lines.append(f"Vclk clk_in 0 PULSE({{vdd}} 0 {PERIOD / 2:.3f}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE:.3f}n {PERIOD:.3f}n {count})")
    lines.append("Xclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4")
    return lines


def header(title, stream):
    lines = [title, "", "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", ".include $ROOT/macro/rcs_control.spice",
             ".include $ROOT/macro/rcs_column.spice", ".include $ROOT/macro/rcs_sram16x16.spice", ""]
    lines += stimulus(stream)
    d = " ".join(f"d{bit}" for bit in range(BITS))
    q = " ".join(f"q{bit}" for bit in range(BITS))
    lines += ["", "Xmacro clk we wa0 wa1 wa2 wa3 " + d + " re ra0 ra1 ra2 ra3 " + q + " vdd 0 rcs_sram16x16", "",
              "* q loads: one kit flip-flop each"]
    for bit in range(BITS):
        lines.append(f"Xcapture{bit} clk q{bit} 0 0 vdrv vdrv captured{bit} sky130_fd_sc_hd__dfxtp_1")
    return lines


def checks(stream, reads):
    """reads: list of (cycle index, expected value, label). Q is judged just before the CLK rise that ends it."""
    lines = [".control", "set num_threads=1", "run", "let errors = 0", "let half = v(vdd)[0] / 2"]
    for cycle, expected, label in reads:
        time = cycle * PERIOD + PERIOD - 0.2
        lines.append(f"* {label}")
        lines.append("let wrong = 0")
        for bit in range(BITS):
            want = (expected >> bit) & 1
            lines.append(f"meas tran q_{cycle}_{bit} find v(q{bit}) at={time:.3f}n")
            lines.append(f"let wrong = wrong + ((q_{cycle}_{bit} gt half) ne {want})")
        lines.append("let errors = errors + wrong")
        lines.append(f'echo "cycle {cycle}, {label}, expected 0x{expected:04X}: wrong bits $&wrong"')
    lines += ['echo "errors = $&errors"', "rusage all", ".endc", ".end"]
    return lines


def supply_measure(name, start, stop):
    """Average current drawn from the source vdd between start and stop (ns), in uA, printed as name once the
    stored states have been checked."""
    charge = f"{name}_charge"
    return guarded(charge, f"integ i(vdd) from={start:.1f}n to={stop:.1f}n") + [
        missing([charge]),
        "if (lost_states eq 0) * (missing eq 0)",
        f"let {name} = -{charge} / {stop - start:.1f}e-9 * 1e6",
        f'echo "{name} = $&{name}"',
        "end"]


MACRO_OPTIONS = ".option gmin=1e-15 klu"
SUPPLY_SETTLE = 1
SUPPLY_CYCLES = 8

# bypass reuses a device's last evaluation while its terminal voltages move by less than reltol, which leaves
# read-back bits and delays where they were but can move a millivolt disturbance or an integrated current
BYPASS = " bypass=1"


def macro_tran(cycles):
    return f".tran 0.2n {cycles * PERIOD:.1f}n"


def function_bench():
    stream = Stream()
    reads = []
    for word in range(16):
        stream.cycle(write=word, data=value_of(word), read=word - 1 if word else None)
        if word:
            reads.append((len(stream.cycles) - 1, value_of(word - 1), f"read {word - 1} beside write {word}"))
    stream.cycle(read=15, wa_idle=15)
    reads.append((len(stream.cycles) - 1, value_of(15), "read 15"))
    stream.cycle(write=0, data=value_of(0), wa_idle=15, ra_idle=15)
    reads.append((len(stream.cycles) - 1, value_of(15), "q holds through a write-only cycle"))
    for word in range(16):
        stream.cycle(read=word, wa_idle=15)
        reads.append((len(stream.cycles) - 1, value_of(word), f"read back {word}, write address on word 15"))
    lines = header("function bench, generated by scripts/gen_benches.py", stream)
    count = len(stream.cycles)
    lines += ["", MACRO_OPTIONS + BYPASS, ".save " + " ".join(f"v(q{bit})" for bit in range(BITS)) + " v(vdd)",
              macro_tran(count), ""]
    lines += checks(stream, reads)
    return "\n".join(lines) + "\n"


def patterns_bench():
    stream = Stream()
    reads = []
    for word in range(16):
        stream.cycle(write=word, data=checkerboard(word, False))
    for word in range(16):
        stream.cycle(write=word - 1 if word else None, data=checkerboard(word - 1, True) if word else 0, read=word,
                     wa_idle=15)
        reads.append((len(stream.cycles) - 1, checkerboard(word, False), f"checkerboard word {word}"))
    stream.cycle(write=15, data=checkerboard(15, True), ra_idle=15)
    for word in range(16):
        stream.cycle(read=word, wa_idle=15)
        reads.append((len(stream.cycles) - 1, checkerboard(word, True), f"inverse word {word}"))
    lines = header("patterns bench, generated by scripts/gen_benches.py", stream)
    count = len(stream.cycles)
    lines += ["", MACRO_OPTIONS + BYPASS, ".save " + " ".join(f"v(q{bit})" for bit in range(BITS)) + " v(vdd)",
              macro_tran(count), ""]
    lines += checks(stream, reads)
    return "\n".join(lines) + "\n"


def supply_bench():
    """All ones written to word 3 and read back in alternate cycles, with D and WA at 0 in the reads and RA at 0
    in the writes, from an array holding zeros; then four writes of ones into words holding zeros, each read in
    the next cycle."""
    stream = Stream()
    for _ in range(SUPPLY_SETTLE + SUPPLY_CYCLES // 2):
        stream.cycle(write=3, data=0xFFFF)
        stream.cycle(read=3)
    for word in range(4, 4 + SUPPLY_CYCLES // 2):
        stream.cycle(write=word, data=0xFFFF)
        stream.cycle(read=word)
    cells = [(f"xmacro.xcolumn{bit}.xcell{word}", 0) for bit in range(BITS) for word in range(16)]
    lines = header("supply bench, generated by scripts/gen_benches.py", stream)
    lines += ["", "* every word starts holding 0"] + preset(cells)
    start = 2 * SUPPLY_SETTLE * PERIOD
    middle = start + SUPPLY_CYCLES * PERIOD
    lines += ["", MACRO_OPTIONS, ".save i(vdd) v(vdd) " + probes(cells), macro_tran(len(stream.cycles))]
    measure = supply_level() + held_states(cells, time=PERIOD / 2 - 1)
    measure += supply_measure("idd_ua", start, middle) + supply_measure("idd_flip_ua", middle, middle + SUPPLY_CYCLES * PERIOD)
    lines += control(measure)
    return "\n".join(lines) + "\n"


def wordlines(prefix):
    return " ".join(f"{prefix}{word}" for word in range(16))


def slice_top(columns, load_rows, control, read=True, directive=".nodeset"):
    """One or more columns under real decoders, with 15 load cells on each row in load_rows."""
    lines = ["", "* decoders"]
    if control:
        d = "d0 " + " ".join("low" for _ in range(15))
        dl = " ".join(f"dl{bit}" for bit in range(16))
        lines.append(f"Xcontrol clk re we ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3 {d} ral0 ral1 ral2 ral3 wal0 wal1 wal2 wal3 "
                     f"{dl} en_r en_w wen eqe pchb olg vdd 0 rcs_control")
        lines.append(f"Xwdec wal0 wal1 wal2 wal3 en_w {wordlines('wwl')} {wordlines('wwlb')} vdd 0 row_decoder")
        lines.append(f"Xrdec ral0 ral1 ral2 ral3 en_r {wordlines('rwl')} {wordlines('rwlb')} vdd 0 row_decoder")
    else:
        lines.append(f"Xwdec wa0 wa1 wa2 wa3 en_w {wordlines('wwl')} {wordlines('wwlb')} vdd 0 row_decoder")
        if read:
            lines.append(f"Xrdec ra0 ra1 ra2 ra3 en_r {wordlines('rwl')} {wordlines('rwlb')} vdd 0 row_decoder")
        else:
            lines.append("* read wordlines held low")
            lines += [f"Rrwl{word} rwl{word} low 1" for word in range(16)]
    lines.append("* columns")
    if not control:
        lines.append("* the write enable is held high and the lines follow the data, so nothing equalizes them")
    for column, (data, wen, pchb, so) in enumerate(columns):
        equalize = "eqe" if control else "low"
        lines.append(f"Xcol{column} {wordlines('wwl')} {wordlines('wwlb')} {wordlines('rwl')} {pchb} {data} {wen} "
                     f"{equalize} {so} vdd 0 rcs_column")
    lines.append("* the other columns' cells on the rows in use, holding zero, bitlines at their idle levels")
    for word in load_rows:
        for column in range(15):
            name = f"Xload{word}_{column}"
            lines.append(f"{name} wwl{word} wwlb{word} low high rwl{word} vdd vdd 0 rcs_bitcell")
            lines.append(f"{directive} v({name.lower()}.st)=0 v({name.lower()}.n1)=0 v({name.lower()}.stb)={{vdd}} "
                         f"v({name.lower()}.n2)={{vdd}}")
    return lines


def preset_column(column, values, directive=".nodeset"):
    lines = []
    for cell, bit in column_cells(column, values):
        high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines.append(f"{directive} v({cell}.st)={high} v({cell}.n1)={high} v({cell}.stb)={low} v({cell}.n2)={low}")
    return lines


def driven(name, points):
    return [f"V{name} {name}_in 0 PWL({pwl(points)})", f"X{name} {name}_in 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2"]


def level(name, high):
    return [f"V{name} {name}_in 0 {'{vdd}' if high else 0}", f"X{name} {name}_in 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2"]


def pulse(start, width, edge=EDGE):
    return [(0.0, "0"), (start, "0"), (start + edge, "{vdd}"), (start + edge + width, "{vdd}"),
            (start + 2 * edge + width, "0")]


def common():
    return ["Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", ".include $ROOT/macro/rcs_column.spice",
            "Vlow low_in 0 0", "Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2",
            "Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2"]


MISSING = "-1e30"


def control(measure):
    return [".control", "set num_threads=1", "run"] + measure + ["rusage all", ".endc", ".end"]


def supply_level():
    return ["let top = 0", "let top = v(vdd)[0]", "let half = top / 2"]


def guarded(name, text):
    """A measure that leaves its name at MISSING when its signal is absent or never does what it asks."""
    return [f"let {name} = {MISSING}", f"meas tran {name} {text}"]


def clock_fall(name, fall):
    """CLK through half of VDD, falling within 1 ns of its nominal fall in ns."""
    return guarded(name, f"when v(clk)=half fall=1 from={fall - 1:.3f}n to={fall + 1:.3f}n")


def missing(names):
    return "let missing = (top le 0) + " + " + ".join(f"({name} lt -1e29)" for name in names)


def held_states(cells, time=None, nodes=("st", "stb")):
    """Counts the cells of which a node is more than a tenth of VDD off the rail of its stored bit, at the
    operating point or at a time (ns)."""
    lines = ["let lost_states = 0"]
    for index, (cell, bit) in enumerate(cells):
        lines.append("let cell_off = 0")
        for node in nodes:
            high = bit if node in ("st", "n1") else 1 - bit
            if time is None:
                lines += [f"let held = {MISSING}", f"let held = v({cell}.{node})[0]"]
            else:
                lines += guarded(f"held_{node}{index}", f"find v({cell}.{node}) at={time:g}n")
                lines.append(f"let held = held_{node}{index}")
            lines.append(f"let cell_off = cell_off + (abs(held - {'top' if high else '0'}) gt 0.1 * top)")
        lines.append("let lost_states = lost_states + (cell_off gt 0)")
    lines.append('echo "lost_states = $&lost_states"')
    return lines


def column_cells(column, values):
    return [(f"xcol{column}.xcell{word}", bit) for word, bit in enumerate(values)]


def load_cells(load_rows):
    return [(f"xload{word}_{column}", 0) for word in load_rows for column in range(15)]


def probes(cells):
    return " ".join(f"v({cell}.{node})" for cell, _ in cells for node in ("st", "stb"))


def write_measure(cell="xcell6", wordline="wwl6"):
    """Cell set to zero before 8 ns, written one by the pulse at 10 ns and zero by the one at 30 ns."""
    lines = supply_level() + held_states([(cell, 0)], time=8.0, nodes=STORAGE_NODES)
    for node, rises in (("st", True), ("n1", True), ("stb", False), ("n2", False)):
        lines += guarded(f"w1_{node}", f"when v({cell}.{node})=half {'rise' if rises else 'fall'}=last from=10n to=28n")
    for node, rises in (("st", False), ("n1", False), ("stb", True), ("n2", True)):
        lines += guarded(f"w0_{node}", f"when v({cell}.{node})=half {'rise' if rises else 'fall'}=last from=30n to=47n")
    lines += guarded("wl1", f"when v({wordline})=half rise=2") + guarded("wl0", f"when v({wordline})=half rise=3")
    ends = (("st_1", "st", 28), ("stb_1", "stb", 28), ("st_0", "st", 47), ("stb_0", "stb", 47))
    for name, node, time in ends:
        lines += guarded(name, f"find v({cell}.{node}) at={time}n")
    lines += [missing([name for name, _, _ in ends]),
              "let fails = ((st_1 gt half) eq 0) + ((stb_1 gt half) eq 1) + ((st_0 gt half) eq 1) + ((stb_0 gt half) eq 0)",
              "if (lost_states eq 0) * (missing eq 0)", 'echo "fails = $&fails"', "end",
              missing([name for name, _, _ in ends] + ["wl1", "w1_st", "w1_n1", "w1_stb", "w1_n2"]),
              "let last1 = w1_st", "if w1_n1 gt last1", "let last1 = w1_n1", "end",
              "if w1_stb gt last1", "let last1 = w1_stb", "end", "if w1_n2 gt last1", "let last1 = w1_n2", "end",
              "if (lost_states eq 0) * (missing eq 0) * (fails eq 0)",
              "let write_ns = (last1 - wl1) * 1e9", 'echo "write_ns = $&write_ns"', "end"]
    return lines


STORAGE_NODES = ("st", "n1", "stb", "n2")


def lean_top():
    """Supplies, the parked levels, and the decoder row and idle cell that the one-column benches include."""
    return ["Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", ".include $ROOT/macro/decoder_row.spice",
            ".include $ROOT/build/load/rcs_bitcell_load.spice",
            "Vlow low_in 0 0", "Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2",
            "Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2"]


def held_levels(bit):
    """ST N1 STB N2 of an idle cell holding bit."""
    return "vdd vdd 0 0" if bit else "0 0 vdd vdd"


def lean_column(column, prefix, cells, stored, data, read_lines, so):
    """A column whose words in cells are drawn cells and whose other words are idle cells holding stored, with its
    precharge, write driver and sense. cells: word to (write wordline, its bar)."""
    lines = [f"* column {column}"]
    for word in range(16):
        bitlines = f"{prefix}wbl {prefix}wblb"
        read_line = read_lines.get(word, "low")
        if word in cells:
            wordline, wordline_bar = cells[word]
            lines.append(f"X{prefix}cell{word} {wordline} {wordline_bar} {bitlines} {read_line} {prefix}rbl vdd 0 "
                         "rcs_bitcell")
        else:
            lines.append(f"X{prefix}idle{word} low high {bitlines} {read_line} {prefix}rbl vdd 0 "
                         f"{held_levels(stored)} rcs_bitcell_load")
    lines += [f"X{prefix}precharge pchb {prefix}rbl vdd 0 rbl_precharge",
              f"X{prefix}driver {data} wen low {prefix}wbl {prefix}wblb vdd 0 write_driver",
              f"X{prefix}sense {prefix}rbl {so} vdd 0 read_sense"]
    return lines


def preset(cells):
    lines = []
    for cell, bit in cells:
        high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines.append(f".ic v({cell}.st)={high} v({cell}.n1)={high} v({cell}.stb)={low} v({cell}.n2)={low}")
    return lines


def write_bench():
    """Word 6 of one column. The other words of the column and the other cells of row 6 are idle cells holding 0, and
    only row 6 of the decoder is simulated."""
    lines = ["write_2ns bench: 2 ns write wordline pulses write one, then zero, into word 6, generated by "
             "scripts/gen_benches.py"] + lean_top()
    # a long first pulse sets the cell to zero whatever the operating point chose
    lines += driven("en_w", pulse(1.0, 4.0) + [(10.0, "0"), (10.0 + EDGE, "{vdd}"), (12.0, "{vdd}"), (12.0 + EDGE, "0"),
                                               (30.0, "0"), (30.0 + EDGE, "{vdd}"), (32.0, "{vdd}"), (32.0 + EDGE, "0")])
    lines += level("wen", 1)
    lines += driven("d0", [(0.0, "0"), (8.0, "0"), (8.1, "{vdd}"), (28.0, "{vdd}"), (28.1, "0")])
    lines += level("pchb", 0)
    lines += ["", "* row 6, its predecoded address held", "Xrow6 en_w high high wwl6 wwlb6 vdd 0 decoder_row"]
    lines += lean_column(0, "", {6: ("wwl6", "wwlb6")}, 0, "d0", {}, "so")
    lines.append("* the other columns' cells on row 6, bitlines at their idle levels")
    lines += [f"Xrow6_{column} wwl6 wwlb6 low high low vdd vdd 0 {held_levels(0)} rcs_bitcell_load"
              for column in range(1, 16)]
    # .ic holds the state through the operating point, which .nodeset does not under gmin stepping
    lines += preset([("xcell6", 0)])
    cell = "xcell6"
    lines += ["", ".option gmin=1e-15 klu",
              ".save v(wwl6) " + " ".join(f"v({cell}.{node})" for node in STORAGE_NODES) + " v(vdd)",
              ".tran 50p 48n"]
    lines += control(write_measure(cell, "wwl6"))
    return "\n".join(lines) + "\n"


def disturb_measure(cells=(("xcol0_cell0", 0), ("xcol1_cell0", 1)), outputs=("so0", "so1"), held=()):
    """Cells set by writing before 10 ns and read from 10 ns to 21 ns, outputs judged from 12 ns to 20 ns. The held
    cells are checked at 10 ns as well."""
    lines = supply_level() + held_states(list(cells) + list(held), time=10.0, nodes=STORAGE_NODES) + ["let dv = 0"]
    names = []
    # distance of each node from its stored rail, towards the other rail, during the read cycle
    for column, (cell, stored) in enumerate(cells):
        for node, true_node in (("st", True), ("n1", True), ("stb", False), ("n2", False)):
            name = f"{node}{column}"
            probe = f"v({cell}.{node})"
            if (stored == 1) == true_node:
                lines += guarded(f"{name}_low", f"min {probe} from=10n to=21n") + [f"let away = top - {name}_low"]
                names.append(f"{name}_low")
            else:
                lines += guarded(f"{name}_high", f"max {probe} from=10n to=21n") + [f"let away = {name}_high"]
                names.append(f"{name}_high")
            lines += ["if away gt dv", "let dv = away", "end"]
    reads = [f"{output}_read" for output in outputs]
    for name, output in zip(reads, outputs):
        lines += guarded(name, f"max v({output}) from=12n to=20n")
    errors = " + ".join(f"({name} {'gt' if stored == 0 else 'lt'} half)" for name, (_, stored) in zip(reads, cells))
    lines += [missing(names + reads), f"let read_errors = {errors}", "let dv_mv = dv * 1000",
              "if missing eq 0", 'echo "read_errors = $&read_errors"', "end",
              "if (lost_states eq 0) * (missing eq 0)", 'echo "dv_mv = $&dv_mv"', "end"]
    return lines


def disturb_bench():
    """Words 0 and 1 of two columns, holding 0 and 1. The other words are idle cells holding the column's value, and
    only rows 0 and 1 of the write decoder and row 0 of the read decoder are simulated."""
    lines = ["read_disturb bench: word 0 read while word 1 of its column is written the other value, generated by "
             "scripts/gen_benches.py"] + lean_top()
    lines += ["* the write address moves from word 0 to word 1, predecoded"]
    lines += driven("lo0", [(0.0, "{vdd}"), (8.0, "{vdd}"), (8.1, "0")])
    lines += driven("lo1", [(0.0, "0"), (8.0, "0"), (8.1, "{vdd}")])
    lines += driven("pchb", [(0.0, "0"), (10.0, "0"), (10.1, "{vdd}"), (20.0, "{vdd}"), (20.1, "0")])
    lines += driven("en_r", pulse(11.0, 8.0))
    # word 0 is written first, then word 1 takes the other value during the read of word 0
    lines += driven("en_w", pulse(2.0, 4.0)[:-1] + [(6.0 + 2 * EDGE, "0"), (12.0, "0"), (12.0 + EDGE, "{vdd}"),
                                                   (17.0, "{vdd}"), (17.0 + EDGE, "0")])
    lines += level("wen", 1)
    lines += driven("data0", [(0.0, "0"), (8.0, "0"), (8.1, "{vdd}")])
    lines += driven("data1", [(0.0, "{vdd}"), (8.0, "{vdd}"), (8.1, "0")])
    lines += ["", "* write rows 0 and 1, read row 0",
              "Xwrow0 en_w high lo0 wwl0 wwlb0 vdd 0 decoder_row",
              "Xwrow1 en_w high lo1 wwl1 wwlb1 vdd 0 decoder_row",
              "Xrrow0 en_r high high rwl0 rwlb0 vdd 0 decoder_row"]
    cells = {0: ("wwl0", "wwlb0"), 1: ("wwl1", "wwlb1")}
    for column in (0, 1):
        lines += lean_column(column, f"col{column}_", cells, column, f"data{column}", {0: "rwl0"}, f"so{column}")
    lines += preset([(f"xcol{column}_cell{word}", column) for column in (0, 1) for word in (0, 1)])
    lines += ["", ".option gmin=1e-15 klu", ".save " + " ".join(
        f"v(xcol{column}_cell{word}.{node})" for column in (0, 1) for word in (0, 1) for node in STORAGE_NODES)
              + " v(so0) v(so1) v(vdd)", ".tran 50p 21n"]
    lines += control(disturb_measure(held=(("xcol0_cell1", 0), ("xcol1_cell1", 1))))
    return "\n".join(lines) + "\n"


def control_cycles(stream):
    lines = stimulus(stream)
    unused = tuple(f"{kind}d{bit} " for bit in range(1, 16) for kind in ("V", "X"))
    return [line for line in lines if not line.startswith(unused)]


def access_measure(cells, settled, fall0, fall1):
    """Stored states checked at settled, a read of 0 in the access phase after fall0 and a read of 1 after fall1 (ns),
    with RA0 rising before fall1."""
    end0 = fall0 + PERIOD / 2
    end1 = fall1 + PERIOD / 2
    lines = supply_level() + held_states(cells, time=settled)
    lines += guarded("q_read0", f"find v(q) at={end0 - 0.2:.3f}n") + guarded("q_read1", f"find v(q) at={end1 - 0.2:.3f}n")
    lines += guarded("rbl_min0", f"min v(xcol0.rbl) from={fall0:.3f}n to={end0:.3f}n")
    lines += guarded("address", f"when v(ra0)=half rise=1 from={fall1 - 3:.3f}n to={fall1:.3f}n")
    lines += guarded("q_rise", f"when v(q)=half rise=last from={fall1:.3f}n to={end1:.3f}n")
    lines += [missing(["q_read0", "q_read1", "rbl_min0"]),
              "let errors = (q_read0 gt half) + (q_read1 lt half)",
              "let rbl_low0_v = rbl_min0",
              "if missing eq 0", 'echo "read_errors = $&errors"', 'echo "rbl_low0_v = $&rbl_low0_v"', "end",
              missing(["q_read0", "q_read1", "address", "q_rise"]),
              "if (lost_states eq 0) * (missing eq 0) * (errors eq 0)",
              "let t_access_ns = (q_rise - address) * 1e9",
              'echo "t_access_ns = $&t_access_ns"',
              "end"]
    return lines


def window_measure(fall0, fall1, fall2):
    """Times at the pins from CLK fall (ns): Q falling in the read of 0 after fall0, Q valid in the read of 1
    after fall1, and Q falling and coming back in the second read of 1 after fall2."""
    lines = []
    for name, fall in (("clk0", fall0), ("clk1", fall1), ("clk2", fall2)):
        lines += clock_fall(name, fall)
    lines += guarded("q_fall0", f"when v(q)=half fall=1 from={fall0 - 1:.3f}n to={fall0 + PERIOD / 2:.3f}n")
    lines += guarded("q_rise1", f"when v(q)=half rise=last from={fall1 - 1:.3f}n to={fall1 + PERIOD / 2:.3f}n")
    lines += guarded("q_fall2", f"when v(q)=half fall=1 from={fall2 - 1:.3f}n to={fall2 + PERIOD / 2:.3f}n")
    lines += guarded("q_rise2", f"when v(q)=half rise=1 from={fall2 - 1:.3f}n to={fall2 + PERIOD / 2:.3f}n")
    lines += guarded("q_floor2", f"min v(q) from={fall2:.3f}n to={fall2 + PERIOD / 2:.3f}n")
    lines += [missing(["clk0", "clk1", "clk2", "q_fall0", "q_rise1", "q_fall2", "q_rise2", "q_floor2"]),
              "if missing eq 0",
              "let q_valid0_ns = (q_fall0 - clk0) * 1e9", "let q_valid1_ns = (q_rise1 - clk1) * 1e9",
              "let t_qh_ns = (q_fall2 - clk2) * 1e9", "let q_low_ns = (q_rise2 - q_fall2) * 1e9",
              "let q_floor_v = q_floor2",
              'echo "q_valid0_ns = $&q_valid0_ns"', 'echo "q_valid1_ns = $&q_valid1_ns"',
              'echo "t_qh_ns = $&t_qh_ns"', 'echo "q_low_ns = $&q_low_ns"', 'echo "q_floor_v = $&q_floor_v"',
              "end",
              "wrdata window.txt v(clk) v(olg) v(xcol0.rbl) v(so) v(q)"]
    return lines


def access_bench(window=False):
    """window adds a fifth cycle that reads word 1 again and writes out CLK, OLG, RBL, SO and Q for the
    datasheet's read window."""
    stream = Stream()
    stream.cycle(write=0, data=0, ra_idle=2)
    stream.cycle(read=2, wa_idle=15)
    stream.cycle(read=0, wa_idle=15)
    stream.cycle(read=1, wa_idle=15)
    title = "read_access bench: latest legal read address to Q on the critical column"
    if window:
        stream.cycle(read=1, wa_idle=15)
        title = "read_window bench: the read_access bench with a second read of word 1, for the datasheet"
    lines = [title + ", generated by scripts/gen_benches.py", ".param t_su=1.0"] + common()
    lines.append(".include $ROOT/macro/rcs_control.spice")
    stim = control_cycles(stream)
    timed = []
    for line in stim:
        if not line.startswith("Vra"):
            timed.append(line)
            continue
        # read addresses arrive exactly t_su before CLK fall
        bit = int(line[3])
        levels = [((read if read is not None else idle) >> bit) & 1 for _, _, read, _, idle in stream.cycles]
        points = ["0 " + ("{vdd}" if levels[0] else "0")]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                fall = index * PERIOD + PERIOD / 2
                points.append(f"{{{fall:.3f}n-t_su*1n-{EDGE}n}} " + ("{vdd}" if levels[index - 1] else "0"))
                points.append(f"{{{fall:.3f}n-t_su*1n}} " + ("{vdd}" if levels[index] else "0"))
        timed.append(f"Vra{bit} ra{bit}_in 0 PWL({' '.join(points)})")
    lines += timed
    loads = [0, 1, 2]
    stored = [0] + [1] * 15
    # An operating point reached by gmin stepping drops .nodeset values (every cell at ff, 1.98 V, -40 C), so
    # the cells are held by .ic through the operating point and checked after they have settled.
    lines += slice_top([("dl0", "wen", "pchb", "so")], loads, control=True, directive=".ic")
    lines += preset_column(0, stored, directive=".ic")
    lines += ["Xlatch so olg 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1",
              "Xcapture clk q 0 0 vdrv vdrv captured sky130_fd_sc_hd__dfxtp_1"]
    count = len(stream.cycles)
    fall0 = 2 * PERIOD + PERIOD / 2
    fall1 = 3 * PERIOD + PERIOD / 2
    cells = column_cells(0, stored) + load_cells(loads)
    # KLU reaches this operating point by gmin stepping, through which .ic holds the cells
    saved = "v(q) v(ra0) v(xcol0.rbl) v(vdd) v(so) " + ("v(clk) v(olg) " if window else "") + probes(cells)
    lines += ["", ".option gmin=1e-15 klu" + BYPASS, ".save " + saved, f".tran 50p {count * PERIOD:.1f}n"]
    measure = access_measure(cells, PERIOD / 2 - 1, fall0, fall1)
    if window:
        measure += window_measure(fall0, fall1, fall1 + PERIOD)
    lines += control(measure)
    return "\n".join(lines) + "\n"


def edges_measure(cells):
    """A write of word 5 in the cycle from 0 ns, its read from 20 ns and a write of another word from 40 ns."""
    lines = supply_level() + held_states(cells)
    lines += guarded("wwl_off", "when v(wwl5)=0.3 fall=1")
    # the park is the last fall of the cycle, because the cell being written can pull the line down for a moment
    lines += guarded("wbl_moves", "when v(xcol0.wbl)=top*0.9 fall=last from=10n to=40n")
    lines += guarded("rwl_off", "when v(rwl5)=0.3 fall=1")
    lines += guarded("pchb_falls", "when v(pchb)=top*0.9 fall=1 from=30n")
    # settling of the write of one: both lines within a tenth of VDD of their rails before the wordline
    # passes 0.3 V
    lines += guarded("wwl_on", "when v(wwl5)=0.3 rise=1")
    lines += guarded("wbl_high", "when v(xcol0.wbl)=top*0.9 rise=1 from=10n")
    lines += guarded("wblb_low", "when v(xcol0.wblb)=top*0.1 fall=1 from=10n")
    lines += [missing(["wwl_off", "wbl_moves", "rwl_off", "pchb_falls", "wwl_on", "wbl_high", "wblb_low"]),
              "let write_margin_ns = (wbl_moves - wwl_off) * 1e9",
              "let read_margin_ns = (pchb_falls - rwl_off) * 1e9",
              "let settled = (wbl_high gt wblb_low) * wbl_high + (wbl_high le wblb_low) * wblb_low",
              "let settle_margin_ns = (wwl_on - settled) * 1e9",
              "if (lost_states eq 0) * (missing eq 0)",
              'echo "write_margin_ns = $&write_margin_ns"', 'echo "read_margin_ns = $&read_margin_ns"',
              'echo "settle_margin_ns = $&settle_margin_ns"', "end"]
    return lines


def edges_bench():
    stream = Stream()
    stream.cycle(write=5, data=1)
    stream.cycle(read=5, wa_idle=5)
    stream.cycle(write=6, data=0, ra_idle=5)
    lines = ["edges bench: wordlines fall before the write bitlines and the precharge move, generated by "
             "scripts/gen_benches.py"] + common()
    lines.append(".include $ROOT/macro/rcs_control.spice")
    lines += control_cycles(stream)
    loads = [5]
    lines += slice_top([("dl0", "wen", "pchb", "so")], loads, control=True)
    cells = load_cells(loads)
    lines += ["", ".option gmin=1e-15 klu",
              ".save v(wwl5) v(rwl5) v(xcol0.wbl) v(xcol0.wblb) v(pchb) v(vdd) " + probes(cells),
              f".tran 50p {len(stream.cycles) * PERIOD:.1f}n"]
    lines += control(edges_measure(cells))
    return "\n".join(lines) + "\n"


def traffic_column():
    """The two columns of the traffic bench: words 0 and 1 drawn cells, words 2 to 15 idle cells holding 0 on the
    decoder's wordlines, and word 1 of both columns starting from .ic holding 0 (it is written in the traffic)."""
    ports = " ".join(f"{line}{word}" for line in ("WWL", "WWLB", "RWL") for word in range(16))
    lines = ["* columns of the traffic bench, generated by scripts/gen_benches.py",
             f".subckt traffic_column {ports} PCHB D WEN EQE SO VDD VSS"]
    for word in range(16):
        if word < 2:
            lines.append(f"Xcell{word} WWL{word} WWLB{word} WBL WBLB RWL{word} RBL VDD VSS rcs_bitcell")
        else:
            lines.append(f"Xcell{word} WWL{word} WWLB{word} WBL WBLB RWL{word} RBL VDD VSS VSS VSS VDD VDD "
                         "rcs_bitcell_load")
    lines += ["Xprecharge PCHB RBL VDD VSS rbl_precharge", "Xdriver D WEN EQE WBL WBLB VDD VSS write_driver",
              "Xsense RBL SO VDD VSS read_sense", ".ends"]
    lines += preset([(f"xcol{column}.xcell1", 0) for column in (0, 1)])
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "benches" / "function.sp").write_text(function_bench())
    (ROOT / "benches" / "patterns.sp").write_text(patterns_bench())
    (ROOT / "benches" / "supply.sp").write_text(supply_bench())
    (ROOT / "benches" / "write_2ns.sp").write_text(write_bench())
    (ROOT / "benches" / "read_disturb.sp").write_text(disturb_bench())
    (ROOT / "benches" / "read_access.sp").write_text(access_bench())
    (ROOT / "benches" / "read_window.sp").write_text(access_bench(window=True))
    (ROOT / "benches" / "edges.sp").write_text(edges_bench())
    (ROOT / "benches" / "traffic_column.spice").write_text(traffic_column())
