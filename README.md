# Gibmix

Gibmix is a 2.4 GHz zero-IF double-balanced downconversion mixer, a hard macro
for the receiver of a wireless microcontroller, in SKY130 at 1.8 V. A
common-gate/common-source active balun matches the single-ended RF input to
50 ohm and drives the NMOS RF pair of a Gilbert core on res_high_po loads. The
LO buffer is a limiting pre-stage followed by a CML stage, which drives the
switching quad through coupling capacitors, and two source followers drive
2 pF of baseband filter each. A mirror bias tree, fed with 100 uA from
outside, biases every block and turns it off in power-down. A SystemVerilog
sequencer releases the bias, then the LO buffer, and raises READY after a
fixed count of a 32 MHz clock.

```
            coil (lumped, 20 nH, Q 5.7, outside the drawn core)
              |
RF_IN ---+----+--> balun ==RFP/RFN==> gilbert ==OUTP/OUTN==> follower ==> BB_P, BB_N
                   (CG + CS)          (RF pair + quad)  |      (VDD_BB)
LO_P, LO_N ------> lo_buffer ==LOQP/LOQN==> quad gates  loads (res_high_po, MIM)
IREF ------------> bias ---> VB_* lines to every block
CLK, PD ---------> gibmix_seq ---> EN_BIAS, EN_LO --> bias, lo_buffer;  READY
```

Every analog block is drawn in Magic Tcl from the kit's device generators and
is clean in DRC and LVS: `rfcore` (the balun, the Gilbert core and the loads),
the LO buffer, the bias tree and the followers. Every bench simulates their
extractions, and each wire between two blocks carries one capacitor estimated
from the floorplan. The sequencer is simulated from the kit's cell netlists.

An I/Q mode, `gibmix_iq`, drives two Gilbert cores from the same balun with
I and Q LOs from a divide-by-two of a 4.9 GHz input. It is built on
transistors and meets its own rows at every corner, with its new LO blocks
not drawn yet (I/Q mode, below).

## Results

The datasheet, with the electrical characteristics over the four corners and
the main curves, is [doc/datasheet.rst](doc/datasheet.rst).

Figures from `signoff run signoff/gibmix.toml` (its `spec/table.md` and
`spec/values.csv`) in `.ci/run` on a clean clone, at the corners tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 105 C, low R,
high C) and ff_hot (1.98 V, 105 C, low R and C). Every transistor row runs
on the extracted `rfcore`, `lo_buffer`, `bias` and `follower` (capacitance
only), with the estimated wires between them in `gibmix_core`. The rows of
the whole macro add the sequencer's kit cells from their SPICE netlists, which
signoff's table therefore marks as on the schematic. The model rows
come from the real-number model in Icarus, fitted at each corner to block
runs on the same netlists. The offset is the mean plus and minus 3 sigma of
30 fixed-seed mismatch samples at each of its corners.

| Row | Limit | At tt | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Conversion gain after wake-up, whole macro, tt | at least 10 | 18.62 | 18.62 | dB | tt | met, extracted blocks |
| Conversion gain after wake-up, whole macro | at least 10 | 18.62 | 14.92 | dB | ss_hot | met, extracted blocks |
| Conversion gain, core | at least 10 | 18.63 | 14.93 | dB | ss_hot | met, extracted blocks |
| Worst S11, 2.3 to 2.5 GHz | at most -8 | -22.6 | -17.0 | dB | ff_hot | met, extracted blocks |
| Gain at -20 dBm less small-signal gain | -1 to 1 | -0.14 | -0.22 | dB | ss_cold | met, extracted blocks |
| Baseband offset, mean and 3 sigma | -40 to 40 | 10.8 | 11.1 | mV | ss_cold | met, extracted blocks |
| Wake-up, release to READY and settling | at most 500 | 405.7 | 405.9 | ns | ss_cold | met, extracted blocks |
| Power-down supply current | at most 5 | | 0.42 | uA | ff_hot | met, extracted blocks |
| Active supply current | at most 16 | 15.09 | 15.09 | mA | tt | met, extracted blocks |
| Model from block runs against the whole core | -1 to 1 | 0.033 | 0.051 | dB | ss_cold | met, model |
| Sequencer bench failures | 0 | 0 | | | | met, Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | | | met, Icarus |
| Sequencer flow violations | 0 | 0 | | | | met, OpenROAD flow |
| Sequencer worst slack, two slow and one fast Liberty, 5% derate | at least 0 | 0.154 | | ns | hold, fast | met, OpenROAD flow |
| IIP3 on the model (stretch) | at least -8 | -1.74 | -3.18 | dBm | ss_cold | met, model |
| DSB noise figure, estimate from .noise, quad at its balanced point (stretch) | at most 14 | 14.45 | 15.89 | dB | ss_hot | missed at tt, ss_hot, ff_hot, extracted blocks |

The power-down supply current of 0.42 uA is with the sequencer's cells
simulated without layout capacitance. Nearly all of it is the clock gate
switching at 32 MHz, which that capacitance raises, so the figure is a lower
estimate.

The noise_figure row is defined at the quad's balanced point, where its
noise is largest, and that estimate counts the quad's noise at 2.45 GHz in
the front term as well as at the baseband output. The own stretch row
`noise_figure_averaged` holds the same estimate with the quad's noise
averaged over the LO period instead (`nf_dsb_avg_db`, below), which meets
14 dB at every corner. Both rows are stretch rows and gate nothing.

The project's own rows, on the same run:
The project's own rows, on the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| CG gate-to-input ratio (`cg_gate_grounded`) | at most 0.05 | 0.0379 | ff_hot |
| CG current at tt (`cg_bias`) | 1.47 to 1.53 mA | 1.492 mA | tt |
| Margin from the last settling to READY (`settled_before_ready`) | at least 0 | 176.1 ns | ss_cold |
| Last settling (`settle_target`) | at most 350 ns | 229.8 ns | ss_cold |
| EN_BIAS to the last settling (`settle_from_bias`) | at most 250 ns | 136.1 ns | ss_cold |
| Quad gate step at EN_LO (`lo_start_step`) | at most 10 mV | 7.7 mV | ff_hot |
| RF pair Vds less Vdsat (`rf_pair_margin`) | at least 50 mV | 66.5 mV | ss_hot |
| Gain at -3 dBm of LO less gain at 0 dBm (`lo_drive`) | -0.5 to 0.5 dB | -0.39 dB | ss_hot |
| LO common mode at the quad gates against the drive (`lo_balance`) | at most 1% | 0.058% | ss_cold |
| IIP3 on transistors, two tones 10 and 15 MHz from the LO (`iip3_transistors`) | at least -8 dBm | -5.55 dBm | ss_cold |
| DSB noise figure, quad averaged over the LO period (`noise_figure_averaged`, stretch) | at most 14 dB | 10.54 dB | ss_hot |
| Conversion gain of the model (`model_gain`) | at least 10 dB | 14.96 dB | ss_hot |
| Model gain at -20 dBm less small-signal gain (`model_compression`) | -1 to 1 dB | -0.18 dB | ss_cold |
| Sequencer outputs unknown after reset on the routed netlist (`sequencer_reset_routed`) | 0 | 0 | |
| Differential LO coupling, worst twin pair (`lo_twin_coupling`) | -0.25 to 0.25 fF | 0.049 fF | RFP and RFN |

