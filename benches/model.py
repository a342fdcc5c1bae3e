#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fit  # noqa: E402
from fit import FitError  # noqa: E402

LO_HZ = 2.45e9
FIRST_IF = 10e6
SECOND_IF = 50e6
SMALL_DBM = -40.0
CORE_LEVELS_DBM = (-30.0, -20.0, -15.0, -10.0)
WHOLE_LEVELS_DBM = (-40.0, -20.0)
LARGE_DBM = -20.0
TWO_TONE_DBM = -30.0
TWO_TONE_MHZ = (10.0, 11.0)
SETTLE_BAND = 0.02
MODEL_STEP_NS = 0.25
AC_FREQUENCIES = (1e3, FIRST_IF, SECOND_IF)

# a follower input conductance above this share of the core's output
# conductance would not be a capacitor
INPUT_CONDUCTANCE_SHARE = 0.01

PREAMBLE = """\
.include {header}
.include {netlist}
.include {probe}
.include {split}
.include {root}/spice/gibmix_core.spice

* supplies and reference
Vdd vdd 0 {{vdd}}
Vbb vdd_bb 0 {{vdd}}
Vref vref 0 {{vdd}}
Iref vref iref 100u
"""

RF_SOURCE = """\
* RF from a DC-blocked 50 ohm source
Rrf rf_s rf_b 50
Cblk rf_b rf 100p
"""

LO_RUNNING = """\
* LO at 0 dBm into 100 ohm, ideal balun
Vlop lo_ps 0 sin(0 0.4472 {lo})
Vlon lo_ns 0 sin(0 -0.4472 {lo})
Rlop lo_ps lop 50
Rlon lo_ns lon 50
"""

LO_AT_REST = """\
* LO source at rest, so the quad stays at its balanced point
Rlop lop 0 50
Rlon lon 0 50
"""

BASEBAND_LOADS = """\
Cbbp bbp 0 2p
Cbbn bbn 0 2p
"""

# whole core at -40 and -20 dBm: the transistor figures that the model is
# compared with, never used in its fit
WHOLE_LEVELS = """Gibmix model check: whole core at {level:g} dBm
{preamble}
Ven en 0 {{vdd}}
{rf}
Vrf rf_s 0 sin(0 {amplitude} {first})
{lo}
Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
{loads}
.save v(bbp) v(bbn)
.tran 10p 130n 30n 10p

.control
run
linearize v(bbp) v(bbn)
let bbp = v(bbp)
let bbn = v(bbn)
set wr_singlescale
set wr_vecnames
wrdata whole_level_{level:g}.dat bbp bbn
.endc
.end
"""

# drawn core with the LO buffer and the bias tree, the follower replaced by
# its measured input capacitance, at one or two tones
CORE_RUN = """Gibmix model fit: core at {level:g} dBm into the follower's input capacitance
{preamble}
Ven en 0 {{vdd}}
{rf}
Vrf rf_s rf_m sin(0 {amplitude} {first})
Vrf2 rf_m 0 sin(0 {second_amplitude} {second})
{lo}
Xdut vdd 0 rf lop lon iref en en outp outn gibmix_core_split cload={cload}
.save v(outp) v(outn)
.tran 10p 130n 30n 10p

.control
run
linearize v(outp) v(outn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat outp outn
.endc
.end
"""

# differential output impedance of the core alone with the quad balanced
CORE_IMPEDANCE = """Gibmix model fit: core output impedance
{preamble}
Ven en 0 {{vdd}}
{rf}
Vrf rf_s 0 dc 0
{lo}
Xdut vdd 0 rf lop lon iref en en outp outn gibmix_core_split cload=0
Itestp 0 outp dc 0 ac 1
Itestn 0 outn dc 0 ac -1

.control
op
let common = (v(outp)+v(outn))/2
echo "output_cm = $&common"
foreach frequency {frequencies}
  ac lin 1 $frequency $frequency
  let real_part = real(v(outp)-v(outn))
  let imaginary_part = imag(v(outp)-v(outn))
  echo "impedance_$frequency = $&real_part $&imaginary_part"
  destroy
end
.endc
.end
"""

