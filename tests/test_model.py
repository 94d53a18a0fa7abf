import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import analysis, fit  # noqa: E402

STEP = 20e-6


def grid(seconds, step=STEP):
    return np.arange(int(round(seconds / step)) + 1) * step


# Harmonics and THD

@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01), (0.0, 0.02)])
def test_thd_known_answer(second, third):
    times = grid(0.5)
    phase = 2 * math.pi * 10 * times
    values = 0.2 * np.sin(phase) + 0.2 * second * np.cos(2 * phase) + 0.2 * third * np.sin(3 * phase)
    expected = 100 * math.hypot(second, third)
    assert analysis.thd_percent(times, values, 10.0) == pytest.approx(expected, rel=1e-6)


def test_harmonics_ignore_offset_and_drift():
    times = grid(0.3)
    values = 0.5 + 0.3 * times + 0.1 * np.sin(2 * math.pi * 10 * times + 0.4)
    amplitudes = analysis.harmonics(times, values, 10.0)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-6)
    assert amplitudes[1] < 1e-9 and amplitudes[2] < 1e-9


def test_harmonics_refuse_ragged_grid():
    times = np.sort(np.random.default_rng(1).uniform(0, 0.3, 2000))
    with pytest.raises(analysis.RecordError):
        analysis.harmonics(times, np.sin(times), 10.0)


def test_harmonics_refuse_short_record():
    times = grid(0.05)
    with pytest.raises(analysis.RecordError):
        analysis.harmonics(times, np.sin(2 * math.pi * 10 * times), 10.0)


# Noise density

def test_density_of_white_noise():
    rng = np.random.default_rng(3)
    sigma = 1e-3
    times = grid(16.0)
    values = rng.normal(0, sigma, times.size)
    frequencies, densities = analysis.density(times, values, 2.0)
    expected = sigma * math.sqrt(2 * STEP)
    band = (frequencies > 1) & (frequencies < 20e3)
    assert np.sqrt(np.mean(densities[band] ** 2)) == pytest.approx(expected, rel=0.02)
    rms = analysis.band_rms(frequencies, densities, 0.5, 1e3)
    assert rms == pytest.approx(expected * math.sqrt(999.5), rel=0.05)


def test_density_of_a_tone_lands_in_its_bin():
    times = grid(8.0)
    values = 1e-3 * np.sin(2 * math.pi * 50 * times)
    frequencies, densities = analysis.density(times, values, 2.0)
    assert frequencies[np.argmax(densities)] == pytest.approx(50.0)
    total = analysis.band_rms(frequencies, densities, 40, 60)
    assert total == pytest.approx(1e-3 / math.sqrt(2), rel=0.02)


def test_band_rms_of_flat_density():
    frequencies = np.arange(0, 2001) * 0.5
    densities = np.full(frequencies.size, 3e-8)
    assert analysis.band_rms(frequencies, densities, 0.5, 1000) == pytest.approx(
        3e-8 * math.sqrt(999.5), rel=1e-9)


def test_density_refuses_short_record():
    times = grid(1.0)
    with pytest.raises(analysis.RecordError):
        analysis.density(times, np.zeros(times.size), 2.0)


# Impulse response

def test_impulse_response_of_one_pole():
    gain, pole = 100.0, math.exp(-2 * math.pi * 5e3 * STEP)
    alpha = 1 - pole
    corner = math.acos(2 - (pole ** 2 + 1) / (2 * pole)) / (2 * math.pi * STEP)
    count = 50000
    height = 1e-5
    values = np.zeros(count)
    state = 0.0
    for index in range(1, count):
        drive = height if index == 1 else 0.0
        state += alpha * (gain * drive - state)
        values[index] = state
    times = np.arange(count) * STEP
    frequencies, gains = analysis.impulse_response(times, values, height * STEP)
    assert abs(np.interp(20, frequencies, np.abs(gains))) == pytest.approx(gain, rel=1e-3)
    assert analysis.low_pass_corner(frequencies, gains, 20.0) == pytest.approx(corner, rel=2e-3)


