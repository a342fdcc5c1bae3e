# Gibmix

Gibmix is a 2.4 GHz zero-IF double-balanced downconversion mixer, a hard macro
for the receiver of a wireless microcontroller, in SKY130 at 1.8 V. A
common-gate/common-source active balun matches the single-ended RF input to
50 ohm and drives the NMOS RF pair of a Gilbert core on res_high_po loads. A CML
buffer drives the switching quad through coupling capacitors, and two source
followers drive 2 pF of baseband filter each. A mirror bias tree, fed with
100 uA from outside, biases every block and turns it off in power-down. A
SystemVerilog sequencer releases the bias, then the LO buffer, and raises READY
after a fixed count of a 32 MHz clock.

```
            coil (lumped, 20 nH, Q 5.7, outside the drawn core)
              |
RF_IN ---+----+--> balun ==RFP/RFN==> gilbert ==OUTP/OUTN==> follower ==> BB_P, BB_N
                   (CG + CS)          (RF pair + quad)  |      (VDD_BB)
LO_P, LO_N ------> lo_buffer ==LOQP/LOQN==> quad gates  loads (res_high_po, MIM)
IREF ------------> bias ---> VB_* lines to every block
CLK, PD ---------> gibmix_seq ---> EN_BIAS, EN_LO --> bias, lo_buffer;  READY
```

## Results

Figures from `signoff run signoff/gibmix.toml` (its `spec/table.md`) on a clean
clone, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 105 C) and ff_hot (1.98 V, 105 C), on the schematic netlists of the
six leaf cells with their estimated wire capacitances. No row has been run on
an extracted layout yet, because the core is not drawn. The offset is the
mean plus 3 sigma of 30 fixed-seed mismatch samples at each of its corners.

| Row | Limit | At tt | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Conversion gain after wake-up, whole macro, tt | at least 10 | 18.24 | 18.24 | dB | tt | met on the schematic |
| Conversion gain after wake-up, whole macro | at least 10 | 18.24 | 14.14 | dB | ss_hot | met on the schematic |
| Conversion gain, core | at least 10 | 18.24 | 14.14 | dB | ss_hot | met on the schematic |
| Worst S11, 2.3 to 2.5 GHz | at most -8 | -22.9 | -17.5 | dB | ff_hot | met on the schematic |
| Gain at -20 dBm less small-signal gain | -1 to 1 | -0.18 | -0.26 | dB | ss_cold | met on the schematic |
| Baseband offset, mean and 3 sigma | -40 to 40 | 29.8 | 30.4 | mV | ss_cold | met on the schematic |
| Wake-up, release to READY and settling | at most 500 | 405.7 | 405.9 | ns | ss_cold | met on the schematic |
| Power-down supply current | at most 5 | | 0.40 | uA | ff_hot | met on the schematic |
| Active supply current | at most 16 | 12.4 | 12.4 | mA | tt | met on the schematic |
| Model against transistors | -1 to 1 | | | dB | | not built |
| Sequencer bench failures, reset unknowns | 0 | | | | | not built |
| Sequencer flow violations, slack | 0, at least 0 | | | | | not built |
| IIP3 on the model (stretch) | at least -8 | | | dBm | | not built |
| DSB noise figure, estimate from .noise (stretch) | at most 14 | 8.3 | 10.7 | dB | ss_hot | met on the schematic |

The S11 figure at tt comes from `signoff sim signoff/gibmix.toml s11 --corner tt`
on the same netlists, and the power-down current is bound at ff_hot only.
The project adds five rows of its own: the CG gate-to-input ratio (0.042 at
most, limit 0.05), the CG current at tt (1.515 mA, within 2% of 1.5 mA), the
margin from the last settling to READY (197 ns at least), the last settling
(209 ns at most, limit 350 ns) and the quad gate step at EN_LO (7.6 mV at most,
limit 10 mV). What is not built or not met is
listed in `signoff/pending`, which CI prints.

CPU time of one run of each testbench at tt (standby at ff_hot, offset one
sample), from `signoff sim` under `/usr/bin/time`:

| Testbench | CPU | minutes set |
|---|---|---|
| conversion | 6 s | 4 |
| compression | 11 s | 8 |
| s11 | 1 s | 1 |
| noise | 1 s | 1 |
| offset | 3 s | 0.67 |
| wakeup | 193 s | 12 |
| standby | 66 s | 4 |

The whole of `.ci/run` took 261 s of wall time on 8 cores on a clean clone.

## Use

The conversion gain at the typical corner, the main job:

    make conversion

The tests, which CI runs through `.ci/run`:

    make check

`make check` builds the sequencer netlist and the leaf cell netlists from
source, runs the measurement tests, runs `signoff run signoff/gibmix.toml` and
prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command of this machine, with
ngspice, xschem, Yosys (with read_slang) and the sky130A PDK under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
While rows stand in `signoff/pending` the run ends with SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | The six leaf cells (balun, gilbert, loads, lo_buffer, bias, follower) |
| spice/ | gibmix_core and gibmix, hand-written |
| rtl/ | The sequencer, gibmix_seq |
| scripts/ | Synthesis of the sequencer and the writer of its SPICE netlist |
| benches/ | The ngspice testbenches and the wake-up measurement |
| signoff/ | The sign-off configuration, its locked limits and the pending list |
| tests/ | Tests of the wake-up measurement and the planted faults |
| doc/ | The design review table and the design failures |
