#!/usr/bin/env python3
"""CLAIR model bench: block simulations, the model's parameters, and the model beside the transistors."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import trim_bench  # noqa: E402
from model import analysis, fit  # noqa: E402
from trim import procedure  # noqa: E402

LOAD_CAPACITANCE = 5e-12

# Model runs
MODEL_SEED = 1
MODEL_STEP = 20e-6
COMMON_PERIODS = 4
# Common-mode records: COMMON_PERIODS whole periods and half a step
COMMON_RECORD_S = COMMON_PERIODS / fit.CM_FREQUENCY + 0.5 * MODEL_STEP
IMPULSE_HEIGHT = 20e-6
THD_HZ = 10.0
THD_MVPP = 4.0
# The long records run only when CLAIR_MODEL_RECORDS is 1 (make records), not in CI.
RECORDS = os.environ.get("CLAIR_MODEL_RECORDS") == "1"

# The compression is fitted over the 0.2 V either side of rest that 4 mVpp reaches. Wider,
# the fit takes in the knee where the output's NMOS side leaves saturation (0.25 V under
# rest at ff), which a tanh cannot follow, and it doubles the THD at 4 mVpp.
COMPRESSION_SPAN = 0.2
THD_AMPLITUDES_MVPP = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
NOISE_SECONDS = 8.0
NOISE_SEGMENT = 2.0

# Return of ap after a common-mode step at electrode contact, with settle low, over a day at
# 0.1 s a step
RECOVERY_STEP_US = 1e5
RECOVERY_VOLTS = 0.3
RECOVERY_AT = 0.3
RECOVERY_SECONDS = 86400.0
IREF = 200e-9
SHIFT_SPAN = 0.4
IV_SPAN = 0.35

# The element's exponential is fitted between 60 and 150 mV from its source, where it
# conducts in weak inversion; further out its gate drive leaves weak inversion.
PSEUDO_FIT_FROM = 0.06
PSEUDO_FIT_TO = 0.15
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
ERROR_PATTERN = re.compile(
    r"^(Error|ERROR)|singular matrix|Timestep too small|doAnalyses: |Transient op started|"
    r"no such vector|unknown parameter", re.M | re.I)


class BenchError(RuntimeError):
    pass


def run_ngspice(deck_path):
    """Run a deck in batch mode and return its "name = value" lines as a dict."""
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = log_path.read_text(errors="replace")
    if status != 0 or ERROR_PATTERN.search(text):
        raise BenchError(f"{deck_path.name} failed, see {log_path}:\n{text[-1500:]}")
    values = {}
    for name, value in re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", text, re.M | re.I):
        values[name] = float(value)
    return values


def require(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{deck} printed non-finite {', '.join(bad)}")


def complex_lines(label, expression):
    """Control lines that echo the real and imaginary parts of a complex ac value."""
    return [f"let {label}_re = real({expression})", f"let {label}_im = imag({expression})",
            f'echo "{label}_re = $&{label}_re"', f'echo "{label}_im = $&{label}_im"']


def deck_head(title, header, netlist, vdd):
    """Title, models and cells, supply, reference and the bias cell that makes vx."""
    return f"""CLAIR model bench, {title}
.include {header}
.include {netlist}
.option itl1=500

