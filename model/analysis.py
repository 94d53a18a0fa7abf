"""Measurements on the records of the CLAIR model."""

import math

import numpy as np


class RecordError(ValueError):
    pass


def read_record(path):
    """(codes, times, values) of a testbench record, one "code time value" line a step."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise RecordError(f"{path} has shape {data.shape}, not rows of code, time and value")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds non-finite values")
    return data[:, 0].astype(int), data[:, 1], data[:, 2]


def _uniform_step(times):
    times = np.asarray(times, dtype=float)
    if times.size < 16:
        raise RecordError("record has fewer than 16 points")
    steps = np.diff(times)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise RecordError("record is not on a uniform time grid")
    return step


def harmonics(times, values, frequency, count=3):
    """Amplitudes of the fundamental and its harmonics over whole periods of a record.

    A least-squares fit of sine and cosine at each harmonic, an offset and a drift, so a
    record of exactly those terms reads exactly."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    _uniform_step(times)
    periods = math.floor((times[-1] - times[0]) * frequency * (1 + 1e-9))
    if periods < 1:
        raise RecordError("record holds less than one period")
    keep = times >= times[-1] - periods / frequency - 1e-12
    times, values = times[keep], values[keep]
    columns = [np.ones_like(times), times - times.mean()]
    for order in range(1, count + 1):
        phase = 2 * math.pi * order * frequency * times
        columns += [np.sin(phase), np.cos(phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return [math.hypot(solution[2 * order], solution[2 * order + 1])
            for order in range(1, count + 1)]


def thd_percent(times, values, frequency, count=3):
    """THD from the second harmonic up to the count-th, in percent of the fundamental."""
    amplitudes = harmonics(times, values, frequency, count)
    if amplitudes[0] == 0:
        raise RecordError("record has no fundamental")
    return 100 * math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:])) / amplitudes[0]


def density(times, values, segment_seconds):
    """One-sided density in units/rtHz by Welch's method: Hann windows, half overlap, each
    segment's mean and slope removed. Returns (frequencies, densities)."""
    values = np.asarray(values, dtype=float)
    step = _uniform_step(times)
    length = int(round(segment_seconds / step))
    if length < 16 or values.size < length:
        raise RecordError(f"record of {values.size} points is shorter than one segment")
    window = np.hanning(length)
    scale = 2 * step / np.sum(window ** 2)
    ramp = np.arange(length) - (length - 1) / 2
    powers = []
    for start in range(0, values.size - length + 1, length // 2):
        segment = values[start:start + length]
        slope = np.dot(segment - segment.mean(), ramp) / np.dot(ramp, ramp)
        segment = segment - segment.mean() - slope * ramp
        powers.append(np.abs(np.fft.rfft(segment * window)) ** 2 * scale)
    frequencies = np.fft.rfftfreq(length, step)
    return frequencies[1:], np.sqrt(np.mean(powers, axis=0))[1:]


def band_rms(frequencies, densities, low, high):
    """rms over low to high of a density on a uniform frequency grid, end bins halved."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(densities, dtype=float) ** 2
    inside = (frequencies >= low - 1e-9) & (frequencies <= high + 1e-9)
    if inside.sum() < 2:
        raise RecordError(f"fewer than two bins between {low:g} and {high:g} Hz")
    return math.sqrt(np.trapezoid(power[inside], frequencies[inside]))


def impulse_response(times, values, area):
    """Transfer function from an impulse of the given area (V s) one step after the record's
    first point, which is taken as rest. Returns (frequencies, gains)."""
    values = np.asarray(values, dtype=float)
    step = _uniform_step(times)
    if area == 0:
        raise RecordError("impulse has no area")
    response = values - values[0]
    spectrum = np.fft.rfft(response) * step / area
    return np.fft.rfftfreq(values.size, step), spectrum


def low_pass_corner(frequencies, gains, reference):
    """Frequency above reference where |gain| falls 3 dB under its value at reference."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(gains))
    level = np.interp(reference, frequencies, magnitude) / math.sqrt(2)
    above = np.nonzero((frequencies > reference) & (magnitude < level))[0]
    if above.size == 0:
        raise RecordError("gain never falls 3 dB above the reference")
    index = above[0]
    low, high = magnitude[index - 1], magnitude[index]
    return float(frequencies[index - 1]
                 + (frequencies[index] - frequencies[index - 1]) * (low - level) / (low - high))
