"""Bench measurements"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# Tables written by ngspice

def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A name that appears twice in a row is a complex vector (real, imaginary).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def load(folder, name):
    """A table written in a run folder, and its path for messages."""
    path = os.path.join(folder, name)
    return read_table(path), path


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


# Frequency response

def value_at(freq, values, target):
    """Log-frequency interpolation of a real or complex response."""
    freq = np.asarray(freq, dtype=float)
    if target < freq[0] or target > freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    logf = np.log10(freq)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        magnitude = np.interp(math.log10(target), logf, np.abs(values))
        phase = np.interp(math.log10(target), logf, np.unwrap(np.angle(values)))
        return magnitude * np.exp(1j * phase)
    return float(np.interp(math.log10(target), logf, values))


def transimpedance_db(freq, response, target=1e3):
    magnitude = abs(value_at(freq, response, target))
    if magnitude <= 0:
        raise MeasureError("zero transimpedance")
    return 20 * math.log10(magnitude)


def supply_rejection_db(response, ripple=1.0):
    """Supply ripple over the output it leaves, in dB, from a single-frequency AC run."""
    response = np.atleast_1d(np.asarray(response))
    if response.size != 1:
        raise MeasureError(f"expected one frequency point, got {response.size}")
    magnitude = abs(complex(response[0]))
    if magnitude == 0:
        raise MeasureError("the output carries no ripple at all, so the run did not reach it")
    return 20 * math.log10(ripple / magnitude)


def bandwidth_hz(freq, response, reference=1e3):
    """First frequency above the reference where the gain falls 3 dB under it."""
    freq = np.asarray(freq, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(response))
    limit = 20 * math.log10(abs(value_at(freq, response, reference))) - 3.0103
    above = freq > reference
    indices = np.nonzero(above & (magnitude_db < limit))[0]
    if len(indices) == 0:
        raise MeasureError(f"gain never falls 3 dB below its {reference:g} Hz value up to {freq[-1]:g} Hz")
    high = indices[0]
    low = high - 1
    fraction = (limit - magnitude_db[low]) / (magnitude_db[high] - magnitude_db[low])
    logf = math.log10(freq[low]) + fraction * (math.log10(freq[high]) - math.log10(freq[low]))
    return 10 ** logf


def peak_db(freq, response, reference=1e3):
    """Highest gain of the sweep over the gain at the reference, in dB; zero for a flat response."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if len(freq) != len(magnitude) or len(freq) < 2:
        raise MeasureError(f"a sweep of {len(freq)} frequencies and {len(magnitude)} values")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep's frequencies do not rise")
    at_reference = abs(value_at(freq, response, reference))
    if at_reference == 0:
        raise MeasureError(f"zero gain at {reference:g} Hz")
    return 20 * math.log10(max(magnitude.max(), at_reference) / at_reference)


def loop_gain(voltage_forward, voltage_return, probe_current, injected_current=1.0):
    """Loop gain by Middlebrook's double injection.

    Voltage injection gives the load-side voltage (voltage_forward) and the
    driver-side voltage (voltage_return). Current injection into the load side
    gives probe_current, the current that flows from the load side into the
    driver side through the probe.
    """
    voltage_forward = np.asarray(voltage_forward)
    if np.any(voltage_forward == 0):
        raise MeasureError("zero forward voltage in the voltage injection run")
    voltage_gain = -np.asarray(voltage_return) / voltage_forward
    driver_current = -np.asarray(probe_current)
    load_current = driver_current + injected_current
    if np.any(load_current == 0):
        raise MeasureError("zero load current in the current injection run")
    current_gain = -driver_current / load_current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin_deg(freq, gain):
    """Phase margin at the first unity crossing of a negative-feedback loop gain.

    The loop gain is positive and real at low frequency.
    """
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {freq[0]:g} Hz is not above 1")
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasureError(f"loop gain phase {np.angle(gain[0], deg=True):.1f} deg at {freq[0]:g} Hz: "
                           "not a negative-feedback loop")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"loop gain stays above 1 up to {freq[-1]:g} Hz")
    high = below[0]
    low = high - 1
    fraction = (0 - math.log10(magnitude[low])) / (math.log10(magnitude[high]) - math.log10(magnitude[low]))
    crossing_phase = phase[low] + fraction * (phase[high] - phase[low])
    return 180 + crossing_phase


# Gain table