vdd vdd 0 {vdd}
vcm vcm 0 {{vcm}}
iref iref 0 {IREF:g}
rref iref 0 1g
xbias vdd 0 iref vcm vbp vcn vcp vx vprp vprn 0 clair_bias"""


def blocks_deck(header, netlist, sizes, vdd):
    """OTA with its bias in two copies, the divider,
    a second bias cell and one cap_cmim of each size used, every source a probe that alter
    can drive."""
    caps = []
    for index, (width, length) in enumerate(sizes):
        caps += [f"xcap{index} cap{index} 0 cap_cmim w={width:.6g} l={length:.6g}",
                 f"vcap{index} cap{index} 0 dc 0 ac 0"]
    ota_nodes = "vbp vcn vcp"
    control = [
        "set num_threads=1",
        "op",
        "let rest_v = v(out1)", 'echo "rest_v = $&rest_v"',

        "* differential gain, transconductance and follower",
        "alter vin1 ac=1", "alter vin2 ac=1",
        "ac lin 1 1 1",
        *complex_lines("gain_1hz", "v(out1)"),
        *complex_lines("follower", "v(fb1)/v(out1)"),
        *complex_lines("divider", "v(fb1)/v(fa1)"),
        "ac lin 1 1k 1k",
        *complex_lines("gm", "i(vprobe)"),

        "* output admittance",
        "alter vin1 ac=0", "alter vin2 ac=0", "alter vprobe ac=1",
        "ac lin 1 10 10",
        *complex_lines("yout_10hz", "-i(vprobe)"),
        f"ac lin 1 {fit.OUTPUT_PROBE_HZ:g} {fit.OUTPUT_PROBE_HZ:g}",
        *complex_lines("yout_10khz", "-i(vprobe)"),

        "* common-mode drive of both inputs",
        "alter vprobe ac=0",
        "alter vin1 ac=1", "alter van1 ac=1", "alter vin2 ac=1", "alter van2 ac=1",
        "ac lin 1 50 50",
        *complex_lines("gmc", "i(vprobe)"),
        f"ac lin 1 {fit.PROBE_HZ:g} {fit.PROBE_HZ:g}",
        *complex_lines("yin_p", "-i(vin2)"),
        *complex_lines("yin_n", "-i(van2)"),
        "alter vin1 ac=0", "alter van1 ac=0", "alter vin2 ac=0", "alter van2 ac=0",

        "* divider, the bias's vx output and the capacitors",
        "alter vdiv ac=1", "alter vxprobe ac=1",
        *[f"alter vcap{index} ac=1" for index in range(len(sizes))],
        "ac lin 1 1 1",
        *complex_lines("ydiv", "-i(vdiv)"),
        *complex_lines("yvx_1hz", "-i(vxprobe)"),
        f"ac lin 1 {fit.PROBE_HZ:g} {fit.PROBE_HZ:g}",
        *complex_lines("yvx", "-i(vxprobe)"),
        *sum((complex_lines(f"ycap{index}", f"-i(vcap{index})") for index in range(len(sizes))),
             []),
        "alter vdiv ac=0", "alter vxprobe ac=0",
        *[f"alter vcap{index} ac=0" for index in range(len(sizes))],

        "* input noise of the OTA",
        "alter vin1 ac=1",
        "noise v(out1) vin1 dec 10 0.1 100k",
        "setplot previous",
        "wrdata ota_noise.txt inoise_spectrum",

        "* DC transfer along the output's range",
        f"dc vshift {-SHIFT_SPAN:g} {SHIFT_SPAN:g} 0.01",
        "wrdata ota_transfer.txt v(out1) v(ap1)-v(an1)",
    ]
    return f"""{deck_head("blocks", header, netlist, vdd)}
* The divider copies' long rhigh chains leave the first Newton step singular at ff. A 1e15 ohm
* shunt on every node, far below every admittance measured here, removes that.
.option rshunt=1e15

* vx is held at ac ground here, because open loop the OTA's output would move it through
* the divider. Its own output admittance is measured on a second bias cell below.
cvx vx 0 1

* OTA open loop, DC loop closed by a choke from fb, out and fb loaded as in the amplifier
* The divider loads fb through a capacitor, because tied at DC its path from fb to vx stops
* the operating point converging at ss. It still sets the follower's ac gain.
xota1 vdd 0 ap1 an1 out1 fb1 {ota_nodes} clair_ota
cdivider1 fb1 fd1 1
xdivider1 fd1 fa1 ft1 vx 0 clair_divider
vin1 ap1 vx dc 0 ac 0
lfb1 fb1 fs1 1e12
vshift fs1 an1 dc 0
van1 an1 ac1 dc 0 ac 0
cac1 ac1 vx 1
cload1 out1 0 {LOAD_CAPACITANCE:g}

* OTA with its output shorted at ac through the probe
xota2 vdd 0 ap2 an2 out2 fb2 {ota_nodes} clair_ota
vin2 ap2 vx dc 0 ac 0
lfb2 fb2 an2 1e12
van2 an2 ac2 dc 0 ac 0
cac2 ac2 vx 1
vprobe out2 os2 dc 0 ac 0
cshort os2 0 1

* divider alone, its far end on vx
xdivider dfb dfa dft vx 0 clair_divider
vdiv dfb vx dc 0 ac 0

* bias output admittance at vx, probed through a capacitor that is open at DC
irefz irefz 0 {IREF:g}
rrefz irefz 0 1g
xbiasz vdd 0 irefz vcm vbpz vcnz vcpz vxz vprpz vprnz 0 clair_bias
xpseudoz vxz vxz vxz vxz vxz vprpz vprnz 0 0 clair_pseudo
vxprobe vxz vxq dc 0 ac 0
cxq vxq 0 1

