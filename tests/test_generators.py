import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import gen_macro  # noqa: E402
import gen_row_decoder  # noqa: E402


class WordValues(unittest.TestCase):
    def test_each_word_encodes_its_address(self):
        values = [gen_benches.value_of(word) for word in range(16)]
        self.assertEqual(len(set(values)), 16)
        for word, value in enumerate(values):
            self.assertEqual(value >> 12, word)
            self.assertEqual(value & 0xF, 15 - word)

    def test_checkerboard_and_inverse(self):
        self.assertEqual(gen_benches.checkerboard(0, False), 0x5555)
        self.assertEqual(gen_benches.checkerboard(1, False), 0xAAAA)
        self.assertEqual(gen_benches.checkerboard(1, True), 0x5555)


class Waveforms(unittest.TestCase):
    def test_edge_follows_the_cycle_start(self):
        text = gen_benches.waveform([0, 1, 1, 0])
        times = [float(match) for match in re.findall(r"([\d.]+)n", text)]
        self.assertEqual(times, [0.0, 23.0, 23.1, 63.0, 63.1])

    def test_rising_then_falling_levels(self):
        text = gen_benches.waveform([0, 1, 0])
        levels = re.findall(r"n (\{vdd\}|0)", text)
        self.assertEqual(levels, ["0", "0", "{vdd}", "{vdd}", "0"])

    def test_empty_stream_fails(self):
        with self.assertRaises(IndexError):
            gen_benches.waveform([])


class Streams(unittest.TestCase):
    def test_function_readback_keeps_write_enable_low(self):
        deck = gen_benches.function_bench()
        self.assertIn("read back 15, write address on word 15", deck)
        we = re.search(r"^Vwe we_in 0 PWL\((.*)\)$", deck, re.M).group(1)
        points = re.findall(r"([\d.]+)n (\{vdd\}|0)", we)
        last_time, last_level = points[-1]
        self.assertEqual(last_level, "0")
        self.assertEqual(float(last_time), 18 * gen_benches.PERIOD + 3.1)

    def test_patterns_read_every_word_after_the_array_is_written(self):
        deck = gen_benches.patterns_bench()
        for word in range(16):
            self.assertIn(f"inverse word {word}", deck)
            self.assertIn(f"checkerboard word {word}", deck)
        self.assertEqual(deck.count("wrong bits"), 32)

    def test_supply_measures_eight_cycles_of_each_pattern(self):
        deck = gen_benches.supply_bench()
        self.assertIn("meas tran idd_ua_charge integ i(vdd) from=40.0n to=200.0n", deck)
        self.assertIn("meas tran idd_flip_ua_charge integ i(vdd) from=200.0n to=360.0n", deck)
        self.assertIn("let idd_ua = -idd_ua_charge / 160.0e-9 * 1e6", deck)
        self.assertIn(".tran 0.2n 360.0n", deck)

    def test_supply_inputs_a_cycle_does_not_use_are_low(self):
        deck = gen_benches.supply_bench()
        d0 = re.search(r"^Vd0 d0_in 0 PWL\((.*)\)$", deck, re.M).group(1)
        ra0 = re.search(r"^Vra0 ra0_in 0 PWL\((.*)\)$", deck, re.M).group(1)
        wa1 = re.search(r"^Vwa1 wa1_in 0 PWL\((.*)\)$", deck, re.M).group(1)
        self.assertEqual(len(re.findall(r"n \{vdd\}", d0)), 18)
        self.assertTrue(d0.startswith("0.000n {vdd} 23.000n {vdd} 23.100n 0 43.000n 0 43.100n {vdd}"))
        self.assertTrue(ra0.startswith("0.000n 0 23.000n 0 23.100n {vdd} 43.000n {vdd} 43.100n 0"))
        self.assertTrue(wa1.startswith("0.000n {vdd} 23.000n {vdd} 23.100n 0"))

    def test_supply_starts_every_cell_at_zero_and_checks_it(self):
        deck = gen_benches.supply_bench()
        cells = re.findall(r"^\.ic v\((\S+)\.st\)=0 ", deck, re.M)
        self.assertEqual(len(cells), 256)
        self.assertEqual(deck.count("let lost_states = lost_states +"), 256)
        control = deck[deck.index(".control"):]
        self.assertLess(control.index('echo "lost_states'), control.index('echo "idd_ua ='))


