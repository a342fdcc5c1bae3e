Design failures
===============

Each failure met while designing is kept here with its cause and fix. Figures
come from ``signoff sim signoff/gibmix.toml BENCH --corner CORNER`` on the
schematic netlists unless a line says otherwise.

Loads at twice their value
--------------------------

The first CG and CS loads, sized from the sheet resistance alone, came out at
211 ohm instead of 100 ohm. The kit's res_high_po adds about 410 ohm um of end
resistance divided by the width, which dominates a short resistor. Every
resistor was resized from a sweep of the model (R about (348 L + 410) / W
ohm, L and W in um).

RF pair current 32% low
-----------------------

With the VB_RF diode sized by width ratio, the RF pair carried 0.68 mA instead
of 1 mA. At L 0.15 the drain-induced barrier lowering is strong, and the diode
sits at Vds = Vgs (0.72 V) while the replica holds the RF pair drain near
0.2 V. The diode is now sized for the current at the RF pair's own drain
voltage (ratio 1:5 in width for 1:5 in current at 200 uA).

VB_QUAD at 1.56 V
-----------------

The first replica put VB_QUAD at 1.56 V and the RF pair drain at 0.72 V. Its
RF pair copy was narrow (4.4 um, one finger) and carried less in saturation
than the 25 uA fed to it, so the node ran up. The copy was widened until it
sits in triode at the edge of saturation (now 48 um at 200 uA).

CG gate ratio 0.06
------------------

With a 2.2 pF MIM the CG gate still moved 6% of the input voltage, against the
0.05 of the design review. Cgs of about 150 fF against 2.2 pF gives exactly
that ratio. The MIM is now 3.6 pF (ratio 0.037 at tt, own row
``cg_gate_grounded``).

CG current 4% high
------------------

The CG current read from the coil at the operating point of the conversion
bench was 1.56 mA against its 1.5 mA design value (own row ``cg_bias``, 2%).
The CG drain sits at 1.64 V and its VB_CG diode at 0.76 V, and at L 0.15 the
output conductance makes up the difference. The VB_CG and VB_CS diodes were
widened from 13 um to 13.5 um (1.515 mA at tt).

Gain read as 49 dB
------------------

The first conversion deck took the -40 dBm reference amplitude with the power
in watts where the source expression used milliwatts, so the gain read 30 dB
high. The reference is now the same expression as the source (3.16 mV
available at -40 dBm).

Compression deck lost its small-signal gain
-------------------------------------------

``destroy all`` between the two transient runs removed the small-signal result
before the difference was taken. The result is now kept in a control variable.

Bias lines slew-limited at wake-up
----------------------------------

The first wakeup run read a quad gate step of 372 mV at EN_LO and an LO tail
that collapsed as EN_LO rose. VB_QUAD and VB_LOIN were fed with 25 uA and had
to charge 2 pF of coupling capacitors each, about 80 ns of slewing, and the
VB_QUAD replica waited for VB_RF, which charges 6 pF of RF pair coupling. Both
lines now carry 100 uA and 200 uA, VB_RF 200 uA, the replica takes its gate
from a separate diode (vb_rr) without the coupling load, and the LO bias
resistors fell to 5 kohm and 2.5 kohm.

LO tail stepped 12.7% at EN_LO
------------------------------

While the dummy pair held the tail, the tail drain sat at 0.64 V, and at 0.25 V
once the input pair took it. At L 0.3 the tail current fell 12.7%, which moved
the CML common mode and the quad gates. The dummy devices are now 4 um wide,
so their Vgs is larger and the common node moves less, the tail is L 0.5, and
VB_LOIN is 0.1 V higher. An L of 1 gave a 1% step but a 4.6 pF tail gate that
took 80 ns to charge, so L 0.5 was kept (1.7% step).

Kick at EN_LO
-------------

With the step removed, a 17 mV transient remained on the quad gates at EN_LO.
The fast fall of the dummy gates dropped the tail drain in about 100 ps, which
coupled through the tail Cgd into VB_LO. The dummy gates are now driven through
30 kohm and 0.4 pF, so the hand-over takes about 10 ns, and the step reads
6.4 mV at tt (own row ``lo_start_step``).

