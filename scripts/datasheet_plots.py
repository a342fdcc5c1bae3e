#!/usr/bin/env python3
"""Generates doc/plots/*.png for doc/datasheet.rst, from simulations that it starts itself.

The PNGs are generated and committed: rerun `make plot` after the design changes, and commit them.
"""
import math
import os
import re
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402
import model as model_bench  # noqa: E402
import wake  # noqa: E402

BUILD = "build/plots"
STAGING = "build/plots/png"
OUTPUT = "doc/plots"
GENERATOR = "scripts/datasheet_plots.py"
NETLIST = "extracted rfcore, LO buffer, bias and follower"
CORES = 3

CORNERS = ("tt", "ss_hot", "ff_hot", "ss_cold")
LO_CORNERS = ("tt", "ss_hot")
LO_DBM = (-9.0, -6.0, -3.0, 0.0, 3.0)
LO_FIGURES = ("gain_lo_m9dbm_db", "gain_lo_m6dbm_db", "gain_lo_m3dbm_db", "gain_lo_0dbm_db", "gain_lo_p3dbm_db")
GAIN_MIN_DB = 10.0
S11_MAX_DB = -8.0
S11_BAND_HZ = (2.3e9, 2.5e9)
UPPER_BAND_HZ = (2.4e9, 2.5e9)
FIRST_IF = 10e6
LEVELS_DBM = (-40.0, -30.0, -20.0, -15.0, -10.0)
WHOLE_DBM = (-40.0, -20.0)
MODEL_DBM = (-40.0, -5.0)
SETTLE_BAND = 0.02
FINAL_WINDOW = 20e-9
LO_PERIOD = 1 / 2.45e9
TT_VDD = 1.8

SIZE = (6.4, 4.2)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange", "ss_cold": "tab:cyan"}


class PlotError(Exception):
    pass


class Run:
    def __init__(self, config, bench, corner, cores=1):
        self.config = config
        self.bench = bench
        self.corner = corner
        self.cores = cores
        self.name = f"{bench}_{corner}"
        self.out = os.path.join(BUILD, self.name)
        self.log = os.path.join(BUILD, f"{self.name}.log")
        self.folder = os.path.join(self.out, "spec", bench, corner)
        self.process = None
        self.handle = None
        self.figures = {}

    @property
    def command(self):
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "-j", "1", "--out", self.out]

    @property
    def text(self):
        return " ".join(self.command)

    def start(self):
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(self.command, stdout=self.handle, stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))

    def finish(self):
        self.handle.close()
        with open(self.log, errors="replace") as handle:
            text = handle.read()

        # a missed row still leaves a whole run to plot, so it is only reported
        missed = re.findall(r"^row \S+, missed .*$", text, re.MULTILINE)
        if self.process.returncode != 0 and not missed:
            raise PlotError(f"{self.text} exited with {self.process.returncode}, see {self.log}")
        for line in missed:
            print(f"warning: {self.name}: {line}", flush=True)
        self.figures = read_figures(self, text)
        check_extracted(self)

    def path(self, name):
        path = os.path.join(self.folder, name)
        if not os.path.isfile(path):
            raise PlotError(f"{self.text} left no {name} in {self.folder}")
        return path

    def figure(self, name):
        if name not in self.figures:
            raise PlotError(f"{self.text} printed no figure {name}, see {self.log}")
        try:
            return float(self.figures[name])
        except ValueError:
            raise PlotError(f"{self.text} printed {name} = {self.figures[name]}, not one number")


