* gibmix: the analog core and its power-up sequencer

.include $ROOT/build/seq/gibmix_seq.spice
.include $ROOT/spice/gibmix_core.spice

.subckt gibmix VDD VSS VDD_BB RF_IN LO_P LO_N IREF CLK PD READY BB_P BB_N
Xseq CLK PD en_bias en_lo READY VDD VSS gibmix_seq
Xcore VDD VSS VDD_BB RF_IN LO_P LO_N IREF en_bias en_lo BB_P BB_N gibmix_core
.ends gibmix
