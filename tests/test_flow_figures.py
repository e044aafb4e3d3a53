import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402


def read(case):
    return flow_figures.figures(CASES / case, CASES / case)


class FlowFigures(unittest.TestCase):
    def edited(self, case, name, change):
        """A copy of a case with one file changed, or removed when change is None."""
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for path in (CASES / case).iterdir():
            shutil.copy(path, folder)
        if change is None:
            (folder / name).unlink()
        else:
            data = json.loads((folder / name).read_text())
            data.update(change)
            (folder / name).write_text(json.dumps(data))
        return folder

    def test_clean_run(self):
        found = read("clean")
        self.assertEqual(found["route_violations"], 0)
        self.assertAlmostEqual(found["setup_slack_ns"], 2.50996)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.136071)

    def test_metric_above_report_with_antenna(self):
        found = read("metric_worse")
        self.assertEqual(found["route_violations"], 6)
        self.assertAlmostEqual(found["setup_slack_ns"], -0.25)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.03)

    def test_report_above_metric(self):
        found = read("report_worse")
        self.assertEqual(found["route_violations"], 2)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.08)

    def test_no_constrained_path_fails(self):
        with self.assertRaises(ValueError):
            read("no_paths")

    def test_truncated_metrics_fail(self):
        with self.assertRaises(ValueError):
            read("garbled")

    def test_missing_files_fail(self):
        for name in ("5_2_route.json", "6_report.json", "5_route_drc.rpt"):
            folder = self.edited("clean", name, None)
            with self.subTest(name=name), self.assertRaises(ValueError):
                flow_figures.figures(folder, folder)

    def test_missing_or_wrong_values_fail(self):
        changes = [
            ("6_report.json", {"finish__timing__setup__ws": "nan"}),
            ("6_report.json", {"finish__timing__hold__ws": None}),
            ("5_2_route.json", {"detailedroute__route__drc_errors": -1}),
            ("5_2_route.json", {"detailedroute__route__drc_errors": 1.5}),
            ("5_2_route.json", {"detailedroute__antenna__violating__nets": True}),
        ]
        for name, change in changes:
            folder = self.edited("clean", name, change)
            with self.subTest(change=change), self.assertRaises(ValueError):
                flow_figures.figures(folder, folder)

    def test_command_prints_figures_and_fails_without_a_run(self):
        with tempfile.TemporaryDirectory() as work:
            run = Path(work, "logs", "sky130hd", "rcs_bist", "base")
            shutil.copytree(CASES / "clean", run)
            shutil.copytree(CASES / "clean", Path(work, "reports", "sky130hd", "rcs_bist", "base"))
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"), work],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stdout.split("\n")[:3],
                             ["route_violations = 0", "setup_slack_ns = 2.5100", "hold_slack_ns = 0.1361"])
            shutil.rmtree(run)
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"), work],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
