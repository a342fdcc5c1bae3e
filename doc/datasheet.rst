Gibmix datasheet
================

Gibmix is a 2.4 GHz zero-IF double-balanced downconversion mixer, a hard
macro for the receiver of a wireless microcontroller in SKY130 at 1.8 V. It
converts a single-ended RF input from a 50 ohm source to a differential
baseband output that drives 2 pF of filter input on each side. A power-up
sequencer clocked at 32 MHz takes it out of power-down in a fixed order and
raises READY once the bias and the LO path have settled.

Features
--------

- Conversion gain of at least 14.9 dB from -40 to 105 C and 1.62 to 1.98 V
  (18.6 dB typical).
- Input match better than -10.0 dB from 2.3 to 2.5 GHz over the operating
  conditions, and better than -17.0 dB at the four signed-off corners, with a
  20 nH coil to VSS.
- Double-balanced Gilbert core: LO and RF feedthrough cancel at the baseband
  output, and the offset is within 11.1 mV (mean plus and minus 3 sigma)
  without trim.
- Limiting LO buffer: the gain moves by less than 0.39 dB when the LO falls
  from 0 to -3 dBm.
- 15.09 mA active at 1.8 V, 0.42 uA in power-down at 1.98 V and 105 C with
  the sequencer's cells simulated without layout capacitance. Nearly all of it
  is the clock gate switching at 32 MHz, which that capacitance raises, so the
  figure is a lower estimate.
- READY 406 ns after the release of PD, at least 176 ns after the last bias
  current has settled.
- IIP3 of -5.55 dBm or more at every corner (-3.26 dBm typical), from a
  two-tone run on transistors.
- A real-number SystemVerilog model (``model/gibmix_model.sv``), assembled at
  each corner from runs of the core and the follower apart, whose gain lies
  within 0.051 dB of the whole core on the same netlists.

Block diagram
-------------

::

                coil (lumped, 20 nH, Q 5.7, outside the drawn core)
                  |
    RF_IN ---+----+--> balun ==RFP/RFN==> gilbert ==OUTP/OUTN==> follower ==> BB_P, BB_N
                       (CG + CS)          (RF pair + quad)  |      (VDD_BB)
    LO_P, LO_N ------> lo_buffer ==LOQP/LOQN==> quad gates  loads (res_high_po, MIM)
    IREF ------------> bias ---> VB_* lines to every block
    CLK, PD ---------> gibmix_seq ---> EN_BIAS, EN_LO --> bias, lo_buffer;  READY

The common-gate device of the balun sets the 50 ohm input match and the
common-source device gives the antiphase RF. The RF pair drives the
switching quad, whose gate common mode is set by a replica so that the RF
pair stays in saturation. The balun, the Gilbert core and its loads form
``rfcore``, the drawn core. The LO buffer, the bias tree and the followers
are drawn as blocks of their own, and every figure below is simulated on the
extractions of all four.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - Core supply, 1.62 to 1.98 V
   * - VDD_BB
     - supply
     - Follower drains, at the VDD voltage
   * - RF_IN
     - input
     - Single-ended RF, 2.3 to 2.5 GHz, from a DC-blocked 50 ohm source.
       The coil to VSS holds it at 0 V DC
   * - LO_P, LO_N
     - input
     - LO, 0 dBm available into 100 ohm differential
   * - IREF
     - input
     - 100 uA reference current into the pin
   * - CLK
     - input
     - 32 MHz clock, which may run in power-down
   * - PD
     - input
     - Power-down, active high, asynchronous to CLK. Must be high while VDD
       ramps up
   * - READY
     - output
     - High once the bias and the LO path have settled
   * - BB_P, BB_N
     - output
     - Differential baseband, each side loaded by 2 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD and VDD_BB
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - RF frequency
     - 2.3
     - 2.45
     - 2.5
     - GHz
   * - LO power into 100 ohm differential
     - -3
     - 0
     -
     - dBm
   * - Reference current
     -
     - 100
     -
     - uA
   * - Clock
     -
     - 32
     -
     - MHz
   * - Baseband load, each side
     -
     - 2
     -
     - pF

Electrical characteristics
--------------------------

Every figure comes from one run of ``signoff run signoff/gibmix.toml`` in
``.ci/run`` on a clean clone of the commit that assembled the model from
block runs and added the two-tone run and the averaged noise figure. Min and max are over the four signed-off
corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot
(1.62 V, 105 C, low R, high C) and ff_hot (1.98 V, 105 C, low R and C). Typ is
tt.
The source column gives the netlist: E is the extracted ``rfcore``, LO
buffer, bias tree and followers (capacitance only) with the estimated wires
between them, E+S adds the sequencer's kit cells on their SPICE netlists, and M
is the real-number model fitted at that corner. RF is 10 MHz above a 2.45 GHz
LO at 0 dBm, and RF powers are available powers from 50 ohm.