`signoff run signoff/core.toml` judges `rfcore` alone and ends with SIGNOFF
PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an
LVS match, and the conversion gain on the extraction at least 14.93 dB
(ss_hot; 20.74 dB at ss_cold), with the blocks around the core on their
extractions. The core's area from the LVS figure is 29,072 um2
(168.1 um by 172.9 um). The other three blocks have configurations of their
own, described under Drawn blocks.

![rfcore, generated by scripts/layout_plot.py](doc/rfcore_layout.png)

Every row is built and every binding row is met. `signoff/pending`, which CI
prints, holds one row of the project's own, with no signoff key since stretch
rows gate nothing: the balanced-point noise figure, missed at three corners
after four recorded attempts on the quad (`doc/failures.rst`, Balanced-point
noise figure over its stretch limit). The crossing corners were not rerun after the LO buffer,
the bias tree and the followers were drawn. Those of the drawn core are recorded in
`doc/crossings.rst`, where every figure is met.

## Model

`model/gibmix_model.sv` is a real-number model of `gibmix_core` with its
ports (EN_BIAS and EN_LO as logic, the RF input as the in-phase envelope of
the available RF voltage against the LO, BB_P and BB_N as reals). It has a
core stage (the gain from the available RF voltage to OUTP and OUTN, a soft
tanh compression and a Rapp limit of order 8) followed by a follower stage
(its gain, compression and limit), one baseband pole for both, the offset,
and the settling after EN_BIAS and EN_LO. The model bench
(`benches/model.py`, bench `model`) simulates at each corner, on the same
extracted netlists as every other bench:

| Run | Circuit | Gives |
|---|---|---|
| Core output impedance (AC, quad balanced) | `gibmix_core` with the follower cut out | R parallel C of the core output, its common mode |
| Follower alone (AC) | follower and bias, driven through that impedance, 2 pF loads | G_follower at 1 kHz, 10 and 50 MHz, and its gate admittance |
| Core at two IFs (10 and 50 MHz, -40 dBm), then at -30 to -10 dBm | the core into the follower's measured gate capacitance on OUTP and OUTN | G_rfcore, the core's compression, the DC offset |
| Follower alone in transient | follower and bias, at the core's output amplitude of each level, 2 pF loads | the follower's compression |
| EN_BIAS step, LO at rest; EN_LO step, LO on | the whole core | the bias settling and the LO path settling |
| Whole core at -40 and -20 dBm | the whole core with its follower | the transistor gain and compression that the model is compared with |

`model/fit.py` fits the pole from the product of the block gains at the two
IFs, and each stage's two compression limits from that stage's own runs.
The model then runs in Icarus (`benches/model_tb.sv`), and the bench prints
its gain and compression, each less the whole core's (`gain_error_db`,
`compression_error_db`), and its IIP3 from tones 10 and 11 MHz from the LO.
The whole-core runs enter no fit.

The model rows check different things (figures from the `model` bench in
the clean-clone CI run, four extracted blocks):

| Row | What it checks |
|---|---|
| `model_agreement` | that the model assembled from block runs, with the follower not simulated inside the core, gives the gain of the whole core on the same netlists: 0.026 to 0.051 dB, and the compression within 0.042 dB. A slip in the model's arithmetic (`model_output_halves.patch`) fails it, a circuit slip moves both sides alike |
| `model_gain`, `model_compression` | the model's own gain (at least 10 dB) and compression (within 1 dB), which move with a circuit slip in a block (`follower_tail_starved.patch`) |
| `iip3` (stretch) | the model's two-tone IIP3, printed beside the transistor figure of `iip3_transistors` |

`tests/test_model_assembly.py` runs the bench's assembly and the model on
block records with known answers, and `tests/test_fit.py` tests the fitting
code and runs the model with each stage's clip reached. The offset's mismatch
sigma is a parameter of the model (`OFFSET_SIGMA_V`, drawn once with `SEED`).
The model bench leaves it at zero and takes only the nominal offset, because
the offset bench's 30 mismatch samples give the figure.

## IIP3 and noise on transistors

The `twotone` bench (`benches/twotone.sp`) drives the whole core with two
-25 dBm tones 10 and 15 MHz above the LO and reads the fundamentals and the
third-order products at 5 and 20 MHz over their 200 ns common period, after
30 ns of start-up. IIP3 is the worse side, extrapolated at a 3:1 slope.
The figures below come from the benches `twotone`, `model` and `noise` in the
clean-clone run of `signoff run signoff/gibmix.toml` (CI), on the four
extracted blocks.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| IIP3, transistors (`twotone.iip3_dbm`) | -3.26 dBm | -5.55 dBm | -3.47 dBm | -1.71 dBm |
| IIP3, model (`model.iip3_dbm`) | -1.74 dBm | -3.18 dBm | -2.68 dBm | -0.78 dBm |
| DSB noise figure, quad at its balanced point (`noise.nf_dsb_db`) | 14.45 dB | 13.79 dB | 15.89 dB | 15.47 dB |
| DSB noise figure, quad averaged over the LO period (`noise.nf_dsb_avg_db`) | 8.28 dB | 7.66 dB | 10.54 dB | 9.61 dB |

The model reads 0.8 to 2.4 dB more IIP3 than the transistors, most at
ss_cold, where the core compresses hardest. Its tones are 10 and 11 MHz at
-30 dBm, and its clip is fitted to the one-tone compression, so it says
little about the third-order products. Outside CI, at tt, the two-tone run
3 dB lower (`signoff sim signoff/gibmix.toml twotone --corner tt --at prf=-28`)
moved the products by 8.7 and 8.8 dB and IIP3 by less than 0.11 dB, and a
copy of the deck with a 5 ps step moved IIP3 by 0.02 dB.

The `noise` bench (`benches/noise.py`) runs the balanced-point deck of the
locked noise_figure row unchanged, and then holds the quad gates with ideal
sources, in place of the LO buffer, at 32 instants of the last LO period of
its transient. At each instant `.noise` gives every device's contribution
at 10 MHz at the baseband output, the quad's devices picked by their gate
nets. The quad's white noise is averaged in power over the instants, after
Terrovitis and Meyer on noise in current-commutating CMOS mixers (IEEE
Journal of Solid-State Circuits, 1999), and its flicker noise, which
reaches the baseband only directly, in amplitude. The front term leaves out
the quad's own noise at 2.45 GHz, which the balanced-point figure counts
twice. The averaged estimate still leaves out the noise that the quad's
common-source capacitance converts at twice the LO, front-end noise
converted from the LO harmonics, LO buffer noise and mismatch. With
64 instants (the bench's `--instants 64`, a run at tt on the four extracted
blocks outside CI) it moved by 0.001 dB.