# follower alone with the bias tree, driven through the core's output
# impedance and loaded by 2 pF on each side: gain from its gates and the
# admittance of each gate
FOLLOWER = """Gibmix model fit: follower from the core's output impedance
{preamble}
Ven en 0 {{vdd}}
Xbias vdd 0 iref en vb_cg vb_cs vb_rf vb_loin vb_lo vb_quad vb_sf bias
Vinp src_p 0 dc {common} ac 0.5
Vinn src_n 0 dc {common} ac -0.5
Rsrcp src_p inp {resistance}
Rsrcn src_n inn {resistance}
Csrcp inp 0 {capacitance}
Csrcn inn 0 {capacitance}
Vgatep inp gatep dc 0
Vgaten inn gaten dc 0
Xfollower vdd_bb 0 gatep gaten bbp bbn vb_sf follower
{loads}

.control
op
let common = (v(bbp)+v(bbn))/2
echo "output_cm = $&common"
foreach frequency {frequencies}
  ac lin 1 $frequency $frequency
  let gain = (v(bbp)-v(bbn))/(v(gatep)-v(gaten))
  let real_part = real(gain)
  let imaginary_part = imag(gain)
  echo "gain_$frequency = $&real_part $&imaginary_part"
  let admittance = i(vgatep)/v(gatep)
  let conductance = real(admittance)
  let susceptance = imag(admittance)
  echo "admittance_$frequency = $&conductance $&susceptance"
  destroy
end
.endc
.end
"""

# follower alone in transient at the core's output amplitude of one RF level
FOLLOWER_LEVEL = """Gibmix model fit: follower at the core output of {level:g} dBm
{preamble}
Ven en 0 {{vdd}}
Xbias vdd 0 iref en vb_cg vb_cs vb_rf vb_loin vb_lo vb_quad vb_sf bias
Vinp gatep 0 dc {common} sin({common} {half} {first})
Vinn gaten 0 dc {common} sin({common} {minus_half} {first})
Xfollower vdd_bb 0 gatep gaten bbp bbn vb_sf follower
{loads}
.save v(gatep) v(gaten) v(bbp) v(bbn)
.tran 10p 130n 30n 10p

.control
run
linearize v(gatep) v(gaten) v(bbp) v(bbn)
let gate = v(gatep)-v(gaten)
let output = v(bbp)-v(bbn)
set wr_singlescale
set wr_vecnames
wrdata follower_level_{level:g}.dat gate output
.endc
.end
"""

# EN_BIAS step with the LO source at rest, EN_LO two clock cycles later
SETTLING = """Gibmix model fit: settling from EN_BIAS
{preamble}
Venb enb_s 0 pulse(0 {{vdd}} 10n 0.5n 0.5n 1 2)
Renb enb_s enb 50
Venl enl_s 0 pulse(0 {{vdd}} 72.5n 0.5n 0.5n 1 2)
Renl enl_s enl 50
{rf}
Vrf rf_s 0 dc 0
{lo}
Xdut vdd 0 vdd_bb rf lop lon iref enb enl bbp bbn outp outn gibmix_core_probe
{loads}
.save v(enb) v(enl) v(vdd) v(outp) v(outn) v(bbp) v(bbn) i(vbb)
+ v(xdut.xrf.d_cg) v(xdut.xrf.d_cs) v(xdut.xlo.c_p) v(xdut.xlo.c_n)
.tran 100p 600n 0 100p

.control
run
linearize
let en_bias = v(enb)
let en_lo = v(enl)
let tail_gilbert = v(vdd)-(v(outp)+v(outn))/2
let tail_cg = v(vdd)-v(xdut.xrf.d_cg)
let tail_cs = v(vdd)-v(xdut.xrf.d_cs)
let tail_lo = 2*v(vdd)-v(xdut.xlo.c_p)-v(xdut.xlo.c_n)
let tail_follower = -i(vbb)-2p*(deriv(v(bbp))+deriv(v(bbn)))
let out_cm = (v(bbp)+v(bbn))/2
set wr_singlescale
set wr_vecnames
wrdata settling.dat en_bias en_lo tail_gilbert tail_cg tail_cs tail_lo tail_follower out_cm
.endc
.end
"""

# EN_LO step with the bias already up and the LO running
LO_PATH = """Gibmix model fit: LO path from EN_LO
{preamble}
Venb enb 0 {{vdd}}
Venl enl_s 0 pulse(0 {{vdd}} 5n 0.5n 0.5n 1 2)
Renl enl_s enl 50
{rf}
Vrf rf_s 0 dc 0
{lo}
Xdut vdd 0 vdd_bb rf lop lon iref enb enl bbp bbn gibmix_core
{loads}
.save v(enl) v(xdut.loqp) v(xdut.loqn)
.tran 5p 45n 0 5p

.control
run
linearize v(enl) v(xdut.loqp) v(xdut.loqn)
let en_lo = v(enl)
let lo_swing = v(xdut.loqp)-v(xdut.loqn)
set wr_singlescale
set wr_vecnames
wrdata lo_path.dat en_lo lo_swing
.endc
.end
"""

