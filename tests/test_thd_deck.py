"""The thd deck's records and their fit, run on a source with a known distortion in place of
the amplifier, and the post script on missing or garbled records."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "thd_post.py"


def control_block():
    text = (ROOT / "benches" / "thd.sp").read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, "benches/thd.sp has no .control block"
    return match.group(0)


def post(run_dir):
    """Run the post script on a run folder; return its exit status and printed figures."""
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(run_dir)},
                            timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def run(tmp_path, output_expression):
    """Run the deck's control block on a behavioural out, then the post script."""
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
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\w+ = ", result.stdout, re.M), "the deck prints figures itself"
    status, figures = post(tmp_path)
    assert status == 0
    return figures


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


def test_drift_is_not_read_as_second_harmonic(tmp_path):
    # 20 mV/s of drift: a plain Fourier sum over the 1 Hz window would read about 2 %
    figures = run(tmp_path, "0.5 + 100*(v(sp)-v(sn)) + 20m*time")
    assert figures["thd_10hz_pct"] < 0.01
    assert figures["thd_1hz_pct"] < 0.01
    assert figures["gain_1hz_db"] == pytest.approx(40.0, abs=0.05)


def test_missing_output_fails(tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, "0.5 + 100*(v(nonexistent)-v(sn))")


def good_record(path, frequency, stop):
    times = np.linspace(0, stop, 4001)
    np.savetxt(path, np.column_stack([times, 0.5 + 0.2 * np.sin(2 * math.pi * frequency * times)]))


@pytest.mark.parametrize("garble", ["none", "missing", "empty", "text", "nan", "columns",
                                    "short"])
def test_post_fails_on_a_missing_or_garbled_record(tmp_path, garble):
    good_record(tmp_path / "thd_10hz.txt", 10, 0.3)
    good_record(tmp_path / "thd_1hz.txt", 1, 2.0)
    record = tmp_path / "thd_1hz.txt"
    if garble == "missing":
        record.unlink()
    elif garble == "empty":
        record.write_text("")
    elif garble == "text":
        record.write_text(record.read_text().replace("e-01", "e-0x", 3))
    elif garble == "nan":
        lines = record.read_text().splitlines()
        lines[1000] = "0.5 nan"
        record.write_text("\n".join(lines) + "\n")
    elif garble == "columns":
        record.write_text("\n".join(f"{line} 0.0" for line in record.read_text().splitlines()))
    elif garble == "short":
        good_record(record, 1, 1.5)
    status, figures = post(tmp_path)
    if garble == "none":
        assert status == 0 and figures["gain_1hz_db"] == pytest.approx(40.0, abs=0.01)
    else:
        assert status != 0 and not figures