## Sequencer

`rtl/gibmix_seq.sv` releases EN_BIAS on the third gated clock edge after PD
falls, EN_LO two cycles later and READY ten cycles after EN_BIAS. The
`logic` bench runs `benches/seq_tb.sv`, a self-checking testbench of the
sequencer with the model (whose settling delay is the 250 ns limit of
`settle_from_bias`), and `benches/seq_reset_tb.sv`, a reset test that counts
unknown outputs with the clock starting low and high. The testbench releases
PD at 23 phases of the clock, cuts wake-ups with PD, stops the clock for
12 cycles inside a wake-up and after it, and sends PD pulses of 2 ps to half
a cycle; in the clean-clone CI run it made 1,250 checks with no failure.

The sequencer has no power-on reset, so PD must be held high from power-up
until VDD is within its operating range. With PD low while the supply ramps,
the registers start in an arbitrary state and READY fails: it can be high at
once, before the bias has settled, and fall again.

The `flow` bench runs `scripts/flow_seq.sh`: the kit's stock OpenROAD flow on
sky130hd (`flow/config.mk`, `flow/constraint.sdc`) with the slow and fast
Liberty and a 5% derate, then a timing run of the final layout at each of the
kit's ss 100 C 1.60 V, ss -40 C 1.60 V and ff -40 C 1.95 V Liberty files, in
which `check_setup -verbose` and the minimum-pulse-width check must report
nothing, and then the reset test on the routed netlist with the kit's
functional cell models (`routed_unknown_outputs`, row
`sequencer_reset_routed`). The flow writes that netlist without its fill and
tap cells, so they are not simulated.

Slack of the routed layout from the `flow` bench in the clean-clone CI run:

| Liberty | Setup slack | Hold slack |
|---|---|---|
| ss 100 C 1.60 V | 12.723 ns | 0.620 ns |
| ss -40 C 1.60 V | 12.363 ns | 0.633 ns |
| ff -40 C 1.95 V | 14.433 ns | 0.154 ns |

## Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/cg_mim_to_rf.patch` | CG gate MIMs returned to RF, schematic and drawing | `s11` |
| `tests/faults/lo_over_rf_banks.patch` | LO pair drawn across the CCP and CCN banks | `offset`, and `lo_twin_coupling` in a second entry |
| `tests/faults/follower_tail_starved.patch` | follower tails of one 1 um finger, schematic and drawing | `model_compression` |
| `tests/faults/loqn_long_exit.patch` | LOQN brought out of the LO buffer the long way, on a metal4 strap | `lo_balance` |
| `tests/faults/model_output_halves.patch` | the whole differential on each model output instead of half | `model_agreement` |
| `tests/faults/ready_from_release.patch` | READY counted as if from the PD release | `sequencer_bench` |
| `tests/faults/q_latch_crossed.patch` | the Q latch's outputs crossed into its `lo_drive` | `iq_quadrature`, in `signoff/gibmix_iq.toml` |

In the clean-clone CI run all seven entries were caught: s11 at -4.01 dB
(ss_hot), the offset at -88.0 mV (ss_cold), the twin coupling at 31.16 fF,
the LO balance at 1.41 to 1.67% at the four corners, the model's compression
at -2.34 dB (ss_cold, and past 1 dB at one more corner) with the follower
drawn and extracted, the model's gain error at 6.05 to 6.07 dB at every
corner, and 166 failures of the sequencer bench. Under the follower fault
the transistors compress by 4.58 dB at ss_cold, so the model, which holds
one pole for the core and the follower, reads only half of it, and
`compression_error_db` shows the gap.

## CI time

CPU time of one run of each testbench at tt (standby at ff_hot, offset one
nominal sample), with all four blocks extracted, from `signoff sim` under
`/usr/bin/time` with up to eight runs on the machine at once, beside the
figure measured on the drawn core alone before the other three blocks were
drawn. The four block configurations were timed whole, side by side on two
cores each, as CI runs them.

| Testbench or configuration | CPU, four blocks drawn | CPU, core drawn alone | minutes set |
|---|---|---|---|
| conversion | 35.3 s | 12.9 s | 4 |
| compression | 61.5 s | 21.2 s | 8 |
| s11 | 7.0 s | 2.6 s | 1 |
| twotone | 58.5 s | | 4 |
| noise | 41.2 s (36.0 s for the balanced point alone) | 13.1 s | 4 |
| lo_drive | 62.3 s | 22.2 s | 3 |
| offset | 14.5 s a sample | 3.5 s a sample | 0.67 |
| wakeup | 250 s | 116 s (run alone) | 12 |
| standby | 58.3 s | 25.5 s | 3 |
| model | 251 s (140 s of wall time; 192 s before the split into block runs) | 67 s | 12 |
| logic | 5.9 s | 2.3 s | 1 |
| flow | 93 s (78 s of wall time) | 85 s | 10 |
| twins | 3.1 s | 2.4 s | 1 |
| `signoff/core.toml`, whole | 141 s (77 s of wall time) | | |
| `signoff/lo_buffer.toml`, whole | 240 s (126 s of wall time) | | |
| `signoff/bias.toml`, whole | 238 s (127 s of wall time) | | |
| `signoff/follower.toml`, whole | 132 s (72 s of wall time) | | |

The three drawn blocks bring 2.2 to 2.9 times the CPU to every transistor
bench, against the 1.2 times that the plan estimated. How much of it each
block brings was not measured.

The wakeup bench releases PD 1 ns after the clock's first rising edge, since
with PD high the operating point already holds every register in its clear
and the gated clock low, and it reads the gain and supply current over the
IF period from 409 ns to 509 ns, which starts 2 ns after READY. Its maximum
step is 16 ps. The standby bench averages the supply current over the
second clock period, since the first starts from the operating point and
reads 1.5% high. Together they took 148 s and 50 s of CPU before, on the
same machine.

