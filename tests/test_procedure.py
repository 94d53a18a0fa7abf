import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from trim.procedure import (
    DESIGN_STEP_GAIN,
    FALSE_REJECT_BOUND,
    INPUT_NOISE_DENSITY,
    INPUT_NOISE_DENSITY_LIMIT,
    READ_CODES,
    READ_PERIODS,
    TONE_AMPLITUDE,
    TONE_FREQUENCY,
    TrimError,
    demodulate,
    make_reader,
    reading_sigma,
    trim,
)

FREQUENCY = 50.0
OMEGA = 2 * math.pi * FREQUENCY
AMPLITUDE = TONE_AMPLITUDE
CURVATURE = 5e-5
STRANDED_STEPS_PER_CODE = 0.1


def uniform_grid(periods, points_per_period=200, start=0.0):
    return start + np.arange(periods * points_per_period + 1) / (points_per_period * FREQUENCY)


def millivolt_record(seconds):
    """A 1 mV tone in phase, two periods longer than asked for."""
    times = uniform_grid(round(seconds * FREQUENCY) + 2, points_per_period=40)
    return times, 1e-3 * np.sin(OMEGA * times)


def ragged_grid(periods, seed, start=0.0):
    """Time points with steps from 2 us to 1 ms, like an ngspice transient."""
    rng = np.random.default_rng(seed)
    end = start + periods / FREQUENCY
    count = int(4 * periods / FREQUENCY / 2e-4)
    steps = np.exp(rng.uniform(math.log(2e-6), math.log(1e-3), size=count))
    times = start + np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < end]
    return np.append(times, end)


class Amplifier:
    """A part on the tester, whose common-mode output is linear in code with slight curvature.

    Without settle, the charge that a code change strands on ap stays there, and we let it
    add a tenth of a step per code moved to every later reading. The part starts settled at
    code 0.
    """

    def __init__(self, null, step=DESIGN_STEP_GAIN, curvature=CURVATURE, reverse_bus=False,
                 noise=0.0, seed=0):
        self.null = null
        self.step = step
        self.curvature = curvature
        self.reverse_bus = reverse_bus
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.code = 0
        self.stranded_steps = 0.0
        self.sequence = []
        self.returned = []

    def gain(self, code):
        if self.reverse_bus:
            code = int(format(code, "08b")[::-1], 2)
        offset = code - self.null
        return self.step * (offset + self.curvature * offset**2)

    def set_code(self, code):
        self.sequence.append(("set_code", code))
        self.stranded_steps += STRANDED_STEPS_PER_CODE * (code - self.code)
        self.code = code

    def settle(self):
        self.sequence.append(("settle", self.code))
        self.stranded_steps = 0.0

    def read(self):
        code = self.code
        self.sequence.append(("read", code))
        value = AMPLITUDE * (self.gain(code) + self.step * self.stranded_steps)
        if self.noise:
            value += self.rng.normal(0.0, self.noise)
        self.returned.append(value)
        return value

    @property
    def calls(self):
        """The codes read, in order."""
        return [code for step, code in self.sequence if step == "read"]

    def swept_optimum(self):
        return min(range(256), key=lambda code: abs(self.gain(code)))


class Altered:
    """A part whose readings pass through change(code, value) on their way to the procedure."""

    def __init__(self, part, change):
        self.part = part
        self.change = change

    def set_code(self, code):
        self.part.set_code(code)

    def settle(self):
        self.part.settle()

    def read(self):
        return self.change(self.part.code, self.part.read())


def settled_reading(reader, code):
    reader.set_code(code)
    reader.settle()
    return reader.read()


# Demodulator known answers

@pytest.mark.parametrize("phase, expected", [(0.0, 1.0), (math.pi / 2, 0.0), (math.pi, -1.0),
                                             (-math.pi / 2, 0.0), (math.pi / 3, 0.5)])
def test_demodulate_phase(phase, expected):
    times = uniform_grid(10)
    values = np.sin(OMEGA * times + phase)
    assert demodulate(times, values) == pytest.approx(expected, abs=1e-3)


def test_demodulate_scales_with_amplitude():
    times = uniform_grid(6)
    assert demodulate(times, 0.37 * np.sin(OMEGA * times)) == pytest.approx(0.37, rel=1e-3)
    assert demodulate(times, -2.5e-4 * np.sin(OMEGA * times)) == pytest.approx(-2.5e-4, rel=1e-3)


def test_demodulate_ignores_offset_and_ramp():
    times = uniform_grid(8)
    values = 0.2 * np.sin(OMEGA * times) + 0.55 + 3.0 * times
    assert demodulate(times, values) == pytest.approx(0.2, rel=1e-3)


