v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA array supply boost} 0 -200 0 0 0.3 0.3 {}
T {The switch gate inverter runs from VDDA, so the switch stays fully off while VDDA is above VDD.} 0 -160 0 0 0.2 0.2 {}
T {The plates rise only once the switch is off, and the switch closes a delay (DLY) after BST_EN falls,} 0 -135 0 0 0.2 0.2 {}
T {when the plates are already down, so VDDA comes back to VDD without an undershoot.} 0 -110 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=BST_EN}
C {ipin.sym} -200 30 0 0 {name=p2 lab=BST_C0}
C {ipin.sym} -200 60 0 0 {name=p3 lab=BST_C1}
C {ipin.sym} -200 90 0 0 {name=p4 lab=BST_HOLD}
C {iopin.sym} -200 120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -200 210 0 0 {name=p8 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MNDL0 w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=DLY1}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=BST_EN}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {release delay: long channel} 240 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 0 0 0 {name=MPDL0 w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=DLY1}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=BST_EN}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VDDP}
T {release delay: long channel} 560 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 0 0 0 {name=MNDL1 w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=DLY2}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=DLY1}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {release delay: long channel} 880 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 0 0 0 {name=MPDL1 w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=DLY2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=DLY1}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDP}
T {release delay: long channel} 1200 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 0 0 0 {name=MNDL2 w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=DLY3}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=DLY2}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VSS}
T {release delay: long channel} 1520 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 0 0 0 {name=MPDL2 w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=DLY3}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=DLY2}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VDDP}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VDDP}
T {release delay: long channel} 1840 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 240 0 0 {name=MNDL3 w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=DLY}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=DLY3}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VSS}
T {release delay: long channel} 240 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 240 0 0 {name=MPDL3 w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=DLY}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=DLY3}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=VDDP}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VDDP}
T {release delay: long channel} 560 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 240 0 0 {name=MNANYA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=ANY_N}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=BST_C0}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VSS}
T {code zero: static} 880 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 240 0 0 {name=MNANYB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l37 lab=ANY_N}
C {lab_pin.sym} 1240 240 0 0 {name=l38 lab=BST_C1}
C {lab_pin.sym} 1280 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=VSS}
T {code zero: static} 1200 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 240 0 0 {name=MPANYA w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l41 lab=ANY_s}
C {lab_pin.sym} 1560 240 0 0 {name=l42 lab=BST_C0}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1600 240 0 1 {name=l44 lab=VDD}
T {code zero: static} 1520 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 240 0 0 {name=MPANYB w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l45 lab=ANY_N}
C {lab_pin.sym} 1880 240 0 0 {name=l46 lab=BST_C1}
C {lab_pin.sym} 1920 270 0 1 {name=l47 lab=ANY_s}
C {lab_pin.sym} 1920 240 0 1 {name=l48 lab=VDD}
T {code zero: static} 1840 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 480 0 0 {name=MNENOKA w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=EN_OK}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=ANY_N}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=VSS}
T {boost allowed: code not zero, no hold} 240 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 480 0 0 {name=MNENOKB w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l53 lab=EN_OK}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=BST_HOLD}
C {lab_pin.sym} 640 510 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 640 480 0 1 {name=l56 lab=VSS}
T {boost allowed: code not zero, no hold} 560 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 480 0 0 {name=MPENOKA w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 lab=ENOK_s}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=ANY_N}
C {lab_pin.sym} 960 510 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 960 480 0 1 {name=l60 lab=VDD}
T {boost allowed: static} 880 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 480 0 0 {name=MPENOKB w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=EN_OK}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=BST_HOLD}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=ENOK_s}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VDD}
T {boost allowed: static} 1200 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 480 0 0 {name=MNOPE w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l65 lab=OPEN_N}
C {lab_pin.sym} 1560 480 0 0 {name=l66 lab=BST_EN}
C {lab_pin.sym} 1600 510 0 1 {name=l67 lab=op_s}
C {lab_pin.sym} 1600 480 0 1 {name=l68 lab=VSS}
T {switch opens on BST_EN: two in series, fast fall} 1520 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 480 0 0 {name=MNOPD w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l69 lab=OPEN_N}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=DLY}
C {lab_pin.sym} 1920 510 0 1 {name=l71 lab=op_s}
C {lab_pin.sym} 1920 480 0 1 {name=l72 lab=VSS}
T {switch stays open until DLY falls} 1840 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 720 0 0 {name=MNOPK w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=op_s}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=EN_OK}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=VSS}
T {code 0 or hold keeps the switch on} 240 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 720 0 0 {name=MPOPE w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 lab=op_p}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=BST_EN}
C {lab_pin.sym} 640 750 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 640 720 0 1 {name=l80 lab=VDD}
T {switch closes after BST_EN and DLY fall} 560 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 720 0 0 {name=MPOPD w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 lab=OPEN_N}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=DLY}
C {lab_pin.sym} 960 750 0 1 {name=l83 lab=op_p}
C {lab_pin.sym} 960 720 0 1 {name=l84 lab=VDD}
T {switch closes after BST_EN and DLY fall} 880 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 720 0 0 {name=MPOPK w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=OPEN_N}
C {lab_pin.sym} 1240 720 0 0 {name=l86 lab=EN_OK}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1280 720 0 1 {name=l88 lab=VDD}
T {code 0 or hold keeps the switch on} 1200 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 720 0 0 {name=MNSWG w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l89 lab=SW_G}
C {lab_pin.sym} 1560 720 0 0 {name=l90 lab=OPEN_N}
C {lab_pin.sym} 1600 750 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1600 720 0 1 {name=l92 lab=VSS}
T {switch gate driver on VDDA} 1520 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 720 0 0 {name=MPSWG w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l93 lab=SW_G}
C {lab_pin.sym} 1880 720 0 0 {name=l94 lab=OPEN_N}
C {lab_pin.sym} 1920 750 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 1920 720 0 1 {name=l96 lab=VDDA}
T {switch gate driver on VDDA: small, charges the gate from VDDA} 1840 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 960 0 0 {name=MNSWOFF w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l97 lab=SW_OFF}
C {lab_pin.sym} 280 960 0 0 {name=l98 lab=OPEN_N}
C {lab_pin.sym} 320 990 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 320 960 0 1 {name=l100 lab=VSS}
T {copy of the switch gate for the plates} 240 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 960 0 0 {name=MPSWOFF w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l101 lab=SW_OFF}
C {lab_pin.sym} 600 960 0 0 {name=l102 lab=OPEN_N}
C {lab_pin.sym} 640 990 0 1 {name=l103 lab=VDDP}
C {lab_pin.sym} 640 960 0 1 {name=l104 lab=VDDP}
T {copy of the switch gate: drives both NAND3} 560 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 960 0 0 {name=MPSW w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 920 960 0 0 {name=l106 lab=SW_G}
C {lab_pin.sym} 960 990 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 960 960 0 1 {name=l108 lab=VDDA}
T {switch: bulk on VDDA, small to keep its gate charge off VDDA} 880 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 960 0 0 {name=MNRISE0A w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l109 lab=RISE0_N}
C {lab_pin.sym} 1240 960 0 0 {name=l110 lab=BST_EN}
C {lab_pin.sym} 1280 990 0 1 {name=l111 lab=RISE0_s1}
C {lab_pin.sym} 1280 960 0 1 {name=l112 lab=VSS}
T {unit 1x rises once the switch is off} 1200 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 960 0 0 {name=MNRISE0B w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u spiceprefix=X}
C {lab_pin.sym} 1600 930 0 1 {name=l113 lab=RISE0_s1}
C {lab_pin.sym} 1560 960 0 0 {name=l114 lab=SW_OFF}
C {lab_pin.sym} 1600 990 0 1 {name=l115 lab=RISE0_s2}
C {lab_pin.sym} 1600 960 0 1 {name=l116 lab=VSS}
T {unit 1x rises once the switch is off} 1520 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 960 0 0 {name=MNRISE0C w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l117 lab=RISE0_s2}
C {lab_pin.sym} 1880 960 0 0 {name=l118 lab=BST_C0}
C {lab_pin.sym} 1920 990 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1920 960 0 1 {name=l120 lab=VSS}
T {unit 1x rises once the switch is off} 1840 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 1200 0 0 {name=MPRISE0A w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l121 lab=RISE0_N}
C {lab_pin.sym} 280 1200 0 0 {name=l122 lab=BST_EN}
C {lab_pin.sym} 320 1230 0 1 {name=l123 lab=VDDP}
C {lab_pin.sym} 320 1200 0 1 {name=l124 lab=VDDP}
T {unit 1x falls with BST_EN} 240 1250 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 1200 0 0 {name=MPRISE0B w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l125 lab=RISE0_N}
C {lab_pin.sym} 600 1200 0 0 {name=l126 lab=SW_OFF}
C {lab_pin.sym} 640 1230 0 1 {name=l127 lab=VDDP}
C {lab_pin.sym} 640 1200 0 1 {name=l128 lab=VDDP}
T {unit 1x falls with BST_EN} 560 1250 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 1200 0 0 {name=MPRISE0C w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 1170 0 1 {name=l129 lab=RISE0_N}
C {lab_pin.sym} 920 1200 0 0 {name=l130 lab=BST_C0}
C {lab_pin.sym} 960 1230 0 1 {name=l131 lab=VDDP}
C {lab_pin.sym} 960 1200 0 1 {name=l132 lab=VDDP}
T {unit 1x falls with BST_EN} 880 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 1200 0 0 {name=MNDRIVE0 w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l133 lab=PLATE0}
C {lab_pin.sym} 1240 1200 0 0 {name=l134 lab=RISE0_N}
C {lab_pin.sym} 1280 1230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l136 lab=VSS}
T {plate driver 1x: 180 uA at fs_hot, 45 fF down well before DLY} 1200 1250 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 1200 0 0 {name=MPDRIVE0 w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l137 lab=PLATE0}
C {lab_pin.sym} 1560 1200 0 0 {name=l138 lab=RISE0_N}
C {lab_pin.sym} 1600 1230 0 1 {name=l139 lab=VDDP}
C {lab_pin.sym} 1600 1200 0 1 {name=l140 lab=VDDP}
T {plate driver 1x: 170 uA at fs_hot, 45 fF up within 0.7 ns of RISE0_N} 1520 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1200 0 0 {name=MNRISE1A w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l141 lab=RISE1_N}
C {lab_pin.sym} 1880 1200 0 0 {name=l142 lab=BST_EN}
C {lab_pin.sym} 1920 1230 0 1 {name=l143 lab=RISE1_s1}
C {lab_pin.sym} 1920 1200 0 1 {name=l144 lab=VSS}
T {unit 2x rises once the switch is off} 1840 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 1440 0 0 {name=MNRISE1B w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l145 lab=RISE1_s1}
C {lab_pin.sym} 280 1440 0 0 {name=l146 lab=SW_OFF}
C {lab_pin.sym} 320 1470 0 1 {name=l147 lab=RISE1_s2}
C {lab_pin.sym} 320 1440 0 1 {name=l148 lab=VSS}
T {unit 2x rises once the switch is off} 240 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 1440 0 0 {name=MNRISE1C w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X}
C {lab_pin.sym} 640 1410 0 1 {name=l149 lab=RISE1_s2}
C {lab_pin.sym} 600 1440 0 0 {name=l150 lab=BST_C1}
C {lab_pin.sym} 640 1470 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 640 1440 0 1 {name=l152 lab=VSS}
T {unit 2x rises once the switch is off} 560 1490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 1440 0 0 {name=MPRISE1A w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l153 lab=RISE1_N}
C {lab_pin.sym} 920 1440 0 0 {name=l154 lab=BST_EN}
C {lab_pin.sym} 960 1470 0 1 {name=l155 lab=VDDP}
C {lab_pin.sym} 960 1440 0 1 {name=l156 lab=VDDP}
T {unit 2x falls with BST_EN} 880 1490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 1440 0 0 {name=MPRISE1B w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l157 lab=RISE1_N}
C {lab_pin.sym} 1240 1440 0 0 {name=l158 lab=SW_OFF}
C {lab_pin.sym} 1280 1470 0 1 {name=l159 lab=VDDP}
C {lab_pin.sym} 1280 1440 0 1 {name=l160 lab=VDDP}
T {unit 2x falls with BST_EN} 1200 1490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 1440 0 0 {name=MPRISE1C w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 1600 1410 0 1 {name=l161 lab=RISE1_N}
C {lab_pin.sym} 1560 1440 0 0 {name=l162 lab=BST_C1}
C {lab_pin.sym} 1600 1470 0 1 {name=l163 lab=VDDP}
C {lab_pin.sym} 1600 1440 0 1 {name=l164 lab=VDDP}
T {unit 2x falls with BST_EN} 1520 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1440 0 0 {name=MNDRIVE1 w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u spiceprefix=X}
C {lab_pin.sym} 1920 1410 0 1 {name=l165 lab=PLATE1}
C {lab_pin.sym} 1880 1440 0 0 {name=l166 lab=RISE1_N}
C {lab_pin.sym} 1920 1470 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1920 1440 0 1 {name=l168 lab=VSS}
T {plate driver 2x: 360 uA at fs_hot, 90 fF down well before DLY} 1840 1490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 1680 0 0 {name=MPDRIVE1 w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l169 lab=PLATE1}
C {lab_pin.sym} 280 1680 0 0 {name=l170 lab=RISE1_N}
C {lab_pin.sym} 320 1710 0 1 {name=l171 lab=VDDP}
C {lab_pin.sym} 320 1680 0 1 {name=l172 lab=VDDP}
T {plate driver 2x: 350 uA at fs_hot, 90 fF up within 0.7 ns of RISE1_N} 240 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 620 1680 0 0 {name=C0 model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1650 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 620 1710 0 1 {name=l174 lab=PLATE0}
T {unit 1x: 5.4 um, 45 fF. The array and wire on VDDA come to about 570 fF at fs_hot,
so code 3 (135 fF) gives about 120 mV at 0.76 V.} 560 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 940 1680 0 0 {name=C1A model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 1650 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 940 1710 0 1 {name=l176 lab=PLATE1}
T {unit 2x, first half} 880 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1680 0 0 {name=C1B model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1650 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 1260 1710 0 1 {name=l178 lab=PLATE1}
T {unit 2x, second half} 1200 1730 0 0 0.18 0.18 {}