class HeldStates(unittest.TestCase):
    def test_every_nodeset_cell_is_checked_at_the_operating_point(self):
        deck = gen_benches.edges_bench()
        cells = re.findall(r"^\.nodeset v\((\S+)\.st\)", deck, re.M)
        self.assertGreater(len(cells), 0)
        for cell in cells:
            self.assertIn(f"let held = v({cell}.st)[0]", deck)
            self.assertIn(f"let held = v({cell}.stb)[0]", deck)
            self.assertRegex(deck, rf"(?m)^\.save .*v\({re.escape(cell)}\.stb\)")

    def test_read_access_holds_every_cell_by_ic_and_checks_it_after_settling(self):
        deck = gen_benches.access_bench()
        self.assertNotIn(".nodeset", deck)
        cells = re.findall(r"^\.ic v\((\S+)\.st\)", deck, re.M)
        self.assertEqual(len(cells), 16 + 3 * 15)
        for cell in cells:
            self.assertRegex(deck, rf"(?m)^meas tran held_st\d+ find v\({re.escape(cell)}\.st\) at=9n$")
            self.assertRegex(deck, rf"(?m)^meas tran held_stb\d+ find v\({re.escape(cell)}\.stb\) at=9n$")
            self.assertRegex(deck, rf"(?m)^\.save .*v\({re.escape(cell)}\.stb\)")

    def test_traffic_holds_word_1_of_both_columns_at_0_and_idles_words_2_to_15(self):
        text = gen_benches.traffic_column()
        cells = re.findall(r"^\.ic v\((\S+)\.st\)=0 .*v\(\1\.stb\)=\{vdd\} v\(\1\.n2\)=\{vdd\}$", text, re.M)
        self.assertEqual(cells, ["xcol0.xcell1", "xcol1.xcell1"])
        self.assertEqual(re.findall(r"^Xcell(\d+) .* rcs_bitcell$", text, re.M), ["0", "1"])
        idle = re.findall(r"^Xcell(\d+) WWL\1 WWLB\1 WBL WBLB RWL\1 RBL VDD VSS VSS VSS VDD VDD rcs_bitcell_load$", text, re.M)
        self.assertEqual(idle, [str(word) for word in range(2, 16)])
        deck = (ROOT / "benches" / "traffic.sp").read_text()
        self.assertIn(".include $ROOT/benches/traffic_column.spice", deck)
        self.assertEqual(deck.count(" traffic_column\n"), 2)

    def test_read_window_is_read_access_with_a_fifth_cycle(self):
        access = gen_benches.access_bench().splitlines()
        window = gen_benches.access_bench(window=True).splitlines()
        same = [line for line in access if not line.startswith(("read_access bench", "Vclk", ".save", ".tran"))]
        for line in same:
            self.assertIn(line, window)
        self.assertIn(".tran 50p 100.0n", window)
        self.assertIn("meas tran q_fall2 when v(q)=half fall=1 from=89.000n to=100.000n", window)
        self.assertIn("meas tran clk1 when v(clk)=half fall=1 from=69.000n to=71.000n", window)
        self.assertIn("meas tran q_read1 find v(q) at=79.800n", window)

    def test_read_access_checks_sixteen_column_cells_and_three_load_rows(self):
        deck = gen_benches.access_bench()
        self.assertEqual(deck.count("let lost_states = lost_states +"), 16 + 3 * 15)

    def test_figures_wait_for_held_states(self):
        for deck, figure in ((gen_benches.access_bench(), "t_access_ns"), (gen_benches.edges_bench(), "write_margin_ns"),
                             (gen_benches.write_bench(), "fails"), (gen_benches.disturb_bench(), "dv_mv")):
            control = deck[deck.index(".control"):]
            self.assertLess(control.index('echo "lost_states'), control.index(f'echo "{figure} ='))

    def test_written_cells_are_checked_before_their_measurement(self):
        deck = gen_benches.write_bench()
        for node in ("st", "n1", "stb", "n2"):
            self.assertIn(f"meas tran held_{node}0 find v(xcell6.{node}) at=8n", deck)
        deck = gen_benches.disturb_bench()
        for index, cell in enumerate(("xcol0_cell0", "xcol1_cell0", "xcol0_cell1", "xcol1_cell1")):
            for node in ("st", "n1", "stb", "n2"):
                self.assertIn(f"meas tran held_{node}{index} find v({cell}.{node}) at=10n", deck)
        self.assertEqual(deck.count("let lost_states = lost_states +"), 4)

    def test_floating_nodes_are_judged_against_their_own_rail(self):
        deck = gen_benches.disturb_bench()
        self.assertIn("meas tran held_n10 find v(xcol0_cell0.n1) at=10n\nlet held = held_n10\n"
                      "let cell_off = cell_off + (abs(held - 0) gt 0.1 * top)", deck)
        self.assertIn("meas tran held_n21 find v(xcol1_cell0.n2) at=10n\nlet held = held_n21\n"
                      "let cell_off = cell_off + (abs(held - 0) gt 0.1 * top)", deck)
        self.assertIn("meas tran held_n21 find v(xcol1_cell0.n2) at=10n", deck)
        self.assertIn("meas tran held_n20 find v(xcol0_cell0.n2) at=10n\nlet held = held_n20\n"
                      "let cell_off = cell_off + (abs(held - top) gt 0.1 * top)", deck)


