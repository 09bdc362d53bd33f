* AGOLA column group: one bit's periphery for four interleaved columns

.subckt column BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3
+ SAE WE1 D Q NBL VDDP VSS

* precharge
XPRE0 BL0 BLB0 PRE_N VDDP precharge
XPRE1 BL1 BLB1 PRE_N VDDP precharge
XPRE2 BL2 BLB2 PRE_N VDDP precharge
XPRE3 BL3 BLB3 PRE_N VDDP precharge

* mux, sense and write
XMUX BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 SL SLB WBL WBLB VDDP VSS colmux
XSA SL SLB SAE Q VDDP VSS senseamp
XWD D WE1 WBL WBLB NBL VDDP VSS writedriver

* wire estimates, mux to sense amp and write driver across four column pitches
XWSL SL VSS cparasitic c=2f
XWSLB SLB VSS cparasitic c=2f
XWWBL WBL VSS cparasitic c=2f
XWWBLB WBLB VSS cparasitic c=2f

.ends column
