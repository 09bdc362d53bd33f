v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA 2:4 predecoder} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -200 30 0 0 {name=p2 lab=A1}
C {opin.sym} -100 60 0 0 {name=p3 lab=P0}
C {opin.sym} -100 90 0 0 {name=p4 lab=P1}
C {opin.sym} -100 120 0 0 {name=p5 lab=P2}
C {opin.sym} -100 150 0 0 {name=p6 lab=P3}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -200 210 0 0 {name=p8 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MN1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=A0_N}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {input inverter, one gate load of each NAND} 240 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 0 0 0 {name=MP2 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=A0_N}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VDDP}
T {input inverter, one gate load of each NAND} 560 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 0 0 0 {name=MN3 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=A1_N}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {input inverter, one gate load of each NAND} 880 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 0 0 0 {name=MP4 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=A1_N}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDP}
T {input inverter, one gate load of each NAND} 1200 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 0 0 0 {name=MN5 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=P0_N}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=A0_N}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=P0_N_s0}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VSS}
T {2:4 decode NAND, stack doubled} 1520 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 0 0 0 {name=MN6 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=P0_N_s0}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=A1_N}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VSS}
T {2:4 decode NAND, stack doubled} 1840 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 240 0 0 {name=MP7 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=P0_N}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=A0_N}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VDDP}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VDDP}
T {2:4 decode NAND, stack doubled} 240 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 240 0 0 {name=MP8 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=P0_N}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=A1_N}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=VDDP}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VDDP}
T {2:4 decode NAND, stack doubled} 560 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 240 0 0 {name=MN9 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=P0}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=P0_N}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VSS}
T {drives 4 NAND3 inputs and wire} 880 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 240 0 0 {name=MP10 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l37 lab=P0}
C {lab_pin.sym} 1240 240 0 0 {name=l38 lab=P0_N}
C {lab_pin.sym} 1280 270 0 1 {name=l39 lab=VDDP}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=VDDP}
T {drives 4 NAND3 inputs and wire} 1200 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 240 0 0 {name=MN11 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l41 lab=P1_N}
C {lab_pin.sym} 1560 240 0 0 {name=l42 lab=A0}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=P1_N_s0}
C {lab_pin.sym} 1600 240 0 1 {name=l44 lab=VSS}
T {2:4 decode NAND, stack doubled} 1520 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 240 0 0 {name=MN12 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l45 lab=P1_N_s0}
C {lab_pin.sym} 1880 240 0 0 {name=l46 lab=A1_N}
C {lab_pin.sym} 1920 270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1920 240 0 1 {name=l48 lab=VSS}
T {2:4 decode NAND, stack doubled} 1840 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 480 0 0 {name=MP13 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=P1_N}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=VDDP}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=VDDP}
T {2:4 decode NAND, stack doubled} 240 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 480 0 0 {name=MP14 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l53 lab=P1_N}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=A1_N}
C {lab_pin.sym} 640 510 0 1 {name=l55 lab=VDDP}
C {lab_pin.sym} 640 480 0 1 {name=l56 lab=VDDP}
T {2:4 decode NAND, stack doubled} 560 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 480 0 0 {name=MN15 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 lab=P1}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=P1_N}
C {lab_pin.sym} 960 510 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 960 480 0 1 {name=l60 lab=VSS}
T {drives 4 NAND3 inputs and wire} 880 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 480 0 0 {name=MP16 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=P1}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=P1_N}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=VDDP}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VDDP}
T {drives 4 NAND3 inputs and wire} 1200 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 480 0 0 {name=MN17 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l65 lab=P2_N}
C {lab_pin.sym} 1560 480 0 0 {name=l66 lab=A0_N}
C {lab_pin.sym} 1600 510 0 1 {name=l67 lab=P2_N_s0}
C {lab_pin.sym} 1600 480 0 1 {name=l68 lab=VSS}
T {2:4 decode NAND, stack doubled} 1520 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 480 0 0 {name=MN18 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l69 lab=P2_N_s0}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=A1}
C {lab_pin.sym} 1920 510 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1920 480 0 1 {name=l72 lab=VSS}
T {2:4 decode NAND, stack doubled} 1840 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 720 0 0 {name=MP19 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=P2_N}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=A0_N}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=VDDP}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=VDDP}
T {2:4 decode NAND, stack doubled} 240 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 720 0 0 {name=MP20 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 lab=P2_N}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=A1}
C {lab_pin.sym} 640 750 0 1 {name=l79 lab=VDDP}
C {lab_pin.sym} 640 720 0 1 {name=l80 lab=VDDP}
T {2:4 decode NAND, stack doubled} 560 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 720 0 0 {name=MN21 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 lab=P2}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=P2_N}
C {lab_pin.sym} 960 750 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 960 720 0 1 {name=l84 lab=VSS}
T {drives 4 NAND3 inputs and wire} 880 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 720 0 0 {name=MP22 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=P2}
C {lab_pin.sym} 1240 720 0 0 {name=l86 lab=P2_N}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=VDDP}
C {lab_pin.sym} 1280 720 0 1 {name=l88 lab=VDDP}
T {drives 4 NAND3 inputs and wire} 1200 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 720 0 0 {name=MN23 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l89 lab=P3_N}
C {lab_pin.sym} 1560 720 0 0 {name=l90 lab=A0}
C {lab_pin.sym} 1600 750 0 1 {name=l91 lab=P3_N_s0}
C {lab_pin.sym} 1600 720 0 1 {name=l92 lab=VSS}
T {2:4 decode NAND, stack doubled} 1520 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 720 0 0 {name=MN24 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l93 lab=P3_N_s0}
C {lab_pin.sym} 1880 720 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 1920 750 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1920 720 0 1 {name=l96 lab=VSS}
T {2:4 decode NAND, stack doubled} 1840 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 960 0 0 {name=MP25 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l97 lab=P3_N}
C {lab_pin.sym} 280 960 0 0 {name=l98 lab=A0}
C {lab_pin.sym} 320 990 0 1 {name=l99 lab=VDDP}
C {lab_pin.sym} 320 960 0 1 {name=l100 lab=VDDP}
T {2:4 decode NAND, stack doubled} 240 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 960 0 0 {name=MP26 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l101 lab=P3_N}
C {lab_pin.sym} 600 960 0 0 {name=l102 lab=A1}
C {lab_pin.sym} 640 990 0 1 {name=l103 lab=VDDP}
C {lab_pin.sym} 640 960 0 1 {name=l104 lab=VDDP}
T {2:4 decode NAND, stack doubled} 560 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 960 0 0 {name=MN27 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l105 lab=P3}
C {lab_pin.sym} 920 960 0 0 {name=l106 lab=P3_N}
C {lab_pin.sym} 960 990 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 960 960 0 1 {name=l108 lab=VSS}
T {drives 4 NAND3 inputs and wire} 880 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 960 0 0 {name=MP28 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l109 lab=P3}
C {lab_pin.sym} 1240 960 0 0 {name=l110 lab=P3_N}
C {lab_pin.sym} 1280 990 0 1 {name=l111 lab=VDDP}
C {lab_pin.sym} 1280 960 0 1 {name=l112 lab=VDDP}
T {drives 4 NAND3 inputs and wire} 1200 1010 0 0 0.18 0.18 {}
