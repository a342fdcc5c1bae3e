Gibmix I/Q power-down supply current, clock and LO2 running
.include $ROOT/spice/gibmix_iq.spice

.param flo=2.45e9
.param tclk=31.25n

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u

* 32 MHz clock, PD held high
Vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 15.12n {tclk})
Rclk clk_s clk 50
Vpd pd_s 0 {vdd}
Rpd pd_s pd 50

* RF port terminated
Rrf rf_b 0 50
Cblk rf_b rf 100p

* LO2 at 0 dBm into 100 ohm, ideal balun
Vlop lo2_ps 0 sin(0 0.4472 {2*flo})
Vlon lo2_ns 0 sin(0 -0.4472 {2*flo})
Rlop lo2_ps lo2p 50
Rlon lo2_ns lo2n 50

Xdut vdd 0 vdd_bb rf lo2p lo2n iref clk pd ready bbip bbin bbqp bbqn gibmix_iq
Cbip bbip 0 2p
Cbin bbin 0 2p
Cbqp bbqp 0 2p
Cbqn bbqn 0 2p

.save i(vdd) i(vbb)
.tran 10p 63n 0 10p

.control
run

* mean over the second clock period, after the logic has settled from the
* operating point
let isupply = -1e6*(i(vdd)+i(vbb))
meas tran idd_ua avg isupply from=31.25n to=62.5n
.endc
.end