def test_demodulate_non_uniform_grid():
    times = ragged_grid(12, seed=3, start=0.0137)
    values = 0.8 * np.sin(OMEGA * times) + 0.3 * np.cos(OMEGA * times) + 0.1
    assert demodulate(times, values) == pytest.approx(0.8, rel=1e-3)


def test_demodulate_coarse_grid():
    times = ragged_grid(5, seed=4)[::25]
    values = np.sin(OMEGA * times) - 0.2 + 0.7 * times
    assert demodulate(times, values) == pytest.approx(1.0, rel=1e-3)


def test_demodulate_rejects_harmonics():
    times = ragged_grid(20, seed=5)
    values = 0.5 * np.sin(OMEGA * times) + 0.3 * np.sin(3 * OMEGA * times)
    values += 0.2 * np.cos(2 * OMEGA * times)
    assert demodulate(times, values) == pytest.approx(0.5, rel=1e-3)


def test_demodulate_uses_last_periods():
    times = uniform_grid(10)
    values = np.where(times < 6 / FREQUENCY, 0.5, 1.0) * np.sin(OMEGA * times)
    assert demodulate(times, values, periods=4) == pytest.approx(1.0, rel=1e-3)
    assert demodulate(times, values) == pytest.approx(0.7, rel=1e-3)


def test_demodulate_other_frequency():
    times = np.arange(2001) / 20000.0
    values = 0.6 * np.sin(2 * math.pi * 1000 * times)
    assert demodulate(times, values, frequency=1000.0) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("case", ["short", "too_few_periods", "one_point", "reversed", "repeated",
                                  "nan_value", "inf_time", "lengths", "zero_periods",
                                  "fractional_periods", "text"])
def test_demodulate_refuses_bad_records(case):
    times = uniform_grid(4)
    values = np.sin(OMEGA * times)
    periods = None
    if case == "short":
        times = times[:150]
        values = values[:150]
    elif case == "too_few_periods":
        periods = 5
    elif case == "one_point":
        times = times[:1]
        values = values[:1]
    elif case == "reversed":
        times = times[::-1]
    elif case == "repeated":
        times = times.copy()
        times[50] = times[49]
    elif case == "nan_value":
        values = values.copy()
        values[10] = np.nan
    elif case == "inf_time":
        times = times.copy()
        times[-1] = np.inf
    elif case == "lengths":
        values = values[:-1]
    elif case == "zero_periods":
        periods = 0
    elif case == "fractional_periods":
        periods = 2.5
    elif case == "text":
        values = ["x"] * len(times)
    with pytest.raises(TrimError):
        demodulate(times, values, periods=periods)


def test_white_noise_sigma_matches_budget():
    """Demodulated white noise has the sigma that reading_sigma() gives."""
    rng = np.random.default_rng(7)
    periods = 40
    points_per_period = 100
    sample_rate = points_per_period * FREQUENCY
    density = 19e-6
    times = uniform_grid(periods, points_per_period)
    amplitudes = [demodulate(times, rng.normal(0, density * math.sqrt(sample_rate / 2), times.size))
                  for _ in range(400)]
    expected = reading_sigma(periods, density / 100.0)
    assert np.std(amplitudes) == pytest.approx(expected, rel=0.12)


# Trim on a good part

@pytest.mark.parametrize("null", [20.4, 201.7, 96.3, 127.5, 143.9, 236.2])
@pytest.mark.parametrize("curvature", [CURVATURE, -CURVATURE])
def test_trim_lands_on_null(null, curvature):
    part = Amplifier(null, curvature=curvature)
    result = trim(part, AMPLITUDE)
    assert abs(result.code - null) <= 1
    assert abs(result.code - part.swept_optimum()) <= 1
    assert abs(result.null_code - null) < 1
    assert result.slope_per_step == pytest.approx(DESIGN_STEP_GAIN, rel=0.1)


def test_trim_reports_every_reading():
    part = Amplifier(201.7)
    result = trim(part, AMPLITUDE)
    assert part.calls == list(READ_CODES) + [result.code]
    assert result.readings == dict(zip(READ_CODES, part.returned[:4]))
    assert result.final_gain == pytest.approx(part.gain(result.code), rel=1e-12)
    assert result.final_gain == pytest.approx(part.returned[-1] / AMPLITUDE, rel=1e-12)


def test_trim_on_unsorted_codes():
    part = Amplifier(20.4)
    result = trim(part, AMPLITUDE, codes=(176, 0, 255, 80))
    assert result.code == 20


