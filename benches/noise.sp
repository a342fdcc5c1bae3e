Gibmix double-sideband noise figure estimate, quad held at its balanced point
.include $ROOT/spice/gibmix_core.spice

.param prf=-40 flo=2.45e9 fif=10e6
.param vavail={sqrt(0.4*10**(prf/10))/2}
.csparam emf={2*vavail}

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* RF from a DC-blocked 50 ohm source
Vrf rf_s 0 dc 0 ac 1 sin(0 {2*vavail} {flo+fif})
Rrf rf_s rf_b 50
Cblk rf_b rf 100p

* LO at 0 dBm into 100 ohm, ideal balun
* dc 0 holds the quad gates at VB_QUAD in .noise, so the quad rests at its balanced point
Vlop lo_ps 0 dc 0 sin(0 0.4472 {flo})
Vlon lo_ns 0 dc 0 sin(0 -0.4472 {flo})
Rlop lo_ps lop 50
Rlon lo_ns lon 50

Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
Cbbp bbp 0 2p
Cbbn bbn 0 2p

* a lone 50 ohm source, whose noise at the same temperature is the reference
Vt t_s 0 dc 0 ac 1
Rt t_s t_o 50
Rto t_o 0 1e12

* KLU gives wrong .noise results, so the sparse solver is kept
.options sparse

.tran 10p 130n 0 10p

.control

* front end into the quad sources at the RF
noise v(xdut.xrf.xp,xdut.xrf.xn) Vrf lin 2 2.45e9 2.46e9

* quad, loads and followers at the baseband output
noise v(bbp,bbn) Vrf lin 2 10e6 11e6

* source noise alone
noise v(t_o) Vt lin 2 2.45e9 2.46e9

* conversion gain with the LO on
save v(bbp) v(bbn)
run
let vd = v(bbp)-v(bbn)
let vc = vd*cos(2*pi*10e6*time)
let vs = vd*sin(2*pi*10e6*time)
meas tran ic integ vc from=30n to=130n
meas tran is integ vs from=30n to=130n
let g_emf = 2*sqrt(ic^2+is^2)/100n/emf

* noise factor, double sideband
* each noise run leaves two plots, so the spectra are in noise1, noise3 and noise5.
* the source noise and the signal both arrive in two sidebands, so the back end is
* referred to the source EMF through 2 g_emf^2.
let front = noise1.inoise_spectrum[0]
let out = noise3.onoise_spectrum[0]
let source = noise5.inoise_spectrum[0]
let f_front = front^2/source^2
let f_back = out^2/(2*g_emf^2)/source^2
let f_dsb = f_front + f_back

* figures
let nf = 10*log10(f_dsb)
let nf_front = 10*log10(f_front)
let back_excess = nf - nf_front
let gain = 20*log10(2*g_emf)
let out_nv = 1e9*out
echo "nf_dsb_db = $&nf"
echo "nf_front_db = $&nf_front"
echo "back_excess_db = $&back_excess"
echo "gain_db = $&gain"
echo "bb_noise_nv = $&out_nv"
echo "note: nf_dsb_db is an estimate from .noise with the quad held at its balanced point, the front end at 2.45 GHz into the quad sources for both sidebands, plus the quad, loads and followers at 10 MHz at the baseband output, referred through the conversion gain of the transient. It leaves out the noise folded from LO harmonics, the quad's time-varying noise (taken at its balanced point, where it is largest), LO buffer noise near the carrier, and mismatch, which would let front-end noise at 10 MHz reach the differential output. The front-end term also holds the quad's own noise at 2.45 GHz, so the quad is counted in both terms, and the reference is a 50 ohm source at the corner's temperature rather than 290 K"
.endc
.end
