v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Adaptive gate bias driver, 2.4 GHz, IHP SG13G2} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 1 {name=p1 lab=RF_IN}
C {opin.sym} -300 -260 0 0 {name=p2 lab=RF_OUT}
C {iopin.sym} -300 -220 0 1 {name=p3 lab=VGB}
C {ipin.sym} -300 -180 0 1 {name=p4 lab=TRIM0}
C {ipin.sym} -300 -140 0 1 {name=p5 lab=TRIM1}
C {ipin.sym} -300 -100 0 1 {name=p6 lab=TRIM2}
C {iopin.sym} -300 -60 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 -20 0 1 {name=p8 lab=VSS}
T {Driver, coupling and gate feed} 0 -290 0 0 0.3 0.3 {}
C {driver_core.sym} 80 -200 0 0 {name=DRIVER}
C {lab_pin.sym} 0 -200 0 0 {name=l1 lab=DRIVER_GATE}
C {lab_pin.sym} 160 -220 0 1 {name=l2 lab=RF_OUT}
C {lab_pin.sym} 160 -180 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 340 -200 0 0 {name=CC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l4 lab=RF_IN}
C {lab_pin.sym} 340 -170 0 0 {name=l5 lab=DRIVER_GATE}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RG1 w=0.5e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l6 lab=VGB}
C {lab_pin.sym} 600 -170 0 0 {name=l7 lab=GATE_FEED}
C {sg13g2_pr/cap_cmim.sym} 860 -200 0 0 {name=CG model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l62 lab=GATE_FEED}
C {lab_pin.sym} 860 -170 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/rppd.sym} 1120 -200 0 0 {name=RG2 w=0.5e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -230 0 0 {name=l64 lab=GATE_FEED}
C {lab_pin.sym} 1120 -170 0 0 {name=l65 lab=DRIVER_GATE}
C {sg13g2_pr/cap_cmim.sym} 1380 -200 0 0 {name=CD model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 0 {name=l8 lab=VGB}
C {lab_pin.sym} 1380 -170 0 0 {name=l9 lab=VSS}
T {Attenuator, detector and reference feed} 0 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 80 60 0 0 {name=CDET model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l10 lab=RF_IN}
C {lab_pin.sym} 80 90 0 0 {name=l11 lab=DETECTOR_GATE}
C {sg13g2_pr/cap_cmim.sym} 340 60 0 0 {name=CAT model=cap_cmim w=13.9e-6 l=13.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l12 lab=DETECTOR_GATE}
C {lab_pin.sym} 340 90 0 0 {name=l13 lab=VSS}
C {detector_core.sym} 600 60 0 0 {name=DETECTOR}
C {lab_pin.sym} 680 40 0 1 {name=l14 lab=A}
C {lab_pin.sym} 520 40 0 0 {name=l15 lab=DETECTOR_GATE}
C {lab_pin.sym} 520 80 0 0 {name=l16 lab=REFERENCE}
C {lab_pin.sym} 680 80 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/rppd.sym} 860 60 0 0 {name=RDB w=0.5e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 30 0 0 {name=l18 lab=REFERENCE}
C {lab_pin.sym} 860 90 0 0 {name=l19 lab=DETECTOR_GATE}
T {Reference current and trim} 0 230 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 80 320 0 0 {name=RB0 w=0.5e-6 l=170e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 290 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 80 350 0 0 {name=l21 lab=LADDER3}
C {sg13g2_pr/rppd.sym} 340 320 0 0 {name=RB3 w=0.5e-6 l=31.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 290 0 0 {name=l22 lab=LADDER3}
C {lab_pin.sym} 340 350 0 0 {name=l23 lab=LADDER2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l24 lab=LADDER3}
C {lab_pin.sym} 580 320 0 0 {name=l25 lab=TRIM2}
C {lab_pin.sym} 620 350 0 1 {name=l26 lab=LADDER2}
C {lab_pin.sym} 620 320 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/rppd.sym} 860 320 0 0 {name=RB2 w=0.5e-6 l=15.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 290 0 0 {name=l28 lab=LADDER2}
C {lab_pin.sym} 860 350 0 0 {name=l29 lab=LADDER1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 320 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l30 lab=LADDER2}
C {lab_pin.sym} 1100 320 0 0 {name=l31 lab=TRIM1}
C {lab_pin.sym} 1140 350 0 1 {name=l32 lab=LADDER1}
C {lab_pin.sym} 1140 320 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/rppd.sym} 1380 320 0 0 {name=RB1 w=0.5e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 290 0 0 {name=l34 lab=LADDER1}
C {lab_pin.sym} 1380 350 0 0 {name=l35 lab=REFERENCE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 320 0 0 {name=MS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 290 0 1 {name=l36 lab=LADDER1}
C {lab_pin.sym} 1620 320 0 0 {name=l37 lab=TRIM0}
C {lab_pin.sym} 1660 350 0 1 {name=l38 lab=REFERENCE}
C {lab_pin.sym} 1660 320 0 1 {name=l39 lab=VSS}
T {Detector load and carrier filter} 0 490 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 80 580 0 0 {name=R1 w=0.5e-6 l=87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 550 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 80 610 0 0 {name=l41 lab=A}
C {sg13g2_pr/cap_cmim.sym} 340 580 0 0 {name=CA model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l42 lab=A}
C {lab_pin.sym} 340 610 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 580 0 0 {name=RF1 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 550 0 0 {name=l44 lab=A}
C {lab_pin.sym} 600 610 0 0 {name=l45 lab=B}
C {sg13g2_pr/cap_cmim.sym} 860 580 0 0 {name=CF1 model=cap_cmim w=4.47e-6 l=4.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l46 lab=B}
C {lab_pin.sym} 860 610 0 0 {name=l47 lab=VSS}
T {Gate control and upper clamp} 0 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 840 0 0 {name=M2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 810 0 1 {name=l48 lab=CONTROL}
C {lab_pin.sym} 60 840 0 0 {name=l49 lab=B}
C {lab_pin.sym} 100 870 0 1 {name=l50 lab=CONTROL_SOURCE}
C {lab_pin.sym} 100 840 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/rppd.sym} 340 840 0 0 {name=RM2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 810 0 0 {name=l52 lab=CONTROL_SOURCE}
C {lab_pin.sym} 340 870 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 840 0 0 {name=R2 w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 810 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 600 870 0 0 {name=l55 lab=CONTROL}
C {sg13g2_pr/rppd.sym} 860 840 0 0 {name=R3 w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 810 0 0 {name=l56 lab=CONTROL}
C {lab_pin.sym} 860 870 0 0 {name=l57 lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 840 0 0 {name=MT l=1u w=3.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 810 0 1 {name=l58 lab=T}
C {lab_pin.sym} 1100 840 0 0 {name=l59 lab=T}
C {lab_pin.sym} 1140 870 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1140 840 0 1 {name=l61 lab=VSS}
T {VGB buffer} 0 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1100 0 0 {name=MBUF1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1070 0 1 {name=l66 lab=BUFFER_MIRROR}
C {lab_pin.sym} 60 1100 0 0 {name=l67 lab=CONTROL}
C {lab_pin.sym} 100 1130 0 1 {name=l68 lab=BUFFER_TAIL}
C {lab_pin.sym} 100 1100 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1100 0 0 {name=MBUF2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l70 lab=VGB}
C {lab_pin.sym} 320 1100 0 0 {name=l71 lab=VGB}
C {lab_pin.sym} 360 1130 0 1 {name=l72 lab=BUFFER_TAIL}
C {lab_pin.sym} 360 1100 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MBUF3 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l75 lab=BUFFER_MIRROR}
C {lab_pin.sym} 620 1130 0 1 {name=l76 lab=BUFFER_MIRROR}
C {lab_pin.sym} 620 1100 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1100 0 0 {name=MBUF4 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1070 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 840 1100 0 0 {name=l79 lab=BUFFER_MIRROR}
C {lab_pin.sym} 880 1130 0 1 {name=l80 lab=VGB}
C {lab_pin.sym} 880 1100 0 1 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1100 0 0 {name=MBUF5 l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 1 {name=l82 lab=BUFFER_TAIL}
C {lab_pin.sym} 1100 1100 0 0 {name=l83 lab=BUFFER_BIAS}
C {lab_pin.sym} 1140 1130 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1140 1100 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1100 0 0 {name=MBUF6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 1 {name=l86 lab=BUFFER_BIAS}
C {lab_pin.sym} 1360 1100 0 0 {name=l87 lab=BUFFER_BIAS}
C {lab_pin.sym} 1400 1130 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1400 1100 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/rppd.sym} 1640 1100 0 0 {name=RBUF w=0.5e-6 l=338e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1070 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1640 1130 0 0 {name=l91 lab=BUFFER_BIAS}
