Gibmix input match from 2.0 to 2.9 GHz
.include $ROOT/spice/gibmix_core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* port 1 through a DC block
Vrf rf_s 0 dc 0 ac 1
Rrf rf_s rf_b 50
Cblk rf_b rf 100p

* LO pins on the LO source impedance
Rlop lop 0 50
Rlon lon 0 50

Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
Cbbp bbp 0 2p
Cbbn bbn 0 2p

.control
ac lin 91 2.0e9 2.9e9

* with a 1 V source behind 50 ohm, S11 is 2 v(rf) - 1
let s11_db = db(2*v(rf)-1)
meas ac s11_band_db max s11_db from=2.3e9 to=2.5e9
meas ac s11_upper_db max s11_db from=2.4e9 to=2.5e9
meas ac s11_best_db min s11_db

set wr_singlescale
set wr_vecnames
wrdata s11.dat s11_db
.endc
.end
