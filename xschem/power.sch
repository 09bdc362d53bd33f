v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA power: header, wake sequencer, holds and isolation} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PD}
C {ipin.sym} -200 30 0 0 {name=p2 lab=RST_N}
C {ipin.sym} -200 60 0 0 {name=p3 lab=READYI}
C {ipin.sym} -200 90 0 0 {name=p4 lab=QI0}
C {ipin.sym} -200 120 0 0 {name=p5 lab=QI1}
C {ipin.sym} -200 150 0 0 {name=p6 lab=QI2}
C {ipin.sym} -200 180 0 0 {name=p7 lab=QI3}
C {opin.sym} -100 210 0 0 {name=p8 lab=Q0}
C {opin.sym} -100 240 0 0 {name=p9 lab=Q1}
C {opin.sym} -100 270 0 0 {name=p10 lab=Q2}
C {opin.sym} -100 300 0 0 {name=p11 lab=Q3}
C {opin.sym} -100 330 0 0 {name=p12 lab=READY}
C {opin.sym} -100 360 0 0 {name=p13 lab=RSTC_N}
C {opin.sym} -100 390 0 0 {name=p14 lab=RSTL_N}
C {opin.sym} -100 420 0 0 {name=p15 lab=WLCLAMP}
C {opin.sym} -100 450 0 0 {name=p16 lab=NBL_HOLD}
C {opin.sym} -100 480 0 0 {name=p17 lab=BST_HOLD}
C {iopin.sym} -200 510 0 0 {name=p18 lab=VDDP}
C {iopin.sym} -200 540 0 0 {name=p19 lab=VDD}
C {iopin.sym} -200 570 0 0 {name=p20 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MN1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=PDB}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {always-on: PD input, one gate load} 240 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 0 0 0 {name=MP2 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VDD}
T {always-on: PD input, one gate load} 560 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 0 0 0 {name=MN3 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=PDH}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {header off once PD is high and the logic is in reset} 880 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 0 0 0 {name=MP4 w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=PDH}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=PDH_t0}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {header off once PD is high and the logic is in reset} 1200 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 0 0 0 {name=MPH1 w=70u l=0.13u ng=35 as=13.52p ad=13.68p ps=85.52u pd=85.68u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=PDH}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VDD}
T {header: 70 um, 35 fingers; with the 0.3 um pass gates 40 um left 25 mV of access droop and 60 um 18 mV, at fs_hot} 1520 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 0 0 0 {name=MNG1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=VGOOD_N}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VGOOD_s0}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VSS}
T {VDDP sense: strong NMOS puts the trip near 0.3 V} 1840 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 240 0 0 {name=MPG1 w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=VGOOD_N}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VDD}
T {VDDP sense: weak PMOS, long channel} 240 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 240 0 0 {name=MN5 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=VGOOD_D1}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=VGOOD_N}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VSS}
T {settle delay: long channel, about 0.7 ns} 560 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 240 0 0 {name=MP6 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=VGOOD_D1}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=VGOOD_N}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VDD}
T {settle delay: long channel, about 0.7 ns} 880 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 240 0 0 {name=MN7 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l37 lab=VGOOD_D2}
C {lab_pin.sym} 1240 240 0 0 {name=l38 lab=VGOOD_D1}
C {lab_pin.sym} 1280 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=VSS}
T {settle delay: long channel} 1200 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 240 0 0 {name=MP8 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l41 lab=VGOOD_D2}
C {lab_pin.sym} 1560 240 0 0 {name=l42 lab=VGOOD_D1}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1600 240 0 1 {name=l44 lab=VDD}
T {settle delay: long channel} 1520 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 240 0 0 {name=MN9 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l45 lab=VGOOD}
C {lab_pin.sym} 1880 240 0 0 {name=l46 lab=VGOOD_D2}
C {lab_pin.sym} 1920 270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1920 240 0 1 {name=l48 lab=VSS}
T {settle delay: long channel} 1840 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 480 0 0 {name=MP10 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=VGOOD}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=VGOOD_D2}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=VDD}
T {settle delay: long channel} 240 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 480 0 0 {name=MN11 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l53 lab=RSTC}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=RST_N}
C {lab_pin.sym} 640 510 0 1 {name=l55 lab=RSTC_s0}
C {lab_pin.sym} 640 480 0 1 {name=l56 lab=VSS}
T {reset while RST_N low, PD high or VDDP not good} 560 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 480 0 0 {name=MN12 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 lab=RSTC_s0}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=PDB}
C {lab_pin.sym} 960 510 0 1 {name=l59 lab=RSTC_s1}
C {lab_pin.sym} 960 480 0 1 {name=l60 lab=VSS}
T {reset while RST_N low, PD high or VDDP not good} 880 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 480 0 0 {name=MN13 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=RSTC_s1}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=VGOOD}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VSS}
T {reset while RST_N low, PD high or VDDP not good} 1200 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 480 0 0 {name=MP14 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l65 lab=RSTC}
C {lab_pin.sym} 1560 480 0 0 {name=l66 lab=RST_N}
C {lab_pin.sym} 1600 510 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1600 480 0 1 {name=l68 lab=VDD}
T {reset while RST_N low, PD high or VDDP not good} 1520 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 480 0 0 {name=MP15 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l69 lab=RSTC}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=PDB}
C {lab_pin.sym} 1920 510 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1920 480 0 1 {name=l72 lab=VDD}
T {reset while RST_N low, PD high or VDDP not good} 1840 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 720 0 0 {name=MP16 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=RSTC}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=VGOOD}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=VDD}
T {reset while RST_N low, PD high or VDDP not good} 240 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 720 0 0 {name=MN17 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 lab=RSTC_N}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=RSTC_D4}
C {lab_pin.sym} 640 750 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 640 720 0 1 {name=l80 lab=VSS}
T {drives the control block reset} 560 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 720 0 0 {name=MP18 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 lab=RSTC_N}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=RSTC_D4}
C {lab_pin.sym} 960 750 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 960 720 0 1 {name=l84 lab=VDD}
T {drives the control block reset} 880 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 720 0 0 {name=MN19 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=RSTL_D1}
C {lab_pin.sym} 1240 720 0 0 {name=l86 lab=RSTC_N}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 720 0 1 {name=l88 lab=VSS}
T {logic reset lags the WL clamp by two stages} 1200 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 720 0 0 {name=MP20 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l89 lab=RSTL_D1}
C {lab_pin.sym} 1560 720 0 0 {name=l90 lab=RSTC_N}
C {lab_pin.sym} 1600 750 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1600 720 0 1 {name=l92 lab=VDD}
T {logic reset lags the WL clamp by two stages} 1520 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 720 0 0 {name=MN21 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l93 lab=RSTL_N}
C {lab_pin.sym} 1880 720 0 0 {name=l94 lab=RSTL_D1}
C {lab_pin.sym} 1920 750 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1920 720 0 1 {name=l96 lab=VSS}
T {drives the start-up logic reset} 1840 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 960 0 0 {name=MP22 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l97 lab=RSTL_N}
C {lab_pin.sym} 280 960 0 0 {name=l98 lab=RSTL_D1}
C {lab_pin.sym} 320 990 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 320 960 0 1 {name=l100 lab=VDD}
T {drives the start-up logic reset} 240 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 960 0 0 {name=MN23 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l101 lab=REL_N}
C {lab_pin.sym} 600 960 0 0 {name=l102 lab=READYI}
C {lab_pin.sym} 640 990 0 1 {name=l103 lab=REL_N_s0}
C {lab_pin.sym} 640 960 0 1 {name=l104 lab=VSS}
T {READYI cut off while in reset, so a floating input draws nothing} 560 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 960 0 0 {name=MN24 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l105 lab=REL_N_s0}
C {lab_pin.sym} 920 960 0 0 {name=l106 lab=RSTC_N}
C {lab_pin.sym} 960 990 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 960 960 0 1 {name=l108 lab=VSS}
T {READYI cut off while in reset, so a floating input draws nothing} 880 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 960 0 0 {name=MP25 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l109 lab=REL_N}
C {lab_pin.sym} 1240 960 0 0 {name=l110 lab=READYI}
C {lab_pin.sym} 1280 990 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1280 960 0 1 {name=l112 lab=VDD}
T {READYI cut off while in reset, so a floating input draws nothing} 1200 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 960 0 0 {name=MP26 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1600 930 0 1 {name=l113 lab=REL_N}
C {lab_pin.sym} 1560 960 0 0 {name=l114 lab=RSTC_N}
C {lab_pin.sym} 1600 990 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1600 960 0 1 {name=l116 lab=VDD}
T {READYI cut off while in reset, so a floating input draws nothing} 1520 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 960 0 0 {name=MN27 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l117 lab=REL}
C {lab_pin.sym} 1880 960 0 0 {name=l118 lab=REL_N}
C {lab_pin.sym} 1920 990 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1920 960 0 1 {name=l120 lab=VSS}
T {logic: standard} 1840 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 1200 0 0 {name=MP28 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l121 lab=REL}
C {lab_pin.sym} 280 1200 0 0 {name=l122 lab=REL_N}
C {lab_pin.sym} 320 1230 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 320 1200 0 1 {name=l124 lab=VDD}
T {logic: standard} 240 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 1200 0 0 {name=MN29 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l125 lab=HOLD}
C {lab_pin.sym} 600 1200 0 0 {name=l126 lab=HOLD_N}
C {lab_pin.sym} 640 1230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 640 1200 0 1 {name=l128 lab=VSS}
T {hold latch: logic standard} 560 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 1200 0 0 {name=MN30 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 960 1170 0 1 {name=l129 lab=HOLD}
C {lab_pin.sym} 920 1200 0 0 {name=l130 lab=REL}
C {lab_pin.sym} 960 1230 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 960 1200 0 1 {name=l132 lab=VSS}
T {hold latch: logic standard} 880 1250 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 1200 0 0 {name=MP31 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l133 lab=HOLD}
C {lab_pin.sym} 1240 1200 0 0 {name=l134 lab=HOLD_N}
C {lab_pin.sym} 1280 1230 0 1 {name=l135 lab=HOLD_t0}
C {lab_pin.sym} 1280 1200 0 1 {name=l136 lab=VDD}
T {hold latch: logic standard} 1200 1250 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 1200 0 0 {name=MP32 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l137 lab=HOLD_t0}
C {lab_pin.sym} 1560 1200 0 0 {name=l138 lab=REL}
C {lab_pin.sym} 1600 1230 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1600 1200 0 1 {name=l140 lab=VDD}
T {hold latch: logic standard} 1520 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1200 0 0 {name=MN33 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l141 lab=HOLD_N}
C {lab_pin.sym} 1880 1200 0 0 {name=l142 lab=HOLD}
C {lab_pin.sym} 1920 1230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1920 1200 0 1 {name=l144 lab=VSS}
T {hold latch: logic standard} 1840 1250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 1440 0 0 {name=MN34 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l145 lab=HOLD_N}
C {lab_pin.sym} 280 1440 0 0 {name=l146 lab=RSTC}
C {lab_pin.sym} 320 1470 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 320 1440 0 1 {name=l148 lab=VSS}
T {hold latch: logic standard} 240 1490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 1440 0 0 {name=MP35 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 640 1410 0 1 {name=l149 lab=HOLD_N}
C {lab_pin.sym} 600 1440 0 0 {name=l150 lab=HOLD}
C {lab_pin.sym} 640 1470 0 1 {name=l151 lab=HOLD_N_t0}
C {lab_pin.sym} 640 1440 0 1 {name=l152 lab=VDD}
T {hold latch: logic standard} 560 1490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 1440 0 0 {name=MP36 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l153 lab=HOLD_N_t0}
C {lab_pin.sym} 920 1440 0 0 {name=l154 lab=RSTC}
C {lab_pin.sym} 960 1470 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 960 1440 0 1 {name=l156 lab=VDD}
T {hold latch: logic standard} 880 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 1440 0 0 {name=MN37 w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l157 lab=WLCLAMP}
C {lab_pin.sym} 1240 1440 0 0 {name=l158 lab=HOLD_N}
C {lab_pin.sym} 1280 1470 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1280 1440 0 1 {name=l160 lab=VSS}
T {drives 16 clamps and 16 pull-up cuts, about 100 fF, in 0.3 ns} 1200 1490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 1440 0 0 {name=MP38 w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u spiceprefix=X}
C {lab_pin.sym} 1600 1410 0 1 {name=l161 lab=WLCLAMP}
C {lab_pin.sym} 1560 1440 0 0 {name=l162 lab=HOLD_N}
C {lab_pin.sym} 1600 1470 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1600 1440 0 1 {name=l164 lab=VDD}
T {drives 16 clamps and 16 pull-up cuts, about 100 fF, in 0.3 ns} 1520 1490 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1440 0 0 {name=MN39 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1920 1410 0 1 {name=l165 lab=NBL_HOLD}
C {lab_pin.sym} 1880 1440 0 0 {name=l166 lab=HOLD_N}
C {lab_pin.sym} 1920 1470 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1920 1440 0 1 {name=l168 lab=VSS}
T {drives the NBL clamp logic} 1840 1490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 1680 0 0 {name=MP40 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l169 lab=NBL_HOLD}
C {lab_pin.sym} 280 1680 0 0 {name=l170 lab=HOLD_N}
C {lab_pin.sym} 320 1710 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 320 1680 0 1 {name=l172 lab=VDD}
T {drives the NBL clamp logic} 240 1730 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 1680 0 0 {name=MN41 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 640 1650 0 1 {name=l173 lab=BST_D1}
C {lab_pin.sym} 600 1680 0 0 {name=l174 lab=HOLD}
C {lab_pin.sym} 640 1710 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 640 1680 0 1 {name=l176 lab=VSS}
T {boost override lags the WL clamp} 560 1730 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 1680 0 0 {name=MP42 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 960 1650 0 1 {name=l177 lab=BST_D1}
C {lab_pin.sym} 920 1680 0 0 {name=l178 lab=HOLD}
C {lab_pin.sym} 960 1710 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 960 1680 0 1 {name=l180 lab=VDD}
T {boost override lags the WL clamp} 880 1730 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 1680 0 0 {name=MN43 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1280 1650 0 1 {name=l181 lab=BST_D2}
C {lab_pin.sym} 1240 1680 0 0 {name=l182 lab=BST_D1}
C {lab_pin.sym} 1280 1710 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1280 1680 0 1 {name=l184 lab=VSS}
T {boost override lags the WL clamp} 1200 1730 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 1680 0 0 {name=MP44 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1600 1650 0 1 {name=l185 lab=BST_D2}
C {lab_pin.sym} 1560 1680 0 0 {name=l186 lab=BST_D1}
C {lab_pin.sym} 1600 1710 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1600 1680 0 1 {name=l188 lab=VDD}
T {boost override lags the WL clamp} 1520 1730 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 1680 0 0 {name=MN45 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1920 1650 0 1 {name=l189 lab=BST_HOLD_N}
C {lab_pin.sym} 1880 1680 0 0 {name=l190 lab=BST_D2}
C {lab_pin.sym} 1920 1710 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1920 1680 0 1 {name=l192 lab=VSS}
T {boost override lags the WL clamp} 1840 1730 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 1920 0 0 {name=MP46 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 1890 0 1 {name=l193 lab=BST_HOLD_N}
C {lab_pin.sym} 280 1920 0 0 {name=l194 lab=BST_D2}
C {lab_pin.sym} 320 1950 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 320 1920 0 1 {name=l196 lab=VDD}
T {boost override lags the WL clamp} 240 1970 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 1920 0 0 {name=MN47 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 640 1890 0 1 {name=l197 lab=BST_HOLD}
C {lab_pin.sym} 600 1920 0 0 {name=l198 lab=BST_HOLD_N}
C {lab_pin.sym} 640 1950 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 640 1920 0 1 {name=l200 lab=VSS}
T {drives the boost switch override} 560 1970 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 1920 0 0 {name=MP48 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 960 1890 0 1 {name=l201 lab=BST_HOLD}
C {lab_pin.sym} 920 1920 0 0 {name=l202 lab=BST_HOLD_N}
C {lab_pin.sym} 960 1950 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 960 1920 0 1 {name=l204 lab=VDD}
T {drives the boost switch override} 880 1970 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 1920 0 0 {name=MN49 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l205 lab=QO_N0}
C {lab_pin.sym} 1240 1920 0 0 {name=l206 lab=QI0}
C {lab_pin.sym} 1280 1950 0 1 {name=l207 lab=QO_N0_s0}
C {lab_pin.sym} 1280 1920 0 1 {name=l208 lab=VSS}
T {isolation: held output draws nothing when QI floats} 1200 1970 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 1920 0 0 {name=MN50 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 1890 0 1 {name=l209 lab=QO_N0_s0}
C {lab_pin.sym} 1560 1920 0 0 {name=l210 lab=HOLD_N}
C {lab_pin.sym} 1600 1950 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1600 1920 0 1 {name=l212 lab=VSS}
T {isolation: held output draws nothing when QI floats} 1520 1970 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 1920 0 0 {name=MP51 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1920 1890 0 1 {name=l213 lab=QO_N0}
C {lab_pin.sym} 1880 1920 0 0 {name=l214 lab=QI0}
C {lab_pin.sym} 1920 1950 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1920 1920 0 1 {name=l216 lab=VDD}
T {isolation: held output draws nothing when QI floats} 1840 1970 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 2160 0 0 {name=MP52 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 2130 0 1 {name=l217 lab=QO_N0}
C {lab_pin.sym} 280 2160 0 0 {name=l218 lab=HOLD_N}
C {lab_pin.sym} 320 2190 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 320 2160 0 1 {name=l220 lab=VDD}
T {isolation: held output draws nothing when QI floats} 240 2210 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 2160 0 0 {name=MN53 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 2130 0 1 {name=l221 lab=Q0}
C {lab_pin.sym} 600 2160 0 0 {name=l222 lab=QO_N0}
C {lab_pin.sym} 640 2190 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 640 2160 0 1 {name=l224 lab=VSS}
T {output driver into 10 fF} 560 2210 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 2160 0 0 {name=MP54 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 2130 0 1 {name=l225 lab=Q0}
C {lab_pin.sym} 920 2160 0 0 {name=l226 lab=QO_N0}
C {lab_pin.sym} 960 2190 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 960 2160 0 1 {name=l228 lab=VDD}
T {output driver into 10 fF} 880 2210 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 2160 0 0 {name=MN55 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 1 {name=l229 lab=QO_N1}
C {lab_pin.sym} 1240 2160 0 0 {name=l230 lab=QI1}
C {lab_pin.sym} 1280 2190 0 1 {name=l231 lab=QO_N1_s0}
C {lab_pin.sym} 1280 2160 0 1 {name=l232 lab=VSS}
T {isolation: held output draws nothing when QI floats} 1200 2210 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 2160 0 0 {name=MN56 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 2130 0 1 {name=l233 lab=QO_N1_s0}
C {lab_pin.sym} 1560 2160 0 0 {name=l234 lab=HOLD_N}
C {lab_pin.sym} 1600 2190 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1600 2160 0 1 {name=l236 lab=VSS}
T {isolation: held output draws nothing when QI floats} 1520 2210 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 2160 0 0 {name=MP57 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1920 2130 0 1 {name=l237 lab=QO_N1}
C {lab_pin.sym} 1880 2160 0 0 {name=l238 lab=QI1}
C {lab_pin.sym} 1920 2190 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1920 2160 0 1 {name=l240 lab=VDD}
T {isolation: held output draws nothing when QI floats} 1840 2210 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 2400 0 0 {name=MP58 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l241 lab=QO_N1}
C {lab_pin.sym} 280 2400 0 0 {name=l242 lab=HOLD_N}
C {lab_pin.sym} 320 2430 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 320 2400 0 1 {name=l244 lab=VDD}
T {isolation: held output draws nothing when QI floats} 240 2450 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 2400 0 0 {name=MN59 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 2370 0 1 {name=l245 lab=Q1}
C {lab_pin.sym} 600 2400 0 0 {name=l246 lab=QO_N1}
C {lab_pin.sym} 640 2430 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 640 2400 0 1 {name=l248 lab=VSS}
T {output driver into 10 fF} 560 2450 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 2400 0 0 {name=MP60 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 2370 0 1 {name=l249 lab=Q1}
C {lab_pin.sym} 920 2400 0 0 {name=l250 lab=QO_N1}
C {lab_pin.sym} 960 2430 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 960 2400 0 1 {name=l252 lab=VDD}
T {output driver into 10 fF} 880 2450 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 2400 0 0 {name=MN61 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l253 lab=QO_N2}
C {lab_pin.sym} 1240 2400 0 0 {name=l254 lab=QI2}
C {lab_pin.sym} 1280 2430 0 1 {name=l255 lab=QO_N2_s0}
C {lab_pin.sym} 1280 2400 0 1 {name=l256 lab=VSS}
T {isolation: held output draws nothing when QI floats} 1200 2450 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 2400 0 0 {name=MN62 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 1 {name=l257 lab=QO_N2_s0}
C {lab_pin.sym} 1560 2400 0 0 {name=l258 lab=HOLD_N}
C {lab_pin.sym} 1600 2430 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1600 2400 0 1 {name=l260 lab=VSS}
T {isolation: held output draws nothing when QI floats} 1520 2450 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 2400 0 0 {name=MP63 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 1 {name=l261 lab=QO_N2}
C {lab_pin.sym} 1880 2400 0 0 {name=l262 lab=QI2}
C {lab_pin.sym} 1920 2430 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 1920 2400 0 1 {name=l264 lab=VDD}
T {isolation: held output draws nothing when QI floats} 1840 2450 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 2640 0 0 {name=MP64 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 2610 0 1 {name=l265 lab=QO_N2}
C {lab_pin.sym} 280 2640 0 0 {name=l266 lab=HOLD_N}
C {lab_pin.sym} 320 2670 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 320 2640 0 1 {name=l268 lab=VDD}
T {isolation: held output draws nothing when QI floats} 240 2690 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 2640 0 0 {name=MN65 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 2610 0 1 {name=l269 lab=Q2}
C {lab_pin.sym} 600 2640 0 0 {name=l270 lab=QO_N2}
C {lab_pin.sym} 640 2670 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 640 2640 0 1 {name=l272 lab=VSS}
T {output driver into 10 fF} 560 2690 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 2640 0 0 {name=MP66 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 2610 0 1 {name=l273 lab=Q2}
C {lab_pin.sym} 920 2640 0 0 {name=l274 lab=QO_N2}
C {lab_pin.sym} 960 2670 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 960 2640 0 1 {name=l276 lab=VDD}
T {output driver into 10 fF} 880 2690 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 2640 0 0 {name=MN67 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 1 {name=l277 lab=QO_N3}
C {lab_pin.sym} 1240 2640 0 0 {name=l278 lab=QI3}
C {lab_pin.sym} 1280 2670 0 1 {name=l279 lab=QO_N3_s0}
C {lab_pin.sym} 1280 2640 0 1 {name=l280 lab=VSS}
T {isolation: held output draws nothing when QI floats} 1200 2690 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 2640 0 0 {name=MN68 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 2610 0 1 {name=l281 lab=QO_N3_s0}
C {lab_pin.sym} 1560 2640 0 0 {name=l282 lab=HOLD_N}
C {lab_pin.sym} 1600 2670 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1600 2640 0 1 {name=l284 lab=VSS}
T {isolation: held output draws nothing when QI floats} 1520 2690 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 2640 0 0 {name=MP69 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1920 2610 0 1 {name=l285 lab=QO_N3}
C {lab_pin.sym} 1880 2640 0 0 {name=l286 lab=QI3}
C {lab_pin.sym} 1920 2670 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 1920 2640 0 1 {name=l288 lab=VDD}
T {isolation: held output draws nothing when QI floats} 1840 2690 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 2880 0 0 {name=MP70 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 2850 0 1 {name=l289 lab=QO_N3}
C {lab_pin.sym} 280 2880 0 0 {name=l290 lab=HOLD_N}
C {lab_pin.sym} 320 2910 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 320 2880 0 1 {name=l292 lab=VDD}
T {isolation: held output draws nothing when QI floats} 240 2930 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 2880 0 0 {name=MN71 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 2850 0 1 {name=l293 lab=Q3}
C {lab_pin.sym} 600 2880 0 0 {name=l294 lab=QO_N3}
C {lab_pin.sym} 640 2910 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 640 2880 0 1 {name=l296 lab=VSS}
T {output driver into 10 fF} 560 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 2880 0 0 {name=MP72 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 2850 0 1 {name=l297 lab=Q3}
C {lab_pin.sym} 920 2880 0 0 {name=l298 lab=QO_N3}
C {lab_pin.sym} 960 2910 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 960 2880 0 1 {name=l300 lab=VDD}
T {output driver into 10 fF} 880 2930 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 2880 0 0 {name=MN73 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 2850 0 1 {name=l301 lab=READY_N}
C {lab_pin.sym} 1240 2880 0 0 {name=l302 lab=READYI}
C {lab_pin.sym} 1280 2910 0 1 {name=l303 lab=READY_N_s0}
C {lab_pin.sym} 1280 2880 0 1 {name=l304 lab=VSS}
T {isolation of READY} 1200 2930 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 2880 0 0 {name=MN74 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1600 2850 0 1 {name=l305 lab=READY_N_s0}
C {lab_pin.sym} 1560 2880 0 0 {name=l306 lab=HOLD_N}
C {lab_pin.sym} 1600 2910 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1600 2880 0 1 {name=l308 lab=VSS}
T {isolation of READY} 1520 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 2880 0 0 {name=MP75 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1920 2850 0 1 {name=l309 lab=READY_N}
C {lab_pin.sym} 1880 2880 0 0 {name=l310 lab=READYI}
C {lab_pin.sym} 1920 2910 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 1920 2880 0 1 {name=l312 lab=VDD}
T {isolation of READY} 1840 2930 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 3120 0 0 {name=MP76 w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 320 3090 0 1 {name=l313 lab=READY_N}
C {lab_pin.sym} 280 3120 0 0 {name=l314 lab=HOLD_N}
C {lab_pin.sym} 320 3150 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 320 3120 0 1 {name=l316 lab=VDD}
T {isolation of READY} 240 3170 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 3120 0 0 {name=MN77 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 3090 0 1 {name=l317 lab=READY}
C {lab_pin.sym} 600 3120 0 0 {name=l318 lab=READY_N}
C {lab_pin.sym} 640 3150 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 640 3120 0 1 {name=l320 lab=VSS}
T {output driver into 10 fF} 560 3170 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 3120 0 0 {name=MP78 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 3090 0 1 {name=l321 lab=READY}
C {lab_pin.sym} 920 3120 0 0 {name=l322 lab=READY_N}
C {lab_pin.sym} 960 3150 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 960 3120 0 1 {name=l324 lab=VDD}
T {output driver into 10 fF} 880 3170 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 3600 0 0 {name=MN79 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 3570 0 1 {name=l325 lab=RSTC_D1}
C {lab_pin.sym} 280 3600 0 0 {name=l326 lab=RSTC}
C {lab_pin.sym} 320 3630 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 320 3600 0 1 {name=l328 lab=VSS}
T {control reset waits for every WL to fall} 240 3650 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 3600 0 0 {name=MP80 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 640 3570 0 1 {name=l329 lab=RSTC_D1}
C {lab_pin.sym} 600 3600 0 0 {name=l330 lab=RSTC}
C {lab_pin.sym} 640 3630 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 640 3600 0 1 {name=l332 lab=VDD}
T {control reset waits for every WL to fall} 560 3650 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 3600 0 0 {name=MN81 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 960 3570 0 1 {name=l333 lab=RSTC_D2}
C {lab_pin.sym} 920 3600 0 0 {name=l334 lab=RSTC_D1}
C {lab_pin.sym} 960 3630 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 960 3600 0 1 {name=l336 lab=VSS}
T {control reset waits for every WL to fall} 880 3650 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 3600 0 0 {name=MP82 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1280 3570 0 1 {name=l337 lab=RSTC_D2}
C {lab_pin.sym} 1240 3600 0 0 {name=l338 lab=RSTC_D1}
C {lab_pin.sym} 1280 3630 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 1280 3600 0 1 {name=l340 lab=VDD}
T {control reset waits for every WL to fall} 1200 3650 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 3600 0 0 {name=MN83 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 1 {name=l341 lab=RSTC_D3}
C {lab_pin.sym} 1560 3600 0 0 {name=l342 lab=RSTC_D2}
C {lab_pin.sym} 1600 3630 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 1600 3600 0 1 {name=l344 lab=VSS}
T {control reset waits for every WL to fall} 1520 3650 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 3600 0 0 {name=MP84 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1920 3570 0 1 {name=l345 lab=RSTC_D3}
C {lab_pin.sym} 1880 3600 0 0 {name=l346 lab=RSTC_D2}
C {lab_pin.sym} 1920 3630 0 1 {name=l347 lab=VDD}
C {lab_pin.sym} 1920 3600 0 1 {name=l348 lab=VDD}
T {control reset waits for every WL to fall} 1840 3650 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 3840 0 0 {name=MN85 w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 320 3810 0 1 {name=l349 lab=RSTC_D4}
C {lab_pin.sym} 280 3840 0 0 {name=l350 lab=RSTC_D3}
C {lab_pin.sym} 320 3870 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 320 3840 0 1 {name=l352 lab=VSS}
T {control reset waits for every WL to fall} 240 3890 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 3840 0 0 {name=MP86 w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 640 3810 0 1 {name=l353 lab=RSTC_D4}
C {lab_pin.sym} 600 3840 0 0 {name=l354 lab=RSTC_D3}
C {lab_pin.sym} 640 3870 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 640 3840 0 1 {name=l356 lab=VDD}
T {control reset waits for every WL to fall} 560 3890 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 3840 0 0 {name=MN87 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 960 3810 0 1 {name=l357 lab=PDH}
C {lab_pin.sym} 920 3840 0 0 {name=l358 lab=RSTL_N}
C {lab_pin.sym} 960 3870 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 960 3840 0 1 {name=l360 lab=VSS}
T {header off once PD is high and the logic is in reset} 880 3890 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 3840 0 0 {name=MP88 w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u spiceprefix=X}
C {lab_pin.sym} 1280 3810 0 1 {name=l361 lab=PDH_t0}
C {lab_pin.sym} 1240 3840 0 0 {name=l362 lab=RSTL_N}
C {lab_pin.sym} 1280 3870 0 1 {name=l363 lab=VDD}
C {lab_pin.sym} 1280 3840 0 1 {name=l364 lab=VDD}
T {header off once PD is high and the logic is in reset} 1200 3890 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 4200 0 0 {name=CD0 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 4170 0 1 {name=l365 lab=VDDP}
C {lab_pin.sym} 300 4230 0 1 {name=l366 lab=VSS}
T {VDDP decoupling: a quarter of 3 pF, cmim over the periphery, so no silicon area and no leak} 240 4250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 620 4200 0 0 {name=CD1 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 4170 0 1 {name=l367 lab=VDDP}
C {lab_pin.sym} 620 4230 0 1 {name=l368 lab=VSS}
T {VDDP decoupling: a quarter of 3 pF, cmim over the periphery, so no silicon area and no leak} 560 4250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 940 4200 0 0 {name=CD2 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 4170 0 1 {name=l369 lab=VDDP}
C {lab_pin.sym} 940 4230 0 1 {name=l370 lab=VSS}
T {VDDP decoupling: a quarter of 3 pF, cmim over the periphery, so no silicon area and no leak} 880 4250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 4200 0 0 {name=CD3 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4170 0 1 {name=l371 lab=VDDP}
C {lab_pin.sym} 1260 4230 0 1 {name=l372 lab=VSS}
T {VDDP decoupling: a quarter of 3 pF, cmim over the periphery, so no silicon area and no leak} 1200 4250 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 4440 0 0 {name=MNG2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 4410 0 1 {name=l373 lab=VGOOD_s0}
C {lab_pin.sym} 280 4440 0 0 {name=l374 lab=PDB}
C {lab_pin.sym} 320 4470 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 320 4440 0 1 {name=l376 lab=VSS}
T {VDDP sense off in power-down, so no through current while VDDP decays; as wide as MNG1, the trip moves under 2 mV} 240 4490 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 4440 0 0 {name=MPG2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 640 4410 0 1 {name=l377 lab=VGOOD_N}
C {lab_pin.sym} 600 4440 0 0 {name=l378 lab=PDB}
C {lab_pin.sym} 640 4470 0 1 {name=l379 lab=VDD}
C {lab_pin.sym} 640 4440 0 1 {name=l380 lab=VDD}
T {VDDP not good in power-down; holds against the off stack's leakage only, so minimum size} 560 4490 0 0 0.18 0.18 {}
