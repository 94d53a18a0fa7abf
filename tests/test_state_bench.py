"""Tests of the state bench's measurements: the zero finder, the cycle average,
the currents of each case, and the handling of a missing or garbled ngspice output. No
simulation runs here; a fake ngspice stands in where one is called."""

import cmath
import importlib.util
import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("state_bench", ROOT / "benches" / "state_bench.py")
state_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(state_bench)

FAILURES = state_bench.FAILURES


# zero finder

def test_zero_of_an_exponential_law():
    """Current drawn Is (exp(-x/a) - 1) + leak is the injected current at a known x."""
    slope, saturation, leak, injected = 0.0336, 1e-15, 0.5e-15, -0.2e-15
    x = np.arange(-0.1, 0.1 + 1e-12, 0.25e-3)
    drawn = saturation * (np.exp(-x / slope) - 1) + leak
    expected = -slope * math.log(1 + (injected - leak) / saturation)
    assert state_bench.find_zero(x, drawn, injected) == pytest.approx(expected, abs=1e-6)
    assert state_bench.find_zero(x, drawn) == pytest.approx(-slope * math.log(0.5), abs=1e-6)


def test_zero_on_a_grid_point_and_between_points():
    x = np.array([-1.0, 0.0, 1.0, 2.0])
    assert state_bench.find_zero(x, np.array([-2.0, 0.0, 2.0, 4.0])) == 0.0
    assert state_bench.find_zero(x, np.array([-3.0, -1.0, 3.0, 5.0])) == pytest.approx(0.25)


@pytest.mark.parametrize("y", [np.full(5, 1e-15), np.sin(np.linspace(0, 3 * np.pi, 5) + 0.3),
                               np.array([1.0, np.nan, -1.0, -2.0, -3.0])])
def test_zero_finder_refuses_no_crossing_several_or_nan(y):
    with pytest.raises(FAILURES):
        state_bench.find_zero(np.linspace(-1, 1, 5), y)


# cycle average

def test_phase_swings_follow_the_phasor():
    swings = state_bench.phase_swings({"a": 2.0, "b": 1j}, phases=16)
    theta = 2 * np.pi * np.arange(16) / 16
    assert np.allclose(swings["a"], 2 * np.cos(theta))
    assert np.allclose(swings["b"], -np.sin(theta))
    with pytest.raises(FAILURES):
        state_bench.phase_swings({"a": 1.0}, phases=8)


def test_cycle_average_of_an_exponential_law_gives_the_bessel_offset():
    """An element that conducts Is (exp(v/a) - 1) under v = x + A cos(theta) averages to
    Is (I0(A/a) exp(x/a) - 1), which is zero at x = -a ln I0(A/a)."""
    slope, amplitude = 0.0336, 0.027
    offsets = np.arange(-0.05, 0.05 + 1e-12, 0.25e-3)
    swing = state_bench.phase_swings({"fa": amplitude * cmath.exp(0.4j)},
                                     phases=state_bench.PHASES)["fa"]
    rows = [1e-15 * (np.exp((offsets + value) / slope) - 1) for value in swing]
    average = state_bench.cycle_average(rows)
    # in fA, because pytest.approx's default absolute tolerance of 1e-12 would pass any current
    expected_fa = np.i0(amplitude / slope) * np.exp(offsets / slope) - 1
    assert average * 1e15 == pytest.approx(expected_fa, rel=1e-9, abs=1e-12)
    expected = -slope * math.log(np.i0(amplitude / slope))
    assert state_bench.find_zero(offsets, average) == pytest.approx(expected, abs=2e-6)
    # a linear element does not rectify
    linear = state_bench.cycle_average([offsets + value for value in swing])
    assert state_bench.find_zero(offsets, linear) == pytest.approx(0.0, abs=1e-12)


def test_cycle_average_needs_sixteen_phases():
    with pytest.raises(FAILURES):
        state_bench.cycle_average(np.ones((8, 5)))
    with pytest.raises(FAILURES):
        state_bench.cycle_average(np.full((16, 5), np.nan))


# cases

def attoamps(currents):
    """Currents in aA, so that pytest.approx's absolute tolerance of 1e-12 does not pass
    every current of this size."""
    return tuple(current * 1e18 for current in currents)


def test_leak_cases_draw_a_quarter_more_or_less_of_the_leakage():
    leakage = (0.48e-15, 8e-15)
    plus = state_bench.added_current("leak_ap_plus", leakage, 20.5e-12)
    minus = state_bench.added_current("leak_an_minus", leakage, 20.5e-12)
    assert attoamps(plus) == pytest.approx((-120.0, 0.0))
    assert attoamps(minus) == pytest.approx((0.0, 2000.0))