def test_impulse_response_needs_an_area():
    times = grid(0.1)
    with pytest.raises(analysis.RecordError):
        analysis.impulse_response(times, np.zeros(times.size), 0.0)


def test_read_record_refuses_garbled_file(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("128 0.0 0.5\n128 2e-5 oops\n")
    with pytest.raises(analysis.RecordError):
        analysis.read_record(path)
    with pytest.raises(analysis.RecordError):
        analysis.read_record(tmp_path / "missing.txt")


# Parameter fit

def test_noise_fit_known_answer():
    frequencies = np.logspace(-1, 5, 61)
    white, flicker = 40e-9, 2.5e-12
    densities = np.sqrt(white ** 2 + flicker / frequencies)
    fitted_white, fitted_flicker = fit.noise_fit(frequencies, densities, 0.5, 1e4)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)


def test_noise_fit_refuses_a_rising_density():
    frequencies = np.logspace(-1, 4, 51)
    with pytest.raises(fit.FitError):
        fit.noise_fit(frequencies, 1e-9 * np.sqrt(frequencies), 0.5, 1e4)


@pytest.mark.parametrize("width, centre", [(2.0, 0.1), (1.0, -0.05), (3.5, 0.25)])
def test_compression_fit_recovers_its_tanh(width, centre):
    slope, ratio, rest = 0.97, 103.0, 0.5
    scaled = np.linspace(-0.45, 0.45, 181)
    swing = fit.compression(width, centre, scaled)
    outputs = rest + swing
    inputs = 60e-6 + (scaled / slope - swing) / ratio
    fitted_width, fitted_centre, fitted_slope = fit.compression_fit(outputs, inputs, rest, ratio, 0.2)
    assert fitted_slope == pytest.approx(slope, rel=2e-3)
    probe = np.linspace(-0.2, 0.2, 41)
    assert np.max(np.abs(fit.compression(fitted_width, fitted_centre, probe)
                         - fit.compression(width, centre, probe))) < 2e-4


def test_compression_fit_refuses_a_short_sweep():
    outputs = np.linspace(0.4, 0.6, 21)
    with pytest.raises(fit.FitError):
        fit.compression_fit(outputs, outputs / 3000, 0.5, 103.0, 0.2)


NETLIST = """
.subckt clair_caps inp inn ap an out vcm
xc1p1 ap inp cap_cmim w=50u l=50u
xc1n1 an inn cap_cmim w=50u l=50u
xcfp ap vcm cap_cmim w=10u l=10u
xcfn an out cap_cmim w=10u l=10u
.ends clair_caps
.subckt clair_trim vdd vss inp inn vcm ap an code0 code1 code2 code3 code4 code5 code6 code7
XCwap ap vss cparasitic c=12f
XCwan an vss cparasitic c=12f
{units}
XMin7n sn7b vdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMin6n sn6b vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends clair_trim
.subckt clair_divider fb fa ft vx vss
xu1 fb fa vss rhigh w=0.5u l=148.5u
xcff fa fb cap_cmim w=24u l=24u
.ends clair_divider
"""

