import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import strike  # noqa: E402


def run_deck(text):
    """Runs a deck of ideal sources in ngspice and returns the name = number lines it printed."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is missing")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "case.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", output, re.M)}, output


def q_sources(levels, vdd=1.8):
    """levels: per bit, a list of (time ns, 0 or 1) steps."""
    lines = [f"Vdd vdd 0 {vdd}", "Rdd vdd 0 1k"]
    for bit in range(16):
        points = " ".join(f"{time}n {vdd * level}" for time, level in levels.get(bit, [(0, 0)]))
        lines.append(f"Vq{bit} q{bit} 0 PWL({points})")
        lines.append(f"Rq{bit} q{bit} 0 1k")
    return lines


class ReadChecks(unittest.TestCase):
    def deck(self, levels, reads):
        stream = gen_benches.Stream()
        lines = ["q check case"] + q_sources(levels) + [".tran 0.1n 60n"]
        lines += gen_benches.checks(stream, reads)
        return "\n".join(lines) + "\n"

    def test_all_bits_right(self):
        levels = {bit: [(0, (0x5A5A >> bit) & 1)] for bit in range(16)}
        figures, _ = run_deck(self.deck(levels, [(1, 0x5A5A, "word")]))
        self.assertEqual(figures["errors"], 0)

    def test_counts_each_wrong_bit(self):
        levels = {bit: [(0, (0x5A5A >> bit) & 1)] for bit in range(16)}
        levels[0] = [(0, 1)]
        levels[15] = [(0, 1)]
        figures, _ = run_deck(self.deck(levels, [(1, 0x5A5A, "word")]))
        self.assertEqual(figures["errors"], 2)

    def test_judges_just_before_the_clock_rise(self):
        # bit 3 turns right 0.5 ns before the judging time of cycle 1 (39.8 ns) and wrong just after
        levels = {bit: [(0, 0)] for bit in range(16)}
        levels[3] = [(0, 0), (39.3, 0), (39.31, 1), (39.9, 1), (39.91, 0)]
        figures, _ = run_deck(self.deck(levels, [(1, 0x0008, "word")]))
        self.assertEqual(figures["errors"], 0)

    def test_sums_over_reads(self):
        levels = {bit: [(0, 1)] for bit in range(16)}
        figures, _ = run_deck(self.deck(levels, [(0, 0x0000, "zeros"), (1, 0xFFFF, "ones")]))
        self.assertEqual(figures["errors"], 16)


class SupplyCurrent(unittest.TestCase):
    def deck(self, current_ua, outside_ua, lost=0):
        lines = ["supply case", "Vdd vdd 0 1.8",
                 f"Idd vdd 0 PWL(0 {outside_ua}u 79.9n {outside_ua}u 80n {current_ua}u 240n {current_ua}u "
                 f"240.1n {outside_ua}u)", ".tran 0.2n 260n"]
        measure = gen_benches.supply_level() + [f"let lost_states = {lost}"] + gen_benches.supply_measure("idd_ua", 80.0, 240.0)
        return "\n".join(lines + gen_benches.control(measure)) + "\n"

    def test_known_average(self):
        figures, _ = run_deck(self.deck(100, 900))
        self.assertAlmostEqual(figures["idd_ua"], 100, delta=3)

    def test_larger_current_reads_larger(self):
        low, _ = run_deck(self.deck(50, 0))
        high, _ = run_deck(self.deck(200, 0))
        self.assertAlmostEqual(high["idd_ua"] / low["idd_ua"], 4, delta=0.2)

    def test_current_into_the_source_reads_negative(self):
        figures, _ = run_deck(self.deck(-100, 0))
        self.assertLess(figures["idd_ua"], 0)

    def test_missing_source_fails(self):
        lines = ["supply case", "Vother vother 0 1.8", "R1 vother 0 1k", ".tran 0.2n 260n"]
        measure = gen_benches.supply_level() + ["let lost_states = 0"] + gen_benches.supply_measure("idd_ua", 80.0, 240.0)
        figures, output = run_deck("\n".join(lines + gen_benches.control(measure)) + "\n")
        self.assertNotIn("idd_ua", figures)

    def test_lost_state_gives_no_figure(self):
        figures, _ = run_deck(self.deck(100, 0, lost=1))
        self.assertNotIn("idd_ua", figures)



def node_sources(nodes, vdd=1.8):
    """nodes: {node: [(time ns, volts), ...]}, each an ideal PWL source with a load."""
    lines = [f"Vdd vdd 0 {vdd}", "Rdd vdd 0 1k"]
    for index, (node, points) in enumerate(nodes.items()):
        lines.append(f"Vnode{index} {node} 0 PWL({' '.join(f'{time}n {level}' for time, level in points)})")
        lines.append(f"Rnode{index} {node} 0 1k")
    return lines


def measure_deck(nodes, stop, measure):
    lines = ["measurement case"] + node_sources(nodes) + [f".tran 10p {stop}n"] + gen_benches.control(measure)
    return "\n".join(lines) + "\n"


def edge(start, low, high, rise_ns=0.1):
    """A step from low to high that crosses half-way at start (ns)."""
    return [(start - rise_ns / 2, low), (start + rise_ns / 2, high)]


def flat(level):
    return [(0, level)]


class WriteTime(unittest.TestCase):
    cell = "xcell6"

    def nodes(self, crossing=None, st_end=(1.8, 0.0), set_level=0.0, set_node="st"):
        """The wordline crosses half-way at 1.05, 10.05 and 30.05 ns; crossing gives each node's write of one."""
        crossing = crossing or {"st": 10.6, "n1": 10.5, "stb": 10.7, "n2": 10.8}
        wordline = [(0, 0)]
        for start in (1.0, 10.0, 30.0):
            wordline += [(start, 0), (start + 0.1, 1.8), (start + 2.0, 1.8), (start + 2.1, 0)]
        nodes = {"wwl6": wordline}
        for node, true_node in (("st", True), ("n1", True), ("stb", False), ("n2", False)):
            low, high = (0.0, 1.8) if true_node else (1.8, 0.0)
            first = set_level if node == set_node else low
            points = [(0, first), (9.0, first), (9.1, low)] + edge(crossing[node], low, high)
            written_one = st_end[0] if node == "st" else high
            written_zero = st_end[1] if node == "st" else low
            points += [(29.0, written_one)] + edge(30.3, written_one, written_zero)
            nodes[f"{self.cell}.{node}"] = points
        return nodes

    def run_case(self, **options):
        return run_deck(measure_deck(self.nodes(**options), 48, gen_benches.write_measure()))

    def test_known_write_time(self):
        figures, _ = self.run_case()
        self.assertEqual(figures["lost_states"], 0)
        self.assertEqual(figures["fails"], 0)
        self.assertAlmostEqual(figures["write_ns"], 10.8 - 10.05, delta=0.01)

    def test_latest_node_sets_the_time_in_either_order(self):
        late_st, _ = self.run_case(crossing={"st": 11.2, "n1": 10.5, "stb": 10.7, "n2": 10.4})
        late_n1, _ = self.run_case(crossing={"st": 10.4, "n1": 11.6, "stb": 10.7, "n2": 10.5})
        self.assertAlmostEqual(late_st["write_ns"], 11.2 - 10.05, delta=0.01)
        self.assertAlmostEqual(late_n1["write_ns"], 11.6 - 10.05, delta=0.01)

    def test_unwritten_one_counts_a_failure(self):
        figures, _ = self.run_case(st_end=(0.0, 0.0))
        self.assertEqual(figures["fails"], 1)
        self.assertNotIn("write_ns", figures)

    def test_lost_zero_before_the_write_prints_no_figure(self):
        figures, _ = self.run_case(set_level=0.3)
        self.assertEqual(figures["lost_states"], 1)
        self.assertNotIn("fails", figures)
        self.assertNotIn("write_ns", figures)

    def test_floating_node_off_its_rail_before_the_write_prints_no_figure(self):
        figures, _ = self.run_case(set_level=1.8 - 0.3, set_node="n2")
        self.assertEqual(figures["lost_states"], 1)
        self.assertNotIn("fails", figures)

    def test_level_within_a_tenth_of_vdd_is_held(self):
        figures, _ = self.run_case(set_level=0.15)
        self.assertEqual(figures["lost_states"], 0)
        self.assertEqual(figures["fails"], 0)

    def test_missing_node_prints_no_figure(self):
        nodes = self.nodes()
        del nodes[f"{self.cell}.stb"]
        figures, _ = run_deck(measure_deck(nodes, 48, gen_benches.write_measure()))
        self.assertNotIn("fails", figures)
        self.assertNotIn("write_ns", figures)


