v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA 6T bit cell} 0 -200 0 0 0.3 0.3 {}
T {currents: IDsat of each schematic device alone, Vgs = Vds = 0.76 V or the boosted VDDA, ngspice 2026-12-24} 0 -140 0 0 0.18 0.18 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 30 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 60 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 90 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -200 120 0 0 {name=p5 lab=VSS}
C {devices/lvn.sym} 300 0 0 0 {name=MPD1 w=0.6u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.94u pd=0.94u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=Q}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {pull-down: 53.8 uA at fs_hot against the pass gate's 27.4 uA, read ratio 2} 240 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 620 0 0 0 {name=MPD2 w=0.6u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.94u pd=0.94u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=QB}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VSS}
T {pull-down: 53.8 uA at fs_hot against the pass gate's 27.4 uA, read ratio 2} 560 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 940 0 0 0 {name=MPG1 w=0.3u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=Q}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {pass gate: 14.8 uA at sf_cold against the pull-up's 12.5 uA, 0.3 um for less mismatch} 880 50 0 0 0.18 0.18 {}
C {devices/lvn.sym} 1260 0 0 0 {name=MPG2 w=0.3u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=BLB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=WL}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {pass gate: 14.8 uA at sf_cold against the pull-up's 12.5 uA, 0.3 um for less mismatch} 1200 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1580 0 0 0 {name=MPU1 w=0.15u l=0.13u ng=1 as=0.0255p ad=0.036p ps=0.49u pd=0.78u spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=VDDA}
T {pull-up: minimum, 12.5 uA at sf_cold, 18.1 uA on the code-2 boosted VDDA} 1520 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 1900 0 0 0 {name=MPU2 w=0.15u l=0.13u ng=1 as=0.0255p ad=0.036p ps=0.49u pd=0.78u spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=QB}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=VDDA}
T {pull-up: minimum, 12.5 uA at sf_cold, 18.1 uA on the code-2 boosted VDDA} 1840 50 0 0 0.18 0.18 {}
