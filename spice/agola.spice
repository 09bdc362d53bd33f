* AGOLA macro: 64 words of 4 bits, array, periphery, assists, monitor and power
* The start-up logic is synthesised apart and runs from VDDP; NBL_C*, BST_C*, READYI and RO_EN
* come from it, and RO_N, RO_P and RSTL_N go to it.

.subckt agola VDD VSS CLK RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RD WR PD Q0 Q1 Q2 Q3 READY NBL_C0 NBL_C1 BST_C0 BST_C1 READYI RO_EN RO_N RO_P RSTL_N VDDP

* power: header, wake sequencer, holds, output isolation
Xpower PD RST_N READYI QI0 QI1 QI2 QI3 Q0 Q1 Q2 Q3 READY RSTC_N RSTL_N WLCLAMP NBL_HOLD BST_HOLD VDDP VDD VSS power

* control and decode
Xcontrol CLK RSTC_N READYI A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RD WR COL0 COL1 COL2 COL3 AR0 AR1 AR2 AR3 AR4 AR5 DL0 DL1 DL2 DL3
+ WLEN PRE_N SAE WE1 WE2 BST_EN RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 VDDP VSS control
Xcoldec AR0 AR1 COL0 COL1 COL2 COL3 VDDP VSS predecoder
Xrowlo AR2 AR3 PA0 PA1 PA2 PA3 VDDP VSS predecoder
Xrowhi AR4 AR5 PB0 PB1 PB2 PB3 VDDP VSS predecoder

* wordline drivers: row r = A[5:2], PA from A[3:2], PB from A[5:4]
Xwl0 PA0 PB0 WLEN WLCLAMP WL0 VDDP VSS wldriver
Xwl1 PA1 PB0 WLEN WLCLAMP WL1 VDDP VSS wldriver
Xwl2 PA2 PB0 WLEN WLCLAMP WL2 VDDP VSS wldriver
Xwl3 PA3 PB0 WLEN WLCLAMP WL3 VDDP VSS wldriver
Xwl4 PA0 PB1 WLEN WLCLAMP WL4 VDDP VSS wldriver
Xwl5 PA1 PB1 WLEN WLCLAMP WL5 VDDP VSS wldriver
Xwl6 PA2 PB1 WLEN WLCLAMP WL6 VDDP VSS wldriver
Xwl7 PA3 PB1 WLEN WLCLAMP WL7 VDDP VSS wldriver
Xwl8 PA0 PB2 WLEN WLCLAMP WL8 VDDP VSS wldriver
Xwl9 PA1 PB2 WLEN WLCLAMP WL9 VDDP VSS wldriver
Xwl10 PA2 PB2 WLEN WLCLAMP WL10 VDDP VSS wldriver
Xwl11 PA3 PB2 WLEN WLCLAMP WL11 VDDP VSS wldriver
Xwl12 PA0 PB3 WLEN WLCLAMP WL12 VDDP VSS wldriver
Xwl13 PA1 PB3 WLEN WLCLAMP WL13 VDDP VSS wldriver
Xwl14 PA2 PB3 WLEN WLCLAMP WL14 VDDP VSS wldriver
Xwl15 PA3 PB3 WLEN WLCLAMP WL15 VDDP VSS wldriver

* array on VDDA
Xarr BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS array

* one column group for each bit
Xcol0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 SAE WE1 DL0 QI0 NBL VDDP VSS column
Xcol1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 SAE WE1 DL1 QI1 NBL VDDP VSS column
Xcol2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 SAE WE1 DL2 QI2 NBL VDDP VSS column
Xcol3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 SAE WE1 DL3 QI3 NBL VDDP VSS column

* assists
Xnbl WE2 NBL_C0 NBL_C1 NBL_HOLD NBL VDDP VDD VSS nblgen
Xboost BST_EN BST_C0 BST_C1 BST_HOLD VDDA VDD VDDP VSS boost

