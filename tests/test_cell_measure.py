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


SETTLED = {"n1": 0.5, "n2": 1.2}


def write_levels(folder, n1=SETTLED["n1"], n2=SETTLED["n2"], stb=VDD, skip=None):
    values = {"n1_level": n1, "n2_level": n2, "n1_sweep_st": 0.0, "n1_sweep_stb": stb, "n2_sweep_st": 0.0,
              "n2_sweep_stb": stb}
    (folder / "settled_levels").write_text("".join(f"{name} = {value}\n" for name, value in values.items()
                                                   if name != skip))


def settled_rest():
    return [0.0, SETTLED["n1"], VDD, SETTLED["n2"]]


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
    def write(self, folder, hold0=(1e-9, 0, 0, 0.5e-9), hold1=(3e-9, 0, 0, 0), zero=None):
        zero = zero or {}
        lines = [f"i(vz_{pin}) = {value:e}" for pin, value in zip(("vdd", "wwlb", "wblb", "rbl"), hold0)]
        lines += [f"i(vo_{pin}) = {value:e}" for pin, value in zip(("vdd", "wwlb", "wblb", "rbl"), hold1)]
        lines.append(f"v(vdd) = {VDD:e}")
        for cell, rest in (("zero", settled_rest()), ("one", resting(1))):
            for node, value in zip(cell_measure.NODES, rest):
                if cell == "zero":
                    value = zero.get(node, value)
                lines.append(f"v(x{cell}.{node}) = {value:e}")
        (folder / "leakage.out").write_text("\n".join(lines) + "\n")
        write_levels(folder)

    def run_case(self, **options):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), **options)
            return cell_measure.leakage(Path(name))

    def test_sums_every_high_pin(self):
        figures = self.run_case()[1]
        self.assertAlmostEqual(figures["i_hold0_na"], 1.5, places=6)
        self.assertAlmostEqual(figures["i_hold1_na"], 3.0, places=6)
        self.assertAlmostEqual(figures["hold0_over_hold1"], 0.5, places=6)

    def test_floating_nodes_judged_against_their_levels(self):
        # N1 at 0.5 V is its settled level, 0.3 V above VSS; 0.12 V off that level is still held
        lines, _ = self.run_case(zero={"n1": 0.62})
        self.assertTrue(any("N1 at 0.6200 V, 120.0 mV from its level" in line for line in lines))
        with self.assertRaises(ValueError):
            self.run_case(zero={"n2": SETTLED["n2"] + 0.2})
        with self.assertRaises(ValueError):
            self.run_case(zero={"n1": SETTLED["n1"] - 0.2})

    def test_lost_state_fails(self):
        with self.assertRaises(ValueError):
            self.run_case(zero={"st": 0.9})

    def test_missing_value_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaises(ValueError):
                cell_measure.leakage(Path(name))
            (Path(name) / "leakage.out").write_text("i(vz_vdd) = 1e-9\n")
            with self.assertRaises(ValueError):
                cell_measure.leakage(Path(name))

    def test_missing_levels_fail(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name))
            (Path(name) / "settled_levels").unlink()
            with self.assertRaises(ValueError):
                cell_measure.leakage(Path(name))


class ReadSettled(unittest.TestCase):
    def read(self, **options):
        with tempfile.TemporaryDirectory() as name:
            write_levels(Path(name), **options)
            return cell_measure.read_settled(Path(name) / "settled_levels", VDD)

    def test_levels(self):
        self.assertEqual(self.read(), {"n1": 0.5, "n2": 1.2})

    def test_level_outside_the_supply_fails(self):
        for options in ({"n1": -1}, {"n2": -1}, {"n2": VDD + 0.1}):
            with self.assertRaises(ValueError):
                self.read(**options)

    def test_search_that_lost_its_cell_fails(self):
        with self.assertRaises(ValueError):
            self.read(stb=0.4)

    def test_missing_entry_fails(self):
        with self.assertRaises(ValueError):
            self.read(skip="n1_sweep_stb")


