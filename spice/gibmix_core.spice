* gibmix_core: the five analog blocks and the input coil

.subckt gibmix_core VDD VSS VDD_BB RF_IN LO_P LO_N IREF EN_BIAS EN_LO BB_P BB_N

* input coil
* 20 nH tunes out the balun input capacitance at 2.45 GHz. Its loss is a
* parallel resistance of 5.7 omega L (Q 5.7), so the CG source returns to VSS
* with no DC drop.
Lcoil RF_IN VSS 20n
Rcoil RF_IN VSS 1755

* signal path
Xrf VDD VSS RF_IN loqp loqn outp outn vb_cg vb_cs vb_rf rfcore
Xfollower VDD_BB VSS outp outn BB_P BB_N vb_sf follower

* LO and bias
Xlo VDD VSS LO_P LO_N loqp loqn EN_LO vb_loin vb_lo vb_quad lo_buffer
Xbias VDD VSS IREF EN_BIAS vb_cg vb_cs vb_rf vb_loin vb_lo vb_quad vb_sf bias

* wires between the blocks, estimated from the floorplan in the README: length
* from port to port, and the layer's area and edge capacitance to the substrate
* from Magic's sky130A extraction rules; twins take the longer of the two
Cw_loqp loqp VSS 1.0f   $ 11 um metal3 1 um, 0.094 fF/um
Cw_loqn loqn VSS 1.0f   $ 11 um metal3 1 um, 0.094 fF/um
Cw_outp outp VSS 3.7f   $ 45 um metal4 1 um, 0.082 fF/um
Cw_outn outn VSS 3.7f   $ 45 um metal4 1 um, 0.082 fF/um
Cw_vb_cg vb_cg VSS 0.9f $ 10 um metal2 0.5 um, 0.084 fF/um
Cw_vb_cs vb_cs VSS 0.9f $ 10 um metal2 0.5 um, 0.084 fF/um
Cw_vb_rf vb_rf VSS 0.9f $ 10 um metal2 0.5 um, 0.084 fF/um
Cw_vb_loin vb_loin VSS 19.7f $ 233 um metal2 0.5 um, 0.084 fF/um
Cw_vb_lo vb_lo VSS 19.8f     $ 235 um metal2 0.5 um, 0.084 fF/um
Cw_vb_quad vb_quad VSS 17.4f $ 207 um metal2 0.5 um, 0.084 fF/um
Cw_vb_sf vb_sf VSS 16.6f     $ 196 um metal2 0.5 um, 0.084 fF/um

.ends gibmix_core
