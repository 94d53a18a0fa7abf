import json
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

PLOTS = pathlib.Path(__file__).resolve().parents[1] / "doc" / "plots"
sys.path.insert(0, str(PLOTS))

from make_plots import CORNERS, PlotDataError, load_runs, main, read_table  # noqa: E402

STEP_GAIN = 2.15 / 200.2
NULL_CODE = 131.4
CHOSEN_CODE = 131


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")


def write_corner(folder):
    folder.mkdir(parents=True)
    frequencies = np.logspace(-1, 4, 11)
    write(folder / "amp_ac.csv", ["frequency_hz,gain_db,phase_deg"]
          + [f"{frequency:g},39.9,-1.5" for frequency in frequencies])
    for name in ("amp_noise.csv", "model_noise.csv"):
        write(folder / name, ["frequency_hz,density_nv_rthz"]
              + [f"{frequency:g},{100 + 1000 / frequency:g}" for frequency in frequencies])

    gains = STEP_GAIN * (np.arange(256) - NULL_CODE)
    write(folder / "model_cm_sweep.csv", ["code,in_phase,quadrature"]
          + [f"{code},{gain:.6g},0.001" for code, gain in enumerate(gains)])
    write(folder / "model_trim.csv", ["code,in_phase_gain,kind"]
          + [f"{code},{gains[code]:.6g},reading" for code in (0, 80, 176, 255)]
          + [f"{CHOSEN_CODE},{gains[CHOSEN_CODE]:.6g},final"])
    write(folder / "model_thd.csv", ["amplitude_mvpp,thd_pct"]
          + [f"{amplitude},{0.01 * amplitude ** 2:g}" for amplitude in (1, 2, 4, 8)])
    (folder / "model.json").write_text(json.dumps({
        "parameters": {"c1_f": 20.2e-12},
        "figures": {"gain_db": 39.9},
        "trim": {"code": CHOSEN_CODE, "null_code": NULL_CODE},
    }))


@pytest.fixture
def runs(tmp_path):
    for corner in CORNERS:
        write_corner(tmp_path / corner)
    return tmp_path


def test_good_runs_load(runs):
    data = load_runs(runs)
    assert data["cm_sweep"]["code"].size == 256
    assert data["trim"]["kind"] == ("reading",) * 4 + ("final",)
    assert data["model"]["trim"]["code"] == CHOSEN_CODE
    assert set(data["ac"]) == set(CORNERS)


def test_readers_leave_matplotlib_out():
    check = (f"import sys; sys.path.insert(0, {str(PLOTS)!r}); import make_plots; "
             "sys.exit('matplotlib' in sys.modules)")
    assert subprocess.run([sys.executable, "-c", check]).returncode == 0


def test_missing_corner_folder_fails(runs):
    shutil.rmtree(runs / "ss")
    with pytest.raises(PlotDataError, match="corner folder missing"):
        load_runs(runs)


def test_missing_file_fails(runs):
    (runs / "ff" / "model_thd.csv").unlink()
    with pytest.raises(PlotDataError, match="model_thd.csv: file missing"):
        load_runs(runs)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("frequency_hz,gain_db,phase_deg\n", "header but no data"),
    ("frequency,gain,phase\n1,39.9,0\n", "header"),
    ("frequency_hz,gain_db,phase_deg\n1,39.9,0\n10,39.9\n", "line 3: 2 fields"),
    ("frequency_hz,gain_db,phase_deg\n1,39.9,0\n10,forty,0\n", "line 3: gain_db 'forty'"),
    ("frequency_hz,gain_db,phase_deg\n1,39.9,0\n10,nan,0\n", "line 3: gain_db is nan"),
    ("frequency_hz,gain_db,phase_deg\n1,39.9,0\n\n10,39.9,0\n", "line 3: 1 fields"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "amp_ac.csv"
    path.write_text(text)
    with pytest.raises(PlotDataError, match=message):
        read_table(path)


def test_frequencies_must_rise(runs):
    path = runs / "tt" / "amp_noise.csv"
    lines = path.read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    write(path, lines)
    with pytest.raises(PlotDataError, match="must rise"):
        load_runs(runs)


def test_short_code_sweep_fails(runs):
    path = runs / "tt" / "model_cm_sweep.csv"
    write(path, path.read_text().splitlines()[:-1])
    with pytest.raises(PlotDataError, match="codes must run 0 to 255"):
        load_runs(runs)


def test_trim_without_final_reading_fails(runs):
    path = runs / "tt" / "model_trim.csv"
    write(path, path.read_text().splitlines()[:-1])
    with pytest.raises(PlotDataError, match="'final' line must come last"):
        load_runs(runs)


def test_final_reading_off_the_chosen_code_fails(runs):
    path = runs / "tt" / "model.json"
    model = json.loads(path.read_text())
    model["trim"]["code"] = CHOSEN_CODE + 1
    path.write_text(json.dumps(model))
    with pytest.raises(PlotDataError, match="model.json chose code 132"):
        load_runs(runs)


def test_garbled_model_json_fails(runs):
    (runs / "tt" / "model.json").write_text('{"parameters": {}, "figures": ')
    with pytest.raises(PlotDataError, match="not JSON"):
        load_runs(runs)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    assert main([str(tmp_path / "nowhere"), "--out", str(tmp_path / "png")]) != 0
    assert "run folder missing" in capsys.readouterr().err
    assert not (tmp_path / "png").exists()
