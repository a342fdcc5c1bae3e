Gibmix conversion gain against LO power, -40 dBm RF 10 MHz above the LO
.include $ROOT/spice/gibmix_core.spice

.param prf=-40 flo=2.45e9 fif=10e6 plo=0
.param vavail={sqrt(0.4*10**(prf/10))/2}
.param vlo={0.4472*10**(plo/20)}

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

* LO into 100 ohm, ideal balun, 0.4472 V a side at 0 dBm
Vlop lo_ps 0 sin(0 {vlo} {flo})
Vlon lo_ns 0 sin(0 {-vlo} {flo})
Rlop lo_ps lop 50
Rlon lo_ns lon 50

Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
Cbbp bbp 0 2p
Cbbn bbn 0 2p

.save v(bbp) v(bbn)
.tran 10p 130n 0 10p

.control
let lo_dbm = vector(5)*3-9
let gain_db = vector(5)*0
let index = 0
while index < 5
  let level = lo_dbm[index]
  alterparam plo = $&level
  reset
  run

  * IF amplitude over one 10 MHz period
  let vd = v(bbp)-v(bbn)
  let vc = vd*cos(2*pi*10e6*time)
  let vs = vd*sin(2*pi*10e6*time)
  meas tran ic integ vc from=30n to=130n
  meas tran is integ vs from=30n to=130n
  let const.gain_db[index] = 20*log10(2*sqrt(ic^2+is^2)/100n/(sqrt(0.4e-4)/2))
  destroy all
  let index = index + 1
end

setplot const
let gain_m9 = gain_db[0]
let gain_m6 = gain_db[1]
let gain_m3 = gain_db[2]
let gain_0 = gain_db[3]
let gain_p3 = gain_db[4]
echo "gain_lo_m9dbm_db = $&gain_m9"
echo "gain_lo_m6dbm_db = $&gain_m6"
echo "gain_lo_m3dbm_db = $&gain_m3"
echo "gain_lo_0dbm_db = $&gain_0"
echo "gain_lo_p3dbm_db = $&gain_p3"

setscale lo_dbm
set wr_singlescale
set wr_vecnames
wrdata gain_lo.dat gain_db
.endc
.end