BIAS_SIGNALS = ("tail_gilbert", "tail_cg", "tail_cs", "tail_follower", "out_cm")


def probe_subcircuit(source):
    """gibmix_core with its core outputs brought out as two more ports."""
    with open(source) as handle:
        text = handle.read()
    pattern = re.compile(r"^\.subckt gibmix_core (.*)$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1 or len(re.findall(r"^\.ends gibmix_core\b", text, re.MULTILINE)) != 1:
        raise FitError(f"{source} does not hold exactly one gibmix_core subcircuit")
    text = pattern.sub(lambda match: f".subckt gibmix_core_probe {match.group(1)} outp outn", text)
    return re.sub(r"^\.ends gibmix_core\b", ".ends gibmix_core_probe", text, flags=re.MULTILINE)


def split_subcircuit(source):
    """gibmix_core without its follower: the core outputs become ports and carry cload each."""
    with open(source) as handle:
        text = handle.read()
    header = re.compile(r"^\.subckt gibmix_core (.*)$", re.MULTILINE | re.IGNORECASE)
    follower = re.compile(r"^Xfollower (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) follower\s*$", re.MULTILINE)
    ports = header.findall(text)
    instances = follower.findall(text)
    if len(ports) != 1 or len(instances) != 1:
        raise FitError(f"{source} does not hold one gibmix_core with one follower instance")
    supply, ground, positive, negative, output_p, output_n, _ = instances[0]
    removed = (supply, output_p, output_n)

    # the follower's supply and outputs must reach nothing else
    body = follower.sub("", text)
    for name in removed:
        if len(re.findall(rf"(?<![\w.]){re.escape(name)}(?![\w.])", body)) != 1:
            raise FitError(f"{name} of the follower reaches more than the port list of gibmix_core")
    kept = [port for port in ports[0].split() if port not in removed]
    loads = (f"* the follower's measured input capacitance on each core output\n"
             f"Cfollowerp {positive} {ground} {{cload}}\nCfollowern {negative} {ground} {{cload}}")
    text = follower.sub(loads, text)
    text = header.sub(lambda match: f".subckt gibmix_core_split {' '.join(kept)} {positive} {negative} cload=0", text)
    return re.sub(r"^\.ends gibmix_core\b", ".ends gibmix_core_split", text, flags=re.MULTILINE)


def run_ngspice(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path, "-o", log], cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise FitError(f"ngspice {name} failed (exit {result.returncode}): {'; '.join(errors[:3]) or 'see ' + log}")
    return text


def printed(text, name, count=1):
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FitError(f"'{name} = ...' was printed {len(found)} times")
    try:
        values = [float(field) for field in found[0].split()]
    except ValueError:
        raise FitError(f"'{name} = {found[0]}' is not a number")
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"'{name} = {found[0]}' is not finite")
    if len(values) != count:
        raise FitError(f"'{name}' has {len(values)} values, {count} expected")
    return values if count > 1 else values[0]


def differential(record, positive, negative):
    return [p - n for p, n in zip(record[positive], record[negative])]


def run_model(folder, name, parameters, tone_dbm, first_mhz, second_mhz, start_ns, stop_ns):
    root = os.getcwd()
    work = os.path.abspath(os.path.join(folder, name))
    os.makedirs(work, exist_ok=True)
    values = dict(parameters, TONE_DBM=tone_dbm, FIRST_MHZ=first_mhz, SECOND_MHZ=second_mhz, START_NS=start_ns, STOP_NS=stop_ns, STEP_NS=MODEL_STEP_NS)
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", os.path.join(work, "model.vvp")]
    for key, value in values.items():
        command += ["-P", f"model_tb.{key}={float(value):.9g}"]
    command += [os.path.join(root, "benches", "model_tb.sv"), os.path.join(root, "model", "gibmix_model.sv")]
    for step in (command, ["vvp", "-n", "model.vvp"]):
        result = subprocess.run(step, cwd=work, capture_output=True, text=True)
        if result.returncode != 0:
            raise FitError(f"{step[0]} for the model run {name} failed: {result.stderr.strip() or result.stdout.strip()}")
    return fit.read_columns(os.path.join(work, "model.dat"), ("bb_p", "bb_n"))