Follower tails read early
-------------------------

A wakeup run at tt with the RF source off and the follower tail device
currents saved (``--schematic``, outside CI) showed the VDD_BB current within
2% of final at 134.3 ns and the tail devices at 153.1 ns, 19 ns apart, where
the design review asks for one LO period. The VDD_BB current also charges the
2 pF loads while the BB common mode is still falling.

Attempt 1 took 4 pF times the slope of the BB common mode out of the VDD_BB
current, written as ``deriv`` of the parenthesised mean of BB_P and BB_N. The
reading did not move, because ngspice 45 returns zero for ``deriv`` of such an
expression. Attempt 2 takes 2 pF times the ``deriv`` of each node. From the
same kind of run the VDD_BB reading settles at 152.65 ns and the tail devices
at 153.06 ns, within one LO period, and the two traces agree within 0.05%.

Clock edge with a time step too small
-------------------------------------

A CLK pulse width of exactly half the period less one edge (15.125 ns) stopped
ngspice with a time step too small at the first falling edge, where two
breakpoints fall together. The pulse width is 15.12 ns.

Wakeup CPU time
---------------

At a 4 ps maximum step the wakeup bench took 456 s of CPU at tt, over its
6 minute budget. The conversion gain moved by 0.004 dB from 4 ps to 12 ps, so
every transient deck uses 10 ps (wakeup 185 s at tt).

BB common mode at ss_cold
-------------------------

The BB common mode was 0.38 V at ss_cold with 60 um LVT followers, below the
0.42 V that the design review asks for compression headroom. Attempt 1 widened
the followers to 120 um and their tails to 60 um: 0.414 V. This target is not
a row of the specification, and compression at ss_cold passes (-0.27 dB).

RF pair out of saturation at ss_hot
-----------------------------------

The ``lo_drive`` bench reads Vds less Vdsat of the RF pair from the quad
sources and a copy of the RF pair device at the same gate and drain
voltages. With the first cut's replica (650 ohm shift at 200 uA) the least
value over the last IF period at 0 dBm of LO was 3.1 mV at ss_hot (80.8 mV at
tt, 98.8 mV at ss_cold, 89.2 mV at ff_hot), against the 50 mV that the plan
asks. The shift does not track the Vdsat of the RF pair, which rises at
105 C while the resistor falls at low R. The shift was raised to about
1.06 kohm (RQS 2.85 um by 7.5 um): 54.5 mV at ss_hot and 144 mV at tt.

Quad gate step at ss_cold
-------------------------

With the larger shift the wakeup bench read ``quad_step_mv`` 12.0 mV at
ss_cold, over the 10 mV of ``lo_start_step``. The per-period quad common mode
shows no step at EN_LO but VB_QUAD still settling (1.058 V 3 ns before
EN_LO, 1.073 V final): the replica's output resistance had grown with the
shift, and it charges the 1 pF quad coupling capacitors through the bias
resistors. The replica now runs at 400 uA with every device twice as wide
and the shift at half the resistance (RQS 5.73 um by 7.5 um, 530 ohm):
8.0 mV at ss_cold and 6.7 mV at tt, with the margin unchanged.

Gain lost with 3 dB less LO
---------------------------

The own row ``lo_drive`` holds the gain at -3 dBm of LO within 0.5 dB of the
gain at 0 dBm. Figures from ``signoff sim`` of ``lo_drive`` on scratch copies
of the lo_buffer and bias netlists, with the larger replica shift already in:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_hot
     - ff_hot
     - ss_cold
   * - first cut
     - one CML stage, 4.4 mA tail, 60 um input pair
     - -0.56
     - -1.20
     - -0.84
     - -0.32
   * - 1
     - tail 6.6 mA
     - -0.59
     - -0.90
     - -0.87
     - -0.38
   * - 2
     - input pair 120 um, tail 6.6 mA (4.4 mA)
     - -0.54 (-0.49)
     - -0.70 (-0.80)
     -
     -
   * - 3
     - limiting pre-stage, 40 um pair, 2.2 mA, 364 ohm loads, 4.4 mA CML tail
     - -0.12
     - -0.33
     - -0.31
     - -0.04

