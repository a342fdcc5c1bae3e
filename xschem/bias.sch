v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference} 180 -1340 0 0 0.4 0.4 {}
T {PMOS mirror outputs} 180 -990 0 0 0.4 0.4 {}
T {bias diodes} 180 -640 0 0 0.4 0.4 {}
T {LO input and quad replicas} 180 -290 0 0 0.4 0.4 {}
T {enable inverter and reference shutdown} 180 60 0 0 0.4 0.4 {}
T {power-down pull-downs} 180 410 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -1120 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -240 -1080 0 0 {name=p4 lab=EN_BIAS}
C {devices/opin.sym} -300 -1040 0 0 {name=p5 lab=VB_CG}
C {devices/opin.sym} -300 -1000 0 0 {name=p6 lab=VB_CS}
C {devices/opin.sym} -300 -960 0 0 {name=p7 lab=VB_RF}
C {devices/opin.sym} -300 -920 0 0 {name=p8 lab=VB_LOIN}
C {devices/opin.sym} -300 -880 0 0 {name=p9 lab=VB_LO}
C {devices/opin.sym} -300 -840 0 0 {name=p10 lab=VB_QUAD}
C {devices/opin.sym} -300 -800 0 0 {name=p11 lab=VB_SF}

C {sky130_fd_pr/nfet_01v8.sym} 300 -1200 0 0 {name=MREF
L=0.5
W=20
nf=2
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
N 320 -1230 320 -1260 {lab=IREF}
C {devices/lab_pin.sym} 320 -1260 0 1 {name=l_mref_d lab=IREF}
N 280 -1200 250 -1200 {lab=IREF}
C {devices/lab_pin.sym} 250 -1200 0 0 {name=l_mref_g lab=IREF}
N 320 -1170 320 -1140 {lab=VSS}
C {devices/lab_pin.sym} 320 -1140 0 1 {name=l_mref_s lab=VSS}
N 320 -1200 350 -1200 {lab=VSS}
C {devices/lab_pin.sym} 350 -1200 0 1 {name=l_mref_b lab=VSS}
T {100 uA reference diode, L 0.5 for mirror accuracy} 180 -1120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -1200 0 0 {name=MN1
L=0.5
W=20
nf=2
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
N 820 -1230 820 -1260 {lab=pref}
C {devices/lab_pin.sym} 820 -1260 0 1 {name=l_mn1_d lab=pref}
N 780 -1200 750 -1200 {lab=IREF}
C {devices/lab_pin.sym} 750 -1200 0 0 {name=l_mn1_g lab=IREF}
N 820 -1170 820 -1140 {lab=VSS}
C {devices/lab_pin.sym} 820 -1140 0 1 {name=l_mn1_s lab=VSS}
N 820 -1200 850 -1200 {lab=VSS}
C {devices/lab_pin.sym} 850 -1200 0 1 {name=l_mn1_b lab=VSS}
T {copies IREF into the PMOS reference diode} 680 -1120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -1200 0 0 {name=MP0
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1320 -1230 1320 -1260 {lab=VDD}
C {devices/lab_pin.sym} 1320 -1260 0 1 {name=l_mp0_s lab=VDD}
N 1280 -1200 1250 -1200 {lab=pref}
C {devices/lab_pin.sym} 1250 -1200 0 0 {name=l_mp0_g lab=pref}
N 1320 -1170 1320 -1140 {lab=pref}
C {devices/lab_pin.sym} 1320 -1140 0 1 {name=l_mp0_d lab=pref}
N 1320 -1200 1350 -1200 {lab=VDD}
C {devices/lab_pin.sym} 1350 -1200 0 1 {name=l_mp0_b lab=VDD}
T {PMOS reference diode, 100 uA} 1180 -1120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -850 0 0 {name=MPCG
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -880 320 -910 {lab=VDD}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l_mpcg_s lab=VDD}
N 280 -850 250 -850 {lab=pref}
C {devices/lab_pin.sym} 250 -850 0 0 {name=l_mpcg_g lab=pref}
N 320 -820 320 -790 {lab=VB_CG}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l_mpcg_d lab=VB_CG}
N 320 -850 350 -850 {lab=VDD}
C {devices/lab_pin.sym} 350 -850 0 1 {name=l_mpcg_b lab=VDD}
T {100 uA into the VB_CG diode} 180 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -850 0 0 {name=MPCS
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 -880 820 -910 {lab=VDD}
C {devices/lab_pin.sym} 820 -910 0 1 {name=l_mpcs_s lab=VDD}
N 780 -850 750 -850 {lab=pref}
C {devices/lab_pin.sym} 750 -850 0 0 {name=l_mpcs_g lab=pref}
N 820 -820 820 -790 {lab=VB_CS}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l_mpcs_d lab=VB_CS}
N 820 -850 850 -850 {lab=VDD}
C {devices/lab_pin.sym} 850 -850 0 1 {name=l_mpcs_b lab=VDD}
T {100 uA into the VB_CS diode} 680 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -850 0 0 {name=MPRF
L=0.5
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1320 -880 1320 -910 {lab=VDD}
C {devices/lab_pin.sym} 1320 -910 0 1 {name=l_mprf_s lab=VDD}
N 1280 -850 1250 -850 {lab=pref}
C {devices/lab_pin.sym} 1250 -850 0 0 {name=l_mprf_g lab=pref}
N 1320 -820 1320 -790 {lab=VB_RF}
C {devices/lab_pin.sym} 1320 -790 0 1 {name=l_mprf_d lab=VB_RF}
N 1320 -850 1350 -850 {lab=VDD}
C {devices/lab_pin.sym} 1350 -850 0 1 {name=l_mprf_b lab=VDD}
T {200 uA into the VB_RF diode, which charges both RF pair coupling caps} 1180 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 -850 0 0 {name=MPLO
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1820 -880 1820 -910 {lab=VDD}
C {devices/lab_pin.sym} 1820 -910 0 1 {name=l_mplo_s lab=VDD}
N 1780 -850 1750 -850 {lab=pref}
C {devices/lab_pin.sym} 1750 -850 0 0 {name=l_mplo_g lab=pref}
N 1820 -820 1820 -790 {lab=VB_LO}
C {devices/lab_pin.sym} 1820 -790 0 1 {name=l_mplo_d lab=VB_LO}
N 1820 -850 1850 -850 {lab=VDD}
C {devices/lab_pin.sym} 1850 -850 0 1 {name=l_mplo_b lab=VDD}
T {100 uA into the VB_LO diode, charges the tail gate fast} 1680 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -850 0 0 {name=MPSF
L=0.5
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2320 -880 2320 -910 {lab=VDD}
C {devices/lab_pin.sym} 2320 -910 0 1 {name=l_mpsf_s lab=VDD}
N 2280 -850 2250 -850 {lab=pref}
C {devices/lab_pin.sym} 2250 -850 0 0 {name=l_mpsf_g lab=pref}
N 2320 -820 2320 -790 {lab=VB_SF}
C {devices/lab_pin.sym} 2320 -790 0 1 {name=l_mpsf_d lab=VB_SF}
N 2320 -850 2350 -850 {lab=VDD}
C {devices/lab_pin.sym} 2350 -850 0 1 {name=l_mpsf_b lab=VDD}
T {50 uA into the VB_SF diode} 2180 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2800 -850 0 0 {name=MPLI
L=0.5
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2820 -880 2820 -910 {lab=VDD}
C {devices/lab_pin.sym} 2820 -910 0 1 {name=l_mpli_s lab=VDD}
N 2780 -850 2750 -850 {lab=pref}
C {devices/lab_pin.sym} 2750 -850 0 0 {name=l_mpli_g lab=pref}
N 2820 -820 2820 -790 {lab=VB_LOIN}
C {devices/lab_pin.sym} 2820 -790 0 1 {name=l_mpli_d lab=VB_LOIN}
N 2820 -850 2850 -850 {lab=VDD}
C {devices/lab_pin.sym} 2850 -850 0 1 {name=l_mpli_b lab=VDD}
T {300 uA into the VB_LOIN stack, so the four LO coupling caps charge and settle before EN_LO at ss_cold} 2680 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3300 -850 0 0 {name=MPQ
L=0.5
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3320 -880 3320 -910 {lab=VDD}
C {devices/lab_pin.sym} 3320 -910 0 1 {name=l_mpq_s lab=VDD}
N 3280 -850 3250 -850 {lab=pref}
C {devices/lab_pin.sym} 3250 -850 0 0 {name=l_mpq_g lab=pref}
N 3320 -820 3320 -790 {lab=VB_QUAD}
C {devices/lab_pin.sym} 3320 -790 0 1 {name=l_mpq_d lab=VB_QUAD}
N 3320 -850 3350 -850 {lab=VDD}
C {devices/lab_pin.sym} 3350 -850 0 1 {name=l_mpq_b lab=VDD}
T {400 uA into the VB_QUAD replica, so the line settles before EN_LO} 3180 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3800 -850 0 0 {name=MPRR
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3820 -880 3820 -910 {lab=VDD}
C {devices/lab_pin.sym} 3820 -910 0 1 {name=l_mprr_s lab=VDD}
N 3780 -850 3750 -850 {lab=pref}
C {devices/lab_pin.sym} 3750 -850 0 0 {name=l_mprr_g lab=pref}
N 3820 -820 3820 -790 {lab=vb_rr}
C {devices/lab_pin.sym} 3820 -790 0 1 {name=l_mprr_d lab=vb_rr}
N 3820 -850 3850 -850 {lab=VDD}
C {devices/lab_pin.sym} 3850 -850 0 1 {name=l_mprr_b lab=VDD}
T {100 uA into the replica gate diode} 3680 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MDCG
L=0.15
W=13.85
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
N 320 -530 320 -560 {lab=VB_CG}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l_mdcg_d lab=VB_CG}
N 280 -500 250 -500 {lab=VB_CG}
C {devices/lab_pin.sym} 250 -500 0 0 {name=l_mdcg_g lab=VB_CG}
N 320 -470 320 -440 {lab=VSS}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l_mdcg_s lab=VSS}
N 320 -500 350 -500 {lab=VSS}
C {devices/lab_pin.sym} 350 -500 0 1 {name=l_mdcg_b lab=VSS}
T {ratio 1:15 to the 1.5 mA CG device, sized at its Vds on the extracted finger-by-finger device} 180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=MDCS
L=0.15
W=13.85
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
N 820 -530 820 -560 {lab=VB_CS}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l_mdcs_d lab=VB_CS}
N 780 -500 750 -500 {lab=VB_CS}
C {devices/lab_pin.sym} 750 -500 0 0 {name=l_mdcs_g lab=VB_CS}
N 820 -470 820 -440 {lab=VSS}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l_mdcs_s lab=VSS}
N 820 -500 850 -500 {lab=VSS}
C {devices/lab_pin.sym} 850 -500 0 1 {name=l_mdcs_b lab=VSS}
T {ratio 1:15 to the 1.5 mA CS device} 680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=MDRF
L=0.15
W=16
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
N 1320 -530 1320 -560 {lab=VB_RF}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l_mdrf_d lab=VB_RF}
N 1280 -500 1250 -500 {lab=VB_RF}
C {devices/lab_pin.sym} 1250 -500 0 0 {name=l_mdrf_g lab=VB_RF}
N 1320 -470 1320 -440 {lab=VSS}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l_mdrf_s lab=VSS}
N 1320 -500 1350 -500 {lab=VSS}
C {devices/lab_pin.sym} 1350 -500 0 1 {name=l_mdrf_b lab=VSS}
T {ratio 1:5 to the 1 mA RF pair at its 0.2 V drain} 1180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=MDRR
L=0.15
W=8
nf=2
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
N 2820 -530 2820 -560 {lab=vb_rr}
C {devices/lab_pin.sym} 2820 -560 0 1 {name=l_mdrr_d lab=vb_rr}
N 2780 -500 2750 -500 {lab=vb_rr}
C {devices/lab_pin.sym} 2750 -500 0 0 {name=l_mdrr_g lab=vb_rr}
N 2820 -470 2820 -440 {lab=VSS}
C {devices/lab_pin.sym} 2820 -440 0 1 {name=l_mdrr_s lab=VSS}
N 2820 -500 2850 -500 {lab=VSS}
C {devices/lab_pin.sym} 2850 -500 0 1 {name=l_mdrr_b lab=VSS}
T {copy of the VB_RF diode without its coupling load, so the replica settles first} 2680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MDLO
L=0.5
W=6.75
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
N 1820 -530 1820 -560 {lab=VB_LO}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l_mdlo_d lab=VB_LO}
N 1780 -500 1750 -500 {lab=VB_LO}
C {devices/lab_pin.sym} 1750 -500 0 0 {name=l_mdlo_g lab=VB_LO}
N 1820 -470 1820 -440 {lab=VSS}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l_mdlo_s lab=VSS}
N 1820 -500 1850 -500 {lab=VSS}
C {devices/lab_pin.sym} 1850 -500 0 1 {name=l_mdlo_b lab=VSS}
T {ratio 1:40 to the 4 mA LO tail} 1680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 -500 0 0 {name=MDSF
L=0.3
W=4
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
N 2320 -530 2320 -560 {lab=VB_SF}
C {devices/lab_pin.sym} 2320 -560 0 1 {name=l_mdsf_d lab=VB_SF}
N 2280 -500 2250 -500 {lab=VB_SF}
C {devices/lab_pin.sym} 2250 -500 0 0 {name=l_mdsf_g lab=VB_SF}
N 2320 -470 2320 -440 {lab=VSS}
C {devices/lab_pin.sym} 2320 -440 0 1 {name=l_mdsf_s lab=VSS}
N 2320 -500 2350 -500 {lab=VSS}
C {devices/lab_pin.sym} 2350 -500 0 1 {name=l_mdsf_b lab=VSS}
T {ratio 1:15 to the 0.75 mA follower tails} 2180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MDLI
L=0.15
W=9
nf=2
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
N 320 -180 320 -210 {lab=VB_LOIN}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l_mdli_d lab=VB_LOIN}
N 280 -150 250 -150 {lab=VB_LOIN}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l_mdli_g lab=VB_LOIN}
N 320 -120 320 -90 {lab=li_s}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l_mdli_s lab=li_s}
N 320 -150 350 -150 {lab=VSS}
C {devices/lab_pin.sym} 350 -150 0 1 {name=l_mdli_b lab=VSS}
T {input pair replica at the same current density} 180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 -150 2 1 {name=RLI
W=1.41
L=3.55
model=res_high_po
spiceprefix=X
mult=1}
N 800 -180 800 -210 {lab=li_s}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l_rli_1 lab=li_s}
N 800 -120 800 -90 {lab=VSS}
C {devices/lab_pin.sym} 800 -90 0 1 {name=l_rli_2 lab=VSS}
N 780 -150 750 -150 {lab=VSS}
C {devices/lab_pin.sym} 750 -150 0 0 {name=l_rli_b lab=VSS}
T {1.17 kohm puts the tail 0.35 V above VSS} 680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MQR
L=0.15
W=32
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
N 1320 -180 1320 -210 {lab=VB_QUAD}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l_mqr_d lab=VB_QUAD}
N 1280 -150 1250 -150 {lab=VB_QUAD}
C {devices/lab_pin.sym} 1250 -150 0 0 {name=l_mqr_g lab=VB_QUAD}
N 1320 -120 1320 -90 {lab=q_s}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l_mqr_s lab=q_s}
N 1320 -150 1350 -150 {lab=VSS}
C {devices/lab_pin.sym} 1350 -150 0 1 {name=l_mqr_b lab=VSS}
T {quad replica at the crossing-point current density} 1180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 -150 2 1 {name=RQS
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
N 1800 -180 1800 -210 {lab=q_s}
C {devices/lab_pin.sym} 1800 -210 0 1 {name=l_rqs_1 lab=q_s}
N 1800 -120 1800 -90 {lab=q_r}
C {devices/lab_pin.sym} 1800 -90 0 1 {name=l_rqs_2 lab=q_r}
N 1780 -150 1750 -150 {lab=VSS}
C {devices/lab_pin.sym} 1750 -150 0 0 {name=l_rqs_b lab=VSS}
T {530 ohm shift at 400 uA holds the RF pair drain at least 50 mV above Vdsat over the LO period at ss_hot} 1680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 -150 0 0 {name=MRR
L=0.15
W=96
nf=16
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
N 2320 -180 2320 -210 {lab=q_r}
C {devices/lab_pin.sym} 2320 -210 0 1 {name=l_mrr_d lab=q_r}
N 2280 -150 2250 -150 {lab=vb_rr}
C {devices/lab_pin.sym} 2250 -150 0 0 {name=l_mrr_g lab=vb_rr}
N 2320 -120 2320 -90 {lab=VSS}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l_mrr_s lab=VSS}
N 2320 -150 2350 -150 {lab=VSS}
C {devices/lab_pin.sym} 2350 -150 0 1 {name=l_mrr_b lab=VSS}
T {RF pair replica, held at the edge of saturation} 2180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MIP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 170 320 140 {lab=VDD}
C {devices/lab_pin.sym} 320 140 0 1 {name=l_mip_s lab=VDD}
N 280 200 250 200 {lab=EN_BIAS}
C {devices/lab_pin.sym} 250 200 0 0 {name=l_mip_g lab=EN_BIAS}
N 320 230 320 260 {lab=enb}
C {devices/lab_pin.sym} 320 260 0 1 {name=l_mip_d lab=enb}
N 320 200 350 200 {lab=VDD}
C {devices/lab_pin.sym} 350 200 0 1 {name=l_mip_b lab=VDD}
T {minimum inverter for the power-down switches} 180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MIN
L=0.15
W=0.5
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
N 820 170 820 140 {lab=enb}
C {devices/lab_pin.sym} 820 140 0 1 {name=l_min_d lab=enb}
N 780 200 750 200 {lab=EN_BIAS}
C {devices/lab_pin.sym} 750 200 0 0 {name=l_min_g lab=EN_BIAS}
N 820 230 820 260 {lab=VSS}
C {devices/lab_pin.sym} 820 260 0 1 {name=l_min_s lab=VSS}
N 820 200 850 200 {lab=VSS}
C {devices/lab_pin.sym} 850 200 0 1 {name=l_min_b lab=VSS}
T {minimum inverter} 680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=SREF
L=0.15
W=2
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
N 1320 170 1320 140 {lab=IREF}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l_sref_d lab=IREF}
N 1280 200 1250 200 {lab=enb}
C {devices/lab_pin.sym} 1250 200 0 0 {name=l_sref_g lab=enb}
N 1320 230 1320 260 {lab=VSS}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l_sref_s lab=VSS}
N 1320 200 1350 200 {lab=VSS}
C {devices/lab_pin.sym} 1350 200 0 1 {name=l_sref_b lab=VSS}
T {shorts IREF to VSS in power-down} 1180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=SP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1820 170 1820 140 {lab=VDD}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l_sp_s lab=VDD}
N 1780 200 1750 200 {lab=EN_BIAS}
C {devices/lab_pin.sym} 1750 200 0 0 {name=l_sp_g lab=EN_BIAS}
N 1820 230 1820 260 {lab=pref}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l_sp_d lab=pref}
N 1820 200 1850 200 {lab=VDD}
C {devices/lab_pin.sym} 1850 200 0 1 {name=l_sp_b lab=VDD}
T {pulls the PMOS mirror gates to VDD in power-down} 1680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=SCG
L=0.15
W=1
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
N 320 520 320 490 {lab=VB_CG}
C {devices/lab_pin.sym} 320 490 0 1 {name=l_scg_d lab=VB_CG}
N 280 550 250 550 {lab=enb}
C {devices/lab_pin.sym} 250 550 0 0 {name=l_scg_g lab=enb}
N 320 580 320 610 {lab=VSS}
C {devices/lab_pin.sym} 320 610 0 1 {name=l_scg_s lab=VSS}
N 320 550 350 550 {lab=VSS}
C {devices/lab_pin.sym} 350 550 0 1 {name=l_scg_b lab=VSS}
T {power-down pull-down to VSS, minimum} 180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=SCS
L=0.15
W=1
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
N 820 520 820 490 {lab=VB_CS}
C {devices/lab_pin.sym} 820 490 0 1 {name=l_scs_d lab=VB_CS}
N 780 550 750 550 {lab=enb}
C {devices/lab_pin.sym} 750 550 0 0 {name=l_scs_g lab=enb}
N 820 580 820 610 {lab=VSS}
C {devices/lab_pin.sym} 820 610 0 1 {name=l_scs_s lab=VSS}
N 820 550 850 550 {lab=VSS}
C {devices/lab_pin.sym} 850 550 0 1 {name=l_scs_b lab=VSS}
T {power-down pull-down to VSS, minimum} 680 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=SRF
L=0.15
W=1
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
N 1320 520 1320 490 {lab=VB_RF}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l_srf_d lab=VB_RF}
N 1280 550 1250 550 {lab=enb}
C {devices/lab_pin.sym} 1250 550 0 0 {name=l_srf_g lab=enb}
N 1320 580 1320 610 {lab=VSS}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l_srf_s lab=VSS}
N 1320 550 1350 550 {lab=VSS}
C {devices/lab_pin.sym} 1350 550 0 1 {name=l_srf_b lab=VSS}
T {power-down pull-down to VSS, minimum} 1180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=SLO
L=0.15
W=1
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
N 1820 520 1820 490 {lab=VB_LO}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l_slo_d lab=VB_LO}
N 1780 550 1750 550 {lab=enb}
C {devices/lab_pin.sym} 1750 550 0 0 {name=l_slo_g lab=enb}
N 1820 580 1820 610 {lab=VSS}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l_slo_s lab=VSS}
N 1820 550 1850 550 {lab=VSS}
C {devices/lab_pin.sym} 1850 550 0 1 {name=l_slo_b lab=VSS}
T {power-down pull-down to VSS, minimum} 1680 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 550 0 0 {name=SSF
L=0.15
W=1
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
N 2320 520 2320 490 {lab=VB_SF}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l_ssf_d lab=VB_SF}
N 2280 550 2250 550 {lab=enb}
C {devices/lab_pin.sym} 2250 550 0 0 {name=l_ssf_g lab=enb}
N 2320 580 2320 610 {lab=VSS}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l_ssf_s lab=VSS}
N 2320 550 2350 550 {lab=VSS}
C {devices/lab_pin.sym} 2350 550 0 1 {name=l_ssf_b lab=VSS}
T {power-down pull-down to VSS, minimum} 2180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=SLI
L=0.15
W=1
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
N 2820 520 2820 490 {lab=VB_LOIN}
C {devices/lab_pin.sym} 2820 490 0 1 {name=l_sli_d lab=VB_LOIN}
N 2780 550 2750 550 {lab=enb}
C {devices/lab_pin.sym} 2750 550 0 0 {name=l_sli_g lab=enb}
N 2820 580 2820 610 {lab=VSS}
C {devices/lab_pin.sym} 2820 610 0 1 {name=l_sli_s lab=VSS}
N 2820 550 2850 550 {lab=VSS}
C {devices/lab_pin.sym} 2850 550 0 1 {name=l_sli_b lab=VSS}
T {power-down pull-down to VSS, minimum} 2680 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 550 0 0 {name=SQ
L=0.15
W=1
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
N 3320 520 3320 490 {lab=VB_QUAD}
C {devices/lab_pin.sym} 3320 490 0 1 {name=l_sq_d lab=VB_QUAD}
N 3280 550 3250 550 {lab=enb}
C {devices/lab_pin.sym} 3250 550 0 0 {name=l_sq_g lab=enb}
N 3320 580 3320 610 {lab=VSS}
C {devices/lab_pin.sym} 3320 610 0 1 {name=l_sq_s lab=VSS}
N 3320 550 3350 550 {lab=VSS}
C {devices/lab_pin.sym} 3350 550 0 1 {name=l_sq_b lab=VSS}
T {power-down pull-down to VSS, minimum} 3180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3800 550 0 0 {name=SRR
L=0.15
W=1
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
N 3820 520 3820 490 {lab=vb_rr}
C {devices/lab_pin.sym} 3820 490 0 1 {name=l_srr_d lab=vb_rr}
N 3780 550 3750 550 {lab=enb}
C {devices/lab_pin.sym} 3750 550 0 0 {name=l_srr_g lab=enb}
N 3820 580 3820 610 {lab=VSS}
C {devices/lab_pin.sym} 3820 610 0 1 {name=l_srr_s lab=VSS}
N 3820 550 3850 550 {lab=VSS}
C {devices/lab_pin.sym} 3850 550 0 1 {name=l_srr_b lab=VSS}
T {power-down pull-down to VSS, minimum} 3680 630 0 0 0.2 0.2 {}
