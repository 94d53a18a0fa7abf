"""Production common-mode trim of the CLAIR amplifier.

The tester drives both inputs with a 50 Hz common-mode tone, sets each of a few trim codes,
asserts settle and reads the in-phase output amplitude. We interpolate the code where the
common-mode gain changes sign between the two readings that bracket it. The code is accepted
only when the slope per step matches the design and a last reading there lies within one
step of null.
"""

import math
from dataclasses import dataclass
from numbers import Real
from typing import Protocol

import numpy as np

UNIT_CAPACITANCE = 2.15e-15
FEEDBACK_CAPACITANCE = 200.2e-15
DESIGN_STEP_GAIN = UNIT_CAPACITANCE / FEEDBACK_CAPACITANCE

READ_CODES = (0, 80, 176, 255)
CODE_MIN = 0
CODE_MAX = 255

# Production reading
# One step is DESIGN_STEP_GAIN x 25 mV = 268 uV at the output, and the input noise near
# 50 Hz is about 0.19 uV/rtHz (mostly flicker), 19 uV/rtHz at the output. A reading over
# T seconds then has a sigma of 19 uV / sqrt(T), and the 6 uVrms noise limit scales that
# density by 6/4.1 against the 4.1 uVrms budget. Four periods (80 ms) would give 0.25 step
# and reject about 1.4 % of good parts at the last reading, 6 % at the noise limit. We read
# 50 periods (1 s), which gives 0.071 step, or 0.104 step at the noise limit. The false-reject
# rate of a good part must stay below FALSE_REJECT_BOUND (0.1 %) at the noise limit, and with
# rounding and 0.1 step of array nonlinearity it is of order 1e-4 there.
TONE_FREQUENCY = 50.0
TONE_AMPLITUDE = 0.025
MIDBAND_GAIN = 100.0
INPUT_NOISE_DENSITY = 0.19e-6
INPUT_NOISE_DENSITY_LIMIT = INPUT_NOISE_DENSITY * 6.0 / 4.1
READ_PERIODS = 50
FALSE_REJECT_BOUND = 1e-3


class TrimError(Exception):
    """The part cannot be trimmed from these readings."""


@dataclass
class TrimResult:
    code: int
    null_code: float
    slope_per_step: float
    readings: dict
    final_gain: float


def reading_sigma(periods=READ_PERIODS, density=INPUT_NOISE_DENSITY,
                  frequency=TONE_FREQUENCY, gain=MIDBAND_GAIN):
    """Sigma in volts of one demodulated output reading over `periods` periods."""
    return density * gain / math.sqrt(periods / frequency)


def demodulate(times, values, frequency=50.0, periods=None):
    """In-phase amplitude of a record against sin(2 pi f t).

    The tone, its quadrature, an offset and a linear drift are fitted together over the last
    `periods` whole periods (all of them when None), weighting each point by its trapezoid
    share of the window. A record made of exactly those terms reads exactly on any time grid,
    so a coarse or non-uniform transient step does not bias the reading.
    """
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
        frequency = float(frequency)
    except (TypeError, ValueError) as error:
        raise TrimError(f"record is not numeric: {error}") from error

    if times.ndim != 1 or values.ndim != 1 or times.size != values.size:
        raise TrimError("times and values must be one-dimensional and of equal length")
    if times.size < 2:
        raise TrimError("record has fewer than two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise TrimError("record holds non-finite values")
    if not np.all(np.diff(times) > 0):
        raise TrimError("record times are not strictly increasing")
    if not (math.isfinite(frequency) and frequency > 0):
        raise TrimError(f"bad tone frequency {frequency}")

    period = 1.0 / frequency
    available = math.floor((times[-1] - times[0]) / period * (1 + 1e-9))
    if periods is None:
        periods = available
    elif isinstance(periods, bool) or not isinstance(periods, (int, np.integer)):
        raise TrimError(f"periods must be a whole number, not {periods!r}")
    if periods < 1 or periods > available:
        raise TrimError(f"record holds {available} whole periods, {periods} needed")

    # Window of whole periods at the end
    window_start = times[-1] - periods * period
    first = int(np.searchsorted(times, window_start - 1e-9 * period, side="left"))
    window_times = times[first:]
    window_values = values[first:]
    if window_times.size < 8:
        raise TrimError(f"record has only {window_times.size} points in {periods} periods")

    # Trapezoid weights, the first point also covering the gap to the window start
    steps = np.diff(window_times)
    weights = np.zeros(window_times.size)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    weights[0] += max(window_times[0] - window_start, 0.0)

    # Weighted least squares against sin, cos, offset and drift
    length = periods * period
    phase = 2 * math.pi * frequency * window_times
    drift = (window_times - window_start) / length - 0.5
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase), drift))
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], window_values * root, rcond=None)
    if rank < basis.shape[1]:
        raise TrimError("record is too sparse to separate the tone from its offset and drift")
    return float(solution[0])


class Reader(Protocol):
    """The tester as the procedure sees it."""

    def set_code(self, code):
        """Apply a trim code."""

    def settle(self):
        """Assert settle and release it, so that ap and an start again from vx and fa."""

    def read(self):
        """In-phase output amplitude in volts at the present code, or None."""