The quad gate swing at -3 dBm was 0.75 of that at 0 dBm in attempt 1, so
the single stage was still linear and more current only scaled both gains.
A pre-stage of 30 um and 300 ohm limited too little (-0.53 dB at ss_hot). The
pre-stage costs 2.2 mA, and the active current at tt is 15.0 mA on the
extracted core (limit 16 mA). With the quad at four 10 um units (below) the
worst figure is -0.37 dB at ss_hot on the schematic.

Offset set by the load pair
---------------------------

``make offset-split`` reruns the offset bench's own mismatch samples (the
same seeds) with the kit's mismatch on in one block at a time. On the first
cut at tt:

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Sigma, first cut (mV)
     - Sigma, new loads (mV)
   * - every block
     - 9.24 (mean 2.10)
     - 3.42 (mean 0.06)
   * - loads
     - 8.53
     - 2.95
   * - gilbert
     - 1.61
     - 1.37
   * - follower
     - 1.43
     - 1.43
   * - lo_buffer
     - 0.03
     - 0.05
   * - balun, bias
     - 0.00
     - 0.00

The load pair was 2.85 um by 1.7 um a side, so its contact resistance
dominated. Each load is now two parallel units of 2.85 um by 4.66 um, drawn
as RD1 RP1 RN1 RN2 RP2 RD2. The sigma fell to 3.42 mV (mean plus 3 sigma
10.3 mV) on the schematic at tt, and the offset row on the extracted core
reads -10.2 mV at tt in the last clean-clone CI run. The split was run with
``python3 scripts/offset_split.py --corner tt`` on the first cut's commit
and on the schematic with the new loads, before the quad was cut to four
units. ``make offset-split`` on the final schematic gives a sigma of 3.75 mV
in all (loads 2.49 mV, follower 1.87 mV, gilbert 1.65 mV). The split runs on
the schematic (``signoff sim --schematic``), because the extracted core is one
flat cell.

Quad centroid
-------------

With five 10 um units a switch device the quad array can not be a common
centroid, because its LO contacts alternate, and the centroids of M3 to M6
lay up to 0.72 um apart. The quad is now four units a device (40 um), which
gives an exact centroid, and the VB_QUAD replica device is 32 um to keep the
crossing current density. The gain fell 0.1 to 0.2 dB and the LO drive row
moved to -0.37 dB at ss_hot.

Balun loads in Magic's rules
----------------------------

The kit's generator draws a res_high_po of 5.73 um by 0.5 um with a 0.34 um
body, and Magic's full rules ask 0.35 um (P+ poly.1a). The CG and CS loads are
now 0.51 um long in the schematic and the drawing.

CG current high on the extraction
---------------------------------

On the extracted core the conversion bench read 1.534 mA of CG current at
tt, over the 1.53 mA of ``cg_bias``. Magic extracts the 12-finger CG device
as 12 separate devices, and the schematic split the same way gives the same
current, so the difference is the model's finger geometry and not a
parasitic. The VB_CG and VB_CS diodes were widened from 13.5 um to 13.85 um:
1.502 mA on the extraction (13.2 um went the wrong way, 1.562 mA).

Open vias in rfcore
-------------------

The first ``rfcore`` drawing failed LVS with RFP, RFN, OUTP and OUTN each cut
in two. Its via2 was painted at the 0.2 um cut size, and Magic writes no cut
for a contact drawn smaller than the cut with its enclosure. The via is now a
0.4 um contact.

Layout fault too weak
---------------------

