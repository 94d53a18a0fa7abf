"""Tone fit shared by the thd and state benches: offset, drift and harmonics of a record."""

import math
import sys

import numpy as np

POINTS_PER_PERIOD = 1000


class RecordError(ValueError):
    pass


def checked_series(x, y, minimum, what):
    """x and y as float arrays, or RecordError where they are short, of unequal shapes,
    non-finite, or x does not increase."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < minimum:
        raise RecordError(f"{what} has no usable samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise RecordError(f"{what} holds non-finite values")
    if np.any(np.diff(x) <= 0):
        raise RecordError(f"{what} does not increase along its axis")
    return x, y


def thd_fit(times, values, frequency, start, periods, points=POINTS_PER_PERIOD):
    """Offset, drift and harmonics of a record over whole periods, fitted jointly.

    The record is interpolated onto an even grid over `periods` whole periods from `start`,
    and fitted by least squares with an offset, a linear drift and the fundamental, 2nd and
    3rd harmonics in sine and cosine. The drift term keeps the slow settling of ap and an,
    which a plain projection on the harmonics would read as low-order distortion, out of the
    harmonics. The offset is the fitted level at the middle of the window, and THD is the
    root sum of the 2nd and 3rd amplitudes over the fundamental's, in percent."""
    times, values = checked_series(times, values, 4, "record")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise RecordError(f"no fit over {periods} periods of {frequency} Hz")
    stop = start + periods / frequency
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise RecordError(f"record {times[0]:g}..{times[-1]:g} s does not cover "
                          f"{start:g}..{stop:g} s")
    count = int(periods * points)
    grid = start + np.arange(count) / (points * frequency)
    signal = np.interp(grid, times, values)
    middle = start + 0.5 * periods / frequency
    phase = 2 * np.pi * frequency * grid
    columns = [np.ones(count), grid - middle]
    for harmonic in (1, 2, 3):
        columns += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    amplitudes = [math.hypot(solution[2 + 2 * index], solution[3 + 2 * index])
                  for index in range(3)]
    if not amplitudes[0] > 1e-9 * float(np.max(np.abs(signal))):
        raise RecordError("no fundamental in the record")
    return {"offset": float(solution[0]), "drift": float(solution[1]),
            "h1": amplitudes[0], "h2": amplitudes[1], "h3": amplitudes[2],
            "thd_pct": 100.0 * math.hypot(amplitudes[1], amplitudes[2]) / amplitudes[0]}


def print_figures(figures, bench):
    """Print each figure as NAME = VALUE for signoff; 1 and nothing printed if one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench} failed: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