class ReadDisturb(unittest.TestCase):
    cells = (("xcol0_cell0", 0), ("xcol1_cell0", 1))

    def nodes(self, bumps=None, so=(0.0, 1.8), held=None):
        """Each node at the rail of its cell's stored value; bumps: {(column, node): (time ns, volts)}."""
        bumps = bumps or {}
        held = held or {}
        nodes = {}
        for column, (cell, stored) in enumerate(self.cells):
            for node, true_node in (("st", True), ("n1", True), ("stb", False), ("n2", False)):
                rail = 1.8 if (stored == 1) == true_node else 0.0
                start = held.get((column, node), rail)
                points = [(0, start), (11.0, start), (11.5, rail)]
                if (column, node) in bumps:
                    time, level = bumps[(column, node)]
                    points += [(time - 0.2, rail), (time, level), (time + 0.2, rail)]
                nodes[f"{cell}.{node}"] = points
        nodes["so0"] = flat(so[0])
        nodes["so1"] = flat(so[1])
        return nodes

    def run_case(self, **options):
        return run_deck(measure_deck(self.nodes(**options), 24, gen_benches.disturb_measure()))

    def test_quiet_cells_read_right(self):
        figures, _ = self.run_case()
        self.assertEqual(figures["lost_states"], 0)
        self.assertEqual(figures["read_errors"], 0)
        self.assertAlmostEqual(figures["dv_mv"], 0, delta=0.5)

    def test_low_node_rising(self):
        figures, _ = self.run_case(bumps={(0, "st"): (14.0, 0.03)})
        self.assertAlmostEqual(figures["dv_mv"], 30, delta=0.5)

    def test_high_node_falling_counts_its_distance_from_vdd(self):
        figures, _ = self.run_case(bumps={(1, "n1"): (16.0, 1.8 - 0.06)})
        self.assertAlmostEqual(figures["dv_mv"], 60, delta=0.5)

    def test_largest_in_either_order(self):
        first, _ = self.run_case(bumps={(0, "st"): (13.0, 0.08), (1, "stb"): (15.0, 0.02)})
        second, _ = self.run_case(bumps={(0, "st"): (13.0, 0.02), (1, "stb"): (15.0, 0.08)})
        self.assertAlmostEqual(first["dv_mv"], 80, delta=0.5)
        self.assertAlmostEqual(second["dv_mv"], 80, delta=0.5)

    def test_move_outside_the_read_cycle_is_not_counted(self):
        figures, _ = self.run_case(bumps={(0, "st"): (22.0, 0.5)})
        self.assertAlmostEqual(figures["dv_mv"], 0, delta=0.5)

    def test_wrong_reads_are_counted(self):
        figures, _ = self.run_case(so=(1.8, 0.0))
        self.assertEqual(figures["read_errors"], 2)

    def test_state_lost_before_the_read_prints_no_figure(self):
        figures, _ = self.run_case(held={(1, "stb"): 0.9})
        self.assertEqual(figures["lost_states"], 1)
        self.assertNotIn("dv_mv", figures)

    def test_floating_node_lost_before_the_read_prints_no_figure(self):
        figures, _ = self.run_case(held={(0, "n1"): 0.3})
        self.assertEqual(figures["lost_states"], 1)
        self.assertNotIn("dv_mv", figures)

    def test_held_cell_of_the_other_word_is_checked(self):
        nodes = self.nodes()
        for node, level in (("st", 1.8), ("n1", 1.8), ("stb", 0.0), ("n2", 0.6)):
            nodes[f"xcol1_cell1.{node}"] = flat(level)
        measure = gen_benches.disturb_measure(held=(("xcol1_cell1", 1),))
        figures, _ = run_deck(measure_deck(nodes, 24, measure))
        self.assertEqual(figures["lost_states"], 1)
        self.assertNotIn("dv_mv", figures)
        nodes["xcol1_cell1.n2"] = flat(0.1)
        figures, _ = run_deck(measure_deck(nodes, 24, measure))
        self.assertEqual(figures["lost_states"], 0)
        self.assertIn("dv_mv", figures)

    def test_missing_node_prints_no_figure(self):
        nodes = self.nodes()
        del nodes["xcol1_cell0.n2"]
        figures, _ = run_deck(measure_deck(nodes, 24, gen_benches.disturb_measure()))
        self.assertNotIn("dv_mv", figures)


