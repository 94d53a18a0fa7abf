#!/usr/bin/env python3
"""MIM capacitors of the simulated amplifier, found in ngspice's expanded listing."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402

# Raised series resistance
# Each MIM on ap or an gets R = TAU / C in place of the kit's 55 mohm. A 55 mohm stamp
# beside a trim unit's 4e-16 S at 0.03 Hz is lost in rounding, which moved f_hp 5 % at tt;
# a 1 ns pole (160 MHz) stays far above the loop's crossover near 500 kHz.
TAU = 1e-9
MIM_F_PER_UM2 = 1.5e-15
INPUT_NODES = ("ap", "an")
LEAD_NODE = "fa"
KIT_SERIES_OHM = 0.055
PREFIX = "xdut."
SCHEMATIC_CELLS = ("clair_caps", "clair_trim", "clair_divider")

LINE = re.compile(r"^\s*(?:\d+\s*:\s*)?(\S+)\s+(\S+)\s+(\S+)\s*(.*)$")


class EsrError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mim:
    path: str
    top: str
    bottom: str
    width_um: float
    length_um: float

    @property
    def farads(self):
        return MIM_F_PER_UM2 * self.width_um * self.length_um


def _size(rest, key):
    match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", rest)
    if not match:
        raise EsrError(f"no {key} in {rest!r}")
    return float(match.group(1))


def read_listing(text):
    """Every cap_cmim in the output of ngspice's `listing expand`, with its plates and size.

    The kit's cap_cmim is R1 (55 mohm) from the top plate to an inner node and C1 from there
    to the bottom plate, so each instance shows as r.PATH.r1 and c.PATH.c1."""
    tops, cores = {}, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, first, second, rest = match.groups()
        name = name.lower()
        if name.startswith("r.") and name.endswith(".r1"):
            tops[name[2:-3]] = first.lower()
        elif name.startswith("c.") and name.endswith(".c1") and re.match(r"cmim_core\b", rest, re.I):
            cores[name[2:-3]] = (second.lower(), _size(rest, "w"), _size(rest, "l"))
    if not cores:
        raise EsrError("the listing holds no cap_cmim")
    mims = []
    for path, (bottom, width, length) in sorted(cores.items()):
        if path not in tops:
            raise EsrError(f"cap_cmim {path} has no series resistor in the listing")
        mims.append(Mim(path, tops[path], bottom, width, length))
    return mims


def amplifier_mims(mims, nodes):
    """The working MIMs of the device under test whose top plate is on one of nodes."""
    wanted = {PREFIX + node for node in nodes}
    return [mim for mim in mims
            if mim.path.startswith(PREFIX) and mim.top in wanted and mim.top != mim.bottom]


def design_count(nodes, root=ROOT):
    """How many cap_cmim the schematics put on nodes, shorted dummies aside."""
    count = 0
    for cell in SCHEMATIC_CELLS:
        text = (root / "ip" / f"{cell}.sp").read_text()
        for _, pins, _ in fit.instances(fit.subcircuit(text, cell), "cap_cmim"):
            top, bottom = (pin.lower() for pin in pins[:2])
            count += top in nodes and top != bottom
    return count


def checked(mims, nodes, root=ROOT):
    found = amplifier_mims(mims, nodes)
    expected = design_count(nodes, root)
    if len(found) != expected:
        raise EsrError(f"{len(found)} cap_cmim on {'/'.join(nodes)} in the simulated netlist, "
                       f"the design has {expected}")
    return found


def alter_lines(mims, scale=1.0, root=ROOT):
    """alter commands for the input nodes' MIMs, and for the divider's lead when scaled."""
    lines = [f"alter @r.{mim.path}.r1[resistance] = {scale * TAU / mim.farads:.6g}"
             for mim in checked(mims, INPUT_NODES, root)]
    if scale != 1.0:
        lines += [f"alter @r.{mim.path}.r1[resistance] = {scale * KIT_SERIES_OHM:.6g}"
                  for mim in checked(mims, (LEAD_NODE,), root)]
    return lines


def script(lines):
    return "\n".join(["*ng_script", ".control", *lines, ".endc", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing")
    parser.add_argument("output")
    parser.add_argument("--scale", type=float, default=1.0)
    args = parser.parse_args(argv)

    # A failure leaves a script that stops ngspice with an error, so the run cannot go on
    # with the kit's 55 mohm.
    try:
        lines = alter_lines(read_listing(Path(args.listing).read_text()), args.scale)
    except (OSError, EsrError, fit.FitError) as error:
        Path(args.output).write_text(script([f'echo "mim_esr error: {error}"', "quit 1"]))
        print(f"mim_esr error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(script(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
