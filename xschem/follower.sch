v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source followers} 180 -290 0 0 0.4 0.4 {}
T {tail current sources} 180 60 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=VDD_BB}
C {devices/iopin.sym} -300 -110 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -70 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -240 -30 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 10 0 0 {name=p5 lab=BB_P}
C {devices/opin.sym} -300 50 0 0 {name=p6 lab=BB_N}
C {devices/ipin.sym} -240 90 0 0 {name=p7 lab=VB_SF}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=MSP
L=0.15
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 320 -180 320 -210 {lab=VDD_BB}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l_msp_d lab=VDD_BB}
N 280 -150 250 -150 {lab=INP}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l_msp_g lab=INP}
N 320 -120 320 -90 {lab=BB_P}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l_msp_s lab=BB_P}
N 320 -150 350 -150 {lab=VSS}
C {devices/lab_pin.sym} 350 -150 0 1 {name=l_msp_b lab=VSS}
T {LVT and wide so Vgs stays under 0.78 V at ss_cold} 180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -150 0 0 {name=MSN
L=0.15
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 -180 820 -210 {lab=VDD_BB}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l_msn_d lab=VDD_BB}
N 780 -150 750 -150 {lab=INN}
C {devices/lab_pin.sym} 750 -150 0 0 {name=l_msn_g lab=INN}
N 820 -120 820 -90 {lab=BB_N}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l_msn_s lab=BB_N}
N 820 -150 850 -150 {lab=VSS}
C {devices/lab_pin.sym} 850 -150 0 1 {name=l_msn_b lab=VSS}
T {matched to MSP} 680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MTP
L=0.3
W=60
nf=6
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
N 320 170 320 140 {lab=BB_P}
C {devices/lab_pin.sym} 320 140 0 1 {name=l_mtp_d lab=BB_P}
N 280 200 250 200 {lab=VB_SF}
C {devices/lab_pin.sym} 250 200 0 0 {name=l_mtp_g lab=VB_SF}
N 320 230 320 260 {lab=VSS}
C {devices/lab_pin.sym} 320 260 0 1 {name=l_mtp_s lab=VSS}
N 320 200 350 200 {lab=VSS}
C {devices/lab_pin.sym} 350 200 0 1 {name=l_mtp_b lab=VSS}
T {0.75 mA tail, ratio 15 to the VB_SF diode, L 0.3 for accuracy} 180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MTN
L=0.3
W=60
nf=6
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
N 820 170 820 140 {lab=BB_N}
C {devices/lab_pin.sym} 820 140 0 1 {name=l_mtn_d lab=BB_N}
N 780 200 750 200 {lab=VB_SF}
C {devices/lab_pin.sym} 750 200 0 0 {name=l_mtn_g lab=VB_SF}
N 820 230 820 260 {lab=VSS}
C {devices/lab_pin.sym} 820 260 0 1 {name=l_mtn_s lab=VSS}
N 820 200 850 200 {lab=VSS}
C {devices/lab_pin.sym} 850 200 0 1 {name=l_mtn_b lab=VSS}
T {matched to MTP} 680 280 0 0 0.2 0.2 {}