* process monitor
Xmonitor RO_EN RO_N RO_P VDDP VSS monitor

* estimated wire loads until drawn, by span: a wordline's 8 fF over the array's 16 columns
* gives 2 fF a column group, 8 fF across the four groups and along the array's 16 rows
Xw_nbl NBL VSS cparasitic c=15f
Xw_well VDDA VSS cparasitic c=50f
Xw_wlen WLEN VSS cparasitic c=10f
Xw_pre PRE_N VSS cparasitic c=20f
Xw_sae SAE VSS cparasitic c=8f
Xw_we1 WE1 VSS cparasitic c=8f
Xw_vddp VDDP VSS cparasitic c=30f

* control to the assists and the four groups
Xw_we2 WE2 VSS cparasitic c=8f
Xw_bst_en BST_EN VSS cparasitic c=8f
Xw_wsel0 WSEL0 VSS cparasitic c=8f
Xw_wsel_n0 WSEL_N0 VSS cparasitic c=8f
Xw_rsel_n0 RSEL_N0 VSS cparasitic c=8f
Xw_wsel1 WSEL1 VSS cparasitic c=8f
Xw_wsel_n1 WSEL_N1 VSS cparasitic c=8f
Xw_rsel_n1 RSEL_N1 VSS cparasitic c=8f
Xw_wsel2 WSEL2 VSS cparasitic c=8f
Xw_wsel_n2 WSEL_N2 VSS cparasitic c=8f
Xw_rsel_n2 RSEL_N2 VSS cparasitic c=8f
Xw_wsel3 WSEL3 VSS cparasitic c=8f
Xw_wsel_n3 WSEL_N3 VSS cparasitic c=8f
Xw_rsel_n3 RSEL_N3 VSS cparasitic c=8f
Xw_dl0 DL0 VSS cparasitic c=8f
Xw_dl1 DL1 VSS cparasitic c=8f
Xw_dl2 DL2 VSS cparasitic c=8f
Xw_dl3 DL3 VSS cparasitic c=8f

* power block to the wordline drivers along the array, and to the control and the assists
Xw_wlclamp WLCLAMP VSS cparasitic c=8f
Xw_rstc_n RSTC_N VSS cparasitic c=4f
Xw_nbl_hold NBL_HOLD VSS cparasitic c=8f
Xw_bst_hold BST_HOLD VSS cparasitic c=8f

* sense outputs to the output stage, across up to four groups
Xw_qi0 QI0 VSS cparasitic c=8f
Xw_qi1 QI1 VSS cparasitic c=8f
Xw_qi2 QI2 VSS cparasitic c=8f
Xw_qi3 QI3 VSS cparasitic c=8f

* latched address to the predecoders beside the control
Xw_ar0 AR0 VSS cparasitic c=4f
Xw_ar1 AR1 VSS cparasitic c=4f
Xw_ar2 AR2 VSS cparasitic c=4f
Xw_ar3 AR3 VSS cparasitic c=4f
Xw_ar4 AR4 VSS cparasitic c=4f
Xw_ar5 AR5 VSS cparasitic c=4f

* predecoded lines along the wordline drivers and the column groups
Xw_pa0 PA0 VSS cparasitic c=4f
Xw_pb0 PB0 VSS cparasitic c=4f
Xw_col0 COL0 VSS cparasitic c=3f
Xw_pa1 PA1 VSS cparasitic c=4f
Xw_pb1 PB1 VSS cparasitic c=4f
Xw_col1 COL1 VSS cparasitic c=3f
Xw_pa2 PA2 VSS cparasitic c=4f
Xw_pb2 PB2 VSS cparasitic c=4f
Xw_col2 COL2 VSS cparasitic c=3f
Xw_pa3 PA3 VSS cparasitic c=4f
Xw_pb3 PB3 VSS cparasitic c=4f
Xw_col3 COL3 VSS cparasitic c=3f
.ends agola
