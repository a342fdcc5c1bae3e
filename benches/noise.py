#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fit import FitError  # noqa: E402
from model import printed, run_ngspice  # noqa: E402

LO_HZ = 2.45e9
STOP_S = 130e-9
INSTANTS = 32

# noise parts of one device, named after its own vector
PART = re.compile(r"(\.(id|1overf|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb|corl)|_(thermal|1overf))$")

BALANCED = """\
Gibmix double-sideband noise figure estimate, quad held at its balanced point
.include {header}
.include {netlist}
.include {root}/spice/gibmix_core.spice

.param prf=-40 flo=2.45e9 fif=10e6
.param vavail={{sqrt(0.4*10**(prf/10))/2}}
.csparam emf={{2*vavail}}

* supplies and reference
Vdd vdd 0 {{vdd}}
Vbb vdd_bb 0 {{vdd}}
Vref vref 0 {{vdd}}
Iref vref iref 100u
Ven en 0 {{vdd}}

* RF from a DC-blocked 50 ohm source
Vrf rf_s 0 dc 0 ac 1 sin(0 {{2*vavail}} {{flo+fif}})
Rrf rf_s rf_b 50
Cblk rf_b rf 100p

* LO at 0 dBm into 100 ohm, ideal balun
* dc 0 holds the quad gates at VB_QUAD in .noise, so the quad rests at its balanced point
Vlop lo_ps 0 dc 0 sin(0 0.4472 {{flo}})
Vlon lo_ns 0 dc 0 sin(0 -0.4472 {{flo}})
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
noise v(xdut.xrf.xp,xdut.xrf.xn) Vrf lin 2 2.45e9 2.46e9 1

* quad, loads and followers at the baseband output
noise v(bbp,bbn) Vrf lin 2 10e6 11e6 1

* source noise alone
noise v(t_o) Vt lin 2 2.45e9 2.46e9

* conversion gain with the LO on
save v(bbp) v(bbn) v(xdut.loqp) v(xdut.loqn)
run
set transient = $curplot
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

* device spectra and quad gates for the average over the LO period
print g_emf source
set filetype=ascii
setplot noise1
write front.raw
setplot noise3
write baseband.raw
setplot $transient
set wr_singlescale
set wr_vecnames
wrdata gates.dat v(xdut.loqp) v(xdut.loqn)
.endc
.end
"""

HELD = """\
Gibmix baseband noise with the quad gates held at instants of the LO period
.include {header}
.include {netlist}
.include {held}

* supplies and reference
Vdd vdd 0 {{vdd}}
Vbb vdd_bb 0 {{vdd}}
Vref vref 0 {{vdd}}
Iref vref iref 100u
Ven en 0 {{vdd}}

* RF source at rest
Vrf rf_s 0 dc 0 ac 1
Rrf rf_s rf_b 50
Cblk rf_b rf 100p

* quad gates from ideal sources in place of the LO buffer
Vqp qp 0 dc {balanced_p}
Vqn qn 0 dc {balanced_n}

Xdut {ports} gibmix_core_held
Cbbp bbp 0 2p
Cbbn bbn 0 2p

* KLU gives wrong .noise results, so the sparse solver is kept
.options sparse

.control
set filetype=ascii
{runs}
.endc
.end
"""

HELD_RUN = """\
alter vqp dc = {positive}
alter vqn dc = {negative}
noise v(bbp,bbn) Vrf lin 2 10e6 11e6 1
setplot noise{plot}
write {name}.raw
"""


class BenchError(Exception):
    pass


def statements(text):
    """Lines of a netlist with continuations joined and comments dropped, split into words."""
    result = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and result:
            result[-1] += line[1:].split()
        else:
            result.append(line.split())
    return result


def subcircuits(path):
    try:
        with open(path) as handle:
            lines = statements(handle.read())
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    found, current = {}, None
    for words in lines:
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [port.lower() for port in before_parameters(words[2:])], "body": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current]["body"].append(words)
    return found


def before_parameters(words):
    names = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    return names


def instance_parts(words):
    """Nets and subcircuit name of an X line."""
    names = before_parameters(words[1:])
    return [net.lower() for net in names[:-1]], names[-1].lower()