def model_gain_db(folder, name, parameters, level):
    """The model's gain at one RF level, 10 MHz from the LO."""
    record = run_model(folder, name, parameters, level, FIRST_IF / 1e6, 0.0, 1000.0, 1100.0)
    output = differential(record, "bb_p", "bb_n")
    return fit.decibels(abs(fit.tone(record["time"], output, FIRST_IF)) / fit.available_amplitude(level))


def model_figures(folder, parameters):
    """Conversion gain, compression at -20 dBm and IIP3 of the model in Icarus."""
    gains = {name: model_gain_db(folder, name, parameters, level) for name, level in (("small", SMALL_DBM), ("large", LARGE_DBM))}

    # two tones 10 and 11 MHz from the LO, products at 9 and 12 MHz
    low, high = TWO_TONE_MHZ
    record = run_model(folder, "two_tone", parameters, TWO_TONE_DBM, low, high, 1000.0, 2000.0)
    output = differential(record, "bb_p", "bb_n")
    tones = {frequency: abs(fit.tone(record["time"], output, frequency * 1e6)) for frequency in (2 * low - high, low, high, 2 * high - low)}
    iip3 = min(
        fit.iip3_dbm(TWO_TONE_DBM, tones[low], tones[2 * low - high]),
        fit.iip3_dbm(TWO_TONE_DBM, tones[high], tones[2 * high - low]))
    return {"gain_db": gains["small"], "compression_db": gains["large"] - gains["small"], "iip3_dbm": iip3}


