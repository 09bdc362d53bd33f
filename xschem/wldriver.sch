v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA wordline driver} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PA}
C {ipin.sym} -200 30 0 0 {name=p2 lab=PB}
C {ipin.sym} -200 60 0 0 {name=p3 lab=WLEN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=WLCLAMP}
C {opin.sym} -100 120 0 0 {name=p5 lab=WL}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MN1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=WL_N}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=WL_N_s0}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {row select NAND3, WLEN last for speed} 240 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 0 0 0 {name=MN2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=WL_N_s0}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=WL_N_s1}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VSS}
T {row select NAND3, WLEN last for speed} 560 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 0 0 0 {name=MN3 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=WL_N_s1}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=WLEN}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {row select NAND3, WLEN last for speed} 880 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 0 0 0 {name=MP4 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=WL_N}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=PA}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDP}
T {row select NAND3, WLEN last for speed} 1200 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 0 0 0 {name=MP5 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=WL_N}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=VDDP}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VDDP}
T {row select NAND3, WLEN last for speed} 1520 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 0 0 0 {name=MP6 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=WL_N}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=WLEN}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VDDP}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VDDP}
T {row select NAND3, WLEN last for speed} 1840 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 240 0 0 {name=MN10 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=WL}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=WL_N}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VSS}
T {WL pull-down: 32 pass gates and 8 fF, under 1 ns} 240 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 240 0 0 {name=MP10 w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=WL}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=WL_N}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=WL_P}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VDDP}
T {WL pull-up: rise under 2 ns at ss_cold into 15 fF} 560 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 240 0 0 {name=MN11 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=WL}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=WLCLAMP}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VSS}
T {WL clamp: alone pulls 15 fF down in about 0.4 ns once the pull-up is cut} 880 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 720 0 0 {name=MP12 w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l37 lab=WL_P}
C {lab_pin.sym} 280 720 0 0 {name=l38 lab=WLCLAMP}
C {lab_pin.sym} 320 750 0 1 {name=l39 lab=VDDP}
C {lab_pin.sym} 320 720 0 1 {name=l40 lab=VDDP}
T {pull-up cut while clamped, so the clamp never fights the driver; twice MP10 to keep the rise} 240 770 0 0 0.18 0.18 {}
