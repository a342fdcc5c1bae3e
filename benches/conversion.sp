Gibmix conversion gain, -40 dBm RF 10 MHz above the LO
.include $ROOT/spice/gibmix_core.spice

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

* LO at 0 dBm into 100 ohm, ideal balun
Vlop lo_ps 0 sin(0 0.4472 {flo})
Vlon lo_ns 0 sin(0 -0.4472 {flo})
Rlop lo_ps lop 50
Rlon lo_ns lon 50

Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
Cbbp bbp 0 2p
Cbbn bbn 0 2p

.save v(bbp) v(bbn)
.tran 10p 130n 0 10p

.control

* CG current, which flows to VSS through the coil alone
op
let cg = 1000*@l.xdut.lcoil[i]
echo "cg_ma = $&cg"

run

* IF amplitude over one 10 MHz period
let vd = v(bbp)-v(bbn)
let vc = vd*cos(2*pi*10e6*time)
let vs = vd*sin(2*pi*10e6*time)
meas tran ic integ vc from=30n to=130n
meas tran is integ vs from=30n to=130n
let gain = 20*log10(2*sqrt(ic^2+is^2)/100n/(sqrt(0.4e-4)/2))
echo "gain_db = $&gain"
.endc
.end
