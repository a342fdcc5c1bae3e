Gibmix I/Q wake-up from power-down release, whole I/Q macro with its sequencer
.include $ROOT/spice/gibmix_iq.spice

.param prf=-40 flo=2.45e9 fif=10e6
.param vavail={sqrt(0.4*10**(prf/10))/2}
.param tclk=31.25n

* .noise at the balanced point gives 0.43 mV rms at divip from 100 MHz to
* 20 GHz, which is 84 aC on its 195 fF, so the 100 ps pulse has a sigma of 0.84 uA
.param ksigma=0.84u
.param kick={agauss(0, ksigma, 1)}

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 100u

* 32 MHz clock, and PD released 1 ns after its first rising edge
Vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 15.12n {tclk})
Rclk clk_s clk 50
Vpd pd_s 0 pulse({vdd} 0 1n 0.5n 0.5n 1 2)
Rpd pd_s pd 50

* RF from a DC-blocked 50 ohm source
Vrf rf_s 0 sin(0 {2*vavail} {flo+fif})
Rrf rf_s rf_b 50
Cblk rf_b rf 100p

* LO2 at 0 dBm into 100 ohm, ideal balun
Vlop lo_ps 0 sin(0 0.4472 {2*flo})
Vlon lo_ns 0 sin(0 -0.4472 {2*flo})
Rlop lo_ps lo2p 50
Rlon lo_ns lo2n 50

Xdut vdd 0 vdd_bb rf lo2p lo2n iref clk pd ready bbip bbin bbqp bbqn gibmix_iq
Cbbip bbip 0 2p
Cbbin bbin 0 2p
Cbbqp bbqp 0 2p
Cbbqn bbqn 0 2p

* divider start
* the latches come up balanced with the bias, and transient devices make no
* noise, so a seeded pulse into DIVIP stands in for device noise. A pulse at
* the EN_BIAS rise decays to the rounding floor long before VB_LO lets the
* tails conduct, so the pulse is fired by the I latch's own tail instead: once
* its load drop, filtered of the LO2 ripple, passes kick_drop, a few ns before
* the latch gain passes one. kick_late, an RC copy of kick_on, ends the pulse
* 90 ps later, and the drop never falls back, so it fires once
.param kick_drop=0.12
Bkick_sense kick_sense 0 v=2*v(vdd)-v(xdut.xcore.divip)-v(xdut.xcore.divin)
Rkick_filter kick_sense kick_filter 20k
Ckick_filter kick_filter 0 100f
Bkick_on kick_on 0 v=0.5*(1+tanh((v(kick_filter)-{kick_drop})/1m))
Rkick kick_on kick_late 1k
Ckick kick_late 0 129.8f
Bkick 0 xdut.xcore.divip i={kick}*(v(kick_on)-0.5*(1+tanh((v(kick_late)-0.5)/0.02)))

* load replicas at 0.3 V, which turn each load drop into a current, so each
* keeps the W and L of its block's load
Vr_balun r_balun 0 0.3
Xr_balun r_balun 0 0 sky130_fd_pr__res_high_po W=5.73 L=0.51
Vr_loads r_loads 0 0.3
Xr_loads r_loads 0 0 sky130_fd_pr__res_high_po W=2.85 L=4.66
Vr_pre r_pre 0 0.3
Xr_pre r_pre 0 0 sky130_fd_pr__res_high_po W=2.85 L=2.42
Vr_latch r_latch 0 0.3
Xr_latch r_latch 0 0 sky130_fd_pr__res_high_po W=2.85 L=1.9
Vr_drive_pre r_drive_pre 0 0.3
Xr_drive_pre r_drive_pre 0 0 sky130_fd_pr__res_high_po W=2.85 L=3
Vr_drive r_drive 0 0.3
Xr_drive r_drive 0 0 sky130_fd_pr__res_high_po W=2.85 L=0.68

.save v(vdd) v(pd) v(ready) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd) i(vbb) v(xdut.en_bias)
+ v(xdut.xcore.outip) v(xdut.xcore.outin) v(xdut.xcore.outqp) v(xdut.xcore.outqn)
+ v(xdut.xcore.xrf.d_cg) v(xdut.xcore.xrf.d_cs) v(xdut.xcore.xdiv.pre_c)
+ v(xdut.xcore.divip) v(xdut.xcore.divin) v(xdut.xcore.divqp) v(xdut.xcore.divqn)
+ v(xdut.xcore.xdi.pre_p) v(xdut.xcore.xdi.pre_n) v(xdut.xcore.xdq.pre_p) v(xdut.xcore.xdq.pre_n)
+ v(xdut.xcore.xdi.c_p) v(xdut.xcore.xdi.c_n) v(xdut.xcore.xdq.c_p) v(xdut.xcore.xdq.c_n)
+ i(vr_balun) i(vr_loads) i(vr_pre) i(vr_latch) i(vr_drive_pre) i(vr_drive)

* against a 5 ps maximum step, 10 ps moved no settling time and the supply
* current by 0.1%, at 0.55 of the CPU
.tran 10p 510n 0 10p

.control
run

