"""The thd deck's measurement, run on a source with a known distortion in place of the amplifier."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def control_block():
    text = (ROOT / "benches" / "thd.sp").read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, "benches/thd.sp has no .control block"
    return match.group(0)


def run(tmp_path, output_expression):
    """Run the deck's control block on a behavioural out; return its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = f"""thd measurement check
Vdm_p sp 0 dc 0 sin(0 1m 10)
Vdm_n sn 0 dc 0 sin(0 -1m 10)
Bout out 0 v = {output_expression}
Rout out 0 1meg
{control_block()}.end
"""
    path = tmp_path / "thd_check.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in figures.items()}


def test_second_harmonic_of_one_percent(tmp_path):
    # 100 x 2 mV peak is 0.2 V; 1000 x (2 mV)^2 sin^2 puts 2 mV at twice the tone
    figures = run(tmp_path, "0.5 + 100*(v(sp)-v(sn)) + 1000*(v(sp)-v(sn))^2")
    for tone in (10, 1):
        assert figures[f"thd_{tone}hz_pct"] == pytest.approx(1.0, rel=0.03)
        assert figures[f"gain_{tone}hz_db"] == pytest.approx(40.0, abs=0.05)


def test_third_harmonic_and_swing(tmp_path):
    # -1e5 x (2 mV sin)^3 gives a third harmonic of 0.2 mV and a fundamental 0.6 mV lower.
    # The cube is written out because ngspice's ^ takes the magnitude of a negative base.
    figures = run(tmp_path, "0.5 + 100*(v(sp)-v(sn)) - 1e5*(v(sp)-v(sn))*(v(sp)-v(sn))*(v(sp)-v(sn))")
    third = 1e5 * 8e-9 / 4
    fundamental = 0.2 - 3 * third
    assert figures["thd_10hz_pct"] == pytest.approx(100 * third / fundamental, rel=0.03)
    assert figures["out_high_10hz_v"] == pytest.approx(0.5 + fundamental - third, abs=2e-3)
    assert figures["out_low_10hz_v"] == pytest.approx(0.5 - fundamental + third, abs=2e-3)


def test_clean_tone_reads_no_distortion(tmp_path):
    figures = run(tmp_path, "0.5 + 100*(v(sp)-v(sn))")
    assert figures["thd_10hz_pct"] < 0.01
    assert figures["thd_1hz_pct"] < 0.01


def test_missing_output_fails(tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, "0.5 + 100*(v(nonexistent)-v(sn))")
