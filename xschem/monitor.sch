v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA process monitor} 0 -200 0 0 0.3 0.3 {}
T {NMOS-weighted ring (N0..N12) and PMOS-weighted ring (P0..P12), 13 stages each, stage 0 a NAND with RO_EN} 0 -160 0 0 0.2 0.2 {}
T {Stopped (RO_EN low): even nodes high, odd nodes low, RO_N and RO_P high} 0 -135 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=RO_EN}
C {opin.sym} -100 30 0 0 {name=p2 lab=RO_N}
C {opin.sym} -100 60 0 0 {name=p3 lab=RO_P}
C {iopin.sym} -200 90 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -200 120 0 0 {name=p5 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MNA0 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=N0}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=N12}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=NX}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 240 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 0 0 0 {name=MNE0 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=NX}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=RO_EN}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VSS}
T {enable: in series, stops the ring with N0 high} 560 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 0 0 0 {name=MPA0 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=N0}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=N12}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=VDDP}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 880 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 0 0 0 {name=MPE0 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=N0}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=RO_EN}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDP}
T {enable: holds N0 high while stopped} 1200 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 0 0 0 {name=MNA1 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=N0}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 1520 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 0 0 0 {name=MPA1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=N1}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=N0}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VDDP}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 1840 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 240 0 0 {name=MNA2 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=N2}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 240 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 240 0 0 {name=MPA2 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=VDDP}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 560 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 240 0 0 {name=MNA3 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=N3}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=N2}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 880 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 240 0 0 {name=MPA3 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l37 lab=N3}
C {lab_pin.sym} 1240 240 0 0 {name=l38 lab=N2}
C {lab_pin.sym} 1280 270 0 1 {name=l39 lab=VDDP}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 1200 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 240 0 0 {name=MNA4 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l41 lab=N4}
C {lab_pin.sym} 1560 240 0 0 {name=l42 lab=N3}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1600 240 0 1 {name=l44 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 1520 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 240 0 0 {name=MPA4 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l45 lab=N4}
C {lab_pin.sym} 1880 240 0 0 {name=l46 lab=N3}
C {lab_pin.sym} 1920 270 0 1 {name=l47 lab=VDDP}
C {lab_pin.sym} 1920 240 0 1 {name=l48 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 1840 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 480 0 0 {name=MNA5 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=N5}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=N4}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 240 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 480 0 0 {name=MPA5 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l53 lab=N5}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=N4}
C {lab_pin.sym} 640 510 0 1 {name=l55 lab=VDDP}
C {lab_pin.sym} 640 480 0 1 {name=l56 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 560 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 480 0 0 {name=MNA6 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 lab=N6}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=N5}
C {lab_pin.sym} 960 510 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 960 480 0 1 {name=l60 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 880 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 480 0 0 {name=MPA6 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=N6}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=N5}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=VDDP}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 1200 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 480 0 0 {name=MNA7 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l65 lab=N7}
C {lab_pin.sym} 1560 480 0 0 {name=l66 lab=N6}
C {lab_pin.sym} 1600 510 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1600 480 0 1 {name=l68 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 1520 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 480 0 0 {name=MPA7 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l69 lab=N7}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=N6}
C {lab_pin.sym} 1920 510 0 1 {name=l71 lab=VDDP}
C {lab_pin.sym} 1920 480 0 1 {name=l72 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 1840 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 720 0 0 {name=MNA8 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=N8}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=N7}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 240 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 720 0 0 {name=MPA8 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 lab=N8}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=N7}
C {lab_pin.sym} 640 750 0 1 {name=l79 lab=VDDP}
C {lab_pin.sym} 640 720 0 1 {name=l80 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 560 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 720 0 0 {name=MNA9 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 lab=N9}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=N8}
C {lab_pin.sym} 960 750 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 960 720 0 1 {name=l84 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 880 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 720 0 0 {name=MPA9 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=N9}
C {lab_pin.sym} 1240 720 0 0 {name=l86 lab=N8}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=VDDP}
C {lab_pin.sym} 1280 720 0 1 {name=l88 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 1200 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 720 0 0 {name=MNA10 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l89 lab=N10}
C {lab_pin.sym} 1560 720 0 0 {name=l90 lab=N9}
C {lab_pin.sym} 1600 750 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1600 720 0 1 {name=l92 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 1520 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 720 0 0 {name=MPA10 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l93 lab=N10}
C {lab_pin.sym} 1880 720 0 0 {name=l94 lab=N9}
C {lab_pin.sym} 1920 750 0 1 {name=l95 lab=VDDP}
C {lab_pin.sym} 1920 720 0 1 {name=l96 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 1840 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 960 0 0 {name=MNA11 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l97 lab=N11}
C {lab_pin.sym} 280 960 0 0 {name=l98 lab=N10}
C {lab_pin.sym} 320 990 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 320 960 0 1 {name=l100 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 240 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 960 0 0 {name=MPA11 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l101 lab=N11}
C {lab_pin.sym} 600 960 0 0 {name=l102 lab=N10}
C {lab_pin.sym} 640 990 0 1 {name=l103 lab=VDDP}
C {lab_pin.sym} 640 960 0 1 {name=l104 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 560 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 960 0 0 {name=MNA12 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l105 lab=N12}
C {lab_pin.sym} 920 960 0 0 {name=l106 lab=N11}
C {lab_pin.sym} 960 990 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 960 960 0 1 {name=l108 lab=VSS}
T {ring N pull-down: narrow, sets the delay from NMOS} 880 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 960 0 0 {name=MPA12 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l109 lab=N12}
C {lab_pin.sym} 1240 960 0 0 {name=l110 lab=N11}
C {lab_pin.sym} 1280 990 0 1 {name=l111 lab=VDDP}
C {lab_pin.sym} 1280 960 0 1 {name=l112 lab=VDDP}
T {ring N pull-up: wide, small share of the period} 1200 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 960 0 0 {name=MNC0 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1600 930 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1560 960 0 0 {name=l114 lab=N0}
C {lab_pin.sym} 1600 990 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1600 960 0 1 {name=l116 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 1520 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 960 0 0 {name=MNC1 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1880 960 0 0 {name=l118 lab=N1}
C {lab_pin.sym} 1920 990 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1920 960 0 1 {name=l120 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 1840 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 1200 0 0 {name=MNC2 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l122 lab=N2}
C {lab_pin.sym} 320 1230 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l124 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 240 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 1200 0 0 {name=MNC3 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 600 1200 0 0 {name=l126 lab=N3}
C {lab_pin.sym} 640 1230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 640 1200 0 1 {name=l128 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 560 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 1200 0 0 {name=MNC4 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 960 1170 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l130 lab=N4}
C {lab_pin.sym} 960 1230 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 960 1200 0 1 {name=l132 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 880 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 1200 0 0 {name=MNC5 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1240 1200 0 0 {name=l134 lab=N5}
C {lab_pin.sym} 1280 1230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l136 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 1200 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 1200 0 0 {name=MNC6 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1560 1200 0 0 {name=l138 lab=N6}
C {lab_pin.sym} 1600 1230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1600 1200 0 1 {name=l140 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 1520 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1200 0 0 {name=MNC7 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1880 1200 0 0 {name=l142 lab=N7}
C {lab_pin.sym} 1920 1230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1920 1200 0 1 {name=l144 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 1840 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 1440 0 0 {name=MNC8 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 280 1440 0 0 {name=l146 lab=N8}
C {lab_pin.sym} 320 1470 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 320 1440 0 1 {name=l148 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 240 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 1440 0 0 {name=MNC9 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 640 1410 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 600 1440 0 0 {name=l150 lab=N9}
C {lab_pin.sym} 640 1470 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 640 1440 0 1 {name=l152 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 560 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 1440 0 0 {name=MNC10 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 920 1440 0 0 {name=l154 lab=N10}
C {lab_pin.sym} 960 1470 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 960 1440 0 1 {name=l156 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 880 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 1440 0 0 {name=MNC11 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1240 1440 0 0 {name=l158 lab=N11}
C {lab_pin.sym} 1280 1470 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1280 1440 0 1 {name=l160 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 1200 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 1440 0 0 {name=MNC12 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1600 1410 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1560 1440 0 0 {name=l162 lab=N12}
C {lab_pin.sym} 1600 1470 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1600 1440 0 1 {name=l164 lab=VSS}
T {gate load: sets 60 MHz at tt, no cmim} 1520 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1440 0 0 {name=MNB0 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 1410 0 1 {name=l165 lab=P0}
C {lab_pin.sym} 1880 1440 0 0 {name=l166 lab=P12}
C {lab_pin.sym} 1920 1470 0 1 {name=l167 lab=PX}
C {lab_pin.sym} 1920 1440 0 1 {name=l168 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1840 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 1680 0 0 {name=MNF0 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l169 lab=PX}
C {lab_pin.sym} 280 1680 0 0 {name=l170 lab=RO_EN}
C {lab_pin.sym} 320 1710 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 320 1680 0 1 {name=l172 lab=VSS}
T {enable: in series, stops the ring with P0 high} 240 1730 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 1680 0 0 {name=MPB0 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 640 1650 0 1 {name=l173 lab=P0}
C {lab_pin.sym} 600 1680 0 0 {name=l174 lab=P12}
C {lab_pin.sym} 640 1710 0 1 {name=l175 lab=VDDP}
C {lab_pin.sym} 640 1680 0 1 {name=l176 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 560 1730 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 1680 0 0 {name=MPF0 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 1650 0 1 {name=l177 lab=P0}
C {lab_pin.sym} 920 1680 0 0 {name=l178 lab=RO_EN}
C {lab_pin.sym} 960 1710 0 1 {name=l179 lab=VDDP}
C {lab_pin.sym} 960 1680 0 1 {name=l180 lab=VDDP}
T {enable: holds P0 high while stopped} 880 1730 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 1680 0 0 {name=MNB1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 1650 0 1 {name=l181 lab=P1}
C {lab_pin.sym} 1240 1680 0 0 {name=l182 lab=P0}
C {lab_pin.sym} 1280 1710 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1280 1680 0 1 {name=l184 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1200 1730 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 1680 0 0 {name=MPB1 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 1650 0 1 {name=l185 lab=P1}
C {lab_pin.sym} 1560 1680 0 0 {name=l186 lab=P0}
C {lab_pin.sym} 1600 1710 0 1 {name=l187 lab=VDDP}
C {lab_pin.sym} 1600 1680 0 1 {name=l188 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 1520 1730 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1680 0 0 {name=MNB2 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 1650 0 1 {name=l189 lab=P2}
C {lab_pin.sym} 1880 1680 0 0 {name=l190 lab=P1}
C {lab_pin.sym} 1920 1710 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1920 1680 0 1 {name=l192 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1840 1730 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 1920 0 0 {name=MPB2 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 1890 0 1 {name=l193 lab=P2}
C {lab_pin.sym} 280 1920 0 0 {name=l194 lab=P1}
C {lab_pin.sym} 320 1950 0 1 {name=l195 lab=VDDP}
C {lab_pin.sym} 320 1920 0 1 {name=l196 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 240 1970 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 1920 0 0 {name=MNB3 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 1890 0 1 {name=l197 lab=P3}
C {lab_pin.sym} 600 1920 0 0 {name=l198 lab=P2}
C {lab_pin.sym} 640 1950 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 640 1920 0 1 {name=l200 lab=VSS}
T {ring P pull-down: wide, small share of the period} 560 1970 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 1920 0 0 {name=MPB3 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 1890 0 1 {name=l201 lab=P3}
C {lab_pin.sym} 920 1920 0 0 {name=l202 lab=P2}
C {lab_pin.sym} 960 1950 0 1 {name=l203 lab=VDDP}
C {lab_pin.sym} 960 1920 0 1 {name=l204 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 880 1970 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 1920 0 0 {name=MNB4 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l205 lab=P4}
C {lab_pin.sym} 1240 1920 0 0 {name=l206 lab=P3}
C {lab_pin.sym} 1280 1950 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1280 1920 0 1 {name=l208 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1200 1970 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 1920 0 0 {name=MPB4 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 1890 0 1 {name=l209 lab=P4}
C {lab_pin.sym} 1560 1920 0 0 {name=l210 lab=P3}
C {lab_pin.sym} 1600 1950 0 1 {name=l211 lab=VDDP}
C {lab_pin.sym} 1600 1920 0 1 {name=l212 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 1520 1970 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1920 0 0 {name=MNB5 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 1890 0 1 {name=l213 lab=P5}
C {lab_pin.sym} 1880 1920 0 0 {name=l214 lab=P4}
C {lab_pin.sym} 1920 1950 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1920 1920 0 1 {name=l216 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1840 1970 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 2160 0 0 {name=MPB5 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 2130 0 1 {name=l217 lab=P5}
C {lab_pin.sym} 280 2160 0 0 {name=l218 lab=P4}
C {lab_pin.sym} 320 2190 0 1 {name=l219 lab=VDDP}
C {lab_pin.sym} 320 2160 0 1 {name=l220 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 240 2210 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 2160 0 0 {name=MNB6 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 2130 0 1 {name=l221 lab=P6}
C {lab_pin.sym} 600 2160 0 0 {name=l222 lab=P5}
C {lab_pin.sym} 640 2190 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 640 2160 0 1 {name=l224 lab=VSS}
T {ring P pull-down: wide, small share of the period} 560 2210 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 2160 0 0 {name=MPB6 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 2130 0 1 {name=l225 lab=P6}
C {lab_pin.sym} 920 2160 0 0 {name=l226 lab=P5}
C {lab_pin.sym} 960 2190 0 1 {name=l227 lab=VDDP}
C {lab_pin.sym} 960 2160 0 1 {name=l228 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 880 2210 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 2160 0 0 {name=MNB7 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 1 {name=l229 lab=P7}
C {lab_pin.sym} 1240 2160 0 0 {name=l230 lab=P6}
C {lab_pin.sym} 1280 2190 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1280 2160 0 1 {name=l232 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1200 2210 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 2160 0 0 {name=MPB7 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 2130 0 1 {name=l233 lab=P7}
C {lab_pin.sym} 1560 2160 0 0 {name=l234 lab=P6}
C {lab_pin.sym} 1600 2190 0 1 {name=l235 lab=VDDP}
C {lab_pin.sym} 1600 2160 0 1 {name=l236 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 1520 2210 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 2160 0 0 {name=MNB8 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 2130 0 1 {name=l237 lab=P8}
C {lab_pin.sym} 1880 2160 0 0 {name=l238 lab=P7}
C {lab_pin.sym} 1920 2190 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1920 2160 0 1 {name=l240 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1840 2210 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 2400 0 0 {name=MPB8 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l241 lab=P8}
C {lab_pin.sym} 280 2400 0 0 {name=l242 lab=P7}
C {lab_pin.sym} 320 2430 0 1 {name=l243 lab=VDDP}
C {lab_pin.sym} 320 2400 0 1 {name=l244 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 240 2450 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 2400 0 0 {name=MNB9 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 2370 0 1 {name=l245 lab=P9}
C {lab_pin.sym} 600 2400 0 0 {name=l246 lab=P8}
C {lab_pin.sym} 640 2430 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 640 2400 0 1 {name=l248 lab=VSS}
T {ring P pull-down: wide, small share of the period} 560 2450 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 2400 0 0 {name=MPB9 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 2370 0 1 {name=l249 lab=P9}
C {lab_pin.sym} 920 2400 0 0 {name=l250 lab=P8}
C {lab_pin.sym} 960 2430 0 1 {name=l251 lab=VDDP}
C {lab_pin.sym} 960 2400 0 1 {name=l252 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 880 2450 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 2400 0 0 {name=MNB10 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l253 lab=P10}
C {lab_pin.sym} 1240 2400 0 0 {name=l254 lab=P9}
C {lab_pin.sym} 1280 2430 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1280 2400 0 1 {name=l256 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1200 2450 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 2400 0 0 {name=MPB10 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 1 {name=l257 lab=P10}
C {lab_pin.sym} 1560 2400 0 0 {name=l258 lab=P9}
C {lab_pin.sym} 1600 2430 0 1 {name=l259 lab=VDDP}
C {lab_pin.sym} 1600 2400 0 1 {name=l260 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 1520 2450 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 2400 0 0 {name=MNB11 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 1 {name=l261 lab=P11}
C {lab_pin.sym} 1880 2400 0 0 {name=l262 lab=P10}
C {lab_pin.sym} 1920 2430 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1920 2400 0 1 {name=l264 lab=VSS}
T {ring P pull-down: wide, small share of the period} 1840 2450 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 2640 0 0 {name=MPB11 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 2610 0 1 {name=l265 lab=P11}
C {lab_pin.sym} 280 2640 0 0 {name=l266 lab=P10}
C {lab_pin.sym} 320 2670 0 1 {name=l267 lab=VDDP}
C {lab_pin.sym} 320 2640 0 1 {name=l268 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 240 2690 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 2640 0 0 {name=MNB12 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 2610 0 1 {name=l269 lab=P12}
C {lab_pin.sym} 600 2640 0 0 {name=l270 lab=P11}
C {lab_pin.sym} 640 2670 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 640 2640 0 1 {name=l272 lab=VSS}
T {ring P pull-down: wide, small share of the period} 560 2690 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 2640 0 0 {name=MPB12 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 2610 0 1 {name=l273 lab=P12}
C {lab_pin.sym} 920 2640 0 0 {name=l274 lab=P11}
C {lab_pin.sym} 960 2670 0 1 {name=l275 lab=VDDP}
C {lab_pin.sym} 960 2640 0 1 {name=l276 lab=VDDP}
T {ring P pull-up: narrow, sets the delay from PMOS} 880 2690 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 2640 0 0 {name=MPC0 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 1 {name=l277 lab=VDDP}
C {lab_pin.sym} 1240 2640 0 0 {name=l278 lab=P0}
C {lab_pin.sym} 1280 2670 0 1 {name=l279 lab=VDDP}
C {lab_pin.sym} 1280 2640 0 1 {name=l280 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 1200 2690 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 2640 0 0 {name=MPC1 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 2610 0 1 {name=l281 lab=VDDP}
C {lab_pin.sym} 1560 2640 0 0 {name=l282 lab=P1}
C {lab_pin.sym} 1600 2670 0 1 {name=l283 lab=VDDP}
C {lab_pin.sym} 1600 2640 0 1 {name=l284 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 1520 2690 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 2640 0 0 {name=MPC2 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 2610 0 1 {name=l285 lab=VDDP}
C {lab_pin.sym} 1880 2640 0 0 {name=l286 lab=P2}
C {lab_pin.sym} 1920 2670 0 1 {name=l287 lab=VDDP}
C {lab_pin.sym} 1920 2640 0 1 {name=l288 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 1840 2690 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 2880 0 0 {name=MPC3 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 2850 0 1 {name=l289 lab=VDDP}
C {lab_pin.sym} 280 2880 0 0 {name=l290 lab=P3}
C {lab_pin.sym} 320 2910 0 1 {name=l291 lab=VDDP}
C {lab_pin.sym} 320 2880 0 1 {name=l292 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 240 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 2880 0 0 {name=MPC4 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 2850 0 1 {name=l293 lab=VDDP}
C {lab_pin.sym} 600 2880 0 0 {name=l294 lab=P4}
C {lab_pin.sym} 640 2910 0 1 {name=l295 lab=VDDP}
C {lab_pin.sym} 640 2880 0 1 {name=l296 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 560 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 2880 0 0 {name=MPC5 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 2850 0 1 {name=l297 lab=VDDP}
C {lab_pin.sym} 920 2880 0 0 {name=l298 lab=P5}
C {lab_pin.sym} 960 2910 0 1 {name=l299 lab=VDDP}
C {lab_pin.sym} 960 2880 0 1 {name=l300 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 880 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 2880 0 0 {name=MPC6 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 2850 0 1 {name=l301 lab=VDDP}
C {lab_pin.sym} 1240 2880 0 0 {name=l302 lab=P6}
C {lab_pin.sym} 1280 2910 0 1 {name=l303 lab=VDDP}
C {lab_pin.sym} 1280 2880 0 1 {name=l304 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 1200 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 2880 0 0 {name=MPC7 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 2850 0 1 {name=l305 lab=VDDP}
C {lab_pin.sym} 1560 2880 0 0 {name=l306 lab=P7}
C {lab_pin.sym} 1600 2910 0 1 {name=l307 lab=VDDP}
C {lab_pin.sym} 1600 2880 0 1 {name=l308 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 1520 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 2880 0 0 {name=MPC8 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 2850 0 1 {name=l309 lab=VDDP}
C {lab_pin.sym} 1880 2880 0 0 {name=l310 lab=P8}
C {lab_pin.sym} 1920 2910 0 1 {name=l311 lab=VDDP}
C {lab_pin.sym} 1920 2880 0 1 {name=l312 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 1840 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 3120 0 0 {name=MPC9 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 3090 0 1 {name=l313 lab=VDDP}
C {lab_pin.sym} 280 3120 0 0 {name=l314 lab=P9}
C {lab_pin.sym} 320 3150 0 1 {name=l315 lab=VDDP}
C {lab_pin.sym} 320 3120 0 1 {name=l316 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 240 3170 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 3120 0 0 {name=MPC10 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 3090 0 1 {name=l317 lab=VDDP}
C {lab_pin.sym} 600 3120 0 0 {name=l318 lab=P10}
C {lab_pin.sym} 640 3150 0 1 {name=l319 lab=VDDP}
C {lab_pin.sym} 640 3120 0 1 {name=l320 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 560 3170 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 3120 0 0 {name=MPC11 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 3090 0 1 {name=l321 lab=VDDP}
C {lab_pin.sym} 920 3120 0 0 {name=l322 lab=P11}
C {lab_pin.sym} 960 3150 0 1 {name=l323 lab=VDDP}
C {lab_pin.sym} 960 3120 0 1 {name=l324 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 880 3170 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 3120 0 0 {name=MPC12 w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 1 {name=l325 lab=VDDP}
C {lab_pin.sym} 1240 3120 0 0 {name=l326 lab=P12}
C {lab_pin.sym} 1280 3150 0 1 {name=l327 lab=VDDP}
C {lab_pin.sym} 1280 3120 0 1 {name=l328 lab=VDDP}
T {gate load: sets 60 MHz at tt, no cmim} 1200 3170 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 3120 0 0 {name=MNO1N w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1600 3090 0 1 {name=l329 lab=NB}
C {lab_pin.sym} 1560 3120 0 0 {name=l330 lab=N12}
C {lab_pin.sym} 1600 3150 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 1600 3120 0 1 {name=l332 lab=VSS}
T {buffer: small, light tap on the ring} 1520 3170 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 3120 0 0 {name=MPO1N w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1920 3090 0 1 {name=l333 lab=NB}
C {lab_pin.sym} 1880 3120 0 0 {name=l334 lab=N12}
C {lab_pin.sym} 1920 3150 0 1 {name=l335 lab=VDDP}
C {lab_pin.sym} 1920 3120 0 1 {name=l336 lab=VDDP}
T {buffer: small, light tap on the ring} 1840 3170 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 3360 0 0 {name=MNO2N w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 3330 0 1 {name=l337 lab=RO_N}
C {lab_pin.sym} 280 3360 0 0 {name=l338 lab=NB}
C {lab_pin.sym} 320 3390 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 320 3360 0 1 {name=l340 lab=VSS}
T {buffer: drives the counter flip-flop and its wire} 240 3410 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 3360 0 0 {name=MPO2N w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 640 3330 0 1 {name=l341 lab=RO_N}
C {lab_pin.sym} 600 3360 0 0 {name=l342 lab=NB}
C {lab_pin.sym} 640 3390 0 1 {name=l343 lab=VDDP}
C {lab_pin.sym} 640 3360 0 1 {name=l344 lab=VDDP}
T {buffer: drives the counter flip-flop and its wire} 560 3410 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 3360 0 0 {name=MNO1P w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 960 3330 0 1 {name=l345 lab=PB}
C {lab_pin.sym} 920 3360 0 0 {name=l346 lab=P12}
C {lab_pin.sym} 960 3390 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 960 3360 0 1 {name=l348 lab=VSS}
T {buffer: small, light tap on the ring} 880 3410 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 3360 0 0 {name=MPO1P w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1280 3330 0 1 {name=l349 lab=PB}
C {lab_pin.sym} 1240 3360 0 0 {name=l350 lab=P12}
C {lab_pin.sym} 1280 3390 0 1 {name=l351 lab=VDDP}
C {lab_pin.sym} 1280 3360 0 1 {name=l352 lab=VDDP}
T {buffer: small, light tap on the ring} 1200 3410 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 3360 0 0 {name=MNO2P w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 3330 0 1 {name=l353 lab=RO_P}
C {lab_pin.sym} 1560 3360 0 0 {name=l354 lab=PB}
C {lab_pin.sym} 1600 3390 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 1600 3360 0 1 {name=l356 lab=VSS}
T {buffer: drives the counter flip-flop and its wire} 1520 3410 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 3360 0 0 {name=MPO2P w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 3330 0 1 {name=l357 lab=RO_P}
C {lab_pin.sym} 1880 3360 0 0 {name=l358 lab=PB}
C {lab_pin.sym} 1920 3390 0 1 {name=l359 lab=VDDP}
C {lab_pin.sym} 1920 3360 0 1 {name=l360 lab=VDDP}
T {buffer: drives the counter flip-flop and its wire} 1840 3410 0 0 0.18 0.18 {}