* supply current over one IF period after READY
let isupply = -1000*(i(vdd)+i(vbb))
meas tran idd_ma avg isupply from=409n to=509n

* tail currents as load drops, for the settling measurement
let pd = v(pd)
let ready = v(ready)
let en_bias = v(xdut.en_bias)
let tail_cg = v(vdd)-v(xdut.xcore.xrf.d_cg)
let tail_cs = v(vdd)-v(xdut.xcore.xrf.d_cs)
let tail_gilbert_i = v(vdd)-(v(xdut.xcore.outip)+v(xdut.xcore.outin))/2
let tail_gilbert_q = v(vdd)-(v(xdut.xcore.outqp)+v(xdut.xcore.outqn))/2
* the pre-stage's whole tail flows through its common load to pre_c
let tail_pre = v(vdd)-v(xdut.xcore.xdiv.pre_c)
let tail_latch_i = 2*v(vdd)-v(xdut.xcore.divip)-v(xdut.xcore.divin)
let tail_latch_q = 2*v(vdd)-v(xdut.xcore.divqp)-v(xdut.xcore.divqn)
let tail_drive_pre_i = 2*v(vdd)-v(xdut.xcore.xdi.pre_p)-v(xdut.xcore.xdi.pre_n)
let tail_drive_pre_q = 2*v(vdd)-v(xdut.xcore.xdq.pre_p)-v(xdut.xcore.xdq.pre_n)
let tail_drive_i = 2*v(vdd)-v(xdut.xcore.xdi.c_p)-v(xdut.xcore.xdi.c_n)
let tail_drive_q = 2*v(vdd)-v(xdut.xcore.xdq.c_p)-v(xdut.xcore.xdq.c_n)
* the charging current of the four 2 pF loads is taken out of the VDD_BB
* current (deriv of a parenthesised sum returns zero in ngspice)
let tail_follower = -i(vbb)-2p*deriv(v(bbip))-2p*deriv(v(bbin))-2p*deriv(v(bbqp))-2p*deriv(v(bbqn))
let out_cm_i = (v(bbip)+v(bbin))/2
let out_cm_q = (v(bbqp)+v(bbqn))/2
let bbi = v(bbip)-v(bbin)
let bbq = v(bbqp)-v(bbqn)

* block currents over the same IF period, each from its load drop and a
* replica of its load at the corner; each side of a Gilbert core has two load
* resistors in parallel
let g_balun = -i(vr_balun)[0]/0.3
let g_loads = -i(vr_loads)[0]/0.3
let g_pre = -i(vr_pre)[0]/0.3
let g_latch = -i(vr_latch)[0]/0.3
let g_drive_pre = -i(vr_drive_pre)[0]/0.3
let g_drive = -i(vr_drive)[0]/0.3
let cg = 1000*g_balun*tail_cg
let cs = 1000*g_balun*tail_cs
let gilbert_i = 4000*g_loads*tail_gilbert_i
let gilbert_q = 4000*g_loads*tail_gilbert_q
let pre = 1000*g_pre*tail_pre
let latch_i = 1000*g_latch*tail_latch_i
let latch_q = 1000*g_latch*tail_latch_q
let drive_pre_i = 1000*g_drive_pre*tail_drive_pre_i
let drive_pre_q = 1000*g_drive_pre*tail_drive_pre_q
let drive_i = 1000*g_drive*tail_drive_i
let drive_q = 1000*g_drive*tail_drive_q
let follower = 1000*tail_follower
meas tran block_cg_ma avg cg from=409n to=509n
meas tran block_cs_ma avg cs from=409n to=509n
meas tran block_gilbert_i_ma avg gilbert_i from=409n to=509n
meas tran block_gilbert_q_ma avg gilbert_q from=409n to=509n
meas tran block_pre_ma avg pre from=409n to=509n
meas tran block_latch_i_ma avg latch_i from=409n to=509n
meas tran block_latch_q_ma avg latch_q from=409n to=509n
meas tran block_drive_pre_i_ma avg drive_pre_i from=409n to=509n
meas tran block_drive_pre_q_ma avg drive_pre_q from=409n to=509n
meas tran block_drive_i_ma avg drive_i from=409n to=509n
meas tran block_drive_q_ma avg drive_q from=409n to=509n
meas tran block_follower_ma avg follower from=409n to=509n
* the rest is the bias tree, the sequencer and what the load drops miss
let block_rest_ma = idd_ma-block_cg_ma-block_cs_ma-block_gilbert_i_ma-block_gilbert_q_ma-block_pre_ma-block_latch_i_ma-block_latch_q_ma-block_drive_pre_i_ma-block_drive_pre_q_ma-block_drive_i_ma-block_drive_q_ma-block_follower_ma
echo "block_rest_ma = $&block_rest_ma"

set wr_singlescale
set wr_vecnames
wrdata iq_wakeup.dat pd en_bias ready tail_cg tail_cs tail_gilbert_i tail_gilbert_q tail_pre tail_latch_i tail_latch_q tail_drive_pre_i tail_drive_pre_q tail_drive_i tail_drive_q tail_follower out_cm_i out_cm_q bbi bbq
.endc
.end
