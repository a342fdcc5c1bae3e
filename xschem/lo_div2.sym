v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=LO2_P dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=LO2_N dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=DIVIP dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=DIVIN dir=out}
B 5 137.5 17.5 142.5 22.5 {name=DIVQP dir=out}
B 5 137.5 37.5 142.5 42.5 {name=DIVQN dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=VB_LOIN dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VB_LO dir=in}
T {@symname} -120 -145 0 0 0.3 0.3 {}
T {@name} -120 125 0 0 0.2 0.2 {}
T {VDD} -115 -106 0 0 0.2 0.2 {}
T {VSS} -115 -86 0 0 0.2 0.2 {}
T {LO2_P} -115 -46 0 0 0.2 0.2 {}
T {LO2_N} -115 -26 0 0 0.2 0.2 {}
T {DIVIP} 115 -46 0 1 0.2 0.2 {}
T {DIVIN} 115 -26 0 1 0.2 0.2 {}
T {DIVQP} 115 14 0 1 0.2 0.2 {}
T {DIVQN} 115 34 0 1 0.2 0.2 {}
T {VB_LOIN} -115 54 0 0 0.2 0.2 {}
T {VB_LO} -115 74 0 0 0.2 0.2 {}
