import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bist_bench  # noqa: E402


class ModelRules(unittest.TestCase):
    def test_model_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            output = bist_bench.simulate(
                Path(folder), [ROOT / "model/rcs_sram16x16.sv", ROOT / "tests/rcs_sram16x16_tb.sv"], "model")
        self.assertTrue(bist_bench.verdict(output, "model"), output)


class Parsing(unittest.TestCase):
    def test_verdicts(self):
        self.assertTrue(bist_bench.verdict("verdict = pass\nBENCH PASS\n", "run"))
        self.assertFalse(bist_bench.verdict("BENCH FAIL errors = 2\n", "run"))

    def test_missing_verdict_fails(self):
        with self.assertRaises(bist_bench.BenchError):
            bist_bench.verdict("verdict = pass\n", "run")

    def test_figure(self):
        self.assertEqual(bist_bench.figure("samples = 15\nx_after_reset = 3\n", "x_after_reset", "run"), 3)

    def test_garbled_or_missing_figure_fails(self):
        with self.assertRaises(bist_bench.BenchError):
            bist_bench.figure("x_after_reset = three\n", "x_after_reset", "run")
        with self.assertRaises(bist_bench.BenchError):
            bist_bench.figure("samples = 15\n", "x_after_reset", "run")

    def test_simulator_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "broken.sv"
            source.write_text("module broken; initial begin end\n")
            with self.assertRaises(bist_bench.BenchError):
                bist_bench.simulate(Path(folder), [source], "broken")


if __name__ == "__main__":
    unittest.main()
