#!/usr/bin/env python3
"""CLAIR trim bench: the production trim procedure run on the transistors, one mismatch sample."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import procedure  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TONE_AMPLITUDE = 0.025
TONE_HZ = 50.0

# Transient length
# out settles within a millisecond of the release, and half a period later the electrodes'
# 2.4 ms RC has decayed by e^-4. The demodulator fits the offset and drift with the tone, so
# two read periods are enough on a noiseless transient.
SETTLE_PERIODS = 0.5
READ_PERIODS = 2
TRAN_STEP = 20e-6
READ_MAX_STEP = 100e-6

# Gain transients
# The common-mode gain is taken with a 10 mV tone, because at ss, 1.08 V and 0 C the
# response to the tester's 25 mV is already nonlinear and reads about a tenth high. A 50 us
# maximum step brings a common-mode gain of 5e-4 within 0.5 % of .ac, where 100 us leaves
# 2 %, and the deck's reltol of 1e-4 halves the error of the superposition sweep.
COMMON_AMPLITUDE = 0.01
DIFFERENTIAL_AMPLITUDE = 1e-3
GAIN_MAX_STEP = 50e-6

# settle is high in the operating point and falls at the start of every transient
SETTLE_RELEASE = 1e-6
SETTLE_EDGE = 1e-9

LEAF_CELLS = ("clair_ota", "clair_bias", "clair_caps", "clair_pseudo", "clair_trim", "clair_divider")
MARK = "@@clair-trim-bench-done@@"
ERROR_PATTERN = re.compile(
    r"^(Error|ERROR)|singular matrix|Timestep too small|doAnalyses: |Transient op started", re.M)


class BenchError(RuntimeError):
    pass


def top_cell_text():
    """clair_amp.sp without the includes of the leaf cells, which $SIGNOFF_NETLIST supplies."""
    text = (ROOT / "ip" / "clair_amp.sp").read_text()
    kept = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and Path(match.group(1)).stem in LEAF_CELLS:
            continue
        kept.append(line)
    return "\n".join(kept)


def settle_pulse(level):
    """Pulse parameters of settle: at level until SETTLE_RELEASE, then low for 1 s."""
    return f"{level:g} 0 {SETTLE_RELEASE:g} {SETTLE_EDGE:g} {SETTLE_EDGE:g} 1 2"


def fixture_text():
    """The bench fixture with its supply, code and settle pins as sources that alter can set.

    A reset would undo the MIM series-resistance alters of mim_esr.sp, so the bench never
    resets: code, supply, temperature, settle and the tones all change by alter and option."""
    lines = []
    for line in (ROOT / "benches" / "fixture.sp").read_text().splitlines():
        match = re.match(r"(Vcode\d|Vdd|Vsettle)\s+(\S+)\s+0\s", line)
        if match and match.group(1) == "Vsettle":
            line = f"Vsettle {match.group(2)} 0 pulse({settle_pulse(0.0)})"
        elif match:
            line = f"{match.group(1)} {match.group(2)} 0 dc 0"
        lines.append(line)
    return "\n".join(lines)


def esr_text(stem):
    """mim_esr.sp for a deck of a command bench. signoff fills in $ROOT only in its own decks,
    and decks that share a run folder need their own file names."""
    text = (ROOT / "benches" / "mim_esr.sp").read_text().replace("$ROOT", str(ROOT))
    for suffix in ("listing", "ngs"):
        text = text.replace(f"mim_esr.{suffix}", f"{stem}_esr.{suffix}")
    return text


def write_deck(run_dir, header, netlist, extra="", name="trim.sp"):
    """The trim deck, with extra lines (a bench's own devices) after the fixture.

    The direct Newton solve of the settled operating point failed on every transient of the
    CI run at 1110de4, and dynamic gmin stepping found the point each time, so noopiter goes
    straight to gmin stepping and saves about a second of each transient."""
    esr = esr_text(Path(name).stem)
    deck = f"""CLAIR trim bench
.include {header}
.include {netlist}
{top_cell_text()}
{fixture_text()}
Vcm_tone cm vcm_src dc 0 sin(0 0 {TONE_HZ})
Vdm_p sp cm dc 0 sin(0 0 {TONE_HZ})
Vdm_n sn cm dc 0 sin(0 0 {TONE_HZ})
{extra}
.options method=gear reltol=1e-4 noopiter
{esr}
.end
"""
    path = run_dir / name
    path.write_text(deck)
    return path


def parse_value(text, expression):
    """The value that ngspice's print gives for expression, real or complex."""
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    pattern = rf"^\s*{re.escape(expression)}\s*=\s*({number})(?:\s*,\s*({number}))?\s*$"
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        raise BenchError(f"no value for {expression}: {text!r}")
    real = float(match.group(1))
    imag = float(match.group(2)) if match.group(2) else 0.0
    return complex(real, imag)


class Session:
    """An interactive ngspice holding one mismatch sample."""

    def __init__(self, deck, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=deck.parent, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, *lines):
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {MARK}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError("ngspice ended early:\n" + "".join(output[-20:]))
            # ngspice echoes each command after its prompt, so only a line that is the
            # mark alone, or ends with it and is no echo command, ends the batch.
            if line.strip() == MARK or (line.rstrip().endswith(MARK) and "echo" not in line):
                break
            output.append(line)
        text = "".join(output)
        self.log.write("".join(f"> {line}\n" for line in lines) + text)
        self.log.flush()
        if ERROR_PATTERN.search(text):
            raise BenchError(f"ngspice failed on {lines}:\n{text[-2000:]}")
        return text

    def value(self, expression):
        return parse_value(self.command(f"print {expression}"), expression)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        finally:
            self.log.close()


def settle_command(level):
    return f"alter @vsettle[pulse] = [ {settle_pulse(level)} ]"


def condition_commands(code, vdd, temp, common=0.0, differential=0.0):
    """Code, supply, temperature and tone amplitudes, with settle left as it is.

    The differential tone is split evenly between the two electrodes in antiphase."""
    commands = [f"alter vdd dc={vdd}", f"option temp={temp}"]
    for bit in range(8):
        level = vdd if (code >> bit) & 1 else 0.0
        commands.append(f"alter vcode{bit} dc={level}")
    commands += [f"alter @vcm_tone[sin] = [ 0 {common:g} {TONE_HZ:g} ]",
                 f"alter @vdm_p[sin] = [ 0 {differential / 2:g} {TONE_HZ:g} ]",
                 f"alter @vdm_n[sin] = [ 0 {-differential / 2:g} {TONE_HZ:g} ]"]
    return commands


def set_condition(session, code, vdd, temp, common=0.0, differential=0.0):
    """Condition and settle for the next transient, which starts settled."""
    session.command(*condition_commands(code, vdd, temp, common, differential),
                    settle_command(vdd))


def read_record(path):
    """Times and values of a wrdata record of one vector."""
    times, values = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = (float(field) for field in fields)
        except ValueError as error:
            raise BenchError(f"garbled line in {path}: {line!r}") from error
        times.append(time)
        values.append(value)
    if not times:
        raise BenchError(f"empty record {path}")
    return times, values


def record_transient(session, record, max_step):
    """One transient from the settled state, with out written to record around the read.

    The operating point is solved with settle high, which ties ap to vx and an to fa, and
    settle falls at SETTLE_RELEASE as it does on the tester. With settle low the operating
    point of ap and an does not converge on every mismatch sample. The record starts a
    quarter period before the read, so that it holds READ_PERIODS whole periods whatever
    the first time step after the start."""
    period = 1.0 / TONE_HZ
    stop = (SETTLE_PERIODS + READ_PERIODS) * period
    start = (SETTLE_PERIODS - 0.25) * period
    session.command(f"tran {TRAN_STEP:g} {stop:g} {start:g} {max_step:g}",
                    f"wrdata {record} v(out)", "destroy all")
    return read_record(record)


def phasor(times, values, periods=READ_PERIODS):
    """Output phasor over the last periods of a record against the tone sin(2 pi f t), as
    in-phase plus j quadrature.

    Shifting the record's times by a quarter period turns the demodulator's sine into a
    cosine, which gives the quadrature. A tone A sin(wt) through a gain G then reads A G, as
    .ac gives it."""
    quarter = 0.25 / TONE_HZ
    try:
        in_phase = procedure.demodulate(times, values, TONE_HZ, periods=periods)
        quadrature = procedure.demodulate([time + quarter for time in times], values, TONE_HZ,
                                          periods=periods)
    except procedure.TrimError as error:
        raise BenchError(f"record cannot be demodulated: {error}") from error
    return complex(in_phase, quadrature)


def tone_gain(session, folder, code, vdd, temp, tone):
    """Complex gain at 50 Hz from a transient with one tone, "common" or "differential"."""
    if tone == "common":
        amplitude = COMMON_AMPLITUDE
        set_condition(session, code, vdd, temp, common=amplitude)
    elif tone == "differential":
        amplitude = DIFFERENTIAL_AMPLITUDE
        set_condition(session, code, vdd, temp, differential=amplitude)
    else:
        raise BenchError(f"no tone {tone!r}, only common or differential")
    record = Path(folder) / f"{tone}_{code}_{vdd:g}v_{temp:g}c.txt"
    return phasor(*record_transient(session, record, GAIN_MAX_STEP)) / amplitude


def swept_optimum(session, folder):
    """The code of least common-mode gain over all 256 codes at 27 C and 1.2 V.

    Each unit's bottom plate is switched to inp, which carries the common-mode tone, or to
    vcm, which is AC ground, and ap's total capacitance does not depend on the code, so the
    common-mode gain is affine in the code bits. We measure it at code 0 and at each one-bit
    code, build all 256 codes from those nine, and then measure the optimum and its two
    neighbours directly. check_error is the largest difference there, in steps.
    """
    def common(code):
        return tone_gain(session, folder, code, TRIM_VDD, TRIM_TEMP, "common")

    base = common(0)
    bit_gains = [common(1 << bit) - base for bit in range(8)]
    sweep = []
    for code in range(256):
        gain = base + sum(bit_gains[bit] for bit in range(8) if (code >> bit) & 1)
        sweep.append((abs(gain), code, gain))
    optimum = min(sweep)[1]
    step = abs(bit_gains[0])
    check_error = 0.0
    for code in (optimum - 1, optimum, optimum + 1):
        if 0 <= code <= 255:
            direct = common(code)
            check_error = max(check_error, abs(direct - sweep[code][2]) / step)
            sweep[code] = (abs(direct), code, direct)
    return min(sweep)[1], sweep, check_error


class TransientReader:
    """The tester for the procedure: transients at 27 C and 1.2 V, demodulated in phase.

    Each record is kept in folder as read_CODE.txt, and each reading is appended to
    readings as (code, amplitude).
    """

    def __init__(self, session, folder):
        self.session = session
        self.folder = Path(folder)
        self.code = None
        self.settled = False
        self.readings = []

    def set_code(self, code):
        self.session.command(*condition_commands(code, TRIM_VDD, TRIM_TEMP,
                                                 common=TONE_AMPLITUDE),
                             settle_command(0.0))
        self.code = code
        self.settled = False

    def settle(self):
        if self.code is None:
            raise BenchError("settle before any code was set")
        self.session.command(settle_command(TRIM_VDD))
        self.settled = True

    def read(self):
        # A transient starts at an operating point, so an unsettled code change cannot be modelled
        if not self.settled:
            raise BenchError(f"reading at code {self.code} without settle since the code changed")
        times, values = record_transient(self.session, self.folder / f"read_{self.code}.txt",
                                         READ_MAX_STEP)
        amplitude = procedure.demodulate(times, values, TONE_HZ, periods=READ_PERIODS)
        self.readings.append((self.code, amplitude))
        return amplitude


def cmrr_db(differential, common):
    """CMRR in dB from the differential and common-mode gains, real or complex."""
    try:
        differential = abs(complex(differential))
        common = abs(complex(common))
    except (TypeError, ValueError) as error:
        raise BenchError(f"gain is not a number: {error}") from error
    if not (math.isfinite(differential) and math.isfinite(common)):
        raise BenchError(f"gain is not finite: {differential}, {common}")
    if differential == 0 or common == 0:
        raise BenchError(f"zero gain: differential {differential}, common {common}")
    return 20.0 * math.log10(differential / common)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    deck = write_deck(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    session = Session(deck, run_dir / "trim_session.log")
    reader = TransientReader(session, run_dir)

    try:
        result = procedure.trim(reader, TONE_AMPLITUDE)

        optimum, sweep, check_error = swept_optimum(session, run_dir)
        corner = (corner_vdd, corner_temp)
        differential = tone_gain(session, run_dir, result.code, *corner, "differential")
        common_trimmed = tone_gain(session, run_dir, result.code, *corner, "common")
        # At code 128 both gains come from the same transient
        if result.code == 128:
            common_untrimmed = common_trimmed
        else:
            common_untrimmed = tone_gain(session, run_dir, 128, *corner, "common")
    except (BenchError, procedure.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    try:
        cmrr_trimmed = cmrr_db(differential, common_trimmed)
        cmrr_untrimmed = cmrr_db(differential, common_untrimmed)
    except BenchError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "cmrr_db": cmrr_trimmed,
        "cmrr_untrimmed_db": cmrr_untrimmed,
        "code_error_steps": abs(result.code - optimum),
        "code": result.code,
        "optimum_code": optimum,
        "null_code": result.null_code,
        "slope_per_step": result.slope_per_step,
        "cm_gain_at_optimum": sweep[optimum][0],
        "sweep_check_steps": check_error,
    }
    with open(run_dir / "trim_readings.txt", "w") as handle:
        for code, amplitude in reader.readings:
            handle.write(f"{code} {amplitude:.6e}\n")
        for magnitude, code, gain in sweep:
            handle.write(f"sweep {code} {gain.real:.6e} {gain.imag:.6e}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
