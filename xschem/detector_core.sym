v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=DRAIN dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GATE dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=REFERENCE dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=SOURCE dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=REFERENCE_SOURCE dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.25 0.25 {}
T {@name} -55 -60 0 0 0.25 0.25 {}
T {GATE} -55 -27 0 0 0.15 0.15 {}
T {REFERENCE} -55 13 0 0 0.15 0.15 {}
T {REFERENCE_SOURCE} -55 53 0 0 0.15 0.15 {}
T {DRAIN} 55 -27 0 1 0.15 0.15 {}
T {VSS} 55 13 0 1 0.15 0.15 {}
T {SOURCE} 55 53 0 1 0.15 0.15 {}
