#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys

LOGIC = ("pd", "en_bias", "ready", "en_lo")
SETTLING = ("tail_gilbert", "tail_cg", "tail_cs", "tail_lo", "tail_follower", "out_cm")
QUAD = "quad_cm"

MIN_FINAL_WINDOWS = 5
QUAD_REFERENCE = 5e-9
QUAD_SPAN = 20e-9


class MeasurementError(Exception):
    pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Wake-up figures from the wrdata file of the wakeup bench.")
    parser.add_argument("file", nargs="?", help="wrdata file, $SIGNOFF_DIR/wakeup.dat when omitted")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)), help="supply in V, logic threshold at half of it (default $SIGNOFF_VDD, else 1.8)")
    parser.add_argument("--lo-period", type=float, default=1 / 2.45e9, help="LO period in s")
    parser.add_argument("--band", type=float, default=0.02, help="relative settling band")
    parser.add_argument("--final-window", type=float, default=20e-9, help="span in s at the end of the record that sets the final values")
    arguments = parser.parse_args(argv)

    for name in ("vdd", "lo_period", "band", "final_window"):
        value = getattr(arguments, name)
        if not (math.isfinite(value) and value > 0):
            parser.error(f"--{name.replace('_', '-')} must be a positive number")
    return arguments


def data_path(arguments, name="wakeup.dat"):
    if arguments.file:
        return arguments.file
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no data file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def read_record(path, needed):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path} is empty")
    header_line, names = rows[0]
    if names[0] != "time":
        raise MeasurementError(f"{path}:{header_line}: first column is {names[0]!r}, expected 'time'")

    # a repeated name would make the column ambiguous
    for name in ("time",) + tuple(needed):
        if name not in names:
            raise MeasurementError(f"{path}: column {name} is missing")
        if names.count(name) > 1:
            raise MeasurementError(f"{path}: column {name} appears {names.count(name)} times")

    table = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            table.append(list(map(float, fields)))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers")

    columns = [list(column) for column in zip(*table)] or [[] for _ in names]
    record = {name: columns[names.index(name)] for name in ("time",) + tuple(needed)}
    for name, column in record.items():
        if math.isfinite(sum(column)):
            continue
        for index, value in enumerate(column):
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{rows[index + 1][0]}: {name} is not finite")

    times = record["time"]
    if len(times) < 2:
        raise MeasurementError(f"{path}: record is too short ({len(times)} rows)")
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise MeasurementError(f"{path}: time goes backwards after {times[index - 1]:.6g} s")
    return record


def crossing(times, values, level, rising, after):
    for index in range(len(times) - 1):
        first, second = values[index], values[index + 1]
        if rising:
            crossed = first < level <= second
        else:
            crossed = first > level >= second
        if not crossed:
            continue
        moment = times[index] + (level - first) / (second - first) * (times[index + 1] - times[index])
        if moment >= after:
            return moment
    return None


class Trace:
    def __init__(self, times, values):
        self.times = times
        self.values = values
        self.area = [0.0]
        for index in range(1, len(times)):
            step = times[index] - times[index - 1]
            self.area.append(self.area[-1] + 0.5 * (values[index] + values[index - 1]) * step)

    def integral_to(self, moment):
        times, values = self.times, self.values
        index = min(max(bisect.bisect_right(times, moment) - 1, 0), len(times) - 2)
        start, stop = times[index], times[index + 1]
        span = moment - start
        if stop > start:
            value = values[index] + (values[index + 1] - values[index]) * span / (stop - start)
        else:
            value = values[index + 1]
        return self.area[index] + 0.5 * (values[index] + value) * span


def window_averages(trace, edges):
    integrals = [trace.integral_to(edge) for edge in edges]
    return [
        (integrals[index + 1] - integrals[index]) / (edges[index + 1] - edges[index])
        for index in range(len(edges) - 1)
    ]


def settle_time(name, edges, averages, final_start, band, tolerance):
    final = [average for index, average in enumerate(averages) if edges[index] >= final_start - tolerance]
    if len(final) < MIN_FINAL_WINDOWS:
        raise MeasurementError(f"{name}: only {len(final)} LO periods lie in the final window, {MIN_FINAL_WINDOWS} are needed")
    level = sum(final) / len(final)
    limit = abs(level) * band

    outside = [index for index, average in enumerate(averages) if abs(average - level) > limit]
    if not outside:
        return edges[0]
    last = outside[-1]
    if last == len(averages) - 1:
        raise MeasurementError(f"{name} has not settled: the last LO period is outside {band * 100:.3g}% of the final value")

    # reject a signal still moving inside the final window, because its final value is then biased
    if edges[last] >= final_start - tolerance:
        raise MeasurementError(f"{name} has not settled: it leaves the band {(edges[-1] - edges[last + 1]) * 1e9:.3g} ns before the end of the record")
    return edges[last + 1]