The first choice of layout fault was an LO wire run over one RF input feed.
Ideal capacitors added to the schematic at tt (``signoff sim`` of the offset
deck without mismatch) moved the offset by 1.2 mV per fF from LOQP to RFP,
0.9 mV per fF to the CG drain and to RF_IN, and 0.3 mV per fF to the quad
source. A wire over the 3 um RFP feed couples a few fF, which the offset row
does not see. The planted slip crosses the CCP and CCN banks with a 4 um
metal5 LO pair instead, which reads -62 mV at tt and -89 mV at ss_cold
(mean plus 3 sigma, extracted).

CG gate ratio at the fast, cold crossing
----------------------------------------

``make crossings`` on the extracted core read a CG gate-to-input ratio of
0.0502 at ff, 1.98 V, -40 C, over the 0.05 of ``cg_gate_grounded`` (which runs
only at the four signed-off corners). The CG device carries 2.0 mA there, and
its Cgs against the 3.6 pF decoupling MIM sets the ratio. A fifth MIM unit of
17 um was drawn right of the CCS cap (4.2 pF in all): 0.0439 at that corner
and 0.0379 at ff_hot.

Two tones in one source
-----------------------

The first model bench fitted the baseband pole from one RF source written
with two ``sin`` terms (10 and 50 MHz from the LO). ngspice keeps only the
last term, so the 10 MHz tone was missing and the pole fit read a gain that
rose 100 dB with frequency. Each tone is now its own source in series.

One tanh parameter for the compression curve
--------------------------------------------

Attempt 1 fitted ``y = A tanh(x/A)`` alone to the whole core's compression at
-40 to -10 dBm. It fitted tt, ss_hot and ff_hot within 0.03 dB, but at
ss_cold the transistor curve bends from -0.81 dB at -15 dBm to -4.77 dB at
-10 dBm, a clip at the output, and the single tanh traded the low levels for
that point: -0.61 dB at -20 dBm against -0.21 dB on the transistors, and an
IIP3 of -8.65 dBm from the model (model bench at ss_cold, extracted core).
Attempt 2 followed the tanh with a Rapp limit of order 3 (two parameters),
refitted in Python to the same ss_cold levels: still 0.15 dB rms, with
-0.06 dB at -20 dBm. Attempt 3, the
model now in ``model/gibmix_model.sv``, uses a Rapp limit of order 8 after
the tanh. Refitted the same way it is within 0.05 dB rms at every corner,
and the model bench at ss_cold then gave -0.13 dB at -20 dBm and an IIP3 of
-1.94 dBm.

Compression fit stuck in a valley
---------------------------------

A pattern search along log A and log L stopped short of a known answer
(soft 1.0 V, clip 0.3 V, returned as 0.73 V and 3.2 V), because where the
clip is reached the error valley runs across both axes. The fit now runs
Nelder-Mead from the three best points of a 33 by 33 grid. The unit test
with that answer (``tests/test_fit.py``) stays in.

LO path settling read with the LO at rest
-----------------------------------------

The first settling run stepped EN_BIAS and EN_LO with the LO source at rest
and read the LO buffer current from its load drop. The dummy pair carries
the same tail on the same loads until EN_LO, so the drop never moves and
the LO path read 0 ns. The LO path is now read from a separate run with the
LO on: the LO swing at the quad gates, one LO period at a time, from EN_LO
(6.1 ns at tt).

ngspice variable in a file name
-------------------------------

``wrdata core_level_$level.dat`` in a ``foreach`` loop stopped with
"level.dat: no such variable", because ngspice reads the dot as part of the
name. The name is now written ``core_level_{$level}.dat``. The bench caught
it, because it fails on any ``error`` line in an ngspice log.

ABC period from the SDC text
----------------------------

The first flow run synthesised the sequencer with no clock period for ABC:
the flow reads the period from the SDC text and found the name ``$period``.
``flow/config.mk`` now sets ``ABC_CLOCK_PERIOD_IN_PS`` to 31250.

Quad dummies with their gates on VSS
------------------------------------

