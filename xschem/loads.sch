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

C {sky130_fd_pr/res_high_po.sym} 300 0 2 1 {name=RP1
W=2.85
L=4.66
model=res_high_po
spiceprefix=X
mult=1}
N 300 -30 300 -60 {lab=VDD}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l_rp1_1 lab=VDD}
N 300 30 300 60 {lab=OUTP}
C {devices/lab_pin.sym} 300 60 0 1 {name=l_rp1_2 lab=OUTP}
N 280 0 250 0 {lab=VSS}
C {devices/lab_pin.sym} 250 0 0 0 {name=l_rp1_b lab=VSS}
T {two 674 ohm units in parallel, 337 ohm, 0.34 V drop at 1 mA} 180 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 700 0 2 1 {name=RP2
W=2.85
L=4.66
model=res_high_po
spiceprefix=X
mult=1}
N 700 -30 700 -60 {lab=VDD}
C {devices/lab_pin.sym} 700 -60 0 1 {name=l_rp2_1 lab=VDD}
N 700 30 700 60 {lab=OUTP}
C {devices/lab_pin.sym} 700 60 0 1 {name=l_rp2_2 lab=OUTP}
N 680 0 650 0 {lab=VSS}
C {devices/lab_pin.sym} 650 0 0 0 {name=l_rp2_b lab=VSS}
T {26 um2 a load, 2 mV sigma of offset} 580 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1100 0 2 1 {name=RN1
W=2.85
L=4.66
model=res_high_po
spiceprefix=X
mult=1}
N 1100 -30 1100 -60 {lab=VDD}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l_rn1_1 lab=VDD}
N 1100 30 1100 60 {lab=OUTN}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l_rn1_2 lab=OUTN}
N 1080 0 1050 0 {lab=VSS}
C {devices/lab_pin.sym} 1050 0 0 0 {name=l_rn1_b lab=VSS}
T {matched to RP1} 980 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1500 0 2 1 {name=RN2
W=2.85
L=4.66
model=res_high_po
spiceprefix=X
mult=1}
N 1500 -30 1500 -60 {lab=VDD}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l_rn2_1 lab=VDD}
N 1500 30 1500 60 {lab=OUTN}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l_rn2_2 lab=OUTN}
N 1480 0 1450 0 {lab=VSS}
C {devices/lab_pin.sym} 1450 0 0 0 {name=l_rn2_b lab=VSS}
T {matched to RP2} 1380 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1900 0 2 1 {name=RD1
W=2.85
L=4.66
model=res_high_po
spiceprefix=X
mult=1}
N 1900 -30 1900 -60 {lab=VSS}
C {devices/lab_pin.sym} 1900 -60 0 1 {name=l_rd1_1 lab=VSS}
N 1900 30 1900 60 {lab=VSS}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l_rd1_2 lab=VSS}
N 1880 0 1850 0 {lab=VSS}
C {devices/lab_pin.sym} 1850 0 0 0 {name=l_rd1_b lab=VSS}
T {dummy at each end of the row RD1 RP1 RN1 RN2 RP2 RD2} 1780 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2300 0 2 1 {name=RD2
W=2.85
L=4.66
model=res_high_po
spiceprefix=X
mult=1}
N 2300 -30 2300 -60 {lab=VSS}
C {devices/lab_pin.sym} 2300 -60 0 1 {name=l_rd2_1 lab=VSS}
N 2300 30 2300 60 {lab=VSS}
C {devices/lab_pin.sym} 2300 60 0 1 {name=l_rd2_2 lab=VSS}
N 2280 0 2250 0 {lab=VSS}
C {devices/lab_pin.sym} 2250 0 0 0 {name=l_rd2_b lab=VSS}
T {dummy at each end of the row} 2180 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 350 0 0 {name=CP1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 300 320 300 290 {lab=OUTP}
C {devices/lab_pin.sym} 300 290 0 1 {name=l_cp1_1 lab=OUTP}
N 300 380 300 410 {lab=VSS}
C {devices/lab_pin.sym} 300 410 0 1 {name=l_cp1_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 350 0 0 {name=CP2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 400 320 400 290 {lab=OUTP}
C {devices/lab_pin.sym} 400 290 0 1 {name=l_cp2_1 lab=OUTP}
N 400 380 400 410 {lab=VSS}
C {devices/lab_pin.sym} 400 410 0 1 {name=l_cp2_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 350 0 0 {name=CP3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 500 320 500 290 {lab=OUTP}
C {devices/lab_pin.sym} 500 290 0 1 {name=l_cp3_1 lab=OUTP}
N 500 380 500 410 {lab=VSS}
C {devices/lab_pin.sym} 500 410 0 1 {name=l_cp3_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=CP4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 600 320 600 290 {lab=OUTP}
C {devices/lab_pin.sym} 600 290 0 1 {name=l_cp4_1 lab=OUTP}
N 600 380 600 410 {lab=VSS}
C {devices/lab_pin.sym} 600 410 0 1 {name=l_cp4_2 lab=VSS}
T {2 pF as four 15.5 um units with 337 ohm puts the baseband pole near 230 MHz and filters the LO} 180 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 350 0 0 {name=CN1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 800 320 800 290 {lab=OUTN}
C {devices/lab_pin.sym} 800 290 0 1 {name=l_cn1_1 lab=OUTN}
N 800 380 800 410 {lab=VSS}
C {devices/lab_pin.sym} 800 410 0 1 {name=l_cn1_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 350 0 0 {name=CN2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 900 320 900 290 {lab=OUTN}
C {devices/lab_pin.sym} 900 290 0 1 {name=l_cn2_1 lab=OUTN}
N 900 380 900 410 {lab=VSS}
C {devices/lab_pin.sym} 900 410 0 1 {name=l_cn2_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 350 0 0 {name=CN3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 1000 320 1000 290 {lab=OUTN}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l_cn3_1 lab=OUTN}
N 1000 380 1000 410 {lab=VSS}
C {devices/lab_pin.sym} 1000 410 0 1 {name=l_cn3_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 350 0 0 {name=CN4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 1100 320 1100 290 {lab=OUTN}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l_cn4_1 lab=OUTN}
N 1100 380 1100 410 {lab=VSS}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l_cn4_2 lab=VSS}
T {matched to CP} 680 430 0 0 0.2 0.2 {}