@pytest.mark.parametrize("null", [80.0, 176.0])
def test_trim_exact_reading_at_null(null):
    part = Amplifier(null)
    result = trim(part, AMPLITUDE)
    assert result.code == null
    assert result.null_code == pytest.approx(null)


@pytest.mark.parametrize("null, code", [(254.7, 255), (0.4, 0)])
def test_trim_at_the_ends_of_the_range(null, code):
    part = Amplifier(null, curvature=0.0)
    assert trim(part, AMPLITUDE).code == code


def test_trim_through_demodulated_records():
    part = Amplifier(96.3)

    def acquire(code, seconds):
        times = ragged_grid(seconds * FREQUENCY + 3, seed=code)
        output = settled_reading(part, code)
        return times, output * np.sin(OMEGA * times) + 0.48 + 0.05 * times

    result = trim(make_reader(acquire), AMPLITUDE)
    assert result.code == 96


# Settle after every code change

def test_part_strands_charge_without_settle():
    part = Amplifier(96.3, curvature=0.0)
    settled_reading(part, 80)
    part.set_code(176)
    stranded = part.read() - AMPLITUDE * part.gain(176)
    assert stranded == pytest.approx(9.6 * AMPLITUDE * DESIGN_STEP_GAIN)
    part.settle()
    assert part.read() == pytest.approx(AMPLITUDE * part.gain(176))


def test_trim_settles_after_every_code_change():
    part = Amplifier(201.7)
    result = trim(part, AMPLITUDE)
    assert abs(result.code - part.swept_optimum()) <= 1
    expected = []
    for code in list(READ_CODES) + [result.code]:
        expected += [("set_code", code), ("settle", code), ("read", code)]
    assert part.sequence == expected


def test_record_reader_refuses_a_reading_without_settle():
    acquired = []

    def acquire(code, seconds):
        acquired.append(code)
        return millivolt_record(seconds)

    reader = make_reader(acquire)
    with pytest.raises(TrimError, match="without settle"):
        reader.read()
    assert settled_reading(reader, 80) == pytest.approx(1e-3, rel=1e-3)
    reader.set_code(176)
    with pytest.raises(TrimError, match="without settle"):
        reader.read()
    assert acquired == [80]


# Faults the procedure must refuse

@pytest.mark.parametrize("null", [20.4, 201.7, 96.3, 127.6, 60.2, 230.1])
def test_reversed_bus_fails(null):
    part = Amplifier(null, reverse_bus=True)
    with pytest.raises(TrimError):
        trim(part, AMPLITUDE)


@pytest.mark.parametrize("null", [20.4, 201.7, 96.3])
def test_reversed_bus_caught_by_last_reading(null):
    part = Amplifier(null, reverse_bus=True)
    with pytest.raises(TrimError, match="from null"):
        trim(part, AMPLITUDE, tolerance=100.0)


def spoiled_reader(part, where, replacement):
    """part with the reading at code `where`, or the last reading, replaced."""

    def change(code, value):
        last = where == "final" and len(part.calls) == len(READ_CODES) + 1
        return replacement if code == where or last else value

    return Altered(part, change)


@pytest.mark.parametrize("missing", list(READ_CODES) + ["final"])
def test_missing_reading_fails(missing):
    with pytest.raises(TrimError, match="no reading"):
        trim(spoiled_reader(Amplifier(127.6), missing, None), AMPLITUDE)


@pytest.mark.parametrize("garbage", [math.nan, math.inf, -math.inf, "0.001", [0.001], True,
                                     object(), complex(0.001, 0)])
@pytest.mark.parametrize("where", [0, 176, "final"])
def test_garbled_reading_fails(garbage, where):
    with pytest.raises(TrimError, match="garbled"):
        trim(spoiled_reader(Amplifier(20.4), where, garbage), AMPLITUDE)


@pytest.mark.parametrize("null", [-30.0, 300.0, 255.3])
def test_no_sign_change_fails(null):
    part = Amplifier(null)
    with pytest.raises(TrimError, match="change sign"):
        trim(part, AMPLITUDE)


def test_two_sign_changes_fail():
    readings = {0: -1e-3, 80: 1e-3, 176: -1e-3, 255: 1e-3}
    part = Altered(Amplifier(128.0), lambda code, value: readings.get(code))
    with pytest.raises(TrimError, match="more than once"):
        trim(part, AMPLITUDE)


