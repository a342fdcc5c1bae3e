Gibmix I/Q divider range and quadrature at the quad gates
.include $ROOT/spice/gibmix_iq_core.spice

.param f2=4.6e9 plo2=-6
.param vlo2={0.4472*10**(plo2/20)}

* device noise stand-in: .noise at the balanced point gives 0.43 mV rms at
* divip from 100 MHz to 20 GHz, which is 84 aC on its 195 fF, so the 100 ps
* pulse has a sigma of 0.84 uA and its sign only sets which of I and -I wins
.param kick={agauss(0, 0.84u, 1)}

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* RF input terminated through its DC block
Rrf rf_b 0 50
Cblk rf_b rf 100p

* LO2 from a 100 ohm differential source, ideal balun
Vlop lo2_ps 0 sin(0 {vlo2} {f2})
Vlon lo2_ns 0 sin(0 {-vlo2} {f2})
Rlop lo2_ps lo2p 50
Rlon lo2_ns lo2n 50

Xdut vdd 0 vdd_bb rf lo2p lo2n iref en en bbip bbin bbqp bbqn gibmix_iq_core
Cbip bbip 0 2p
Cbin bbin 0 2p
Cbqp bbqp 0 2p
Cbqn bbqn 0 2p

Ikick 0 xdut.divip pwl(0 0 5p {kick} 100p {kick} 105p 0)

.save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(xdut.divip) v(xdut.divin)

.control

* the divider starts within 2.2 ns at every corner, so each window opens at
* 3 ns once the swing there has reached 90% of its final value

* 4.6 GHz at -6 dBm, 20 output periods
tran 5p 12.3n 0 5p
let vi = v(xdut.loip)-v(xdut.loin)
let vd = v(xdut.divip)-v(xdut.divin)
meas tran early pp vd from=2.5n to=3n
meas tran late pp vd from=11.3n to=12.3n
meas tran ta when vi=0 rise=1 td=3n
meas tran tb when vi=0 rise=21 td=3n
let err = 100*((tb-ta)/20*4.6e9/2-1)
let ratio = early/late
set err_low = $&err
set settled_low = $&ratio

* 5.0 GHz at -6 dBm
alterparam f2=5e9
reset
tran 5p 11.7n 0 5p
let vi = v(xdut.loip)-v(xdut.loin)
let vd = v(xdut.divip)-v(xdut.divin)
meas tran early pp vd from=2.5n to=3n
meas tran late pp vd from=10.7n to=11.7n
meas tran ta when vi=0 rise=1 td=3n
meas tran tb when vi=0 rise=21 td=3n
let err_high = 100*((tb-ta)/20*5e9/2-1)
let settled = early/late
let err_low = $err_low
if $settled_low < settled
  let settled = $settled_low
end

if settled < 0.9
  echo "divider not settled at 3 ns: swing ratio $&settled"
else
  let err = err_low
  if abs(err_high) > abs(err_low)
    let err = err_high
  end
  echo "period_error_pct = $&err"
end

* 4.9 GHz at 0 dBm: Q lag from eight rising and eight falling crossings,
* each against the next Q crossing of the same sense
alterparam f2=4.9e9
alterparam plo2=0
reset
tran 5p 8n 0 5p
let vi = v(xdut.loip)-v(xdut.loin)
let vq = v(xdut.loqp)-v(xdut.loqn)
let vd = v(xdut.divip)-v(xdut.divin)
meas tran early pp vd from=3.5n to=4n
meas tran late pp vd from=7n to=8n
meas tran vmax max vd from=4n to=8n
meas tran vmin min vd from=4n to=8n
let lag = 0
let k = 1
while k <= 8
  meas tran ti when vi=0 rise=$&k td=4n
  meas tran tq when vq=0 rise=1 td=$&ti
  let lag = lag+tq-ti
  meas tran ti when vi=0 fall=$&k td=4n
  meas tran tq when vq=0 fall=1 td=$&ti
  let lag = lag+tq-ti
  let k = k+1
end
let quad = lag/16*4.9e9/2*360-90
let swing = (vmax-vmin)/2
let settled = early/late
if settled < 0.9
  echo "divider not settled at 4 ns: swing ratio $&settled"
else
  echo "quadrature_error_deg = $&quad"
  echo "lo_swing_v = $&swing"
end
.endc
.end