The whole of `.ci/run` took 28 min 55 s of wall time and 12,815 s of CPU
on 8 cores on a clean clone of the commit that put the I/Q mode on six
cores, with an empty HOME, so it
keeps only about a minute in hand. `signoff/gibmix_iq.toml` runs on six
cores beside the four block configurations and then beside
`signoff/gibmix.toml` on eight, so the machine holds at most 14 runs at
once. Its benches took 1,488 s of wall time and its fault 26 s, and
`signoff/gibmix.toml`'s benches 855 s and its seven fault runs 644 s. With
the I/Q mode on eight cores as well, two earlier clean-clone runs took
26 min 49 s and 29 min 5 s, and a third, with five more simulations on the
machine for two minutes, timed out the wakeup bench of `gibmix`
(`doc/failures.rst`). The I/Q mode's CPU is in its own section.
Its 30 mismatch samples at ss_cold (1,278 s of CPU) would add about 3
minutes at the 7.4 cores that CI keeps busy, past 30 minutes, so they run
in `make iq-mismatch-cold` instead, whose figures the I/Q results give.
Before the I/Q mode, on the commit that assembled the model from block runs and added
the two-tone run, the averaged noise figure and the model fault, CI took
20 min 52 s and 7,596 s of CPU, of which the seven fault runs took 581 s
and `signoff/gibmix.toml`'s benches 497 s. On the commit that drew the LO buffer, the bias tree and the
followers it took 18 min 17 s and 5,228 s of CPU, and before the drawing
7 min 9 s and 1,963 s. The CPU of the twotone, noise, logic and flow rows
above was measured with other runs on the machine.

## Drawn core

`rfcore` is drawn by four Magic Tcl scripts in `layout/`, one for each leaf
and one that places and wires the three, using only the kit's device
generators (`make layout` builds them into `build/layout`). Every generator
option that the drawing relies on (guard rings, contacts, arrays) is written
out, orders are literal lists, and the parent reads the positions of its
children from their bounding boxes and port labels. The balun sits on the
left with the RF input at its left edge. The gilbert cell is placed upside
down to its right, so that RFP stays above RFN on both sides of their short
mirror-image feeds. The LO entry (LOQP, LOQN) runs straight up from the quad
gates to the top edge and crosses no RF or output wire. The loads are turned
under the gilbert cell, so that OUTP and OUTN come down its centre line as a
mirror-image pair into the load tracks.

| Cell | Matching |
|---|---|
| gilbert | RF pair as 14 fingers of 10 um a side in drain-sharing pairs, ABABBAB D ABAABAB with a dummy at each end. Quad as four 10 um fingers a device in two mirrored halves of one diffusion, regions OUTP xp OUTN xn OUTP xp OUTN xn OUTP xn OUTN xp OUTP xn OUTN xp OUTP, with an end dummy at the regular pitch on each side, so that every device has one finger on each side of the centre and none sees the diffusion edge. A grounded metal2 shield runs between each LO comb and the output tracks, and the xp and xn risers pass both RF combs alike |
| loads | RD2 RP2 RN2 RN1 RP1 RD1, single 2.85 um by 4.66 um units; CP and CN banks of four 15.5 um units as mirror images |
| balun | CCP and CCN banks, and the RBP and RBN bias feeds, as mirror images about the RF centre line |

The quad's end dummies are tied whole to OUTP (gate, drain and source), the
net of the regions beside them, because LVS drops a dummy only when its three
terminals are one net. They leave 3.4 fF more on OUTP than on OUTN, against
1.9 pF of output MIM on each.

The nets that benches probe inside the core (d_cg, d_cs, g_cg, rfp, rfn, xp,
xn) are labelled in the top cell, so one probe name such as `xdut.xrf.xp`
serves the schematic and the extraction. Two planted faults are caught on the
extraction: `tests/faults/cg_mim_to_rf.patch` returns the CG gate MIMs to RF
in the schematic and the drawing alike (s11 fails), and
`tests/faults/lo_over_rf_banks.patch` brings the LO pair in from the left over
the CCP and CCN banks, which LVS passes while the LO self-mixes into the
offset (offset and lo_twin_coupling fail).

### Twin coupling

The `twins` bench (`benches/twins.py`) reads the coupling capacitors of the
extracted core and prints, for each twin pair that the LO can reach, the
differential LO coupling (C(LOQP,A) - C(LOQN,A)) - (C(LOQP,B) - C(LOQN,B)):

| Pair | Figure | Now | Under `lo_over_rf_banks.patch` |
|---|---|---|---|
| RFP and RFN | `twins.rf_ff` | 0.049 fF | 5.80 fF |
| balun drains (d_cg, d_cs) | `twins.balun_ff` | 0 fF | 31.16 fF |
| OUTP and OUTN | `twins.out_ff` | -0.035 fF | -0.043 fF |

The own row `lo_twin_coupling` holds the largest of the three within
0.25 fF. Under the layout fault the offset reads -59.7 mV at tt, so the
drawn slip costs about 2 mV for each fF of twin coupling on the RF side,
and 0.25 fF stands for about 0.5 mV, a fiftieth of the 25 mV offset target.
The first drawing had 0.87 fF on OUTP and OUTN. Figures from
`signoff sim signoff/gibmix.toml twins --corner tt` and `offset --corner tt`
on the extraction, on the product and on a copy with the patch applied.

### Current density

Every wire and via that carries DC is held at half of the kit's average
current figure at 90 C (the DCCURRENTDENSITY of the tech LEF), at the
ff_hot current. By Black's equation (0.8 eV, current exponent 2) the
allowed current at 105 C is about 0.6 of that at 90 C, so half leaves some
margin.

| Layer or cut | Kit at 90 C | Rule |
|---|---|---|
| mcon | 0.36 mA a cut | 0.18 mA a cut |
| via1 | 0.29 mA a cut | 0.145 mA a cut |
| via2, via3 | 0.48 mA a cut | 0.24 mA a cut |
| metal1, metal2 | 2.8 mA/um | 1.4 mA/um |
| metal3, metal4 | 6.8 mA/um | 3.4 mA/um |
| li1 | none given | 0.39 mA/um |
| licon | none given | 0.18 mA for each 0.17 um square of cut area |

The tech LEF gives no figure for li1 or licon. For li1 the table takes
metal1's figure scaled by thickness (0.10 um against 0.36 um), halved. For
licon it takes mcon's figure for a cut of the same 0.17 um size, halved and
scaled by area, so a 0.19 um by 2.0 um resistor contact slot counts 2.37 mA.
Inside the generated devices the contacts run the length of every finger
and every resistor end (for example 27 mcon and 29 licon on a 10 um quad
finger, 8 slots and 96 mcon on a CG load end), so the li1 and contacts carry
current only locally and stay far inside the rule.

The currents are those of the ff_hot operating point on the schematic. Cuts
were counted in the GDS that Magic writes, with KLayout, inside a window at
each branch; the margin is 1 less the current over the rule, at the branch's
worst wire or cut.

