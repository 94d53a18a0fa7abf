"""Tests of the trim bench's own parsing and deck assembly."""

import importlib.util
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
