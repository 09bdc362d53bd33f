v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {AGOLA bitline precharge} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 30 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 60 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -200 90 0 0 {name=p4 lab=VDDP}
C {devices/lvp.sym} 300 0 0 0 {name=MPBL w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDDP}
T {pull-up: restores a written bitline in 1.5 ns at ss_cold} 240 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 620 0 0 0 {name=MPBLB w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=BLB}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VDDP}
T {pull-up: same as BL side} 560 50 0 0 0.18 0.18 {}
C {devices/lvp.sym} 940 0 0 0 {name=MEQ w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=VDDP}
T {equaliser: evens a small read split} 880 50 0 0 0.18 0.18 {}
