Gibmix baseband offset, LO on and RF_IN on 50 ohm
.include $ROOT/spice/gibmix_core.spice

.param flo=2.45e9

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* RF port terminated, no tone
Rrf rf_b 0 50
Cblk rf_b rf 100p

* LO at 0 dBm into 100 ohm, ideal balun
Vlop lo_ps 0 sin(0 0.4472 {flo})
Vlon lo_ns 0 sin(0 -0.4472 {flo})
Rlop lo_ps lop 50
Rlon lo_ns lon 50

Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
Cbbp bbp 0 2p
Cbbn bbn 0 2p

.save v(bbp) v(bbn)
.tran 10p 40n 0 10p

.control
run

* mean over 49 whole LO periods
let vd = 1000*(v(bbp)-v(bbn))
meas tran offset_mv avg vd from=20n to=40n
.endc
.end
