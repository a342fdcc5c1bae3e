* rfcore: balun, Gilbert core and loads, the drawn signal-path core
* d_cg, d_cs, g_cg, rfp, rfn, xp and xn are labelled in the layout's top
* cell, so a probe such as xdut.xrf.xp names the same net on the schematic
* and on the extraction

.subckt rfcore VDD VSS RF LOQP LOQN OUTP OUTN VB_CG VB_CS VB_RF
Xbalun VDD VSS RF rfp rfn VB_CG VB_CS VB_RF d_cg d_cs g_cg balun
Xgilbert rfp rfn LOQP LOQN OUTP OUTN VSS xp xn gilbert
Xloads VDD VSS OUTP OUTN loads
.ends rfcore
