v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDD dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=inout}
T {@symname} -100 -85 0 0 0.3 0.3 {}
T {@name} -100 65 0 0 0.2 0.2 {}
T {VDD} -95 -46 0 0 0.2 0.2 {}
T {VSS} -95 34 0 0 0.2 0.2 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
