#!/usr/bin/env python3
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wake import MeasurementError, Trace, data_path, read_record  # noqa: E402

CHANNELS = ("bbi", "bbq")
MIN_WINDOW_ROWS = 64
EDGE_TOLERANCE = 1e-15


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Offsets, gains and image rejection from the wrdata file of the I/Q conversion bench.")
    parser.add_argument("file", nargs="?", help="wrdata file, $SIGNOFF_DIR/iq.dat when omitted")
    parser.add_argument("--lo-frequency", type=float, default=2.45e9, help="LO frequency in Hz, which sets the offset window's unit")
    parser.add_argument("--offset-start", type=float, default=10e-9, help="start of the offset window in s, before the RF tone")
    parser.add_argument("--offset-periods", type=int, default=25, help="length of the offset window in whole LO periods")
    parser.add_argument("--if-start", type=float, default=30e-9, help="start of the IF window in s, once the tone has settled")
    parser.add_argument("--if-frequency", type=float, default=10e6, help="IF in Hz, the IF window is one period of it")
    parser.add_argument("--rf-dbm", type=float, default=-40.0, help="available RF power in dBm")
    arguments = parser.parse_args(argv)

    for name in ("lo_frequency", "if_frequency", "offset_periods"):
        value = getattr(arguments, name)
        if not (math.isfinite(value) and value > 0):
            parser.error(f"--{name.replace('_', '-')} must be a positive number")
    for name in ("offset_start", "if_start", "rf_dbm"):
        if not math.isfinite(getattr(arguments, name)):
            parser.error(f"--{name.replace('_', '-')} must be a finite number")
    return arguments


def available_amplitude(dbm):
    # peak voltage across a matched 50 ohm load
    return math.sqrt(0.4 * 10 ** (dbm / 10)) / 2


def check_window(times, name, start, stop):
    # the tolerance lets a window end on the stop time despite rounding
    if start < times[0] - EDGE_TOLERANCE or stop > times[-1] + EDGE_TOLERANCE:
        raise MeasurementError(
            f"the {name} window {start * 1e9:.6g} to {stop * 1e9:.6g} ns lies outside the record, "
            f"{times[0] * 1e9:.6g} to {times[-1] * 1e9:.6g} ns"
        )
    rows = sum(1 for time in times if start <= time <= stop)
    if rows < MIN_WINDOW_ROWS:
        raise MeasurementError(f"the {name} window holds {rows} rows, {MIN_WINDOW_ROWS} are needed")


def integral(times, values, start, stop):
    trace = Trace(times, values)
    return trace.integral_to(stop) - trace.integral_to(start)


def fourier(times, values, frequency, start):
    # amplitude and phase of A cos(w t + phase) over one period from start
    period = 1 / frequency
    omega = 2 * math.pi * frequency
    cosine = integral(times, [value * math.cos(omega * time) for time, value in zip(times, values)], start, start + period)
    sine = integral(times, [value * math.sin(omega * time) for time, value in zip(times, values)], start, start + period)
    amplitude = 2 * math.hypot(cosine, sine) / period
    return amplitude, math.atan2(-sine, cosine)


def wrapped_degrees(angle):
    return (angle + 180) % 360 - 180


def image_rejection(ratio, error_deg):
    # RF at the LO plus w, mixed with cos(wLO t) for I and with cos(wLO t - 90)
    # for the lagging Q, leaves I = cos(w t) and Q = g cos(w t + 90 + theta)
    # after the lowpass. I - jQ then holds the wanted tone at +w with weight
    # 1 + g exp(j theta) and the image at -w with 1 - g exp(-j theta), and the
    # ratio of their powers is the expression below. Q lagging I puts theta
    # near 180 degrees and the ratio far below one.
    cosine = math.cos(math.radians(error_deg))
    wanted = 1 + 2 * ratio * cosine + ratio ** 2
    image = 1 - 2 * ratio * cosine + ratio ** 2
    if not image > 0:
        raise MeasurementError("the image term is zero, so the image rejection is not finite")
    return 10 * math.log10(wanted / image)


def measure(record, lo_frequency, offset_start, offset_periods, if_start, if_frequency, rf_dbm):
    times = record["time"]
    offset_stop = offset_start + offset_periods / lo_frequency
    if_stop = if_start + 1 / if_frequency
    if offset_stop > if_start:
        raise MeasurementError(f"the offset window ends at {offset_stop * 1e9:.6g} ns, after the IF window starts")
    check_window(times, "offset", offset_start, offset_stop)
    check_window(times, "IF", if_start, if_stop)

    result = {}
    components = {}
    for name in CHANNELS:
        values = record[name]
        result[f"offset_{name}"] = integral(times, values, offset_start, offset_stop) / (offset_stop - offset_start)
        amplitude, phase = fourier(times, values, if_frequency, if_start)
        if not amplitude > 0:
            raise MeasurementError(f"{name} has no component at {if_frequency:.6g} Hz")
        components[name] = (amplitude, math.degrees(phase))

    reference = available_amplitude(rf_dbm)
    (amplitude_i, phase_i), (amplitude_q, phase_q) = components["bbi"], components["bbq"]
    ratio = amplitude_q / amplitude_i
    error_deg = wrapped_degrees(phase_q - phase_i - 90)
    result.update({
        "gain_i": 20 * math.log10(amplitude_i / reference),
        "gain_q": 20 * math.log10(amplitude_q / reference),
        "gain_error": 20 * math.log10(ratio),
        "phase_error": error_deg,
        "irr": image_rejection(ratio, error_deg),
    })
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return result


def report(result):
    return [
        f"offset_i_mv = {result['offset_bbi'] * 1e3:.6g}",
        f"offset_q_mv = {result['offset_bbq'] * 1e3:.6g}",
        f"gain_i_db = {result['gain_i']:.6g}",
        f"gain_q_db = {result['gain_q']:.6g}",
        f"gain_error_db = {result['gain_error']:.6g}",
        f"phase_error_deg = {result['phase_error']:.6g}",
        f"irr_db = {result['irr']:.6g}",
    ]


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        record = read_record(data_path(arguments, "iq.dat"), CHANNELS)
        result = measure(
            record, arguments.lo_frequency, arguments.offset_start, arguments.offset_periods,
            arguments.if_start, arguments.if_frequency, arguments.rf_dbm,
        )
    except MeasurementError as error:
        for line in str(error).splitlines():
            print(f"iq: {line}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