def gain_table_steps(table):
    """Coarse span at fine 15, the smallest fine step and the smallest coarse step at fine 15.

    table[coarse][fine] is the transimpedance in dB, with coarse 3 and fine 15
    the highest setting. A fine step is tz(fine + 1) - tz(fine) at one coarse
    setting and a coarse step is tz(coarse + 1) - tz(coarse) at the highest fine
    code, so a step that goes the wrong way is negative.
    """
    rows = np.asarray(table, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] < 2:
        raise MeasureError(f"gain table of shape {rows.shape} needs at least 2 coarse and 2 fine codes")
    if not np.all(np.isfinite(rows)):
        raise MeasureError("gain table holds a value that is not finite")
    span = rows[-1, -1] - rows[0, -1]
    fine_step = float(np.min(np.diff(rows, axis=1)))
    coarse_step = float(np.min(np.diff(rows[:, -1])))
    return float(span), fine_step, coarse_step


# DCOC range

def dcoc_step_and_reach(outputs):
    """Largest step between adjacent DCOC codes and how far the codes reach past zero.

    outputs[code] is the differential output at each code. The reach is the
    smaller distance from zero to the outputs of the two end codes, negative
    when both end codes lie on the same side of zero.
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or len(outputs) < 2:
        raise MeasureError(f"a DCOC range needs one output for each of at least two codes, got shape {outputs.shape}")
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("a DCOC output is not finite")
    step = float(np.max(np.abs(np.diff(outputs))))
    first, last = outputs[0], outputs[-1]
    reach = float(min(abs(first), abs(last)))
    if first * last > 0:
        reach = -reach
    return step, reach


# Time domain

def harmonic_distortion_dbc(time, values, fundamental, periods=2, harmonics=9):
    """THD over the last whole periods of a record, from a projection on each harmonic."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = periods / fundamental
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods")
    samples = 64 * harmonics * periods
    grid = time[-1] - span + np.arange(samples) * span / samples
    uniform = np.interp(grid, time, values)
    amplitudes = []
    for order in range(1, harmonics + 1):
        angle = 2 * math.pi * order * fundamental * grid
        cosine = 2 * np.mean(uniform * np.cos(angle))
        sine = 2 * np.mean(uniform * np.sin(angle))
        amplitudes.append(math.hypot(cosine, sine))
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental in the record")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if distortion == 0:
        return -300.0
    return 20 * math.log10(distortion / amplitudes[0])


def crossing_time(time, values, threshold, rising=True, after=None):
    """First time the record crosses the threshold in the given direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        before, now = values[index - 1], values[index]
        if rising and before < threshold <= now or not rising and before > threshold >= now:
            fraction = (threshold - before) / (now - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    direction = "rise" if rising else "fall"
    raise MeasureError(f"no {direction} through {threshold:g} after {time[start] if start < len(time) else time[-1]:g} s")


def window_mean(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    # integrate over every simulated point, so that short supply spikes count in full
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, grid) / (stop - start))


def settled_mean(time, values, start, stop, floor, tolerance=0.1):
    """Mean over start to stop, once the window of the same length just before it agrees.

    The two means must differ by less than tolerance of the larger one, or by less
    than floor, in the unit of the values. A record that is still moving fails.
    """
    time = np.asarray(time, dtype=float)
    span = stop - start
    if span <= 0:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    earlier_start = start - span
    earlier = window_mean(time, values, earlier_start, start)
    later = window_mean(time, values, start, stop)
    for low, high in ((earlier_start, start), (start, stop)):
        if not np.any((time > low) & (time < high)):
            raise MeasureError(f"window {low:g} to {high:g} s holds no simulated point")
    change = abs(later - earlier)
    allowed = max(tolerance * max(abs(earlier), abs(later)), floor)
    if change >= allowed:
        raise MeasureError(f"not settled: the mean moved from {earlier:.4g} over {earlier_start:g} to {start:g} s "
                           f"to {later:.4g} over {start:g} to {stop:g} s, by {change:.3g} against {allowed:.3g}; "
                           "run the bench longer")
    return later


# Noise

def integrated_noise(freq, density, low, high):
    """RMS of a spectral density integrated from low to high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < freq[0] or high > freq[-1]:
        raise MeasureError(f"noise band {low:g} to {high:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 4001)
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def report(name, value, digits=4):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


# Model parameters

def linear_slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y):
        raise MeasureError(f"a slope needs at least two points of x and y, got {len(x)} and {len(y)}")
    if np.ptp(x) == 0:
        raise MeasureError("a slope needs at least two distinct x values")
    centred = x - np.mean(x)
    return float(np.sum(centred * (y - np.mean(y))) / np.sum(centred * centred))


