import os
import shutil
import subprocess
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


class ExitStatus(unittest.TestCase):
    def test_printed_failure_fails(self):
        self.assertEqual(bist_bench.status(0, 0), 0)
        self.assertEqual(bist_bench.status(1, 0), 1)
        self.assertEqual(bist_bench.status(0, 2), 1)

    def test_descending_fault_fails_the_command(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            for part in ("model", "rtl", "scripts", "tests"):
                shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
            subprocess.run(["patch", "-p1", "--quiet", "-i", "tests/faults/bist_descending_upwards.patch"], cwd=copy,
                           check=True)
            environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
            result = subprocess.run([sys.executable, "scripts/bist_bench.py"], cwd=copy, env=environment,
                                    capture_output=True, text=True, timeout=300)
        self.assertIn("failures = 1", result.stdout)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
