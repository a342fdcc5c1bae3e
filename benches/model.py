#!/usr/bin/env python3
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
LEVELS_DBM = (-40.0, -30.0, -20.0, -15.0, -10.0)
LARGE_DBM = -20.0
TWO_TONE_DBM = -30.0
TWO_TONE_MHZ = (10.0, 11.0)
SETTLE_BAND = 0.02
MODEL_STEP_NS = 0.25

PREAMBLE = """\
.include {header}
.include {netlist}
.include {probe}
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

# drawn core driven by the LO buffer and the bias tree and loaded by the
# follower, with two tones 10 and 50 MHz from the LO for the baseband pole
CORE_TONES = """Gibmix model fit: core output at two IFs
{preamble}
Ven en 0 {{vdd}}
{rf}
Vrf rf_s rf_m sin(0 {amplitude} {first})
Vrf2 rf_m 0 sin(0 {amplitude} {second})
{lo}
Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn outp outn gibmix_core_probe
{loads}
.save v(outp) v(outn)
.tran 10p 130n 30n 10p

.control
run
linearize v(outp) v(outn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata core_tones.dat outp outn
.endc
.end
"""

# whole core at each RF level, for the compression curve and the gain that
# the model is compared with
CORE_LEVELS = """Gibmix model fit: whole core at several RF levels
{preamble}
.param prf=-40
Ven en 0 {{vdd}}
{rf}
Vrf rf_s 0 sin(0 {{sqrt(0.4*10**(prf/10))}} {first})
{lo}
Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn gibmix_core
{loads}
.save v(bbp) v(bbn)
.tran 10p 130n 30n 10p

.control
foreach level {levels}
  alterparam prf=$level
  reset
  run
  linearize v(bbp) v(bbn)
  let bbp = v(bbp)
  let bbn = v(bbn)
  set wr_singlescale
  set wr_vecnames
  wrdata core_level_{{$level}}.dat bbp bbn
  destroy all
end
.endc
.end
"""

# differential output impedance of the core with the quad balanced
CORE_IMPEDANCE = """Gibmix model fit: core output impedance
{preamble}
Ven en 0 {{vdd}}
{rf}
Vrf rf_s 0 dc 0
{lo}
Xdut vdd 0 vdd_bb rf lop lon iref en en bbp bbn outp outn gibmix_core_probe
{loads}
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
# impedance and loaded by 2 pF on each side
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
Xfollower vdd_bb 0 inp inn bbp bbn vb_sf follower
{loads}

.control
op
let common = (v(bbp)+v(bbn))/2
echo "output_cm = $&common"
foreach frequency {frequencies}
  ac lin 1 $frequency $frequency
  let gain = (v(bbp)-v(bbn))/(v(inp)-v(inn))
  let real_part = real(gain)
  let imaginary_part = imag(gain)
  echo "gain_$frequency = $&real_part $&imaginary_part"
  destroy
end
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
    if len(values) != count:
        raise FitError(f"'{name}' has {len(values)} values, {count} expected")
    return values if count > 1 else values[0]


def differential(record, positive, negative):
    return [p - n for p, n in zip(record[positive], record[negative])]


def run_model(folder, name, parameters, tone_dbm, first_mhz, second_mhz, start_ns, stop_ns):
    root = os.getcwd()
    work = os.path.join(folder, name)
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


def model_figures(folder, parameters):
    """Conversion gain, compression at -20 dBm and IIP3 of the model in Icarus."""
    gains = {}
    for name, level in (("small", SMALL_DBM), ("large", LARGE_DBM)):
        record = run_model(folder, name, parameters, level, FIRST_IF / 1e6, 0.0, 1000.0, 1100.0)
        output = differential(record, "bb_p", "bb_n")
        gains[name] = fit.decibels(abs(fit.tone(record["time"], output, FIRST_IF)) / fit.available_amplitude(level))

    # two tones 10 and 11 MHz from the LO, products at 9 and 12 MHz
    low, high = TWO_TONE_MHZ
    record = run_model(folder, "two_tone", parameters, TWO_TONE_DBM, low, high, 1000.0, 2000.0)
    output = differential(record, "bb_p", "bb_n")
    tones = {frequency: abs(fit.tone(record["time"], output, frequency * 1e6)) for frequency in (2 * low - high, low, high, 2 * high - low)}
    iip3 = min(
        fit.iip3_dbm(TWO_TONE_DBM, tones[low], tones[2 * low - high]),
        fit.iip3_dbm(TWO_TONE_DBM, tones[high], tones[2 * high - low]))
    return {"gain_db": gains["small"], "compression_db": gains["large"] - gains["small"], "iip3_dbm": iip3}


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build/model")
    os.makedirs(folder, exist_ok=True)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise FitError(f"{key} is not set")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    probe = os.path.join(folder, "gibmix_core_probe.spice")
    with open(probe, "w") as handle:
        handle.write(probe_subcircuit("spice/gibmix_core.spice"))

    preamble = PREAMBLE.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], probe=probe, root=os.getcwd())
    common = dict(preamble=preamble, rf=RF_SOURCE, loads=BASEBAND_LOADS)
    running = dict(common, lo=LO_RUNNING.format(lo=LO_HZ))
    resting = dict(common, lo=LO_AT_REST)
    frequencies = " ".join(f"{frequency:g}" for frequency in (1e3, FIRST_IF, SECOND_IF))
    small = fit.available_amplitude(SMALL_DBM)

    # block and whole-core runs, the long level sweep beside the rest
    def levels():
        levels_text = " ".join(f"{level:g}" for level in LEVELS_DBM)
        run_ngspice(folder, "core_levels", CORE_LEVELS.format(levels=levels_text, first=LO_HZ + FIRST_IF, **running))

    def blocks():
        run_ngspice(folder, "core_tones", CORE_TONES.format(amplitude=2 * small, first=LO_HZ + FIRST_IF, second=LO_HZ + SECOND_IF, **running))
        impedance = run_ngspice(folder, "core_impedance", CORE_IMPEDANCE.format(frequencies=frequencies, **resting))
        run_ngspice(folder, "settling", SETTLING.format(**resting))
        run_ngspice(folder, "lo_path", LO_PATH.format(**running))
        return impedance

    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(levels)
        impedance_log = pool.submit(blocks).result()
        sweep.result()

    # core output impedance as a resistor in parallel with a capacitor
    core_cm = printed(impedance_log, "output_cm")
    real_part, imaginary_part = printed(impedance_log, f"impedance_{FIRST_IF:g}", 2)
    resistance, capacitance = fit.parallel_rc(complex(real_part, imaginary_part), FIRST_IF)

    # follower from that impedance, per side
    follower_log = run_ngspice(folder, "follower", FOLLOWER.format(
        common=f"{core_cm:.6g}", resistance=f"{resistance / 2:.6g}", capacitance=f"{2 * capacitance:.6g}",
        frequencies=frequencies, **common))
    output_cm = printed(follower_log, "output_cm")
    follower = {frequency: complex(*printed(follower_log, f"gain_{frequency:g}", 2)) for frequency in (1e3, FIRST_IF, SECOND_IF)}

    # core gain at the two IFs, from the available RF voltage to the core output
    record = fit.read_columns(os.path.join(folder, "core_tones.dat"), ("outp", "outn"))
    times = record["time"]
    core_output = differential(record, "outp", "outn")
    core_first = abs(fit.tone(times, core_output, FIRST_IF)) / small
    core_second = abs(fit.tone(times, core_output, SECOND_IF)) / small
    offset = fit.mean(times, core_output) * follower[1e3].real

    # gain and pole
    pole_hz, gain = fit.pole(FIRST_IF, core_first * abs(follower[FIRST_IF]), SECOND_IF, core_second * abs(follower[SECOND_IF]))

    # compression of the whole core, relative to its small-signal gain
    whole = {}
    for level in LEVELS_DBM:
        record = fit.read_columns(os.path.join(folder, f"core_level_{level:g}.dat"), ("bbp", "bbn"))
        output = differential(record, "bbp", "bbn")
        whole[level] = abs(fit.tone(record["time"], output, FIRST_IF)) / fit.available_amplitude(level)
    compression = [fit.decibels(whole[level] / whole[SMALL_DBM]) for level in LEVELS_DBM]
    pole_factor = 1 / abs(1 + 1j * FIRST_IF / pole_hz)
    drive = [gain * pole_factor * fit.available_amplitude(level) for level in LEVELS_DBM]
    soft, hard = (limit / pole_factor for limit in fit.fit_compression(drive, compression))

    # settling from EN_BIAS
    vdd = float(os.environ["SIGNOFF_VDD"])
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

    parameters = dict(
        GAIN_DB=fit.decibels(gain), SOFT_V=soft, CLIP_V=hard, CLIP_ORDER=fit.CLIP_ORDER, POLE_MHZ=pole_hz / 1e6, OFFSET_V=offset, VCM_V=output_cm,
        SETTLE_NS=settle * 1e9, LO_SETTLE_NS=max(lo_settle * 1e9, MODEL_STEP_NS))

    model = model_figures(folder, parameters)

    # figures
    lines = [
        ("rfcore_gain_db", fit.decibels(core_first)),
        ("follower_gain_db", fit.decibels(abs(follower[FIRST_IF]))),
        ("core_output_ohm", resistance),
        ("pole_mhz", pole_hz / 1e6),
        ("soft_limit_v", soft),
        ("clip_v", hard),
        ("bias_settle_ns", settle * 1e9),
        ("lo_settle_ns", lo_settle * 1e9),
        ("transistor_gain_db", fit.decibels(whole[SMALL_DBM])),
        ("transistor_compression_db", compression[LEVELS_DBM.index(LARGE_DBM)]),
        ("gain_db", model["gain_db"]),
        ("compression_db", model["compression_db"]),
        ("gain_error_db", model["gain_db"] - fit.decibels(whole[SMALL_DBM])),
        ("iip3_dbm", model["iip3_dbm"]),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    print("note: model figures come from the real-number model in Icarus, fitted at this corner to the block runs "
          "(extracted core with the LO buffer, bias tree and follower); transistor figures are the whole core on "
          "the same netlists at -40 dBm, 10 MHz from the LO")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
