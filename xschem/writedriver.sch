v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA two-step write driver} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 30 0 0 {name=p2 lab=WE1}
C {iopin.sym} -200 60 0 0 {name=p3 lab=WBL}
C {iopin.sym} -200 90 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -200 120 0 0 {name=p5 lab=NBL}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MNDN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=D_N}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {data inverter: light load} 240 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 0 0 0 {name=MPDN w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=D_N}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VDDP}
T {data inverter: twice the NMOS} 560 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 0 0 0 {name=MNWEN w=0.9u l=0.13u ng=2 as=0.306p ad=0.171p ps=3.16u pd=1.66u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=WE1_N}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=WE1}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {WE1 inverter: 35 uA at ss_cold into the two NORs' 4.6 um of gate} 880 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 0 0 0 {name=MPWEN w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=WE1_N}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=WE1}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDP}
T {WE1 inverter: twice the NMOS} 1200 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 0 0 0 {name=MNUPBLA w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=UP_BL_N}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=UPBL_s1}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VSS}
T {WBL pull-up gate: stacked pair} 1520 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 0 0 0 {name=MNUPBLB w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=UPBL_s1}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=WE1}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VSS}
T {WBL pull-up gate: stacked pair} 1840 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 240 0 0 {name=MPUPBLA w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=UP_BL_N}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=D}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VDDP}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VDDP}
T {WBL pull-up gate} 240 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 240 0 0 {name=MPUPBLB w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=UP_BL_N}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=WE1}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=VDDP}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VDDP}
T {WBL pull-up gate} 560 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 240 0 0 {name=MNUPBLBA w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=UP_BLB_N}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=D_N}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=UPBLB_s1}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VSS}
T {WBLB pull-up gate: stacked pair} 880 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 240 0 0 {name=MNUPBLBB w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l37 lab=UPBLB_s1}
C {lab_pin.sym} 1240 240 0 0 {name=l38 lab=WE1}
C {lab_pin.sym} 1280 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=VSS}
T {WBLB pull-up gate: stacked pair} 1200 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 240 0 0 {name=MPUPBLBA w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l41 lab=UP_BLB_N}
C {lab_pin.sym} 1560 240 0 0 {name=l42 lab=D_N}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=VDDP}
C {lab_pin.sym} 1600 240 0 1 {name=l44 lab=VDDP}
T {WBLB pull-up gate} 1520 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 240 0 0 {name=MPUPBLBB w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l45 lab=UP_BLB_N}
C {lab_pin.sym} 1880 240 0 0 {name=l46 lab=WE1}
C {lab_pin.sym} 1920 270 0 1 {name=l47 lab=VDDP}
C {lab_pin.sym} 1920 240 0 1 {name=l48 lab=VDDP}
T {WBLB pull-up gate} 1840 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 480 0 0 {name=MNDNBLA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=DN_BL}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=D}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=VSS}
T {WBL pull-down gate} 240 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 480 0 0 {name=MNDNBLB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l53 lab=DN_BL}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=WE1_N}
C {lab_pin.sym} 640 510 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 640 480 0 1 {name=l56 lab=VSS}
T {WBL pull-down gate} 560 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 480 0 0 {name=MPDNBLA w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 lab=DNBL_s}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=D}
C {lab_pin.sym} 960 510 0 1 {name=l59 lab=VDDP}
C {lab_pin.sym} 960 480 0 1 {name=l60 lab=VDDP}
T {WBL pull-down gate: stacked pair, 22 uA at ss_cold into the 2.4 um pass gate} 880 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 480 0 0 {name=MPDNBLB w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=DN_BL}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=WE1_N}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=DNBL_s}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VDDP}
T {WBL pull-down gate: stacked pair, 22 uA at ss_cold into the 2.4 um pass gate} 1200 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 480 0 0 {name=MNDNBLBA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l65 lab=DN_BLB}
C {lab_pin.sym} 1560 480 0 0 {name=l66 lab=D_N}
C {lab_pin.sym} 1600 510 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1600 480 0 1 {name=l68 lab=VSS}
T {WBLB pull-down gate} 1520 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 480 0 0 {name=MNDNBLBB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l69 lab=DN_BLB}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=WE1_N}
C {lab_pin.sym} 1920 510 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1920 480 0 1 {name=l72 lab=VSS}
T {WBLB pull-down gate} 1840 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 720 0 0 {name=MPDNBLBA w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=DNBLB_s}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=D_N}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=VDDP}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=VDDP}
T {WBLB pull-down gate: stacked pair, 22 uA at ss_cold into the 2.4 um pass gate} 240 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 720 0 0 {name=MPDNBLBB w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 lab=DN_BLB}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=WE1_N}
C {lab_pin.sym} 640 750 0 1 {name=l79 lab=DNBLB_s}
C {lab_pin.sym} 640 720 0 1 {name=l80 lab=VDDP}
T {WBLB pull-down gate: stacked pair, 22 uA at ss_cold into the 2.4 um pass gate} 560 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 720 0 0 {name=MPBL w=0.8u l=0.13u ng=2 as=0.272p ad=0.152p ps=2.96u pd=1.56u spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 lab=WBL}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=UP_BL_N}
C {lab_pin.sym} 960 750 0 1 {name=l83 lab=VDDP}
C {lab_pin.sym} 960 720 0 1 {name=l84 lab=VDDP}
T {holds the high bitline at VDDP through the mux} 880 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 720 0 0 {name=MPBLB w=0.8u l=0.13u ng=2 as=0.272p ad=0.152p ps=2.96u pd=1.56u spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=WBLB}
C {lab_pin.sym} 1240 720 0 0 {name=l86 lab=UP_BLB_N}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=VDDP}
C {lab_pin.sym} 1280 720 0 1 {name=l88 lab=VDDP}
T {holds the high bitline at VDDP through the mux} 1200 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 720 0 0 {name=MNBL w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l89 lab=NBL}
C {lab_pin.sym} 1560 720 0 0 {name=l90 lab=DN_BL}
C {lab_pin.sym} 1600 750 0 1 {name=l91 lab=WBL}
C {lab_pin.sym} 1600 720 0 1 {name=l92 lab=VSS}
T {to NBL: 97 uA at ss_cold, four times the mux NMOS, so the mux alone sets the bitline fall} 1520 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 720 0 0 {name=MNBLB w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l93 lab=NBL}
C {lab_pin.sym} 1880 720 0 0 {name=l94 lab=DN_BLB}
C {lab_pin.sym} 1920 750 0 1 {name=l95 lab=WBLB}
C {lab_pin.sym} 1920 720 0 1 {name=l96 lab=VSS}
T {to NBL: 97 uA at ss_cold, four times the mux NMOS, so the mux alone sets the bitline fall} 1840 770 0 0 0.18 0.18 {}
