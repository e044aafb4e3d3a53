import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cell_measure  # noqa: E402
import strike  # noqa: E402

VDD = 1.8


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def resting(stored):
    return [VDD * cell_measure.level(stored, node) for node in cell_measure.NODES]


class SettleLevel(unittest.TestCase):
    def test_low_node_settles_where_the_current_turns(self):
        # pushed up by 1 pA at 0 V, pulled down by 1 pA at 0.2 V: settles at 0.1 V
        sweep = [(0.0, 1e-12), (0.2, -1e-12), (0.4, -2e-12)]
        self.assertAlmostEqual(cell_measure.settle_level(sweep, False), 0.1, places=6)

    def test_high_node_walks_down_from_its_rail(self):
        sweep = [(0.0, 1e-12), (1.5, 3e-12), (1.8, -1e-12)]
        self.assertAlmostEqual(cell_measure.settle_level(sweep, True), 1.5 + 0.3 * 0.75, places=6)

    def test_node_pushed_onto_its_rail_stays_there(self):
        self.assertEqual(cell_measure.settle_level([(0.0, -1e-15), (0.9, -2e-12)], False), 0.0)
        self.assertEqual(cell_measure.settle_level([(0.0, 5e-12), (1.8, 1e-15)], True), 1.8)

    def test_order_of_the_sweep_does_not_matter(self):
        sweep = [(0.4, -2e-12), (0.0, 1e-12), (0.2, -1e-12)]
        self.assertAlmostEqual(cell_measure.settle_level(sweep, False), 0.1, places=6)


