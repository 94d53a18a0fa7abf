"""Tests of the trim bench: parsing, deck assembly and the measurements against a fake ngspice."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from fake_ngspice import STEP_GAIN, FakeSession, common_gain

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)

from trim import procedure  # noqa: E402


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


def test_fixture_sources_become_alterable_sources():
    text = trim_bench.fixture_text()
    for bit in range(8):
        assert f"Vcode{bit} code{bit}_src 0 dc 0" in text
    assert "Vdd vdd 0 dc 0" in text
    assert "Vsettle settle_src 0 pulse(0 0 1e-06 1e-09 1e-09 1 2)" in text
    assert text.count("pulse(") == 1 and "pwl(" not in text


def test_condition_asserts_settle_at_the_supply_and_releases_it_at_one_microsecond():
    session = FakeSession()
    trim_bench.set_condition(session, 0b10000001, 1.08, 0.0, common=0.01)
    assert session.vdd == 1.08
    assert session.settle == [1.08, 0.0, 1e-6, 1e-9, 1e-9, 1.0, 2.0]
    assert session.code() == 129 and session.code_levels[7] == 1.08
    assert session.tones == {"vcm_tone": 0.01, "vdm_p": 0.0, "vdm_n": 0.0}


def test_differential_tone_is_split_in_antiphase():
    session = FakeSession()
    trim_bench.set_condition(session, 128, 1.2, 27.0, differential=1e-3)
    assert session.tones == {"vcm_tone": 0.0, "vdm_p": 5e-4, "vdm_n": -5e-4}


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


def write_record(path, times, values):
    with open(path, "w") as handle:
        for time, value in zip(times, values):
            handle.write(f" {time:.12e}  {value:.12e}\n")


def test_record_reads_times_and_values(tmp_path):
    write_record(tmp_path / "r.txt", [0.04, 0.05], [0.5, -0.25])
    assert trim_bench.read_record(tmp_path / "r.txt") == ([0.04, 0.05], [0.5, -0.25])


@pytest.mark.parametrize("text", ["", "\n\n", " 0.04 0.5\n 0.05\n", " 0.04 0.5 0.7\n",
                                  " 0.04 garbage\n"])
def test_missing_or_garbled_record_fails(tmp_path, text):
    (tmp_path / "r.txt").write_text(text)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_record(tmp_path / "r.txt")


def tone_record(phasor, periods=4.25, points=400):
    times = 0.04 + np.arange(points + 1) * periods / 50.0 / points
    phase = 2 * math.pi * 50.0 * times
    values = 0.5 + 3e-4 * times + phasor.real * np.sin(phase) + phasor.imag * np.cos(phase)
    return list(times), list(values)


@pytest.mark.parametrize("phasor", [2.5e-5 + 0j, -2.5e-5 + 0j, 0 + 1e-5j, 0 - 1e-5j,
                                    3e-2 - 4e-4j, -1.2e-6 + 5e-6j])
def test_phasor_reads_in_phase_and_quadrature(phasor):
    assert trim_bench.phasor(*tone_record(phasor)) == pytest.approx(phasor, rel=1e-6, abs=1e-12)


def test_phasor_matches_the_sign_convention_of_ac():
    # A tone A sin(wt) through a gain G = |G| exp(j phi) gives |G| A sin(wt + phi)
    times = 0.04 + np.arange(2001) * 4.25 / 50.0 / 2000
    gain = 3.0 * complex(math.cos(0.4), math.sin(0.4))
    values = 3.0 * 0.01 * np.sin(2 * math.pi * 50.0 * times + 0.4)
    assert trim_bench.phasor(times, values) / 0.01 == pytest.approx(gain, rel=1e-6)


def test_phasor_of_a_short_record_fails():
    times, values = tone_record(1e-3 + 0j, periods=trim_bench.READ_PERIODS - 0.5)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.phasor(times, values)


@pytest.mark.parametrize("code", [0, 80, 128, 255])
def test_common_mode_gain_is_read_at_its_code(tmp_path, code):
    session = FakeSession()
    gain = trim_bench.tone_gain(session, tmp_path, code, 1.2, 27.0, "common")
    assert gain == pytest.approx(common_gain(code), rel=1e-6, abs=1e-9)
    assert session.transients == [{"code": code, "max_step": 50e-6,
                                   "tones": {"vcm_tone": 0.01, "vdm_p": 0.0, "vdm_n": 0.0}}]
    assert (tmp_path / f"common_{code}_1.2v_27c.txt").exists()


def test_differential_gain_is_read_from_the_differential_tone_alone(tmp_path):
    session = FakeSession()
    gain = trim_bench.tone_gain(session, tmp_path, 131, 1.32, 70.0, "differential")
    assert gain == pytest.approx(98.6 - 1.0j, rel=1e-6)
    assert session.transients[0]["tones"] == {"vcm_tone": 0.0, "vdm_p": 5e-4, "vdm_n": -5e-4}
    assert (tmp_path / "differential_131_1.32v_70c.txt").exists()


def test_unknown_tone_fails(tmp_path):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.tone_gain(FakeSession(), tmp_path, 128, 1.2, 27.0, "comon")


def test_garbled_gain_record_fails(tmp_path):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.tone_gain(FakeSession(garble=True), tmp_path, 128, 1.2, 27.0, "common")


def test_sweep_finds_the_optimum_from_nine_transients_and_checks_three(tmp_path):
    session = FakeSession()
    optimum, sweep, check_error = trim_bench.swept_optimum(session, tmp_path)
    assert optimum == 128
    assert [record["code"] for record in session.transients] == [0, 1, 2, 4, 8, 16, 32, 64, 128,
                                                                  127, 128, 129]
    assert all(record["max_step"] == 50e-6 for record in session.transients)
    assert check_error == pytest.approx(0.0, abs=1e-5)
    for code in (0, 37, 200, 255):
        assert sweep[code][1] == code
        assert sweep[code][2] == pytest.approx(common_gain(code), rel=1e-5, abs=1e-8)
        assert sweep[code][0] == pytest.approx(abs(common_gain(code)), rel=1e-5, abs=1e-8)


def test_sweep_check_sees_a_gain_off_the_affine_line(tmp_path):
    # Half a step more at the optimum's lower neighbour than the superposition gives
    def bent(code):
        return common_gain(code) + (0.5 * STEP_GAIN if code == 127 else 0.0)

    optimum, sweep, check_error = trim_bench.swept_optimum(FakeSession(common=bent), tmp_path)
    assert optimum == 128
    assert check_error == pytest.approx(0.5, rel=1e-4)
    assert sweep[127][2] == pytest.approx(bent(127), rel=1e-5)


def test_sweep_check_at_the_end_of_the_range(tmp_path):
    optimum, _, check_error = trim_bench.swept_optimum(
        FakeSession(common=lambda code: common_gain(code, null=-0.4)), tmp_path)
    assert optimum == 0
    assert check_error == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("null, code", [(128.3, 128), (40.7, 41)])
def test_reader_gives_the_procedure_the_in_phase_amplitude(tmp_path, null, code):
    session = FakeSession(common=lambda value: common_gain(value, null=null))
    reader = trim_bench.TransientReader(session, tmp_path)
    result = procedure.trim(reader, trim_bench.TONE_AMPLITUDE)
    assert result.code == code
    assert result.null_code == pytest.approx(null, abs=1e-4)
    assert [reading[0] for reading in reader.readings] == [0, 80, 176, 255, code]
    assert reader.readings[0][1] == pytest.approx(0.025 * STEP_GAIN * -null, rel=1e-5)
    assert [record["code"] for record in session.transients] == [0, 80, 176, 255, code]
    assert all(record["max_step"] == trim_bench.READ_MAX_STEP for record in session.transients)
    assert all(record["tones"]["vcm_tone"] == 0.025 for record in session.transients)
    assert session.vdd == 1.2
    assert (tmp_path / "read_80.txt").exists()


def test_code_change_releases_settle_and_settle_asserts_it(tmp_path):
    session = FakeSession()
    reader = trim_bench.TransientReader(session, tmp_path)
    reader.set_code(176)
    assert session.code() == 176 and session.settle[0] == 0.0
    reader.settle()
    assert session.settle == [1.2, 0.0, 1e-6, 1e-9, 1e-9, 1.0, 2.0]


def test_reading_without_settle_since_the_code_change_fails(tmp_path):
    session = FakeSession()
    reader = trim_bench.TransientReader(session, tmp_path)
    reader.set_code(80)
    with pytest.raises(trim_bench.BenchError, match="without settle"):
        reader.read()
    reader.settle()
    reader.read()
    reader.read()
    reader.set_code(176)
    with pytest.raises(trim_bench.BenchError, match="without settle"):
        reader.read()
    assert [record["code"] for record in session.transients] == [80, 80]


def test_settle_before_any_code_fails(tmp_path):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.TransientReader(FakeSession(), tmp_path).settle()


def test_reader_fails_on_a_garbled_record(tmp_path):
    reader = trim_bench.TransientReader(FakeSession(garble=True), tmp_path)
    reader.set_code(80)
    reader.settle()
    with pytest.raises(trim_bench.BenchError):
        reader.read()


def test_read_window_starts_after_the_settle_periods(tmp_path):
    session = FakeSession()
    trim_bench.set_condition(session, 128, 1.2, 27.0, common=0.01)
    times, _ = trim_bench.record_transient(session, tmp_path / "r.txt", 50e-6)
    period = 1 / trim_bench.TONE_HZ
    read_start = trim_bench.SETTLE_PERIODS * period
    assert times[-1] == pytest.approx(read_start + trim_bench.READ_PERIODS * period)
    assert times[0] < read_start
