v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA sense amplifier} 0 -200 0 0 0.3 0.3 {}
T {OUTL and OUTR drive equal inverters, so the latch load does not depend on the value Q holds} 0 -160 0 0 0.2 0.2 {}
T {(a NAND latch on OUTL and OUTR gave a 10 mV hysteresis); Q is kept by a weak keeper between reads} 0 -135 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=SL}
C {ipin.sym} -200 30 0 0 {name=p2 lab=SLB}
C {ipin.sym} -200 60 0 0 {name=p3 lab=SAE}
C {opin.sym} -100 90 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 120 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MTAIL w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {tail: fires the latch on SAE rise} 240 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 0 0 0 {name=MINL w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=DL}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=SL}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VSS}
T {input: wide, its gain hides the latch mismatch} 560 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 0 0 0 {name=MINR w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=DR}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=SLB}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {input: wide, its gain hides the latch mismatch} 880 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 0 0 0 {name=MNL w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=OUTL}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=OUTR}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=DL}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {latch n: small for speed, long L for matching} 1200 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 0 0 0 {name=MPL w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=OUTL}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=OUTR}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=VDDP}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VDDP}
T {latch p: minimum, light output node} 1520 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 0 0 0 {name=MRL w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=OUTL}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VDDP}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VDDP}
T {reset: output high while SAE low} 1840 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 300 240 0 0 {name=MRDL w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=DL}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VDDP}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=VDDP}
T {reset: input drain high, no memory} 240 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 240 0 0 {name=MNR w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l29 lab=OUTR}
C {lab_pin.sym} 600 240 0 0 {name=l30 lab=OUTL}
C {lab_pin.sym} 640 270 0 1 {name=l31 lab=DR}
C {lab_pin.sym} 640 240 0 1 {name=l32 lab=VSS}
T {latch n: small for speed, long L for matching} 560 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 240 0 0 {name=MPR w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l33 lab=OUTR}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=OUTL}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=VDDP}
C {lab_pin.sym} 960 240 0 1 {name=l36 lab=VDDP}
T {latch p: minimum, light output node} 880 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 240 0 0 {name=MRR w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l37 lab=OUTR}
C {lab_pin.sym} 1240 240 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 1280 270 0 1 {name=l39 lab=VDDP}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=VDDP}
T {reset: output high while SAE low} 1200 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 240 0 0 {name=MRDR w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l41 lab=DR}
C {lab_pin.sym} 1560 240 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 1600 270 0 1 {name=l43 lab=VDDP}
C {lab_pin.sym} 1600 240 0 1 {name=l44 lab=VDDP}
T {reset: input drain high, no memory} 1520 290 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 240 0 0 {name=MPSET w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l45 lab=SET}
C {lab_pin.sym} 1880 240 0 0 {name=l46 lab=OUTL}
C {lab_pin.sym} 1920 270 0 1 {name=l47 lab=VDDP}
C {lab_pin.sym} 1920 240 0 1 {name=l48 lab=VDDP}
T {buffer: equal load on OUTL and OUTR} 1840 290 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 480 0 0 {name=MNSET w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=SET}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=OUTL}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=VSS}
T {buffer: equal load on OUTL and OUTR} 240 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 480 0 0 {name=MPRST w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l53 lab=RST}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=OUTR}
C {lab_pin.sym} 640 510 0 1 {name=l55 lab=VDDP}
C {lab_pin.sym} 640 480 0 1 {name=l56 lab=VDDP}
T {buffer: equal load on OUTL and OUTR} 560 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 480 0 0 {name=MNRST w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 lab=RST}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=OUTR}
C {lab_pin.sym} 960 510 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 960 480 0 1 {name=l60 lab=VSS}
T {buffer: equal load on OUTL and OUTR} 880 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 480 0 0 {name=MPSETB w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=SETB}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=SET}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=VDDP}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VDDP}
T {set drive: gates the Q pull-up} 1200 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 480 0 0 {name=MNSETB w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l65 lab=SETB}
C {lab_pin.sym} 1560 480 0 0 {name=l66 lab=SET}
C {lab_pin.sym} 1600 510 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1600 480 0 1 {name=l68 lab=VSS}
T {set drive: gates the Q pull-up} 1520 530 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 480 0 0 {name=MPQ w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=SETB}
C {lab_pin.sym} 1920 510 0 1 {name=l71 lab=VDDP}
C {lab_pin.sym} 1920 480 0 1 {name=l72 lab=VDDP}
T {Q pull-up: drives the 10 fF isolation gate and wire} 1840 530 0 0 0.18 0.18 {}
C {devices/lvn.sym} 300 720 0 0 {name=MNQ w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=VSS}
T {Q pull-down: drives the 10 fF isolation gate and wire} 240 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 720 0 0 {name=MPQK w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 lab=QK}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 640 750 0 1 {name=l79 lab=VDDP}
C {lab_pin.sym} 640 720 0 1 {name=l80 lab=VDDP}
T {keeper: holds Q between reads} 560 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 720 0 0 {name=MNQK w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 lab=QK}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 960 750 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 960 720 0 1 {name=l84 lab=VSS}
T {keeper: holds Q between reads} 880 770 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1260 720 0 0 {name=MPK w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1240 720 0 0 {name=l86 lab=QK}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=VDDP}
C {lab_pin.sym} 1280 720 0 1 {name=l88 lab=VDDP}
T {keeper feedback: weak, the drivers win} 1200 770 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1580 720 0 0 {name=MNK w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 1560 720 0 0 {name=l90 lab=QK}
C {lab_pin.sym} 1600 750 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1600 720 0 1 {name=l92 lab=VSS}
T {keeper feedback: weak, the drivers win} 1520 770 0 0 0.18 0.18 {}