class Hold(unittest.TestCase):
    def sweeps(self, folder, n1_cross=0.05, n2_cross=1.7, shift=0.0, zero_stb=VDD):
        for suffix, offset in (("", 0.0), ("_low_gmin", shift)):
            for name, cross in (("n1", n1_cross + offset), ("n2", n2_cross - offset)):
                rows = []
                for step in range(0, 201):
                    voltage = step * 0.01
                    rows.append([voltage, (cross - voltage) * 1e-11, 0.0, zero_stb, VDD])
                write_rows(folder / f"{name}_sweep{suffix}", rows)

    def test_levels_and_worst(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.sweeps(folder, 0.05, 1.7)
            _, figures = cell_measure.hold(folder)
        self.assertAlmostEqual(figures["n1_level_mv"], 50.0, places=3)
        self.assertAlmostEqual(figures["n2_drop_mv"], 100.0, places=3)
        self.assertAlmostEqual(figures["dc_dev_mv"], 100.0, places=3)

    def test_worst_picked_in_both_orders(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.sweeps(folder, 0.12, 1.75)
            _, figures = cell_measure.hold(folder)
        self.assertAlmostEqual(figures["dc_dev_mv"], 120.0, places=3)

    def test_gmin_shift(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.sweeps(folder, shift=0.02)
            _, figures = cell_measure.hold(folder)
        self.assertAlmostEqual(figures["gmin_shift_mv"], 20.0, places=3)

    def test_lost_driven_state_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.sweeps(folder, zero_stb=0.38)
            with self.assertRaises(ValueError):
                cell_measure.hold(folder)

    def test_missing_and_garbled_sweeps_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            with self.assertRaises(ValueError):
                cell_measure.hold(folder)
            self.sweeps(folder)
            (folder / "n2_sweep").write_text("0 1e-12 x\n")
            with self.assertRaises(ValueError):
                cell_measure.hold(folder)


class Traffic(unittest.TestCase):
    def run_case(self, zero_end, one_end, zero_start=None):
        start = zero_start or resting(0)
        rows = [[0.0] + start + resting(1) + [VDD],
                [cell_measure.TRAFFIC_START] + start + resting(1) + [VDD],
                [2e-6] + zero_end + one_end + [VDD]]
        with tempfile.TemporaryDirectory() as name:
            write_rows(Path(name) / "traffic", rows)
            return cell_measure.traffic(Path(name))[1]["traffic_dev_mv"]

    def test_move_of_a_floating_node(self):
        zero = resting(0)
        zero[3] = VDD - 0.06
        self.assertAlmostEqual(self.run_case(zero, resting(1)), 60.0, places=3)

    def test_worst_of_both_cells_in_both_orders(self):
        zero, one = resting(0), resting(1)
        zero[1], one[3] = 0.03, 0.07
        self.assertAlmostEqual(self.run_case(zero, one), 70.0, places=3)
        zero[1], one[3] = 0.07, 0.03
        self.assertAlmostEqual(self.run_case(zero, one), 70.0, places=3)

    def test_relaxing_from_past_the_rail_is_no_move(self):
        start = resting(0)
        start[3] = VDD + 0.3
        end = resting(0)
        end[3] = VDD - 0.02
        self.assertAlmostEqual(self.run_case(end, resting(1), zero_start=start), 20.0, places=3)

    def test_unwritten_cell_fails(self):
        start = resting(0)
        start[0] = 1.0
        with self.assertRaises(ValueError):
            self.run_case(resting(0), resting(1), zero_start=start)


class Leakage(unittest.TestCase):
    def write(self, folder, hold0=(1e-9, 0, 0, 0.5e-9), hold1=(3e-9, 0, 0, 0), zero_st=0.0):
        lines = [f"i(vz_{pin}) = {value:e}" for pin, value in zip(("vdd", "wwlb", "wblb", "rbl"), hold0)]
        lines += [f"i(vo_{pin}) = {value:e}" for pin, value in zip(("vdd", "wwlb", "wblb", "rbl"), hold1)]
        lines.append(f"v(vdd) = {VDD:e}")
        for cell, stored in (("zero", 0), ("one", 1)):
            for node, value in zip(cell_measure.NODES, resting(stored)):
                if cell == "zero" and node == "st":
                    value = zero_st
                lines.append(f"v(x{cell}.{node}) = {value:e}")
        (folder / "leakage.out").write_text("\n".join(lines) + "\n")

    def test_sums_every_high_pin(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name))
            figures = cell_measure.leakage(Path(name))[1]
        self.assertAlmostEqual(figures["i_hold0_na"], 1.5, places=6)
        self.assertAlmostEqual(figures["i_hold1_na"], 3.0, places=6)
        self.assertAlmostEqual(figures["hold0_over_hold1"], 0.5, places=6)

    def test_lost_state_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), zero_st=0.9)
            with self.assertRaises(ValueError):
                cell_measure.leakage(Path(name))

    def test_missing_value_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaises(ValueError):
                cell_measure.leakage(Path(name))
            (Path(name) / "leakage.out").write_text("i(vz_vdd) = 1e-9\n")
            with self.assertRaises(ValueError):
                cell_measure.leakage(Path(name))


class StrikeShape(unittest.TestCase):
    def test_carries_one_femtocoulomb(self):
        self.assertAlmostEqual(strike.charge_of(strike.strike_shape()), 1e-15, delta=1e-21)

    def test_peak_of_a_5_ps_50_ps_pulse(self):
        peak = max(value for _, value in strike.strike_shape())
        # i0 * max(exp(-t/50p) - exp(-t/5p)) with i0 = 1 fC / 45 ps, peak near 12.8 ps
        self.assertAlmostEqual(peak, 1e-15 / 45e-12 * 0.697, delta=0.03 * peak)

    def test_sources_push_charge_the_way_a_diffusion_collects_it(self):
        self.assertIn("Istrike1 0 xzero.st PWL", strike.strike_source(1, "zero", 0, "st"))
        self.assertIn("Istrike5 xone.st 0 PWL", strike.strike_source(5, "one", 1, "st"))
        self.assertIn("Istrike3 xzero.stb 0 PWL", strike.strike_source(3, "zero", 0, "stb"))


