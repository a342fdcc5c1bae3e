v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load resistors} 180 -140 0 0 0.4 0.4 {}
T {baseband filter capacitors} 180 210 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=OUTN}

C {sky130_fd_pr/res_high_po.sym} 300 0 2 1 {name=RP
W=2.85
L=1.7
model=res_high_po
spiceprefix=X
mult=1}
N 300 -30 300 -60 {lab=VDD}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l_rp_1 lab=VDD}
N 300 30 300 60 {lab=OUTP}
C {devices/lab_pin.sym} 300 60 0 1 {name=l_rp_2 lab=OUTP}
N 280 0 250 0 {lab=VSS}
C {devices/lab_pin.sym} 250 0 0 0 {name=l_rp_b lab=VSS}
T {350 ohm, 0.35 V drop at 1 mA leaves the output common mode at 1.45 V} 180 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 0 2 1 {name=RN
W=2.85
L=1.7
model=res_high_po
spiceprefix=X
mult=1}
N 800 -30 800 -60 {lab=VDD}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l_rn_1 lab=VDD}
N 800 30 800 60 {lab=OUTN}
C {devices/lab_pin.sym} 800 60 0 1 {name=l_rn_2 lab=OUTN}
N 780 0 750 0 {lab=VSS}
C {devices/lab_pin.sym} 750 0 0 0 {name=l_rn_b lab=VSS}
T {matched to RP} 680 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 0 2 1 {name=RD1
W=2.85
L=1.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -30 1300 -60 {lab=VSS}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l_rd1_1 lab=VSS}
N 1300 30 1300 60 {lab=VSS}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l_rd1_2 lab=VSS}
N 1280 0 1250 0 {lab=VSS}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l_rd1_b lab=VSS}
T {dummy at each end of the interleaved resistor row} 1180 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 0 2 1 {name=RD2
W=2.85
L=1.7
model=res_high_po
spiceprefix=X
mult=1}
N 1800 -30 1800 -60 {lab=VSS}
C {devices/lab_pin.sym} 1800 -60 0 1 {name=l_rd2_1 lab=VSS}
N 1800 30 1800 60 {lab=VSS}
C {devices/lab_pin.sym} 1800 60 0 1 {name=l_rd2_2 lab=VSS}
N 1780 0 1750 0 {lab=VSS}
C {devices/lab_pin.sym} 1750 0 0 0 {name=l_rd2_b lab=VSS}
T {dummy at each end of the interleaved resistor row} 1680 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 350 0 0 {name=CP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 300 320 300 290 {lab=OUTP}
C {devices/lab_pin.sym} 300 290 0 1 {name=l_cp_1 lab=OUTP}
N 300 380 300 410 {lab=VSS}
C {devices/lab_pin.sym} 300 410 0 1 {name=l_cp_2 lab=VSS}
T {2 pF with 350 ohm puts the baseband pole near 220 MHz and filters the LO} 180 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 350 0 0 {name=CN model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 800 320 800 290 {lab=OUTN}
C {devices/lab_pin.sym} 800 290 0 1 {name=l_cn_1 lab=OUTN}
N 800 380 800 410 {lab=VSS}
C {devices/lab_pin.sym} 800 410 0 1 {name=l_cn_2 lab=VSS}
T {matched to CP} 680 430 0 0 0.2 0.2 {}
