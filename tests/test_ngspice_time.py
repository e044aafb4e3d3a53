import io
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ngspice_time  # noqa: E402

RUSAGE = """No. of Data Rows : 1263
write_margin_ns = 0.85487
Total elapsed time (seconds) = 53.412 
Total DRAM available = 24103.812 MB.
Stack = 0 bytes.
Transient timepoints = 1263
Total analysis time (seconds) = 41.2
"""


def write_logs(folder, texts):
    for name, text in texts.items():
        path = Path(folder) / "rcs_sram16x16" / "spec" / name / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)
        (path.parent / "run.sp").write_text("deck\n")


def run(folder):
    output = io.StringIO()
    with redirect_stdout(output):
        status = ngspice_time.main([str(folder)])
    return status, output.getvalue()


class SignoffLogs(unittest.TestCase):
    def test_log_without_a_deck_is_not_ngspice(self):
        with tempfile.TemporaryDirectory() as folder:
            write_logs(folder, {"strike/tt": RUSAGE})
            fault = Path(folder) / "rcs_sram16x16" / "faults" / "slip" / "run.log"
            fault.parent.mkdir(parents=True)
            fault.write_text("SIGNOFF FAIL rcs_sram16x16\n")
            status, output = run(folder)
        self.assertEqual(status, 0)
        self.assertIn("53 s in 1 runs", output)


    def test_each_deck_of_a_command_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            run_folder = Path(folder) / "rcs_sram16x16" / "spec" / "model" / "tt"
            run_folder.mkdir(parents=True)
            for name in ("decode", "read_access"):
                (run_folder / f"{name}.sp").write_text("deck\n")
                (run_folder / f"{name}.log").write_text(RUSAGE)
            (run_folder / "command.log").write_text("access_error_pct = 8.65\n")
            status, output = run(folder)
        self.assertEqual(status, 0)
        self.assertIn("107 s in 2 runs", output)
        self.assertIn("model", output)


class Seconds(unittest.TestCase):
    def test_known_time(self):
        self.assertEqual(ngspice_time.seconds(RUSAGE), 53.412)

    def test_analysis_time_is_not_taken(self):
        text = RUSAGE.replace("Total elapsed time (seconds) = 53.412", "")
        with self.assertRaises(ValueError):
            ngspice_time.seconds(text)

    def test_last_of_two_lines(self):
        text = RUSAGE + "Total elapsed time (seconds) = 80.5\n"
        self.assertEqual(ngspice_time.seconds(text), 80.5)

    def test_garbled_time_fails(self):
        with self.assertRaises(ValueError):
            ngspice_time.seconds("Total elapsed time (seconds) = 1.2.3\n")
        with self.assertRaises(ValueError):
            ngspice_time.seconds("Total elapsed time (seconds) = nan\n")


class Sum(unittest.TestCase):
    def test_two_logs_summed(self):
        with tempfile.TemporaryDirectory() as folder:
            write_logs(folder, {"edges/tt": RUSAGE,
                                "patterns/ss_cold": "errors = 0\nTotal elapsed time (seconds) = 600.25\n"})
            status, output = run(folder)
        self.assertEqual(status, 0)
        self.assertIn("ngspice time: 654 s in 2 runs", output)
        self.assertRegex(output, r"patterns\s+1 runs\s+600.2 s")

    def test_runs_of_one_bench_add_up(self):
        with tempfile.TemporaryDirectory() as folder:
            write_logs(folder, {"write_2ns/tt_sample_1": RUSAGE, "write_2ns/tt_sample_2": RUSAGE})
            status, output = run(folder)
        self.assertEqual(status, 0)
        self.assertRegex(output, r"write_2ns\s+2 runs\s+106.8 s")

    def test_log_without_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_logs(folder, {"edges/tt": RUSAGE, "strike/tt": "flips_50fc = 0\n"})
            status, output = run(folder)
        self.assertEqual(status, 1)
        self.assertIn("strike/tt/run.log: no elapsed time line", output)
        self.assertNotIn("ngspice time: 53 s", output)

    def test_no_logs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = run(folder)
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