def leaves(cells, cell, path, nets):
    """Every primitive under cell, with its ngspice path and its nets named as at cell's top."""
    ports = dict(zip(cells[cell]["ports"], nets))
    for words in cells[cell]["body"]:
        name = words[0].lower()
        if name[0] == "x":
            connected, model = instance_parts(words)
        else:
            terminals = 4 if name[0] == "m" else 2
            connected, model = [word.lower() for word in words[1:1 + terminals]], words[1 + terminals].lower()
        mapped = [ports.get(net, f"{path}.{net}") for net in connected]
        if name[0] == "x" and model in cells:
            yield from leaves(cells, model, f"{path}.{name}", mapped)
        else:
            yield f"{path}.{name}", name[0], model, mapped


def core_groups(cells, body):
    """Paths of the quad devices and of the load resistors in the signal core, and of the follower."""
    instances = {instance_parts(words)[1]: words[0].lower() for words in body if words[0][0] in "Xx"}
    for cell in ("rfcore", "follower", "lo_buffer"):
        if cell not in instances:
            raise BenchError(f"gibmix_core holds no {cell} instance")
        if cell not in cells:
            raise BenchError(f"the netlist holds no .subckt {cell}")

    rfcore = f"xdut.{instances['rfcore']}"
    quad, loads = [], []
    for path, kind, model, nets in leaves(cells, "rfcore", rfcore, cells["rfcore"]["ports"]):
        if (kind == "m" or "fet" in model) and nets[1] in ("loqp", "loqn"):
            quad.append(path)
        elif (kind == "r" or "res_" in model) and {"outp", "outn"} & set(nets[:2]):
            loads.append(path)
    if len(quad) < 4 or len(loads) < 2:
        raise BenchError(f"found {len(quad)} quad devices and {len(loads)} load resistors in rfcore")
    return {"quad": quad, "loads": loads, "follower": [f"xdut.{instances['follower']}"]}


def held_core(cells, body):
    """gibmix_core without its LO buffer, the quad gate nets brought out as the last two ports."""
    header = next((words for words in body if words[0].lower() == ".subckt"), None)
    if header is None:
        raise BenchError("spice/gibmix_core.spice holds no subcircuit")
    buffer = [words for words in body if words[0][0] in "Xx" and instance_parts(words)[1] == "lo_buffer"]
    signal = [words for words in body if words[0][0] in "Xx" and instance_parts(words)[1] == "rfcore"]
    if len(buffer) != 1 or len(signal) != 1:
        raise BenchError("gibmix_core must hold one lo_buffer and one rfcore instance")
    rf_nets = dict(zip(cells["rfcore"]["ports"], instance_parts(signal[0])[0]))
    gates = [rf_nets["loqp"], rf_nets["loqn"]]

    # ports that reach only the LO buffer go with it
    others = [word.lower() for words in body if words is not buffer[0] and words is not header for word in words[1:]]
    ports = [port for port in header[2:] if port.lower() not in instance_parts(buffer[0])[0] or port.lower() in others]
    lines = [" ".join([".subckt gibmix_core_held"] + ports + gates)]
    lines += [" ".join(words) for words in body if words is not header and words is not buffer[0] and words[0].lower() != ".ends"]
    lines.append(".ends gibmix_core_held")
    return ports, "\n".join(lines) + "\n"


def read_raw(path):
    """First point of every vector in an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split("\t")[2] for index in range(count)]
        values = lines.index("Values:")
        first = [float(line.split()[-1]) for line in lines[values + 1:values + 1 + count]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file of one plot")
    return dict(zip(names, first))


def device_totals(spectrum, path):
    """Each device's output noise in one spectrum, checked against the total."""
    devices = {name: value for name, value in spectrum.items() if name.startswith("onoise") and name != "onoise_spectrum" and not PART.search(name)}

    # the devices must add up to the total, or a name was misread
    total = spectrum["onoise_spectrum"] ** 2
    if abs(sum(value ** 2 for value in devices.values()) - total) > 1e-6 * total:
        raise BenchError(f"the device spectra in {path} do not add up to onoise_spectrum")
    return devices, total


def group_power(spectrum, members, path):
    devices, total = device_totals(spectrum, path)
    power = 0.0
    for member in members:
        matched = [value ** 2 for name, value in devices.items() if f".{member}." in name]
        if not matched:
            raise BenchError(f"no noise vector of {member} in {path}")
        power += sum(matched)
    return power, total