| Cell | Branch | Current | Narrowest wire | Fewest cuts | Margin |
|---|---|---|---|---|---|
| balun | CG or CS load to its drain, each | 2.00 mA | metal2 1.6 um | via1 16 | 11% |
| balun | CG or CS drain strip, each of 6 | 0.33 mA | metal1 0.26 um, 0.20 mA past its via | via1 11 | 45% |
| balun | CG source to the RF pin | 2.00 mA | metal3 3.7 um | via2 120 | 84% |
| balun | CS source to VSS | 2.00 mA | metal2 3.0 um | via1 16 | 14% |
| balun | CG or CS load resistor ends | 2.00 mA | metal1 5.0 um | licon 8 slots, mcon 96 | 71% |
| balun | VDD rail | 4.00 mA | metal1 and metal2, 2.5 um each | via1 2,190 | 43% |
| balun | VSS rail | 2.00 mA | metal1 2.5 um | | 43% |
| gilbert | RF drain or source region, two fingers | 0.16 mA | metal1 0.23 um | via1 3 | 50% |
| gilbert | xp or xn bus | 1.13 mA | metal2 1.2 um | | 33% |
| gilbert | xp or xn riser to the quad | 1.13 mA | metal3 1.2 um | via2 9 at each end | 48% |
| gilbert | quad region, two fingers | 0.28 mA | metal1 0.23 um, taken all one way | via1 3 | 12% |
| gilbert | OUTP or OUTN track and port | 1.13 mA | metal2 1.2 um | | 33% |
| gilbert | RF pair VSS bus, each half | 1.13 mA | metal2 1.6 um | via1 12 | 35% |
| gilbert | VSS strap, each side | 1.13 mA | metal1 1.4 um | | 43% |
| gilbert | VSS rail | 2.25 mA | metal1 and metal2, 2.0 um each | via1 290 | 60% |
| loads | each load unit | 0.56 mA | metal1 pad 2.8 um | licon 4 slots, mcon 42 | 86% |
| loads | OUTP bracket | 1.13 mA | metal1 2.0 um | via1 15 | 48% |
| loads | OUTN join | 1.13 mA | metal2 1.5 um | via1 9 | 14% |
| loads | output tracks | 1.13 mA | metal3 1.5 um | via2 12 | 61% |
| loads | VDD strap | 2.25 mA | metal1 2.0 um | | 20% |
| loads | VDD and VSS rails | 2.25 mA | metal1 and metal2, 2.0 um each | via1 1,204 | 60% |
| rfcore | OUTP or OUTN, quad to load track | 1.13 mA | metal2 1.0 um | via2 22 | 20% |
| rfcore | VDD strap, loads to the top strip | 2.25 mA | metal1 and metal2, 3.0 um each | via1 1,540 | 73% |
| rfcore | VDD pin strip, the whole core | 6.25 mA | metal1 and metal2, 4.5 um each | via1 108 | 50% |
| rfcore | VSS, gilbert rail to the loads rail | 2.25 mA | metal1 2.0 um | | 20% |
| rfcore | VSS, loads rail to the pin | 2.25 mA | metal1 3.0 um | | 46% |
| rfcore | VSS pin, the whole core | 4.25 mA | metal1 10.0 um | | 70% |
| lo_buffer | VDD rail, lower | 6.4 mA | metal1 and metal2, 3.0 um each | via1 along the rail | 24% |
| lo_buffer | VSS rail | 6.4 mA | metal1 and metal2, 3.0 um each | via1 along the rail | 24% |
| lo_buffer | VDD spine and upper rail, pre-stage | 2.14 mA | metal3 1.9 um, rail metal1 and metal2 2.0 um | via2 16 at the upper rail | 44% |
| lo_buffer | MI1 or MI2 drains, each | 2.11 mA, 0.70 mA a region | metal1 0.26 um and metal2 0.30 um strap, 0.59 mA at the bus | via2 4 a region, via3 12 onto metal4 | 25% |
| lo_buffer | MI sources to the tail bus | 4.23 mA, 0.70 mA a region | the same strap | via2 4 a region | 25% |
| lo_buffer | MT tail, each half | 2.11 mA | metal1 0.40 um, 0.27 mA; tail bus metal3 1.6 um | via1 16 a source region, via2 21 | 52% |
| lo_buffer | RLP or RLN | 2.11 mA | metal1 pad strap 2.81 um | via1 35, via2 24, via3 24 | 46% |
| lo_buffer | MA1 or MA2 drains, each | 1.07 mA, 0.54 mA a region | strap, 0.45 mA at the bus | via2 4 a region, via3 12 | 43% |
| lo_buffer | MTA tail, each half | 1.07 mA | metal1 0.40 um, 0.23 mA | via1 20, via2 15 | 58% |
| lo_buffer | RAP or RAN | 1.07 mA | metal1 2.81 um to the upper rail | via1 35, via2 24, via3 24 | 73% |
| bias | VB_QUAD replica (MPQ, MQR, RQS, MRR) | 0.41 mA | metal1 0.23 um at the MQR centre source, 0.21 mA | via1 2 a MQR drain | 29% |
| bias | VB_LOIN (MPLI, MDLI, RLI) | 0.32 mA | metal1 0.23 um, each MDLI source, 0.16 mA | via1 3 at the MDLI drain | 28% |
| bias | VB_RF (MPRF, MDRF) | 0.21 mA | metal1 0.23 um, 0.11 mA | via1 1 a MPRF drain, 2 a MDRF drain | 64% |
| bias | VB_CG, VB_CS, VB_LO, vb_rr, each with its diode | 0.11 mA | metal1 0.23 um diode source | via1 2 a diode drain | 64% |
| bias | IREF into MREF | 0.10 mA | metal1 0.23 um | via1 2 a MREF drain | 69% |
| bias | pref, MP0 to MN1 | 0.10 mA | metal2 0.5 um | via1 1 a MP0 drain, 2 a MN1 drain | 66% |
| bias | VDD and VSS rails | 1.5 mA | metal1 2.0 um | | 46% |
| follower | VDD_BB rails and strap | 1.77 mA | metal2 strap 2.0 um | via1 196 a rail | 37% |
| follower | MSP or MSN drain, and BB_P or BB_N plate | 0.88 mA | metal2 plate 4.79 um, generator strips 0.23 um at 0.073 mA | via1 6 columns of 14 | 77% |
| follower | MTP or MTN source to VSS | 0.88 mA | metal1 strap 0.36 um, 0.29 mA | none, metal1 to the rail | 42% |
| follower | VSS rail | 1.77 mA | metal1 2.5 um | | 49% |

The first drawing carried each output through one via2 cut (1.13 mA against
0.24 mA), each xp and xn riser through one via2 at each end, the RF pair's
VSS return through a 0.23 um metal1 tap ring, the balun's 4 mA through a
2.5 um metal1 rail, and the outputs down 0.5 um of metal2. The rows of the
LO buffer, the bias tree and the followers were counted the same way, on
their own GDS. In the bias tree a 0.9 um via1 column holds 3 cuts, and the
worst margins there are cut counts.

## Drawn blocks

The LO buffer, the bias tree and the followers are drawn as leaves of their
own, one Magic Tcl script each in `layout/`, in the same way as the core's
leaves. Each script flattens its generated devices into its own cell, because
the generator's cell names repeat from one Magic run to the next and would
overwrite the cells of another block in `build/layout`.