# The same cells as an extraction writes them: devices renumbered, dummy plates on vcm,
# channel ends in either order and the wiring as plain capacitors
EXTRACTED = """
.subckt clair_caps inp inn ap an out vcm
X0 vcm vcm cap_cmim w=50u l=50u
X1 ap inp cap_cmim w=50u l=50u
X2 an inn cap_cmim w=50u l=50u
X3 ap vcm cap_cmim w=10u l=10u
X4 an out cap_cmim w=10u l=10u
Cw0 ap vcm 3e-15
Cw1 an ap 1e-15
.ends clair_caps
.subckt clair_trim vdd vss inp inn vcm ap an code0 code1 code2 code3 code4 code5 code6 code7
{units}
X900 vss vdd sn7b vss sg13_lv_nmos w=0.3u l=0.13u
X901 sn6b vss vss vss sg13_lv_nmos w=0.3u l=0.13u
X902 sn0b vdd vss vss sg13_lv_nmos w=0.3u l=0.13u
X903 sn0 sn0b vss vss sg13_lv_nmos w=0.3u l=0.13u
Cw2 ap bp3 2e-16
.ends clair_trim
.subckt clair_divider fb fa ft vx vss
X0 fb u1 vss rhigh w=0.5u l=148.5u
X1 fa fb cap_cmim w=24u l=24u
.ends clair_divider
"""

TOP = """
.subckt clair_amp vdd vss inp inn vcm iref code0 code1 code2 code3 code4 code5 code6 code7 settle out
Xwire_ap ap vss cparasitic c=8f
Xwire_an an vss cparasitic c=8f
Xwire_out out vss cparasitic c=12f
.ends clair_amp
"""


def trim_units(skip=None):
    lines = []
    for side, node in (("p", "ap"), ("n", "an")):
        for bit in range(8):
            count = (1 << bit) - (1 if (side, bit) == skip else 0)
            lines += [f"XCu{side}{bit}_{unit} {node} b{side}{bit} cap_cmim w=1.14u l=1.15u"
                      for unit in range(count)]
    return "\n".join(lines)


def test_read_network_groups_the_capacitors():
    network = fit.read_network(NETLIST.format(units=trim_units()), TOP)
    assert network["c1p"] == [(50e-6, 50e-6)] and network["cfn"] == [(10e-6, 10e-6)]
    assert len(network["trim_p5"]) == 32 and len(network["trim_n7"]) == 128
    assert network["wires"]["ap"] == pytest.approx(20e-15)
    assert network["wires"]["out"] == pytest.approx(12e-15)
    assert fit.replica_code(NETLIST.format(units=trim_units())) == 128


def test_read_network_reads_an_extraction():
    units = trim_units().replace("XCu", "X")
    network = fit.read_network(EXTRACTED.format(units=units), TOP)
    assert network["c1p"] == [(50e-6, 50e-6)] and network["cfp"] == [(10e-6, 10e-6)]
    assert len(network["trim_n7"]) == 128
    assert network["wires"]["ap"] == pytest.approx(8e-15 + 3e-15 + 1e-15)
    assert network["wires"]["an"] == pytest.approx(8e-15 + 1e-15)
    assert network["bit_wires"]["p3"] == pytest.approx(0.2e-15)
    assert sum(network["bit_wires"].values()) == pytest.approx(0.2e-15)
    assert fit.replica_code(EXTRACTED.format(units=units)) == 129


def test_replica_code_refuses_an_inverter_on_a_signal():
    text = NETLIST.format(units=trim_units()).replace("XMin7n sn7b vdd", "XMin7n sn7b code7")
    with pytest.raises(fit.FitError, match="gate on code7"):
        fit.replica_code(text)


def test_read_network_refuses_a_missing_unit():
    with pytest.raises(fit.FitError):
        fit.read_network(NETLIST.format(units=trim_units(skip=("p", 3))), TOP)


def test_read_network_refuses_an_unknown_capacitor():
    text = NETLIST.format(units=trim_units()).replace("xcfp ap vcm", "xcfp ap out")
    with pytest.raises(fit.FitError):
        fit.read_network(text, TOP)


def ideal_blocks():
    return {"gm": 1.0, "gmc": 0.0, "gout": 1e-12, "g_p": 1e-18, "g_n": 1e-18,
            "follower_gain": 1.0, "divider_ratio": 8.0, "g_divider": 2e-7, "g_vx": 1e-6,
            "c_vx": 0.0, "cin_p": 0.0, "cin_n": 0.0, "cps_p": 0.0, "cps_n": 0.0,
            "cload": 5e-12, "cout": 0.0}