.. list-table::
   :header-rows: 1
   :widths: 30 24 8 8 8 6 6 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Bench
   * - Conversion gain
     - RF -40 dBm, from the available RF voltage to the differential
       baseband
     - 14.93
     - 18.63
     - 20.74
     - dB
     - E
     - conversion
   * - Conversion gain after wake-up
     - whole macro, one IF period from 2 ns after READY
     - 14.92
     - 18.62
     - 20.73
     - dB
     - E+S
     - wakeup
   * - Gain at -20 dBm less small-signal gain
     - RF -20 and -40 dBm
     - -0.22
     - -0.14
     - -0.11
     - dB
     - E
     - compression
   * - Input return loss S11, worst in band
     - 2.3 to 2.5 GHz
     - -23.52
     - -22.58
     - -17.02
     - dB
     - E
     - s11
   * - Gain at -3 dBm of LO less gain at 0 dBm
     -
     - -0.39
     - -0.14
     - -0.05
     - dB
     - E
     - lo_drive
   * - Output offset, mean minus and plus 3 sigma
     - LO on, no RF, 30 mismatch samples, tt and ss_cold only
     - -8.78
     - -8.78, +10.78
     - +11.08
     - mV
     - E
     - offset
   * - IIP3
     - two tones 10 and 15 MHz from the LO, -25 dBm each, worse side
     - -5.55
     - -3.26
     - -1.71
     - dBm
     - E
     - twotone
   * - IIP3 of the model
     - two tones 10 and 11 MHz from the LO, -30 dBm each
     - -3.18
     - -1.74
     - -0.78
     - dBm
     - M
     - model
   * - Noise figure, double sideband, quad at its balanced point
     - estimate from .noise, the specification's definition
     - 13.79
     - 14.45
     - 15.89
     - dB
     - E
     - noise
   * - Noise figure, double sideband, quad averaged over the LO period
     - estimate from .noise at 32 instants of the LO period
     - 7.66
     - 8.28
     - 10.54
     - dB
     - E
     - noise
   * - Baseband pole
     - fitted from the gain at 10 and 50 MHz
     - 166.3
     - 203.1
     - 250.7
     - MHz
     - M
     - model
   * - Supply current, active
     - READY high, without IREF and the LO source, tt only
     -
     - 15.09
     -
     - mA
     - E+S
     - wakeup
   * - Supply current, power-down
     - CLK and LO running, sequencer cells without layout capacitance,
       ff_hot only
     -
     -
     - 0.42
     - uA
     - E+S
     - standby
   * - PD release to READY
     - PD released 1 ns after a CLK edge
     - 405.55
     - 405.66
     - 405.94
     - ns
     - E+S
     - wakeup
   * - EN_BIAS to the last current settled within 2%
     - tails and output common mode
     - 89.3
     - 109.5
     - 136.1
     - ns
     - E+S
     - wakeup
   * - READY less the last settling
     -
     - 176.1
     - 202.8
     - 223.1
     - ns
     - E+S
     - wakeup

At fast transistors, 1.98 V and -40 C, inside the operating conditions, the
worst S11 in band is -10.0 dB (Crossing corners: one run of
``make crossings`` outside CI, on the extracted ``rfcore`` with the other
blocks on their schematics).

In the same run, the ``model`` bench gives the model's conversion gain,
assembled from runs of the core and of the follower apart, as 14.96 dB at ss_hot, 18.66 dB at tt and 20.79 dB at
ss_cold. It lies 0.026 to 0.051 dB above the whole core with its follower on
the same netlists, and its compression at -20 dBm within 0.042 dB. That
comparison checks the split of the model into blocks and the model's
arithmetic, not the netlists, which both sides share. The model's IIP3 is
0.8 to 2.4 dB above the transistors' (most at ss_cold), because its clip is
fitted to the one-tone compression, so the IIP3 row above is the transistor
figure.

Both noise figures (``noise`` bench, same run) are estimates, because
ngspice has no periodic noise analysis. The specification defines the noise figure with the quad held at
its balanced point, where its noise is largest, and that estimate also counts
the quad's own noise at 2.45 GHz in the front term as well as at the
baseband output. The averaged figure holds the quad gates at 32 instants of
the LO period and averages the quad's white noise in power and its flicker
noise in amplitude (after Terrovitis and Meyer, noise in current-commutating
CMOS mixers, IEEE Journal of Solid-State Circuits, 1999), without the
quad's noise at 2.45 GHz in the front term. Both leave out the noise that the
quad's common-source capacitance converts at twice the LO, noise folded from
the LO harmonics, LO buffer noise near the carrier and mismatch.

Power-down and wake-up
----------------------

