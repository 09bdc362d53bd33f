.subckt tiny clk rst_n a b y q1 q0 VDD VSS
X_10_ _01_ a r1 VDD VSS sg13g2_nand2_1
X_11_ r0 clk _01_ rst_n VDD VSS sg13g2_dfrbpq_1
X_12_ r1 clk r0 _02_ VDD VSS sg13g2_dfrbpq_1
X_13_ _02_ VDD VSS sg13g2_tiehi
X_14_ y b VDD VSS sg13g2_inv_1
X_15_ q1 r1 VDD VDD VSS sg13g2_and2_1
Xtie_q0 q0 VDD VSS sg13g2_tielo
.ends tiny
