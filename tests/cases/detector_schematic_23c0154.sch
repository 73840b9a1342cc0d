v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector core: M1 and its reference M1R in common centroid, with dummies} 0 -260 0 0 0.4 0.4 {}
T {The degeneration resistors of M1 and M1R sit outside the cell, on SOURCE and REFERENCE_SOURCE.} 0 -220 0 0 0.25 0.25 {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=DRAIN}
C {iopin.sym} -200 -120 0 1 {name=p2 lab=GATE}
C {iopin.sym} -200 -80 0 1 {name=p3 lab=REFERENCE}
C {iopin.sym} -200 -40 0 1 {name=p4 lab=SOURCE}
C {iopin.sym} -200 0 0 1 {name=p5 lab=REFERENCE_SOURCE}
C {iopin.sym} -200 40 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M1A l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=DRAIN}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=SOURCE}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=M1B l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l5 lab=DRAIN}
C {lab_pin.sym} 220 -100 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 260 -70 0 1 {name=l7 lab=SOURCE}
C {lab_pin.sym} 260 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1RA l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l9 lab=REFERENCE}
C {lab_pin.sym} 80 60 0 0 {name=l10 lab=REFERENCE}
C {lab_pin.sym} 120 90 0 1 {name=l11 lab=REFERENCE_SOURCE}
C {lab_pin.sym} 120 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M1RB l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l13 lab=REFERENCE}
C {lab_pin.sym} 220 60 0 0 {name=l14 lab=REFERENCE}
C {lab_pin.sym} 260 90 0 1 {name=l15 lab=REFERENCE_SOURCE}
C {lab_pin.sym} 260 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=MDUMMY1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 360 -100 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 400 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 400 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=MDUMMY2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 360 60 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 400 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 400 60 0 1 {name=l24 lab=VSS}
