Design review
=============

The plan was reviewed before design by working concrete failing cases through
it. Each finding below is tied to the testbench or run that covers it in this
project. Status is one of covered (the run exists and is part of
``signoff run``), open (the run exists and its figure is not met, see
``signoff/pending``) or not built (the part it guards does not exist yet).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - ID
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
     - Status
   * - R1
     - The CG gate hung on a mirror diode of about 1 kohm with no RF ground,
       so the gate followed the source and S11 fell to -4 to -7 dB.
     - blocks s11
     - A 4.2 pF MIM bank from the CG gate to VSS inside the balun. The s11 bench
       prints ``cg_gate_ratio``, held below 0.05 by the own row
       ``cg_gate_grounded`` at every corner. The planted fault
       ``cg_mim_to_rf`` returns that MIM to RF and must fail ``s11``.
     - covered
   * - R2
     - Each Gilbert load drop carries the 10 MHz IF, so a settling read on
       one load never settles.
     - blocks wake
     - The wakeup bench reads the Gilbert current as VDD less the mean of
       OUTP and OUTN. Run once outside CI at tt with the RF source off:
       ``wake_ns`` 405.65 ns with RF on and off, last settling 187.75 ns and
       187.35 ns.
     - covered
   * - R3
     - Reading the follower tails through the BB common mode lets a tail 9
       to 18% off pass.
     - wrong measurement
     - A VDD_BB pin for the follower drains. The wakeup bench prints
       ``settle_tail_follower_ns`` from the VDD_BB source current less the
       charging current of the 2 pF loads. Run once outside CI at tt on the
       schematic with RF off and the tail device currents saved: 152.65 ns
       from VDD_BB and 153.06 ns from the devices, within one LO period.
     - covered
   * - R4
     - 40 ns bias RCs settle the RF pair past 500 ns at ss_cold.
     - blocks wake
     - Bias and coupling RCs of 10 ns or less at tt. The wakeup bench prints
       each settle time, and the own row ``settle_target`` holds the last
       one to 350 ns at every corner.
     - covered
   * - R5
     - With every current fixed, ss_hot and ff_hot fall under 10 dB from a
       15 dB typical.
     - risks gain
     - At least 17 dB at tt on the schematic. The conversion bench runs at
       all four corners on the extracted core, in both configurations.
     - covered
   * - R6
     - A CML tail that starts at EN_LO steps the quad gate common mode.
     - risks wake
     - The tail flows through a narrow dummy pair on the same loads until
       EN_LO, with a slowed hand-over. The wakeup bench prints
       ``quad_step_mv``, held to 10 mV by the own row ``lo_start_step``.
       The RF pair drain margin is held by ``rf_pair_margin`` (R10).
     - covered
   * - R7
     - The CPU budget did not add up.
     - risks CI time
     - Each bench sets ``minutes`` to twice its budget. CPU times at tt are
       in the README.
     - covered
   * - R8
     - Coil series loss and a DC-coupled source moved the CG bias.
     - minor
     - The coil loss is a parallel resistance, and every bench source is
       DC-blocked. The conversion bench prints the CG current from the coil
       current at its operating point, held within 2% of 1.5 mA at tt by the
       own row ``cg_bias``.
     - covered
   * - R9
     - At ss_cold the follower tail loses headroom at the trough of a
       0.18 V swing.
     - minor
     - LVT followers, 120 um wide, for a BB common mode near 0.42 V at
       ss_cold (0.414 V on the schematic, ``doc/failures.rst``). The
       compression bench at ss_cold gives -0.27 dB, within the 0.5 dB that
       the finding asks.
     - covered

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 36 18

   * - Case
     - Failing case
     - Rule, and the test or run that covers it
     - Status
   * - 1
     - Balun, gilbert and loads drawn as separate cells and joined by ideal
       nodes leave every wire between them, and any short or coupling there,
       out of every extracted run.
     - The core is drawn as one cell that places and routes balun, gilbert
       and loads, with the LO entry to the quad. DRC, LVS and the extracted
       gain, S11 and offset reruns apply to that cell. Listed in
       ``signoff/core.toml`` signs off ``rfcore`` alone (DRC, LVS and the
       extracted conversion gain), and ``signoff/gibmix.toml`` simulates
       its extraction in every bench.
     - covered
   * - 2
     - READY comes from a fixed count, so a slow bias at ss_cold can settle
       after READY while the wake row still passes.
     - The wakeup measurement gives no ``wake_ns`` when any tail current or
       the output common mode settles after READY, tested in both orders in
       ``tests/test_wake.py``. The own rows ``settled_before_ready`` and
       ``settle_target`` hold the margin to zero or more and the settling to
       350 ns.
     - covered

