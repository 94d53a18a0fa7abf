#!/usr/bin/env python3
"""CLAIR trim offset bench: the trim procedure with one cap_cmim added from ap or an to vss."""

import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

import trim_bench  # noqa: E402
from trim import procedure  # noqa: E402

NODES = ("ap", "an")
SIDES_UM = (2.0, 3.8, 7.6)
DEVICE = "xoffset"
SERIES_RESISTANCE = 1e6
MAX_WORKERS = 6

# Typical cap_cmim, 1.5 fF/um2 and 40 aF/um of edge
AREA_CAPACITANCE = 1.5e-15
EDGE_CAPACITANCE = 40e-18

# The ss and ff corners scale the kit's area term by 1.1 and 0.9
READBACK_TOLERANCE = 0.15


@dataclass
class CaseResult:
    name: str
    code: int
    optimum: int
    null_code: float
    cmrr_db: float
    sweep_check_steps: float
    capacitance: float

    @property
    def landing_steps(self):
        return abs(self.code - self.optimum)


def typical_capacitance(width_um, length_um):
    """Typical capacitance in farads of one cap_cmim, sizes in micrometres."""
    if not (width_um > 0 and length_um > 0):
        raise trim_bench.BenchError(f"bad cap_cmim size {width_um} by {length_um} um")
    return (AREA_CAPACITANCE * width_um * length_um
            + EDGE_CAPACITANCE * 2 * (width_um + length_um))


def case_name(node, side_um):
    return f"{node}_{round(typical_capacitance(side_um, side_um) * 1e15)}f"


def offset_line(node, side_um):
    """The added capacitor, top plate on the input node inside the amplifier."""
    if node not in NODES:
        raise trim_bench.BenchError(f"no offset capacitor on {node!r}, only on {NODES}")
    return f"{DEVICE} xdut.{node} 0 cap_cmim w={side_um}u l={side_um}u"


def check_readback(capacitance, side_um):
    """Fail unless the simulated capacitance is the size's within the corners' spread."""
    expected = typical_capacitance(side_um, side_um)
    if isinstance(capacitance, complex):
        capacitance = capacitance.real
    if not (math.isfinite(capacitance)
            and abs(capacitance / expected - 1) <= READBACK_TOLERANCE):
        raise trim_bench.BenchError(
            f"added capacitor reads {capacitance:.4g} F, expected about {expected:.4g} F")
    return capacitance


def cases():
    return [(case_name(node, side_um), node, side_um) for node in NODES for side_um in SIDES_UM]


def case_names():
    return [name for name, _, _ in cases()]


def worker_count():
    """Workers for the cases: one ngspice each, never more than the cores we may use."""
    cores = os.cpu_count() or 1
    if hasattr(os, "sched_getaffinity"):
        cores = min(cores, len(os.sched_getaffinity(0)))
    return max(1, min(MAX_WORKERS, len(cases()), cores))


def worst(results):
    """Largest landing error and lowest CMRR over every case."""
    missing = set(case_names()) - {result.name for result in results}
    if missing:
        raise trim_bench.BenchError(f"no result for {', '.join(sorted(missing))}")
    for result in results:
        if not (math.isfinite(result.cmrr_db) and math.isfinite(result.landing_steps)):
            raise trim_bench.BenchError(f"case {result.name} has no finite result")
    return (max(result.landing_steps for result in results),
            min(result.cmrr_db for result in results))


def run_case(session, name, side_um, folder, corner_vdd, corner_temp):
    folder.mkdir(exist_ok=True)
    reader = trim_bench.TransientReader(session, folder)
    result = procedure.trim(reader, trim_bench.TONE_AMPLITUDE)
    optimum, sweep, check_error = trim_bench.swept_optimum(session, folder)

    # The capacitance that the analyses used
    capacitance = check_readback(session.value(f"@c.{DEVICE}.c1[capacitance]"), side_um)

    corner = (corner_vdd, corner_temp)
    differential = trim_bench.tone_gain(session, folder, result.code, *corner, "differential")
    common = trim_bench.tone_gain(session, folder, result.code, *corner, "common")

    with open(folder / "trim_readings.txt", "w") as handle:
        for code, amplitude in reader.readings:
            handle.write(f"{code} {amplitude:.6e}\n")
        for magnitude, code, gain in sweep:
            handle.write(f"sweep {code} {gain.real:.6e} {gain.imag:.6e}\n")

    return CaseResult(name=name, code=result.code, optimum=optimum,
                      null_code=result.null_code,
                      cmrr_db=trim_bench.cmrr_db(differential, common),
                      sweep_check_steps=check_error, capacitance=capacitance)


def run_case_in_folder(name, node, side_um, folder, header, netlist, corner_vdd, corner_temp):
    """One case in its own folder and ngspice session: its result, or the procedure's refusal.

    The added capacitor's series resistor is raised as mim_esr.sp raises the array's, to keep
    the operating point of ap and an."""
    folder.mkdir(exist_ok=True)
    deck = trim_bench.write_deck(folder, header, netlist, extra=offset_line(node, side_um),
                                 name="trim_offset.sp")
    session = trim_bench.Session(deck, folder / "trim_session.log")
    try:
        session.command(f"alter @r.{DEVICE}.r1[resistance]={SERIES_RESISTANCE:g}")
        return run_case(session, name, side_um, folder, corner_vdd, corner_temp)
    except procedure.TrimError as error:
        return f"{name}: {error}"
    finally:
        session.close()


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # One worker and run folder a case
    try:
        with ProcessPoolExecutor(max_workers=worker_count()) as pool:
            futures = [pool.submit(run_case_in_folder, name, node, side_um, run_dir / name,
                                   header, netlist, corner_vdd, corner_temp)
                       for name, node, side_um in cases()]
            outcomes = [future.result() for future in futures]
    except Exception as error:
        print(f"trim offset bench failed: {error}", file=sys.stderr)
        return 1
    results = [outcome for outcome in outcomes if isinstance(outcome, CaseResult)]
    misses = [outcome for outcome in outcomes if not isinstance(outcome, CaseResult)]

    # Per case, then the worst
    for result in results:
        print(f"code_{result.name} = {result.code}")
        print(f"optimum_{result.name} = {result.optimum}")
        print(f"null_code_{result.name} = {result.null_code:.6g}")
        print(f"landing_{result.name}_steps = {result.landing_steps}")
        print(f"cmrr_{result.name}_db = {result.cmrr_db:.6g}")
        print(f"offset_{result.name}_ff = {result.capacitance * 1e15:.6g}")
    if misses:
        for miss in misses:
            print(f"trim procedure rejected case {miss}", file=sys.stderr)
        return 1
    try:
        landing, cmrr = worst(results)
    except trim_bench.BenchError as error:
        print(f"trim offset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"landing_steps = {landing}")
    print(f"cmrr_db = {cmrr:.6g}")
    print(f"sweep_check_steps = {max(result.sweep_check_steps for result in results):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
