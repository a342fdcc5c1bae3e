import cmath
import math


class FitError(Exception):
    pass


def read_columns(path, names, scale="time"):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise FitError(f"{path} is empty")

    header = lines[0]
    for name in (scale,) + tuple(names):
        if header.count(name) != 1:
            raise FitError(f"{path}: column {name} appears {header.count(name)} times")

    columns = {name: [] for name in (scale,) + tuple(names)}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise FitError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a row of numbers")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: a value is not finite")
        for name in columns:
            columns[name].append(values[header.index(name)])

    steps = columns[scale]
    if len(steps) < 3:
        raise FitError(f"{path}: only {len(steps)} rows")
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise FitError(f"{path}: {scale} does not rise on every row")
    return columns


def tone(times, values, frequency):
    """Complex amplitude of one tone over a record of whole periods."""
    span = times[-1] - times[0]
    periods = span * frequency
    if frequency <= 0 or periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise FitError(f"the record of {span * 1e9:.6g} ns is not a whole number of {frequency / 1e6:.6g} MHz periods")

    total = 0j
    for index in range(1, len(times)):
        first = values[index - 1] * cmath.exp(-2j * math.pi * frequency * times[index - 1])
        second = values[index] * cmath.exp(-2j * math.pi * frequency * times[index])
        total += 0.5 * (first + second) * (times[index] - times[index - 1])
    return 2 * total / span


def mean(times, values):
    area = sum(0.5 * (values[index] + values[index - 1]) * (times[index] - times[index - 1]) for index in range(1, len(times)))
    return area / (times[-1] - times[0])


def available_amplitude(dbm):
    """Amplitude of the available voltage of a 50 ohm source of this power."""
    return math.sqrt(0.4 * 10 ** (dbm / 10)) / 2


def decibels(ratio):
    if not ratio > 0:
        raise FitError(f"gain ratio {ratio} is not positive")
    return 20 * math.log10(ratio)


def pole(first_frequency, first_gain, second_frequency, second_gain):
    """Corner and low-frequency gain of one pole through two gain magnitudes."""
    if not 0 < first_frequency < second_frequency:
        raise FitError("the two frequencies must rise")
    ratio = first_gain / second_gain
    if not ratio > 1 + 1e-6:
        raise FitError(f"the gain does not fall from {first_frequency / 1e6:.6g} to {second_frequency / 1e6:.6g} MHz (ratio {ratio:.6g})")

    # |G(f)|^2 = G0^2 / (1 + (f/fp)^2) at both frequencies
    corner_squared = (second_frequency ** 2 - ratio ** 2 * first_frequency ** 2) / (ratio ** 2 - 1)
    if not corner_squared > 0:
        raise FitError(f"the gain falls faster than one pole allows (ratio {ratio:.6g})")
    corner = math.sqrt(corner_squared)
    return corner, first_gain * math.sqrt(1 + (first_frequency / corner) ** 2)


def parallel_rc(impedance, frequency):
    admittance = 1 / impedance
    if not (admittance.real > 0 and admittance.imag > 0):
        raise FitError(f"impedance {impedance:.6g} at {frequency / 1e6:.6g} MHz is not a resistor in parallel with a capacitor")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


CLIP_ORDER = 8


def compress(value, soft, hard):
    """Soft tanh compression, then a Rapp limit at the hard level."""
    limited = soft * math.tanh(value / soft)
    return limited / (1 + abs(limited / hard) ** (2 * CLIP_ORDER)) ** (1 / (2 * CLIP_ORDER))


COSINES = [math.cos(math.pi * (index + 0.5) / 128) for index in range(128)]


def describing(drive, soft=1.0, hard=math.inf):
    """Fundamental gain of the compression for an input drive cos(theta)."""
    if not drive > 0:
        raise FitError("the drive must be positive")
    total = sum(compress(drive * cosine, soft, hard) * cosine for cosine in COSINES)
    return 2 * total / len(COSINES) / drive


