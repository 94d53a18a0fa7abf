"""Tests of the trim offset bench's sizes, device lines, cases and worst-case figures."""

import math
import re
import sys
from pathlib import Path

import pytest

from fake_ngspice import FakeSession, common_gain

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import trim_offset_bench as bench  # noqa: E402
from trim import procedure  # noqa: E402

BenchError = bench.trim_bench.BenchError


def result(name, code=130, optimum=130, cmrr_db=90.0):
    return bench.CaseResult(name=name, code=code, optimum=optimum, null_code=float(optimum),
                            cmrr_db=cmrr_db, sweep_check_steps=0.0, capacitance=1e-15)


def all_results(**changes):
    results = [result(name) for name in bench.case_names()]
    for index, item in enumerate(results):
        if item.name in changes:
            results[index] = result(item.name, **changes[item.name])
    return results


def test_kit_unit_device_is_one_trim_step():
    assert bench.typical_capacitance(1.14, 1.15) == pytest.approx(procedure.UNIT_CAPACITANCE,
                                                                  rel=2e-3)


def test_largest_case_is_about_forty_steps_and_inside_the_span():
    capacitance = bench.typical_capacitance(7.6, 7.6)
    assert capacitance == pytest.approx(87.856e-15, rel=1e-6)
    assert 30 < capacitance / procedure.UNIT_CAPACITANCE < 100


@pytest.mark.parametrize("side", [0.0, -2.0])
def test_bad_size_fails(side):
    with pytest.raises(BenchError):
        bench.typical_capacitance(side, 2.0)


def test_six_cases_named_by_node_and_typical_size():
    assert bench.case_names() == ["ap_6f", "ap_22f", "ap_88f", "an_6f", "an_22f", "an_88f"]


def test_top_plate_goes_on_the_input_node_and_bottom_plate_on_vss():
    assert bench.offset_line("an", 3.8) == "xoffset xdut.an 0 cap_cmim w=3.8u l=3.8u"


@pytest.mark.parametrize("node", ["out", "vx", "", None])
def test_offset_on_another_node_fails(node):
    with pytest.raises(BenchError):
        bench.offset_line(node, 2.0)


@pytest.mark.parametrize("scale", [1.0, 1.1, 0.9])
def test_readback_within_the_corners_passes(scale):
    expected = bench.typical_capacitance(3.8, 3.8)
    assert bench.check_readback(complex(scale * expected, 0), 3.8) == pytest.approx(
        scale * expected)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0, float("nan")])
def test_readback_of_a_failed_alter_fails(scale):
    with pytest.raises(BenchError):
        bench.check_readback(scale * bench.typical_capacitance(3.8, 3.8), 3.8)


def test_readback_of_the_previous_size_fails():
    with pytest.raises(BenchError):
        bench.check_readback(bench.typical_capacitance(3.8, 3.8), 7.6)


def test_landing_is_a_distance_either_way():
    assert result("ap_6f", code=126, optimum=128).landing_steps == 2
    assert result("ap_6f", code=130, optimum=128).landing_steps == 2


def test_worst_takes_largest_landing_and_lowest_cmrr():
    results = all_results(ap_22f={"code": 137, "optimum": 139, "cmrr_db": 95.0},
                          an_88f={"code": 89, "optimum": 88, "cmrr_db": 61.5})
    assert bench.worst(results) == (2, pytest.approx(61.5))


def test_missing_case_fails():
    with pytest.raises(BenchError, match="an_22f"):
        bench.worst([item for item in all_results() if item.name != "an_22f"])


def test_non_finite_cmrr_fails():
    with pytest.raises(BenchError):
        bench.worst(all_results(ap_6f={"cmrr_db": float("nan")}))


def test_case_takes_every_figure_from_settle_released_transients(tmp_path):
    session = FakeSession(common=lambda code: common_gain(code, null=137.6),
                          capacitance=bench.typical_capacitance(3.8, 3.8))
    case = bench.run_case(session, "ap_22f", 3.8, tmp_path / "ap_22f", 1.08, 0.0)
    assert (case.code, case.optimum, case.landing_steps) == (138, 138, 0)
    assert case.null_code == pytest.approx(137.6, abs=1e-4)
    assert case.sweep_check_steps == pytest.approx(0.0, abs=1e-5)
    expected = 20 * math.log10(abs(98.6 - 1.0j) / abs(common_gain(138, null=137.6)))
    assert case.cmrr_db == pytest.approx(expected, abs=1e-3)
    assert (tmp_path / "ap_22f" / "trim_readings.txt").exists()

    # Five readings, twelve sweep transients, then the two gains at the corner
    assert len(session.transients) == 19
    assert session.transients[-2]["tones"] == {"vcm_tone": 0.0, "vdm_p": 5e-4, "vdm_n": -5e-4}
    assert session.transients[-1]["tones"]["vcm_tone"] == 0.01
    assert session.vdd == 1.08


def test_case_with_the_capacitance_of_another_size_fails(tmp_path):
    session = FakeSession(capacitance=bench.typical_capacitance(2.0, 2.0))
    with pytest.raises(BenchError):
        bench.run_case(session, "an_88f", 7.6, tmp_path / "an_88f", 1.2, 27.0)


@pytest.mark.parametrize("cores, usable, workers", [(64, 64, 6), (8, 8, 6), (8, 2, 2),
                                                    (4, 4, 4), (1, 1, 1)])
def test_workers_never_exceed_six_or_the_cores(monkeypatch, cores, usable, workers):
    monkeypatch.setattr(bench.os, "cpu_count", lambda: cores)
    monkeypatch.setattr(bench.os, "sched_getaffinity", lambda pid: set(range(usable)),
                        raising=False)
    assert bench.worker_count() == workers


def fake_case_session(fail_on=None):
    """Session stand-in that reads its case from the deck, as each worker starts one."""

    def start(deck, log_path):
        line = re.search(r"^xoffset xdut\.(\w+) 0 cap_cmim w=(\S+)u l=\S+$",
                         Path(deck).read_text(), re.M)
        node, side_um = line.group(1), float(line.group(2))
        if bench.case_name(node, side_um) == fail_on:
            raise BenchError(f"ngspice ended early in {fail_on}")
        shift = bench.typical_capacitance(side_um, side_um) / procedure.UNIT_CAPACITANCE
        null = 128.3 + (shift if node == "ap" else -shift)
        return FakeSession(common=lambda code: common_gain(code, null=null),
                           capacitance=bench.typical_capacitance(side_um, side_um))

    return start


def run_main(monkeypatch, tmp_path, start):
    monkeypatch.setattr(bench.trim_bench, "Session", start)
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08",
                        "SIGNOFF_TEMP": "0", "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice"}.items():
        monkeypatch.setenv(name, value)
    return bench.main()


def test_every_case_runs_in_its_own_folder(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, fake_case_session()) == 0
    printed = capsys.readouterr().out
    assert "landing_steps = 0" in printed
    for name in bench.case_names():
        assert (tmp_path / name / "trim_offset.sp").exists()
        assert (tmp_path / name / "trim_readings.txt").exists()
        assert f"landing_{name}_steps = 0" in printed
    assert re.search(r"^code_ap_88f = 169$", printed, re.M)
    assert re.search(r"^code_an_88f = 87$", printed, re.M)


def test_a_failed_worker_fails_the_bench(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, fake_case_session(fail_on="an_22f")) == 1
    captured = capsys.readouterr()
    assert "an_22f" in captured.err
    assert "landing_steps" not in captured.out
