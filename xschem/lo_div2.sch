v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input termination and coupling} 180 -990 0 0 0.4 0.4 {}
T {limiting pre-stage} 180 -640 0 0 0.4 0.4 {}
T {clock coupling} 180 -290 0 0 0.4 0.4 {}
T {master latch, I outputs} 180 60 0 0 0.4 0.4 {}
T {slave latch, Q outputs} 180 410 0 0 0.4 0.4 {}
T {latch tails} 180 760 0 0 0.4 0.4 {}
T {estimated wire capacitance} 180 1110 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -850 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -770 0 0 {name=p3 lab=LO2_P}
C {devices/ipin.sym} -240 -730 0 0 {name=p4 lab=LO2_N}
C {devices/opin.sym} -300 -690 0 0 {name=p5 lab=DIVIP}
C {devices/opin.sym} -300 -650 0 0 {name=p6 lab=DIVIN}
C {devices/opin.sym} -300 -610 0 0 {name=p7 lab=DIVQP}
C {devices/opin.sym} -300 -570 0 0 {name=p8 lab=DIVQN}
C {devices/ipin.sym} -240 -530 0 0 {name=p9 lab=VB_LOIN}
C {devices/ipin.sym} -240 -490 0 0 {name=p10 lab=VB_LO}
T {the master drives I and the slave Q, and the slave feeds the master crossed, so Q lags I by 90 degrees} -400 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 -850 2 1 {name=RT
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
N 300 -880 300 -910 {lab=LO2_P}
C {devices/lab_pin.sym} 300 -910 0 1 {name=l_rt_1 lab=LO2_P}
N 300 -820 300 -790 {lab=LO2_N}
C {devices/lab_pin.sym} 300 -790 0 1 {name=l_rt_2 lab=LO2_N}
N 280 -850 250 -850 {lab=VSS}
C {devices/lab_pin.sym} 250 -850 0 0 {name=l_rt_b lab=VSS}
T {100 ohm differential termination of the LO2 source} 180 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -850 0 0 {name=CIP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 800 -880 800 -910 {lab=LO2_P}
C {devices/lab_pin.sym} 800 -910 0 1 {name=l_cip_1 lab=LO2_P}
N 800 -820 800 -790 {lab=g_p}
C {devices/lab_pin.sym} 800 -790 0 1 {name=l_cip_2 lab=g_p}
T {0.5 pF AC coupling, about 1 dB loss into the pre-stage gates} 680 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -850 0 0 {name=CIN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 1300 -880 1300 -910 {lab=LO2_N}
C {devices/lab_pin.sym} 1300 -910 0 1 {name=l_cin_1 lab=LO2_N}
N 1300 -820 1300 -790 {lab=g_n}
C {devices/lab_pin.sym} 1300 -790 0 1 {name=l_cin_2 lab=g_n}
T {matched to CIP} 1180 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 -850 2 1 {name=RIP
W=0.35
L=3.85
model=res_high_po
spiceprefix=X
mult=1}
N 1800 -880 1800 -910 {lab=VB_LOIN}
C {devices/lab_pin.sym} 1800 -910 0 1 {name=l_rip_1 lab=VB_LOIN}
N 1800 -820 1800 -790 {lab=g_p}
C {devices/lab_pin.sym} 1800 -790 0 1 {name=l_rip_2 lab=g_p}
N 1780 -850 1750 -850 {lab=VSS}
C {devices/lab_pin.sym} 1750 -850 0 0 {name=l_rip_b lab=VSS}
T {5 kohm bias feed, RC with CIP under 3 ns} 1680 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2300 -850 2 1 {name=RIN
W=0.35
L=3.85
model=res_high_po
spiceprefix=X
mult=1}
N 2300 -880 2300 -910 {lab=VB_LOIN}
C {devices/lab_pin.sym} 2300 -910 0 1 {name=l_rin_1 lab=VB_LOIN}
N 2300 -820 2300 -790 {lab=g_n}
C {devices/lab_pin.sym} 2300 -790 0 1 {name=l_rin_2 lab=g_n}
N 2280 -850 2250 -850 {lab=VSS}
C {devices/lab_pin.sym} 2250 -850 0 0 {name=l_rin_b lab=VSS}
T {matched to RIP} 2180 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 -500 2 1 {name=RAC
W=2.85
L=2.42
model=res_high_po
spiceprefix=X
mult=1}
N 300 -530 300 -560 {lab=VDD}
C {devices/lab_pin.sym} 300 -560 0 1 {name=l_rac_1 lab=VDD}
N 300 -470 300 -440 {lab=pre_c}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l_rac_2 lab=pre_c}
N 280 -500 250 -500 {lab=VSS}
C {devices/lab_pin.sym} 250 -500 0 0 {name=l_rac_b lab=VSS}
T {420 ohm, puts pre_c and the clock gates about 0.4 V below VDD, so they follow VDD as the latch stack does} 180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 -500 2 1 {name=RAP
W=2.85
L=3
model=res_high_po
spiceprefix=X
mult=1}
N 800 -530 800 -560 {lab=pre_c}
C {devices/lab_pin.sym} 800 -560 0 1 {name=l_rap_1 lab=pre_c}
N 800 -470 800 -440 {lab=pre_p}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l_rap_2 lab=pre_p}
N 780 -500 750 -500 {lab=VSS}
C {devices/lab_pin.sym} 750 -500 0 0 {name=l_rap_b lab=VSS}
T {485 ohm, gain of 1.6 at 4.9 GHz with its pole near 5 GHz} 680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 -500 2 1 {name=RAN
W=2.85
L=3
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -530 1300 -560 {lab=pre_c}
C {devices/lab_pin.sym} 1300 -560 0 1 {name=l_ran_1 lab=pre_c}
N 1300 -470 1300 -440 {lab=pre_n}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l_ran_2 lab=pre_n}
N 1280 -500 1250 -500 {lab=VSS}
C {devices/lab_pin.sym} 1250 -500 0 0 {name=l_ran_b lab=VSS}
T {matched to RAP} 1180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MA1
L=0.15
W=40
nf=8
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
N 1820 -530 1820 -560 {lab=pre_n}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l_ma1_d lab=pre_n}
N 1780 -500 1750 -500 {lab=g_p}
C {devices/lab_pin.sym} 1750 -500 0 0 {name=l_ma1_g lab=g_p}
N 1820 -470 1820 -440 {lab=tail_a}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l_ma1_s lab=tail_a}
N 1820 -500 1850 -500 {lab=VSS}
C {devices/lab_pin.sym} 1850 -500 0 1 {name=l_ma1_b lab=VSS}
T {0.48 mA each, 40 um for 2.5 mV offset sigma, its gate load sits on the 50 ohm side} 1680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 -500 0 0 {name=MA2
L=0.15
W=40
nf=8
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
N 2320 -530 2320 -560 {lab=pre_p}
C {devices/lab_pin.sym} 2320 -560 0 1 {name=l_ma2_d lab=pre_p}
N 2280 -500 2250 -500 {lab=g_n}
C {devices/lab_pin.sym} 2250 -500 0 0 {name=l_ma2_g lab=g_n}
N 2320 -470 2320 -440 {lab=tail_a}
C {devices/lab_pin.sym} 2320 -440 0 1 {name=l_ma2_s lab=tail_a}
N 2320 -500 2350 -500 {lab=VSS}
C {devices/lab_pin.sym} 2350 -500 0 1 {name=l_ma2_b lab=VSS}
T {matched to MA1} 2180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=MTA
L=0.5
W=70
nf=5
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
N 2820 -530 2820 -560 {lab=tail_a}
C {devices/lab_pin.sym} 2820 -560 0 1 {name=l_mta_d lab=tail_a}
N 2780 -500 2750 -500 {lab=VB_LO}
C {devices/lab_pin.sym} 2750 -500 0 0 {name=l_mta_g lab=VB_LO}
N 2820 -470 2820 -440 {lab=VSS}
C {devices/lab_pin.sym} 2820 -440 0 1 {name=l_mta_s lab=VSS}
N 2820 -500 2850 -500 {lab=VSS}
C {devices/lab_pin.sym} 2850 -500 0 1 {name=l_mta_b lab=VSS}
T {0.95 mA tail, 10.4 times the VB_LO diode} 2680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=CKP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 300 -180 300 -210 {lab=pre_p}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l_ckp_1 lab=pre_p}
N 300 -120 300 -90 {lab=ck_p}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l_ckp_2 lab=ck_p}
T {1 pF, passes 0.94 of the pre-stage swing and blocks its DC offset} 180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=CKN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 800 -180 800 -210 {lab=pre_n}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l_ckn_1 lab=pre_n}
N 800 -120 800 -90 {lab=ck_n}
C {devices/lab_pin.sym} 800 -90 0 1 {name=l_ckn_2 lab=ck_n}
T {matched to CKP} 680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 -150 2 1 {name=RKP
W=0.35
L=3.85
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -180 1300 -210 {lab=pre_c}
C {devices/lab_pin.sym} 1300 -210 0 1 {name=l_rkp_1 lab=pre_c}
N 1300 -120 1300 -90 {lab=ck_p}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l_rkp_2 lab=ck_p}
N 1280 -150 1250 -150 {lab=VSS}
C {devices/lab_pin.sym} 1250 -150 0 0 {name=l_rkp_b lab=VSS}
T {5 kohm bias feed from pre_c, 5 ns with CKP} 1180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 -150 2 1 {name=RKN
W=0.35
L=3.85
model=res_high_po
spiceprefix=X
mult=1}
N 1800 -180 1800 -210 {lab=pre_c}
C {devices/lab_pin.sym} 1800 -210 0 1 {name=l_rkn_1 lab=pre_c}
N 1800 -120 1800 -90 {lab=ck_n}
C {devices/lab_pin.sym} 1800 -90 0 1 {name=l_rkn_2 lab=ck_n}
N 1780 -150 1750 -150 {lab=VSS}
C {devices/lab_pin.sym} 1750 -150 0 0 {name=l_rkn_b lab=VSS}
T {matched to RKP} 1680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 200 2 1 {name=RMP
W=2.85
L=1.9
model=res_high_po
spiceprefix=X
mult=1}
N 300 170 300 140 {lab=VDD}
C {devices/lab_pin.sym} 300 140 0 1 {name=l_rmp_1 lab=VDD}
N 300 230 300 260 {lab=DIVIP}
C {devices/lab_pin.sym} 300 260 0 1 {name=l_rmp_2 lab=DIVIP}
N 280 200 250 200 {lab=VSS}
C {devices/lab_pin.sym} 250 200 0 0 {name=l_rmp_b lab=VSS}
T {360 ohm, 0.5 V differential at 1.45 mA, latch gain above 1 at ss_hot} 180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 200 2 1 {name=RMN
W=2.85
L=1.9
model=res_high_po
spiceprefix=X
mult=1}
N 800 170 800 140 {lab=VDD}
C {devices/lab_pin.sym} 800 140 0 1 {name=l_rmn_1 lab=VDD}
N 800 230 800 260 {lab=DIVIN}
C {devices/lab_pin.sym} 800 260 0 1 {name=l_rmn_2 lab=DIVIN}
N 780 200 750 200 {lab=VSS}
C {devices/lab_pin.sym} 750 200 0 0 {name=l_rmn_b lab=VSS}
T {matched to RMP} 680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MDM1
L=0.15
W=30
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
N 1320 170 1320 140 {lab=DIVIN}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l_mdm1_d lab=DIVIN}
N 1280 200 1250 200 {lab=DIVQN}
C {devices/lab_pin.sym} 1250 200 0 0 {name=l_mdm1_g lab=DIVQN}
N 1320 230 1320 260 {lab=m_d}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l_mdm1_s lab=m_d}
N 1320 200 1350 200 {lab=VSS}
C {devices/lab_pin.sym} 1350 200 0 1 {name=l_mdm1_b lab=VSS}
T {30 um for swing at 5 GHz and 105 C, 14 um stops dividing there} 1180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MDM2
L=0.15
W=30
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
N 1820 170 1820 140 {lab=DIVIP}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l_mdm2_d lab=DIVIP}
N 1780 200 1750 200 {lab=DIVQP}
C {devices/lab_pin.sym} 1750 200 0 0 {name=l_mdm2_g lab=DIVQP}
N 1820 230 1820 260 {lab=m_d}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l_mdm2_s lab=m_d}
N 1820 200 1850 200 {lab=VSS}
C {devices/lab_pin.sym} 1850 200 0 1 {name=l_mdm2_b lab=VSS}
T {matched to MDM1} 1680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MLM1
L=0.15
W=40
nf=8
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
N 2320 170 2320 140 {lab=DIVIN}
C {devices/lab_pin.sym} 2320 140 0 1 {name=l_mlm1_d lab=DIVIN}
N 2280 200 2250 200 {lab=DIVIP}
C {devices/lab_pin.sym} 2250 200 0 0 {name=l_mlm1_g lab=DIVIP}
N 2320 230 2320 260 {lab=m_l}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l_mlm1_s lab=m_l}
N 2320 200 2350 200 {lab=VSS}
C {devices/lab_pin.sym} 2350 200 0 1 {name=l_mlm1_b lab=VSS}
T {40 um, gm R of 1.4 at ss_hot, 60 um no longer divides at 5 GHz there} 2180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MLM2
L=0.15
W=40
nf=8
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
N 2820 170 2820 140 {lab=DIVIP}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l_mlm2_d lab=DIVIP}
N 2780 200 2750 200 {lab=DIVIN}
C {devices/lab_pin.sym} 2750 200 0 0 {name=l_mlm2_g lab=DIVIN}
N 2820 230 2820 260 {lab=m_l}
C {devices/lab_pin.sym} 2820 260 0 1 {name=l_mlm2_s lab=m_l}
N 2820 200 2850 200 {lab=VSS}
C {devices/lab_pin.sym} 2850 200 0 1 {name=l_mlm2_b lab=VSS}
T {matched to MLM1} 2680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MCM1
L=0.15
W=20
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
N 3320 170 3320 140 {lab=m_d}
C {devices/lab_pin.sym} 3320 140 0 1 {name=l_mcm1_d lab=m_d}
N 3280 200 3250 200 {lab=ck_p}
C {devices/lab_pin.sym} 3250 200 0 0 {name=l_mcm1_g lab=ck_p}
N 3320 230 3320 260 {lab=m_t}
C {devices/lab_pin.sym} 3320 260 0 1 {name=l_mcm1_s lab=m_t}
N 3320 200 3350 200 {lab=VSS}
C {devices/lab_pin.sym} 3350 200 0 1 {name=l_mcm1_b lab=VSS}
T {20 um, 3.6 mV offset sigma, wider loads the pre-stage more than it gains} 3180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MCM2
L=0.15
W=20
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
N 3820 170 3820 140 {lab=m_l}
C {devices/lab_pin.sym} 3820 140 0 1 {name=l_mcm2_d lab=m_l}
N 3780 200 3750 200 {lab=ck_n}
C {devices/lab_pin.sym} 3750 200 0 0 {name=l_mcm2_g lab=ck_n}
N 3820 230 3820 260 {lab=m_t}
C {devices/lab_pin.sym} 3820 260 0 1 {name=l_mcm2_s lab=m_t}
N 3820 200 3850 200 {lab=VSS}
C {devices/lab_pin.sym} 3850 200 0 1 {name=l_mcm2_b lab=VSS}
T {matched to MCM1} 3680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 550 2 1 {name=RSP
W=2.85
L=1.9
model=res_high_po
spiceprefix=X
mult=1}
N 300 520 300 490 {lab=VDD}
C {devices/lab_pin.sym} 300 490 0 1 {name=l_rsp_1 lab=VDD}
N 300 580 300 610 {lab=DIVQP}
C {devices/lab_pin.sym} 300 610 0 1 {name=l_rsp_2 lab=DIVQP}
N 280 550 250 550 {lab=VSS}
C {devices/lab_pin.sym} 250 550 0 0 {name=l_rsp_b lab=VSS}
T {twin of RMP, so I and Q see the same load} 180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 550 2 1 {name=RSN
W=2.85
L=1.9
model=res_high_po
spiceprefix=X
mult=1}
N 800 520 800 490 {lab=VDD}
C {devices/lab_pin.sym} 800 490 0 1 {name=l_rsn_1 lab=VDD}
N 800 580 800 610 {lab=DIVQN}
C {devices/lab_pin.sym} 800 610 0 1 {name=l_rsn_2 lab=DIVQN}
N 780 550 750 550 {lab=VSS}
C {devices/lab_pin.sym} 750 550 0 0 {name=l_rsn_b lab=VSS}
T {matched to RSP} 680 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=MDS1
L=0.15
W=30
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
N 1320 520 1320 490 {lab=DIVQN}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l_mds1_d lab=DIVQN}
N 1280 550 1250 550 {lab=DIVIP}
C {devices/lab_pin.sym} 1250 550 0 0 {name=l_mds1_g lab=DIVIP}
N 1320 580 1320 610 {lab=s_d}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l_mds1_s lab=s_d}
N 1320 550 1350 550 {lab=VSS}
C {devices/lab_pin.sym} 1350 550 0 1 {name=l_mds1_b lab=VSS}
T {twin of MDM1} 1180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=MDS2
L=0.15
W=30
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
N 1820 520 1820 490 {lab=DIVQP}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l_mds2_d lab=DIVQP}
N 1780 550 1750 550 {lab=DIVIN}
C {devices/lab_pin.sym} 1750 550 0 0 {name=l_mds2_g lab=DIVIN}
N 1820 580 1820 610 {lab=s_d}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l_mds2_s lab=s_d}
N 1820 550 1850 550 {lab=VSS}
C {devices/lab_pin.sym} 1850 550 0 1 {name=l_mds2_b lab=VSS}
T {matched to MDS1} 1680 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 550 0 0 {name=MLS1
L=0.15
W=40
nf=8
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
N 2320 520 2320 490 {lab=DIVQN}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l_mls1_d lab=DIVQN}
N 2280 550 2250 550 {lab=DIVQP}
C {devices/lab_pin.sym} 2250 550 0 0 {name=l_mls1_g lab=DIVQP}
N 2320 580 2320 610 {lab=s_l}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l_mls1_s lab=s_l}
N 2320 550 2350 550 {lab=VSS}
C {devices/lab_pin.sym} 2350 550 0 1 {name=l_mls1_b lab=VSS}
T {twin of MLM1} 2180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=MLS2
L=0.15
W=40
nf=8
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
N 2820 520 2820 490 {lab=DIVQP}
C {devices/lab_pin.sym} 2820 490 0 1 {name=l_mls2_d lab=DIVQP}
N 2780 550 2750 550 {lab=DIVQN}
C {devices/lab_pin.sym} 2750 550 0 0 {name=l_mls2_g lab=DIVQN}
N 2820 580 2820 610 {lab=s_l}
C {devices/lab_pin.sym} 2820 610 0 1 {name=l_mls2_s lab=s_l}
N 2820 550 2850 550 {lab=VSS}
C {devices/lab_pin.sym} 2850 550 0 1 {name=l_mls2_b lab=VSS}
T {matched to MLS1} 2680 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 550 0 0 {name=MCS1
L=0.15
W=20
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
N 3320 520 3320 490 {lab=s_d}
C {devices/lab_pin.sym} 3320 490 0 1 {name=l_mcs1_d lab=s_d}
N 3280 550 3250 550 {lab=ck_n}
C {devices/lab_pin.sym} 3250 550 0 0 {name=l_mcs1_g lab=ck_n}
N 3320 580 3320 610 {lab=s_t}
C {devices/lab_pin.sym} 3320 610 0 1 {name=l_mcs1_s lab=s_t}
N 3320 550 3350 550 {lab=VSS}
C {devices/lab_pin.sym} 3350 550 0 1 {name=l_mcs1_b lab=VSS}
T {twin of MCM1} 3180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3800 550 0 0 {name=MCS2
L=0.15
W=20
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
N 3820 520 3820 490 {lab=s_l}
C {devices/lab_pin.sym} 3820 490 0 1 {name=l_mcs2_d lab=s_l}
N 3780 550 3750 550 {lab=ck_p}
C {devices/lab_pin.sym} 3750 550 0 0 {name=l_mcs2_g lab=ck_p}
N 3820 580 3820 610 {lab=s_t}
C {devices/lab_pin.sym} 3820 610 0 1 {name=l_mcs2_s lab=s_t}
N 3820 550 3850 550 {lab=VSS}
C {devices/lab_pin.sym} 3850 550 0 1 {name=l_mcs2_b lab=VSS}
T {matched to MCS1} 3680 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MTM
L=0.5
W=105
nf=5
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
N 320 870 320 840 {lab=m_t}
C {devices/lab_pin.sym} 320 840 0 1 {name=l_mtm_d lab=m_t}
N 280 900 250 900 {lab=VB_LO}
C {devices/lab_pin.sym} 250 900 0 0 {name=l_mtm_g lab=VB_LO}
N 320 930 320 960 {lab=VSS}
C {devices/lab_pin.sym} 320 960 0 1 {name=l_mtm_s lab=VSS}
N 320 900 350 900 {lab=VSS}
C {devices/lab_pin.sym} 350 900 0 1 {name=l_mtm_b lab=VSS}
T {1.45 mA tail, 15.6 times the VB_LO diode, less for its lower Vds} 180 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MTS
L=0.5
W=105
nf=5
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
N 820 870 820 840 {lab=s_t}
C {devices/lab_pin.sym} 820 840 0 1 {name=l_mts_d lab=s_t}
N 780 900 750 900 {lab=VB_LO}
C {devices/lab_pin.sym} 750 900 0 0 {name=l_mts_g lab=VB_LO}
N 820 930 820 960 {lab=VSS}
C {devices/lab_pin.sym} 820 960 0 1 {name=l_mts_s lab=VSS}
N 820 900 850 900 {lab=VSS}
C {devices/lab_pin.sym} 850 900 0 1 {name=l_mts_b lab=VSS}
T {matched to MTM} 680 980 0 0 0.2 0.2 {}

C {devices/capa.sym} 300 1250 0 0 {name=CW_IP
m=1
value=6.7f}
N 300 1220 300 1190 {lab=DIVIP}
C {devices/lab_pin.sym} 300 1190 0 1 {name=l_cw_ip_1 lab=DIVIP}
N 300 1280 300 1310 {lab=VSS}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l_cw_ip_2 lab=VSS}
T {80 um metal2 0.5 um, 0.084 fF/um, drains to the other latch and the leaf edge} 180 1330 0 0 0.2 0.2 {}

C {devices/capa.sym} 800 1250 0 0 {name=CW_IN
m=1
value=6.7f}
N 800 1220 800 1190 {lab=DIVIN}
C {devices/lab_pin.sym} 800 1190 0 1 {name=l_cw_in_1 lab=DIVIN}
N 800 1280 800 1310 {lab=VSS}
C {devices/lab_pin.sym} 800 1310 0 1 {name=l_cw_in_2 lab=VSS}
T {matched to CW_IP} 680 1330 0 0 0.2 0.2 {}

C {devices/capa.sym} 1300 1250 0 0 {name=CW_QP
m=1
value=6.7f}
N 1300 1220 1300 1190 {lab=DIVQP}
C {devices/lab_pin.sym} 1300 1190 0 1 {name=l_cw_qp_1 lab=DIVQP}
N 1300 1280 1300 1310 {lab=VSS}
C {devices/lab_pin.sym} 1300 1310 0 1 {name=l_cw_qp_2 lab=VSS}
T {matched to CW_IP} 1180 1330 0 0 0.2 0.2 {}

C {devices/capa.sym} 1800 1250 0 0 {name=CW_QN
m=1
value=6.7f}
N 1800 1220 1800 1190 {lab=DIVQN}
C {devices/lab_pin.sym} 1800 1190 0 1 {name=l_cw_qn_1 lab=DIVQN}
N 1800 1280 1800 1310 {lab=VSS}
C {devices/lab_pin.sym} 1800 1310 0 1 {name=l_cw_qn_2 lab=VSS}
T {matched to CW_IP} 1680 1330 0 0 0.2 0.2 {}

C {devices/capa.sym} 2300 1250 0 0 {name=CW_GP
m=1
value=1.7f}
N 2300 1220 2300 1190 {lab=g_p}
C {devices/lab_pin.sym} 2300 1190 0 1 {name=l_cw_gp_1 lab=g_p}
N 2300 1280 2300 1310 {lab=VSS}
C {devices/lab_pin.sym} 2300 1310 0 1 {name=l_cw_gp_2 lab=VSS}
T {20 um metal2 0.5 um, 0.084 fF/um} 2180 1330 0 0 0.2 0.2 {}

C {devices/capa.sym} 300 1600 0 0 {name=CW_GN
m=1
value=1.7f}
N 300 1570 300 1540 {lab=g_n}
C {devices/lab_pin.sym} 300 1540 0 1 {name=l_cw_gn_1 lab=g_n}
N 300 1630 300 1660 {lab=VSS}
C {devices/lab_pin.sym} 300 1660 0 1 {name=l_cw_gn_2 lab=VSS}
T {matched to CW_GP} 180 1680 0 0 0.2 0.2 {}

C {devices/capa.sym} 800 1600 0 0 {name=CW_PP
m=1
value=2.5f}
N 800 1570 800 1540 {lab=pre_p}
C {devices/lab_pin.sym} 800 1540 0 1 {name=l_cw_pp_1 lab=pre_p}
N 800 1630 800 1660 {lab=VSS}
C {devices/lab_pin.sym} 800 1660 0 1 {name=l_cw_pp_2 lab=VSS}
T {30 um metal2 0.5 um, 0.084 fF/um} 680 1680 0 0 0.2 0.2 {}

C {devices/capa.sym} 1300 1600 0 0 {name=CW_PN
m=1
value=2.5f}
N 1300 1570 1300 1540 {lab=pre_n}
C {devices/lab_pin.sym} 1300 1540 0 1 {name=l_cw_pn_1 lab=pre_n}
N 1300 1630 1300 1660 {lab=VSS}
C {devices/lab_pin.sym} 1300 1660 0 1 {name=l_cw_pn_2 lab=VSS}
T {matched to CW_PP} 1180 1680 0 0 0.2 0.2 {}

C {devices/capa.sym} 1800 1600 0 0 {name=CW_KP
m=1
value=6.7f}
N 1800 1570 1800 1540 {lab=ck_p}
C {devices/lab_pin.sym} 1800 1540 0 1 {name=l_cw_kp_1 lab=ck_p}
N 1800 1630 1800 1660 {lab=VSS}
C {devices/lab_pin.sym} 1800 1660 0 1 {name=l_cw_kp_2 lab=VSS}
T {80 um metal2 0.5 um, 0.084 fF/um, to the clock pairs of both latches} 1680 1680 0 0 0.2 0.2 {}

C {devices/capa.sym} 2300 1600 0 0 {name=CW_KN
m=1
value=6.7f}
N 2300 1570 2300 1540 {lab=ck_n}
C {devices/lab_pin.sym} 2300 1540 0 1 {name=l_cw_kn_1 lab=ck_n}
N 2300 1630 2300 1660 {lab=VSS}
C {devices/lab_pin.sym} 2300 1660 0 1 {name=l_cw_kn_2 lab=VSS}
T {matched to CW_KP} 2180 1680 0 0 0.2 0.2 {}