@pytest.mark.parametrize("null", [20.4, 201.7])
def test_swapped_sign_fails(null):
    part = Amplifier(null)
    with pytest.raises(TrimError, match="wrong sign"):
        trim(Altered(part, lambda code, value: -value), AMPLITUDE)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("null", [20.4, 201.7])
def test_factor_of_two_fails(factor, null):
    part = Amplifier(null)
    with pytest.raises(TrimError, match="times the design"):
        trim(Altered(part, lambda code, value: factor * value), AMPLITUDE)


@pytest.mark.parametrize("null, wrong_code", [(201.7, 0), (20.4, 255)])
def test_one_doubled_reading_outside_the_bracket_fails(null, wrong_code):
    part = Amplifier(null)

    def change(code, value):
        return 2 * value if code == wrong_code and len(part.calls) <= len(READ_CODES) else value

    with pytest.raises(TrimError, match="times the design"):
        trim(Altered(part, change), AMPLITUDE)


def test_wrong_tone_amplitude_fails():
    part = Amplifier(96.3)
    with pytest.raises(TrimError, match="times the design"):
        trim(part, AMPLITUDE / 2)


@pytest.mark.parametrize("scale, accepted", [(1.2, True), (0.8, True), (1.3, False), (0.7, False)])
def test_slope_tolerance(scale, accepted):
    part = Amplifier(127.6, step=scale * DESIGN_STEP_GAIN, curvature=0.0)
    if accepted:
        assert trim(part, AMPLITUDE).code == 128
    else:
        with pytest.raises(TrimError):
            trim(part, AMPLITUDE)


def test_final_reading_off_null_fails():
    part = Amplifier(96.3, curvature=0.0)

    def change(code, value):
        if len(part.calls) == len(READ_CODES) + 1:
            value += 1.5 * AMPLITUDE * DESIGN_STEP_GAIN
        return value

    with pytest.raises(TrimError, match="from null"):
        trim(Altered(part, change), AMPLITUDE)


@pytest.mark.parametrize("amplitude", [0.0, -0.025, math.nan, None, "0.025"])
def test_bad_tone_amplitude_fails(amplitude):
    part = Amplifier(96.3)
    with pytest.raises(TrimError):
        trim(part, amplitude)


@pytest.mark.parametrize("codes", [(0,), (0, 80, 80, 255), (0, 80, 300), (0, 80.5, 255)])
def test_bad_read_codes_fail(codes):
    part = Amplifier(96.3)
    with pytest.raises(TrimError):
        trim(part, AMPLITUDE, codes=codes)


# False rejects from amplifier noise

def false_reject_rate(periods, density, trials, seed):
    rng = np.random.default_rng(seed)
    sigma = reading_sigma(periods, density)
    rejects = 0
    for trial in range(trials):
        part = Amplifier(rng.uniform(90.0, 166.0), noise=sigma, seed=seed * 100003 + trial)
        try:
            trim(part, AMPLITUDE)
        except TrimError:
            rejects += 1
    return rejects / trials


def test_production_reading_is_long_enough():
    assert READ_PERIODS >= 40
    step = DESIGN_STEP_GAIN * TONE_AMPLITUDE
    assert reading_sigma(READ_PERIODS, INPUT_NOISE_DENSITY_LIMIT) < 0.11 * step
    assert reading_sigma(4) == pytest.approx(67e-6, rel=0.02)


@pytest.mark.parametrize("density", [INPUT_NOISE_DENSITY, INPUT_NOISE_DENSITY_LIMIT])
def test_false_rejects_at_production_length(density):
    assert false_reject_rate(READ_PERIODS, density, trials=6000, seed=11) < FALSE_REJECT_BOUND


def test_four_periods_reject_too_many():
    rate = false_reject_rate(4, INPUT_NOISE_DENSITY_LIMIT, trials=3000, seed=12)
    assert rate > 20 * FALSE_REJECT_BOUND


def test_reader_asks_for_production_length():
    requested = []

    def acquire(code, seconds):
        requested.append(seconds)
        return millivolt_record(seconds)

    assert settled_reading(make_reader(acquire), 0) == pytest.approx(1e-3, rel=1e-3)
    assert requested == [pytest.approx(READ_PERIODS / TONE_FREQUENCY)]


def test_reader_refuses_short_record():
    def acquire(code, seconds):
        times = uniform_grid(round(seconds * FREQUENCY) - 1, points_per_period=40)
        return times, np.sin(OMEGA * times)

    with pytest.raises(TrimError):
        settled_reading(make_reader(acquire), 0)


def test_reader_passes_missing_record():
    with pytest.raises(TrimError, match="no reading"):
        trim(make_reader(lambda code, seconds: None), AMPLITUDE)
