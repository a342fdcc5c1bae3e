v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switching quad} 180 -440 0 0 0.4 0.4 {}
T {RF pair} 180 -90 0 0 0.4 0.4 {}
T {dummies} 180 260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -240 -300 0 0 {name=p1 lab=RFP}
C {devices/ipin.sym} -240 -260 0 0 {name=p2 lab=RFN}
C {devices/ipin.sym} -240 -220 0 0 {name=p3 lab=LOQP}
C {devices/ipin.sym} -240 -180 0 0 {name=p4 lab=LOQN}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
C {devices/opin.sym} -300 -20 0 0 {name=p8 lab=xp}
C {devices/opin.sym} -300 20 0 0 {name=p9 lab=xn}
T {quad sources are ports for the RF pair drain probes} -400 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M3
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -330 320 -360 {lab=OUTP}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l_m3_d lab=OUTP}
N 280 -300 250 -300 {lab=LOQP}
C {devices/lab_pin.sym} 250 -300 0 0 {name=l_m3_g lab=LOQP}
N 320 -270 320 -240 {lab=xp}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l_m3_s lab=xp}
N 320 -300 350 -300 {lab=VSS}
C {devices/lab_pin.sym} 350 -300 0 1 {name=l_m3_b lab=VSS}
T {four 10 um units for an exact common centroid, small gate load on the LO buffer} 180 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M4
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 -330 820 -360 {lab=OUTN}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l_m4_d lab=OUTN}
N 780 -300 750 -300 {lab=LOQN}
C {devices/lab_pin.sym} 750 -300 0 0 {name=l_m4_g lab=LOQN}
N 820 -270 820 -240 {lab=xp}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l_m4_s lab=xp}
N 820 -300 850 -300 {lab=VSS}
C {devices/lab_pin.sym} 850 -300 0 1 {name=l_m4_b lab=VSS}
T {matched quad device} 680 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=M5
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 -330 1320 -360 {lab=OUTN}
C {devices/lab_pin.sym} 1320 -360 0 1 {name=l_m5_d lab=OUTN}
N 1280 -300 1250 -300 {lab=LOQP}
C {devices/lab_pin.sym} 1250 -300 0 0 {name=l_m5_g lab=LOQP}
N 1320 -270 1320 -240 {lab=xn}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l_m5_s lab=xn}
N 1320 -300 1350 -300 {lab=VSS}
C {devices/lab_pin.sym} 1350 -300 0 1 {name=l_m5_b lab=VSS}
T {matched quad device} 1180 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M6
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 -330 1820 -360 {lab=OUTP}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=l_m6_d lab=OUTP}
N 1780 -300 1750 -300 {lab=LOQN}
C {devices/lab_pin.sym} 1750 -300 0 0 {name=l_m6_g lab=LOQN}
N 1820 -270 1820 -240 {lab=xn}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l_m6_s lab=xn}
N 1820 -300 1850 -300 {lab=VSS}
C {devices/lab_pin.sym} 1850 -300 0 1 {name=l_m6_b lab=VSS}
T {matched quad device} 1680 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=M1
L=0.15
W=140
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 20 320 -10 {lab=xp}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l_m1_d lab=xp}
N 280 50 250 50 {lab=RFP}
C {devices/lab_pin.sym} 250 50 0 0 {name=l_m1_g lab=RFP}
N 320 80 320 110 {lab=VSS}
C {devices/lab_pin.sym} 320 110 0 1 {name=l_m1_s lab=VSS}
N 320 50 350 50 {lab=VSS}
C {devices/lab_pin.sym} 350 50 0 1 {name=l_m1_b lab=VSS}
T {gm about 14 mS at 1 mA, moderate inversion for gain per current} 180 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=M2
L=0.15
W=140
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 20 820 -10 {lab=xn}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l_m2_d lab=xn}
N 780 50 750 50 {lab=RFN}
C {devices/lab_pin.sym} 750 50 0 0 {name=l_m2_g lab=RFN}
N 820 80 820 110 {lab=VSS}
C {devices/lab_pin.sym} 820 110 0 1 {name=l_m2_s lab=VSS}
N 820 50 850 50 {lab=VSS}
C {devices/lab_pin.sym} 850 50 0 1 {name=l_m2_b lab=VSS}
T {matched to M1} 680 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MDR1
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 370 320 340 {lab=VSS}
C {devices/lab_pin.sym} 320 340 0 1 {name=l_mdr1_d lab=VSS}
N 280 400 250 400 {lab=VSS}
C {devices/lab_pin.sym} 250 400 0 0 {name=l_mdr1_g lab=VSS}
N 320 430 320 460 {lab=VSS}
C {devices/lab_pin.sym} 320 460 0 1 {name=l_mdr1_s lab=VSS}
N 320 400 350 400 {lab=VSS}
C {devices/lab_pin.sym} 350 400 0 1 {name=l_mdr1_b lab=VSS}
T {dummy at each end of the RF pair row, for common-centroid matching} 180 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MDR2
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 370 820 340 {lab=VSS}
C {devices/lab_pin.sym} 820 340 0 1 {name=l_mdr2_d lab=VSS}
N 780 400 750 400 {lab=VSS}
C {devices/lab_pin.sym} 750 400 0 0 {name=l_mdr2_g lab=VSS}
N 820 430 820 460 {lab=VSS}
C {devices/lab_pin.sym} 820 460 0 1 {name=l_mdr2_s lab=VSS}
N 820 400 850 400 {lab=VSS}
C {devices/lab_pin.sym} 850 400 0 1 {name=l_mdr2_b lab=VSS}
T {dummy at each end of the RF pair row} 680 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MDQ1
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 370 1320 340 {lab=VSS}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l_mdq1_d lab=VSS}
N 1280 400 1250 400 {lab=VSS}
C {devices/lab_pin.sym} 1250 400 0 0 {name=l_mdq1_g lab=VSS}
N 1320 430 1320 460 {lab=VSS}
C {devices/lab_pin.sym} 1320 460 0 1 {name=l_mdq1_s lab=VSS}
N 1320 400 1350 400 {lab=VSS}
C {devices/lab_pin.sym} 1350 400 0 1 {name=l_mdq1_b lab=VSS}
T {dummy at each end of the quad row} 1180 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MDQ2
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 370 1820 340 {lab=VSS}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l_mdq2_d lab=VSS}
N 1780 400 1750 400 {lab=VSS}
C {devices/lab_pin.sym} 1750 400 0 0 {name=l_mdq2_g lab=VSS}
N 1820 430 1820 460 {lab=VSS}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l_mdq2_s lab=VSS}
N 1820 400 1850 400 {lab=VSS}
C {devices/lab_pin.sym} 1850 400 0 1 {name=l_mdq2_b lab=VSS}
T {dummy at each end of the quad row} 1680 480 0 0 0.2 0.2 {}
