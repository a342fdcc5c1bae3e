v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 120 60 140 60 {}
L 4 120 80 140 80 {}
L 4 120 -80 140 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=RF dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=RFP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=RFN dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=VB_CG dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VB_CS dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VB_RF dir=in}
B 5 137.5 57.5 142.5 62.5 {name=d_cg dir=out}
B 5 137.5 77.5 142.5 82.5 {name=d_cs dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=g_cg dir=out}
T {@symname} -120 -125 0 0 0.3 0.3 {}
T {@name} -120 105 0 0 0.2 0.2 {}
T {VDD} -115 -86 0 0 0.2 0.2 {}
T {VSS} -115 -66 0 0 0.2 0.2 {}
T {RF} -115 -26 0 0 0.2 0.2 {}
T {RFP} 115 -26 0 1 0.2 0.2 {}
T {RFN} 115 14 0 1 0.2 0.2 {}
T {VB_CG} -115 14 0 0 0.2 0.2 {}
T {VB_CS} -115 34 0 0 0.2 0.2 {}
T {VB_RF} -115 54 0 0 0.2 0.2 {}
T {d_cg} 115 54 0 1 0.2 0.2 {}
T {d_cs} 115 74 0 1 0.2 0.2 {}
T {g_cg} 115 -86 0 1 0.2 0.2 {}
