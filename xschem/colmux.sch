v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA 4:1 column mux} 0 -200 0 0 0.3 0.3 {}
T {Write NMOS at minimum L: with a longer channel its off-state leak under NBL rises (reverse short-channel effect)} 0 -160 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=BL0}
C {iopin.sym} -200 30 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -200 60 0 0 {name=p3 lab=BL1}
C {iopin.sym} -200 90 0 0 {name=p4 lab=BLB1}
C {iopin.sym} -200 120 0 0 {name=p5 lab=BL2}
C {iopin.sym} -200 150 0 0 {name=p6 lab=BLB2}
C {iopin.sym} -200 180 0 0 {name=p7 lab=BL3}
C {iopin.sym} -200 210 0 0 {name=p8 lab=BLB3}
C {ipin.sym} -200 240 0 0 {name=p9 lab=RSEL_N0}
C {ipin.sym} -200 270 0 0 {name=p10 lab=RSEL_N1}
C {ipin.sym} -200 300 0 0 {name=p11 lab=RSEL_N2}
C {ipin.sym} -200 330 0 0 {name=p12 lab=RSEL_N3}
C {ipin.sym} -200 360 0 0 {name=p13 lab=WSEL0}
C {ipin.sym} -200 390 0 0 {name=p14 lab=WSEL1}
C {ipin.sym} -200 420 0 0 {name=p15 lab=WSEL2}
C {ipin.sym} -200 450 0 0 {name=p16 lab=WSEL3}
C {ipin.sym} -200 480 0 0 {name=p17 lab=WSEL_N0}
C {ipin.sym} -200 510 0 0 {name=p18 lab=WSEL_N1}
C {ipin.sym} -200 540 0 0 {name=p19 lab=WSEL_N2}
C {ipin.sym} -200 570 0 0 {name=p20 lab=WSEL_N3}
C {iopin.sym} -200 600 0 0 {name=p21 lab=SL}
C {iopin.sym} -200 630 0 0 {name=p22 lab=SLB}
C {iopin.sym} -200 660 0 0 {name=p23 lab=WBL}
C {iopin.sym} -200 690 0 0 {name=p24 lab=WBLB}
C {iopin.sym} -200 720 0 0 {name=p25 lab=VDDP}
C {iopin.sym} -200 750 0 0 {name=p26 lab=VSS}
C {devices/lvp.sym} 300 0 0 0 {name=MR0 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=BL0}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=RSEL_N0}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=SL}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDDP}
T {read pass: bitline split to the sense amp} 240 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 0 0 0 {name=MWN0 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=BL0}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=WSEL0}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=WBL}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VSS}
T {write pass low: carries NBL, minimum L leaks least when off} 560 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 0 0 0 {name=MWP0 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=BL0}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=WSEL_N0}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=WBL}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VDDP}
T {write pass high: drives the high bitline to VDD} 880 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 0 0 0 {name=MRB0 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=BLB0}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=RSEL_N0}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=SLB}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDP}
T {read pass: bitline split to the sense amp} 1200 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 0 0 0 {name=MWNB0 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=BLB0}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=WSEL0}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=WBLB}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VSS}
T {write pass low: carries NBL, minimum L leaks least when off} 1520 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 0 0 0 {name=MWPB0 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=BLB0}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=WSEL_N0}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=WBLB}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VDDP}
T {write pass high: drives the high bitline to VDD} 1840 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 240 0 0 {name=MR1 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=BL1}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=RSEL_N1}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=SL}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VDDP}
T {read pass: bitline split to the sense amp} 240 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 240 0 0 {name=MWN1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=BL1}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=WSEL1}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=WBL}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VSS}
T {write pass low: carries NBL, minimum L leaks least when off} 560 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 240 0 0 {name=MWP1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=BL1}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=WSEL_N1}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=WBL}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VDDP}
T {write pass high: drives the high bitline to VDD} 880 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 240 0 0 {name=MRB1 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l37 lab=BLB1}
C {lab_pin.sym} 1240 240 0 0 {name=l38 lab=RSEL_N1}
C {lab_pin.sym} 1280 270 0 1 {name=l39 lab=SLB}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=VDDP}
T {read pass: bitline split to the sense amp} 1200 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 240 0 0 {name=MWNB1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l41 lab=BLB1}
C {lab_pin.sym} 1560 240 0 0 {name=l42 lab=WSEL1}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=WBLB}
C {lab_pin.sym} 1600 240 0 1 {name=l44 lab=VSS}
T {write pass low: carries NBL, minimum L leaks least when off} 1520 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 240 0 0 {name=MWPB1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l45 lab=BLB1}
C {lab_pin.sym} 1880 240 0 0 {name=l46 lab=WSEL_N1}
C {lab_pin.sym} 1920 270 0 1 {name=l47 lab=WBLB}
C {lab_pin.sym} 1920 240 0 1 {name=l48 lab=VDDP}
T {write pass high: drives the high bitline to VDD} 1840 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 480 0 0 {name=MR2 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=BL2}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=RSEL_N2}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=SL}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=VDDP}
T {read pass: bitline split to the sense amp} 240 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 480 0 0 {name=MWN2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l53 lab=BL2}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=WSEL2}
C {lab_pin.sym} 640 510 0 1 {name=l55 lab=WBL}
C {lab_pin.sym} 640 480 0 1 {name=l56 lab=VSS}
T {write pass low: carries NBL, minimum L leaks least when off} 560 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 480 0 0 {name=MWP2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 lab=BL2}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=WSEL_N2}
C {lab_pin.sym} 960 510 0 1 {name=l59 lab=WBL}
C {lab_pin.sym} 960 480 0 1 {name=l60 lab=VDDP}
T {write pass high: drives the high bitline to VDD} 880 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 480 0 0 {name=MRB2 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=BLB2}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=RSEL_N2}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=SLB}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VDDP}
T {read pass: bitline split to the sense amp} 1200 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 480 0 0 {name=MWNB2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l65 lab=BLB2}
C {lab_pin.sym} 1560 480 0 0 {name=l66 lab=WSEL2}
C {lab_pin.sym} 1600 510 0 1 {name=l67 lab=WBLB}
C {lab_pin.sym} 1600 480 0 1 {name=l68 lab=VSS}
T {write pass low: carries NBL, minimum L leaks least when off} 1520 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 480 0 0 {name=MWPB2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l69 lab=BLB2}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=WSEL_N2}
C {lab_pin.sym} 1920 510 0 1 {name=l71 lab=WBLB}
C {lab_pin.sym} 1920 480 0 1 {name=l72 lab=VDDP}
T {write pass high: drives the high bitline to VDD} 1840 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 720 0 0 {name=MR3 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=BL3}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=RSEL_N3}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=SL}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=VDDP}
T {read pass: bitline split to the sense amp} 240 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 720 0 0 {name=MWN3 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 lab=BL3}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=WSEL3}
C {lab_pin.sym} 640 750 0 1 {name=l79 lab=WBL}
C {lab_pin.sym} 640 720 0 1 {name=l80 lab=VSS}
T {write pass low: carries NBL, minimum L leaks least when off} 560 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 720 0 0 {name=MWP3 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 lab=BL3}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=WSEL_N3}
C {lab_pin.sym} 960 750 0 1 {name=l83 lab=WBL}
C {lab_pin.sym} 960 720 0 1 {name=l84 lab=VDDP}
T {write pass high: drives the high bitline to VDD} 880 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 720 0 0 {name=MRB3 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=BLB3}
C {lab_pin.sym} 1240 720 0 0 {name=l86 lab=RSEL_N3}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=SLB}
C {lab_pin.sym} 1280 720 0 1 {name=l88 lab=VDDP}
T {read pass: bitline split to the sense amp} 1200 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 720 0 0 {name=MWNB3 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l89 lab=BLB3}
C {lab_pin.sym} 1560 720 0 0 {name=l90 lab=WSEL3}
C {lab_pin.sym} 1600 750 0 1 {name=l91 lab=WBLB}
C {lab_pin.sym} 1600 720 0 1 {name=l92 lab=VSS}
T {write pass low: carries NBL, minimum L leaks least when off} 1520 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 720 0 0 {name=MWPB3 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l93 lab=BLB3}
C {lab_pin.sym} 1880 720 0 0 {name=l94 lab=WSEL_N3}
C {lab_pin.sym} 1920 750 0 1 {name=l95 lab=WBLB}
C {lab_pin.sym} 1920 720 0 1 {name=l96 lab=VDDP}
T {write pass high: drives the high bitline to VDD} 1840 770 0 0 0.18 0.18 {}
