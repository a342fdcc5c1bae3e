Gibmix I/Q gain compression of each channel, -20 dBm against -40 dBm
.include $ROOT/spice/gibmix_iq_core.spice

.param prf=-40 flo=2.45e9 fif=10e6
.param vavail={sqrt(0.4*10**(prf/10))/2}

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* RF from a DC-blocked 50 ohm source
Vrf rf_s 0 sin(0 {2*vavail} {flo+fif})
Rrf rf_s rf_b 50
Cblk rf_b rf 100p

* LO2 at 0 dBm into 100 ohm, ideal balun
Vlop lo2_ps 0 sin(0 0.4472 {2*flo})
Vlon lo2_ns 0 sin(0 -0.4472 {2*flo})
Rlop lo2_ps lo2p 50
Rlon lo2_ns lo2n 50

Xdut vdd 0 vdd_bb rf lo2p lo2n iref en en bbip bbin bbqp bbqn gibmix_iq_core
Cbip bbip 0 2p
Cbin bbin 0 2p
Cbqp bbqp 0 2p
Cbqn bbqn 0 2p

* divider start-up, the stand-in for device noise: the operating point leaves
* the latches balanced and transient devices are silent, so one seeded pulse
* into a latch output starts the divider as noise does in silicon. .noise at
* the balanced point gives 0.43 mV rms at divip from 100 MHz to 20 GHz, which
* is 84 aC on its 195 fF, so the 100 ps pulse has a sigma of 0.84 uA
.param ksigma=0.84u
.param kick={agauss(0, ksigma, 1)}
Ikick 0 xdut.divip pwl(0 0 5p {kick} 100p {kick} 105p 0)

.save v(bbip) v(bbin) v(bbqp) v(bbqn)
* the 10 ps maximum step of iq_conversion
.tran 10p 130n 0 10p

.control

* small signal, IF amplitude of each channel over one 10 MHz period
run
let vdi = v(bbip)-v(bbin)
let vdq = v(bbqp)-v(bbqn)
let vci = vdi*cos(2*pi*10e6*time)
let vsi = vdi*sin(2*pi*10e6*time)
let vcq = vdq*cos(2*pi*10e6*time)
let vsq = vdq*sin(2*pi*10e6*time)
meas tran ici integ vci from=30n to=130n
meas tran isi integ vsi from=30n to=130n
meas tran icq integ vcq from=30n to=130n
meas tran isq integ vsq from=30n to=130n
let small_i = 20*log10(2*sqrt(ici^2+isi^2)/100n/(sqrt(0.4e-4)/2))
let small_q = 20*log10(2*sqrt(icq^2+isq^2)/100n/(sqrt(0.4e-4)/2))
set small_i_db = $&small_i
set small_q_db = $&small_q

* large signal, the divider kicked again at time zero
alterparam prf=-20
reset
run
let vdi = v(bbip)-v(bbin)
let vdq = v(bbqp)-v(bbqn)
let vci = vdi*cos(2*pi*10e6*time)
let vsi = vdi*sin(2*pi*10e6*time)
let vcq = vdq*cos(2*pi*10e6*time)
let vsq = vdq*sin(2*pi*10e6*time)
meas tran icil integ vci from=30n to=130n
meas tran isil integ vsi from=30n to=130n
meas tran icql integ vcq from=30n to=130n
meas tran isql integ vsq from=30n to=130n
let large_i = 20*log10(2*sqrt(icil^2+isil^2)/100n/(sqrt(0.4e-2)/2))
let large_q = 20*log10(2*sqrt(icql^2+isql^2)/100n/(sqrt(0.4e-2)/2))

* the channel farther from zero
let delta_i = large_i-$small_i_db
let delta_q = large_q-$small_q_db
let delta = delta_i
if abs(delta_q) > abs(delta_i)
  let delta = delta_q
end
echo "gain_i_small_db = $small_i_db"
echo "gain_q_small_db = $small_q_db"
echo "gain_i_large_db = $&large_i"
echo "gain_q_large_db = $&large_q"
echo "delta_db = $&delta"
.endc
.end