def sources(spectrum, members, path):
    """The members' noise sources in one spectrum, a device split into its parts where ngspice gives them."""
    device_totals(spectrum, path)
    found = {}
    for member in members:
        names = [name for name in spectrum if name.startswith("onoise") and f".{member}." in name]
        if not names:
            raise BenchError(f"no noise vector of {member} in {path}")
        parts = {PART.sub("", name) for name in names if PART.search(name)}
        found |= {name: spectrum[name] for name in names if PART.search(name) or name not in parts}
    return found


def averaged(spectra, members):
    """White and flicker output power of the members over the instants.

    White noise reaches 10 MHz from every LO harmonic, so its power is averaged
    over the instants. Flicker noise has no power near the harmonics and reaches
    10 MHz only from the baseband, so its amplitude is averaged instead.
    """
    runs = [sources(spectrum, members, path) for path, spectrum in spectra]
    white = flicker = 0.0
    for name in runs[0]:
        if any(name not in run for run in runs):
            raise BenchError(f"{name} is missing from some of the held runs")
        amplitudes = [run[name] for run in runs]
        if name.endswith("1overf"):
            flicker += (sum(amplitudes) / len(amplitudes)) ** 2
        else:
            white += sum(value ** 2 for value in amplitudes) / len(amplitudes)
    return white, flicker


