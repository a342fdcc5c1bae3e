* gibmix_iq_core: the I/Q analog core, its divide-by-two LO and the input coil
.include $ROOT/spice/iqcore.spice

.subckt gibmix_iq_core VDD VSS VDD_BB RF_IN LO2_P LO2_N IREF EN_BIAS EN_LO BBI_P BBI_N BBQ_P BBQ_N

* input coil, as in gibmix_core: 20 nH at Q 5.7 across the balun input
Lcoil RF_IN VSS 20n
Rcoil RF_IN VSS 1755

* signal path
Xrf VDD VSS RF_IN loip loin loqp loqn outip outin outqp outqn vb_cg vb_cs vb_rf iqcore
Xfi VDD_BB VSS outip outin BBI_P BBI_N vb_sf follower
Xfq VDD_BB VSS outqp outqn BBQ_P BBQ_N vb_sf follower

* LO: I from the master latch, Q from the slave
Xdiv VDD VSS LO2_P LO2_N divip divin divqp divqn vb_loin vb_lo lo_div2
Xdi VDD VSS divip divin loip loin EN_LO vb_lo vb_quad lo_drive
Xdq VDD VSS divqp divqn loqp loqn EN_LO vb_lo vb_quad lo_drive

* bias
Xbias VDD VSS IREF EN_BIAS vb_cg vb_cs vb_rf vb_loin vb_lo vb_quad vb_sf bias

* wires between the blocks, estimated as in gibmix_core from a floorplan with
* lo_div2 above the two lo_drive stages and the four followers beside the cores
Cw_divip divip VSS 1.9f $ 20 um metal3 1 um, 0.094 fF/um
Cw_divin divin VSS 1.9f $ 20 um metal3 1 um, 0.094 fF/um
Cw_divqp divqp VSS 1.9f $ 20 um metal3 1 um, 0.094 fF/um
Cw_divqn divqn VSS 1.9f $ 20 um metal3 1 um, 0.094 fF/um
Cw_outip outip VSS 3.7f $ 45 um metal4 1 um, 0.082 fF/um
Cw_outin outin VSS 3.7f $ 45 um metal4 1 um, 0.082 fF/um
Cw_outqp outqp VSS 3.7f $ 45 um metal4 1 um, 0.082 fF/um
Cw_outqn outqn VSS 3.7f $ 45 um metal4 1 um, 0.082 fF/um
Cw_vb_cg vb_cg VSS 0.9f $ 10 um metal2 0.5 um, 0.084 fF/um
Cw_vb_cs vb_cs VSS 0.9f $ 10 um metal2 0.5 um, 0.084 fF/um
Cw_vb_rf vb_rf VSS 0.9f $ 10 um metal2 0.5 um, 0.084 fF/um
Cw_vb_loin vb_loin VSS 21.0f $ 250 um metal2 0.5 um, 0.084 fF/um
Cw_vb_lo vb_lo VSS 29.4f     $ 350 um metal2 0.5 um, 0.084 fF/um, divider and both drivers
Cw_vb_quad vb_quad VSS 25.2f $ 300 um metal2 0.5 um, 0.084 fF/um, both drivers
Cw_vb_sf vb_sf VSS 25.2f     $ 300 um metal2 0.5 um, 0.084 fF/um, four followers
.ends gibmix_iq_core