* the pseudo-resistor replicas on the first bias cell, as in the amplifier
xpseudo_load vx vx vx vx vx vprp vprn 0 0 clair_pseudo

* capacitors
{chr(10).join(caps)}

.control
{chr(10).join(control)}
.endc
.end
"""


def pseudo_deck(header, netlist, vdd):
    """The pseudo-resistor cell at the settle point with settle low: each side's conductance
    and node capacitance, and the ap side's current law about vx.

    It has a deck of its own because beside the OTA copies' 1 F capacitors and chokes an
    element's 4e-15 S read a third low at 1 mHz at tt."""
    control = [
        "set num_threads=1",
        "alter vps_ap ac=1",
        "ac lin 1 1 1",
        *complex_lines("yps_p_low", "-i(vps_ap)"),
        f"ac lin 1 {fit.PROBE_HZ:g} {fit.PROBE_HZ:g}",
        *complex_lines("yps_p", "-i(vps_ap)"),
        "alter vps_ap ac=0", "alter vps_an ac=1",
        "ac lin 1 1 1",
        *complex_lines("yps_n_low", "-i(vps_an)"),
        f"ac lin 1 {fit.PROBE_HZ:g} {fit.PROBE_HZ:g}",
        *complex_lines("yps_n", "-i(vps_an)"),
        "alter vps_an ac=0",
        f"dc vps_ap {-IV_SPAN:g} {IV_SPAN:g} 0.01",
        "wrdata pseudo_iv.txt -i(vps_ap)",
    ]
    return f"""{deck_head("pseudo-resistors", header, netlist, vdd)}

xpseudo pap vx pan vx vx vprp vprn psettle 0 clair_pseudo
vps_settle psettle 0 dc 0
vps_ap pap vx dc 0 ac 0
vps_an pan vx dc 0 ac 0

.control
{chr(10).join(control)}
.endc
.end
"""


def amplifier_deck(header, netlist, vdd):
    """The whole amplifier at the settle point: differential ac sweep, noise, and the
    common-mode gain at 50 Hz at codes 128, 144 and 176."""
    esr = trim_bench.esr_text("amplifier")
    hold = (ROOT / "benches" / "hold.sp").read_text()
    control = [
        "set num_threads=1",
        f"alter vdd dc={vdd}",
        *code_lines(fit.MID_CODE, vdd),
        "alter vdm_p ac=0.5", "alter vdm_n ac=-0.5",
        "ac dec 20 1u 100k",
        "let gain = vdb(out)",
        "let phase = 180*cph(out)/pi",
        "wrdata amp_ac.txt gain phase",
        "meas ac amp_gain_db find gain at=20",
        "let corner_level = amp_gain_db - 3",
        "meas ac amp_f_hp_hz when gain=corner_level rise=1",
        "meas ac amp_f_lp_hz when gain=corner_level fall=last",
        'echo "amp_gain_db = $&amp_gain_db"',
        'echo "amp_f_hp_hz = $&amp_f_hp_hz"',
        'echo "amp_f_lp_hz = $&amp_f_lp_hz"',
        "alter vdm_p ac=1", "alter vdm_n ac=0",
        "noise v(out) vdm_p dec 20 0.5 1k",
        "let amp_noise_uv = inoise_total*1e6",
        'echo "amp_noise_uv = $&amp_noise_uv"',
        "setplot previous",
        "wrdata amp_noise.txt inoise_spectrum",
        "alter vdm_p ac=0",
        "alter vcm_tone ac=1",
    ]
    for code in (fit.MID_CODE, *fit.STEP_CODES):
        control += [*code_lines(code, vdd), "ac lin 1 50 50",
                    *complex_lines(f"amp_cm_{code}", "v(out)")]
    return f"""CLAIR model bench, whole amplifier
.include {header}
.include {netlist}
{trim_bench.top_cell_text()}
{trim_bench.fixture_text()}
Vcm_tone cm vcm_src dc 0 ac 0
Vdm_p sp cm dc 0 ac 0
Vdm_n sn cm dc 0 ac 0
{hold}
* The direct Newton solve of an operating point after a code alter can warn of a singular
* matrix on the extracted divider's inner nodes before gmin stepping finds it, and the
* warning voids the run. noopiter goes straight to gmin stepping.
.options noopiter
{esr}
.control
{chr(10).join(control)}
.endc
.end
"""