Findings on the first cut
-------------------------

The first cut was read and run at the operating point and in transient on
its schematic netlists. The findings and the drawn core's probe and fault
cases are below. Figures are from ``signoff sim`` or ``signoff run`` as
``doc/failures.rst`` records them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - ID
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
     - Status
   * - R10
     - The RF pair sat at Vds less Vdsat of -1.5 mV at ss_hot with the LO
       at rest, and 3 mV at the LO crossings.
     - risks gain
     - The VB_QUAD replica runs at 400 uA with a 530 ohm shift. The
       ``lo_drive`` bench prints ``rf_margin_mv``, the least Vds less
       Vdsat over the last IF period at 0 dBm of LO, from the quad sources
       and a copy of the RF pair device in the bench. The own row
       ``rf_pair_margin`` holds it to 50 mV at every corner.
     - covered
   * - R11
     - The gain fell 1.2 dB at ss_hot when the LO fell from 0 to -3 dBm,
       because the single CML stage was linear and the quad was not
       switched hard.
     - risks gain
     - A limiting pre-stage ahead of the CML stage. The ``lo_drive`` bench
       prints ``lo_drop_db``, held within 0.5 dB by the own row
       ``lo_drive`` at every corner.
     - covered
   * - R12
     - Offset mean plus 3 sigma was 30 mV of 40 on the schematic.
     - risks offset
     - ``make offset-split`` (``scripts/offset_split.py``) reruns the
       offset samples with one block mismatched at a time. The load pair
       set 8.5 mV of the 9.2 mV sigma. It is now two parallel units a side
       with four times the area, interleaved with dummies. The offset row
       runs on the extracted core.
     - covered
   * - R13
     - A probe into a leaf inside ``rfcore`` finds no vector on the
       extraction, which voids the run.
     - blocks s11, wake
     - The CG and CS drains, the CG gate and the quad sources are ports of
       their leaves and labelled nets of ``rfcore``, probed as
       ``xdut.xrf.NET``. The CG current is read from the coil. The s11,
       noise, conversion, lo_drive, offset and wakeup benches were run at
       tt on the extraction before the whole CI.
     - covered
   * - R14
     - The planted CG-MIM fault patched only the schematic, which the
       extraction no longer reads.
     - blocks CI
     - ``cg_mim_to_rf.patch`` returns the MIM bottom plates to RF in the
       schematic and in the balun's layout script alike, so LVS still
       matches, and ``spec:s11`` must fail on the extraction.
     - covered
   * - R15
     - A model split at balun, gilbert and follower names cells that the
       configuration no longer lists once ``rfcore`` is drawn, and would fit
       schematics against an extraction.
     - blocks model_agreement
     - The model bench lists rfcore, lo_buffer, bias and follower in its
       ``cell``. G_rfcore is read at OUTP and OUTN of the extracted core,
       driven by the LO buffer and bias tree and loaded by the follower.
       G_follower comes from an AC run of the follower alone, driven through
       the core's output impedance from an AC run of the core and loaded by
       2 pF. The whole core's gain at BB_P and BB_N, from a separate
       transient, is what the model is compared with (row
       ``model_agreement``, every corner).
     - covered
   * - R16
     - A model that waits for READY, or takes its delay from ``wake_ns``,
       compares READY with itself, and READY moves by about 30 ns with the
       PD phase.
     - check cannot fail
     - ``gibmix_model`` has the core's ports (EN_BIAS, EN_LO) and settles a
       fixed delay after EN_BIAS. The wakeup bench prints
       ``settle_bias_ns``, held to 250 ns by the own row
       ``settle_from_bias`` at every corner. The sequencer bench
       (``benches/seq_tb.sv``, bench ``logic``) runs the model with that
       250 ns delay, releases PD at 23 phases of the clock, and checks READY
       at least 250 ns after EN_BIAS and the model's output settled at READY
       (row ``sequencer_bench``). The reset test
       (``benches/seq_reset_tb.sv``) counts unknown outputs after reset
       (row ``sequencer_reset``).
     - covered
   * - R17
     - A circuit slip moves the block runs and the whole core alike, so the
       agreement row never catches it, and iip3 gates nothing.
     - fault cannot be caught
     - Own rows on the model's conversion gain (``model_gain``, at least
       10 dB) and on its gain at -20 dBm less its small-signal gain
       (``model_compression``, within 1 dB) at every corner. The planted
       fault ``follower_tail_starved.patch`` shrinks each follower tail to
       one 1 um finger, which slews at the -20 dBm swing, and must fail
       ``model_compression``.
     - covered
   * - R18
     - The first drawing carried each 1 mA output through one via2 cut, each
       0.57 mA quad-source riser through one via2 at each end, and the RF
       pair's 2 mA return through a 0.23 um metal1 tap ring, past the kit's
       90 C current figures. No simulation sees it, because the extraction
       has no resistance.
     - blocks tape-out
     - Every DC wire and via of ``rfcore`` is held at half the tech LEF's
       90 C figure at the ff_hot current. The README's current-density
       table lists each branch over 0.1 mA with its current, narrowest wire,
       cut count (counted in the GDS) and margin. The smallest margin is 11%
       (the balun's metal2 load risers), and none is negative.
     - covered, by the table, read at review
   * - R19
     - Both diffusion-edge fingers of the quad belonged to one device, and
       its dummies sat across a diffusion break at twice the poly pitch, so
       one device alone saw the edge. The strip also gave xp five diffusion
       regions against four for xn.
     - risks offset
     - The quad is one diffusion of 18 fingers at the regular pitch: two
       mirrored halves of 8 and an end dummy on each side, regions in the
       literal order OUTP xp OUTN xn ... OUTP, starting and ending on an
       output. xp and xn now have four regions each. LVS matches, and the
       offset row on the extraction reads 9.8 mV (mean plus 3 sigma) at tt,
       against 10.2 mV before.
     - covered
   * - R20
     - Inside the Gilbert cell each LO comb ran 7.8 um beside one output
       track, a differential LO coupling of 0.87 fF onto OUTP and OUTN, and
       the RF combs had different neighbours (rfn to xp 0.68 fF, rfp to xn
       0.26 fF).
     - minor
     - A grounded metal2 shield runs between each LO comb and the output
       tracks, and the xp and xn risers pass both RF combs alike. The
       ``twins`` bench reads the extraction's coupling capacitors, and the
       own row ``lo_twin_coupling`` holds the worst twin pair within
       0.25 fF: -0.035 fF on OUTP and OUTN, 0.049 fF on RFP and RFN, 0 on
       the balun drains. The cross-neighbours now read 0.60 and 0.53 fF.
     - covered
   * - R21
     - The layout scripts had grown to 939 lines. The Gilbert script
       searched 128 masks for a common-centroid order, and numbers of the
       kit's generators (cell height, finger pitch, ring offsets, a default
       guard ring) were copied into the scripts.
     - drifts toward a generator
     - The orders are literal lists, every generator option that a script
       relies on is written out, the finger pitch is read from the bounding
       boxes of generated copies, spacings come from the kit's rule set,
       and ``rfcore.tcl`` takes every position of its children from their
       bounding boxes and port labels. The loads are drawn from single
       resistor and MIM units placed by their bounding boxes. The balun's
       wiring coordinates stay literal numbers, as its drawing. The four
       scripts hold 900 lines.
     - read at review
   * - R22
     - The LO buffer, the bias tree and the followers ran from schematics
       with estimated wiring, while the LO buffer works at 2.45 GHz and the
       lo_drive row had 0.14 dB of its 0.5 dB left at ss_hot.
     - risks lo_drive, gain
     - The three blocks are drawn (``layout/lo_buffer.tcl``, ``bias.tcl``,
       ``follower.tcl``), each with its configuration of kind analog on its
       own limits file: zero DRC errors in KLayout and Magic, an LVS match and
       one row (``lo_buffer_drive``, ``bias_rf_margin``,
       ``follower_conversion_gain``), met at every corner. Every row of
       ``signoff/gibmix.toml`` runs on the four extracted blocks, and
       signoff names only the sequencer's kit cells as simulated from SPICE.
       Each wire between blocks carries one capacitor in ``gibmix_core``
       from the README's floorplan table. lo_drive reads -0.39 dB at ss_hot,
       0.06 dB of it from the drawn LO buffer. The drawing also pushed
       ``lo_start_step`` to 13.2 mV through a slow VB_LOIN line, mended
       with a 300 uA branch (6.2 mV, see the failure notes).
     - covered
   * - R23
     - The planted layout fault's couplings are not a twin pattern (LOQP
       reached the RF input with 12.9 fF and LOQN with none), so the offset
       row mostly caught a one-sided leak.
     - test weaker than it reads
     - The fault is entered twice, aimed at ``offset`` and at
       ``lo_twin_coupling``. Under it the twin figures read 5.80 fF on RFP
       and RFN and 31.16 fF on the balun drains, and the offset -59.7 mV at
       tt. ``tests/test_twins.py`` checks the bench on netlists with known
       couplings, both orders of each pair, and missing or garbled input.
     - covered
   * - R24
     - G_rfcore was read at OUTP and OUTN inside the whole core with the
       real follower on them, and the compression limits were fitted to the
       whole-core run whose gain the model was compared with, so
       ``model_agreement`` and ``model_compression`` were close to
       identities.
     - check cannot fail
     - The model bench now builds the model from block runs alone. The core
       (``gibmix_core`` with the follower cut out by ``split_subcircuit``)
       runs into the follower's gate capacitance, which the follower-alone
       AC run measures (63.0 to 65.4 fF a side; the bench fails if the gate
       conductance is not small). The follower runs alone from the core's
       output impedance, in AC and in transient at the core's output
       amplitude of each level. The model has a core stage and a follower
       stage, each with its own compression fitted from its own runs. The
       whole core with its follower runs only at -40 and -20 dBm, to be
       compared with. The bench prints ``compression_error_db`` beside
       ``gain_error_db``: at most 0.042 dB and 0.051 dB (ss_cold). The
       planted fault ``model_output_halves.patch`` puts the whole
       differential on each output inside the model, 6.05 dB of gain
       error at tt, and must fail ``model_agreement``. Under
       ``follower_tail_starved.patch`` the model reads -2.34 dB of
       compression at ss_cold against -4.58 dB on the transistors, so the
       fault is still caught, and the gap shows what a one-pole model of a
       starved follower leaves out.
     - covered
   * - R25
     - IIP3 came from the model alone, whose order-8 clip was chosen by
       trial.
     - datasheet figure from the wrong source
     - The ``twotone`` bench runs the whole core on the four extracted
       blocks with two -25 dBm tones 10 and 15 MHz above the LO (a 200 ns
       common period) and reads the products at 5 and 20 MHz over that
       period. The own row ``iip3_transistors`` holds the worse side at the
       stretch limit, -8 dBm or more, at every corner: -5.55 dBm at worst
       (ss_cold). The model's IIP3 stays on the ``iip3`` stretch row and
       reads 0.8 to 2.4 dB higher. Outside CI, at tt, a run 3 dB lower
       moved the products by 8.7 to 8.8 dB and IIP3 by less than 0.11 dB, a
       5 ps step moved it by 0.02 dB, and a lone tone left a product floor
       about 60 dB below the products.
     - covered
   * - R26
     - A settling fit that saw no movement returned 0, and the LO delay was
       clamped to the model's time step.
     - check cannot fail
     - ``fit.settle_time`` fails when the signal never leaves the band after
       the start, so an enable that moves nothing fails the bench, and the
       clamp is gone. The model bench prints ``bias_settle_ns`` (90.4 to
       135.0 ns) and ``lo_settle_ns`` (5.3 to 7.8 ns) at every corner. The
       logic bench keeps the model's settling delay at the 250 ns of
       ``settle_from_bias``. ``tests/test_fit.py`` and
       ``tests/test_model_assembly.py`` each check a flat record.
     - covered
   * - R27
     - No test ran the bench's assembly, and the Rapp limit in
       SystemVerilog was never reached.
     - check cannot fail
     - ``tests/test_model_assembly.py`` writes block records with known
       answers (a 30 MHz pole, follower gains that differ at 1 kHz, 10 MHz
       and 50 MHz, a known core compression, a whole core 0.30 dB below
       the model) and runs the bench's ``assemble`` and ``evaluate`` on
       them, Icarus included. Three mutants of ``benches/model.py`` were
       run against it and each failed it: the low-frequency gain taken
       without its pole factor, the follower's gain at 1 kHz used for the
       pole, and the gain error's sign turned. ``tests/test_fit.py`` runs
       the model with the core clip and with the follower clip reached and
       compares the compression with ``fit.describing``.
     - covered
   * - R28
     - The flow's timing run printed only the worst slack, had no
       pulse-width check, and timed the slow corner at ss -40 C alone.
     - check can pass a broken design
     - ``scripts/flow_seq.sh`` runs ``check_setup -verbose`` and the
       minimum-pulse-width check at each corner and fails on any line that
       they report, on any log line of a form it does not expect, and when
       the worst pulse width is not reported as met. It times the routed
       layout at ss 100 C 1.60 V, ss -40 C 1.60 V and ff -40 C 1.95 V and
       prints each setup and hold slack; the worst is 0.154 ns (hold,
       fast), the worst setup 12.36 ns (ss -40 C). Throw-away runs outside
       the project with the clock or the output delays taken out of the
       SDC, or a 16 ns pulse-width limit, each failed the bench.
     - covered
   * - R29
     - The sequencer bench never stopped the clock or sent a PD pulse
       shorter than a cycle, and the reset test always started with the
       clock low and ran only on the RTL.
     - untested mode change
     - ``benches/seq_tb.sv`` stops the clock for 12 cycles between EN_BIAS
       and EN_LO (low) and between EN_LO and READY (high), and again after
       READY, and sends six PD pulses of 2 ps to half a cycle at offsets
       across both clock edges, during a wake-up and after it.
       ``benches/seq_reset_tb.sv`` runs its three cases again with the clock
       high at time zero. The gated clock is then unknown until the first
       clock fall after PD is driven, while every output is known, since PD
       holds every register in its clear. The logic bench reports 1,250
       checks and no failure, and no unknown output.
     - covered
   * - R30
     - The RTL said the latch clock gate never passes a runt pulse, while
       its enable comes straight from the asynchronous PD.
     - comment claims too much
     - The comment in ``rtl/gibmix_seq.sv`` now says that a PD edge near a
       clock rise can leave a runt, why every register on the gated clock
       is then in or leaving its clear, and that STA cannot check it.
     - read at review
   * - R31
     - The noise estimate held the quad at its balanced point, where its
       noise is largest, and counted it at RF and at baseband.
     - figure from the wrong method
     - The ``noise`` bench (``benches/noise.py``) also runs the core with
       the LO buffer taken out and the quad gates held by ideal sources at
       32 instants of the last LO period of its transient, and sums the
       quad's device contributions at 10 MHz: white noise averaged in
       power, as Terrovitis and Meyer average the cyclostationary noise of
       the quad, and flicker noise averaged in amplitude, since it reaches
       the baseband only directly. Flicker noise is 83% of the averaged
       quad noise power at 10 MHz at tt (95% at the balanced point).
       The front term leaves out the quad's own noise at 2.45 GHz (18.5 to
       25.3% of it). ``nf_dsb_avg_db`` reads 7.66 to 10.54 dB (ss_hot).
       64 instants moved it by 0.001 dB, and the held run at the balanced
       point gives the balanced-point quad noise to the last printed digit.
     - covered
   * - R32
     - The README and the datasheet said the model lies within 0.05 dB of
       the transistors, as if it had been checked against an independent
       circuit.
     - claim too strong
     - Both now say what each model row checks: ``model_agreement`` the
       split into block runs against the whole core on the same netlists,
       ``model_gain`` and ``model_compression`` the model's own figures,
       which move with a circuit slip in a block, and ``iip3`` the model's
       two-tone figure, which the transistor row ``iip3_transistors`` now
       stands beside.
     - read at review
   * - R33
     - The follower fault patched only the schematic, so once the follower
       was drawn every bench would simulate the unchanged drawing and the
       fault would no longer be caught.
     - blocks CI
     - ``follower_tail_starved.patch`` draws the same slip in
       ``layout/follower.tcl`` (both tails one 1 um finger), its entry
       rebuilds ``make schematics layout``, LVS matches the patched
       schematic, and ``spec:model_compression`` fails on the extraction.
     - covered
   * - R34
     - The CPU table no longer matched the measured runs, and the work still
       to come (three drawn blocks with their configurations, a two-tone run
       at every corner, two more faults) would bring the whole CI to about
       29 minutes of its 30, with wakeup and standby taking 46 of the 109
       measured CPU minutes.
     - risks the CI limit
     - The wakeup bench releases PD 1 ns after the clock's first rising edge
       instead of the third, reads the gain one IF period from 2 ns after
       READY and ends at 510 ns instead of 590 ns, with a 16 ps step. It
       still prints every figure it did, and ``tests/test_wake.py`` checks
       the deck's release and windows against the RTL's READY count. The
       standby bench averages one settled clock period and ends at 63 ns.
       One run of each went from 148 s to 116 s and from 50 s to 25.5 s of
       CPU. The README's CPU table was recounted from one run of every
       bench, and it gives the time of the clean-clone CI run.
     - covered; the clean-clone CI took 7 min 9 s of wall time,
       18 min 17 s once the LO buffer, the bias tree and the followers were
       drawn, and 20 min 52 s with the model on block runs, the two-tone run
       and the seventh fault
   * - R35
     - The reset test on the flow's netlist was planned in the sequencer
       bench, which has no routed netlist.
     - blocks sequencer rows
     - ``scripts/flow_seq.sh`` compiles ``benches/seq_reset_tb.sv`` with
       ``GATE_LEVEL`` against the routed ``6_final.v`` and the kit's
       functional cell models in its own run folder, with the clock
       starting low and high, and prints ``routed_unknown_outputs``, held
       at zero by the own row ``sequencer_reset_routed``. It samples 2 ns
       after each event, past the flip-flop models' unit delay, and every
       case must end its wake-up with all three outputs high before a
       figure is printed.
     - covered
   * - R36
     - The example layout fault, one LO buffer load drawn with one unit
       fewer, fails LVS, which compares sizes, so no simulated row would be
       tested by it.
     - test weaker than it reads
     - ``loqn_long_exit.patch`` keeps every device and size and changes
       only where LOQN is drawn: it leaves the LO buffer at the top edge on
       a 3 um metal4 strap, 23 fF more than LOQP. LVS matches. Runs with a
       capacitor added to LOQN showed that such a slip moves the RF pair
       margin by only about 0.27 mV a fF, so the lo_drive bench now prints
       the LO common mode at the quad gates against the differential drive,
       held within 1% by the own row ``lo_balance`` (0.058% at worst).
       ``spec:lo_balance`` must fail under the fault.
     - covered
   * - R37
     - A drawn block's schematic has no wire loads, and each block
       configuration simulated its neighbours on their schematics, so the LO
       buffer's row would drive an ``rfcore`` without the quad's drawn
       capacitance and pass where the ``gibmix`` row fails.
     - bench lighter than the product
     - ``make extracted`` runs ``signoff extract`` for the four blocks into
       ``build/extracted``, and each block configuration and
       ``signoff/core.toml`` includes the other three from there. At ss_hot
       each block row equals the same figure in ``signoff/gibmix.toml``
       (README, Block configurations): -0.3875 dB for the LO buffer,
       66.53 mV for the bias tree, 14.932 dB for the followers and the core.
     - covered
   * - R38
     - The plan moved the locked noise_figure row to the averaged method,
       while the specification defines it at the quad's balanced point.
     - row describes the wrong method
     - ``nf_dsb_db`` is computed as before, the same to the last printed
       digit (14.45 dB at tt, 15.89 dB at ss_hot), and stays on the locked
       stretch row. ``nf_dsb_avg_db`` has its own stretch row,
       ``noise_figure_averaged``, at the same 14 dB.
     - covered; noise_figure stays missed at tt, ss_hot and ff_hot
   * - Logic fault
     - READY counted from the PD release rather than from EN_BIAS comes
       before the analog path has settled.
     - risks wake
     - ``ready_from_release.patch`` compares the count with READY_DELAY - 4,
       so READY rises 218.75 ns after EN_BIAS. ``spec:sequencer_bench``
       must fail.
     - covered
   * - Flow
     - The sequencer was never placed and routed or timed on the kit's
       cells.
     - risks the sequencer
     - ``scripts/flow_seq.sh`` runs the kit's stock OpenROAD flow (sky130hd,
       ``flow/config.mk`` and ``flow/constraint.sdc``) with the slow and
       fast Liberty and a 5% derate, then times the final layout one corner
       at a time. It prints ``violations`` (routing and antenna violations,
       slew, capacitance and fanout, KLayout DRC; row
       ``sequencer_routed``) and ``slack_ns``, the worst setup or hold slack
       (row ``sequencer_slack``).
     - covered
   * - Layout fault
     - An LO entry pair drawn as a mirror image can still pass one RF
       input each, which leaks the LO into the RF pair differentially.
     - risks offset
     - ``lo_over_rf_banks.patch`` brings LOQP across the CCP bank and LOQN
       across the CCN bank on metal5. LVS matches, and ``spec:offset``
       must fail on the extraction.
     - covered
   * - Crossings
     - The blocks were never run at the corners that the ranges allow
       beyond the four signed-off ones.
     - risks every row
     - ``make crossings`` runs s11, conversion, compression and lo_drive at
       ff 1.62 V 105 C, ff 1.98 V -40 C, and tt with low and with high
       passives. The figures are in ``doc/crossings.rst``. The CG gate
       ratio read 0.0502 at ff 1.98 V -40 C and was mended with a fifth
       decoupling MIM unit (0.0439).
     - run once, recorded
   * - R44
     - The datasheet omitted that PD must be high while VDD ramps, and
       stated S11 and the power-down current beyond the conditions of their
       runs.
     - claim too strong
     - The datasheet and README state each condition.
     - read at review