The first quad with its end dummies in the diffusion had each dummy's gate on
VSS and both its regions on OUTP. LVS found one device more than the
schematic (OUTP VSS OUTP), because a dummy is dropped only when its gate,
drain and source are one net. Each end dummy is now tied whole to OUTP
through a short li1 patch. It adds 3.4 fF to OUTP against 1.9 pF of output
MIM.

Outputs shorted to VSS in the assembled core
--------------------------------------------

The first ``rfcore.tcl`` that read its children's ports from their labels
landed OUTP and OUTN on the load tracks with a metal2 pad two microns long,
which reached the loads' metal2 VSS spine, and ran a 3 um VSS strap over the
loads' own metal1. LVS reported OUTP and OUTN shorted to VSS. The strap now
follows the loads' rail alone, and the outputs drop to metal3 through a
via2 column under the Gilbert cell, so they enter the load tracks on their
own layer.

Finger pitch from a one-finger copy
-----------------------------------

The balun's script reads the finger pitch from the bounding boxes of two
generated copies. With one and two fingers it read 0.52 um instead of
0.48 um, because the generator draws a single finger with its plain gate
length and stretches the pitch only from two fingers on. The copies now have
two and three fingers. Magic's full rules had caught it (26 metal1 spacing
errors at the CS gate strap).

Wake-up step near 20 ps
-----------------------

Shortening the wakeup bench, a maximum step of 20 ps stopped the run at
EN_BIAS with "timestep too small", while 19, 20.2, 20.4 and 21 to 25 ps ran.
The deck now takes 16 ps, clear of that value, which moves the gain by
0.01 dB against 10 ps (wakeup at tt, extracted core) and runs at all four
corners.

Synthetic wake-up records that beat with the LO
-----------------------------------------------

Once the release in the unit tests' synthetic records moved to 1.25 ns, as
in the shortened deck, the wake-up tests failed at 6 of 8 LO phases. Their
uneven time steps varied slowly (0.37 rad a step) and beat with the LO
ripple, which biased every LO-period average; they had passed at the old
20 ns release only by alignment. The step pattern now varies by 2.1 rad a
step, and the tests pass at every phase.

LO buffer loads at 0.5 um
-------------------------

Drawn at 0.5 um, RLP, RLN and RT came out with a 0.34 um body, which Magic's
full rules refuse (poly.1a asks 0.35 um), while 0.51 um in the drawing alone
fails LVS's 1% size check. As for the balun's loads, the three resistors are
now 0.51 um long in the schematic and the drawing. The load of 200 ohm moves
by 0.6%.

Generator cells overwritten between blocks
------------------------------------------

The first drawing of the LO buffer wrote its generated device cells into
``build/layout``, and one of them took the name of a MIM cell of the loads
(``sky130_fd_pr__cap_mim_m3_1_6VQNMW``), because Magic's generator names
repeat from one run to the next. The two happened to hold the same capacitor,
so nothing broke, but a different device under that name would have changed
``rfcore`` without a trace in its own script. The LO buffer, the bias tree and
the followers now flatten every generated device into their own cell.

Quad gate step at EN_LO after drawing
-------------------------------------

With the LO buffer, the bias tree and the followers extracted, the quad gate
common-mode step at EN_LO (row ``lo_start_step``) read 13.2 mV at ss_cold and
11.1 mV at ss_hot, against 10 mV (8.2 mV before). Runs with one block back on
its schematic gave 10.0 mV (LO buffer), 10.6 mV (bias) and 12.9 mV (no wires
between blocks), so no single drawing caused it. Saving the nodes of the LO
path showed the cause: VB_LOIN, which biases both input pairs of the LO buffer
through four 5 kohm feeds into 0.5 pF coupling capacitors, was still rising at
3 mV/ns when EN_LO came (1.15 V of its 1.25 V). The 100 uA branch needs 25 ns
to slew the 2 pF alone. While it rose, the CML input pair took the tail from
the narrow dummy pair early, the tail node sat at 0.1 to 0.3 V, the CML tail
was out of saturation, and its current and the quad gates' common mode were
still moving at EN_LO. A wider dummy pair settled the tail earlier but made
the step at the hand-over larger (15 mV at 10 um, 18 mV at 16 um). The VB_LOIN
branch now carries 300 uA (MPLI 120 um, MDLI 9 um, RLI 1.17 kohm for the same
voltage), VB_LOIN is within 2 mV of final about 55 ns after EN_BIAS at
ss_cold, and the step reads 6.2 mV at ss_cold and 5.5 mV at ss_hot
(``signoff sim signoff/gibmix.toml wakeup``, every block extracted). The
supply current grows by 0.2 mA.

