Gibmix I/Q quad drive margin, lo_drive inputs at the latch swing and 3 dB below
.include $ROOT/spice/iqcore.spice

.param prf=-40 flo=2.45e9 fif=10e6
.param vavail={sqrt(0.4*10**(prf/10))/2}
.param tlo={1/flo}
.param vlo2=0.4472

* device noise stand-in for the divider start, as in iq_divider
.param kick={agauss(0, 0.84u, 1)}

* latch stand-in, set from the divider run before the gain runs
.param lo_swing_v=0.4 rlatch=1e9 vlatch={vdd-0.25} tedge=50p swing_scale=1
.param vhalf={swing_scale*lo_swing_v/2}
.param twidth={tlo/2-tedge}

* the divider drives the lo_drive inputs through rlink in its own run, and is
* switched off and cut loose for the runs from the stand-in
.param div_on=1 rlink=1m

* supplies and reference
Vdd vdd 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vdiv vdd_div 0 {div_on*vdd}
Vref vref 0 {vdd}
Iref vref iref 100u
Ven en 0 {vdd}

* RF from a DC-blocked 50 ohm source, into the input coil of gibmix_iq_core
Vrf rf_s 0 sin(0 {2*vavail} {flo+fif})
Rrf rf_s rf_b 50
Cblk rf_b rf 100p
Lcoil rf 0 20n
Rcoil rf 0 1755

* LO2 at 4.9 GHz and 0 dBm from a 100 ohm differential source, ideal balun
Vlop lo2_ps 0 sin(0 {div_on*vlo2} {2*flo})
Vlon lo2_ns 0 sin(0 {-div_on*vlo2} {2*flo})
Rlop lo2_ps lo2p 50
Rlon lo2_ns lo2n 50

* lo_div2 as it sits in gibmix_iq_core
Xdiv vdd_div 0 lo2p lo2n latip latin latqp latqn vb_loin vb_lo lo_div2
Ikick 0 latip pwl(0 0 5p {kick} 100p {kick} 105p 0)
Rlink_ip latip divip {rlink}
Rlink_in latin divin {rlink}
Rlink_qp latqp divqp {rlink}
Rlink_qn latqn divqn {rlink}

* latch stand-in, trapezoids behind the latch load, Q a quarter period behind I
Vip ip_s 0 pulse({vlatch-vhalf} {vlatch+vhalf} 0 {tedge} {tedge} {twidth} {tlo})
Vin in_s 0 pulse({vlatch+vhalf} {vlatch-vhalf} 0 {tedge} {tedge} {twidth} {tlo})
Vqp qp_s 0 pulse({vlatch-vhalf} {vlatch+vhalf} {tlo/4} {tedge} {tedge} {twidth} {tlo})
Vqn qn_s 0 pulse({vlatch+vhalf} {vlatch-vhalf} {tlo/4} {tedge} {tedge} {twidth} {tlo})
Rip ip_s divip {rlatch}
Rin in_s divin {rlatch}
Rqp qp_s divqp {rlatch}
Rqn qn_s divqn {rlatch}

* the other blocks of gibmix_iq_core, with its wires
Xrf vdd 0 rf loip loin loqp loqn outip outin outqp outqn vb_cg vb_cs vb_rf iqcore
Xfi vdd_bb 0 outip outin bbip bbin vb_sf follower
Xfq vdd_bb 0 outqp outqn bbqp bbqn vb_sf follower
Xdi vdd 0 divip divin loip loin en vb_lo vb_quad lo_drive
Xdq vdd 0 divqp divqn loqp loqn en vb_lo vb_quad lo_drive
Xbias vdd 0 iref en vb_cg vb_cs vb_rf vb_loin vb_lo vb_quad vb_sf bias
Cw_divip divip 0 1.9f
Cw_divin divin 0 1.9f
Cw_divqp divqp 0 1.9f
Cw_divqn divqn 0 1.9f
Cw_outip outip 0 3.7f
Cw_outin outin 0 3.7f
Cw_outqp outqp 0 3.7f
Cw_outqn outqn 0 3.7f
Cw_vb_cg vb_cg 0 0.9f
Cw_vb_cs vb_cs 0 0.9f
Cw_vb_rf vb_rf 0 0.9f
Cw_vb_loin vb_loin 0 21.0f
Cw_vb_lo vb_lo 0 29.4f
Cw_vb_quad vb_quad 0 25.2f
Cw_vb_sf vb_sf 0 25.2f

* baseband loads
Cbip bbip 0 2p
Cbin bbin 0 2p
Cbqp bbqp 0 2p
Cbqn bbqn 0 2p

.save v(vdd) v(divip) v(divin) v(bbip) v(bbin) v(bbqp) v(bbqn)
.save @m.xdiv.xmtm.msky130_fd_pr__nfet_01v8[id]

.control

* the real divider on the lo_drive inputs. It divides within 2.2 ns at every
* corner, so its figures come from the seven LO periods after 5 ns: the peak
* differential swing, the common mode, the load as the summed drop of both
* outputs over the master tail current, and the mean 20 to 80% edge time
tran 5p 7.9n 0 5p
let vd = v(divip)-v(divin)
let drop = 2*v(vdd)-v(divip)-v(divin)
let itail = @m.xdiv.xmtm.msky130_fd_pr__nfet_01v8[id]
meas tran early pp vd from=3.5n to=4.5n
meas tran vmax max vd from=5n to=7.857143n
meas tran vmin min vd from=5n to=7.857143n
meas tran dmean avg drop from=5n to=7.857143n
meas tran imean avg itail from=5n to=7.857143n
let swing = (vmax-vmin)/2
let settled = early/(vmax-vmin)
let rload = dmean/imean
let vcm = v(vdd)[0]-dmean/2
let mid = (vmax+vmin)/2
let low = mid-0.3*(vmax-vmin)
let high = mid+0.3*(vmax-vmin)
let edge = 0
let k = 1
while k <= 4
  meas tran ta when vd=$&low rise=$&k td=5n
  meas tran tb when vd=$&high rise=1 td=$&ta
  let edge = edge+tb-ta
  meas tran ta when vd=$&high fall=$&k td=5n
  meas tran tb when vd=$&low fall=1 td=$&ta
  let edge = edge+tb-ta
  let k = k+1
