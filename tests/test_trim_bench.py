"""Tests of the trim bench's own parsing and deck assembly."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def test_complex_print_reads_both_parts():
    text = "ngspice 12 -> print v(out)\nv(out) = 1.250000e-03,-2.500000e-04\n"
    assert trim_bench.parse_value(text, "v(out)") == complex(1.25e-3, -2.5e-4)


def test_real_print_reads_sign_and_exponent():
    assert trim_bench.parse_value("v(out) = -3.5e+01\n", "v(out)") == complex(-35.0, 0.0)


def test_value_of_another_vector_is_not_taken():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.parse_value("v(in) = 1.0\n", "v(out)")


@pytest.mark.parametrize("text", ["", "v(out) = nan\n", "v(out) = 1.0e-3 garbage\n",
                                  "Error: no such vector v(out)\n"])
def test_missing_or_garbled_print_fails(text):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.parse_value(text, "v(out)")


def test_top_cell_keeps_its_wiring_and_drops_leaf_includes():
    text = trim_bench.top_cell_text()
    assert ".subckt clair_amp" in text and ".ends clair_amp" in text
    assert ".include" not in text


def test_fixture_sources_become_alterable_dc_sources():
    text = trim_bench.fixture_text()
    for bit in range(8):
        assert f"Vcode{bit} code{bit}_src 0 dc 0" in text
    assert "Vdd vdd 0 dc 0" in text and "Vsettle settle_src 0 dc 0" in text
    assert "pulse(" not in text and "pwl(" not in text


def test_cmrr_is_the_ratio_of_magnitudes_in_db():
    assert trim_bench.cmrr_db(1.0, 1e-3) == pytest.approx(60.0, abs=1e-9)
    assert trim_bench.cmrr_db(complex(0, -100), complex(-6e-3, 8e-3)) == pytest.approx(80.0)
    assert trim_bench.cmrr_db(1.0, 2e-3) == pytest.approx(60.0 - 6.0206, abs=1e-3)
    assert trim_bench.cmrr_db(1e-3, 1.0) == pytest.approx(-60.0)


@pytest.mark.parametrize("differential, common", [(1.0, 0.0), (0.0, 1e-3), (1.0, None),
                                                  (1.0, "garbage"), (float("nan"), 1e-3),
                                                  (1.0, float("inf"))])
def test_cmrr_of_missing_or_garbled_gain_fails(differential, common):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.cmrr_db(differential, common)


def test_deck_takes_extra_lines_before_the_options(tmp_path):
    path = trim_bench.write_deck(tmp_path, "header.spice", "cells.spice",
                                 extra="xextra xdut.ap 0 cap_cmim w=2u l=2u", name="extra.sp")
    text = path.read_text()
    assert path.name == "extra.sp"
    assert text.index("xextra xdut.ap") < text.index(".options method=gear")
    assert text.index("Vdm_n sn cm") < text.index("xextra xdut.ap")
    assert trim_bench.write_deck(tmp_path, "header.spice", "cells.spice").name == "trim.sp"


class RecordingSession:
    """Stands in for ngspice: wrdata writes a 50 Hz tone of the given amplitude."""

    def __init__(self, amplitude, garble=False):
        self.amplitude = amplitude
        self.garble = garble

    def command(self, *lines):
        for line in lines:
            if line.startswith("wrdata"):
                path = line.split()[1]
                times = [0.04 + index * 1e-4 for index in range(851)]
                with open(path, "w") as handle:
                    for time in times:
                        value = 0.6 + self.amplitude * math.sin(2 * math.pi * 50.0 * time)
                        handle.write(f" {time:.9e}  {value:.9e}\n")
                    if self.garble:
                        handle.write(" 0.1251 garbage\n")
        return ""


@pytest.mark.parametrize("amplitude", [2e-3, -2e-3])
def test_transient_reader_returns_the_in_phase_amplitude(tmp_path, amplitude):
    taken = []
    read = trim_bench.transient_reader(RecordingSession(amplitude), tmp_path, taken)
    assert read(80) == pytest.approx(amplitude, rel=1e-3)
    assert taken == [(80, pytest.approx(amplitude, rel=1e-3))]
    assert (tmp_path / "read_80.txt").exists()


def test_transient_reader_fails_on_a_garbled_record(tmp_path):
    read = trim_bench.transient_reader(RecordingSession(2e-3, garble=True), tmp_path, [])
    with pytest.raises(ValueError):
        read(80)
