v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input termination and coupling} 180 -990 0 0 0.4 0.4 {}
T {loads and input pair} 180 -640 0 0 0.4 0.4 {}
T {dummy pair and tail} 180 -290 0 0 0.4 0.4 {}
T {coupling to the quad gates} 180 60 0 0 0.4 0.4 {}
T {enable inverter} 180 410 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -850 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -770 0 0 {name=p3 lab=LO_P}
C {devices/ipin.sym} -240 -730 0 0 {name=p4 lab=LO_N}
C {devices/opin.sym} -300 -690 0 0 {name=p5 lab=LOQP}
C {devices/opin.sym} -300 -650 0 0 {name=p6 lab=LOQN}
C {devices/ipin.sym} -240 -610 0 0 {name=p7 lab=EN_LO}
C {devices/ipin.sym} -240 -570 0 0 {name=p8 lab=VB_LOIN}
C {devices/ipin.sym} -240 -530 0 0 {name=p9 lab=VB_LO}
C {devices/ipin.sym} -240 -490 0 0 {name=p10 lab=VB_QUAD}

C {sky130_fd_pr/res_high_po.sym} 300 -850 2 1 {name=RT
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
N 300 -880 300 -910 {lab=LO_P}
C {devices/lab_pin.sym} 300 -910 0 1 {name=l_rt_1 lab=LO_P}
N 300 -820 300 -790 {lab=LO_N}
C {devices/lab_pin.sym} 300 -790 0 1 {name=l_rt_2 lab=LO_N}
N 280 -850 250 -850 {lab=VSS}
C {devices/lab_pin.sym} 250 -850 0 0 {name=l_rt_b lab=VSS}
T {100 ohm differential termination of the LO source} 180 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -850 0 0 {name=CIP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 800 -880 800 -910 {lab=LO_P}
C {devices/lab_pin.sym} 800 -910 0 1 {name=l_cip_1 lab=LO_P}
N 800 -820 800 -790 {lab=g_p}
C {devices/lab_pin.sym} 800 -790 0 1 {name=l_cip_2 lab=g_p}
T {0.5 pF AC coupling, about 1 dB loss into the input pair} 680 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 550 0 0 {name=CSL model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
N 1800 520 1800 490 {lab=lo_slow}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l_csl_1 lab=lo_slow}
N 1800 580 1800 610 {lab=VSS}
C {devices/lab_pin.sym} 1800 610 0 1 {name=l_csl_2 lab=VSS}
T {0.4 pF, sets the hand-over time with RSL} 1680 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -850 0 0 {name=CIN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 1300 -880 1300 -910 {lab=LO_N}
C {devices/lab_pin.sym} 1300 -910 0 1 {name=l_cin_1 lab=LO_N}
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

C {sky130_fd_pr/res_high_po.sym} 1300 550 2 1 {name=RSL
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1300 520 1300 490 {lab=lo_off}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l_rsl_1 lab=lo_off}
N 1300 580 1300 610 {lab=lo_slow}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l_rsl_2 lab=lo_slow}
N 1280 550 1250 550 {lab=VSS}
C {devices/lab_pin.sym} 1250 550 0 0 {name=l_rsl_b lab=VSS}
T {30 kohm with CSL slows the hand-over to about 10 ns, so the tail gate is not kicked} 1180 630 0 0 0.2 0.2 {}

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

C {sky130_fd_pr/res_high_po.sym} 300 -500 2 1 {name=RLP
W=2.85
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
N 300 -530 300 -560 {lab=VDD}
C {devices/lab_pin.sym} 300 -560 0 1 {name=l_rlp_1 lab=VDD}
N 300 -470 300 -440 {lab=c_p}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l_rlp_2 lab=c_p}
N 280 -500 250 -500 {lab=VSS}
C {devices/lab_pin.sym} 250 -500 0 0 {name=l_rlp_b lab=VSS}
T {200 ohm, 0.8 V full swing with a 4 mA tail} 180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 -500 2 1 {name=RLN
W=2.85
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
N 800 -530 800 -560 {lab=VDD}
C {devices/lab_pin.sym} 800 -560 0 1 {name=l_rln_1 lab=VDD}
N 800 -470 800 -440 {lab=c_n}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l_rln_2 lab=c_n}
N 780 -500 750 -500 {lab=VSS}
C {devices/lab_pin.sym} 750 -500 0 0 {name=l_rln_b lab=VSS}
T {matched to RLP} 680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=MI1
L=0.15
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
N 1320 -530 1320 -560 {lab=c_n}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l_mi1_d lab=c_n}
N 1280 -500 1250 -500 {lab=h_p}
C {devices/lab_pin.sym} 1250 -500 0 0 {name=l_mi1_g lab=h_p}
N 1320 -470 1320 -440 {lab=tail}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l_mi1_s lab=tail}
N 1320 -500 1350 -500 {lab=VSS}
C {devices/lab_pin.sym} 1350 -500 0 1 {name=l_mi1_b lab=VSS}
T {2 mA each at balance, switched fully by the limiting pre-stage} 1180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MI2
L=0.15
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
N 1820 -530 1820 -560 {lab=c_p}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l_mi2_d lab=c_p}
N 1780 -500 1750 -500 {lab=h_n}
C {devices/lab_pin.sym} 1750 -500 0 0 {name=l_mi2_g lab=h_n}
N 1820 -470 1820 -440 {lab=tail}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l_mi2_s lab=tail}
N 1820 -500 1850 -500 {lab=VSS}
C {devices/lab_pin.sym} 1850 -500 0 1 {name=l_mi2_b lab=VSS}
T {matched to MI1} 1680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MD1
L=0.15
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
N 320 -180 320 -210 {lab=c_p}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l_md1_d lab=c_p}
N 280 -150 250 -150 {lab=lo_slow}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l_md1_g lab=lo_slow}
N 320 -120 320 -90 {lab=tail}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l_md1_s lab=tail}
N 320 -150 350 -150 {lab=VSS}
C {devices/lab_pin.sym} 350 -150 0 1 {name=l_md1_b lab=VSS}
T {takes the tail while EN_LO is low, narrow so the common node barely moves at the change} 180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MD2
L=0.15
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
N 820 -180 820 -210 {lab=c_n}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l_md2_d lab=c_n}
N 780 -150 750 -150 {lab=lo_slow}
C {devices/lab_pin.sym} 750 -150 0 0 {name=l_md2_g lab=lo_slow}
N 820 -120 820 -90 {lab=tail}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l_md2_s lab=tail}
N 820 -150 850 -150 {lab=VSS}
C {devices/lab_pin.sym} 850 -150 0 1 {name=l_md2_b lab=VSS}
T {matched to MD1} 680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MT
L=0.5
W=300
nf=20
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
N 1320 -180 1320 -210 {lab=tail}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l_mt_d lab=tail}
N 1280 -150 1250 -150 {lab=VB_LO}
C {devices/lab_pin.sym} 1250 -150 0 0 {name=l_mt_g lab=VB_LO}
N 1320 -120 1320 -90 {lab=VSS}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l_mt_s lab=VSS}
N 1320 -150 1350 -150 {lab=VSS}
C {devices/lab_pin.sym} 1350 -150 0 1 {name=l_mt_b lab=VSS}
T {4 mA tail, L 0.5 so the current moves under 2% when EN_LO steers it} 1180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CQP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 300 170 300 140 {lab=c_p}
C {devices/lab_pin.sym} 300 140 0 1 {name=l_cqp_1 lab=c_p}
N 300 230 300 260 {lab=LOQP}
C {devices/lab_pin.sym} 300 260 0 1 {name=l_cqp_2 lab=LOQP}
T {1 pF couples the LO to the quad gates, sets no DC level there} 180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CQN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 800 170 800 140 {lab=c_n}
C {devices/lab_pin.sym} 800 140 0 1 {name=l_cqn_1 lab=c_n}
N 800 230 800 260 {lab=LOQN}
C {devices/lab_pin.sym} 800 260 0 1 {name=l_cqn_2 lab=LOQN}
T {matched to CQP} 680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 200 2 1 {name=RQP
W=0.35
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
N 1300 170 1300 140 {lab=VB_QUAD}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l_rqp_1 lab=VB_QUAD}
N 1300 230 1300 260 {lab=LOQP}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l_rqp_2 lab=LOQP}
N 1280 200 1250 200 {lab=VSS}
C {devices/lab_pin.sym} 1250 200 0 0 {name=l_rqp_b lab=VSS}
T {2.5 kohm to VB_QUAD, RC with CQP under 3 ns} 1180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 200 2 1 {name=RQN
W=0.35
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 170 1800 140 {lab=VB_QUAD}
C {devices/lab_pin.sym} 1800 140 0 1 {name=l_rqn_1 lab=VB_QUAD}
N 1800 230 1800 260 {lab=LOQN}
C {devices/lab_pin.sym} 1800 260 0 1 {name=l_rqn_2 lab=LOQN}
N 1780 200 1750 200 {lab=VSS}
C {devices/lab_pin.sym} 1750 200 0 0 {name=l_rqn_b lab=VSS}
T {matched to RQP} 1680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=MINP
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
N 320 520 320 490 {lab=VDD}
C {devices/lab_pin.sym} 320 490 0 1 {name=l_minp_s lab=VDD}
N 280 550 250 550 {lab=EN_LO}
C {devices/lab_pin.sym} 250 550 0 0 {name=l_minp_g lab=EN_LO}
N 320 580 320 610 {lab=lo_off}
C {devices/lab_pin.sym} 320 610 0 1 {name=l_minp_d lab=lo_off}
N 320 550 350 550 {lab=VDD}
C {devices/lab_pin.sym} 350 550 0 1 {name=l_minp_b lab=VDD}
T {minimum inverter, drives only the dummy pair gates} 180 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=MINN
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
N 820 520 820 490 {lab=lo_off}
C {devices/lab_pin.sym} 820 490 0 1 {name=l_minn_d lab=lo_off}
N 780 550 750 550 {lab=EN_LO}
C {devices/lab_pin.sym} 750 550 0 0 {name=l_minn_g lab=EN_LO}
N 820 580 820 610 {lab=VSS}
C {devices/lab_pin.sym} 820 610 0 1 {name=l_minn_s lab=VSS}
N 820 550 850 550 {lab=VSS}
C {devices/lab_pin.sym} 850 550 0 1 {name=l_minn_b lab=VSS}
T {minimum inverter} 680 630 0 0 0.2 0.2 {}

T {limiting pre-stage} 180 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 300 1250 2 1 {name=RAP
W=2.85
L=1.8
model=res_high_po
spiceprefix=X
mult=1}
N 300 1220 300 1190 {lab=VDD}
C {devices/lab_pin.sym} 300 1190 0 1 {name=l_rap_1 lab=VDD}
N 300 1280 300 1310 {lab=a_p}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l_rap_2 lab=a_p}
N 280 1250 250 1250 {lab=VSS}
C {devices/lab_pin.sym} 250 1250 0 0 {name=l_rap_b lab=VSS}
T {360 ohm, gain of about 3 at 2.45 GHz into the CML gates} 180 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 1250 2 1 {name=RAN
W=2.85
L=1.8
model=res_high_po
spiceprefix=X
mult=1}
N 800 1220 800 1190 {lab=VDD}
C {devices/lab_pin.sym} 800 1190 0 1 {name=l_ran_1 lab=VDD}
N 800 1280 800 1310 {lab=a_n}
C {devices/lab_pin.sym} 800 1310 0 1 {name=l_ran_2 lab=a_n}
N 780 1250 750 1250 {lab=VSS}
C {devices/lab_pin.sym} 750 1250 0 0 {name=l_ran_b lab=VSS}
T {matched to RAP} 680 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 1250 0 0 {name=MA1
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
N 1320 1220 1320 1190 {lab=a_n}
C {devices/lab_pin.sym} 1320 1190 0 1 {name=l_ma1_d lab=a_n}
N 1280 1250 1250 1250 {lab=g_p}
C {devices/lab_pin.sym} 1250 1250 0 0 {name=l_ma1_g lab=g_p}
N 1320 1280 1320 1310 {lab=tail_a}
C {devices/lab_pin.sym} 1320 1310 0 1 {name=l_ma1_s lab=tail_a}
N 1320 1250 1350 1250 {lab=VSS}
C {devices/lab_pin.sym} 1350 1250 0 1 {name=l_ma1_b lab=VSS}
T {1.1 mA each, limits at -3 dBm so the quad drive holds} 1180 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MA2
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
N 1820 1220 1820 1190 {lab=a_p}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l_ma2_d lab=a_p}
N 1780 1250 1750 1250 {lab=g_n}
C {devices/lab_pin.sym} 1750 1250 0 0 {name=l_ma2_g lab=g_n}
N 1820 1280 1820 1310 {lab=tail_a}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l_ma2_s lab=tail_a}
N 1820 1250 1850 1250 {lab=VSS}
C {devices/lab_pin.sym} 1850 1250 0 1 {name=l_ma2_b lab=VSS}
T {matched to MA1} 1680 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 1250 0 0 {name=MTA
L=0.5
W=150
nf=10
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
N 2320 1220 2320 1190 {lab=tail_a}
C {devices/lab_pin.sym} 2320 1190 0 1 {name=l_mta_d lab=tail_a}
N 2280 1250 2250 1250 {lab=VB_LO}
C {devices/lab_pin.sym} 2250 1250 0 0 {name=l_mta_g lab=VB_LO}
N 2320 1280 2320 1310 {lab=VSS}
C {devices/lab_pin.sym} 2320 1310 0 1 {name=l_mta_s lab=VSS}
N 2320 1250 2350 1250 {lab=VSS}
C {devices/lab_pin.sym} 2350 1250 0 1 {name=l_mta_b lab=VSS}
T {2.2 mA tail, half the CML tail on the same VB_LO} 2180 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CHP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 300 1570 300 1540 {lab=a_p}
C {devices/lab_pin.sym} 300 1540 0 1 {name=l_chp_1 lab=a_p}
N 300 1630 300 1660 {lab=h_p}
C {devices/lab_pin.sym} 300 1660 0 1 {name=l_chp_2 lab=h_p}
T {0.5 pF AC coupling into the CML gates} 180 1680 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=CHN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 800 1570 800 1540 {lab=a_n}
C {devices/lab_pin.sym} 800 1540 0 1 {name=l_chn_1 lab=a_n}
N 800 1630 800 1660 {lab=h_n}
C {devices/lab_pin.sym} 800 1660 0 1 {name=l_chn_2 lab=h_n}
T {matched to CHP} 680 1680 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 1600 2 1 {name=RHP
W=0.35
L=3.85
model=res_high_po
spiceprefix=X
mult=1}
N 1300 1570 1300 1540 {lab=VB_LOIN}
C {devices/lab_pin.sym} 1300 1540 0 1 {name=l_rhp_1 lab=VB_LOIN}
N 1300 1630 1300 1660 {lab=h_p}
C {devices/lab_pin.sym} 1300 1660 0 1 {name=l_rhp_2 lab=h_p}
N 1280 1600 1250 1600 {lab=VSS}
C {devices/lab_pin.sym} 1250 1600 0 0 {name=l_rhp_b lab=VSS}
T {5 kohm bias feed, RC with CHP under 3 ns} 1180 1680 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 1600 2 1 {name=RHN
W=0.35
L=3.85
model=res_high_po
spiceprefix=X
mult=1}
N 1800 1570 1800 1540 {lab=VB_LOIN}
C {devices/lab_pin.sym} 1800 1540 0 1 {name=l_rhn_1 lab=VB_LOIN}
N 1800 1630 1800 1660 {lab=h_n}
C {devices/lab_pin.sym} 1800 1660 0 1 {name=l_rhn_2 lab=h_n}
N 1780 1600 1750 1600 {lab=VSS}
C {devices/lab_pin.sym} 1750 1600 0 0 {name=l_rhn_b lab=VSS}
T {matched to RHP} 1680 1680 0 0 0.2 0.2 {}

