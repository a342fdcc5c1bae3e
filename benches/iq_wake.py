#!/usr/bin/env python3
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wake  # noqa: E402
from iq import check_window, fourier, wrapped_degrees  # noqa: E402
from wake import MeasurementError  # noqa: E402

LOGIC = ("pd", "en_bias", "ready")
SETTLING = (
    "tail_cg", "tail_cs", "tail_gilbert_i", "tail_gilbert_q",
    "tail_pre", "tail_latch_i", "tail_latch_q", "tail_drive_pre_i", "tail_drive_pre_q",
    "tail_drive_i", "tail_drive_q",
    "tail_follower", "out_cm_i", "out_cm_q",
)
CHANNELS = ("bbi", "bbq")
LEAD_TOLERANCE = 45.0


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Wake-up figures and the sense of Q against I from the wrdata file of the I/Q wakeup bench.")
    parser.add_argument("file", nargs="?", help="wrdata file, $SIGNOFF_DIR/iq_wakeup.dat when omitted")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)), help="supply in V, logic threshold at half of it (default $SIGNOFF_VDD, else 1.8)")
    parser.add_argument("--lo-period", type=float, default=1 / 2.45e9, help="LO period in s")
    parser.add_argument("--band", type=float, default=0.02, help="relative settling band")
    parser.add_argument("--final-window", type=float, default=20e-9, help="span in s at the end of the record that sets the final values")
    parser.add_argument("--if-start", type=float, default=409e-9, help="start in s of the IF period after READY that gives the sense of Q")
    parser.add_argument("--if-frequency", type=float, default=10e6, help="IF in Hz")
    arguments = parser.parse_args(argv)

    for name in ("vdd", "lo_period", "band", "final_window", "if_start", "if_frequency"):
        value = getattr(arguments, name)
        if not (math.isfinite(value) and value > 0):
            parser.error(f"--{name.replace('_', '-')} must be a positive number")
    return arguments


def measure(record, vdd, period, band, final_window, if_start, if_frequency):
    times = record["time"]
    threshold = vdd / 2
    start, end = times[0], times[-1]

    # events
    release = wake.crossing(times, record["pd"], threshold, rising=False, after=start)
    if release is None:
        raise MeasurementError("no PD release: pd never falls through vdd/2")
    ready = wake.crossing(times, record["ready"], threshold, rising=True, after=release)
    if ready is None:
        raise MeasurementError("no READY rise after PD release")
    bias_enable = wake.crossing(times, record["en_bias"], threshold, rising=True, after=release)
    if bias_enable is None:
        raise MeasurementError("no EN_BIAS rise after PD release")

    # sense of Q against I after READY
    if if_start < ready:
        raise MeasurementError(f"the IF period starts at {if_start * 1e9:.6g} ns, before READY at {ready * 1e9:.6g} ns")
    check_window(times, "IF", if_start, if_start + 1 / if_frequency)
    phases = {}
    for name in CHANNELS:
        amplitude, phase = fourier(times, record[name], if_frequency, if_start)
        if not amplitude > 0:
            raise MeasurementError(f"{name} has no component at {if_frequency:.6g} Hz")
        phases[name] = math.degrees(phase)
    lead = wrapped_degrees(phases["bbq"] - phases["bbi"])
    if abs(lead - 90) > LEAD_TOLERANCE:
        raise MeasurementError(f"Q leads I by {lead:.4g} degrees after READY, not 90: the image is in the wanted sideband")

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
        averages = wake.window_averages(wake.Trace(times, record[name]), edges)
        try:
            settled[name] = wake.settle_time(name, edges, averages, final_start, band, tolerance)
        except MeasurementError as error:
            problems.append(str(error))
    if problems:
        raise MeasurementError("\n".join(problems))

    return {
        "ready": ready - release,
        "bias_enable": bias_enable - release,
        "settled": {name: moment - release for name, moment in settled.items()},
        "lead": lead,
    }


def report(result):
    return wake.settling_report(result) + [wake.figure_line("q_lead_deg", result["lead"])]


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        record = wake.read_record(wake.data_path(arguments, "iq_wakeup.dat"), LOGIC + SETTLING + CHANNELS)
        result = measure(
            record, arguments.vdd, arguments.lo_period, arguments.band, arguments.final_window,
            arguments.if_start, arguments.if_frequency,
        )
    except MeasurementError as error:
        for line in str(error).splitlines():
            print(f"iq_wake: {line}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