| Block | Size | Area (LVS) | Matching |
|---|---|---|---|
| lo_buffer | 70.0 um by 90.4 um | 6,329 um2 | MI1 and MI2 as 10 um fingers in drain-sharing slots A B B A A B, MA1 and MA2 as A B B A, each strip between two dummies. RLP and RLN, and RAP and RAN, as adjacent mirror images. The coupling capacitors, their bias feeds and the LOQP and LOQN exits as mirror pairs about the centre line |
| bias | 105.4 um by 18.3 um | 1,926 um2 | One PMOS row of 60 unit fingers (10 um by 0.5 um) sharing gate and source, in a literal order mirrored about the centre, the reference MP0 at both ends and in the centre. MREF and MN1 as A B B A between dummies |
| follower | 17.3 um by 30.8 um | 534 um2 | The two followers and their tails as mirror images about the VSS rail on the centre line |

The analog area so far, the sum of the four LVS figures, is 37,861 um2. The
nets that benches probe inside the LO buffer (c_p, c_n) are labelled in its
top cell, as the core's are.

### Floorplan

![The four drawn blocks as the floorplan places them, generated by scripts/layout_plot.py](doc/floorplan.png)

`rfcore` sits in the middle, the LO buffer above its LO entry with LOQP and
LOQN centred on the core's, the followers to its right with their inputs
level with OUTP and OUTN, and the bias tree under the balun's bias inputs.
`scripts/layout_plot.py` (`make plot`) places the blocks from their bounding
boxes and port labels with a 10 um channel between neighbours, and prints
the wires between blocks. Each wire's capacitance is its length from port to
port times the nominal area and edge capacitance of its layer to the
substrate, from the extraction rules of Magic's sky130A technology file.
`gibmix_core` carries one capacitor for each, and twin wires take the longer
of the two.

| Net | From | To | Length | Layer, width | fF/um | C |
|---|---|---|---|---|---|---|
| loqp, loqn | lo_buffer | rfcore | 11 um | metal3, 1 um | 0.094 | 1.0 fF |
| outp, outn | rfcore | follower | 45 um | metal4, 1 um | 0.082 | 3.7 fF |
| vb_cg, vb_cs, vb_rf | bias | rfcore | 10 um | metal2, 0.5 um | 0.084 | 0.9 fF |
| vb_loin | bias | lo_buffer | 233 um | metal2, 0.5 um | 0.084 | 19.7 fF |
| vb_lo | bias | lo_buffer | 235 um | metal2, 0.5 um | 0.084 | 19.8 fF |
| vb_quad | bias | lo_buffer | 207 um | metal2, 0.5 um | 0.084 | 17.4 fF |
| vb_sf | bias | follower | 196 um | metal2, 0.5 um | 0.084 | 16.6 fF |

The nets that reach the macro's pins (RF_IN, LO_P, LO_N, BB_P, BB_N, IREF)
leave from the blocks' outer edges and carry no estimate, and EN_BIAS and
EN_LO wait for the sequencer's place in the floorplan. OUTP and OUTN leave
`rfcore` from pads over the loads, so their wires cross the loads on metal4.

### Block configurations

Each drawn block has its own configuration of kind analog,
`signoff/NAME.toml` on the limits file `signoff/NAME.limits.toml`, which is
the project's own and not locked, with the four corners of `gibmix`: zero DRC
errors in KLayout and Magic, an LVS match, the extraction, and one row on the
block. The other blocks are simulated from their extractions: `make
extracted` runs `signoff extract signoff/gibmix.toml CELL` for the four
blocks into `build/extracted`, and every block configuration, and
`signoff/core.toml`, includes the other three from there. CI runs the four
configurations side by side on two cores each, then `signoff/gibmix.toml`.

| Configuration | Row | Limit | At ss_hot | Same figure in gibmix.toml |
|---|---|---|---|---|
| core | `core_conversion_gain` (conversion) | at least 10 dB | 14.932 dB | 14.932 dB (`conversion_gain`) |
| lo_buffer | `lo_buffer_drive` (lo_drive) | -0.5 to 0.5 dB | -0.3875 dB | -0.3875 dB (`lo_drive`) |
| bias | `bias_rf_margin` (lo_drive) | at least 50 mV | 66.53 mV | 66.53 mV (`rf_pair_margin`) |
| follower | `follower_conversion_gain` (conversion) | at least 10 dB | 14.932 dB | 14.932 dB (`conversion_gain`) |

The figures agree to the last digit, because each configuration simulates the
same four extractions as `gibmix`. Figures from the clean-clone CI run.
With every block on its schematic (`signoff sim signoff/gibmix.toml lo_drive
conversion --corner ss_hot --schematic`, no wire loads inside the blocks) the
same figures read -0.328 dB, 67.47 mV and 15.55 dB, so a block configuration
that drove schematic neighbours would have seen a lighter load than the
product: the four drawings together cost 0.06 dB of LO drive and 0.6 dB of
gain at ss_hot.

### LO balance

The LO reaches the quad gates through the LO buffer's coupling capacitors, and
a one-sided load on LOQP or LOQN puts a common-mode LO on the quad gates,
which takes RF pair margin. The lo_drive bench prints `lo_balance_pct`, the
common mode (LOQP + LOQN)/2 at the LO frequency against the differential drive
LOQP - LOQN, from their Fourier components over 73 whole LO periods at 0 dBm.
The own row `lo_balance` holds it within 1%. It reads 0.044 to 0.058% at the
four corners. With a capacitor added to LOQN alone in the extracted netlist,
it read 0.97% for 15 fF and 1.87% for 30 fF at ss_hot, where the same 30 fF
took only 7.9 mV of the RF pair margin, so a path slip of tens of fF passes
every other row. These runs were made before the VB_LOIN branch was raised
to 300 uA, which moved the clean figure at ss_hot from 0.052 to 0.049%.

The planted layout fault `tests/faults/loqn_long_exit.patch` brings LOQN out
of the LO buffer at its top edge, along the bottom edge and up the right edge
on a 3 um metal4 strap, while LOQP still drops straight out of its bottom
plate. LVS matches, and the extraction gives LOQN 79.8 fF against 57.1 fF on
LOQP. In the clean-clone CI run the LO balance read 1.41 to 1.67% under it,
1.67% at ss_cold, and `lo_balance` failed at every corner.

## I/Q mode

`gibmix_iq` is the I/Q version of the macro, a second top level beside
`gibmix` that a zero-IF receiver needs to tell the wanted signal from its
image. One balun drives two Gilbert cores on their own loads. Their quads
are switched by I and Q LOs from a static divide-by-two of a 4.6 to 5.0 GHz
input, and four followers drive BBI and BBQ. `balun`, `gilbert`, `loads`,
`follower`, `bias` and the sequencer are reused unchanged, and `gibmix`
with its locked rows stays as it is.

