Gibmix I/Q input match from 2.3 to 2.5 GHz
.include $ROOT/spice/gibmix_iq_core.spice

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

* LO2 pins on the LO2 source impedance
Rlop lo2p 0 50
Rlon lo2n 0 50

Xdut vdd 0 vdd_bb rf lo2p lo2n iref en en bbip bbin bbqp bbqn gibmix_iq_core
Cbip bbip 0 2p
Cbin bbin 0 2p
Cbqp bbqp 0 2p
Cbqn bbqn 0 2p

.control
ac lin 41 2.3e9 2.5e9

* with a 1 V source behind 50 ohm, S11 is 2 v(rf) - 1
let s11 = db(2*v(rf)-1)
let gate = mag(v(xdut.xrf.g_cg)/v(rf))
meas ac s11_db max s11
meas ac cg_gate_ratio max gate
.endc
.end