def fit_compression(amplitudes, compression_db):
    """Soft and hard limits that best give each compression at its input amplitude."""
    if len(amplitudes) != len(compression_db) or len(amplitudes) < 2:
        raise FitError("the compression fit needs two or more levels, each with a figure")
    if any(not amplitude > 0 for amplitude in amplitudes):
        raise FitError("every amplitude must be positive")

    def error(point):
        soft, hard = math.exp(point[0]), math.exp(point[1])
        return sum((decibels(describing(amplitude, soft, hard)) - measured) ** 2 for amplitude, measured in zip(amplitudes, compression_db))

    # coarse grid in log space, from well inside the range to no compression
    low = math.log(min(amplitudes) / 20)
    high = math.log(max(amplitudes) * 1000)
    grid = [low + (high - low) * index / 32 for index in range(33)]
    starts = sorted(([soft, hard] for soft in grid for hard in grid), key=error)[:3]

    # Nelder-Mead from the three best grid points, because the valley runs
    # across both axes where the clip is reached
    step = (high - low) / 32
    found = [simplex(error, start, step) for start in starts]
    point = min(found, key=error)
    return math.exp(point[0]), math.exp(point[1])


def simplex(function, start, step, iterations=400):
    points = [list(start), [start[0] + step, start[1]], [start[0], start[1] + step]]
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(3), key=values.__getitem__)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        if abs(values[2] - values[0]) < 1e-12 and max(abs(points[2][axis] - points[0][axis]) for axis in (0, 1)) < 1e-5:
            break
        centre = [(points[0][axis] + points[1][axis]) / 2 for axis in (0, 1)]

        def toward(scale):
            return [centre[axis] + scale * (points[2][axis] - centre[axis]) for axis in (0, 1)]

        reflected = toward(-1)
        reflected_value = function(reflected)
        if reflected_value < values[0]:
            expanded = toward(-2)
            expanded_value = function(expanded)
            points[2], values[2] = (expanded, expanded_value) if expanded_value < reflected_value else (reflected, reflected_value)
        elif reflected_value < values[1]:
            points[2], values[2] = reflected, reflected_value
        else:
            contracted = toward(0.5)
            contracted_value = function(contracted)
            if contracted_value < values[2]:
                points[2], values[2] = contracted, contracted_value
            else:
                for index in (1, 2):
                    points[index] = [(points[0][axis] + points[index][axis]) / 2 for axis in (0, 1)]
                    values[index] = function(points[index])
    return points[min(range(3), key=values.__getitem__)]


def rise(times, values, level):
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            return times[index - 1] + (level - values[index - 1]) / (values[index] - values[index - 1]) * (times[index] - times[index - 1])
    raise FitError(f"the signal never rises through {level:.6g}")


def period_amplitudes(times, values, frequency, start, points=64):
    """Amplitude of one tone over each whole period after start, with each period's end time."""
    period = 1 / frequency
    if start < times[0]:
        raise FitError("the start lies before the record")
    ends, amplitudes = [], []
    index = 0
    first = start
    while first + period <= times[-1]:
        total = 0j
        for point in range(points):
            moment = first + (point + 0.5) * period / points
            while times[index + 1] < moment:
                index += 1
            share = (moment - times[index]) / (times[index + 1] - times[index])
            value = values[index] + share * (values[index + 1] - values[index])
            total += value * cmath.exp(-2j * math.pi * (point + 0.5) / points)
        ends.append(first + period)
        amplitudes.append(2 * abs(total) / points)
        first += period
    if len(ends) < 2:
        raise FitError("the record holds fewer than two whole periods after the start")
    return ends, amplitudes


def settle_time(times, values, start, band, final_window):
    """Time from start to the last exit from a band about the final value."""
    end = times[-1]
    if end - start <= final_window:
        raise FitError("the record ends within the final window")
    final = [value for time, value in zip(times, values) if time >= end - final_window]
    level = sum(final) / len(final)
    limit = abs(level) * band
    if limit == 0:
        raise FitError("the final value is zero, so a relative band has no width")

    last = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time >= start and abs(value - level) > limit:
            last = index
    if last is None:
        raise FitError(f"no movement outside {band * 100:.3g}% of the final value after the start, so nothing settled")
    if times[last] >= end - final_window:
        raise FitError(f"still outside {band * 100:.3g}% of the final value in the final window")
    return times[last + 1] - start


def iip3_dbm(tone_dbm, fundamental, third_order):
    if not (fundamental > 0 and third_order > 0):
        raise FitError("both the fundamental and the third-order product must be positive")
    return tone_dbm + decibels(fundamental / third_order) / 2