Routed reset test sampled inside the unit delay
-----------------------------------------------

The first run of the reset test on the routed netlist counted 18 unknown
outputs, none of which the RTL run showed. The testbench sampled the outputs
1 ps after each clock edge and after PD, while the kit's functional flip-flop
models switch one unit delay (1 ns) after their clock or clear, so the
samples fell before the first clear had reached the outputs. With
``GATE_LEVEL`` the testbench now samples 2 ns after each event, and every
case must end its wake-up with all three outputs high before a figure is
printed, so that a netlist stuck low cannot pass. The count is 0 with the
clock starting low and high.

Too few instants for the averaged noise figure
----------------------------------------------

With the quad gates held at 16 instants of the LO period, the averaged noise
figure moved by 0.06 dB with the phase of the instant grid. The quad is near
its balanced point for only about 20 ps at each crossing, and the
balanced-point quad noise is about five times the average, so one instant
more or less near a crossing moved the mean. At 32 instants the figure moves
by 0.001 dB when the instants are doubled to 64, at about 5 s of CPU for the
32 runs.

Balanced-point noise figure over its stretch limit
--------------------------------------------------

The noise_figure stretch row (at most 14 dB, the quad held at its balanced
point) reads 14.45 dB at tt, 15.89 dB at ss_hot and 15.47 dB at ff_hot on
the four extracted blocks (``noise`` bench, clean-clone CI run). At the
balanced point the quad sets most of the baseband output noise, and most of
that is its flicker noise at 10 MHz, which falls with the quad's gate area.
Four attempts changed only the quad (M3 to M6 of ``xschem/gilbert.sch``) in
copies of the project, each run with ``signoff sim signoff/gibmix.toml noise
conversion lo_drive --schematic --corner tt,ss_hot``, all four blocks on
their schematics:

.. list-table::
   :header-rows: 1

   * - Quad device
     - NF tt
     - NF ss_hot
     - Gain ss_hot
     - RF pair margin ss_hot
     - lo_drive ss_hot
   * - W 40 L 0.15 (as built)
     - 13.87 dB
     - 15.29 dB
     - 15.55 dB
     - 67.5 mV
     - -0.33 dB
   * - W 40 L 0.30
     - 12.66 dB
     - 15.01 dB
     - 13.70 dB
     - 17.5 mV
     - -0.59 dB
   * - W 80 L 0.15
     - 12.62 dB
     - 14.40 dB
     - 16.14 dB
     - 109.4 mV
     - -0.25 dB
   * - W 80 L 0.30
     - 12.40 dB
     - 14.38 dB
     - 15.01 dB
     - 61.7 mV
     - -0.36 dB
   * - W 160 L 0.15
     - 11.62 dB
     - 13.71 dB
     - 15.96 dB
     - 144.9 mV
     - -0.25 dB

A longer quad loses gain and RF pair margin (the rf_pair_margin and lo_drive
rows would fail), while a wider one helps every figure. Only the quad four
times as wide meets 14 dB, and only on the schematic: the drawn blocks add
0.6 dB at both corners today, so the drawn figure would be about 14.3 dB at
ss_hot. The quad is drawn, so a wider quad means redrawing the Gilbert cell
and the LO entry and checking the LO buffer against four times the gate
load, which this work did not take on. The row stays missed and stands in
``signoff/pending``. The averaged estimate (``noise_figure_averaged``) meets
14 dB at every corner, 10.54 dB at worst.

Divider latches that would not regenerate
-----------------------------------------