def test_leak_cases_keep_the_floor_and_follow_the_leakage_sign():
    assert attoamps(state_bench.added_current("leak_ap_plus", (1e-18, 0.0), 20.5e-12)) \
        == pytest.approx((-10.0, 0.0))
    assert attoamps(state_bench.added_current("leak_an_plus", (0.0, -1e-15), 20.5e-12)) \
        == pytest.approx((0.0, 250.0))


def test_drift_cases_inject_c1_times_the_rate():
    assert attoamps(state_bench.added_current("drift_inp_plus", (1e-15, 1e-15), 20.5e-12)) \
        == pytest.approx((34.1735, 0.0))
    assert attoamps(state_bench.added_current("drift_inn_minus", (1e-15, 1e-15), 20e-12)) \
        == pytest.approx((0.0, -33.34))
    with pytest.raises(FAILURES):
        state_bench.added_current("drift_vx_plus", (0, 0), 20e-12)


def test_output_level_and_start_phase():
    assert state_bench.output_level(0.55, (10.0, -12.0), (-1e-3, 2e-3)) \
        == pytest.approx(0.55 - 0.01 - 0.024)
    lead = cmath.exp(1j * math.radians(1.7))
    assert state_bench.start_phase(0.2 * lead) == pytest.approx(-1.7)
    assert state_bench.start_phase(-0.2 * lead) == pytest.approx(-1.7)


# ngspice output

FAKE_NGSPICE = """#!{python}
import sys
from pathlib import Path
deck = Path(sys.argv[-1])
mode = {mode!r}
name = deck.stem
if mode == "error":
    print("Error: no such vector v(xdut.ap)")
elif mode == "garbled":
    Path(name + ".txt").write_text("0.0 0.5 0.0 1e-3\\n1e-5 garbage 1e-5\\n")
elif mode == "nan":
    Path(name + ".txt").write_text("0 nan 0 0 0 0\\n1 0.5 1 0 1 0\\n")
elif mode == "good":
    Path(name + ".txt").write_text("0 0.5 0 0 0 0\\n1 0.5 1 0 1 0\\n")
sys.exit(3 if mode == "crash" else 0)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(mode):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        program = folder / "ngspice"
        program.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
        program.chmod(program.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        deck = tmp_path / "leak_ap_plus.sp"
        deck.write_text("fake\n.end\n")
        return deck
    return install


@pytest.mark.parametrize("mode", ["error", "garbled", "nan", "missing", "crash"])
def test_missing_or_garbled_transient_output_fails(fake_ngspice, mode):
    deck = fake_ngspice(mode)
    with pytest.raises(FAILURES):
        state_bench.run_transient(deck, "leak_ap_plus")


def test_good_transient_output_is_read(fake_ngspice):
    deck = fake_ngspice("good")
    times, out, ap_off, an_off = state_bench.run_transient(deck, "leak_ap_plus")
    assert list(times) == [0.0, 1.0] and list(out) == [0.5, 0.5]


class PrintingSession:
    """Answers print commands with fixed text, as trim_bench.Session.value reads them."""

    def __init__(self, text):
        self.text = text

    def command(self, *lines):
        return self.text if lines and lines[0].startswith("print") else ""

    def value(self, expression):
        return state_bench.trim_bench.parse_value(self.command(f"print {expression}"),
                                                  expression)


@pytest.mark.parametrize("text", ["", "v(out) = 5.5e-01 garbage\n",
                                  "Error: no such vector v(xdut.vprp)\n"])
def test_missing_or_garbled_operating_point_fails(text):
    with pytest.raises(FAILURES):
        state_bench.settle_point(PrintingSession(text))


def test_settle_point_reads_every_node():
    text = "".join(f"v(xdut.{node}) = 0.{index + 3}\n"
                   for index, node in enumerate(state_bench.NODES)) + "v(out) = 0.55\n"

    class Session(PrintingSession):
        def command(self, *lines):
            if lines and lines[0].startswith("print"):
                expression = lines[0][len("print "):]
                return next(line for line in text.splitlines(True)
                            if line.startswith(expression + " "))
            return ""

    point = state_bench.settle_point(Session(text))
    assert point["out"] == 0.55 and point["ap"] == 0.3 and point["vprn"] == 0.9
