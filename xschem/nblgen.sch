v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA negative bitline generator} 0 -200 0 0 0.3 0.3 {}
T {The clamp gate runs from VDD, so the clamp holds NBL at VSS through power-down.} 0 -160 0 0 0.2 0.2 {}
T {The clamp opens one gate after WE2 and the plates fall three gates after it, so no coupled charge drains into VSS.} 0 -135 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WE2}
C {ipin.sym} -200 30 0 0 {name=p2 lab=NBL_C0}
C {ipin.sym} -200 60 0 0 {name=p3 lab=NBL_C1}
C {ipin.sym} -200 90 0 0 {name=p4 lab=NBL_HOLD}
C {iopin.sym} -200 120 0 0 {name=p5 lab=NBL}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 210 0 0 {name=p8 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MNHOLD w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=HOLD_N}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=NBL_HOLD}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {hold inverter: static} 240 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 0 0 0 {name=MPHOLD w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=HOLD_N}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=NBL_HOLD}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VDD}
T {hold inverter: static} 560 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 0 0 0 {name=MNCLW w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=CLAMP}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=WE2}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=cl_s1}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {clamp gate, WE2: three in series, opens the clamp fast} 880 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 0 0 0 {name=MNCLH w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=cl_s1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=HOLD_N}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=cl_s2}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {clamp gate, hold: in the stack} 1200 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 0 0 0 {name=MNCL0 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=cl_s2}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=NBL_C0}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VSS}
T {clamp gate, code: either bit opens} 1520 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 0 0 0 {name=MNCL1 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=cl_s2}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=NBL_C1}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VSS}
T {clamp gate, code: either bit opens} 1840 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 240 0 0 {name=MPCLW w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=CLAMP}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=WE2}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VDD}
T {clamp on at WE2 fall, before the plates rise} 240 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 240 0 0 {name=MPCLH w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=CLAMP}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=HOLD_N}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VDD}
T {clamp on in hold} 560 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 240 0 0 {name=MPCL0 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=cl_p}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=NBL_C0}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VDD}
T {code 0 keeps the clamp on} 880 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 240 0 0 {name=MPCL1 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l37 lab=CLAMP}
C {lab_pin.sym} 1240 240 0 0 {name=l38 lab=NBL_C1}
C {lab_pin.sym} 1280 270 0 1 {name=l39 lab=cl_p}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=VDD}
T {code 0 keeps the clamp on} 1200 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 240 0 0 {name=MNCLAMP w=9.6u l=0.13u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l41 lab=NBL}
C {lab_pin.sym} 1560 240 0 0 {name=l42 lab=CLAMP}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1600 240 0 1 {name=l44 lab=VSS}
T {clamp: four drivers sink up to 135 uA into NBL in step 1 at ss_cold.
At 9.6 um the line stays within 39 mV of VSS. At 4.8 um it rose 71 mV and step 1 missed 2 ns.} 1520 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 240 0 0 {name=MNFIRE0A w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l45 lab=FIRE0_N}
C {lab_pin.sym} 1880 240 0 0 {name=l46 lab=WE2}
C {lab_pin.sym} 1920 270 0 1 {name=l47 lab=FIRE0_s1}
C {lab_pin.sym} 1920 240 0 1 {name=l48 lab=VSS}
T {unit 1x fires on WE2 and C0} 1840 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 480 0 0 {name=MNFIRE0B w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=FIRE0_s1}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=NBL_C0}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=VSS}
T {unit 1x fires on WE2 and C0} 240 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 480 0 0 {name=MPFIRE0A w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l53 lab=FIRE0_N}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=WE2}
C {lab_pin.sym} 640 510 0 1 {name=l55 lab=VDDP}
C {lab_pin.sym} 640 480 0 1 {name=l56 lab=VDDP}
T {unit 1x fire gate} 560 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 480 0 0 {name=MPFIRE0B w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 lab=FIRE0_N}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=NBL_C0}
C {lab_pin.sym} 960 510 0 1 {name=l59 lab=VDDP}
C {lab_pin.sym} 960 480 0 1 {name=l60 lab=VDDP}
T {unit 1x fire gate} 880 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 480 0 0 {name=MNSTAGE0 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=FIRE0}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=FIRE0_N}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VSS}
T {plate delay stage, 1x} 1200 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 480 0 0 {name=MPSTAGE0 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l65 lab=FIRE0}
C {lab_pin.sym} 1560 480 0 0 {name=l66 lab=FIRE0_N}
C {lab_pin.sym} 1600 510 0 1 {name=l67 lab=VDDP}
C {lab_pin.sym} 1600 480 0 1 {name=l68 lab=VDDP}
T {plate delay stage, 1x} 1520 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 480 0 0 {name=MNDRIVE0 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l69 lab=PLATE0}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=FIRE0}
C {lab_pin.sym} 1920 510 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1920 480 0 1 {name=l72 lab=VSS}
T {plate driver 1x: fast fall} 1840 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 720 0 0 {name=MPDRIVE0 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=PLATE0}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=FIRE0}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=VDDP}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=VDDP}
T {plate driver 1x: slow rise is fine} 240 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 720 0 0 {name=MNFIRE1A w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 lab=FIRE1_N}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=WE2}
C {lab_pin.sym} 640 750 0 1 {name=l79 lab=FIRE1_s1}
C {lab_pin.sym} 640 720 0 1 {name=l80 lab=VSS}
T {unit 2x fires on WE2 and C1} 560 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 720 0 0 {name=MNFIRE1B w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 lab=FIRE1_s1}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=NBL_C1}
C {lab_pin.sym} 960 750 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 960 720 0 1 {name=l84 lab=VSS}
T {unit 2x fires on WE2 and C1} 880 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 720 0 0 {name=MPFIRE1A w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=FIRE1_N}
C {lab_pin.sym} 1240 720 0 0 {name=l86 lab=WE2}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=VDDP}
C {lab_pin.sym} 1280 720 0 1 {name=l88 lab=VDDP}
T {unit 2x fire gate} 1200 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 720 0 0 {name=MPFIRE1B w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l89 lab=FIRE1_N}
C {lab_pin.sym} 1560 720 0 0 {name=l90 lab=NBL_C1}
C {lab_pin.sym} 1600 750 0 1 {name=l91 lab=VDDP}
C {lab_pin.sym} 1600 720 0 1 {name=l92 lab=VDDP}
T {unit 2x fire gate} 1520 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1900 720 0 0 {name=MNSTAGE1 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l93 lab=FIRE1}
C {lab_pin.sym} 1880 720 0 0 {name=l94 lab=FIRE1_N}
C {lab_pin.sym} 1920 750 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1920 720 0 1 {name=l96 lab=VSS}
T {plate delay stage, 2x} 1840 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 960 0 0 {name=MPSTAGE1 w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l97 lab=FIRE1}
C {lab_pin.sym} 280 960 0 0 {name=l98 lab=FIRE1_N}
C {lab_pin.sym} 320 990 0 1 {name=l99 lab=VDDP}
C {lab_pin.sym} 320 960 0 1 {name=l100 lab=VDDP}
T {plate delay stage, 2x} 240 1010 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 960 0 0 {name=MNDRIVE1 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l101 lab=PLATE1}
C {lab_pin.sym} 600 960 0 0 {name=l102 lab=FIRE1}
C {lab_pin.sym} 640 990 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 640 960 0 1 {name=l104 lab=VSS}
T {plate driver 2x: fast fall} 560 1010 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 960 0 0 {name=MPDRIVE1 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l105 lab=PLATE1}
C {lab_pin.sym} 920 960 0 0 {name=l106 lab=FIRE1}
C {lab_pin.sym} 960 990 0 1 {name=l107 lab=VDDP}
C {lab_pin.sym} 960 960 0 1 {name=l108 lab=VDDP}
T {plate driver 2x: slow rise is fine} 880 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=C0 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l109 lab=NBL}
C {lab_pin.sym} 1260 990 0 1 {name=l110 lab=PLATE0}
T {unit 1x: 4.2 um, 27 fF.
Code 3 couples 62 fC into the line through 81 fF of bank.
The 0.3 um pass gates add bitline load and fight current, which 3.5 um units no longer covered.} 1200 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1580 960 0 0 {name=C1A model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l111 lab=NBL}
C {lab_pin.sym} 1580 990 0 1 {name=l112 lab=PLATE1}
T {unit 2x, first half} 1520 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1900 960 0 0 {name=C1B model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 930 0 1 {name=l113 lab=NBL}
C {lab_pin.sym} 1900 990 0 1 {name=l114 lab=PLATE1}
T {unit 2x, second half} 1840 1010 0 0 0.18 0.18 {}