While PD is high the sequencer's registers are cleared, its clock is held
off by a latch clock gate, EN_BIAS and EN_LO are low, and the bias tree
turns every mirror off. The supply current is then 0.42 uA at 1.98 V and
105 C, with CLK and the LO running and the sequencer's cells simulated
without layout capacitance. Nearly all of it is the clock gate switching at
32 MHz, which that capacitance raises, so the figure is a lower estimate.

The sequencer has no power-on reset, so PD must be held high from power-up
until VDD is within its operating range. With PD low while the supply ramps,
the registers start in an arbitrary state and READY fails: it can be high at
once, before the bias has settled, and fall again.

PD is asynchronous to CLK. Its release passes two synchronising registers,
so EN_BIAS rises on the third gated clock edge after the release. EN_LO
follows two cycles later (62.5 ns), which steers the LO buffer tail from a
dummy pair into the signal pair without a step at the quad gates (at most
7.7 mV). READY rises ten cycles after EN_BIAS (312.5 ns), so it comes at
most 13 cycles (406.25 ns) after the release. The bias currents and the
output common mode are within 2% of final at most 136.1 ns after EN_BIAS at
every corner, so READY has at least 176 ns of margin. Asserting PD in the
middle of a wake-up clears every output at once, and a later release starts
the sequence again.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Event
     - Time
     - Condition
   * - EN_BIAS
     - third gated CLK edge
     - after the PD release
   * - EN_LO
     - EN_BIAS + 62.5 ns
     - two cycles
   * - READY
     - EN_BIAS + 312.5 ns
     - ten cycles, at most 406.25 ns after the release

The sequencer (``rtl/gibmix_seq.sv``) is 43 kit cells and 30 tap cells
(529 um2) after the stock OpenROAD flow on sky130hd. The routed layout has no
violation, and its worst slack with a 5% derate over the kit's ss 100 C,
ss -40 C (both 1.60 V) and ff -40 C 1.95 V Liberty is 0.154 ns (hold, ff);
the worst setup slack is 12.36 ns (ss -40 C). OpenSTA's ``check_setup`` and
minimum-pulse-width check report nothing (``flow`` bench). The self-checking
sequencer bench around the model (``logic`` bench: PD released at 23 phases
of the clock, the clock stopped inside and after a wake-up, PD pulses
shorter than a cycle) and the reset test, with the clock starting low and
high, pass with no failure and no unknown output, and so does the reset test
on the routed netlist.

Area
----

The drawn core ``rfcore`` (balun, Gilbert core and loads) is 168.1 um by
172.9 um, 29,072 um2, the LO buffer 6,329 um2, the bias tree 1,926 um2 and
the followers 534 um2, 37,861 um2 of analog blocks (LVS figures). The blocks
are placed by a floorplan but not yet assembled into one cell, and the
sequencer's flow uses a 60 um by 60 um die, so the area of the whole macro
is not known.

Not met and not built
---------------------

- The double-sideband noise figure estimate at the quad's balanced point,
  which the specification defines, is (``noise`` bench, same run) 14.45 dB at tt, 15.89 dB at ss_hot and
  15.47 dB at ff_hot, over the 14 dB of its stretch row (13.79 dB at
  ss_cold). The row gates nothing. A quad four times as wide reads 13.71 dB
  at ss_hot on the schematic, but is not drawn. Averaged over the LO period
  the estimate is 7.66 to 10.54 dB.
- The macro is not drawn as one cell: the wires between the four drawn
  blocks are estimates from the floorplan.
- The offset has no trim.
- The I/Q pair with a divide-by-two LO is later work.

Curves
------

The curves are generated by ``scripts/datasheet_plots.py`` (``make plot``)
and committed. Each comes from ``signoff sim`` on the extracted ``rfcore``,
LO buffer, bias tree and followers, run on the commit that assembled the
model from block runs.

.. figure:: plots/gain_lo_power.png

   Conversion gain against LO power, RF -40 dBm 10 MHz above the LO, at tt
   and ss_hot (``signoff sim benches/plots.toml gain_lo``). From 0 to
   -6 dBm of LO the gain falls 0.43 dB at tt and 1.18 dB at ss_hot.

.. figure:: plots/s11.png

   S11 against frequency at the four corners
   (``signoff sim benches/plots.toml s11_sweep``).

.. figure:: plots/compression.png

   Gain against RF level less the gain at -40 dBm at tt: the core alone at
   OUTP and OUTN into the follower's gate capacitance, the whole core at
   BB_P and BB_N at -40 and -20 dBm, and the model assembled from the block
   runs (``signoff sim signoff/gibmix.toml model``). The core's input 1 dB
   compression point is about -11.3 dBm, interpolated between -15 and
   -10 dBm, and the model's -10.8 dBm.

.. figure:: plots/wakeup.png

   Wake-up of the whole macro with its sequencer at tt, PD released 1 ns
   after a CLK edge (``signoff sim signoff/gibmix.toml wakeup``). The
   currents and the output common mode are averaged over each LO period
   and divided by their final values.