class ReadAccess(unittest.TestCase):
    cells = [("xcol0.xcell0", 0), ("xcol0.xcell1", 1), ("xload0_0", 0)]
    settled, fall0, fall1 = 9.0, 50.0, 70.0

    def nodes(self, q=None, address=68.9, held=None):
        held = held or {}
        q = q or [(0, 0.0), (71.0, 0.0), (73.1, 1.8)]
        nodes = {"q": q, "ra0": [(0, 0.0)] + edge(address, 0.0, 1.8), "xcol0.rbl": [(0, 1.8), (52.0, 1.8), (53.0, 1.5),
                                                                                      (59.0, 1.5), (60.0, 1.8)]}
        for cell, bit in self.cells:
            nodes[f"{cell}.st"] = flat(held.get(f"{cell}.st", 1.8 * bit))
            nodes[f"{cell}.stb"] = flat(held.get(f"{cell}.stb", 1.8 * (1 - bit)))
        return nodes

    def run_case(self, **options):
        measure = gen_benches.access_measure(self.cells, self.settled, self.fall0, self.fall1)
        return run_deck(measure_deck(self.nodes(**options), 80, measure))

    def test_known_access_time(self):
        figures, _ = self.run_case()
        self.assertEqual(figures["lost_states"], 0)
        self.assertEqual(figures["read_errors"], 0)
        self.assertAlmostEqual(figures["rbl_low0_v"], 1.5, delta=0.005)
        # q crosses half-way at 72.05 ns
        self.assertAlmostEqual(figures["t_access_ns"], 72.05 - 68.9, delta=0.01)

    def test_last_rise_of_q_is_timed(self):
        glitch = [(0, 0.0), (71.0, 0.0), (71.2, 1.8), (71.6, 1.8), (71.8, 0.0), (73.0, 0.0), (74.0, 1.8)]
        figures, _ = self.run_case(q=glitch)
        self.assertAlmostEqual(figures["t_access_ns"], 73.5 - 68.9, delta=0.01)

    def test_read_of_zero_returning_one_prints_no_time(self):
        figures, _ = self.run_case(q=[(0, 1.8)])
        self.assertEqual(figures["read_errors"], 1)
        self.assertNotIn("t_access_ns", figures)

    def test_read_of_one_returning_zero_prints_no_time(self):
        figures, _ = self.run_case(q=[(0, 0.0)])
        self.assertEqual(figures["read_errors"], 1)
        self.assertNotIn("t_access_ns", figures)

    def test_lost_states_are_counted_per_cell(self):
        figures, _ = self.run_case(held={"xcol0.xcell1.st": 0.38, "xcol0.xcell1.stb": 0.5, "xload0_0.stb": 1.5})
        self.assertEqual(figures["lost_states"], 2)
        self.assertNotIn("t_access_ns", figures)

    def test_state_lost_while_settling_is_counted(self):
        nodes = self.nodes()
        nodes["xcol0.xcell1.st"] = [(0, 1.8), (4.0, 1.8), (6.0, 0.38)]
        measure = gen_benches.access_measure(self.cells, self.settled, self.fall0, self.fall1)
        figures, _ = run_deck(measure_deck(nodes, 80, measure))
        self.assertEqual(figures["lost_states"], 1)
        self.assertNotIn("t_access_ns", figures)

    def test_state_off_by_less_than_a_tenth_of_vdd_is_held(self):
        figures, _ = self.run_case(held={"xcol0.xcell1.st": 1.65, "xload0_0.st": 0.17})
        self.assertEqual(figures["lost_states"], 0)
        self.assertIn("t_access_ns", figures)

    def test_missing_cell_node_counts_as_lost(self):
        nodes = self.nodes()
        del nodes["xload0_0.st"]
        measure = gen_benches.access_measure(self.cells, self.settled, self.fall0, self.fall1)
        figures, _ = run_deck(measure_deck(nodes, 80, measure))
        self.assertEqual(figures["lost_states"], 1)
        self.assertNotIn("t_access_ns", figures)

    def test_missing_address_prints_no_time(self):
        nodes = self.nodes()
        del nodes["ra0"]
        measure = gen_benches.access_measure(self.cells, self.settled, self.fall0, self.fall1)
        figures, _ = run_deck(measure_deck(nodes, 80, measure))
        self.assertNotIn("t_access_ns", figures)