def read_figures(run, text):
    lines = re.findall(rf"^{re.escape(run.bench)} {re.escape(run.corner)}: (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise PlotError(f"{run.text} printed {len(lines)} lines of figures, one expected, see {run.log}")
    return dict(item.partition("=")[::2] for item in lines[0].split(", "))


def check_extracted(run):
    with open(run.path("cells.spice"), errors="replace") as handle:
        if "* rfcore, extracted by Magic" not in handle.read():
            raise PlotError(f"{run.text} did not simulate the extracted rfcore")


# simulations
def simulate(runs):
    os.makedirs(BUILD, exist_ok=True)
    waiting = list(runs)
    running = []
    failures = []
    while waiting or running:
        # start in order while cores are free, and stop starting after a failure
        free = CORES - sum(run.cores for run in running)
        for run in list(waiting):
            if failures or run.cores > free:
                continue
            print(f"start {run.text}", flush=True)
            run.start()
            waiting.remove(run)
            running.append(run)
            free -= run.cores
        if failures:
            waiting.clear()

        time.sleep(2)
        for run in [run for run in running if run.process.poll() is not None]:
            running.remove(run)
            try:
                run.finish()
                print(f"done  {run.name}", flush=True)
            except PlotError as error:
                failures.append(str(error))
                print(f"fail  {run.name}", flush=True)
    if failures:
        raise PlotError("\n".join(failures))


# data
def read_table(path, names):
    try:
        return fit.read_columns(path, names[1:], scale=names[0])
    except fit.FitError as error:
        raise PlotError(str(error))


def agree(label, computed, printed, tolerance):
    if abs(computed - printed) > tolerance:
        raise PlotError(f"{label}: {computed:.6g} from the data file, {printed:.6g} printed by the bench")


def gain_lo_curves(runs):
    curves = {}
    for run in runs:
        table = read_table(run.path("gain_lo.dat"), ("lo_dbm", "gain_db"))
        if len(table["lo_dbm"]) != len(LO_DBM) or any(abs(a - b) > 1e-6 for a, b in zip(table["lo_dbm"], LO_DBM)):
            raise PlotError(f"{run.folder}/gain_lo.dat holds LO levels {table['lo_dbm']}, not {list(LO_DBM)}")
        for name, gain in zip(LO_FIGURES, table["gain_db"]):
            agree(f"{run.name} {name}", gain, run.figure(name), 0.01)
        curves[run.corner] = table["gain_db"]
    return curves


def s11_curves(runs):
    curves = {}
    for run in runs:
        table = read_table(run.path("s11.dat"), ("frequency", "s11_db"))
        frequency, s11 = table["frequency"], table["s11_db"]

        def worst(band):
            return max(value for hz, value in zip(frequency, s11) if band[0] - 1 <= hz <= band[1] + 1)

        agree(f"{run.name} s11_band_db", worst(S11_BAND_HZ), run.figure("s11_band_db"), 0.01)
        agree(f"{run.name} s11_upper_db", worst(UPPER_BAND_HZ), run.figure("s11_upper_db"), 0.01)
        curves[run.corner] = (frequency, s11, worst(S11_BAND_HZ), worst(UPPER_BAND_HZ))
    return curves


def compression_curves(run):
    """Core and whole-core points of the model run, and the model's curve from its own parameters."""
    folder = run.folder
    parameters, blocks = model_bench.assemble(folder, TT_VDD)
    agree(f"{run.name} core_compression_db", blocks["core_compression_db"], run.figure("core_compression_db"), 0.01)
    agree(f"{run.name} transistor_compression_db", blocks["transistor_compression_db"], run.figure("transistor_compression_db"), 0.01)

    # the core alone at OUTP and OUTN, against its own gain at -40 dBm
    gains = {}
    for level in LEVELS_DBM:
        name = "core_tones" if level == LEVELS_DBM[0] else f"core_level_{level:g}"
        output, _ = model_bench.tone_at(folder, name, "outp", "outn", FIRST_IF)
        gains[level] = fit.decibels(abs(output) / fit.available_amplitude(level))
    core = [gains[level] - gains[LEVELS_DBM[0]] for level in LEVELS_DBM]
    whole = [0.0, blocks["transistor_compression_db"]]

    # the model in Icarus, a run a level
    steps = int(round((MODEL_DBM[1] - MODEL_DBM[0]) / 0.5))
    levels = [MODEL_DBM[0] + 0.5 * index for index in range(steps + 1)]
    work = os.path.join(BUILD, "model_curve")
    os.makedirs(work, exist_ok=True)
    model = [model_bench.model_gain_db(work, f"level_{index}", parameters, level) for index, level in enumerate(levels)]
    curve = [gain - model[0] for gain in model]
    return core, whole, levels, curve, compression_point(LEVELS_DBM, core), compression_point(levels, curve)


def compression_point(levels, compression):
    for index in range(1, len(levels)):
        if compression[index - 1] > -1 >= compression[index]:
            share = (-1 - compression[index - 1]) / (compression[index] - compression[index - 1])
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    return None


def wakeup_traces(run):
    path = run.path("wakeup.dat")
    try:
        record = wake.read_record(path, wake.LOGIC + wake.SETTLING)
        times = record["time"]
        release = wake.crossing(times, record["pd"], TT_VDD / 2, rising=False, after=times[0])
        if release is None:
            raise PlotError(f"{path}: PD is never released")
        ready = wake.crossing(times, record["ready"], TT_VDD / 2, rising=True, after=release)
        if ready is None:
            raise PlotError(f"{path}: READY does not rise after the PD release")

        # LO-period averages, as the settling figures take them
        first = release - math.floor((release - times[0]) / LO_PERIOD) * LO_PERIOD
        edges = [first + index * LO_PERIOD for index in range(int((times[-1] - first) / LO_PERIOD) + 1)]
        centres = [(edges[index] + edges[index + 1]) / 2 for index in range(len(edges) - 1)]
        normalised = {}
        for name in wake.SETTLING:
            averages = wake.window_averages(wake.Trace(times, record[name]), edges)
            final = [value for centre, value in zip(centres, averages) if centre >= times[-1] - FINAL_WINDOW]
            level = sum(final) / len(final)
            if level == 0:
                raise PlotError(f"{path}: {name} ends at zero, so it cannot be normalised")
            normalised[name] = [value / level for value in averages]
    except wake.MeasurementError as error:
        raise PlotError(str(error))
    logic = {name: [value / TT_VDD for value in record[name]] for name in wake.LOGIC}
    return times, release, ready, logic, centres, normalised


# plots
def save(figure, name, caption, source):
    figure.savefig(os.path.join(STAGING, name), dpi=DPI, metadata={
        "Title": caption,
        "Software": f"{GENERATOR} (make plot), generated",
        "Source": source,
    })
    plt.close(figure)
    return name


def plot_gain_lo(curves, runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, gains in curves.items():
        axes.plot(LO_DBM, gains, marker="o", color=COLOURS[corner], label=corner)
    axes.axhline(GAIN_MIN_DB, color="black", linestyle="--", linewidth=1, label=f"minimum {GAIN_MIN_DB:g} dB")
    axes.set_xlabel("LO power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against LO power, RF -40 dBm at LO + 10 MHz", fontsize=10)
    axes.set_xticks(LO_DBM)
    axes.set_ylim(bottom=GAIN_MIN_DB - 4)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=9, loc="lower right", ncol=3)
    figure.tight_layout()
    caption = f"Conversion gain against LO power at {' and '.join(curves)}, {NETLIST}."
    return save(figure, "gain_lo_power.png", caption, "; ".join(run.text for run in runs))


def plot_s11(curves, runs):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(S11_BAND_HZ[0] / 1e9, S11_BAND_HZ[1] / 1e9, color="0.9", label="2.3 to 2.5 GHz")
    for corner, (frequency, s11, _, _) in curves.items():
        axes.plot([hz / 1e9 for hz in frequency], s11, color=COLOURS[corner], label=corner)
    axes.axhline(S11_MAX_DB, color="black", linestyle="--", linewidth=1, label=f"maximum {S11_MAX_DB:g} dB")
    axes.set_xlim(2.0, 2.9)
    axes.set_ylim(top=S11_MAX_DB + 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S11| (dB)")
    axes.set_title("Input match at RF_IN", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right", ncol=2)
    figure.tight_layout()
    caption = f"|S11| at RF_IN from 2.0 to 2.9 GHz at {', '.join(curves)}, {NETLIST}."
    return save(figure, "s11.png", caption, "; ".join(run.text for run in runs))


def plot_compression(result, run):
    core, whole, levels, curve, _, _ = result
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, curve, color="tab:blue", label="model, from the block runs")
    axes.plot(LEVELS_DBM, core, linestyle="none", marker="o", color="black", label="core at OUTP, OUTN, tt")
    axes.plot(WHOLE_DBM, whole, linestyle="none", marker="s", color="tab:red", label="whole core at BB_P, BB_N, tt")
    axes.axhline(-1, color="black", linestyle="--", linewidth=1, label="-1 dB")
    axes.set_xlim(*MODEL_DBM)
    axes.set_xlabel("RF power (dBm)")
    axes.set_ylabel("gain less gain at -40 dBm (dB)")
    axes.set_title("Compression, RF at LO + 10 MHz, LO 0 dBm", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=9, loc="lower left")
    figure.tight_layout()
    caption = f"Compression at tt, core and whole-core transistor points and the model assembled from the block runs, {NETLIST}."
    return save(figure, "compression.png", caption, run.text)


def plot_wakeup(traces, run):
    times, release, ready, logic, centres, normalised = traces
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 1.6]})

    def ns(moments):
        return [(moment - release) * 1e9 for moment in moments]

    # logic stacked from the top, in the order the sequencer raises them
    order = ("pd", "en_bias", "en_lo", "ready")
    for index, name in enumerate(order):
        offset = 1.5 * (len(order) - 1 - index)
        top.plot(ns(times), [offset + value for value in logic[name]], color="black", linewidth=1)
    top.set_yticks([1.5 * (len(order) - 1 - index) + 0.5 for index in range(len(order))])
    top.set_yticklabels([name.upper() for name in order], fontsize=8)
    top.set_ylim(-0.3, 1.5 * len(order) - 0.2)

    for name in wake.SETTLING:
        bottom.plot(ns(centres), normalised[name], linewidth=1, label=name)
    bottom.axhspan(1 - SETTLE_BAND, 1 + SETTLE_BAND, color="0.85")
    bottom.set_ylabel("over final value", fontsize=9)
    bottom.set_xlabel("time from PD release (ns)")
    bottom.legend(fontsize=7, ncol=2, loc="upper right")
    for axes in (top, bottom):
        axes.axvline((ready - release) * 1e9, color="tab:green", linestyle=":", linewidth=1)
        axes.grid(True, alpha=0.3)
    bottom.set_xlim(ns([times[0], times[-1]]))
    top.set_title("Wake-up at tt", fontsize=10)
    figure.tight_layout()
    caption = f"Wake-up at tt, logic and LO-period averages normalised to their final values, whole macro with its sequencer, {NETLIST}."
    return save(figure, "wakeup.png", caption, run.text)