```
            coil (lumped, 20 nH, Q 5.7)
              |
RF_IN ---+----+--> balun ==RFP/RFN==+==> gilbert (I) ==OUTIP/OUTIN==> follower ==> BBI_P, BBI_N
                                    |    loads (I)
                                    +==> gilbert (Q) ==OUTQP/OUTQN==> follower ==> BBQ_P, BBQ_N
                                         loads (Q)
LO2_P, LO2_N --> lo_div2 ==DIVI, DIVQ==> lo_drive (I), lo_drive (Q) ==LOIP/LOIN, LOQP/LOQN==> quad gates
IREF ---> bias ---> VB_* lines;   CLK, PD ---> gibmix_seq ---> EN_BIAS, EN_LO;  READY
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS, VDD_BB, RF_IN, IREF, CLK, PD, READY | as `gibmix` | |
| LO2_P, LO2_N | input | Twice the LO frequency, 4.6 to 5.0 GHz, 0 dBm available into 100 ohm differential |
| BBI_P, BBI_N, BBQ_P, BBQ_N | output | I and Q baseband, each loaded by 2 pF |

`lo_div2` (xschem) terminates LO2 in 100 ohm, couples it into a limiting
pre-stage, and clocks two CML latches in a loop with one inversion. The
master latch gives I and the slave gives Q, so Q lags I by 90 degrees of the
LO, which puts the wanted sideband (RF above the LO) at a baseband Q that
leads I. The sense is fixed by wiring, and the divider's start state only
inverts I and Q together. The clock pairs are AC-coupled from the
pre-stage, with their common mode from a tap of its load, so that pre-stage
offset does not reach the I/Q spacing. `lo_drive` (xschem, two instances) is
the CML output stage of `lo_buffer` with the tail steered into a dummy pair
while EN_LO is low and the AC coupling to the quad gates, with a 1.5 mA
limiting pre-stage in front of its input pair and a switch between that
pair's sources and the tail, which opens while EN_LO is low because the
pre-stage holds the pair's gates nearly as high as the dummy gates. The
plan had no pre-stage there: the
latch swings only 0.35 to 0.46 V, which does not switch the output pair
fully, and the quad-drive margin read -1.70 dB at ss_hot without it
(`doc/failures.rst`). `iqcore`, `gibmix_iq_core` and `gibmix_iq` are
hand-written SPICE in `spice/`, with an estimated capacitor on each wire
between blocks (its length, layer and capacitance per micron in a comment).

Every tail of the divider and the drivers is mirrored from VB_LO, which PD
pulls to VSS, so the mode needs no enable of its own beyond EN_LO. The
operating point leaves the latches at their balanced, metastable state and
transient devices make no noise, so each bench starts the divider with one
seeded current pulse of 100 ps into DIVIP, whose sigma (0.84 uA) is the
charge of the 0.43 mV rms that .noise gives there, on about 195 fF. The
conversion benches fire it at time zero. The wakeup bench fires it once the
I latch's tail has started to conduct, since a pulse at the EN_BIAS rise
dies away before the tails have current.

The datasheet covers `gibmix` alone. The I/Q mode's model and datasheet
section come once its new blocks are drawn, and the crossing corners were
not run on it.

### Results

Figures from `signoff run signoff/gibmix_iq.toml` in `.ci/run` on a clean
clone, at the four corners of `gibmix`. `balun`, `gilbert`, `loads`,
`follower` and `bias` are simulated from their own extractions, `lo_div2`
and `lo_drive` from their schematics (not drawn yet), so signoff's table
marks every row as on the schematic. The mismatch rows take 30 fixed-seed
samples at tt. Those at ss_cold were run once by `make iq-mismatch-cold`
on the same circuits, outside CI, to keep CI within 30 minutes (its
`spec/values.csv` in `build/signoff/iq_mismatch_cold`).

| Row | Figure | Limit | At tt | Worst | Where |
|---|---|---|---|---|---|
| `iq_gain_i` | Conversion gain of I, RF 10 MHz above the LO, -40 dBm | at least 10 dB | 16.75 dB | 13.26 dB | ss_hot |
| `iq_gain_q` | Conversion gain of Q, same run | at least 10 dB | 16.75 dB | 13.26 dB | ss_hot |
| `iq_irr` | Image rejection, same run | at least 40 dB | 84.8 dB | 78.8 dB | ss_cold |
| `iq_irr_mismatch` | Image rejection, each of 30 mismatch samples | at least 30 dB | 36.82 dB | 35.15 dB | ss_cold sample 12, `make iq-mismatch-cold` |
| `iq_offset_i` | I offset, LO on, RF off, mean and 3 sigma of 30 samples | -40 to 40 mV | -10.68 to 9.45 mV | -10.62 to 9.56 mV | ss_cold, `make iq-mismatch-cold` |
| `iq_offset_q` | Q offset, same samples | -40 to 40 mV | -10.11 to 13.02 mV | -10.03 to 13.19 mV | ss_cold, `make iq-mismatch-cold` |
| `iq_s11` | Worst S11, 2.3 to 2.5 GHz | at most -8 dB | -21.84 dB | -16.56 dB | ff_hot |
| `iq_compression` | Gain at -20 dBm less small-signal gain, worse channel | -1 to 1 dB | -0.088 dB | -0.130 dB | ss_cold |
| `iq_drive_margin` | Gain with the lo_drive inputs 3 dB below the latch swing less the gain at it, worse channel | -0.5 to 0.5 dB | -0.080 dB | -0.312 dB | ss_hot |
| `iq_divider_range` | Output period over 20 cycles against twice the LO2 period, 4.6 and 5.0 GHz at -6 dBm | -0.1 to 0.1% | 0.0035% | -0.0060% | ss_cold |
| `iq_quadrature` | Q lag behind I at the quad gates less 90 degrees, 4.9 GHz at 0 dBm | -1 to 1 degree | -0.197 | -0.284 | ss_cold |
| `iq_wake` | PD release to READY and every settling, Q leading I after READY | at most 500 ns | 405.7 ns | 405.9 ns | ss_cold |
| `iq_settle_target` | PD release to the last settling, divider and driver tails included | at most 350 ns | 204.1 ns | 230.6 ns | ss_cold |
| `iq_settled_before_ready` | READY less the last settling | at least 0 | 201.6 ns | 175.3 ns | ss_cold |
| `iq_settle_from_bias` | EN_BIAS to the last settling | at most 250 ns | 110.8 ns | 136.9 ns | ss_cold |
| `iq_standby` | Supply current, PD high, CLK and LO2 running | at most 5 uA | | 0.42 uA | ff_hot |
| `iq_active` | Supply current when ready | at most 28 mA | 27.25 mA | | tt |

The worst mismatch sample at tt is sample 12 at 36.82 dB (30 samples from
36.82 to 73.21 dB). Each channel's gain is 1.9 dB under that of `gibmix` at
tt (18.63 dB) and 1.7 dB under it at ss_hot (14.93 dB), its conversion_gain row in the same CI run. At ss_hot on the
schematics the balun's output at the RF tone is 1.31 dB lower than in
`gibmix`, the load of the second RF pair (copies of the two conversion decks
that also print the balun's output, `signoff sim --schematic --corner
ss_hot`, run once outside CI).

The planted fault `tests/faults/q_latch_crossed.patch` crosses the Q
latch's outputs into its `lo_drive`. Every device stays in place and Q then
leads I at the quad gates, which `iq_quadrature` reads as 179.7 to 179.9
degrees at the four corners.

### Supply current

Each block's current at tt from `signoff sim signoff/gibmix_iq.toml
iq_wakeup --corner tt` on the final circuits (the same run that CI makes,
with the leaves extracted), over the IF period after READY, from its load drop over a replica of its load resistor at the corner
(the followers from VDD_BB), beside the plan's budget:

| Block | Measured | Plan |
|---|---|---|
| balun, CG and CS | 1.49 and 1.49 mA | as `gibmix` |
| gilbert, I and Q cores | 2.97 and 2.97 mA | the second core 2 mA more than `gibmix` |
| lo_div2, pre-stage | 0.96 mA | 1 mA |
| lo_div2, I and Q latches | 1.44 and 1.44 mA | 1.5 mA each, the divider at most 4 mA |
| lo_drive, I and Q pre-stages | 1.48 and 1.48 mA | none |
| lo_drive, I and Q output stages | 3.49 and 3.49 mA | 4 mA each |
| follower, four (VDD_BB) | 3.13 mA | the second pair 1.5 mA more than `gibmix` |
| the rest: bias tree, sequencer and what the load drops miss | 1.40 mA | bias tree 1.25 mA |
| supply, VDD and VDD_BB | 27.25 mA | 24.25 mA, limit 28 mA |

The second Gilbert core draws 2.97 mA where the plan took 2 mA, and the
drivers' pre-stages add 2.96 mA that the plan did not have, while the output
stages draw 1 mA less than planned. That leaves 0.75 mA under the limit at
tt.

The plan took each `lo_drive` at 4 mA. With its pre-stage the mode drew
28.70 mA, so the output tail was cut to 3.5 mA on larger loads
(`doc/failures.rst`, I/Q supply current over its limit).

### CPU

CPU of one run of each I/Q testbench at tt (standby at ff_hot), from
`signoff sim` under `/usr/bin/time` with one core each and at most one other
run on the machine:

| Testbench | CPU | Runs in CI |
|---|---|---|
| iq_conversion | 38.8 s | 4 corners and 30 samples at tt |
| iq_conversion deck alone, one thread, with the start-up pulse | 30.5 s | |
| iq_conversion deck alone, one thread, without it | 30.1 s | |
| iq_compression | 67.7 s | 4 |
| iq_drive | 105.8 s | 4 |
| iq_divider | 20.0 s | 4, and 4 more under the planted fault |
| iq_s11 | 5.4 s | 4 |
| iq_wakeup | 343.3 s | 4 |
| iq_standby | 42.5 s | ff_hot |
| `signoff/gibmix_iq.toml`, whole | 3,602 s (11 min 0 s of wall time on 8 cores, alone) | |
| `make iq-mismatch-cold` | 1,278 s (3 min 30 s of wall time) | outside CI |

The pulse costs nothing that the timing can tell from the spread between
runs. Without it the divider still starts, from an imbalance of a few nV in
the initial solution, and every figure of the run moves by under 0.01 dB or
0.2 dB of rejection. The pulse is kept so that the start does not depend on
rounding.

A 10 ps maximum step serves every I/Q transient except the divider's own
runs (5 ps). Against 5 ps it moved each gain by 0.008 dB and the image
rejection, offsets and settling times by nothing that the rows see, at 0.57
of the CPU.

`make iq-conversion` runs the I/Q conversion at tt.

## Use

The conversion gain at the typical corner, the main job:

    make conversion

The tests, which CI runs through `.ci/run`:

    make check

`make check` builds the sequencer netlist, the leaf cell netlists and the
four drawn blocks from source and extracts them, runs the measurement tests,
runs `signoff run` on `signoff/gibmix_iq.toml` beside `signoff/core.toml`,
`signoff/lo_buffer.toml`, `signoff/bias.toml` and `signoff/follower.toml`,
then on `signoff/gibmix.toml` once the four block configurations are done,
prints each log and `signoff/pending`, and fails if any run failed. With
`PDK_ROOT` unset, or pointing where there is no `sky130A/libs.tech`, every
target stops at once and says so.

The I/Q conversion at the typical corner, with its gains, offsets and image
rejection:

    make iq-conversion

Outside CI, `make iq-mismatch-cold` runs the I/Q conversion's 30 mismatch
samples at ss_cold into `build/signoff/iq_mismatch_cold`, `make crossings` runs the shortest benches at the crossing
corners, `make offset-split` reruns the offset samples with one block
mismatched at a time, and `make plot` redraws the pictures of the core and
the floorplan and the datasheet's curves (it installs matplotlib into a virtual environment
under `build/`).

## Tools

The project needs `signoff`, the sign-off command of this machine, with
ngspice, xschem, Magic, netgen, KLayout, Yosys (with read_slang), Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the
sky130A PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
While rows stand in `signoff/pending` the run ends with SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | The eight leaf cells (balun, gilbert, loads, lo_buffer, bias, follower, and lo_div2 and lo_drive of the I/Q mode) |
| spice/ | rfcore, gibmix_core and gibmix, and iqcore, gibmix_iq_core and gibmix_iq, hand-written |
| layout/ | Magic Tcl scripts of balun, gilbert, loads, rfcore, lo_buffer, bias and follower |
| rtl/ | The sequencer, gibmix_seq |
| model/ | The real-number model and the fitting code |
| flow/ | The OpenROAD flow configuration and constraints of the sequencer |
| scripts/ | Synthesis of the sequencer, the writer of its SPICE netlist, the flow script, the crossing and offset-split runs and the plots |
| benches/ | The ngspice testbenches, the wake-up measurement, the twin-coupling bench, the model bench, the sequencer testbenches, and the I/Q testbenches with the image-rejection and I/Q wake-up measurements |
| signoff/ | The sign-off configurations (gibmix, core, lo_buffer, bias, follower, gibmix_iq), their limits (those of gibmix and core locked) and the pending list |
| tests/ | Tests of the wake-up measurement, the twin-coupling bench, the fitting code and the image-rejection measurement, and the planted faults |
| doc/ | The datasheet and its plots, the design review table, the design failures, the crossing corners and the pictures of the core and the floorplan |