class Edges(unittest.TestCase):
    cells = [("xload5_0", 0), ("xload5_1", 0)]

    def nodes(self, wbl_moves=15.4, pchb_falls=42.3, held=0.0, wbl_rises=11.0, wblb_falls=11.2):
        """WBL rises from 0 and WBLB falls from 1.8 over 0.2 ns from the times given, so each crosses its
        tenth of VDD 0.18 ns later; wwl5 crosses 0.3 V rising at 12.0167 ns."""
        nodes = {"wwl5": [(0, 0.0), (12.0, 0.0), (12.1, 1.8), (14.4, 1.8), (14.6, 0.0)],
                 "rwl5": [(0, 0.0), (25.0, 0.0), (25.1, 1.8), (40.4, 1.8), (40.6, 0.0)],
                 "xcol0.wbl": [(0, 0.0), (wbl_rises, 0.0), (wbl_rises + 0.2, 1.8), (wbl_moves - 0.1, 1.8),
                               (wbl_moves + 0.1, 1.8 * 0.8)],
                 "xcol0.wblb": [(0, 1.8), (wblb_falls, 1.8), (wblb_falls + 0.2, 0.0)],
                 "pchb": [(0, 1.8), (pchb_falls - 0.1, 1.8), (pchb_falls + 0.1, 1.8 * 0.8)]}
        for cell, _ in self.cells:
            nodes[f"{cell}.st"] = flat(held)
            nodes[f"{cell}.stb"] = flat(1.8)
        return nodes

    def run_case(self, **options):
        return run_deck(measure_deck(self.nodes(**options), 60, gen_benches.edges_measure(self.cells)))

    def test_known_margins(self):
        figures, _ = self.run_case()
        self.assertEqual(figures["lost_states"], 0)
        # wwl5 crosses 0.3 V at 14.5667 ns, rwl5 at 40.5667 ns
        self.assertAlmostEqual(figures["write_margin_ns"], 15.4 - 14.5667, delta=0.01)
        self.assertAlmostEqual(figures["read_margin_ns"], 42.3 - 40.5667, delta=0.01)

    def test_bitline_moving_first_is_negative(self):
        figures, _ = self.run_case(wbl_moves=13.0, pchb_falls=39.0)
        self.assertAlmostEqual(figures["write_margin_ns"], 13.0 - 14.5667, delta=0.01)
        self.assertAlmostEqual(figures["read_margin_ns"], 39.0 - 40.5667, delta=0.01)

    def test_dip_while_the_cell_flips_is_not_the_park(self):
        nodes = self.nodes()
        nodes["xcol0.wbl"] = [(0, 0.0), (11.0, 0.0), (11.2, 1.8), (12.5, 1.8), (12.7, 1.5), (13.1, 1.8), (15.3, 1.8),
                              (15.5, 1.8 * 0.8)]
        figures, _ = run_deck(measure_deck(nodes, 60, gen_benches.edges_measure(self.cells)))
        self.assertAlmostEqual(figures["write_margin_ns"], 15.4 - 14.5667, delta=0.01)

    def test_settle_margin_takes_the_later_line(self):
        figures, _ = self.run_case()
        self.assertAlmostEqual(figures["settle_margin_ns"], 12.0167 - 11.38, delta=0.01)
        figures, _ = self.run_case(wbl_rises=11.3, wblb_falls=10.5)
        self.assertAlmostEqual(figures["settle_margin_ns"], 12.0167 - 11.48, delta=0.01)

    def test_lines_settling_after_the_wordline_are_negative(self):
        figures, _ = self.run_case(wbl_rises=12.2, wblb_falls=11.0)
        self.assertAlmostEqual(figures["settle_margin_ns"], 12.0167 - 12.38, delta=0.01)

    def test_line_that_never_settles_prints_no_margin(self):
        nodes = self.nodes()
        nodes["xcol0.wblb"] = [(0, 1.8), (11.2, 1.8), (11.4, 0.5)]
        figures, _ = run_deck(measure_deck(nodes, 60, gen_benches.edges_measure(self.cells)))
        self.assertNotIn("settle_margin_ns", figures)

    def test_lost_load_state_prints_no_margin(self):
        figures, _ = self.run_case(held=0.4)
        self.assertEqual(figures["lost_states"], 2)
        self.assertNotIn("write_margin_ns", figures)

    def test_precharge_that_never_falls_prints_no_margin(self):
        nodes = self.nodes()
        nodes["pchb"] = flat(1.8)
        figures, _ = run_deck(measure_deck(nodes, 60, gen_benches.edges_measure(self.cells)))
        self.assertNotIn("read_margin_ns", figures)