class OneColumnBenches(unittest.TestCase):
    def test_write_column_has_one_drawn_cell_and_one_decoder_row(self):
        deck = gen_benches.write_bench()
        self.assertEqual(re.findall(r"^(X\S+) .* rcs_bitcell$", deck, re.M), ["Xcell6"])
        self.assertEqual(len(re.findall(r"^Xidle\d+ low high wbl wblb low rbl vdd 0 0 0 vdd vdd rcs_bitcell_load$",
                                        deck, re.M)), 15)
        self.assertEqual(len(re.findall(r"^Xrow6_\d+ wwl6 wwlb6 low high .* rcs_bitcell_load$", deck, re.M)), 15)
        self.assertEqual(re.findall(r"^X\S+ .* decoder_row$", deck, re.M), ["Xrow6 en_w high high wwl6 wwlb6 vdd 0 decoder_row"])
        self.assertNotIn("row_decoder", deck)

    def test_disturb_columns_hold_their_own_value(self):
        deck = gen_benches.disturb_bench()
        self.assertEqual(len(re.findall(r"^Xcol0_idle\d+ .* 0 0 vdd vdd rcs_bitcell_load$", deck, re.M)), 14)
        self.assertEqual(len(re.findall(r"^Xcol1_idle\d+ .* vdd vdd 0 0 rcs_bitcell_load$", deck, re.M)), 14)
        self.assertIn("Xcol1_cell0 wwl0 wwlb0 col1_wbl col1_wblb rwl0 col1_rbl vdd 0 rcs_bitcell", deck)
        self.assertIn(".ic v(xcol1_cell1.st)={vdd} v(xcol1_cell1.n1)={vdd} v(xcol1_cell1.stb)=0 v(xcol1_cell1.n2)=0", deck)
        self.assertEqual(len(re.findall(r"^X\S+ .* decoder_row$", deck, re.M)), 3)


class Netlists(unittest.TestCase):
    def test_column_has_sixteen_cells_and_no_multiplier(self):
        column = gen_macro.column()
        self.assertEqual(len(re.findall(r"^Xcell\d+ ", column, re.M)), 16)
        self.assertNotRegex(column, r"\bm=")

    def test_macro_has_sixteen_columns_and_latches(self):
        macro = gen_macro.macro()
        self.assertEqual(len(re.findall(r"^Xcolumn\d+ ", macro, re.M)), 16)
        self.assertEqual(len(re.findall(r"^Xlatch\d+ ", macro, re.M)), 16)

    def test_decoder_row_is_a_row_of_the_decoder(self):
        row = [line.split() for line in gen_row_decoder.decoder_row().splitlines() if line.startswith("X")]
        decoder = [line.split() for line in gen_row_decoder.netlist().splitlines() if line.startswith("X")]
        names = {"nand": "nand5", "sa": "sa5", "sb": "sb5", "pre": "pre5", "HI": "hi1", "LO": "lo1", "WL": "WL5",
                 "WLB": "WLB5"}
        renamed = [[field[0][:-1] + "5" + field[0][-1] if field[0].startswith(("XNR", "XPR")) else field[0] + "5"]
                   + [names.get(net, net) for net in field[1:5]] + field[5:] for field in row]
        self.assertEqual(len(row), 12)
        for device in renamed:
            self.assertIn(device, decoder)

    def test_macro_carries_wire_on_the_control_nets(self):
        macro = gen_macro.macro()
        for net in ("PCHB", "WEN", "EQE", "OLG"):
            self.assertIn(f"Cwire_{net.lower()} {net} VSS 37f ", macro)
        for net in ("EN_W", "EN_R"):
            self.assertIn(f"Cwire_{net.lower()} {net} VSS 29f ", macro)
        self.assertEqual(len(re.findall(r"^Cwire_(wal|ral|dl)\d+ \S+ VSS 2f ", macro, re.M)), 24)

    def test_committed_netlists_are_current(self):
        self.assertEqual((ROOT / "macro" / "rcs_column.spice").read_text(), gen_macro.column())
        self.assertEqual((ROOT / "macro" / "rcs_sram16x16.spice").read_text(), gen_macro.macro())


if __name__ == "__main__":
    unittest.main()