def measure(record, vdd, period, band, final_window):
    times = record["time"]
    threshold = vdd / 2
    start, end = times[0], times[-1]

    # events
    release = crossing(times, record["pd"], threshold, rising=False, after=start)
    if release is None:
        raise MeasurementError("no PD release: pd never falls through vdd/2")
    ready = crossing(times, record["ready"], threshold, rising=True, after=release)
    if ready is None:
        raise MeasurementError("no READY rise after PD release")
    bias_enable = crossing(times, record["en_bias"], threshold, rising=True, after=release)
    if bias_enable is None:
        raise MeasurementError("no EN_BIAS rise after PD release")
    lo_enable = crossing(times, record["en_lo"], threshold, rising=True, after=release)
    if lo_enable is None:
        raise MeasurementError("no EN_LO rise after PD release")

    # LO period windows
    if end - release <= final_window:
        raise MeasurementError(f"record ends {(end - release) * 1e9:.3g} ns after PD release, within the final window")
    tolerance = 1e-6 * period
    count = int(math.floor((end - release) / period + 1e-9))
    edges = [min(release + index * period, end) for index in range(count + 1)]
    final_start = end - final_window

    # settling
    settled = {}
    problems = []
    for name in SETTLING:
        averages = window_averages(Trace(times, record[name]), edges)
        try:
            settled[name] = settle_time(name, edges, averages, final_start, band, tolerance)
        except MeasurementError as error:
            problems.append(str(error))
    if problems:
        raise MeasurementError("\n".join(problems))

    # quad common mode step
    if end < lo_enable + QUAD_SPAN:
        raise MeasurementError(f"record ends {(end - lo_enable) * 1e9:.3g} ns after EN_LO, {QUAD_SPAN * 1e9:.3g} ns are needed")
    averages = window_averages(Trace(times, record[QUAD]), edges)
    reference = [
        average for index, average in enumerate(averages)
        if edges[index] >= lo_enable - QUAD_REFERENCE - tolerance and edges[index + 1] <= lo_enable + tolerance
    ]
    if not reference:
        raise MeasurementError(f"no whole LO period of quad_cm lies in the {QUAD_REFERENCE * 1e9:.3g} ns before EN_LO")
    reference_level = sum(reference) / len(reference)
    steps = [
        abs(average - reference_level) for index, average in enumerate(averages)
        if lo_enable < edges[index + 1] <= lo_enable + QUAD_SPAN
    ]

    return {
        "ready": ready - release,
        "bias_enable": bias_enable - release,
        "settled": {name: moment - release for name, moment in settled.items()},
        "quad_step": max(steps),
    }


def figure_line(name, value):
    return f"{name} = {value:.6g}"


def settling_report(result):
    lines = []

    def figure(name, value):
        lines.append(figure_line(name, value))

    ready_ns = result["ready"] * 1e9
    figure("ready_ns", ready_ns)
    for name, moment in result["settled"].items():
        figure(f"settle_{name}_ns", moment * 1e9)

    latest = max(result["settled"], key=result["settled"].get)
    settle_ns = result["settled"][latest] * 1e9
    margin_ns = ready_ns - settle_ns
    figure("settle_ns", settle_ns)
    figure("settle_bias_ns", settle_ns - result["bias_enable"] * 1e9)
    figure("ready_margin_ns", margin_ns)

    # withhold the figure so that the row fails when a signal settles after READY
    if margin_ns >= 0:
        figure("wake_ns", max(ready_ns, settle_ns))
    else:
        lines.append(f"wake_ns not given: {latest} settles {-margin_ns:.6g} ns after READY")
    return lines


def report(result):
    return settling_report(result) + [figure_line("quad_step_mv", result["quad_step"] * 1e3)]


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        record = read_record(data_path(arguments), LOGIC + SETTLING + (QUAD,))
        result = measure(record, arguments.vdd, arguments.lo_period, arguments.band, arguments.final_window)
    except MeasurementError as error:
        for line in str(error).splitlines():
            print(f"wake: {line}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
