#!/usr/bin/env python3
"""CLAIR state bench: out's DC level and THD where ap and an rest hours after settle."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import mim_esr  # noqa: E402
import model_bench  # noqa: E402
import trim_bench  # noqa: E402
from tone_fit import RecordError, checked_series, print_figures, thd_fit  # noqa: E402

BenchError = trim_bench.BenchError
FAILURES = (trim_bench.BenchError, model_bench.BenchError, RecordError, mim_esr.EsrError)

# Stimulus: 4 mVpp differential through the electrodes, split in antiphase as in thd.sp
TONE_AMPLITUDE = 1e-3
REST_HZ = 10.0
END_HZ = 1.0

# Currents added to a node
LEAK_SHARE = 0.25
LEAK_FLOOR = 10e-18
DRIFT_RATE = 1.667e-6
C1_PIECES = 4
C1_TRIM_UNITS = 128
C1_TRIM_UNITS_ON_AP = 255

# Copy of the pseudo cell: the offset of the floating end is swept, and the rectification is
# averaged over PHASES operating points a cycle. Where a zero falls outside the sweep the
# span is doubled, up to SWEEP_LIMIT.
SWEEP_SPAN = 0.1
SWEEP_STEP = 0.25e-3
SWEEP_LIMIT = 0.4
PHASES = 32

# DC gain from the offsets of ap and an to out, from operating points with the offset chokes
GAIN_OFFSET = 1e-3

# Transients: (time step, stop, read start, maximum step). The rest and drift cases read
# two whole periods at 10 Hz after one, the end case two periods at 1 Hz after one. Against
# three periods at a 50 us step and two after two at 0.5 ms, THD at ff moved by under
# 0.001 % and the end level by 0.2 mV, in under half the time.
REST_TRAN = (20e-6, 0.3, 0.1, 100e-6)
END_TRAN = (200e-6, 3.0, 1.0, 1e-3)

NODES = ("ap", "an", "vx", "fa", "ft", "vprp", "vprn")
LEAK_CASES = ("leak_ap_plus", "leak_ap_minus", "leak_an_plus", "leak_an_minus")
DRIFT_CASES = ("drift_inp_plus", "drift_inp_minus", "drift_inn_plus", "drift_inn_minus")


# Measurements

def find_zero(x, y, target=0.0):
    """The x at which y crosses target, by linear interpolation between the bracketing points.

    y must cross target once along x: a curve that never reaches it, or crosses it more than
    once (noise at the solver's floor), stops the bench rather than give a level."""
    x, y = checked_series(x, y, 2, "curve")
    y = y - target
    exact = np.flatnonzero(y == 0)
    sign = np.sign(y)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if exact.size + changes.size == 0:
        raise BenchError(f"curve does not reach {target:g} over {x[0]:g}..{x[-1]:g} "
                         f"(from {y[0] + target:g} to {y[-1] + target:g})")
    crossings = {float(x[index]) for index in exact}
    for index in changes:
        crossings.add(float(x[index] - y[index] * (x[index + 1] - x[index])
                            / (y[index + 1] - y[index])))
    if len(crossings) > 1:
        raise BenchError(f"curve crosses {target:g} {len(crossings)} times: "
                         f"{sorted(crossings)}")
    return crossings.pop()


def phase_swings(phasors, phases=PHASES):
    """Each node's deviation at `phases` evenly spaced points of one cycle, Re(P e^(j theta))."""
    if phases < 16:
        raise BenchError(f"{phases} phase points are too few for a cycle average")
    theta = 2 * np.pi * np.arange(phases) / phases
    swings = {}
    for name, value in phasors.items():
        value = complex(value)
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise BenchError(f"phasor of {name} is not finite: {value}")
        swings[name] = value.real * np.cos(theta) - value.imag * np.sin(theta)
    return swings


def cycle_average(currents_by_phase):
    """The mean over a cycle of currents sampled at evenly spaced phases (rows), per offset
    (columns). For a periodic current the rectangle rule over whole cycles is exact to the
    harmonic PHASES - 1."""
    currents = np.asarray(currents_by_phase, dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 16:
        raise BenchError(f"cycle average needs 16 or more phase rows, not {currents.shape}")
    if not np.all(np.isfinite(currents)):
        raise BenchError("phase currents hold non-finite values")
    return currents.mean(axis=0)


def added_current(case, leakage, c1):
    """Current injected into each node from outside, (ap, an), for one case.

    leakage is (ap, an): the current that each node's devices draw from it at zero offset
    (positive when the n+ junctions pull it towards vss). A leak case draws a quarter more of
    it (plus) or a quarter less (minus), at least LEAK_FLOOR either way. A drift case injects
    C1 r, where an electrode rising (plus) pushes current through C1 into its node."""
    kind, node, sign = case.split("_")
    if sign not in ("plus", "minus"):
        raise BenchError(f"no sign in case {case}")
    direction = 1.0 if sign == "plus" else -1.0
    if kind == "leak" and node in ("ap", "an"):
        drawn = leakage[0] if node == "ap" else leakage[1]
        size = max(LEAK_SHARE * abs(drawn), LEAK_FLOOR)
        injected = -direction * size * (1.0 if drawn >= 0 else -1.0)
        return (injected, 0.0) if node == "ap" else (0.0, injected)
    if kind == "drift" and node in ("inp", "inn"):
        injected = direction * c1 * DRIFT_RATE
        return (injected, 0.0) if node == "inp" else (0.0, injected)
    raise BenchError(f"no case {case}")


def output_level(out_settle, gains, offsets):
    """out at a state, linear in the offsets from the settle point: the plain formula."""
    return out_settle + gains[0] * offsets[0] + gains[1] * offsets[1]


# Decks

def whole_text(title, stem, header, netlist, frequency, extra, phase=0.0):
    """The whole amplifier with settle low and a 4 mVpp differential tone at frequency,
    starting at phase (degrees) at t = 0, for the deck stem.sp."""
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    esr = trim_bench.esr_text(stem)
    return f"""CLAIR state bench, {title}
.include {header}
.include {netlist}
{trim_bench.top_cell_text()}
{fixture}
Vdm_p sp vcm_src dc 0 ac {TONE_AMPLITUDE:g} sin(0 {TONE_AMPLITUDE:g} {frequency:g} 0 0 {phase:.6g})
Vdm_n sn vcm_src dc 0 ac {TONE_AMPLITUDE:g} 180 sin(0 {-TONE_AMPLITUDE:g} {frequency:g} 0 0 {phase:.6g})
* The direct Newton solve of the operating point fails at every state here and gmin
* stepping completes it, but the failed attempt warns of a singular matrix, which voids a
* run. noopiter goes straight to gmin stepping.
.options method=gear noopiter
* mim_esr.sp's control block comes first, so its alters precede every analysis
{esr}
{extra}
"""


def hold_deck(run_dir, header, netlist):
    """Operating points of the whole amplifier with ap and an held by offset chokes."""
    chokes = """* hold.sp's chokes, each with a source in series that offsets the node it holds
Lhold_p xdut.ap hold_p 1e25
Vofs_p hold_p xdut.vx dc 0
Lhold_n xdut.an hold_n 1e25
Vofs_n hold_n xdut.fa dc 0"""
    path = run_dir / "state_hold.sp"
    path.write_text(whole_text("operating points", path.stem, header, netlist, END_HZ, chokes)
                    + ".end\n")
    return path


def copy_deck(run_dir, header, netlist):
    """Two copies of the pseudo cell, one for each element, with every end driven.

    The floating end of each (ap of copy p, an of copy n) sits at its driven end plus the
    swept source vrest and the swing source vsw. The other element of each copy has both
    ends on the driven end, and its current goes to the driving sources, not to vrest."""
    text = f"""CLAIR state bench, pseudo cell copies
.include {header}
.include {netlist}
* Every node is driven, so a floating end's few fA come out of the source's branch exactly
* at the default abstol; an abstol of 1e-20 stops the extracted copy's operating point from
* converging. The relative tolerance is tightened for the sweeps.
.options vntol=1e-9 reltol=1e-6

Vdrive_p drive_p 0 dc 0.4
Vsw_p swing_p drive_p dc 0
Vrest_p float_p swing_p dc 0
Vgate_pp gate_pp 0 dc 0.7
Vgate_pn gate_pn 0 dc 0.7
Xcopy_p float_p drive_p drive_p drive_p drive_p gate_pp gate_pn 0 0 clair_pseudo

Vdrive_n drive_n 0 dc 0.4
Vsw_n swing_n drive_n dc 0
Vrest_n float_n swing_n dc 0
Vgate_np gate_np 0 dc 0.7
Vgate_nn gate_nn 0 dc 0.7
Xcopy_n drive_n drive_n float_n drive_n drive_n gate_np gate_nn 0 0 clair_pseudo
.end
"""
    path = run_dir / "state_copy.sp"
    path.write_text(text)
    return path


def transient_deck(run_dir, header, netlist, name, frequency, state, injected, timing,
                   phase=0.0):
    """A transient of the whole amplifier from a state, settle low, with injected currents."""
    step, stop, start, max_step = timing
    extra = f"""* start at the state found with the offset chokes
.ic v(xdut.ap)={state['ap']:.12g} v(xdut.an)={state['an']:.12g}
* currents injected into ap and an from outside
Iin_p 0 xdut.ap dc {injected[0]:.6g}
Iin_n 0 xdut.an dc {injected[1]:.6g}
.control
set num_threads=1
tran {step:g} {stop:g} 0 {max_step:g}
let ap_off = v(xdut.ap) - v(xdut.vx)
let an_off = v(xdut.an) - v(xdut.fa)
wrdata {name}.txt v(out) ap_off an_off
.endc"""
    path = run_dir / f"{name}.sp"
    path.write_text(whole_text(name, name, header, netlist, frequency, extra, phase) + ".end\n")
    return path


# Sessions

def numbers(session, expressions):
    """Real values of several print expressions from one session."""
    return {expression: session.value(expression).real for expression in expressions}


def settle_point(hold, offsets=(0.0, 0.0)):
    """The node voltages and out with ap - vx and an - fa held at offsets."""
    hold.command(f"alter vofs_p dc={offsets[0]:.12g}", f"alter vofs_n dc={offsets[1]:.12g}",
                 "op")
    values = numbers(hold, ["v(out)"] + [f"v(xdut.{node})" for node in NODES])
    return {"out": values["v(out)"],
            **{node: values[f"v(xdut.{node})"] for node in NODES}}


def read_c1(hold, listing):
    """C1 of the p side at code 128: its base pieces and 128 trim units, found by plates and
    size in the listing of the netlist as simulated, and read from the sample."""
    on_ap = mim_esr.amplifier_mims(mim_esr.read_listing(listing.read_text()), ("ap",))
    if not on_ap:
        raise BenchError(f"no cap_cmim on ap in {listing}")
    # inp is a port of the top cell, so it keeps the bench's own name in the listing
    pieces = [mim for mim in on_ap if mim.bottom.split(".")[-1] == "inp"]
    smallest = min(mim.width_um * mim.length_um for mim in on_ap)
    units = [mim for mim in on_ap if mim.width_um * mim.length_um == smallest]
    if len(pieces) != C1_PIECES or len(units) != C1_TRIM_UNITS_ON_AP:
        raise BenchError(f"{len(pieces)} C1 pieces and {len(units)} trim units on ap in the "
                         f"netlist, not {C1_PIECES} and {C1_TRIM_UNITS_ON_AP}")
    base = sum(hold.value(f"@c.{mim.path}.c1[capacitance]").real for mim in pieces)
    unit = hold.value(f"@c.{units[0].path}.c1[capacitance]").real
    c1 = base + C1_TRIM_UNITS * unit
    if not 10e-12 < c1 < 40e-12:
        raise BenchError(f"C1 read from the netlist is {c1:g} F")
    return c1


def swing_phasors(hold, frequency):
    """Phasors of the nodes that drive the elements, and of out, at the settle point."""
    hold.command("alter vofs_p dc=0", "alter vofs_n dc=0", f"ac lin 1 {frequency:g} {frequency:g}")
    phasors = {node: hold.value(f"v(xdut.{node})") for node in NODES}
    return phasors, hold.value("v(out)")


def start_phase(out_phasor):
    """Phase in degrees at which to start the tone so that out's steady state crosses its
    mean at t = 0.

    A tone switched on at t = 0 leaves each pole a transient of minus the steady state's
    value there. At the high-pass pole (about 0.03 Hz, a 5 s time constant) a sine started at
    zero phase leaves out's phase lead, about f_hp / f of out's swing: 6 mV at 1 Hz, which
    the rest of a short record reads as a shift of out's mean and of ap and an. Starting the
    tone at minus out's phase (modulo 180 degrees) leaves none. The tone's sine is
    sin(w t + phase), and out's steady state |P| sin(w t + phase + arg P)."""
    lead = math.degrees(math.atan2(out_phasor.imag, out_phasor.real))
    phase = -lead
    while phase > 90.0:
        phase -= 180.0
    while phase <= -90.0:
        phase += 180.0
    return phase


class Copy:
    """The pseudo cell copies in a session, driven at the whole circuit's voltages."""

    def __init__(self, session, run_dir, point):
        self.session = session
        self.run_dir = Path(run_dir)
        self.point = point
        self.sweeps = 0

    def drive(self, side, swing=None):
        """Set one copy's driven end, gates and the floating end's swing; swing is a dict of
        instantaneous deviations of ap, an, vx, fa, vprp and vprn, or None for DC."""
        swing = swing or {}
        point = self.point
        dev = {node: swing.get(node, 0.0) for node in NODES}
        if side == "p":
            drive = point["vx"] + dev["vx"]
            relative = dev["ap"] - dev["vx"]
            sources = {"vdrive_p": drive, "vsw_p": relative,
                       "vgate_pp": point["vprp"] + dev["vprp"],
                       "vgate_pn": point["vprn"] + dev["vprn"]}
        else:
            drive = point["fa"] + dev["fa"]
            relative = dev["an"] - dev["fa"]
            sources = {"vdrive_n": drive, "vsw_n": relative,
                       "vgate_np": point["vprp"] + dev["vprp"],
                       "vgate_nn": point["vprn"] + dev["vprn"]}
        self.session.command(*[f"alter {name} dc={value:.12g}" for name, value in sources.items()])

    def leakage(self, side):
        """Current that the copy draws from its floating end at zero offset, DC."""
        self.drive(side)
        self.session.command(f"alter vrest_{side} dc=0", "op")
        return -self.session.value(f"i(vrest_{side})").real

    def curve(self, side, span):
        """Offsets and the currents drawn from the floating end at them, by a DC sweep."""
        self.sweeps += 1
        record = self.run_dir / f"copy_{side}_{self.sweeps}.txt"
        self.session.command(f"dc vrest_{side} {-span:g} {span:g} {SWEEP_STEP:g}",
                             f"wrdata {record.name} -i(vrest_{side})", "destroy all")
        offsets, currents = model_bench.read_columns(record, 1)
        return offsets, currents

    def rest(self, side, injected):
        """Offset at which the current drawn equals the current injected, DC."""
        self.drive(side)
        span = SWEEP_SPAN
        while True:
            offsets, currents = self.curve(side, span)
            try:
                return find_zero(offsets, currents, injected)
            except BenchError:
                if span >= SWEEP_LIMIT or not no_crossing(currents, injected):
                    raise
                span *= 2

    def end(self, side, swings):
        """Offset at which the current drawn, averaged over a cycle of the swings, is zero."""
        span = SWEEP_SPAN
        while True:
            rows = []
            for index in range(len(next(iter(swings.values())))):
                self.drive(side, {node: values[index] for node, values in swings.items()})
                offsets, currents = self.curve(side, span)
                rows.append(currents)
            average = cycle_average(rows)
            try:
                return find_zero(offsets, average), offsets, average
            except BenchError:
                if span >= SWEEP_LIMIT or not no_crossing(average, 0.0):
                    raise
                span *= 2


def no_crossing(currents, target):
    currents = np.asarray(currents) - target
    return bool(np.all(currents > 0) or np.all(currents < 0))


def run_transient(path, name):
    """Run one transient deck in batch; return the record's columns."""
    model_bench.run_ngspice(path)
    return model_bench.read_columns(path.parent / f"{name}.txt", 3)


def window_mean(times, values, start, stop, points=20000):
    """Time average of a record over start..stop, on an even grid."""
    times = np.asarray(times, dtype=float)
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"record does not cover {start:g}..{stop:g} s")
    grid = np.linspace(start, stop, points, endpoint=False)
    return float(np.mean(np.interp(grid, times, values)))


def case_figures(columns, frequency, timing):
    """THD fit of out over the read window's whole periods, and the mean offsets of ap and
    an over the same window."""
    times, out, ap_off, an_off = columns
    _, stop, start, _ = timing
    periods = int(math.floor((stop - start) * frequency + 1e-6))
    fit = thd_fit(times, out, frequency, start, periods)
    end = start + periods / frequency
    return (fit, window_mean(times, ap_off, start, end),
            window_mean(times, an_off, start, end))


# Leakages and rest levels come from driven copies of the pseudo cell, as in op_point.sp,
# because in the whole circuit a node's 1e-16 A is lost in rounding. The whole amplifier's
# states come from operating points with hold.sp's chokes offset by a source in series, and
# the transients start there by .ic, because the chokes stall a transient's time step.
def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    figures = {}
    sessions = []
    try:
        hold = trim_bench.Session(hold_deck(run_dir, header, netlist), run_dir / "hold.log")
        sessions.append(hold)
        copy_session = trim_bench.Session(copy_deck(run_dir, header, netlist),
                                          run_dir / "copy.log")
        sessions.append(copy_session)
        point = settle_point(hold)
        c1 = read_c1(hold, run_dir / "state_hold_esr.listing")
        phasors, out_end_phasor = swing_phasors(hold, END_HZ)
        _, out_rest_phasor = swing_phasors(hold, REST_HZ)
        phase = {"rest": start_phase(out_rest_phasor), "end": start_phase(out_end_phasor)}
        out_p = settle_point(hold, (GAIN_OFFSET, 0.0))["out"]
        out_n = settle_point(hold, (0.0, GAIN_OFFSET))["out"]
        gains = ((out_p - point["out"]) / GAIN_OFFSET, (out_n - point["out"]) / GAIN_OFFSET)

        copy = Copy(copy_session, run_dir, point)
        leakage = (copy.leakage("p"), copy.leakage("n"))
        rest = (copy.rest("p", 0.0), copy.rest("n", 0.0))

        # rest and drift states
        states = {}
        for case in LEAK_CASES + DRIFT_CASES:
            injected = added_current(case, leakage, c1)
            offsets = tuple(copy.rest(side, current) if current else rest[index]
                            for index, (side, current) in enumerate(zip("pn", injected)))
            states[case] = (injected, offsets)

        # end of the rectification
        swings = phase_swings(phasors)
        end_p, end_p_offsets, end_p_average = copy.end("p", swings)
        end_n, end_n_offsets, end_n_average = copy.end("n", swings)
        for side, offsets, average in (("p", end_p_offsets, end_p_average),
                                       ("n", end_n_offsets, end_n_average)):
            np.savetxt(run_dir / f"end_average_{side}.txt", np.column_stack([offsets, average]),
                       header="offset (V), current drawn averaged over a cycle (A)")
        states["end"] = ((0.0, 0.0), (end_p, end_n))
        out_end_formula = output_level(point["out"], gains, (end_p, end_n))

        # whole-amplifier states, then the transients
        decks = {}
        for case, (injected, offsets) in states.items():
            state = settle_point(hold, offsets)
            kind = "end" if case == "end" else "rest"
            frequency, timing = (END_HZ, END_TRAN) if kind == "end" else (REST_HZ, REST_TRAN)
            decks[case] = (transient_deck(run_dir, header, netlist, case, frequency, state,
                                          injected, timing, phase[kind]), frequency, timing)
        while sessions:
            sessions.pop().close()
        workers = max(1, min(len(decks), os.cpu_count() or 1))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {case: pool.submit(run_transient, path, case)
                       for case, (path, _, _) in decks.items()}
            results = {case: future.result() for case, future in futures.items()}
    except FAILURES as error:
        print(f"state bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        while sessions:
            sessions.pop().close()

    try:
        figures["out_settle_v"] = point["out"]
        figures["c1_pf"] = c1 * 1e12
        figures["gain_ap_to_out"] = gains[0]
        figures["gain_an_to_out"] = gains[1]
        figures["leak_ap_fa"] = leakage[0] * 1e15
        figures["leak_an_fa"] = leakage[1] * 1e15
        figures["rest_ap_mv"] = rest[0] * 1e3
        figures["rest_an_mv"] = rest[1] * 1e3
        thd_rest = []
        levels = []
        for case in LEAK_CASES + DRIFT_CASES:
            injected, offsets = states[case]
            fit, ap_mean, an_mean = case_figures(results[case], REST_HZ, REST_TRAN)
            figures[f"inject_ap_aa_{case}"] = injected[0] * 1e18
            figures[f"inject_an_aa_{case}"] = injected[1] * 1e18
            figures[f"ap_off_mv_{case}"] = offsets[0] * 1e3
            figures[f"an_off_mv_{case}"] = offsets[1] * 1e3
            figures[f"ap_move_mv_{case}"] = (ap_mean - offsets[0]) * 1e3
            figures[f"an_move_mv_{case}"] = (an_mean - offsets[1]) * 1e3
            figures[f"out_formula_v_{case}"] = output_level(point["out"], gains, offsets)
            figures[f"out_dc_v_{case}"] = fit["offset"]
            figures[f"thd_pct_{case}"] = fit["thd_pct"]
            thd_rest.append(fit["thd_pct"])
            levels.append(fit["offset"])
        fit, ap_mean, an_mean = case_figures(results["end"], END_HZ, END_TRAN)
        figures["end_ap_mv"] = end_p * 1e3
        figures["end_an_mv"] = end_n * 1e3
        figures["swing_vx_ap_mv"] = abs(phasors["vx"] - phasors["ap"]) * 1e3
        figures["swing_fa_an_mv"] = abs(phasors["fa"] - phasors["an"]) * 1e3
        figures["swing_ft_fa"] = abs(phasors["ft"] / phasors["fa"])
        figures["swing_vprn_ft"] = abs(phasors["vprn"] / phasors["ft"])
        figures["end_ap_move_mv"] = (ap_mean - end_p) * 1e3
        figures["end_an_move_mv"] = (an_mean - end_n) * 1e3
        figures["out_drift_end_mv_per_s"] = fit["drift"] * 1e3
        figures["start_phase_rest_deg"] = phase["rest"]
        figures["start_phase_end_deg"] = phase["end"]
        figures["out_end_v"] = fit["offset"]
        figures["out_end_formula_v"] = out_end_formula
        figures["thd_end_pct"] = fit["thd_pct"]
        levels.append(fit["offset"])
        figures["thd_rest_worst_pct"] = max(thd_rest)
        figures["out_dc_lowest_v"] = min(levels)
        figures["out_dc_highest_v"] = max(levels)
    except FAILURES as error:
        print(f"state bench failed: {error}", file=sys.stderr)
        return 1

    return print_figures(figures, "state bench")


if __name__ == "__main__":
    sys.exit(main())
