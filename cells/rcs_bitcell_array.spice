.subckt rcs_bitcell_array WWL0 WWLB0 RWL0 WWL1 WWLB1 RWL1 WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 VDD VSS

* row 0
X0 WWL0 WWLB0 WBL0 WBLB0 RWL0 RBL0 VDD VSS rcs_bitcell
X1 WWL0 WWLB0 WBL1 WBLB1 RWL0 RBL1 VDD VSS rcs_bitcell

* row 1
X2 WWL1 WWLB1 WBL0 WBLB0 RWL1 RBL0 VDD VSS rcs_bitcell
X3 WWL1 WWLB1 WBL1 WBLB1 RWL1 RBL1 VDD VSS rcs_bitcell

.ends