The first cut of ``lo_div2`` had tracking and latching pairs of 10 um on
270 ohm loads. A 50 uA start-up pulse decayed at tt, since the latch loop
gain at the balanced point (gm R) was only 1.15. With the pre-stage loads
straight to VDD and DC-coupled to the clock pairs, the latch tail went into
triode at ss_cold (Vds 0.105 V, 1.09 mA), and at ss_hot and ff_hot the
divider did not start, with gm R at 0.83 on the low resistors of 105 C. The
clock pairs are now AC-coupled from the pre-stage with their common mode
from the tap of a split pre-stage load (``pre_c``, about 0.4 V below VDD, so
the clock follows VDD as the latch stack does), and the pairs are 30 um
(tracking) and 40 um (latching) on 360 ohm. Narrower latching pairs (20 um)
did not start at ss_hot. Latching pairs of 60 um, tracking pairs of 14 um or
latch loads of 394 ohm made the ring too slow to lock at 5.0 GHz and -6 dBm
at ss_hot. Runs on the schematic of ``lo_div2`` with the reused leaves
extracted, ``signoff sim signoff/gibmix_iq.toml iq_divider``.

Divider quadrature set by the pre-stage offset
----------------------------------------------

With the pre-stage DC-coupled to the clock pairs, its offset moved the I/Q
spacing by 0.107 degree a mV. AC coupling from ``pre_c`` brought it to 0.04
to 0.085 degree a mV. Clock pairs of 40 um instead of 20 um did not lower the
quadrature sigma (0.43 degree against 0.47 estimated in a mismatch run of 12
samples at tt), because the 1 mA pre-stage is slew-limited on the larger
gate load and its swing fell to 0.135 V at -6 dBm at ss_hot. An 80 um
pre-stage pair lowered the clock swing through its drain capacitance. The
plan's 1 mV of offset sigma would need pairs of about 250 um at the nfet
mismatch measured here (about 4.4 mV um), so the pairs stay at 20 um (clock,
3.6 mV sigma) and 40 um (pre-stage, 2.5 mV), and 12 samples at tt gave a
quadrature sigma of 0.71 degree.

Divider bench figures lost between runs
---------------------------------------

The first ``iq_divider`` deck kept a figure of the 4.6 GHz run as a vector,
which the next ``tran`` removed ("err_low invalid"). The figures are now kept
in ``set`` variables. A 12 ns run was too short for the 21st crossing when
the first crossing after 3 ns came late, so the runs are 12.3 ns and 11.7 ns.

Dummy pair of lo_drive that could not take the tail
---------------------------------------------------

``lo_drive`` first kept the dummy pair of ``lo_buffer``'s output stage
unchanged. With EN_LO low the quad gates still got 0.93 V peak to peak
against 1.05 V with EN_LO high (tt, ``lo_drive`` alone, inputs 1.6 V plus
and minus 0.2 V behind 270 ohm), because the DC-coupled inputs from the
latch sit as high as the dummy gates at VDD, so a 4 um dummy cannot take the
tail. A switch (MS, W 120, under 80 mV at 4 mA) now sits between the input
pair's sources and the tail, and the quads get 0.02 V peak to peak with
EN_LO low. Driven through the same 30 kohm and 0.4 pF hand-over as the
dummy, both paths were half off at the crossing, the tail node dipped to
0.06 V and VB_LO moved by -14 and +12 mV. Driven straight from EN_LO, its
0.1 ns edge kicked VB_LO by 20 mV. The gate is now fed through about 9 kohm
(2 ns), with the tail node above 0.44 V and VB_LO moving by -3.6 and +6 mV.
A dummy of W 12 let the tail current move 3.9% between EN_LO low and high at
ss_hot. At W 16 it moves under 0.6% at every corner.

Start-up pulse at the EN_BIAS rise
----------------------------------