Findings on the plan for the I/Q mode
-------------------------------------

The plan of the I/Q mode was read against the landed blocks before it was
built. Each finding below names the row or run of
``signoff/gibmix_iq.toml`` that covers it, with figures from the
configuration's run on the extracted balun, gilbert, loads, follower and
bias and the schematics of ``lo_div2`` and ``lo_drive``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - ID
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
     - Status
   * - R39
     - The I/Q current budget took the bias tree at 0.5 mA instead of its
       1.25 mA, so the mode came to 25.25 mA against a 26 mA limit.
     - risks iq_active
     - Budget from the measured current of ``gibmix``, the divider capped
       at 4 mA (3.84 mA at tt) and the own limit 28 mA. ``iq_wakeup``
       prints each block's current from its load drop beside the supply
       current, and the README lists them beside the budget. The pre-stage
       that ``lo_drive`` needed (R41) took the mode to 28.70 mA, so the
       drive's output tail was cut to 3.5 mA (``doc/failures.rst``, I/Q
       supply current over its limit). Row ``iq_active``: 27.25 mA at tt.
     - covered
   * - R40
     - A trrandom start-up source would set a breakpoint every 5 ps and
       multiply the steps of every I/Q run by about four.
     - risks the CI limit
     - One seeded current pulse of 100 ps into DIVIP, sigma 0.84 uA from
       the 0.43 mV rms that .noise gives there on about 195 fF. The
       conversion benches fire it at time zero. The wakeup bench fires it
       from the I latch's own tail once its load drop passes 0.12 V,
       since a pulse at EN_BIAS decays long before the tails conduct
       (``doc/failures.rst``, Start-up pulse at the EN_BIAS rise). The
       README's CPU table gives one ``iq_conversion`` deck at tt with and
       without it, on one thread: 30.5 s and 30.1 s.
     - covered
   * - R41
     - The latch outputs swing by their own current and load whatever the
       LO2 level, so a gain-at-lower-LO2 row could not show a weak quad
       drive.
     - test weaker than it reads
     - ``benches/iq_drive.sp`` measures the latch's swing, load and edge at
       the corner, feeds both ``lo_drive`` stages from sources matched to
       them, and compares each channel's gain at that swing and 3 dB
       lower. The first ``lo_drive`` read -1.70 dB at ss_hot and gained a
       limiting pre-stage (``doc/failures.rst``, Quad drive short of
       limiting on the latch swing). Row ``iq_drive_margin``: -0.31 dB at
       ss_hot.
     - covered
   * - R42
     - The I/Q wake row alone would pass a last settling after READY or
       beyond the 350 ns budget.
     - test weaker than it reads
     - ``iq_settle_target``, ``iq_settled_before_ready`` and
       ``iq_settle_from_bias`` on the same ``iq_wakeup`` run at every
       corner, over the divider's pre-stage and latches and both drivers
       as well as the tails of ``gibmix``, PD released 1 ns after a rising
       CLK edge. Worst at ss_cold: 230.6 ns, margin 175.3 ns, 136.9 ns
       from EN_BIAS.
     - covered
   * - R43
     - The balun loss from the second RF pair was counted without the
       pair's gate-drain overlap, 1.3 dB instead of about 2.1 dB.
     - minor
     - Budget corrected. At ss_hot on the schematics, the balun's
       differential output at the RF tone reads 6.40 mV in the I/Q mode
       against 7.45 mV in ``gibmix`` (1.31 dB less, under the corrected budget), and each channel
       converts at 13.82 dB (15.55 dB in ``gibmix``), against the 12 dB that the budget asks
       before the second core's wiring.
     - run once, recorded
