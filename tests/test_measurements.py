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
    def deck(self, current_ua, outside_ua):
        lines = ["supply case", "Vdd vdd 0 1.8",
                 f"Idd vdd 0 PWL(0 {outside_ua}u 79.9n {outside_ua}u 80n {current_ua}u 240n {current_ua}u "
                 f"240.1n {outside_ua}u)", ".tran 0.2n 260n"]
        lines += gen_benches.supply_measure(80.0, 240.0)
        return "\n".join(lines + [".end"]) + "\n"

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
        lines += gen_benches.supply_measure(80.0, 240.0)
        figures, output = run_deck("\n".join(lines + [".end"]) + "\n")
        self.assertNotIn("idd_ua", figures)


if __name__ == "__main__":
    unittest.main()
