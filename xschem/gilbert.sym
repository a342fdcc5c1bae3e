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
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 -140 60 -120 60 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=RFP dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=RFN dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=LOQP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=LOQN dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=OUTP dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTN dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=VSS dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=xp dir=out}
B 5 137.5 37.5 142.5 42.5 {name=xn dir=out}
T {@symname} -120 -105 0 0 0.3 0.3 {}
T {@name} -120 85 0 0 0.2 0.2 {}
T {RFP} -115 -66 0 0 0.2 0.2 {}
T {RFN} -115 -46 0 0 0.2 0.2 {}
T {LOQP} -115 -6 0 0 0.2 0.2 {}
T {LOQN} -115 14 0 0 0.2 0.2 {}
T {OUTP} 115 -66 0 1 0.2 0.2 {}
T {OUTN} 115 -46 0 1 0.2 0.2 {}
T {VSS} -115 54 0 0 0.2 0.2 {}
T {xp} 115 14 0 1 0.2 0.2 {}
T {xn} 115 34 0 1 0.2 0.2 {}