end
let edge = edge/8
set latch_ok = 1
if settled < 0.9
  echo "divider not settled at 4.5 ns: swing ratio $&settled"
  set latch_ok = 0
end
if swing < 0.05
  echo "divider not dividing: swing $&swing V"
  set latch_ok = 0
end
if edge <= 0
  echo "latch edge not found"
  set latch_ok = 0
end
set latch_swing = $&swing
set latch_load = $&rload
set latch_cm = $&vcm
set latch_edge = $&edge

* the stand-in behind the latch load, its amplitude and edge scaled on three
* short runs until the lo_drive inputs carry the latch's swing and edge time,
* because the source alone does not see the latch's own capacitance
set amp_now = $&swing
let ramp = edge/0.6
set ramp_now = $&ramp
alterparam div_on=0
alterparam rlink=1e9
alterparam rlatch=$latch_load
alterparam vlatch=$latch_cm
repeat 3
  alterparam lo_swing_v=$amp_now
  alterparam tedge=$ramp_now
  reset
  tran 5p 2.9n 0 5p
  let vd = v(divip)-v(divin)
  meas tran vmax max vd from=1.2n to=2.832653n
  meas tran vmin min vd from=1.2n to=2.832653n
  let mid = (vmax+vmin)/2
  let low = mid-0.3*(vmax-vmin)
  let high = mid+0.3*(vmax-vmin)
  meas tran ta when vd=$&low rise=1 td=1.2n
  meas tran tb when vd=$&high rise=1 td=$&ta
  meas tran tc when vd=$&high fall=1 td=1.2n
  meas tran te when vd=$&low fall=1 td=$&tc
  let got = (vmax-vmin)/2
  let got_edge = (tb-ta+te-tc)/2
  let amp = $amp_now*$latch_swing/got
  let ramp = $ramp_now*$latch_edge/got_edge
  if ramp > 195e-12
    let ramp = 195e-12
  end
  set amp_now = $&amp
  set ramp_now = $&ramp
end
alterparam lo_swing_v=$amp_now
alterparam tedge=$ramp_now

* latch swing, IF amplitude of each channel over one 10 MHz period, and the
* swing and edge that the stand-in gives at the lo_drive inputs
reset
tran 10p 130n 0 10p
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
let gain_i = 20*log10(2*sqrt(ici^2+isi^2)/100n/(sqrt(0.4e-4)/2))
let gain_q = 20*log10(2*sqrt(icq^2+isq^2)/100n/(sqrt(0.4e-4)/2))
set gain_i_db = $&gain_i
set gain_q_db = $&gain_q
let vd = v(divip)-v(divin)
meas tran vmax max vd from=120n to=121.632653n
meas tran vmin min vd from=120n to=121.632653n
let mid = (vmax+vmin)/2
let low = mid-0.3*(vmax-vmin)
let high = mid+0.3*(vmax-vmin)
meas tran ta when vd=$&low rise=1 td=120n
meas tran tb when vd=$&high rise=1 td=$&ta
meas tran tc when vd=$&high fall=1 td=120n
meas tran te when vd=$&low fall=1 td=$&tc
let got = (vmax-vmin)/2
let got_edge = (tb-ta+te-tc)/2
set bench_swing = $&got
set bench_edge = $&got_edge

* 3 dB less swing
alterparam swing_scale=0.708
reset
tran 10p 130n 0 10p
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
let low_i = 20*log10(2*sqrt(icil^2+isil^2)/100n/(sqrt(0.4e-4)/2))
let low_q = 20*log10(2*sqrt(icql^2+isql^2)/100n/(sqrt(0.4e-4)/2))

* the channel that moves more
let drop_i = low_i-$gain_i_db
let drop_q = low_q-$gain_q_db
let drop = drop_i
if abs(drop_q) > abs(drop_i)
  let drop = drop_q
end
let edge_ps = 1e12*$latch_edge
let bench_ps = 1e12*$bench_edge
echo "latch_swing_v = $latch_swing"
echo "latch_load_ohm = $latch_load"
echo "latch_cm_v = $latch_cm"
echo "latch_edge_ps = $&edge_ps"
echo "bench_swing_v = $bench_swing"
echo "bench_edge_ps = $&bench_ps"
echo "gain_i_db = $gain_i_db"
echo "gain_q_db = $gain_q_db"
echo "gain_i_m3db_db = $&low_i"
echo "gain_q_m3db_db = $&low_q"
let swing_err = abs($bench_swing/$latch_swing - 1)
let edge_err = abs($bench_edge/$latch_edge - 1)
if swing_err > 0.02
  echo "stand-in swing off the latch swing by more than 2%"
  set latch_ok = 0
end
if edge_err > 0.05
  echo "stand-in edge off the latch edge by more than 5%"
  set latch_ok = 0
end
if $latch_ok = 1
  echo "drop_db = $&drop"
end
.endc
.end