def read_gates(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 4 or len(rows[0]) != 3:
        raise BenchError(f"{path} does not hold time and the two quad gates")
    try:
        record = [[float(field) for field in row] for row in rows[1:]]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number")

    # a repeated time point would make the interpolation singular
    return [row for row, following in zip(record, record[1:] + [None]) if following is None or following[0] > row[0]]


def sample(record, instant):
    """Quad gates at one instant, quadratic through the three nearest points."""
    index = min(range(1, len(record) - 1), key=lambda row: abs(record[row][0] - instant))
    (t0, *v0), (t1, *v1), (t2, *v2) = record[index - 1:index + 2]
    weights = (
        (instant - t1) * (instant - t2) / ((t0 - t1) * (t0 - t2)),
        (instant - t0) * (instant - t2) / ((t1 - t0) * (t1 - t2)),
        (instant - t0) * (instant - t1) / ((t2 - t0) * (t2 - t1)))
    return [weights[0] * a + weights[1] * b + weights[2] * c for a, b, c in zip(v0, v1, v2)]


def decibels(factor):
    return 10 * math.log10(factor)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise figure at the quad's balanced point and averaged over the LO period.")
    parser.add_argument("--instants", type=int, default=INSTANTS, help="evenly spaced instants of the last LO period")
    arguments = parser.parse_args(argv)
    if arguments.instants < 2:
        parser.error("--instants must be at least 2")

    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            print(f"noise: {key} is not set", file=sys.stderr)
            return 1
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()

    try:
        with open(os.path.join(root, "spice", "gibmix_core.spice")) as handle:
            core = statements(handle.read())
        cells = subcircuits(netlist)
        groups = core_groups(cells, core)

        # balanced point, conversion gain and the quad gate waveforms
        log = run_ngspice(folder, "balanced", BALANCED.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=root))
        figures = {name: printed(log, name) for name in ("nf_dsb_db", "nf_front_db", "back_excess_db", "gain_db", "bb_noise_nv")}
        g_emf, source = printed(log, "g_emf"), printed(log, "source")
        balanced_note = re.findall(r"^note: nf_dsb_db .*$", log, re.MULTILINE)
        if len(balanced_note) != 1:
            raise BenchError("the balanced-point run printed no note")

        front_spectrum = read_raw(os.path.join(folder, "front.raw"))
        front_quad, front_total = group_power(front_spectrum, groups["quad"], "front.raw")
        balanced = [("baseband.raw", read_raw(os.path.join(folder, "baseband.raw")))]
        balanced_quad = sum(averaged(balanced, groups["quad"]))

        # instants of the last LO period, and the balanced point itself
        record = read_gates(os.path.join(folder, "gates.dat"))
        period = 1 / LO_HZ
        if record[-1][0] < STOP_S * (1 - 1e-9) or record[0][0] > STOP_S - period:
            raise BenchError("gates.dat does not span the last LO period")
        instants = [STOP_S - period + index * period / arguments.instants for index in range(arguments.instants)]
        gates = [sample(record, instant) for instant in instants]
        rest = record[0][1:]

        # baseband noise with the gates held, then the balanced point as a check
        ports, held = held_core(cells, core)
        held_path = os.path.join(folder, "gibmix_core_held.spice")
        with open(held_path, "w") as handle:
            handle.write(held)
        names = {"vdd": "vdd", "vss": "0", "vdd_bb": "vdd_bb", "rf_in": "rf", "iref": "iref", "en_bias": "en", "en_lo": "en", "bb_p": "bbp", "bb_n": "bbn"}
        unknown = [port for port in ports if port.lower() not in names]
        if unknown:
            raise BenchError(f"gibmix_core_held has ports this bench does not drive: {', '.join(unknown)}")
        connections = " ".join([names[port.lower()] for port in ports] + ["qp", "qn"])
        runs = [(f"instant_{index}", positive, negative) for index, (positive, negative) in enumerate(gates)]
        runs.append(("rest", *rest))
        text = "".join(HELD_RUN.format(positive=f"{positive:.9g}", negative=f"{negative:.9g}", plot=2 * index + 1, name=name) for index, (name, positive, negative) in enumerate(runs))
        run_ngspice(folder, "held", HELD.format(
            header=os.environ["SIGNOFF_HEADER"], netlist=netlist, held=held_path, ports=connections,
            balanced_p=f"{rest[0]:.9g}", balanced_n=f"{rest[1]:.9g}", runs=text))
        spectra = [(f"{name}.raw", read_raw(os.path.join(folder, f"{name}.raw"))) for name, _, _ in runs]
        held_quad = sum(averaged(spectra[-1:], groups["quad"]))
        quad_white, quad_flicker = averaged(spectra[:-1], groups["quad"])
        loads = sum(averaged(spectra[:-1], groups["loads"] + groups["follower"]))
    except (BenchError, FitError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # front end at the RF less the quad's own noise there
    f_front = front_spectrum["inoise_spectrum"] ** 2 * (1 - front_quad / front_total) / source ** 2

    # quad, loads and followers at the baseband over the instants
    quad = quad_white + quad_flicker
    f_back = (quad + loads) / (2 * g_emf ** 2) / source ** 2
    nf_avg = decibels(f_front + f_back)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(balanced_note[0])
    print(f"nf_dsb_avg_db = {nf_avg:.6g}")
    print(f"nf_front_avg_db = {decibels(f_front):.6g}")
    print(f"back_excess_avg_db = {nf_avg - decibels(f_front):.6g}")
    print(f"quad_avg_nv = {1e9 * math.sqrt(quad):.6g}")
    print(f"quad_flicker_avg_nv = {1e9 * math.sqrt(quad_flicker):.6g}")
    print(f"loads_followers_avg_nv = {1e9 * math.sqrt(loads):.6g}")
    print(f"quad_balanced_nv = {1e9 * math.sqrt(balanced_quad):.6g}")
    print(f"quad_held_balanced_nv = {1e9 * math.sqrt(held_quad):.6g}")
    print(f"quad_front_share_pct = {100 * front_quad / front_total:.6g}")
    print("note: nf_dsb_avg_db takes the front end at 2.45 GHz into the quad sources less the quad's own noise there, "
          "plus the quad, loads and followers at 10 MHz at the baseband output over "
          f"{arguments.instants} instants of the last LO period of the transient, each a .noise run with the quad gates "
          "held by ideal sources at the sampled voltages. White noise is averaged in power and flicker noise in "
          "amplitude, as flicker has no power near the LO harmonics. Each instant is taken as quasi-static, so it leaves "
          "out the quad's white and flicker noise that its common-source capacitance converts at 2 f_LO, front-end noise converted from "
          "LO harmonics, LO buffer noise, and mismatch and LO duty-cycle error, which would let front-end noise at "
          "10 MHz reach the differential output. It is referred through the same conversion gain and 50 ohm source as "
          "nf_dsb_db")
    return 0


if __name__ == "__main__":
    sys.exit(main())