class Retention(unittest.TestCase):
    def write(self, folder, so=None, word0=None, start0=None):
        """SO low, then high during the read of word 1 unless so replaces the (time, volts) steps."""
        idle = cell_measure.IDLE
        so = so or [(0.0, 0.0), (idle + 22e-9, 0.0), (idle + 23e-9, VDD), (idle + 30e-9, VDD),
                    (idle + 31e-9, 0.0)]
        word0 = word0 or settled_rest()
        times = sorted({0.0, idle - 1e-6, idle, idle + 40e-9} | {time for time, _ in so}
                       | {time for _, time in cell_measure.READS} | {cell_measure.PRECHARGED})
        rows = []
        for time in times:
            level = so[0][1]
            for (t0, v0), (t1, v1) in zip(so, so[1:]):
                if t0 <= time <= t1:
                    level = v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
            if time > so[-1][0]:
                level = so[-1][1]
            zero = start0 if (start0 and time == 0.0) else (word0 if time >= idle - 1e-6 else settled_rest())
            rows.append([time, level] + zero + resting(1) + [VDD])
        write_rows(folder / "retention", rows)
        write_levels(folder)

    def run_case(self, **options):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), **options)
            return cell_measure.retention(Path(name))

    def test_both_words_read_right(self):
        lines, figures = self.run_case()
        self.assertEqual(figures["read_errors"], 0)
        self.assertAlmostEqual(figures["word0_n1_v"], 0.5, places=6)
        self.assertAlmostEqual(figures["word0_n2_v"], 1.2, places=6)
        self.assertAlmostEqual(figures["word1_st_v"], VDD, places=6)

    def test_levels_are_those_at_the_end_of_the_idle(self):
        _, figures = self.run_case(word0=[0.0, 0.7, VDD, 1.1])
        self.assertAlmostEqual(figures["word0_n1_v"], 0.7, places=6)
        self.assertAlmostEqual(figures["word0_n2_v"], 1.1, places=6)

    def test_wrong_read_of_either_word_counts(self):
        idle = cell_measure.IDLE
        one_read_as_zero = self.run_case(so=[(0.0, 0.0), (idle + 40e-9, 0.0)])[1]
        zero_read_as_one = self.run_case(so=[(0.0, 0.0), (idle + 2e-9, 0.0), (idle + 3e-9, VDD),
                                             (idle + 10e-9, VDD), (idle + 11e-9, 0.0), (idle + 22e-9, 0.0),
                                             (idle + 23e-9, VDD)])[1]
        self.assertEqual(one_read_as_zero["read_errors"], 1)
        self.assertEqual(zero_read_as_one["read_errors"], 1)

    def test_sense_left_high_by_the_first_read_counts(self):
        idle = cell_measure.IDLE
        figures = self.run_case(so=[(0.0, 0.0), (idle + 2e-9, 0.0), (idle + 3e-9, VDD)])[1]
        self.assertEqual(figures["read_errors"], 2)

    def test_word_not_starting_at_its_levels_fails(self):
        with self.assertRaises(ValueError):
            self.run_case(start0=[0.0, 0.0, VDD, VDD])
        with self.assertRaises(ValueError):
            self.run_case(start0=[0.9, 0.5, VDD, 1.2])

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            with self.assertRaises(ValueError):
                cell_measure.retention(folder)
            self.write(folder)
            (folder / "settled_levels").unlink()
            with self.assertRaises(ValueError):
                cell_measure.retention(folder)
            self.write(folder)
            with open(folder / "retention", "a") as handle:
                handle.write("1e-3 0.1 x\n")
            with self.assertRaises(ValueError):
                cell_measure.retention(folder)


