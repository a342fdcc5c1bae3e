Gibmix LO drive, LO balance and RF pair drain margin, LO at 0 and -3 dBm
.include $ROOT/spice/gibmix_core.spice

.param prf=-40 flo=2.45e9 fif=10e6
.param vavail={sqrt(0.4*10**(prf/10))/2}
.param plo=0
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

* LO into 100 ohm, ideal balun
Vlop lo_ps 0 sin(0 {vlo} {flo})
Vlon lo_ns 0 sin(0 {-vlo} {flo})
Rlop lo_ps lop 50
Rlon lo_ns lon 50

Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
Cbbp bbp 0 2p
Cbbn bbn 0 2p

* copies of the RF pair devices at the same gate and drain voltages, for vdsat
Egp gate_p 0 xdut.xrf.rfp 0 1
Edp drain_p 0 xdut.xrf.xp 0 1
Egn gate_n 0 xdut.xrf.rfn 0 1
Edn drain_n 0 xdut.xrf.xn 0 1
XMp drain_p gate_p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=140 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
XMn drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=140 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64

.save v(bbp) v(bbn) v(drain_p) v(drain_n) v(xdut.loqp) v(xdut.loqn) @m.xmp.msky130_fd_pr__nfet_01v8[vdsat] @m.xmn.msky130_fd_pr__nfet_01v8[vdsat]
.tran 10p 130n 0 10p

.control

* 0 dBm, and the drain margin over the last IF period
run
let vd = v(bbp)-v(bbn)
let vc = vd*cos(2*pi*10e6*time)
let vs = vd*sin(2*pi*10e6*time)
meas tran ic integ vc from=30n to=130n
meas tran is integ vs from=30n to=130n
let gain0 = 20*log10(2*sqrt(ic^2+is^2)/100n/(sqrt(0.4e-4)/2))
set gain0_db = $&gain0
let margin_p = 1000*(v(drain_p)-@m.xmp.msky130_fd_pr__nfet_01v8[vdsat])
let margin_n = 1000*(v(drain_n)-@m.xmn.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mp min margin_p from=30n to=130n
meas tran mn min margin_n from=30n to=130n
let margin = mp
if mn < mp
  let margin = mn
end
echo "rf_margin_mv = $&margin"

* LO balance at the quad gates: the common mode at the LO frequency against the
* differential drive, over 73 whole LO periods
let lo_cm = (v(xdut.loqp)+v(xdut.loqn))/2
let lo_dm = v(xdut.loqp)-v(xdut.loqn)
let cm_c = lo_cm*cos(2*pi*2.45e9*time)
let cm_s = lo_cm*sin(2*pi*2.45e9*time)
let dm_c = lo_dm*cos(2*pi*2.45e9*time)
let dm_s = lo_dm*sin(2*pi*2.45e9*time)
meas tran cm_i integ cm_c from=100n to=129.795918n
meas tran cm_q integ cm_s from=100n to=129.795918n
meas tran dm_i integ dm_c from=100n to=129.795918n
meas tran dm_q integ dm_s from=100n to=129.795918n
let balance = 100*sqrt(cm_i^2+cm_q^2)/sqrt(dm_i^2+dm_q^2)
echo "lo_balance_pct = $&balance"

* -3 dBm
alterparam plo=-3
reset
run
let vd = v(bbp)-v(bbn)
let vc = vd*cos(2*pi*10e6*time)
let vs = vd*sin(2*pi*10e6*time)
meas tran ic integ vc from=30n to=130n
meas tran is integ vs from=30n to=130n
let gain3 = 20*log10(2*sqrt(ic^2+is^2)/100n/(sqrt(0.4e-4)/2))
let change = gain3-$gain0_db
echo "gain_0dbm_db = $gain0_db"
echo "gain_m3dbm_db = $&gain3"
echo "lo_drop_db = $&change"
.endc
.end
