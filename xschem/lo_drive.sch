v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loads and input pair} 180 -640 0 0 0.4 0.4 {}
T {dummy pair and tail} 180 -290 0 0 0.4 0.4 {}
T {coupling to the quad gates} 180 60 0 0 0.4 0.4 {}
T {enable inverter} 180 410 0 0 0.4 0.4 {}
T {estimated wire capacitance} 180 760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -850 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -770 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -240 -730 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -690 0 0 {name=p5 lab=LOP}
C {devices/opin.sym} -300 -650 0 0 {name=p6 lab=LON}
C {devices/ipin.sym} -240 -610 0 0 {name=p7 lab=EN_LO}
C {devices/ipin.sym} -240 -570 0 0 {name=p8 lab=VB_LO}
C {devices/ipin.sym} -240 -530 0 0 {name=p9 lab=VB_QUAD}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 550 0 0 {name=CSL model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
N 1800 520 1800 490 {lab=lo_slow}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l_csl_1 lab=lo_slow}
N 1800 580 1800 610 {lab=VSS}
C {devices/lab_pin.sym} 1800 610 0 1 {name=l_csl_2 lab=VSS}
T {0.4 pF, sets the hand-over time with RSL} 1680 630 0 0 0.2 0.2 {}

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

C {sky130_fd_pr/res_high_po.sym} 300 -500 2 1 {name=RLP
W=2.85
L=0.68
model=res_high_po
spiceprefix=X
mult=1}
N 300 -530 300 -560 {lab=VDD}
C {devices/lab_pin.sym} 300 -560 0 1 {name=l_rlp_1 lab=VDD}
N 300 -470 300 -440 {lab=c_p}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l_rlp_2 lab=c_p}
N 280 -500 250 -500 {lab=VSS}
C {devices/lab_pin.sym} 250 -500 0 0 {name=l_rlp_b lab=VSS}
T {227 ohm, 0.8 V full swing with a 3.5 mA tail} 180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 -500 2 1 {name=RLN
W=2.85
L=0.68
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
N 1280 -500 1250 -500 {lab=pre_p}
C {devices/lab_pin.sym} 1250 -500 0 0 {name=l_mi1_g lab=pre_p}
N 1320 -470 1320 -440 {lab=tail_i}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l_mi1_s lab=tail_i}
N 1320 -500 1350 -500 {lab=VSS}
C {devices/lab_pin.sym} 1350 -500 0 1 {name=l_mi1_b lab=VSS}
T {1.75 mA each at balance, gates DC-coupled to the pre-stage, which switches them fully} 1180 -420 0 0 0.2 0.2 {}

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
N 1780 -500 1750 -500 {lab=pre_n}
C {devices/lab_pin.sym} 1750 -500 0 0 {name=l_mi2_g lab=pre_n}
N 1820 -470 1820 -440 {lab=tail_i}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l_mi2_s lab=tail_i}
N 1820 -500 1850 -500 {lab=VSS}
C {devices/lab_pin.sym} 1850 -500 0 1 {name=l_mi2_b lab=VSS}
T {matched to MI1} 1680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MD1
L=0.15
W=13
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
N 320 -180 320 -210 {lab=c_p}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l_md1_d lab=c_p}
N 280 -150 250 -150 {lab=lo_slow}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l_md1_g lab=lo_slow}
N 320 -120 320 -90 {lab=tail}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l_md1_s lab=tail}
N 320 -150 350 -150 {lab=VSS}
C {devices/lab_pin.sym} 350 -150 0 1 {name=l_md1_b lab=VSS}
T {takes the tail while EN_LO is low, 13 um so the tail node sits where the input pair holds it from the pre-stage common mode and MT moves under 1% at every corner} 180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MD2
L=0.15
W=13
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
W=250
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
T {3.5 mA tail, held under the 28 mA supply limit, L 0.5 so the current moves under 2% when EN_LO steers it} 1180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MS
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
model=nfet_01v8
spiceprefix=X
}
N 1820 -180 1820 -210 {lab=tail_i}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l_ms_d lab=tail_i}
N 1780 -150 1750 -150 {lab=lo_on}
C {devices/lab_pin.sym} 1750 -150 0 0 {name=l_ms_g lab=lo_on}
N 1820 -120 1820 -90 {lab=tail}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l_ms_s lab=tail}
N 1820 -150 1850 -150 {lab=VSS}
C {devices/lab_pin.sym} 1850 -150 0 1 {name=l_ms_b lab=VSS}
T {opens the input pair's source while EN_LO is low, since its gates sit only 0.34 V below the dummy gates, 120 um for under 80 mV at 4 mA} 1680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2300 -150 2 1 {name=RSN
W=0.35
L=7.25
model=res_high_po
spiceprefix=X
mult=1}
N 2300 -180 2300 -210 {lab=EN_LO}
C {devices/lab_pin.sym} 2300 -210 0 1 {name=l_rsn_1 lab=EN_LO}
N 2300 -120 2300 -90 {lab=lo_on}
C {devices/lab_pin.sym} 2300 -90 0 1 {name=l_rsn_2 lab=lo_on}
N 2280 -150 2250 -150 {lab=VSS}
C {devices/lab_pin.sym} 2250 -150 0 0 {name=l_rsn_b lab=VSS}
T {9 kohm with the MS gate, about 2 ns, so the switch closes before the dummy pair lets go and the EN_LO edge does not kick VB_LO} 2180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CQP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 300 170 300 140 {lab=c_p}
C {devices/lab_pin.sym} 300 140 0 1 {name=l_cqp_1 lab=c_p}
N 300 230 300 260 {lab=LOP}
C {devices/lab_pin.sym} 300 260 0 1 {name=l_cqp_2 lab=LOP}
T {1 pF couples the LO to the quad gates, sets no DC level there} 180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CQN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 800 170 800 140 {lab=c_n}
C {devices/lab_pin.sym} 800 140 0 1 {name=l_cqn_1 lab=c_n}
N 800 230 800 260 {lab=LON}
C {devices/lab_pin.sym} 800 260 0 1 {name=l_cqn_2 lab=LON}
T {matched to CQP} 680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 200 2 1 {name=RQP
W=0.35
L=1.35
model=res_high_po
spiceprefix=X
mult=1}
N 1300 170 1300 140 {lab=VB_QUAD}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l_rqp_1 lab=VB_QUAD}
N 1300 230 1300 260 {lab=LOP}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l_rqp_2 lab=LOP}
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
N 1800 230 1800 260 {lab=LON}
C {devices/lab_pin.sym} 1800 260 0 1 {name=l_rqn_2 lab=LON}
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