class StrikeShape(unittest.TestCase):
    def test_carries_one_femtocoulomb(self):
        self.assertAlmostEqual(strike.charge_of(strike.strike_shape()), 1e-15, delta=1e-21)

    def test_peak_of_a_5_ps_50_ps_pulse(self):
        peak = max(value for _, value in strike.strike_shape())
        # i0 * max(exp(-t/50p) - exp(-t/5p)) with i0 = 1 fC / 45 ps, peak near 12.8 ps
        self.assertAlmostEqual(peak, 1e-15 / 45e-12 * 0.697, delta=0.03 * peak)

    def test_sources_push_charge_the_way_a_diffusion_collects_it(self):
        self.assertIn("Istrike1 0 xzero.st PWL", strike.strike_sources(1, "zero", 0, "st")[0])
        self.assertIn("Isecond5 xone.st 0 PWL", strike.strike_sources(5, "one", 1, "st")[1])
        self.assertIn("Istrike11 xsettled.stb 0 PWL", strike.strike_sources(11, "settled", 0, "stb")[0])

    def test_each_strike_starts_at_its_time_switched_off(self):
        first, second = strike.strike_sources(2, "zero", 0, "n1")
        self.assertIn(f"PWL({strike.FIRST:.12g} 0", first)
        self.assertIn(f"PWL({strike.SECOND:.12g} 0", second)
        self.assertTrue(first.endswith(" m=0") and second.endswith(" m=0"))


