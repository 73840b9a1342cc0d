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
C {lab_pin.sym} 860 -230 0 0 {name=l8 lab=GATE_FEED}
C {lab_pin.sym} 860 -170 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/rppd.sym} 1120 -200 0 0 {name=RG2 w=0.5e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -230 0 0 {name=l10 lab=GATE_FEED}
C {lab_pin.sym} 1120 -170 0 0 {name=l11 lab=DRIVER_GATE}
C {sg13g2_pr/cap_cmim.sym} 1380 -200 0 0 {name=CD model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 0 {name=l12 lab=VGB}
C {lab_pin.sym} 1380 -170 0 0 {name=l13 lab=VSS}
T {Attenuator, detector, degeneration and reference feed} 0 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 80 60 0 0 {name=CDET model=cap_cmim w=1.826e-05 l=1.826e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l14 lab=RF_IN}
C {lab_pin.sym} 80 90 0 0 {name=l15 lab=DETECTOR_GATE}
C {sg13g2_pr/cap_cmim.sym} 340 60 0 0 {name=CAT model=cap_cmim w=5.774e-06 l=5.774e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l16 lab=DETECTOR_GATE}
C {lab_pin.sym} 340 90 0 0 {name=l17 lab=VSS}
C {detector_core.sym} 600 60 0 0 {name=DETECTOR}
C {lab_pin.sym} 680 40 0 1 {name=l18 lab=A}
C {lab_pin.sym} 520 40 0 0 {name=l19 lab=DETECTOR_GATE}
C {lab_pin.sym} 520 80 0 0 {name=l20 lab=REFERENCE}
C {lab_pin.sym} 680 120 0 1 {name=l21 lab=DETECTOR_SOURCE}
C {lab_pin.sym} 520 120 0 0 {name=l22 lab=REFERENCE_SOURCE}
C {lab_pin.sym} 680 80 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/rppd.sym} 860 60 0 0 {name=RS1 w=0.5e-6 l=22.808e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 30 0 0 {name=l24 lab=DETECTOR_SOURCE}
C {lab_pin.sym} 860 90 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/rppd.sym} 1120 60 0 0 {name=RS1R w=0.5e-6 l=22.808e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 30 0 0 {name=l26 lab=REFERENCE_SOURCE}
C {lab_pin.sym} 1120 90 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1380 60 0 0 {name=CS model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l28 lab=DETECTOR_SOURCE}
C {lab_pin.sym} 1380 90 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/rppd.sym} 1640 60 0 0 {name=RDB w=0.5e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 30 0 0 {name=l30 lab=REFERENCE}
C {lab_pin.sym} 1640 90 0 0 {name=l31 lab=DETECTOR_GATE}
T {Reference current and trim} 0 230 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 80 320 0 0 {name=RB0 w=0.5e-6 l=1153.577e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 290 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 80 350 0 0 {name=l33 lab=REFERENCE}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 320 0 0 {name=MT0A l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 320 320 0 0 {name=l35 lab=CLAMP_BIAS}
C {lab_pin.sym} 360 350 0 1 {name=l36 lab=TRIM_UNIT0}
C {lab_pin.sym} 360 320 0 1 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l38 lab=TRIM_UNIT0}
C {lab_pin.sym} 580 320 0 0 {name=l39 lab=TRIM0}
C {lab_pin.sym} 620 350 0 1 {name=l40 lab=REFERENCE}
C {lab_pin.sym} 620 320 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 320 0 0 {name=MT1A l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 290 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 840 320 0 0 {name=l43 lab=CLAMP_BIAS}
C {lab_pin.sym} 880 350 0 1 {name=l44 lab=TRIM_UNIT1}
C {lab_pin.sym} 880 320 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 320 0 0 {name=MT1B l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1100 320 0 0 {name=l47 lab=CLAMP_BIAS}
C {lab_pin.sym} 1140 350 0 1 {name=l48 lab=TRIM_UNIT1}
C {lab_pin.sym} 1140 320 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 320 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 290 0 1 {name=l50 lab=TRIM_UNIT1}
C {lab_pin.sym} 1360 320 0 0 {name=l51 lab=TRIM1}
C {lab_pin.sym} 1400 350 0 1 {name=l52 lab=REFERENCE}
C {lab_pin.sym} 1400 320 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 320 0 0 {name=MT2A l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 290 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1620 320 0 0 {name=l55 lab=CLAMP_BIAS}
C {lab_pin.sym} 1660 350 0 1 {name=l56 lab=TRIM_UNIT2}
C {lab_pin.sym} 1660 320 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 320 0 0 {name=MT2B l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1880 320 0 0 {name=l59 lab=CLAMP_BIAS}
C {lab_pin.sym} 1920 350 0 1 {name=l60 lab=TRIM_UNIT2}
C {lab_pin.sym} 1920 320 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 320 0 0 {name=MT2C l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 290 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2140 320 0 0 {name=l63 lab=CLAMP_BIAS}
C {lab_pin.sym} 2180 350 0 1 {name=l64 lab=TRIM_UNIT2}
C {lab_pin.sym} 2180 320 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 320 0 0 {name=MT2D l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 290 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 2400 320 0 0 {name=l67 lab=CLAMP_BIAS}
C {lab_pin.sym} 2440 350 0 1 {name=l68 lab=TRIM_UNIT2}
C {lab_pin.sym} 2440 320 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 320 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 290 0 1 {name=l70 lab=TRIM_UNIT2}
C {lab_pin.sym} 2660 320 0 0 {name=l71 lab=TRIM2}
C {lab_pin.sym} 2700 350 0 1 {name=l72 lab=REFERENCE}
C {lab_pin.sym} 2700 320 0 1 {name=l73 lab=VSS}
T {Detector load and carrier filter} 0 490 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 80 580 0 0 {name=R1 w=0.5e-6 l=84.346e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 550 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 80 610 0 0 {name=l75 lab=A}
C {sg13g2_pr/cap_cmim.sym} 340 580 0 0 {name=CA model=cap_cmim w=8.165e-06 l=8.165e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l76 lab=A}
C {lab_pin.sym} 340 610 0 0 {name=l77 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 580 0 0 {name=RF1 w=0.5e-6 l=92.038e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 550 0 0 {name=l78 lab=A}
C {lab_pin.sym} 600 610 0 0 {name=l79 lab=B}
C {sg13g2_pr/cap_cmim.sym} 860 580 0 0 {name=CF1 model=cap_cmim w=4.472e-06 l=4.472e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l80 lab=B}
C {lab_pin.sym} 860 610 0 0 {name=l81 lab=VSS}
T {Gate control and upper clamp} 0 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 840 0 0 {name=M2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 810 0 1 {name=l82 lab=CONTROL}
C {lab_pin.sym} 60 840 0 0 {name=l83 lab=B}
C {lab_pin.sym} 100 870 0 1 {name=l84 lab=CONTROL_SOURCE}
C {lab_pin.sym} 100 840 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/rppd.sym} 340 840 0 0 {name=RM2 w=0.5e-6 l=107.423e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 810 0 0 {name=l86 lab=CONTROL_SOURCE}
C {lab_pin.sym} 340 870 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 840 0 0 {name=R2 w=0.5e-6 l=230.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 810 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 600 870 0 0 {name=l89 lab=CONTROL}
C {sg13g2_pr/rppd.sym} 860 840 0 0 {name=R3 w=0.5e-6 l=230.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 810 0 0 {name=l90 lab=CONTROL}
C {lab_pin.sym} 860 870 0 0 {name=l91 lab=T}
T {Threshold replica at node T and floor divider} 0 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 80 1100 0 0 {name=RFEEDHIGH w=0.5e-6 l=12.132e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1070 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 80 1130 0 0 {name=l93 lab=FEED}
C {sg13g2_pr/rppd.sym} 340 1100 0 0 {name=RFEED w=0.5e-6 l=711.269e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1070 0 0 {name=l94 lab=FEED}
C {lab_pin.sym} 340 1130 0 0 {name=l95 lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MREPLICA l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l96 lab=T}
C {lab_pin.sym} 580 1100 0 0 {name=l97 lab=T}
C {lab_pin.sym} 620 1130 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/rppd.sym} 860 1100 0 0 {name=RFLOORTOP w=0.5e-6 l=576.654e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1070 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 860 1130 0 0 {name=l101 lab=FLOOR}
C {sg13g2_pr/rppd.sym} 1120 1100 0 0 {name=RFLOORBOTTOM w=0.5e-6 l=192.038e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1070 0 0 {name=l102 lab=FLOOR}
C {lab_pin.sym} 1120 1130 0 0 {name=l103 lab=T}
T {Copy of the reference current into the floor} 0 1270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1360 0 0 {name=MCOPY l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1330 0 1 {name=l104 lab=COPY_MIRROR}
C {lab_pin.sym} 60 1360 0 0 {name=l105 lab=REFERENCE}
C {lab_pin.sym} 100 1390 0 1 {name=l106 lab=COPY_SOURCE}
C {lab_pin.sym} 100 1360 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/rppd.sym} 340 1360 0 0 {name=RCOPY w=0.5e-6 l=249.731e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1330 0 0 {name=l108 lab=COPY_SOURCE}
C {lab_pin.sym} 340 1390 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1360 0 0 {name=MCOPYMIRROR1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 580 1360 0 0 {name=l111 lab=COPY_MIRROR}
C {lab_pin.sym} 620 1390 0 1 {name=l112 lab=COPY_MIRROR}
C {lab_pin.sym} 620 1360 0 1 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1360 0 0 {name=MCOPYMIRROR2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1330 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 840 1360 0 0 {name=l115 lab=COPY_MIRROR}
C {lab_pin.sym} 880 1390 0 1 {name=l116 lab=FLOOR}
C {lab_pin.sym} 880 1360 0 1 {name=l117 lab=VDD}
T {Lower clamp on VGB} 0 1530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1620 0 0 {name=MCL1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1590 0 1 {name=l118 lab=CLAMP_TAIL}
C {lab_pin.sym} 60 1620 0 0 {name=l119 lab=VGB}
C {lab_pin.sym} 100 1650 0 1 {name=l120 lab=CLAMP_OUT}
C {lab_pin.sym} 100 1620 0 1 {name=l121 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1620 0 0 {name=MCL2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1590 0 1 {name=l122 lab=CLAMP_TAIL}
C {lab_pin.sym} 320 1620 0 0 {name=l123 lab=FLOOR}
C {lab_pin.sym} 360 1650 0 1 {name=l124 lab=CLAMP_MIRROR}
C {lab_pin.sym} 360 1620 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1620 0 0 {name=MCL3 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1590 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 580 1620 0 0 {name=l127 lab=CLAMP_BIAS}
C {lab_pin.sym} 620 1650 0 1 {name=l128 lab=CLAMP_TAIL}
C {lab_pin.sym} 620 1620 0 1 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1620 0 0 {name=MCL4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1590 0 1 {name=l130 lab=CLAMP_MIRROR}
C {lab_pin.sym} 840 1620 0 0 {name=l131 lab=CLAMP_MIRROR}
C {lab_pin.sym} 880 1650 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 880 1620 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1620 0 0 {name=MCL5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1590 0 1 {name=l134 lab=CLAMP_OUT}
C {lab_pin.sym} 1100 1620 0 0 {name=l135 lab=CLAMP_MIRROR}
C {lab_pin.sym} 1140 1650 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1140 1620 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1620 0 0 {name=MCL6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1590 0 1 {name=l138 lab=CLAMP_OUT}
C {lab_pin.sym} 1360 1620 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1400 1650 0 1 {name=l140 lab=CONTROL_SOURCE}
C {lab_pin.sym} 1400 1620 0 1 {name=l141 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1620 0 0 {name=MCL7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1590 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1620 1620 0 0 {name=l143 lab=CLAMP_BIAS}
C {lab_pin.sym} 1660 1650 0 1 {name=l144 lab=CLAMP_BIAS}
C {lab_pin.sym} 1660 1620 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/rppd.sym} 1900 1620 0 0 {name=RCL w=0.5e-6 l=172.808e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1590 0 0 {name=l146 lab=CLAMP_BIAS}
C {lab_pin.sym} 1900 1650 0 0 {name=l147 lab=VSS}
T {VGB buffer} 0 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1880 0 0 {name=MBUF1 l=0.5u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1850 0 1 {name=l148 lab=BUFFER_MIRROR}
C {lab_pin.sym} 60 1880 0 0 {name=l149 lab=CONTROL}
C {lab_pin.sym} 100 1910 0 1 {name=l150 lab=BUFFER_TAIL}
C {lab_pin.sym} 100 1880 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1880 0 0 {name=MBUF2 l=0.5u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1850 0 1 {name=l152 lab=VGB}
C {lab_pin.sym} 320 1880 0 0 {name=l153 lab=VGB}
C {lab_pin.sym} 360 1910 0 1 {name=l154 lab=BUFFER_TAIL}
C {lab_pin.sym} 360 1880 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1880 0 0 {name=MBUF3 l=0.5u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1850 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 580 1880 0 0 {name=l157 lab=BUFFER_MIRROR}
C {lab_pin.sym} 620 1910 0 1 {name=l158 lab=BUFFER_MIRROR}
C {lab_pin.sym} 620 1880 0 1 {name=l159 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1880 0 0 {name=MBUF4 l=0.5u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1850 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 840 1880 0 0 {name=l161 lab=BUFFER_MIRROR}
C {lab_pin.sym} 880 1910 0 1 {name=l162 lab=VGB}
C {lab_pin.sym} 880 1880 0 1 {name=l163 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1880 0 0 {name=MBUF5 l=1u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1850 0 1 {name=l164 lab=BUFFER_TAIL}
C {lab_pin.sym} 1100 1880 0 0 {name=l165 lab=BUFFER_BIAS}
C {lab_pin.sym} 1140 1910 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1140 1880 0 1 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1880 0 0 {name=MBUF6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1850 0 1 {name=l168 lab=BUFFER_BIAS}
C {lab_pin.sym} 1360 1880 0 0 {name=l169 lab=BUFFER_BIAS}
C {lab_pin.sym} 1400 1910 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1400 1880 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1640 1880 0 0 {name=RBUF w=0.5e-6 l=194.853e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1850 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 1640 1910 0 0 {name=l173 lab=BUFFER_BIAS}
