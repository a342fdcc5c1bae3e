Gibmix I/Q conversion gain, image rejection and offsets, -40 dBm RF 10 MHz above the LO
.include $ROOT/spice/gibmix_iq_core.spice

.param prf=-40 flo=2.45e9 fif=10e6 ton=20.5n
.param vavail={sqrt(0.4*10**(prf/10))/2}

* .noise at the balanced point gives 0.43 mV rms at divip from 100 MHz to
* 20 GHz, which is 84 aC on its 195 fF, so the 100 ps pulse has a sigma of 0.84 uA
.param ksigma=0.84u
.param kick={agauss(0, ksigma, 1)}

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* RF from a DC-blocked 50 ohm source, on from ton after the offset window
Vrf rf_s 0 sin(0 {2*vavail} {flo+fif} {ton})
Rrf rf_s rf_b 50
Cblk rf_b rf 100p

* LO2 at 0 dBm into 100 ohm, ideal balun
Vlop lo_ps 0 sin(0 0.4472 {2*flo})
Vlon lo_ns 0 sin(0 -0.4472 {2*flo})
Rlop lo_ps lo2p 50
Rlon lo_ns lo2n 50

Xdut vdd 0 vdd_bb rf lo2p lo2n iref en en bbip bbin bbqp bbqn gibmix_iq_core
Cbbip bbip 0 2p
Cbbin bbin 0 2p
Cbbqp bbqp 0 2p
Cbbqn bbqn 0 2p

* the operating point leaves the divider's latches balanced and transient
* devices make no noise, so this seeded pulse stands in for device noise
Ikick 0 xdut.divip pwl(0 0 5p {kick} 100p {kick} 105p 0)

.save v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd) i(vbb)

* against a 5 ps maximum step, 10 ps moved each gain by 0.008 dB and the
* image rejection and offsets by nothing that the rows see, at 0.57 of the CPU
.tran 10p 130n 0 10p

.control
run

* supply current over the IF window
let isupply = -1000*(i(vdd)+i(vbb))
meas tran idd_ma avg isupply from=30n to=130n

* baseband record for iq.py, whose default windows follow ton and the stop time
let bbi = v(bbip)-v(bbin)
let bbq = v(bbqp)-v(bbqn)
set wr_singlescale
set wr_vecnames
wrdata iq.dat bbi bbq
.endc
.end
