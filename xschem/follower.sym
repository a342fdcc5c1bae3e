v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD_BB dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=INP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=INN dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=BB_P dir=out}
B 5 137.5 17.5 142.5 22.5 {name=BB_N dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=VB_SF dir=in}
T {@symname} -120 -105 0 0 0.3 0.3 {}
T {@name} -120 85 0 0 0.2 0.2 {}
T {VDD_BB} -115 -66 0 0 0.2 0.2 {}
T {VSS} -115 -46 0 0 0.2 0.2 {}
T {INP} -115 -6 0 0 0.2 0.2 {}
T {INN} -115 14 0 0 0.2 0.2 {}
T {BB_P} 115 -6 0 1 0.2 0.2 {}
T {BB_N} 115 14 0 1 0.2 0.2 {}
T {VB_SF} -115 54 0 0 0.2 0.2 {}