C {devices/capa.sym} 300 900 0 0 {name=CW_CP
m=1
value=30f}
N 300 870 300 840 {lab=c_p}
C {devices/lab_pin.sym} 300 840 0 1 {name=l_cw_cp_1 lab=c_p}
N 300 930 300 960 {lab=VSS}
C {devices/lab_pin.sym} 300 960 0 1 {name=l_cw_cp_2 lab=VSS}
T {load to the drains and CQP} 180 980 0 0 0.2 0.2 {}

C {devices/capa.sym} 800 900 0 0 {name=CW_CN
m=1
value=30f}
N 800 870 800 840 {lab=c_n}
C {devices/lab_pin.sym} 800 840 0 1 {name=l_cw_cn_1 lab=c_n}
N 800 930 800 960 {lab=VSS}
C {devices/lab_pin.sym} 800 960 0 1 {name=l_cw_cn_2 lab=VSS}
T {matched to CW_CP} 680 980 0 0 0.2 0.2 {}

C {devices/capa.sym} 1300 900 0 0 {name=CW_OP
m=1
value=20f}
N 1300 870 1300 840 {lab=LOP}
C {devices/lab_pin.sym} 1300 840 0 1 {name=l_cw_op_1 lab=LOP}
N 1300 930 1300 960 {lab=VSS}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l_cw_op_2 lab=VSS}
T {CQP plate to the exit and RQP} 1180 980 0 0 0.2 0.2 {}

C {devices/capa.sym} 1800 900 0 0 {name=CW_ON
m=1
value=20f}
N 1800 870 1800 840 {lab=LON}
C {devices/lab_pin.sym} 1800 840 0 1 {name=l_cw_on_1 lab=LON}
N 1800 930 1800 960 {lab=VSS}
C {devices/lab_pin.sym} 1800 960 0 1 {name=l_cw_on_2 lab=VSS}
T {matched to CW_OP} 1680 980 0 0 0.2 0.2 {}

C {devices/capa.sym} 2300 900 0 0 {name=CW_IP
m=1
value=10f}
N 2300 870 2300 840 {lab=INP}
C {devices/lab_pin.sym} 2300 840 0 1 {name=l_cw_ip_1 lab=INP}
N 2300 930 2300 960 {lab=VSS}
C {devices/lab_pin.sym} 2300 960 0 1 {name=l_cw_ip_2 lab=VSS}
T {gate comb of MP1 and its feed} 2180 980 0 0 0.2 0.2 {}

C {devices/capa.sym} 2800 900 0 0 {name=CW_IN
m=1
value=10f}
N 2800 870 2800 840 {lab=INN}
C {devices/lab_pin.sym} 2800 840 0 1 {name=l_cw_in_1 lab=INN}
N 2800 930 2800 960 {lab=VSS}
C {devices/lab_pin.sym} 2800 960 0 1 {name=l_cw_in_2 lab=VSS}
T {matched to CW_IP} 2680 980 0 0 0.2 0.2 {}

