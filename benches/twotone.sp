Gibmix two-tone IIP3, two -25 dBm tones 10 and 15 MHz above the LO
.include $ROOT/spice/gibmix_core.spice

.param prf=-25 flo=2.45e9 f1=10e6 f2=15e6
.param vavail={sqrt(0.4*10**(prf/10))/2}
.csparam tone_dbm={prf}
.csparam vavail={vavail}

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* two tones in series behind one DC-blocked 50 ohm source
Vrf1 rf_1 0 sin(0 {2*vavail} {flo+f1})
Vrf2 rf_s rf_1 sin(0 {2*vavail} {flo+f2})
Rrf rf_s rf_b 50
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
.tran 10p 230n 0 10p

.control
run

* baseband amplitudes over the 200 ns common period
let vd = v(bbp)-v(bbn)
let vc = vd*cos(2*pi*5e6*time)
let vs = vd*sin(2*pi*5e6*time)
meas tran c5 integ vc from=30n to=230n
meas tran s5 integ vs from=30n to=230n
let vc = vd*cos(2*pi*10e6*time)
let vs = vd*sin(2*pi*10e6*time)
meas tran c10 integ vc from=30n to=230n
meas tran s10 integ vs from=30n to=230n
let vc = vd*cos(2*pi*15e6*time)
let vs = vd*sin(2*pi*15e6*time)
meas tran c15 integ vc from=30n to=230n
meas tran s15 integ vs from=30n to=230n
let vc = vd*cos(2*pi*20e6*time)
let vs = vd*sin(2*pi*20e6*time)
meas tran c20 integ vc from=30n to=230n
meas tran s20 integ vs from=30n to=230n
let a5 = 2*sqrt(c5^2+s5^2)/200n
let a10 = 2*sqrt(c10^2+s10^2)/200n
let a15 = 2*sqrt(c15^2+s15^2)/200n
let a20 = 2*sqrt(c20^2+s20^2)/200n

* figures
let gain_low = 20*log10(a10/vavail)
let gain_high = 20*log10(a15/vavail)
let im3_low = 20*log10(a5/a10)
let im3_high = 20*log10(a20/a15)
let iip3_low = tone_dbm - im3_low/2
let iip3_high = tone_dbm - im3_high/2
let iip3 = iip3_low
if iip3_high < iip3_low
  let iip3 = iip3_high
end
echo "tone_dbm = $&tone_dbm"
echo "gain_low_db = $&gain_low"
echo "gain_high_db = $&gain_high"
echo "im3_low_dbc = $&im3_low"
echo "im3_high_dbc = $&im3_high"
echo "iip3_low_dbm = $&iip3_low"
echo "iip3_high_dbm = $&iip3_high"
echo "iip3_dbm = $&iip3"
echo "note: iip3_dbm is the lower of the two sides, each extrapolated at a 3:1 slope from one level of two tones at the RF input (the 10 MHz fundamental against its product at 5 MHz, and 15 MHz against 20 MHz), read from the differential baseband over one 200 ns common period after 30 ns of start-up. It leaves out mismatch, even-order products, tones farther from the LO or on its other side, and LO phase noise"
.endc
.end
