import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bitcell_load  # noqa: E402

# a cell as Magic writes it, with unnamed storage nets
CELL = """* NGSPICE file created from rcs_bitcell.ext - technology: sky130A

.subckt rcs_bitcell
X0 WBL WWLB a_st# VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.16 ps=1.37 w=1 l=0.15
X1 a_stb# WWL WBLB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.31 pd=2.42 as=0.58 ps=4.58 w=2 l=0.15
X2 a_n1# WWL WBL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 a_n2# WWLB WBLB VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.18
X4 a_st# a_stb# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.08 as=0.19 ps=1.62 w=1.25 l=0.15
X5 VDD a_st# a_stb# VDD sky130_fd_pr__pfet_01v8 ad=0.23 pd=1.87 as=0.43 ps=3.58 w=1.5 l=0.25
X6 VSS a_st# a_rx# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.08 pd=0.84 as=0.06 ps=0.72 w=0.42 l=0.15
X7 a_rx# RWL RBL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.06 pd=0.72 as=0.12 ps=1.42 w=0.42 l=0.15
X8 a_st# VSS sky130_fd_pr__cap_mim_m3_1 l=3.87 w=3.87
C0 WBL a_st# 0.28818f
C1 a_st# a_stb# 0.4805f
C2 RBL WBLB 0.79113f
C3 a_rx# a_n1# 0
C4 WWL VSS 1.00347f $ **FLOATING
.ends
"""


def device_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "XC"}


class Reduction(unittest.TestCase):
    def test_storage_nodes_named_by_gate_and_bitline(self):
        kept = device_lines(bitcell_load.reduce(CELL))
        self.assertEqual(kept["X0"][:4], ["WBL", "WWLB", "ST", "VDD"])
        self.assertEqual(kept["X1"][:4], ["STB", "WWL", "WBLB", "VSS"])
        self.assertEqual(kept["X2"][:4], ["N1", "WWL", "WBL", "VSS"])
        self.assertEqual(kept["X3"][:4], ["N2", "WWLB", "WBLB", "VDD"])

    def test_latch_and_node_capacitors_left_out(self):
        text = bitcell_load.reduce(CELL)
        kept = device_lines(text)
        self.assertEqual(sorted(kept), ["C0", "C2", "C4", "X0", "X1", "X2", "X3", "X6", "X7"])
        self.assertEqual(kept["X6"][:4], ["VSS", "ST", "a_rx#", "VSS"])
        self.assertEqual(kept["C0"], ["WBL", "ST", "0.28818f"])
        self.assertIn(".subckt rcs_bitcell_load WWL WWLB WBL WBLB RWL RBL VDD VSS ST N1 STB N2", text)

    def test_missing_access_device_fails(self):
        with self.assertRaises(bitcell_load.LoadError):
            bitcell_load.reduce(CELL.replace("X3 a_n2# WWLB WBLB", "X3 a_n2# a_st# WBLB"))

    def test_second_access_device_on_a_node_fails(self):
        with self.assertRaises(bitcell_load.LoadError):
            bitcell_load.reduce(CELL.replace("X3 a_n2# WWLB WBLB", "X3 a_st# WWLB WBLB"))

    def test_capacitor_on_a_net_of_the_latch_is_left_out(self):
        cell = CELL.replace("X5 VDD a_st# a_stb# VDD", "X5 VDD a_gate# a_stb# VDD").replace("C2 RBL WBLB", "C2 RBL a_gate#")
        self.assertNotIn("C2", device_lines(bitcell_load.reduce(cell)))

    def test_garbled_or_missing_netlist_fails(self):
        with self.assertRaises(bitcell_load.LoadError):
            bitcell_load.reduce(CELL.replace("C2 RBL WBLB 0.79113f", "C2 RBL"))
        with self.assertRaises(bitcell_load.LoadError):
            bitcell_load.reduce(CELL.replace("0.28818f", "many"))
        with self.assertRaises(bitcell_load.LoadError):
            bitcell_load.reduce("")


if __name__ == "__main__":
    unittest.main()
