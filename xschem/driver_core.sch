v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Driver core: MD with source degeneration RS} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=DRAIN}
C {iopin.sym} -200 -120 0 1 {name=p2 lab=GATE}
C {iopin.sym} -200 -80 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MD l=0.13u w=1279.8u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=DRAIN}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=SOURCE}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rsil.sym} 300 -100 0 0 {name=RS w=10e-6 l=20e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l5 lab=SOURCE}
C {lab_pin.sym} 300 -70 0 0 {name=l6 lab=VSS}
