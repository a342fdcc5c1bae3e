Gibmix noise figure estimate from .noise, quad at its balanced point
.include $ROOT/spice/gibmix_core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* RF from a DC-blocked 50 ohm source
Vrf rf_s 0 dc 0 ac 1
Rrf rf_s rf_b 50
Cblk rf_b rf 100p

* LO source off, so the quad gates rest at VB_QUAD
Rlop lop 0 50
Rlon lon 0 50

Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
Cbbp bbp 0 2p
Cbbn bbn 0 2p

* a lone 50 ohm source, whose noise at the same temperature is the reference
Vt t_s 0 dc 0 ac 1
Rt t_s t_o 50
Rto t_o 0 1e12

* KLU gives wrong .noise results, so the sparse solver is kept
.options sparse

.control
* front end into the quad sources, LO off
noise v(xdut.xrf.xp,xdut.xrf.xn) Vrf lin 2 2.45e9 2.46e9
setplot noise1
let front = inoise_spectrum[0]
set front_in = $&front

* source noise alone
noise v(t_o) Vt lin 2 2.45e9 2.46e9
setplot noise3
let source = inoise_spectrum[0]
let nf = 20*log10($front_in/source)
echo "nf_dsb_db = $&nf"
echo "note: nf_dsb_db is an estimate from .noise at 2.45 GHz, balun and RF pair into the quad held at its balanced point, without the loads, followers or noise folded from LO harmonics"
.endc
.end