class StrikeMeasure(unittest.TestCase):
    """Waveform files stand in for the cells: each run rests at the stored levels, the settled cell at the levels
    of its search, the struck node jumps at each strike while the strike current delivers its charge, and the case
    decides what is left wrong."""

    def rows(self, column, jump, charge, stop, wrong=None, strikes=(strike.FIRST,), scale=1.0, before=None):
        rest = resting(0) + resting(1) + settled_rest() + [VDD]
        shape = strike.strike_shape()
        times = {0.0, strike.FIRST - 2e-9, stop}
        for start in strikes:
            times |= {start + offset for offset, _ in shape} | {start + 1.5e-9, start + 3e-9, start - 1e-9}
        out = []
        for time in sorted(times):
            values = list(rest)
            current = 0.0
            for start in strikes:
                for (t0, i0), (t1, i1) in zip(shape, shape[1:]):
                    if start + t0 <= time <= start + t1:
                        current = charge * scale * (i0 + (i1 - i0) * (time - start - t0) / (t1 - t0))
                if start + 5e-12 <= time <= start + 1.5e-9:
                    values[column - 1] += jump
            if before and time <= strike.FIRST - 1e-9:
                values[before[0] - 1] = before[1]
            if wrong and time >= strike.FIRST + 3e-9:
                values[wrong[0] - 1] = wrong[1]
            out.append([time] + values + [current])
        return out

    def folder_with(self, folder, wrong_case=None, wrong=None, flip_second=None, jump=1.0, scale=1.0,
                    flip_first=None, before=None):
        write_levels(folder)
        for charge in strike.CHARGES:
            for index, cell, stored, node in strike.cases():
                column = strike.column_of(cell, node)
                sign = -1 if strike.level(stored, node) else 1
                left = wrong if index == wrong_case else None
                rows = self.rows(column, sign * jump, charge, strike.FIRST_STOP, wrong=left, scale=scale,
                                 before=before)
                if index == flip_first:
                    st = strike.column_of(cell, "st")
                    for row in rows:
                        if row[0] >= strike.FIRST + 3e-9:
                            row[st] = VDD - row[st]
                write_rows(folder / f"first_{charge}_{index}", rows)
                if left and index != flip_first:
                    for other_index, other_cell, other_stored, other in strike.cases():
                        if other_cell != cell or other == node:
                            continue
                        other_column = strike.column_of(other_cell, other)
                        other_sign = -1 if strike.level(other_stored, other) else 1
                        rows2 = self.rows(other_column, other_sign * jump, charge, strike.SECOND_STOP, wrong=left,
                                          strikes=(strike.FIRST, strike.SECOND))
                        if other_index == flip_second:
                            st = strike.column_of(cell, "st")
                            for row in rows2:
                                if row[0] >= strike.SECOND + 1e-9:
                                    row[st] = VDD - row[st]
                        write_rows(folder / f"second_{charge}_{index}_{other_index}", rows2)

    def measure(self, **options):
        with tempfile.TemporaryDirectory() as name:
            self.folder_with(Path(name), **options)
            return strike.measure(Path(name))

    def test_clean_cells(self):
        lines, figures = self.measure()
        self.assertEqual(figures["flips_50fc"], 0)
        self.assertEqual(figures["stuck_nodes_50fc"], 0)
        self.assertAlmostEqual(figures["least_move_50fc_v"], 1.0, places=3)
        self.assertTrue(any("case 9 at 50 fC: holding 0 from the settled levels, ST struck up, 50.00 fC delivered"
                            in line for line in lines))

    def test_settled_floating_levels_are_not_wrong(self):
        # N1 of the settled cell rests at 0.5 V, far more than a tenth of VDD above VSS
        _, figures = self.measure()
        self.assertEqual(figures["stuck_nodes_100fc"], 0)

    def test_settled_node_judged_against_its_level(self):
        # case 10: N1 of the settled cell left 0.3 V above its level of 0.5 V, then a strike on STB flips ST
        lines, figures = self.measure(wrong_case=10, wrong=(strike.column_of("settled", "n1"), 0.8), flip_second=11)
        self.assertEqual(figures["single_flips_50fc"], 0)
        self.assertEqual(figures["second_flips_50fc"], 1)
        self.assertEqual(figures["flips_50fc"], 1)
        self.assertEqual(figures["stuck_nodes_50fc"], 1)
        self.assertTrue(any(line.startswith("case 10 then STB at 50 fC") for line in lines))

    def test_no_second_strikes_at_100_fc(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.folder_with(folder, wrong_case=10, wrong=(strike.column_of("settled", "n1"), 0.8), flip_second=11)
            for path in folder.glob("second_100_*"):
                path.unlink()
            lines, figures = strike.measure(folder)
        self.assertEqual(figures["flips_100fc"], 0)
        self.assertEqual(figures["stuck_nodes_100fc"], 1)
        self.assertNotIn("second_flips_100fc", figures)
        self.assertFalse(any(" then " in line and "100 fC" in line for line in lines))

    def test_written_node_judged_against_its_rail(self):
        lines, figures = self.measure(wrong_case=2, wrong=(strike.column_of("zero", "n1"), 0.3), flip_second=3)
        self.assertEqual(figures["stuck_nodes_50fc"], 1)
        self.assertEqual(figures["second_flips_50fc"], 1)
        self.assertTrue(any("not within 1 s" in line for line in lines))

    def test_no_second_strike_on_a_flipped_cell(self):
        _, figures = self.measure(wrong_case=5, wrong=(strike.column_of("one", "stb"), VDD), flip_first=5)
        self.assertEqual(figures["single_flips_50fc"], 1)
        self.assertEqual(figures["second_flips_50fc"], 0)
        self.assertEqual(figures["flips_50fc"], 1)

    def test_charge_short_or_over_by_two_percent_fails(self):
        for scale in (0.98, 1.02, 0.5, 2.0):
            with self.assertRaises(ValueError):
                self.measure(scale=scale)

    def test_charge_within_a_percent_passes(self):
        _, figures = self.measure(scale=1.005)
        self.assertEqual(figures["flips_50fc"], 0)

    def test_small_move_with_full_charge_lands(self):
        # a stiff node moves by only 0.26 V, and the delivered charge alone says that the strike landed
        _, figures = self.measure(jump=0.26)
        self.assertAlmostEqual(figures["least_move_50fc_v"], 0.26, places=3)

    def test_least_move_in_either_order(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.folder_with(folder)
            for index, small in ((1, 0.2), (12, 0.3)):
                cell, stored, node = strike.cases()[index - 1][1:]
                column = strike.column_of(cell, node)
                sign = -1 if strike.level(stored, node) else 1
                write_rows(folder / f"first_50_{index}", self.rows(column, sign * small, 50, strike.FIRST_STOP))
            first = strike.measure(folder)[1]["least_move_50fc_v"]
            for index, small in ((1, 0.3), (12, 0.2)):
                cell, stored, node = strike.cases()[index - 1][1:]
                column = strike.column_of(cell, node)
                sign = -1 if strike.level(stored, node) else 1
                write_rows(folder / f"first_50_{index}", self.rows(column, sign * small, 50, strike.FIRST_STOP))
            second = strike.measure(folder)[1]["least_move_50fc_v"]
        self.assertAlmostEqual(first, 0.2, places=3)
        self.assertAlmostEqual(second, 0.2, places=3)

    def test_peak_move_counts_from_the_settled_level(self):
        lines, _ = self.measure(jump=0.4)
        self.assertTrue(any(line.startswith("case 10 at 50 fC:") and "peak move 0.40 V" in line for line in lines))

    def test_settled_node_off_its_level_before_the_strike_fails(self):
        with self.assertRaises(ValueError):
            self.measure(before=(strike.column_of("settled", "n2"), SETTLED["n2"] - 0.05))

    def test_written_state_lost_before_the_strike_fails(self):
        with self.assertRaises(ValueError):
            self.measure(before=(strike.column_of("one", "stb"), 0.5))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.folder_with(Path(name), wrong_case=2, wrong=(strike.column_of("zero", "n1"), 1.2))
            (Path(name) / "second_50_2_3").unlink()
            with self.assertRaises(ValueError):
                strike.measure(Path(name))

    def test_missing_or_garbled_levels_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.folder_with(folder)
            (folder / "settled_levels").unlink()
            with self.assertRaises(ValueError):
                strike.measure(folder)
            write_levels(folder, skip="n2_level")
            with self.assertRaises(ValueError):
                strike.measure(folder)
            write_levels(folder, n1=-1)
            with self.assertRaises(ValueError):
                strike.measure(folder)

    def test_garbled_waveform_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.folder_with(folder)
            with open(folder / "first_50_3", "a") as handle:
                handle.write("1.0 x\n")
            with self.assertRaises(ValueError):
                strike.measure(folder)

    def test_recovery_time(self):
        rows = [[0.0] + resting(0) + resting(1) + settled_rest() + [VDD, 0.0]]
        for time, n1 in ((strike.FIRST, 0.0), (strike.FIRST + 1e-9, 1.5), (strike.FIRST + 5e-6, 0.5),
                         (strike.FIRST + 6e-6, 0.1), (1.0, 0.0)):
            row = [time] + resting(0) + resting(1) + settled_rest() + [VDD, 0.0]
            row[2] = n1
            rows.append(row)
        # 10 % of 1.8 V is 0.18 V: last wrong at 5 us after the strike
        self.assertAlmostEqual(strike.recovery(rows, "zero", 0, "n1", strike.FIRST, VDD, SETTLED), 5e-6, delta=1e-12)
        rows[-1][2] = 0.5
        self.assertIsNone(strike.recovery(rows, "zero", 0, "n1", strike.FIRST, VDD, SETTLED))

    def test_recovery_of_a_settled_node_is_to_its_level(self):
        column = strike.column_of("settled", "n2")
        rows = []
        for time, n2 in ((0.0, 1.2), (strike.FIRST, 1.2), (strike.FIRST + 1e-9, 0.2), (strike.FIRST + 2e-3, 1.0),
                         (strike.FIRST + 3e-3, 1.1), (1.0, 1.2)):
            row = [time] + resting(0) + resting(1) + settled_rest() + [VDD, 0.0]
            row[column] = n2
            rows.append(row)
        # back within 0.18 V below 1.2 V once above 1.02 V: last wrong at 2 ms
        self.assertAlmostEqual(strike.recovery(rows, "settled", 0, "n2", strike.FIRST, VDD, SETTLED), 2e-3,
                               delta=1e-12)


if __name__ == "__main__":
    unittest.main()
