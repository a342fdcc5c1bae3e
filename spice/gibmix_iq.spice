* gibmix_iq: the I/Q analog core and the unchanged power-up sequencer

.include $ROOT/build/seq/gibmix_seq.spice
.include $ROOT/spice/gibmix_iq_core.spice

.subckt gibmix_iq VDD VSS VDD_BB RF_IN LO2_P LO2_N IREF CLK PD READY BBI_P BBI_N BBQ_P BBQ_N
Xseq CLK PD en_bias en_lo READY VDD VSS gibmix_seq
Xcore VDD VSS VDD_BB RF_IN LO2_P LO2_N IREF en_bias en_lo BBI_P BBI_N BBQ_P BBQ_N gibmix_iq_core
.ends gibmix_iq
