v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-gate branch} 180 -640 0 0 0.4 0.4 {}
T {common-source branch} 180 -290 0 0 0.4 0.4 {}
T {coupling to the RF pair} 180 60 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -420 0 0 {name=p3 lab=RF}
C {devices/opin.sym} -300 -380 0 0 {name=p4 lab=RFP}
C {devices/opin.sym} -300 -340 0 0 {name=p5 lab=RFN}
C {devices/ipin.sym} -240 -300 0 0 {name=p6 lab=VB_CG}
C {devices/ipin.sym} -240 -260 0 0 {name=p7 lab=VB_CS}
C {devices/ipin.sym} -240 -220 0 0 {name=p8 lab=VB_RF}
C {devices/opin.sym} -300 -180 0 0 {name=p9 lab=d_cg}
C {devices/opin.sym} -300 -140 0 0 {name=p10 lab=d_cs}
C {devices/opin.sym} -300 -100 0 0 {name=p11 lab=g_cg}
T {CG and CS drains and the CG gate are ports for the testbench probes} -400 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 -500 2 1 {name=RCG
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
N 300 -530 300 -560 {lab=VDD}
C {devices/lab_pin.sym} 300 -560 0 1 {name=l_rcg_1 lab=VDD}
N 300 -470 300 -440 {lab=d_cg}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l_rcg_2 lab=d_cg}
N 280 -500 250 -500 {lab=VSS}
C {devices/lab_pin.sym} 250 -500 0 0 {name=l_rcg_b lab=VSS}
T {100 ohm load, equal CG and CS gain for a balanced output} 180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=MCG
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
N 820 -530 820 -560 {lab=d_cg}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l_mcg_d lab=d_cg}
N 780 -500 750 -500 {lab=g_cg}
C {devices/lab_pin.sym} 750 -500 0 0 {name=l_mcg_g lab=g_cg}
N 820 -470 820 -440 {lab=RF}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l_mcg_s lab=RF}
N 820 -500 850 -500 {lab=VSS}
C {devices/lab_pin.sym} 850 -500 0 1 {name=l_mcg_b lab=VSS}
T {gm about 20 mS at 1.5 mA sets the 50 ohm match (1/(gm+gmb))} 680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 -500 2 1 {name=RISO
W=0.35
L=1
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -530 1300 -560 {lab=VB_CG}
C {devices/lab_pin.sym} 1300 -560 0 1 {name=l_riso_1 lab=VB_CG}
N 1300 -470 1300 -440 {lab=g_cg}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l_riso_2 lab=g_cg}
N 1280 -500 1250 -500 {lab=VSS}
C {devices/lab_pin.sym} 1250 -500 0 0 {name=l_riso_b lab=VSS}
T {2 kohm keeps the MIM from loading the bias line, RC under 10 ns} 1180 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -500 0 0 {name=CG1 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
N 1800 -530 1800 -560 {lab=g_cg}
C {devices/lab_pin.sym} 1800 -560 0 1 {name=l_cg1_1 lab=g_cg}
N 1800 -470 1800 -440 {lab=VSS}
C {devices/lab_pin.sym} 1800 -440 0 1 {name=l_cg1_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -500 0 0 {name=CG2 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
N 1900 -530 1900 -560 {lab=g_cg}
C {devices/lab_pin.sym} 1900 -560 0 1 {name=l_cg2_1 lab=g_cg}
N 1900 -470 1900 -440 {lab=VSS}
C {devices/lab_pin.sym} 1900 -440 0 1 {name=l_cg2_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -500 0 0 {name=CG3 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
N 2000 -530 2000 -560 {lab=g_cg}
C {devices/lab_pin.sym} 2000 -560 0 1 {name=l_cg3_1 lab=g_cg}
N 2000 -470 2000 -440 {lab=VSS}
C {devices/lab_pin.sym} 2000 -440 0 1 {name=l_cg3_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -500 0 0 {name=CG4 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
N 2100 -530 2100 -560 {lab=g_cg}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l_cg4_1 lab=g_cg}
N 2100 -470 2100 -440 {lab=VSS}
C {devices/lab_pin.sym} 2100 -440 0 1 {name=l_cg4_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -500 0 0 {name=CG5 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
N 2200 -530 2200 -560 {lab=g_cg}
C {devices/lab_pin.sym} 2200 -560 0 1 {name=l_cg5_1 lab=g_cg}
N 2200 -470 2200 -440 {lab=VSS}
C {devices/lab_pin.sym} 2200 -440 0 1 {name=l_cg5_2 lab=VSS}
T {4.2 pF as four 21 um units and one 17 um unit grounds the CG gate at RF, gate-to-input ratio under 0.05} 1680 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 -150 2 1 {name=RCS
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
N 300 -180 300 -210 {lab=VDD}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l_rcs_1 lab=VDD}
N 300 -120 300 -90 {lab=d_cs}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l_rcs_2 lab=d_cs}
N 280 -150 250 -150 {lab=VSS}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l_rcs_b lab=VSS}
T {100 ohm load, matched to RCG} 180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MCS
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
N 820 -180 820 -210 {lab=d_cs}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l_mcs_d lab=d_cs}
N 780 -150 750 -150 {lab=g_cs}
C {devices/lab_pin.sym} 750 -150 0 0 {name=l_mcs_g lab=g_cs}
N 820 -120 820 -90 {lab=VSS}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l_mcs_s lab=VSS}
N 820 -150 850 -150 {lab=VSS}
C {devices/lab_pin.sym} 850 -150 0 1 {name=l_mcs_b lab=VSS}
T {same size as CG so gm_cs matches gm+gmb of the CG device} 680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -150 0 0 {name=CCS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1300 -180 1300 -210 {lab=RF}
C {devices/lab_pin.sym} 1300 -210 0 1 {name=l_ccs_1 lab=RF}
N 1300 -120 1300 -90 {lab=g_cs}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l_ccs_2 lab=g_cs}
T {1.9 pF couples RF to the CS gate with under 0.1 dB loss} 1180 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 -150 2 1 {name=RBCS
W=0.35
L=4
model=res_high_po
spiceprefix=X
mult=1}
N 1800 -180 1800 -210 {lab=VB_CS}
C {devices/lab_pin.sym} 1800 -210 0 1 {name=l_rbcs_1 lab=VB_CS}
N 1800 -120 1800 -90 {lab=g_cs}
C {devices/lab_pin.sym} 1800 -90 0 1 {name=l_rbcs_2 lab=g_cs}
N 1780 -150 1750 -150 {lab=VSS}
C {devices/lab_pin.sym} 1750 -150 0 0 {name=l_rbcs_b lab=VSS}
T {5 kohm bias feed, RC with CCS about 10 ns} 1680 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CCP1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 300 170 300 140 {lab=d_cg}
C {devices/lab_pin.sym} 300 140 0 1 {name=l_ccp1_1 lab=d_cg}
N 300 230 300 260 {lab=RFP}
C {devices/lab_pin.sym} 300 260 0 1 {name=l_ccp1_2 lab=RFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CCP2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 400 170 400 140 {lab=d_cg}
C {devices/lab_pin.sym} 400 140 0 1 {name=l_ccp2_1 lab=d_cg}
N 400 230 400 260 {lab=RFP}
C {devices/lab_pin.sym} 400 260 0 1 {name=l_ccp2_2 lab=RFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CCP3 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 500 170 500 140 {lab=d_cg}
C {devices/lab_pin.sym} 500 140 0 1 {name=l_ccp3_1 lab=d_cg}
N 500 230 500 260 {lab=RFP}
C {devices/lab_pin.sym} 500 260 0 1 {name=l_ccp3_2 lab=RFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CCP4 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 600 170 600 140 {lab=d_cg}
C {devices/lab_pin.sym} 600 140 0 1 {name=l_ccp4_1 lab=d_cg}
N 600 230 600 260 {lab=RFP}
C {devices/lab_pin.sym} 600 260 0 1 {name=l_ccp4_2 lab=RFP}
T {3 pF as four 19 um units into the RF pair gate, about -0.5 dB divider loss} 180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CCN1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 800 170 800 140 {lab=d_cs}
C {devices/lab_pin.sym} 800 140 0 1 {name=l_ccn1_1 lab=d_cs}
N 800 230 800 260 {lab=RFN}
C {devices/lab_pin.sym} 800 260 0 1 {name=l_ccn1_2 lab=RFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CCN2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 900 170 900 140 {lab=d_cs}
C {devices/lab_pin.sym} 900 140 0 1 {name=l_ccn2_1 lab=d_cs}
N 900 230 900 260 {lab=RFN}
C {devices/lab_pin.sym} 900 260 0 1 {name=l_ccn2_2 lab=RFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CCN3 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 1000 170 1000 140 {lab=d_cs}
C {devices/lab_pin.sym} 1000 140 0 1 {name=l_ccn3_1 lab=d_cs}
N 1000 230 1000 260 {lab=RFN}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l_ccn3_2 lab=RFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CCN4 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 1100 170 1100 140 {lab=d_cs}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l_ccn4_1 lab=d_cs}
N 1100 230 1100 260 {lab=RFN}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l_ccn4_2 lab=RFN}
T {matched to CCP} 680 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 200 2 1 {name=RBP
W=0.35
L=0.85
model=res_high_po
spiceprefix=X
mult=1}
N 1300 170 1300 140 {lab=VB_RF}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l_rbp_1 lab=VB_RF}
N 1300 230 1300 260 {lab=RFP}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l_rbp_2 lab=RFP}
N 1280 200 1250 200 {lab=VSS}
C {devices/lab_pin.sym} 1250 200 0 0 {name=l_rbp_b lab=VSS}
T {2 kohm bias feed, RC about 6 ns, far above the 100 ohm source} 1180 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 200 2 1 {name=RBN
W=0.35
L=0.85
model=res_high_po
spiceprefix=X
mult=1}
N 1800 170 1800 140 {lab=VB_RF}
C {devices/lab_pin.sym} 1800 140 0 1 {name=l_rbn_1 lab=VB_RF}
N 1800 230 1800 260 {lab=RFN}
C {devices/lab_pin.sym} 1800 260 0 1 {name=l_rbn_2 lab=RFN}
N 1780 200 1750 200 {lab=VSS}
C {devices/lab_pin.sym} 1750 200 0 0 {name=l_rbn_b lab=VSS}
T {matched to RBP} 1680 280 0 0 0.2 0.2 {}