T {limiting pre-stage} 180 1110 0 0 0.4 0.4 {}

C {sky130_fd_pr/res_high_po.sym} 300 1250 2 1 {name=RPP
W=2.85
L=3
model=res_high_po
spiceprefix=X
mult=1}
N 300 1220 300 1190 {lab=VDD}
C {devices/lab_pin.sym} 300 1190 0 1 {name=l_rpp_1 lab=VDD}
N 300 1280 300 1310 {lab=pre_p}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l_rpp_2 lab=pre_p}
N 280 1250 250 1250 {lab=VSS}
C {devices/lab_pin.sym} 250 1250 0 0 {name=l_rpp_b lab=VSS}
T {485 ohm, 0.68 V full swing at 1.4 mA, switches MI1 and MI2 fully from a 0.25 V latch swing at ss_hot} 180 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 1250 2 1 {name=RPN
W=2.85
L=3
model=res_high_po
spiceprefix=X
mult=1}
N 800 1220 800 1190 {lab=VDD}
C {devices/lab_pin.sym} 800 1190 0 1 {name=l_rpn_1 lab=VDD}
N 800 1280 800 1310 {lab=pre_n}
C {devices/lab_pin.sym} 800 1310 0 1 {name=l_rpn_2 lab=pre_n}
N 780 1250 750 1250 {lab=VSS}
C {devices/lab_pin.sym} 750 1250 0 0 {name=l_rpn_b lab=VSS}
T {matched to RPP} 680 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 1250 0 0 {name=MP1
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
N 1320 1220 1320 1190 {lab=pre_n}
C {devices/lab_pin.sym} 1320 1190 0 1 {name=l_mp1_d lab=pre_n}
N 1280 1250 1250 1250 {lab=INP}
C {devices/lab_pin.sym} 1250 1250 0 0 {name=l_mp1_g lab=INP}
N 1320 1280 1320 1310 {lab=tail_p}
C {devices/lab_pin.sym} 1320 1310 0 1 {name=l_mp1_s lab=tail_p}
N 1320 1250 1350 1250 {lab=VSS}
C {devices/lab_pin.sym} 1350 1250 0 1 {name=l_mp1_b lab=VSS}
T {20 um, a third of the MI1 gate width on the latch, which then swings 20% more at ss_hot} 1180 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MP2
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
N 1820 1220 1820 1190 {lab=pre_p}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l_mp2_d lab=pre_p}
N 1780 1250 1750 1250 {lab=INN}
C {devices/lab_pin.sym} 1750 1250 0 0 {name=l_mp2_g lab=INN}
N 1820 1280 1820 1310 {lab=tail_p}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l_mp2_s lab=tail_p}
N 1820 1250 1850 1250 {lab=VSS}
C {devices/lab_pin.sym} 1850 1250 0 1 {name=l_mp2_b lab=VSS}
T {matched to MP1} 1680 1330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 1250 0 0 {name=MTP
L=0.5
W=105
nf=7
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
N 2320 1220 2320 1190 {lab=tail_p}
C {devices/lab_pin.sym} 2320 1190 0 1 {name=l_mtp_d lab=tail_p}
N 2280 1250 2250 1250 {lab=VB_LO}
C {devices/lab_pin.sym} 2250 1250 0 0 {name=l_mtp_g lab=VB_LO}
N 2320 1280 2320 1310 {lab=VSS}
C {devices/lab_pin.sym} 2320 1310 0 1 {name=l_mtp_s lab=VSS}
N 2320 1250 2350 1250 {lab=VSS}
C {devices/lab_pin.sym} 2350 1250 0 1 {name=l_mtp_b lab=VSS}
T {1.4 mA tail, 14 times the VB_LO diode, off with PD} 2180 1330 0 0 0.2 0.2 {}

C {devices/capa.sym} 3300 900 0 0 {name=CW_PP
m=1
value=10f}
N 3300 870 3300 840 {lab=pre_p}
C {devices/lab_pin.sym} 3300 840 0 1 {name=l_cw_pp_1 lab=pre_p}
N 3300 930 3300 960 {lab=VSS}
C {devices/lab_pin.sym} 3300 960 0 1 {name=l_cw_pp_2 lab=VSS}
T {pre-stage drains to the MI1 gate comb} 3180 980 0 0 0.2 0.2 {}

C {devices/capa.sym} 3800 900 0 0 {name=CW_PN
m=1
value=10f}
N 3800 870 3800 840 {lab=pre_n}
C {devices/lab_pin.sym} 3800 840 0 1 {name=l_cw_pn_1 lab=pre_n}
N 3800 930 3800 960 {lab=VSS}
C {devices/lab_pin.sym} 3800 960 0 1 {name=l_cw_pn_2 lab=VSS}
T {matched to CW_PP} 3680 980 0 0 0.2 0.2 {}