The plan fired the divider's start-up pulse at the EN_BIAS rise in the
wakeup bench. It decayed to about 1e-13 V within 5 ns, while VB_LO lets the
tails conduct only 20 to 30 ns after EN_BIAS, so the divider started at the
same time as with no pulse, from rounding error. The pulse is now fired by
the I latch's own tail, once its load drop passes 0.12 V (about a quarter of
its final value), and the divider reaches 0.1 V 1.4 ns later at tt. Without
any pulse the divider also starts, from an imbalance of about 5e-9 V in the
initial solution, 1 ns later than with it.

Quad drive short of limiting on the latch swing
-----------------------------------------------

With ``lo_drive`` as ``lo_buffer``'s output stage alone (input pair W 60),
the divider's latch swung only 0.380 V peak differential at tt, 0.361 V at
ss_cold and 0.293 V at ss_hot behind its 360, 398 and 318 ohm, and the
``iq_drive_margin`` bench, fed at that swing, read -0.60 dB at tt, -0.37 dB
at ss_cold and -1.70 dB at ss_hot: the latch could not switch the W 60 pair
fully. Three attempts on the output stage alone, with the provisional
stand-in of 0.4 V behind 270 ohm at ss_hot, did not close it. An input pair
of W 120 gave -0.70 dB, since its Miller capacitance on the source cancels
the lower overdrive. 150 ohm loads at 5.3 mA lowered the quad drive by
2.41 dB for 3 dB less input (2.05 dB before), and 300 ohm loads at 2.7 mA
by 1.46 dB, with the quad drive down to 0.44 V. A limiting pre-stage now
sits inside ``lo_drive``: MP1 and MP2 of W 20 on 485 ohm, 1.4 mA from
VB_LO, DC-coupled into MI1 and MI2. The latch then sees a third of the gate
width and swings 0.456 V at tt and 0.354 V at ss_hot, and the row reads
-0.33 dB at ss_hot. With the pre-stage and MI1 and MI2 narrowed to W 40 it
read -0.41 dB, since the narrower pair needs more drive to switch its tail
than it saves in gate load. The pre-stage puts the input pair's gates 0.34 V
below VDD instead of 0.22 to 0.26 V, which moved the EN_LO hand-over: the
tail current moved by -1.18% at ss_hot and -1.81% at ss_cold with the dummy
pair at W 16, +5.9% at W 10 and +0.07% and -1.11% at W 14. At W 13 it moves
by +0.92% and -0.68%. The bench's first stand-in trim set the source edge
from one quadrature difference and came out 10% faster than the latch at
ss_cold (99 against 110 ps), so it now scales amplitude and ramp in three
passes until both match within 0.1 ps and 0.02%.

I/Q supply current over its limit
---------------------------------

With the pre-stage in each ``lo_drive`` (1.48 mA) beside its 4.17 mA output
tail, the I/Q mode drew 28.70 mA at tt (``iq_active`` at most 28 mA, from
``signoff run signoff/gibmix_iq.toml``). The output tail MT is now W 250
instead of W 300 (3.5 mA) and its loads RLP and RLN are L 0.68 instead of
0.51 (227 instead of 206 ohm), so the drive swing at the quad drops by about
8% while the pre-stage keeps the stage limiting. The conversion run then
reads 27.24 mA at tt with a gain of 16.75 dB (16.88 dB before), and the
drive margin -0.08 dB at tt and -0.31 dB at ss_hot. The EN_LO hand-over
moves the tail by -0.43%, +0.01% and -0.91% at tt, ss_hot and ss_cold.

Wakeup bench timed out beside the I/Q mode
------------------------------------------

``make check`` first ran ``signoff/gibmix_iq.toml`` on all eight cores
beside the four block configurations and then beside
``signoff/gibmix.toml``, also on eight, so the machine held up to 16 runs.
Two clean-clone runs passed that way (26 min 49 s and 29 min 5 s). In a
third, five more simulations started by hand ran for two minutes beside it,
and two of the four wakeup runs of ``gibmix`` (250 s of CPU each alone)
passed their 12 minute time-out, which failed ``gibmix`` with an error. The
I/Q configuration now takes six cores, so at most 14 runs share the eight.
