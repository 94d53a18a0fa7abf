"""A stand-in for the trim benches' ngspice session, with a linear amplifier behind it."""

import math
import re

import numpy as np

STEP_GAIN = 2.15e-15 / 200.2e-15


def common_gain(code, null=128.3, quadrature=5e-4):
    """Common-mode gain at 50 Hz, affine in the code as the array makes it."""
    return STEP_GAIN * (code - null) + 1j * quadrature


class FakeSession:
    """Answers the alter, tran and wrdata commands of the trim benches.

    out is 0.5 V plus a slow drift plus each tone through its gain. The drift stands in for
    the junction leakage after settle is released. A transient is refused unless settle was
    asserted at the supply level before it, as on the tester.
    """

    def __init__(self, common=common_gain, differential=98.6 - 1.0j, capacitance=6.3e-15,
                 garble=False):
        self.common = common
        self.differential = differential
        self.capacitance = capacitance
        self.garble = garble
        self.code_levels = [0.0] * 8
        self.vdd = None
        self.settle = None
        self.tones = {"vcm_tone": 0.0, "vdm_p": 0.0, "vdm_n": 0.0}
        self.window = None
        self.transients = []

    def code(self):
        return sum(1 << bit for bit, level in enumerate(self.code_levels) if level > 0)

    def command(self, *lines):
        for line in lines:
            self.execute(line)
        return ""

    def execute(self, line):
        vdd = re.fullmatch(r"alter vdd dc=(\S+)", line)
        code = re.fullmatch(r"alter vcode(\d) dc=(\S+)", line)
        settle = re.fullmatch(r"alter @vsettle\[pulse\] = \[ (.*) \]", line)
        tone = re.fullmatch(r"alter @(vcm_tone|vdm_p|vdm_n)\[sin\] = \[ (.*) \]", line)
        tran = re.fullmatch(r"tran (\S+) (\S+) (\S+) (\S+)", line)
        if vdd:
            self.vdd = float(vdd.group(1))
        elif code:
            self.code_levels[int(code.group(1))] = float(code.group(2))
        elif settle:
            self.settle = [float(field) for field in settle.group(1).split()]
        elif tone:
            offset, amplitude, frequency = (float(field) for field in tone.group(2).split())
            assert offset == 0 and frequency == 50
            self.tones[tone.group(1)] = amplitude
        elif tran:
            self.transient(*(float(field) for field in tran.groups()))
        elif line.startswith("wrdata"):
            self.write(line.split()[1])

    def transient(self, step, stop, start, max_step):
        level, low, delay, rise, fall, width, period = self.settle
        assert level == self.vdd and low == 0 and delay < 1e-5 and width > stop
        self.transients.append({"code": self.code(), "max_step": max_step,
                                "tones": dict(self.tones)})
        self.window = (start, stop, max_step)

    def write(self, path):
        start, stop, max_step = self.window
        rng = np.random.default_rng(7)
        steps = rng.uniform(0.2 * max_step, max_step, size=int(2 * (stop - start) / max_step))
        times = start + np.concatenate(([0.0], np.cumsum(steps)))
        times = np.append(times[times < stop], stop)

        common = self.common(self.code()) * self.tones["vcm_tone"]
        differential = self.differential * (self.tones["vdm_p"] - self.tones["vdm_n"])
        phasor = common + differential
        phase = 2 * math.pi * 50.0 * times
        values = 0.5 + 2e-4 * times + phasor.real * np.sin(phase) + phasor.imag * np.cos(phase)
        with open(path, "w") as handle:
            for time, value in zip(times, values):
                handle.write(f" {time:.12e}  {value:.12e}\n")
            if self.garble:
                handle.write(f" {stop:.12e}  nan(garbage)\n")

    def value(self, expression):
        assert expression == "@c.xoffset.c1[capacitance]"
        return complex(self.capacitance, 0.0)

    def close(self):
        self.closed = True