def read_log(folder, name):
    try:
        with open(os.path.join(folder, f"{name}.log"), errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FitError(f"cannot read the {name} log: {error.strerror}")


def tone_at(folder, name, positive, negative, frequency):
    record = fit.read_columns(os.path.join(folder, f"{name}.dat"), (positive, negative))
    return fit.tone(record["time"], differential(record, positive, negative), frequency), record


def follower_input(log, core_resistance):
    """The follower's gate admittance at the first IF as a capacitance, per side."""
    conductance, susceptance = printed(log, f"admittance_{FIRST_IF:g}", 2)
    if not susceptance > 0:
        raise FitError(f"the follower's gate admittance {conductance:.6g}{susceptance:+.6g}j S is not capacitive")
    if abs(conductance) * core_resistance / 2 > INPUT_CONDUCTANCE_SHARE:
        raise FitError(f"the follower's gate conductance {conductance:.6g} S is not small against the core's output")
    return susceptance / (2 * math.pi * FIRST_IF)


def simulate(folder):
    """Block runs at this corner, and the whole core that the model is compared with."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise FitError(f"{key} is not set")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    probe = os.path.join(folder, "gibmix_core_probe.spice")
    with open(probe, "w") as handle:
        handle.write(probe_subcircuit("spice/gibmix_core.spice"))
    split = os.path.join(folder, "gibmix_core_split.spice")
    with open(split, "w") as handle:
        handle.write(split_subcircuit("spice/gibmix_core.spice"))

    preamble = PREAMBLE.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], probe=probe, split=split, root=os.getcwd())
    common = dict(preamble=preamble, rf=RF_SOURCE, loads=BASEBAND_LOADS)
    running = dict(common, lo=LO_RUNNING.format(lo=LO_HZ))
    resting = dict(common, lo=LO_AT_REST)
    frequencies = " ".join(f"{frequency:g}" for frequency in AC_FREQUENCIES)
    first = LO_HZ + FIRST_IF

    with ThreadPoolExecutor(max_workers=2) as pool:
        # core alone, then the follower from its output
        impedance = pool.submit(run_ngspice, folder, "core_impedance", CORE_IMPEDANCE.format(frequencies=frequencies, **resting))
        later = [pool.submit(run_ngspice, folder, f"whole_level_{level:g}", WHOLE_LEVELS.format(
            level=level, amplitude=2 * fit.available_amplitude(level), first=first, **running)) for level in WHOLE_LEVELS_DBM]
        later.append(pool.submit(run_ngspice, folder, "settling", SETTLING.format(**resting)))
        later.append(pool.submit(run_ngspice, folder, "lo_path", LO_PATH.format(**running)))

        log = impedance.result()
        core_cm = printed(log, "output_cm")
        resistance, capacitance = fit.parallel_rc(complex(*printed(log, f"impedance_{FIRST_IF:g}", 2)), FIRST_IF)
        log = run_ngspice(folder, "follower", FOLLOWER.format(
            common=f"{core_cm:.6g}", resistance=f"{resistance / 2:.6g}", capacitance=f"{2 * capacitance:.6g}",
            frequencies=frequencies, **common))
        cload = f"{follower_input(log, resistance):.6g}"

        # core into that capacitance: two small tones, then each level alone
        small = fit.available_amplitude(SMALL_DBM)
        core = [pool.submit(run_ngspice, folder, "core_tones", CORE_RUN.format(
            name="core_tones", level=SMALL_DBM, amplitude=2 * small, second_amplitude=2 * small,
            first=first, second=LO_HZ + SECOND_IF, cload=cload, **running))]
        core += [pool.submit(run_ngspice, folder, f"core_level_{level:g}", CORE_RUN.format(
            name=f"core_level_{level:g}", level=level, amplitude=2 * fit.available_amplitude(level), second_amplitude=0,
            first=first, second=LO_HZ + SECOND_IF, cload=cload, **running)) for level in CORE_LEVELS_DBM]
        for job in core:
            job.result()

        # follower alone at the core's output amplitude of each level
        amplitudes = {SMALL_DBM: abs(tone_at(folder, "core_tones", "outp", "outn", FIRST_IF)[0])}
        for level in CORE_LEVELS_DBM:
            amplitudes[level] = abs(tone_at(folder, f"core_level_{level:g}", "outp", "outn", FIRST_IF)[0])
        jobs = [pool.submit(run_ngspice, folder, f"follower_level_{level:g}", FOLLOWER_LEVEL.format(
            level=level, common=f"{core_cm:.6g}", half=f"{amplitude / 2:.6g}", minus_half=f"{-amplitude / 2:.6g}",
            first=FIRST_IF, **common)) for level, amplitude in amplitudes.items()]
        for job in jobs + later:
            job.result()


def assemble(folder, vdd):
    """Model parameters from the block runs, and the whole core's figures beside them."""
    small = fit.available_amplitude(SMALL_DBM)

    # core output impedance and the follower's small-signal gains
    log = read_log(folder, "core_impedance")
    resistance, _ = fit.parallel_rc(complex(*printed(log, f"impedance_{FIRST_IF:g}", 2)), FIRST_IF)
    log = read_log(folder, "follower")
    output_cm = printed(log, "output_cm")
    follower = {frequency: complex(*printed(log, f"gain_{frequency:g}", 2)) for frequency in AC_FREQUENCIES}
    input_capacitance = follower_input(log, resistance)

    # core gain at the two IFs, from the available RF voltage to the core output
    first, record = tone_at(folder, "core_tones", "outp", "outn", FIRST_IF)
    second = fit.tone(record["time"], differential(record, "outp", "outn"), SECOND_IF)
    core_first = abs(first) / small
    core_second = abs(second) / small
    offset = fit.mean(record["time"], differential(record, "outp", "outn")) * follower[1e3].real

    # one pole for the core and the follower together, and the gain split
    pole_hz, gain = fit.pole(FIRST_IF, core_first * abs(follower[FIRST_IF]), SECOND_IF, core_second * abs(follower[SECOND_IF]))
    follower_gain = abs(follower[1e3])
    core_gain = gain / follower_gain

    # core compression against its drive in the model
    core_amplitude = {SMALL_DBM: abs(first)}
    for level in CORE_LEVELS_DBM:
        core_amplitude[level] = abs(tone_at(folder, f"core_level_{level:g}", "outp", "outn", FIRST_IF)[0])
    levels = (SMALL_DBM,) + CORE_LEVELS_DBM
    core_drive = [core_gain * fit.available_amplitude(level) for level in levels]
    core_compression = [fit.decibels(core_amplitude[level] / fit.available_amplitude(level) / core_first) for level in levels]
    core_soft, core_clip = fit.fit_compression(core_drive, core_compression)

    # follower compression against its drive in the model, where a core
    # output amplitude stands scaled by core_gain over the core's gain at the IF
    follower_amplitude, follower_large = {}, {}
    for level in levels:
        record = fit.read_columns(os.path.join(folder, f"follower_level_{level:g}.dat"), ("gate", "output"))
        follower_amplitude[level] = abs(fit.tone(record["time"], record["gate"], FIRST_IF))
        follower_large[level] = abs(fit.tone(record["time"], record["output"], FIRST_IF)) / follower_amplitude[level]
    follower_drive = [follower_gain * follower_amplitude[level] * core_gain / core_first for level in levels]
    follower_compression = [fit.decibels(follower_large[level] / follower_large[SMALL_DBM]) for level in levels]
    follower_soft, follower_clip = fit.fit_compression(follower_drive, follower_compression)

    # settling from EN_BIAS
    names = ("en_bias",) + BIAS_SIGNALS
    record = fit.read_columns(os.path.join(folder, "settling.dat"), names)
    times = record["time"]
    bias_on = fit.rise(times, record["en_bias"], vdd / 2)
    settle = max(fit.settle_time(times, record[name], bias_on, SETTLE_BAND, 50e-9) for name in BIAS_SIGNALS)

    # LO swing at the quad gates, period by period, from EN_LO
    record = fit.read_columns(os.path.join(folder, "lo_path.dat"), ("en_lo", "lo_swing"))
    lo_on = fit.rise(record["time"], record["en_lo"], vdd / 2)
    ends, swings = fit.period_amplitudes(record["time"], record["lo_swing"], LO_HZ, lo_on)
    lo_settle = fit.settle_time(ends, swings, lo_on, SETTLE_BAND, 10e-9)

    # whole core on transistors
    whole = {}
    for level in WHOLE_LEVELS_DBM:
        output, _ = tone_at(folder, f"whole_level_{level:g}", "bbp", "bbn", FIRST_IF)
        whole[level] = abs(output) / fit.available_amplitude(level)

    parameters = dict(
        CORE_GAIN_DB=fit.decibels(core_gain), CORE_SOFT_V=core_soft, CORE_CLIP_V=core_clip,
        FOLLOWER_GAIN_DB=fit.decibels(follower_gain), FOLLOWER_SOFT_V=follower_soft, FOLLOWER_CLIP_V=follower_clip,
        CLIP_ORDER=fit.CLIP_ORDER, POLE_MHZ=pole_hz / 1e6, OFFSET_V=offset, VCM_V=output_cm,
        SETTLE_NS=settle * 1e9, LO_SETTLE_NS=lo_settle * 1e9)
    blocks = dict(
        rfcore_gain_db=fit.decibels(core_first), follower_gain_db=fit.decibels(abs(follower[FIRST_IF])),
        follower_input_ff=input_capacitance * 1e15, core_output_ohm=resistance, pole_mhz=pole_hz / 1e6,
        core_compression_db=core_compression[levels.index(LARGE_DBM)],
        follower_compression_db=follower_compression[levels.index(LARGE_DBM)],
        bias_settle_ns=settle * 1e9, lo_settle_ns=lo_settle * 1e9,
        transistor_gain_db=fit.decibels(whole[SMALL_DBM]),
        transistor_compression_db=fit.decibels(whole[LARGE_DBM] / whole[SMALL_DBM]))
    return parameters, blocks


def evaluate(folder, vdd):
    """Every printed figure: block figures, the model's, and the model less the transistors."""
    parameters, blocks = assemble(folder, vdd)
    model = model_figures(folder, parameters)
    figures = dict(blocks)
    figures.update(
        core_soft_v=parameters["CORE_SOFT_V"], core_clip_v=parameters["CORE_CLIP_V"],
        follower_soft_v=parameters["FOLLOWER_SOFT_V"], follower_clip_v=parameters["FOLLOWER_CLIP_V"],
        gain_db=model["gain_db"], compression_db=model["compression_db"],
        gain_error_db=model["gain_db"] - blocks["transistor_gain_db"],
        compression_error_db=model["compression_db"] - blocks["transistor_compression_db"],
        iip3_dbm=model["iip3_dbm"])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build/model")
    os.makedirs(folder, exist_ok=True)
    simulate(folder)
    for name, value in evaluate(folder, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")
    print("note: the model is assembled from block runs at this corner: the extracted core with the LO buffer and "
          "bias tree into the follower's measured gate capacitance, and the follower alone from the core's output "
          "impedance into 2 pF; the whole core with its follower (transistor figures, -40 and -20 dBm, 10 MHz from "
          "the LO) is simulated only to be compared with")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