def test_response_of_a_near_ideal_amplifier():
    network = fit.read_network(NETLIST.format(units=trim_units()), TOP)
    unit, feedback, base = 2e-15, 200e-15, 20e-12
    sizes = {network["c1p"][0]: base, network["cfn"][0]: feedback, network["trim_p0"][0]: unit}
    blocks = ideal_blocks()

    def caps(code):
        return fit.node_capacitances(network, sizes, blocks, code, 128)

    gain = fit.response(20.0, caps(128), blocks, 0.5, -0.5)
    assert gain.real == pytest.approx((base + 128 * unit) / feedback, rel=1e-6)
    step = (fit.response(50.0, caps(176), blocks, 1, 1) - fit.response(50.0, caps(144), blocks, 1, 1)) / 32
    assert step.real == pytest.approx(unit / feedback, rel=1e-3)
    assert abs(fit.response(50.0, caps(128), blocks, 1, 1)) < 1e-3 * unit / feedback


# The model in Icarus

PARAMETERS = {"GAIN": 100.0, "F_HP": 1e-3, "F_LP": 5e3, "CM_MID": 0.0, "CM_STEP": 0.01,
              "CM_QUADRATURE": 0.0, "F_CM": 50.0, "NOISE_WHITE": 40e-9, "NOISE_FLICKER": 2e-12,
              "OUT_REST": 0.5, "SWING": 1.0, "SWING_CENTRE": 0.1, "AP_COUPLING": 0.97,
              "AP_CAPACITANCE": 21e-12, "PSEUDO_LEAK": 1.5e-16, "PSEUDO_SLOPE": 2.5e-15,
              "PSEUDO_SCALE": 3e-21, "PSEUDO_VOLTAGE": 0.025}


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    (folder / "clair_params.svh").write_text(fit.parameter_file(PARAMETERS))
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{folder}", "-DNOISE_ON=0", "-o", str(binary),
                    str(ROOT / "model" / "clair_amp.sv"), str(ROOT / "model" / "clair_amp_tb.sv")],
                   check=True)
    return folder, binary


def run_model(model_binary, name, **stimulus):
    folder, binary = model_binary
    record = folder / f"{name}.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+record={record}"]
                            + [f"+{key}={value}" for key, value in stimulus.items()],
                            capture_output=True, text=True, check=True)
    assert "clair_amp_tb: done" in result.stdout
    return analysis.read_record(record)


def test_model_gain_and_compression(model_binary):
    _, times, values = run_model(model_binary, "tone", differential=2e-3, frequency=10,
                                 wait_s=0.1, record_s=0.5)
    low_pass = 1 / abs(1 + 1j * 10 / 5e3)
    phase = 2 * math.pi * 10 * times
    expected = fit.compression(1.0, 0.1, 0.2 * low_pass * np.sin(phase))
    assert analysis.harmonics(times, values, 10.0)[0] == pytest.approx(
        analysis.harmonics(times, expected, 10.0)[0], rel=1e-3)
    assert analysis.thd_percent(times, values, 10.0) == pytest.approx(
        analysis.thd_percent(times, expected, 10.0), rel=0.02)


@pytest.mark.parametrize("code, expected", [(138, 0.1), (118, -0.1)])
def test_model_common_mode_gain_is_signed(model_binary, code, expected):
    import trim_bench

    _, times, values = run_model(model_binary, f"cm_{code}", code=code, common=0.025,
                                 frequency=50, wait_s=0.02, record_s=0.08 + 1e-5)
    gain = trim_bench.phasor(times, values) / 0.025
    assert gain.real == pytest.approx(expected * abs(1 / (1 + 1j * 50 / 5e3)), rel=2e-3)