def main():
    os.chdir(ROOT)
    started = time.time()

    model = Run("signoff/gibmix.toml", "model", "tt", cores=2)
    wakeup = Run("signoff/gibmix.toml", "wakeup", "tt")
    gain_lo = [Run("benches/plots.toml", "gain_lo", corner) for corner in LO_CORNERS]
    s11 = [Run("benches/plots.toml", "s11_sweep", corner) for corner in CORNERS]

    # longest first, the model's two workers on two cores
    simulate([wakeup, model] + gain_lo + s11)

    lo_curves = gain_lo_curves(gain_lo)
    s11_data = s11_curves(s11)
    compression = compression_curves(model)
    traces = wakeup_traces(wakeup)

    # every plot is drawn before any replaces its committed copy
    os.makedirs(STAGING, exist_ok=True)
    os.makedirs(OUTPUT, exist_ok=True)
    plots = [
        (plot_gain_lo(lo_curves, gain_lo), gain_lo),
        (plot_s11(s11_data, s11), s11),
        (plot_compression(compression, model), [model]),
        (plot_wakeup(traces, wakeup), [wakeup]),
    ]
    for name, runs in plots:
        os.replace(os.path.join(STAGING, name), os.path.join(OUTPUT, name))
        print(f"wrote {OUTPUT}/{name} from {'; '.join(run.text for run in runs)}")

    # figures for the captions
    for corner, gains in lo_curves.items():
        print(f"gain {corner}: " + ", ".join(f"{gain:.2f} dB at {level:g} dBm" for level, gain in zip(LO_DBM, gains)))
    for corner, (_, _, band, upper) in s11_data.items():
        print(f"s11 {corner}: worst {band:.2f} dB from 2.3 to 2.5 GHz, {upper:.2f} dB from 2.4 to 2.5 GHz")
    core, whole, _, _, core_point, model_point = compression
    print("core compression tt: " + ", ".join(f"{value:.2f} dB at {level:g} dBm" for level, value in zip(LEVELS_DBM, core)))
    print(f"whole core compression tt: {whole[1]:.2f} dB at {WHOLE_DBM[1]:g} dBm")
    print(f"input 1 dB compression: core {describe_point(core_point)} between its points, model {describe_point(model_point)}")
    print("wakeup tt: " + ", ".join(f"{name} {wakeup.figure(name):g} ns" for name in ("ready_ns", "settle_ns", "ready_margin_ns")))
    print(f"simulated and plotted in {time.time() - started:.0f} s")
    return 0


def describe_point(level):
    return f"{level:.1f} dBm" if level is not None else "beyond the points"


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, fit.FitError, OSError) as error:
        for line in str(error).splitlines():
            print(f"datasheet_plots: {line}", file=sys.stderr)
        print("datasheet_plots: no plot was written", file=sys.stderr)
        sys.exit(1)