class StrikeMeasure(unittest.TestCase):
    """Waveform files stand in for the cell: each run rests at the stored levels, the struck node jumps at
    the strike, and the case decides what is left wrong."""

    def rows(self, struck_column, jump, stop, wrong=None, flip_at=None, strikes=(strike.FIRST,)):
        rest = resting(0) + resting(1) + [VDD]
        times = sorted({0.0, strike.FIRST - 2e-9, stop} | {t + d for t in strikes for d in (0.0, 0.5e-9, 3e-9)}
                       | ({flip_at} if flip_at else set()))
        out = []
        for time in times:
            values = list(rest)
            if any(t + 0.4e-9 <= time <= t + 0.6e-9 for t in strikes):
                values[struck_column - 1] += jump
            if wrong and time >= strike.FIRST + 3e-9:
                column, value = wrong
                values[column - 1] = value
            if flip_at and time >= flip_at:
                values[0] = VDD
            out.append([time] + values)
        return out

    def folder_with(self, folder, wrong_case=None, wrong=None, flip_second=None, jump=1.0):
        for charge in strike.CHARGES:
            for index, cell, stored, node in strike.cases():
                column = strike.column_of(cell, node)
                sign = -1 if strike.level(stored, node) else 1
                left = wrong if index == wrong_case else None
                write_rows(folder / f"first_{charge}_{index}",
                           self.rows(column, sign * jump, strike.FIRST_STOP, wrong=left))
                if left:
                    for other_index, other_cell, other_stored, other in strike.cases():
                        if other_cell != cell or other == node:
                            continue
                        other_column = strike.column_of(other_cell, other)
                        other_sign = -1 if strike.level(other_stored, other) else 1
                        flip = strike.SECOND + 1e-9 if other_index == flip_second else None
                        write_rows(folder / f"second_{charge}_{index}_{other_index}",
                                   self.rows(other_column, other_sign * jump, strike.SECOND_STOP, wrong=left,
                                             flip_at=flip, strikes=(strike.FIRST, strike.SECOND)))

    def test_clean_cell(self):
        with tempfile.TemporaryDirectory() as name:
            self.folder_with(Path(name))
            _, figures = strike.measure(Path(name))
        self.assertEqual(figures["flips_50fc"], 0)
        self.assertEqual(figures["stuck_nodes_50fc"], 0)

    def test_second_flip_counted_apart_and_summed(self):
        with tempfile.TemporaryDirectory() as name:
            # case 2: N1 of the cell holding 0 left at 1.2 V, then a strike on STB flips ST
            self.folder_with(Path(name), wrong_case=2, wrong=(2, 1.2), flip_second=3)
            lines, figures = strike.measure(Path(name))
        self.assertEqual(figures["single_flips_50fc"], 0)
        self.assertEqual(figures["second_flips_50fc"], 1)
        self.assertEqual(figures["flips_50fc"], 1)
        self.assertEqual(figures["stuck_nodes_50fc"], 1)
        self.assertTrue(any("not within 1 s" in line for line in lines))

    def test_strike_that_did_not_land_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.folder_with(Path(name), jump=0.1)
            with self.assertRaises(ValueError):
                strike.measure(Path(name))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.folder_with(Path(name), wrong_case=2, wrong=(2, 1.2))
            (Path(name) / "second_50_2_3").unlink()
            with self.assertRaises(ValueError):
                strike.measure(Path(name))

    def test_recovery_time(self):
        rows = [[0.0] + resting(0) + resting(1) + [VDD]]
        for time, n1 in ((strike.FIRST, 0.0), (strike.FIRST + 1e-9, 1.5), (strike.FIRST + 5e-6, 0.5),
                         (strike.FIRST + 6e-6, 0.1), (1.0, 0.0)):
            row = [time] + resting(0) + resting(1) + [VDD]
            row[2] = n1
            rows.append(row)
        # 10 % of 1.8 V is 0.18 V: last wrong at 5 us after the strike
        self.assertAlmostEqual(strike.recovery(rows, "zero", 0, "n1", strike.FIRST, VDD), 5e-6, delta=1e-12)
        rows[-1][2] = 0.5
        self.assertIsNone(strike.recovery(rows, "zero", 0, "n1", strike.FIRST, VDD))


if __name__ == "__main__":
    unittest.main()
