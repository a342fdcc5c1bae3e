* iqcore: the balun driving two Gilbert cores on their own loads
* the leaves are drawn and extracted alone, and the wires between them are not
* drawn yet, so each carries an estimate: its length from the placement that
* mirrors the two cores about the RF feed, and its layer's area and edge
* capacitance to the substrate from Magic's sky130A extraction rules

.subckt iqcore VDD VSS RF LOIP LOIN LOQP LOQN OUTIP OUTIN OUTQP OUTQN VB_CG VB_CS VB_RF
Xbalun VDD VSS RF rfp rfn VB_CG VB_CS VB_RF d_cg d_cs g_cg balun

Xgi rfp rfn LOIP LOIN OUTIP OUTIN VSS xip xin gilbert
Xli VDD VSS OUTIP OUTIN loads

Xgq rfp rfn LOQP LOQN OUTQP OUTQN VSS xqp xqn gilbert
Xlq VDD VSS OUTQP OUTQN loads

* wires
Cw_rfp rfp VSS 11.3f   $ 2 x 60 um metal3 1 um, 0.094 fF/um, balun to both RF pairs
Cw_rfn rfn VSS 11.3f   $ 2 x 60 um metal3 1 um, 0.094 fF/um
Cw_loip LOIP VSS 2.8f  $ 30 um metal3 1 um, 0.094 fF/um, from the lo_drive exit
Cw_loin LOIN VSS 2.8f  $ 30 um metal3 1 um, 0.094 fF/um
Cw_loqp LOQP VSS 2.8f  $ 30 um metal3 1 um, 0.094 fF/um
Cw_loqn LOQN VSS 2.8f  $ 30 um metal3 1 um, 0.094 fF/um
Cw_outip OUTIP VSS 1.0f $ 12 um metal4 1 um, 0.082 fF/um, gilbert to its loads
Cw_outin OUTIN VSS 1.0f $ 12 um metal4 1 um, 0.082 fF/um
Cw_outqp OUTQP VSS 1.0f $ 12 um metal4 1 um, 0.082 fF/um
Cw_outqn OUTQN VSS 1.0f $ 12 um metal4 1 um, 0.082 fF/um
.ends iqcore