def test_pseudo_law_known_answer():
    voltages = np.linspace(-0.35, 0.35, 71)
    law = {"PSEUDO_LEAK": 4e-16, "PSEUDO_SLOPE": 3e-15, "PSEUDO_SCALE": 3e-17,
           "PSEUDO_VOLTAGE": 0.026}
    currents = (law["PSEUDO_LEAK"] + law["PSEUDO_SLOPE"] * voltages
                + law["PSEUDO_SCALE"] * (np.exp(voltages / law["PSEUDO_VOLTAGE"]) - 1))
    fitted = fit.pseudo_law(voltages, currents)
    assert fitted["PSEUDO_VOLTAGE"] == pytest.approx(0.026, rel=0.01)
    assert fitted["PSEUDO_SLOPE"] == pytest.approx(3e-15, rel=0.05)
    rest = -fitted["PSEUDO_LEAK"] / fitted["PSEUDO_SLOPE"]
    assert rest == pytest.approx(-4e-16 / 3e-15, abs=0.002)


def test_pseudo_law_crosses_zero_where_the_sweep_does():
    voltages = np.linspace(-0.35, 0.35, 71)
    currents = 1e-15 * np.sinh((voltages + 0.04) / 0.05) + 3e-17 * np.exp(voltages / 0.026)
    fitted = fit.pseudo_law(voltages, currents)
    law = (fitted["PSEUDO_LEAK"] + fitted["PSEUDO_SLOPE"] * voltages
           + fitted["PSEUDO_SCALE"] * (np.exp(voltages / fitted["PSEUDO_VOLTAGE"]) - 1))
    zero = np.interp(0, law, voltages)
    assert zero == pytest.approx(np.interp(0, currents, voltages), abs=1e-3)


def test_pseudo_law_fits_an_element_that_conducts_exponentially_below_its_source():
    voltages = np.linspace(-0.35, 0.35, 71)
    saturation, thermal = 1.2e-14, 0.0258
    currents = saturation * (1 - np.exp(-voltages / thermal)) + 1e-15 * voltages - 3e-16
    fitted = fit.pseudo_law(voltages, currents)
    assert fitted["PSEUDO_VOLTAGE"] == pytest.approx(-thermal, rel=0.01)
    assert fitted["PSEUDO_SCALE"] == pytest.approx(-saturation, rel=0.05)
    rest = np.interp(0, currents, voltages)
    at_rest = (fitted["PSEUDO_LEAK"] + fitted["PSEUDO_SLOPE"] * rest
               + fitted["PSEUDO_SCALE"] * (np.exp(rest / fitted["PSEUDO_VOLTAGE"]) - 1))
    assert abs(at_rest) < 1e-3 * saturation


def test_pseudo_law_refuses_an_element_that_does_not_conduct():
    voltages = np.linspace(-0.35, 0.35, 71)
    with pytest.raises(fit.FitError):
        fit.pseudo_law(voltages, 2e-15 * voltages)


def test_pseudo_law_refuses_a_current_that_never_crosses_zero():
    voltages = np.linspace(-0.35, 0.35, 71)
    with pytest.raises(fit.FitError):
        fit.pseudo_law(voltages, 1e-16 + 3e-17 * np.exp(voltages / 0.026))


def test_model_ap_returns_to_its_rest_level(model_binary):
    folder, _ = model_binary
    binary = folder / "recovery.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{folder}", "-DNOISE_ON=0", "-DSTEP_US=1e6",
                    "-o", str(binary), str(ROOT / "model" / "clair_amp.sv"),
                    str(ROOT / "model" / "clair_amp_tb.sv")], check=True)
    _, times, values = run_model((folder, binary), "recovery", step=0.3, step_s=1.0, wait_s=0.0,
                                 probe_ap=1, record_s=86400.1, decimate=10)
    assert values[0] == pytest.approx(0.97 * 0.3, rel=0.05)
    rest = -1.5e-16 / 2.5e-15
    assert values[-1] == pytest.approx(rest, rel=0.02)
    assert np.all(np.diff(values) <= 1e-9)