def run_in_folder(text, name):
    """Runs a deck in ngspice in its own folder and returns one file that it wrote there, or None."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is missing")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "case.sp"
        deck.write_text(text)
        subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
        written = Path(folder) / name
        return written.read_text() if written.exists() else None


class LevelSearch(unittest.TestCase):
    """Resistors and current sources stand in for the level cell: N1 takes 1 uA from its rail side and gives
    back V/R, so it settles where V = R x 1 uA, and N2 the same below its supply."""

    def deck(self, n1_push="1u", n1_resistor="550k", n2_pull="1u", n2_resistor="880k"):
        lines = ["level search case", ".param n1_level=0 n2_level=0", "Vdd vdd 0 1.8", "Rdd vdd 0 1k",
                 "Vlevel_vdd level_vdd 0 1.8", "Vlevel_n1 xlevel.n1 0 0", "Vlevel_n2 level_vdd xlevel.n2 0",
                 f"I1 0 xlevel.n1 {n1_push}", f"R1 xlevel.n1 0 {n1_resistor}",
                 f"I2 xlevel.n2 0 {n2_pull}", f"R2 xlevel.n2 level_vdd {n2_resistor}",
                 "Vst xlevel.st 0 0", "Vstb xlevel.stb 0 1.8", ".control"]
        lines += strike.level_search() + [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def levels(self, **options):
        text = run_in_folder(self.deck(**options), "settled_levels")
        if text is None:
            return None
        return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}

    def test_known_levels(self):
        levels = self.levels()
        self.assertAlmostEqual(levels["n1_level"], 0.55, delta=0.001)
        self.assertAlmostEqual(levels["n2_level"], 1.8 - 0.88, delta=0.001)
        self.assertEqual(levels["n1_sweep_stb"], 1.8)

    def test_unequal_levels_in_both_orders(self):
        levels = self.levels(n1_resistor="880k", n2_resistor="550k")
        self.assertAlmostEqual(levels["n1_level"], 0.88, delta=0.001)
        self.assertAlmostEqual(levels["n2_level"], 1.8 - 0.55, delta=0.001)

    def test_node_pushed_onto_its_rail_rests_there(self):
        levels = self.levels(n1_push="-1u", n2_pull="-1u")
        self.assertEqual(levels["n1_level"], 0)
        self.assertAlmostEqual(levels["n2_level"], 1.8, delta=1e-6)

    def test_node_that_never_turns_gives_no_level(self):
        levels = self.levels(n1_resistor="1e12")
        self.assertEqual(levels["n1_level"], -1)

    def test_missing_forced_node_gives_no_level(self):
        text = run_in_folder(self.deck().replace("Vlevel_n2 level_vdd xlevel.n2 0\n", ""), "settled_levels")
        self.assertIn("n2_level = -1", text)

    def test_every_bench_includes_the_one_search(self):
        for deck in ("leakage.sp", "retention.sp", "strike.sp", "cell_strike.sp"):
            text = (ROOT / "benches" / deck).read_text()
            self.assertIn(strike.LEVEL_SEARCH + "\n.control\n", text)
            self.assertNotIn("foreach node n1 n2", text)


if __name__ == "__main__":
    unittest.main()
