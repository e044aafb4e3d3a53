import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

PARAMETERS = {"T_SU_PS": 1000, "T_HOLD_PS": 300.0, "T_CLK_Q_PS": 1400,
              "T_CLK_HIGH_MIN_PS": 10000.0, "T_CLK_LOW_MIN_PS": 10000.0}


class Arithmetic(unittest.TestCase):
    def test_error_is_relative_to_the_transistors(self):
        self.assertAlmostEqual(model_bench.error_pct(2200.0, 2000.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(4000.0, 2000.0), 100.0)

    def test_error_in_both_orders(self):
        self.assertAlmostEqual(model_bench.error_pct(1800.0, 2000.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(2000.0, 1800.0), 100.0 * 200.0 / 1800.0)

    def test_error_without_transistor_figure_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_pct(2000.0, 0.0)

    def test_clock_to_q_is_the_sum_of_the_blocks(self):
        self.assertEqual(model_bench.clock_to_q_ps(380e-12, 560e-12, 220e-12), 1160)

    def test_clock_to_q_refuses_a_reversed_stage(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.clock_to_q_ps(380e-12, -560e-12, 220e-12)

    def test_event_moved_back_by_its_error(self):
        self.assertAlmostEqual(model_bench.moved(2.8, 50e-12), 2.75)
        self.assertAlmostEqual(model_bench.moved(2.8, -50e-12), 2.85)
        with self.assertRaises(model_bench.BenchError):
            model_bench.moved(2.8, float("nan"))


class Parsing(unittest.TestCase):
    def test_setup_of_the_read_access_deck(self):
        self.assertEqual(model_bench.setup_ns("title\n.param t_su=1.0\nVdd vdd 0 {vdd}\n"), 1.0)
        self.assertEqual(model_bench.setup_ns((ROOT / "benches" / "read_access.sp").read_text()), 1.0)

    def test_missing_or_garbled_setup_fails(self):
        for text in ("title\nVdd vdd 0 {vdd}\n", "title\n.param t_su=one\n", "title\n.param t_su=0\n"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.setup_ns(text)

    def test_measures(self):
        output = "fall = 1.0e-08\nnoise\nrwl_mid = 1.038e-08\n"
        self.assertEqual(model_bench.measures(output, ["fall", "rwl_mid"], "run"), {"fall": 1e-8, "rwl_mid": 1.038e-8})

    def test_missing_failed_or_garbled_measure_fails(self):
        for output in ("fall = 1.0e-08\n", "fall = 1.0e-08\nrwl_mid = -1e30\n", "fall = 1.0e-08\nrwl_mid = nan s\n",
                       "fall = 1.0e-08\nrwl_mid = nan\n"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.measures(output, ["fall", "rwl_mid"], "run")

    def test_access_deck_times_the_clock(self):
        deck = "title\n.include $ROOT/macro/x.spice\n.save v(q)\n.control\nrun\nrusage all\n.endc\n.end\n"
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}):
            text = model_bench.access_deck(deck).splitlines()
        self.assertEqual(text[:2], ["title", ".include h.spice"])
        self.assertIn(".save v(q) v(clk)", text)
        self.assertIn(f".include {ROOT}/macro/x.spice", text)
        self.assertLess(text.index('echo "q_at = $&q_rise"'), text.index("rusage all"))

    def test_access_deck_without_control_fails(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}):
            with self.assertRaises(model_bench.BenchError):
                model_bench.access_deck("title\n.save v(q)\n.end\n")


class Runs(unittest.TestCase):
    def test_second_run_of_a_name_fails(self):
        done = mock.Mock(returncode=0, stdout="fall = 1.0e-08\n", stderr="")
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(model_bench.subprocess, "run",
                                                                         return_value=done) as run:
            model_bench.ngspice(Path(folder), "column", "title\n.end\n")
            model_bench.ngspice(Path(folder), "column_first", "title\n.end\n")
            with self.assertRaises(model_bench.BenchError):
                model_bench.ngspice(Path(folder), "column", "title\n.end\n")
            self.assertEqual(run.call_count, 2)
            self.assertEqual((Path(folder) / "column.log").read_text(), "fall = 1.0e-08\n")


class Model(unittest.TestCase):
    def test_access_is_setup_plus_clock_to_q(self):
        with tempfile.TemporaryDirectory() as folder:
            result = model_bench.icarus(Path(folder), PARAMETERS, 1000.0)
        self.assertEqual(result["model_access_ps"], 2400.0)
        self.assertEqual(result["model_clk_q_ps"], 1400.0)

    def test_missing_parameter_fails(self):
        given = {name: value for name, value in PARAMETERS.items() if name != "T_CLK_Q_PS"}
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_bench.BenchError):
                model_bench.icarus(Path(folder), given, 1000.0)

    def test_late_address_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_bench.BenchError):
                model_bench.icarus(Path(folder), PARAMETERS, 900.0)


if __name__ == "__main__":
    unittest.main()
