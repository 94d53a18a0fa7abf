"""Tests of the joint fit of offset, drift and harmonics that the thd and state benches use."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tone_fit  # noqa: E402


def synthetic(times, offset=0.55, drift=2e-3, middle=0.25, frequency=10.0,
              harmonics=((0.2, 0.3), (2e-3, 1.1), (1e-3, -0.7))):
    """offset + drift (t - middle) + sum of A_k sin(k w t + phi_k)."""
    times = np.asarray(times)
    signal = offset + drift * (times - middle)
    for order, (amplitude, phase) in enumerate(harmonics, start=1):
        signal = signal + amplitude * np.sin(order * 2 * np.pi * frequency * times + phase)
    return signal


def uneven_times(stop=0.4, seed=3):
    """Times with steps between 20 us and 50 us, as a transient's record has them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(20e-6, 50e-6, size=int(stop / 20e-6) + 10)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    times = times[times < stop]
    return np.append(times, stop)


# THD fit

def test_thd_fit_reads_harmonics_offset_and_drift():
    times = uneven_times()
    fit = tone_fit.thd_fit(times, synthetic(times), 10.0, 0.1, 3)
    assert fit["h1"] == pytest.approx(0.2, rel=1e-4)
    assert fit["h2"] == pytest.approx(2e-3, rel=1e-3)
    assert fit["h3"] == pytest.approx(1e-3, rel=1e-3)
    assert fit["thd_pct"] == pytest.approx(100 * math.hypot(2e-3, 1e-3) / 0.2, rel=1e-3)
    # offset at the window's middle, 0.25 s, and the drift with its sign
    assert fit["offset"] == pytest.approx(0.55, abs=1e-6)
    assert fit["drift"] == pytest.approx(2e-3, rel=1e-3)


def test_thd_fit_tells_a_doubled_harmonic_and_a_falling_drift():
    times = uneven_times()
    doubled = synthetic(times, drift=-2e-3, harmonics=((0.2, 0.3), (4e-3, 1.1), (1e-3, -0.7)))
    fit = tone_fit.thd_fit(times, doubled, 10.0, 0.1, 3)
    assert fit["h2"] == pytest.approx(4e-3, rel=1e-3)
    assert fit["thd_pct"] == pytest.approx(100 * math.hypot(4e-3, 1e-3) / 0.2, rel=1e-3)
    assert fit["drift"] == pytest.approx(-2e-3, rel=1e-3)


def test_drift_is_not_read_as_distortion():
    """A drift of 50 mV over the window would read as about 1 % THD in a fit without it."""
    times = uneven_times()
    pure = synthetic(times, drift=0.15, harmonics=((0.2, 0.0),))
    fit = tone_fit.thd_fit(times, pure, 10.0, 0.1, 3)
    assert fit["thd_pct"] < 1e-3
    assert fit["drift"] == pytest.approx(0.15, rel=1e-4)


@pytest.mark.parametrize("start, periods", [(-0.05, 3), (0.2, 3), (0.1, 0), (0.1, 2.5)])
def test_thd_fit_refuses_a_window_the_record_does_not_cover(start, periods):
    times = uneven_times()
    with pytest.raises(tone_fit.RecordError):
        tone_fit.thd_fit(times, synthetic(times), 10.0, start, periods)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "flat"])
def test_thd_fit_refuses_a_garbled_record(garble):
    times = uneven_times()
    values = synthetic(times)
    if garble == "nan":
        values[100] = np.nan
    elif garble == "short":
        times, values = times[:2], values[:2]
    elif garble == "backwards":
        times = times[::-1]
    else:
        values = np.full_like(times, 0.5)
    with pytest.raises(tone_fit.RecordError):
        tone_fit.thd_fit(times, values, 10.0, 0.1, 3)
