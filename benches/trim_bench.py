#!/usr/bin/env python3
"""CLAIR trim bench: the production trim procedure run on the transistors, one mismatch sample.

One ngspice session in pipe mode holds the sample. The procedure reads the in-phase output at
27 C and 1.2 V from transients, the swept optimum over all 256 codes comes from .ac at 50 Hz at
the same condition, and CMRR is then measured with the chosen code at the corner's own supply
and temperature.
"""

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
SETTLE_PERIODS = 2
READ_PERIODS = 4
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


def fixture_text():
    """The bench fixture with its supply, code and settle pins as plain DC sources.

    Alter can then set them, and settle stays low. A reset would undo the MIM
    series-resistance alters of mim_esr.sp, so the bench never resets: code, supply and
    temperature all change by alter and option."""
    lines = []
    for line in (ROOT / "benches" / "fixture.sp").read_text().splitlines():
        match = re.match(r"(Vcode\d|Vdd|Vsettle)\s+(\S+)\s+0\s", line)
        lines.append(f"{match.group(1)} {match.group(2)} 0 dc 0" if match else line)
    return "\n".join(lines)


def write_deck(run_dir, header, netlist, extra="", name="trim.sp"):
    """The trim deck, with extra lines (a bench's own devices) after the fixture."""
    esr = (ROOT / "benches" / "mim_esr.sp").read_text()
    deck = f"""CLAIR trim bench
.include {header}
.include {netlist}
{top_cell_text()}
{fixture_text()}
Vcm_tone cm vcm_src dc 0 ac 0 sin(0 {TONE_AMPLITUDE} {TONE_HZ})
Vdm_p sp cm dc 0 ac 0
Vdm_n sn cm dc 0 ac 0 180
{extra}
.options method=gear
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


def set_condition(session, code, vdd, temp, cm_ac=0.0, dm_ac=0.0):
    commands = [f"alter vdd dc={vdd}", f"option temp={temp}"]
    for bit in range(8):
        level = vdd if (code >> bit) & 1 else 0.0
        commands.append(f"alter vcode{bit} dc={level}")
    commands += [f"alter vcm_tone acmag={cm_ac}", f"alter vdm_p acmag={dm_ac / 2}",
                 f"alter vdm_n acmag={dm_ac / 2}"]
    session.command(*commands)


def ac_gain(session, code, vdd, temp, cm_ac, dm_ac):
    set_condition(session, code, vdd, temp, cm_ac, dm_ac)
    session.command(f"ac lin 1 {TONE_HZ} {TONE_HZ}")
    gain = session.value("v(out)")
    session.command("destroy all")
    return gain


def swept_optimum(session):
    """The code of least common-mode gain over all 256 codes at 27 C and 1.2 V.

    Each unit's bottom plate is switched to inp, which carries the common-mode tone, or to
    vcm, which is AC ground, and ap's total capacitance does not depend on the code, so the
    common-mode gain is affine in the code bits. We take it at code 0 and at each one-bit
    code by .ac, build all 256 codes from those nine, and then take the optimum and its
    two neighbours by .ac directly. check_error is the largest difference there, in steps.
    """
    base = ac_gain(session, 0, TRIM_VDD, TRIM_TEMP, 1.0, 0.0)
    bit_gains = [ac_gain(session, 1 << bit, TRIM_VDD, TRIM_TEMP, 1.0, 0.0) - base
                 for bit in range(8)]
    sweep = []
    for code in range(256):
        gain = base + sum(bit_gains[bit] for bit in range(8) if (code >> bit) & 1)
        sweep.append((abs(gain), code, gain))
    optimum = min(sweep)[1]
    step = abs(bit_gains[0])
    check_error = 0.0
    for code in (optimum - 1, optimum, optimum + 1):
        if 0 <= code <= 255:
            direct = ac_gain(session, code, TRIM_VDD, TRIM_TEMP, 1.0, 0.0)
            check_error = max(check_error, abs(direct - sweep[code][2]) / step)
            sweep[code] = (abs(direct), code, direct)
    return min(sweep)[1], sweep, check_error


def transient_reader(session, folder, readings_taken):
    """read(code) for the procedure: a transient at 27 C and 1.2 V, demodulated.

    Each record is kept in folder as read_CODE.txt, and each reading is appended to
    readings_taken as (code, amplitude).
    """
    period = 1.0 / TONE_HZ
    stop = (SETTLE_PERIODS + READ_PERIODS + 0.25) * period

    def read(code):
        set_condition(session, code, TRIM_VDD, TRIM_TEMP)
        record = folder / f"read_{code}.txt"
        session.command(f"tran 20u {stop} {SETTLE_PERIODS * period} 100u",
                        f"wrdata {record} v(out)", "destroy all")
        times, values = [], []
        for line in record.read_text().split("\n"):
            fields = line.split()
            if fields:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
        amplitude = procedure.demodulate(times, values, TONE_HZ, periods=READ_PERIODS)
        readings_taken.append((code, amplitude))
        return amplitude

    return read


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
    readings_taken = []
    read = transient_reader(session, run_dir, readings_taken)

    try:
        result = procedure.trim(read, TONE_AMPLITUDE)

        optimum, sweep, check_error = swept_optimum(session)
        differential = ac_gain(session, result.code, corner_vdd, corner_temp, 0.0, 1.0)
        common_trimmed = ac_gain(session, result.code, corner_vdd, corner_temp, 1.0, 0.0)
        common_untrimmed = ac_gain(session, 128, corner_vdd, corner_temp, 1.0, 0.0)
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
        for code, amplitude in readings_taken:
            handle.write(f"{code} {amplitude:.6e}\n")
        for magnitude, code, gain in sweep:
            handle.write(f"sweep {code} {gain.real:.6e} {gain.imag:.6e}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