class RecordReader:
    """A Reader over acquire(code, seconds) -> (times, values) or None.

    Each record starts settled at its code, so a reading asked for after a code change
    without settle is refused rather than taken from a settled record.
    """

    def __init__(self, acquire, frequency=TONE_FREQUENCY, periods=READ_PERIODS):
        self.acquire = acquire
        self.frequency = frequency
        self.periods = periods
        self.code = None
        self.settled = False

    def set_code(self, code):
        self.code = code
        self.settled = False

    def settle(self):
        self.settled = True

    def read(self):
        if self.code is None or not self.settled:
            raise TrimError(f"reading at code {self.code} without settle since the code changed")
        record = self.acquire(self.code, self.periods / self.frequency)
        if record is None:
            return None
        times, values = record
        return demodulate(times, values, self.frequency, self.periods)


def make_reader(acquire, frequency=TONE_FREQUENCY, periods=READ_PERIODS):
    """A Reader from acquire(code, seconds) -> (times, values) or None."""
    return RecordReader(acquire, frequency, periods)


def _take_reading(reader, code):
    # A code change with the tone on strands charge on ap that decays over hours, so every
    # reading is taken after settle, and settle follows every code change.
    reader.set_code(code)
    reader.settle()
    reading = reader.read()
    if reading is None:
        raise TrimError(f"no reading at code {code}")
    if isinstance(reading, bool) or not isinstance(reading, Real):
        raise TrimError(f"garbled reading at code {code}: {reading!r}")
    reading = float(reading)
    if not math.isfinite(reading):
        raise TrimError(f"garbled reading at code {code}: {reading!r}")
    return reading


def _check_codes(codes):
    codes = tuple(codes)
    if len(codes) < 2:
        raise TrimError("at least two read codes are needed")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise TrimError(f"read code {code!r} is not an integer")
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"read code {code} is outside {CODE_MIN}..{CODE_MAX}")
    if len(set(codes)) != len(codes):
        raise TrimError("read codes repeat")
    return tuple(sorted(int(code) for code in codes))


def _bracketed_null(codes, gains):
    """Zero crossing interpolated inside the one consecutive pair that brackets it."""
    nulls = []
    for low, high in zip(codes[:-1], codes[1:]):
        gain_low = gains[low]
        gain_high = gains[high]
        if gain_low == gain_high:
            continue
        if min(gain_low, gain_high) <= 0 <= max(gain_low, gain_high):
            nulls.append(low + (high - low) * gain_low / (gain_low - gain_high))
    if not nulls:
        raise TrimError(f"readings do not change sign: {gains}")

    # A reading of exactly zero at a read code closes two pairs at the same null
    if max(nulls) - min(nulls) > 1e-6:
        raise TrimError(f"readings change sign more than once: {gains}")
    return nulls[0]


def trim(reader, tone_amplitude, step_gain=DESIGN_STEP_GAIN, codes=READ_CODES, tolerance=0.25):
    """Find the trim code from readings of the in-phase common-mode output.

    reader is a Reader, whose read() returns the demodulated output amplitude in volts, or
    None when the tester has no reading. The slope is fitted by least squares over every read
    code rather than taken from the bracketing pair, so a wrong reading anywhere moves it and
    the slope check sees it, and noise is averaged over the widest span of codes.
    """
    if isinstance(tone_amplitude, bool) or not isinstance(tone_amplitude, Real):
        raise TrimError(f"bad tone amplitude {tone_amplitude!r}")
    if not (math.isfinite(tone_amplitude) and tone_amplitude > 0):
        raise TrimError(f"bad tone amplitude {tone_amplitude!r}")
    if not (math.isfinite(step_gain) and step_gain != 0):
        raise TrimError(f"bad design step gain {step_gain!r}")
    codes = _check_codes(codes)

    # Readings
    readings = {code: _take_reading(reader, code) for code in codes}
    gains = {code: readings[code] / tone_amplitude for code in codes}

    # Null
    null_code = _bracketed_null(codes, gains)
    code = min(CODE_MAX, max(CODE_MIN, math.floor(null_code + 0.5)))

    # Slope per step
    code_values = np.array(codes, dtype=float)
    gain_values = np.array([gains[code_value] for code_value in codes])
    slope = float(np.polyfit(code_values, gain_values, 1)[0])
    ratio = slope / step_gain
    if ratio <= 0:
        raise TrimError(f"slope {slope:.4g} per step has the wrong sign against {step_gain:.4g}")
    if abs(ratio - 1) > tolerance:
        raise TrimError(f"slope {slope:.4g} per step is {ratio:.3f} times the design's")

    # Last reading
    final_gain = _take_reading(reader, code) / tone_amplitude
    if abs(final_gain) > abs(slope):
        raise TrimError(
            f"gain {final_gain:.4g} at code {code} is more than one step ({slope:.4g}) from null"
        )

    return TrimResult(code=code, null_code=null_code, slope_per_step=slope,
                      readings=readings, final_gain=final_gain)