def code_lines(code, vdd):
    return [f"alter vcode{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(8)]


def read_columns(path, columns):
    """Numeric columns of a wrdata file, which repeats the scale before every vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise BenchError(f"{path} has shape {data.shape}, not {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds non-finite values")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


class Model:
    """The model compiled in a run folder, run by vvp with plusargs."""

    def __init__(self, run_dir, parameters):
        self.run_dir = run_dir
        (run_dir / "clair_params.svh").write_text(fit.parameter_file(parameters))
        self.binaries = {}

    def binary(self, noise, seed, step_us):
        key = (noise, seed, step_us)
        if key not in self.binaries:
            path = self.run_dir / f"clair_amp_{'noise' if noise else 'quiet'}_{seed}_{step_us:g}.vvp"
            command = ["iverilog", "-g2012", f"-I{self.run_dir}", f"-DNOISE_ON={int(noise)}",
                       f"-DSEED={seed}", f"-DSTEP_US={step_us:g}", "-o", str(path),
                       str(ROOT / "model" / "clair_amp.sv"), str(ROOT / "model" / "clair_amp_tb.sv")]
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0 or result.stderr.strip():
                raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
            self.binaries[key] = path
        return self.binaries[key]

    def run(self, name, noise=False, seed=MODEL_SEED, step_us=MODEL_STEP * 1e6, **stimulus):
        record = self.run_dir / f"{name}.txt"
        command = ["vvp", "-n", str(self.binary(noise, seed, step_us)), f"+record={record}"]
        command += [f"+{key}={value}" for key, value in stimulus.items()]
        result = subprocess.run(command, capture_output=True, text=True, cwd=self.run_dir)
        if result.returncode != 0 or "clair_amp_tb: done" not in result.stdout:
            raise BenchError(f"model run {name} failed:\n{result.stdout}{result.stderr}")
        return analysis.read_record(record)


def model_figures(model):
    """The model's gain, low-pass corner, THD at 4 mVpp, noise and common-mode gains."""
    figures = {}

    # Gain and low-pass corner from an impulse
    step = MODEL_STEP
    # The record starts one step before the impulse, so its first point is rest.
    _, times, values = model.run("impulse", impulse=IMPULSE_HEIGHT, impulse_s=0.1,
                                 wait_s=0.1 - 2 * step, record_s=1.0)
    frequencies, gains = analysis.impulse_response(times, values, IMPULSE_HEIGHT * step)
    figures["gain_db"] = 20 * math.log10(abs(np.interp(20.0, frequencies, np.abs(gains))))
    figures["f_lp_hz"] = analysis.low_pass_corner(frequencies, gains, 20.0)
    figures["thd_pct"] = model_thd(model, THD_MVPP)

    # Input noise, referred through the model's own transfer
    _, times, values = model.run("noise", noise=True, wait_s=1.0, record_s=NOISE_SECONDS)
    noise_frequencies, densities = analysis.density(times, values, NOISE_SEGMENT)
    transfer = np.interp(noise_frequencies, frequencies, np.abs(gains))
    input_density = densities / transfer
    figures["noise_uv"] = analysis.band_rms(noise_frequencies, input_density, 0.5, 1e3) * 1e6

    # Common-mode gain at 50 Hz
    common = {code: model_common(model, code) for code in (fit.MID_CODE, *fit.STEP_CODES)}
    low, high = fit.STEP_CODES
    figures["cm_step"] = (common[high] - common[low]).real / (high - low)
    figures["cm_mid"] = common[fit.MID_CODE].real
    figures["cm_quadrature"] = common[fit.MID_CODE].imag
    return figures, (noise_frequencies, input_density)


def model_thd(model, amplitude_mvpp):
    """THD of a differential tone at THD_HZ, noise off."""
    _, times, values = model.run(f"thd_{amplitude_mvpp:g}mvpp",
                                 differential=amplitude_mvpp * 0.5e-3, frequency=THD_HZ,
                                 wait_s=0.2, record_s=0.5, decimate=10)
    return analysis.thd_percent(times, values, THD_HZ)


def model_common(model, code):
    """Complex common-mode gain at 50 Hz at one code, noise off, over four periods."""
    _, times, values = model.run(f"common_{code}", code=code, common=procedure.TONE_AMPLITUDE,
                                 frequency=fit.CM_FREQUENCY, wait_s=0.02,
                                 record_s=COMMON_RECORD_S, decimate=20)
    return trim_bench.phasor(times, values, COMMON_PERIODS) / procedure.TONE_AMPLITUDE


def model_records(model, run_dir):
    """The records too long for CI: THD over amplitude, the common-mode gain at every code,
    the production procedure with the model's noise, and ap's return over a day after a
    common-mode step with settle low. Returns the figures and the procedure's result."""
    thd = [(amplitude, model_thd(model, amplitude)) for amplitude in THD_AMPLITUDES_MVPP]
    write_csv(run_dir / "model_thd.csv", ("amplitude_mvpp", "thd_pct"), thd)

    codes, times, values = model.run("cm_sweep", common=procedure.TONE_AMPLITUDE,
                                     frequency=fit.CM_FREQUENCY, sweep=1, code=0, wait_s=0.02,
                                     record_s=COMMON_RECORD_S, decimate=20)
    sweep = {}
    for code in range(256):
        mask = codes == code
        sweep[code] = (trim_bench.phasor(times[mask], values[mask], COMMON_PERIODS)
                       / procedure.TONE_AMPLITUDE)
    write_csv(run_dir / "model_cm_sweep.csv", ("code", "in_phase", "quadrature"),
              ((code, gain.real, gain.imag) for code, gain in sweep.items()))
    optimum = min(range(256), key=lambda code: abs(sweep[code]))

    result, read_codes = model_trim(model)
    rows = [(code, result.readings[code] / procedure.TONE_AMPLITUDE, "reading")
            for code in read_codes[:-1]]
    rows.append((result.code, result.final_gain, "final"))
    write_csv(run_dir / "model_trim.csv", ("code", "in_phase_gain", "kind"), rows)

    # The first point after the step is 0.1 s in.
    _, times, values = model.run("recovery", step_us=RECOVERY_STEP_US, step=RECOVERY_VOLTS,
                                 step_s=RECOVERY_AT, wait_s=0.2, probe_ap=1, decimate=10,
                                 record_s=RECOVERY_SECONDS + RECOVERY_AT - 0.1)
    after = times >= RECOVERY_AT - 1e-6
    if not after.any() or times[-1] < RECOVERY_AT + RECOVERY_SECONDS - 1:
        raise BenchError("the recovery record does not cover a day after the step")
    minute = np.arange(0, times.size, 60)
    write_csv(run_dir / "model_recovery.csv", ("time_s", "ap_minus_vx_mv"),
              zip(times[minute], values[minute] * 1e3))

    figures = {
        "trim_code": result.code,
        "trim_null_code": result.null_code,
        "optimum_code": optimum,
        "trim_landing_steps": abs(result.code - optimum),
        "ap_step_mv": values[after][0] * 1e3,
        "ap_after_hour_mv": float(np.interp(RECOVERY_AT + 3600, times, values)) * 1e3,
        "ap_after_day_mv": values[-1] * 1e3,
    }
    return figures, result


def model_trim(model):
    """The production procedure on the model, with noise, one seeded run a reading."""
    readings = []

    def acquire(code, seconds):
        _, times, values = model.run(f"read_{code}", noise=True, seed=MODEL_SEED + code,
                                     code=code, common=procedure.TONE_AMPLITUDE,
                                     frequency=fit.CM_FREQUENCY, wait_s=0.1,
                                     record_s=seconds + 0.5 * MODEL_STEP, decimate=20)
        readings.append(code)
        return times, values

    result = procedure.trim(procedure.make_reader(acquire), procedure.TONE_AMPLITUDE)
    return result, readings


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9g}" if isinstance(value, float) else str(value)
                                  for value in row) + "\n")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        netlist_text = Path(netlist).read_text()
        top_text = (ROOT / "ip" / "clair_amp.sp").read_text()
        network = fit.read_network(netlist_text, top_text)
        replica = fit.replica_code(netlist_text)
        sizes = sorted({size for group, members in network.items()
                        if group not in ("wires", "bit_wires") for size in members})

        # Transistors: blocks, then the whole amplifier
        blocks_path = run_dir / "blocks.sp"
        blocks_path.write_text(blocks_deck(header, netlist, sizes, vdd))
        amp_path = run_dir / "amplifier.sp"
        amp_path.write_text(amplifier_deck(header, netlist, vdd))
        pseudo_path = run_dir / "pseudo_iv.sp"
        pseudo_path.write_text(pseudo_deck(header, netlist, vdd))
        values = {**run_ngspice(blocks_path), **run_ngspice(pseudo_path)}
        amp = run_ngspice(amp_path)
        require(amp, ["amp_gain_db", "amp_f_hp_hz", "amp_f_lp_hz", "amp_noise_uv"]
                + [f"amp_cm_{code}_{part}" for code in (fit.MID_CODE, *fit.STEP_CODES)
                   for part in ("re", "im")], amp_path.name)
        amp_ac = read_columns(run_dir / "amp_ac.txt", 2)
        amp_noise_frequency, amp_noise_density = read_columns(run_dir / "amp_noise.txt", 1)

        # Parameters
        blocks, capacitance = fit.block_figures(values, sizes, LOAD_CAPACITANCE)
        noise_frequencies, noise_densities = read_columns(run_dir / "ota_noise.txt", 1)
        _, transfer_outputs, transfer_inputs = read_columns(run_dir / "ota_transfer.txt", 2)
        iv_volts, iv_amps = read_columns(run_dir / "pseudo_iv.txt", 1)
        parameters, checks = fit.model_parameters(
            network, capacitance, blocks, replica, noise_frequencies, noise_densities,
            transfer_outputs, transfer_inputs, COMPRESSION_SPAN)
        parameters.update(fit.pseudo_law(iv_volts, iv_amps, forward_from=PSEUDO_FIT_FROM,
                                         forward_to=PSEUDO_FIT_TO))

        # Model
        model = Model(run_dir, parameters)
        figures, noise_spectrum = model_figures(model)
        records, trim = model_records(model, run_dir) if RECORDS else ({}, None)
    except (BenchError, fit.FitError, analysis.RecordError, procedure.TrimError,
            trim_bench.BenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # Transistors' common-mode gains at 50 Hz
    def amp_cm(code):
        return complex(amp[f"amp_cm_{code}_re"], amp[f"amp_cm_{code}_im"])

    low, high = fit.STEP_CODES
    amp_step = (amp_cm(high) - amp_cm(low)).real / (high - low)
    if amp_step == 0:
        print("model bench failed: the transistors' common-mode step is zero", file=sys.stderr)
        return 1

    printed = {
        "cm_step_error_pct": abs(figures["cm_step"] - amp_step) / abs(amp_step) * 100,
        "cm_step": figures["cm_step"],
        "amp_cm_step": amp_step,
        "cm_step_equations": parameters["CM_STEP"],
        "cm_mid": figures["cm_mid"],
        "amp_cm_mid": amp_cm(fit.MID_CODE).real,
        "cm_quadrature": figures["cm_quadrature"],
        "amp_cm_quadrature": amp_cm(fit.MID_CODE).imag,
        "thd_pct": figures["thd_pct"],
        "gain_db": figures["gain_db"],
        "amp_gain_db": amp["amp_gain_db"],
        "f_hp_hz": parameters["F_HP"],
        "amp_f_hp_hz": amp["amp_f_hp_hz"],
        "f_lp_hz": figures["f_lp_hz"],
        "amp_f_lp_hz": amp["amp_f_lp_hz"],
        "noise_uv": figures["noise_uv"],
        "amp_noise_uv": amp["amp_noise_uv"],
        "noise_white_nv": parameters["NOISE_WHITE"] * 1e9,
        "ota_gain_db": 20 * math.log10(abs(blocks["gain_1hz"])),
        "ota_gm_us": blocks["gm"] * 1e6,
        "loop_gain": checks["loop_gain"],
        "pseudo_p_tohm": 1e-12 / blocks["g_p"],
        "pseudo_n_tohm": 1e-12 / blocks["g_n"],
        "swing_v": parameters["SWING"],
        "swing_centre_v": parameters["SWING_CENTRE"],
        **records,
    }

    # Records for the datasheet
    write_csv(run_dir / "amp_ac.csv", ("frequency_hz", "gain_db", "phase_deg"), zip(*amp_ac))
    write_csv(run_dir / "amp_noise.csv", ("frequency_hz", "density_nv_rthz"),
              zip(amp_noise_frequency, amp_noise_density * 1e9))
    band = (noise_spectrum[0] >= 0.5) & (noise_spectrum[0] <= 1e3)
    write_csv(run_dir / "model_noise.csv", ("frequency_hz", "density_nv_rthz"),
              zip(noise_spectrum[0][band], noise_spectrum[1][band] * 1e9))
    with open(run_dir / "model.json", "w") as handle:
        record = {"parameters": parameters, "figures": printed,
                  "blocks": {name: [value.real, value.imag] if isinstance(value, complex)
                             else value for name, value in blocks.items()}}
        if trim is not None:
            record["trim"] = {"code": trim.code, "null_code": trim.null_code}
        json.dump(record, handle, indent=1)

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
