.subckt tiny_r clk rst_n a VDD VSS
X_10_ _01_ a r1 VDD VSS sg13g2_nand2_1
X_11_ r0 clk _01_ rst_n VDD VSS sg13g2_dfrbpq_1
X_12_ r1 clk r0 _02_ VDD VSS sg13g2_dfrbpq_1
X_13_ _02_ VDD VSS sg13g2_tiehi
.ends tiny_r
