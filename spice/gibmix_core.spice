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

.ends gibmix_core