def closed_loop_pole_hz(freq, response, peaking_db=1.0):
    """-3 dB frequency below the first point of the sweep.

    A response that peaks by more than peaking_db before it falls 3 dB gives
    the frequency of its peak, where the loop crossover sets the edge.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    end = below[0] if len(below) else len(magnitude)
    peak = int(np.argmax(magnitude[:end]))
    if magnitude[peak] > magnitude[0] * 10 ** (peaking_db / 20):
        return float(freq[peak])
    return bandwidth_hz(freq, response, reference=freq[0])


def clip_level(x, y, x0):
    """Output excursion from the level at x0 at which the incremental gain falls to half.

    A side of the sweep on which the gain never falls to half does not clip inside
    the sweep and is left out; the smaller excursion of the sides that clip is returned.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 5 or len(x) != len(y) or np.any(np.diff(x) <= 0):
        raise MeasureError("a clip level needs a rising sweep of at least five points")
    if not x[1] < x0 < x[-2]:
        raise MeasureError(f"the sweep {x[0]:g} to {x[-1]:g} does not pass {x0:g} with room on both sides")
    gain = np.diff(y) / np.diff(x)
    middle = 0.5 * (x[1:] + x[:-1])
    centre = int(np.argmin(np.abs(middle - x0)))
    small_signal = gain[centre]
    if small_signal == 0:
        raise MeasureError(f"zero gain at {x0:g}")
    level = float(np.interp(x0, x, y))
    excursions = []
    for indices, edge_offset in ((range(centre, len(gain)), 0), (range(centre, -1, -1), 1)):
        for index in indices:
            if gain[index] / small_signal < 0.5:
                excursions.append(abs(y[index + edge_offset] - level))
                break
    if not excursions:
        raise MeasureError(f"the output never clips between {x[0]:g} and {x[-1]:g}")
    return float(min(excursions))


def settle_time(time, values, start, stop, fraction=0.01):
    """Time from start until the record stays within fraction of its step of the value at stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    initial = float(np.interp(start, time, values))
    final = float(np.interp(stop, time, values))
    step = abs(final - initial)
    if step == 0:
        raise MeasureError(f"no step between {start:g} and {stop:g} s")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    outside = inside[np.abs(values[inside] - final) > fraction * step]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    settled = time[min(last + 1, len(time) - 1)] - start
    if settled > 0.8 * (stop - start):
        raise MeasureError(f"still settling {settled:g} s after {start:g} s, too close to the end of the window")
    return float(settled)


def tone(time, values, frequency, periods=2):
    """Complex amplitude of one frequency over the last whole periods of a record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods")
    samples = 256 * periods
    grid = time[-1] - span + np.arange(samples) * span / samples
    uniform = np.interp(grid, time, values)
    angle = 2 * math.pi * frequency * grid
    return complex(2 * np.mean(uniform * np.cos(angle)), 2 * np.mean(uniform * np.sin(angle)))


# Model records

def line_departure(x, y, fraction=0.01, fit_share=0.1):
    """First point of a rising sweep where y leaves its small-signal line by fraction of the signal.

    The line is fitted to the first fit_share of the sweep. Returns that
    point's x and y.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or np.any(np.diff(x) <= 0):
        raise MeasureError("a linearity sweep needs rising inputs, one output each")
    fitted = max(3, int(len(x) * fit_share))
    if fitted >= len(x):
        raise MeasureError(f"a linearity sweep of {len(x)} points is too short for a fit over {fitted}")
    slope = linear_slope(x[:fitted], y[:fitted])
    intercept = float(np.mean(y[:fitted]) - slope * np.mean(x[:fitted]))
    line = intercept + slope * x
    signal = np.abs(line - line[0])
    away = np.nonzero((np.arange(len(x)) >= fitted) & (np.abs(y - line) > fraction * signal))[0]
    if len(away) == 0:
        raise MeasureError(f"the output stays within {fraction:.0%} of its line up to {x[-1]:g}")
    return float(x[away[0]]), float(y[away[0]])


def amplitude_density(values, interval, segment):
    """One-sided amplitude spectral density by Welch's method, Hann window, half overlap."""
    values = np.asarray(values, dtype=float)
    if segment < 16 or len(values) < 2 * segment:
        raise MeasureError(f"{len(values)} samples are too few for segments of {segment}")
    window = np.hanning(segment)
    starts = range(0, len(values) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        spectrum = np.fft.rfft((piece - np.mean(piece)) * window)
        power += np.abs(spectrum) ** 2
    power *= 2 * interval / (np.sum(window ** 2) * len(starts))
    power[0] /= 2
    return np.fft.rfftfreq(segment, interval), np.sqrt(power)


def best_trim(outputs):
    """Code and output of the smallest output magnitude over the DCOC codes."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or len(outputs) == 0 or not np.all(np.isfinite(outputs)):
        raise MeasureError("a trim needs one finite output for each code")
    code = int(np.argmin(np.abs(outputs)))
    return code, float(outputs[code])
