"""Parameters of the CLAIR real-number model from block simulations."""

import math
import re
from decimal import Decimal, InvalidOperation

import numpy as np

CM_FREQUENCY = 50.0

# Probe frequencies of the blocks deck: capacitances, and the OTA's output capacitance
PROBE_HZ = 1e3
OUTPUT_PROBE_HZ = 1e4
MID_CODE = 128
STEP_CODES = (144, 176)


class FitError(ValueError):
    pass


# Netlist reading

def _value(text):
    """A SPICE number with an optional scale suffix, such as 57.285u or 12f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise FitError(f"not a number: {text!r}")
    exponent = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15,
                None: 0}[match.group(2)]
    # Decimal keeps 57.285u exactly 57.285e-6, so equal sizes compare equal as keys.
    try:
        return float(Decimal(match.group(1)).scaleb(exponent))
    except InvalidOperation as error:
        raise FitError(f"not a number: {text!r}") from error


def subcircuit(text, name):
    """The instance lines of one .subckt, continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(rf"\.subckt\s+{re.escape(name)}\s", stripped, re.I):
            inside = True
            continue
        if inside and re.match(r"\.ends", stripped, re.I):
            return lines
        if inside and stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif inside and stripped and not stripped.startswith("*"):
            lines.append(stripped)
    raise FitError(f"no complete subcircuit {name}")


def instances(lines, model):
    """(name, nodes, parameters) of every instance of a kit model in a subcircuit."""
    found = []
    for line in lines:
        fields = line.split()
        if model not in fields:
            continue
        index = fields.index(model)
        parameters = {}
        for field in fields[index + 1:]:
            key, _, value = field.partition("=")
            parameters[key.lower()] = _value(value)
        found.append((fields[0], fields[1:index], parameters))
    return found


def capacitors(lines):
    """(nodes, farads) of every plain capacitor, such as those an extraction adds."""
    found = []
    for line in lines:
        fields = line.split()
        if fields[0][0] in "cC" and len(fields) >= 4:
            found.append(((fields[1].lower(), fields[2].lower()), _value(fields[3])))
    return found


def read_network(netlist_text, top_text):
    """The capacitors and wire loads on ap and an, read from the netlists.

    Returns a dict of capacitor groups, each a list of (w, l) sizes of cap_cmim, and the wire
    loads in farads: the estimated ones of the top cell and of schematic cells, and the
    capacitors of extracted cells, each counted on its node as a load to ground. The trim
    array's units are grouped by bit. Dummy capacitors, with both plates on one net, are
    left out, and so are devices' names, which an extraction renumbers.
    """
    caps_lines = subcircuit(netlist_text, "clair_caps")
    trim_lines = subcircuit(netlist_text, "clair_trim")
    divider_lines = subcircuit(netlist_text, "clair_divider")
    top_wires = instances(subcircuit(top_text, "clair_amp"), "cparasitic")
    cell_wires = instances(caps_lines + trim_lines + divider_lines, "cparasitic")
    extracted = capacitors(caps_lines + trim_lines + divider_lines)

    def working(lines):
        return [(name, tuple(node.lower() for node in nodes[:2]), parameters)
                for name, nodes, parameters in instances(lines, "cap_cmim")
                if nodes[0].lower() != nodes[1].lower()]

    network = {"c1p": [], "c1n": [], "cfp": [], "cfn": []}
    for name, pair, parameters in working(caps_lines):
        group = {("ap", "inp"): "c1p", ("an", "inn"): "c1n",
                 ("ap", "vcm"): "cfp", ("an", "out"): "cfn"}.get(pair)
        if group is None:
            raise FitError(f"clair_caps: {name} on {pair} is not a known capacitor")
        network[group].append((parameters["w"], parameters["l"]))

    for side in "pn":
        for bit in range(8):
            network[f"trim_{side}{bit}"] = []
    for name, (top, bottom), parameters in working(trim_lines):
        match = re.fullmatch(r"b([pn])(\d)", bottom)
        if not match or top != {"p": "ap", "n": "an"}[match.group(1)]:
            raise FitError(f"clair_trim: {name} on {top}, {bottom} is not a trim unit")
        network[f"trim_{match.group(1)}{match.group(2)}"].append(
            (parameters["w"], parameters["l"]))
    for side in "pn":
        for bit in range(8):
            if len(network[f"trim_{side}{bit}"]) != 1 << bit:
                raise FitError(f"clair_trim: bit {bit} on the {side} side has "
                               f"{len(network[f'trim_{side}{bit}'])} units, not {1 << bit}")

    # An extracted capacitor from a top plate to its own bit's bottom plates switches with
    # the bit, so it joins that bit's weight; any other is a load on its node.
    wires = {"ap": 0.0, "an": 0.0, "out": 0.0}
    bit_wires = {f"{side}{bit}": 0.0 for side in "pn" for bit in range(8)}
    for name, nodes, parameters in cell_wires + top_wires:
        node = nodes[0].lower()
        if node in wires:
            wires[node] += parameters["c"]
    for pair, farads in extracted:
        for node, other in (pair, pair[::-1]):
            match = re.fullmatch(r"b([pn])(\d)", other)
            if match and node == {"p": "ap", "n": "an"}[match.group(1)]:
                bit_wires[match.group(1) + match.group(2)] += farads
            elif node in wires and other != node:
                wires[node] += farads
    network["wires"] = wires
    network["bit_wires"] = bit_wires
    for group in ("c1p", "c1n", "cfp", "cfn"):
        if not network[group]:
            raise FitError(f"clair_caps has no {group}")
    return network


def replica_code(netlist_text):
    """The code that the replica array on an is wired at, from its first inverters.

    Each bit's first inverter drives sn<bit>b, and its nmos is the only one with a channel
    end on that net, so the gate of that nmos (vdd or vss) is the bit."""
    code, found = 0, set()
    for name, nodes, parameters in instances(subcircuit(netlist_text, "clair_trim"), "sg13_lv_nmos"):
        drain, gate, source = (node.lower() for node in nodes[:3])
        for end in (drain, source):
            match = re.fullmatch(r"sn(\d)b", end)
            if not match:
                continue
            if gate not in ("vss", "vdd"):
                raise FitError(f"replica inverter {name} has its gate on {gate}")
            found.add(int(match.group(1)))
            code |= (gate == "vdd") << int(match.group(1))
    if not found:
        raise FitError("clair_trim has no replica inverter on an sn<bit>b net")
    return code


# Amplifier equations

def node_capacitances(network, sizes, blocks, code, replica):
    """The capacitances at ap and an at one code, from the kit's values of each size."""
    def total(group):
        return sum(sizes[size] for size in network[group])

    def bit_total(side, bit):
        return total(f"trim_{side}{bit}") + network["bit_wires"][f"{side}{bit}"]

    selected_p = sum(bit_total("p", bit) for bit in range(8) if (code >> bit) & 1)
    unselected_p = sum(bit_total("p", bit) for bit in range(8) if not (code >> bit) & 1)
    selected_n = sum(bit_total("n", bit) for bit in range(8) if (replica >> bit) & 1)
    unselected_n = sum(bit_total("n", bit) for bit in range(8) if not (replica >> bit) & 1)
    wires = network["wires"]
    return {
        "c1p": total("c1p") + selected_p,
        "c1n": total("c1n") + selected_n,
        "cfn": total("cfn"),
        "other_p": total("cfp") + unselected_p + wires["ap"] + blocks["cin_p"] + blocks["cps_p"],
        "other_n": unselected_n + wires["an"] + blocks["cin_n"] + blocks["cps_n"],
        "load": blocks["cload"] + blocks["cout"] + wires["out"],
    }


def response(frequency, caps, blocks, drive_p, drive_n):
    """out for inputs drive_p at inp and drive_n at inn, by nodal analysis at one frequency.

    Unknowns are ap, an, out and vx. The OTA is gm (ap - an) + gmc (ap + an)/2 into its
    output conductance and load. Its follower puts gf out on fb, and the divider from fb to
    vx returns fa = vx + (fb - vx)/N to Rn and its current to vx, which the bias holds
    through its own output admittance. Rp ties ap to vx.
    """
    s = 2j * math.pi * frequency
    gm, gmc, gout = blocks["gm"], blocks["gmc"], blocks["gout"]
    g_p, g_n = blocks["g_p"], blocks["g_n"]
    follower, ratio, g_divider = blocks["follower_gain"], blocks["divider_ratio"], blocks["g_divider"]
    y_ap = s * (caps["c1p"] + caps["other_p"]) + g_p
    y_an = s * (caps["c1n"] + caps["cfn"] + caps["other_n"]) + g_n
    y_out = gout + s * (caps["load"] + caps["cfn"])
    y_vx = blocks["g_vx"] + s * blocks["c_vx"] + g_p + g_divider
    matrix = np.array([
        [y_ap, 0, 0, -g_p],
        [0, y_an, -s * caps["cfn"] - g_n * follower / ratio, -g_n * (1 - 1 / ratio)],
        [gm + gmc / 2, -gm + gmc / 2 + s * caps["cfn"], -y_out, 0],
        [-g_p, 0, -g_divider * follower, y_vx],
    ], dtype=complex)
    drive = np.array([s * caps["c1p"] * drive_p, s * caps["c1n"] * drive_n, 0, 0], dtype=complex)
    return complex(np.linalg.solve(matrix, drive)[2])


def corner_frequency(gain, reference, low, high):
    """Frequency between low and high where |gain| is 3 dB under |gain(reference)|."""
    target = abs(gain(reference)) / math.sqrt(2)
    lower, upper = low, high
    below = abs(gain(lower)) - target
    above = abs(gain(upper)) - target
    if below * above > 0:
        raise FitError(f"no 3 dB point between {low:g} and {high:g} Hz")
    for _ in range(80):
        middle = math.sqrt(lower * upper)
        value = abs(gain(middle)) - target
        if value * below > 0:
            lower, below = middle, value
        else:
            upper = middle
    return math.sqrt(lower * upper)


# Noise and compression

def noise_fit(frequencies, densities, low=0.5, high=1e3):
    """White density and flicker coefficient of density^2 = white^2 + flicker/f over a band.

    A least-squares fit in relative error, so every point of the log-spaced spectrum counts
    the same."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(densities, dtype=float) ** 2
    band = (frequencies >= low) & (frequencies <= high)
    if band.sum() < 4:
        raise FitError("fewer than four noise points in the band")
    basis = np.column_stack((np.ones(band.sum()), 1 / frequencies[band])) / power[band, None]
    solution = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)[0]
    white_power, flicker = solution
    if white_power <= 0 or flicker <= 0:
        raise FitError(f"noise fit gives white {white_power:g} and flicker {flicker:g}")
    return math.sqrt(white_power), float(flicker)


def compression(swing, centre, ideal):
    """out - rest for an ideal output, a tanh of half-width swing about a centre that lies
    centre above rest, scaled to unity slope at rest."""
    return (swing * (np.tanh((ideal - centre) / swing) + math.tanh(centre / swing))
            * math.cosh(centre / swing) ** 2)


def compression_fit(outputs, inputs, rest, feedback_ratio, span=0.3):
    """Half-width and centre of the output's tanh compression from the OTA's DC transfer.

    outputs and inputs are the OTA's out and ap - an along a sweep of its output level, and
    rest is out where the amplifier's DC loop holds it. With a capacitive feedback factor of
    1/feedback_ratio, the closed loop puts out where out + feedback_ratio (vid(out) -
    vid(rest)) equals the ideal output, so the transfer from the ideal output to out is read
    off the sweep directly. The ideal output is scaled by the small-signal slope at rest, so
    the fit carries only the compression, over span either side of rest.
    Returns (swing, centre, slope)."""
    outputs = np.asarray(outputs, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    order = np.argsort(outputs)
    outputs, inputs = outputs[order], inputs[order]
    if outputs.size < 8 or np.any(np.diff(outputs) <= 0):
        raise FitError("OTA transfer is too short or not monotonic in out")
    if not outputs[0] + span <= rest <= outputs[-1] - span:
        raise FitError(f"the sweep does not reach {span:g} V either side of rest {rest:g} V")

    rest_input = float(np.interp(rest, outputs, inputs))
    ideal = (outputs - rest) + feedback_ratio * (inputs - rest_input)
    swing = outputs - rest
    near = np.abs(swing) <= 0.02
    if near.sum() < 3:
        raise FitError("OTA transfer has too few points near rest")
    slope = float(np.polyfit(ideal[near], swing[near], 1)[0])
    scaled = ideal * slope
    inside = np.abs(swing) <= span

    # Coarse grid, then a finer one around its best point
    best = None
    widths, centres = np.geomspace(0.1, 10.0, 121), np.linspace(-1.0, 1.0, 201)
    for _ in range(3):
        for width in widths:
            for centre in centres:
                error = float(np.sum((compression(width, centre, scaled[inside])
                                      - swing[inside]) ** 2))
                if best is None or error < best[0]:
                    best = (error, float(width), float(centre))
        _, width, centre = best
        widths = np.geomspace(width / 1.1, width * 1.1, 21)
        centres = np.linspace(centre - 0.02, centre + 0.02, 21)
    return best[1], best[2], slope


# Model parameters

def block_figures(values, sizes, load):
    """Block figures from the printed values of the blocks deck."""
    def value(name):
        if name not in values:
            raise FitError(f"the block decks printed no {name}")
        return values[name]

    def pair(name):
        return complex(value(f"{name}_re"), value(f"{name}_im"))

    probe = 2 * math.pi * PROBE_HZ
    blocks = {
        "rest": value("rest_v"),
        "gain_1hz": pair("gain_1hz"),
        "gm": pair("gm").real,
        "gmc": pair("gmc"),
        "gout": pair("yout_10hz").real,
        "cout": pair("yout_10khz").imag / (2 * math.pi * OUTPUT_PROBE_HZ),
        "cin_p": pair("yin_p").imag / probe,
        "cin_n": pair("yin_n").imag / probe,
        "g_p": pair("yps_p_low").real,
        "g_n": pair("yps_n_low").real,
        "cps_p": pair("yps_p").imag / probe,
        "cps_n": pair("yps_n").imag / probe,
        "divider_ratio": pair("divider").real,
        "g_divider": pair("ydiv").real,
        "g_vx": pair("yvx_1hz").real,
        "c_vx": pair("yvx").imag / probe,
        "follower_gain": pair("follower").real,
        "cload": load,
    }
    for name in ("gm", "gout", "cout", "cin_p", "cin_n", "g_p", "g_n", "divider_ratio",
                 "follower_gain", "g_divider", "g_vx"):
        if not blocks[name] > 0:
            raise FitError(f"block figure {name} is {blocks[name]:g}, not positive")
    capacitance = {size: pair(f"ycap{index}").imag / probe for index, size in enumerate(sizes)}
    if not all(value > 0 for value in capacitance.values()):
        raise FitError(f"a capacitor measures zero or less: {capacitance}")
    return blocks, capacitance


def model_parameters(network, capacitance, blocks, replica, noise_frequencies, noise_densities,
                     transfer_outputs, transfer_inputs, span):
    """The model's parameters from the block figures, by the amplifier's node equations."""
    def caps(code):
        return node_capacitances(network, capacitance, blocks, code, replica)

    def differential(frequency):
        return response(frequency, caps(MID_CODE), blocks, 0.5, -0.5)

    def common(code):
        return response(CM_FREQUENCY, caps(code), blocks, 1.0, 1.0)

    gain = abs(differential(20.0))
    f_hp = corner_frequency(differential, 20.0, 1e-8, 20.0)
    f_lp = corner_frequency(differential, 20.0, 20.0, 1e7)
    mid = common(MID_CODE)
    low, high = STEP_CODES
    step = (common(high) - common(low)).real / (high - low)

    # Noise at the OTA's input, referred to the amplifier's input by the capacitive divider
    mid_caps = caps(MID_CODE)
    total_n = mid_caps["c1n"] + mid_caps["cfn"] + mid_caps["other_n"]
    referral = total_n / mid_caps["c1n"]
    white, flicker = noise_fit(noise_frequencies, np.asarray(noise_densities) * referral,
                               low=0.5, high=1e4)

    swing, centre, slope = compression_fit(
        transfer_outputs, transfer_inputs, blocks["rest"], total_n / mid_caps["cfn"], span)

    total_p = mid_caps["c1p"] + mid_caps["other_p"]
    return {
        "GAIN": gain, "F_HP": f_hp, "F_LP": f_lp,
        "AP_COUPLING": mid_caps["c1p"] / total_p, "AP_CAPACITANCE": total_p,
        "CM_MID": mid.real, "CM_STEP": step, "CM_QUADRATURE": mid.imag, "F_CM": CM_FREQUENCY,
        "NOISE_WHITE": white, "NOISE_FLICKER": flicker,
        "OUT_REST": blocks["rest"], "SWING": swing, "SWING_CENTRE": centre,
    }, {"loop_gain": abs(blocks["gain_1hz"]) * mid_caps["cfn"] / total_n}


def pseudo_law(voltages, currents, span=0.1, forward_from=0.2, forward_to=math.inf):
    """PSEUDO_LEAK + PSEUDO_SLOPE V + PSEUDO_SCALE (exp(V / PSEUDO_VOLTAGE) - 1), the element's
    current from a DC sweep of its drain about its source.

    The exponential is fitted first to the log of the current between forward_from and
    forward_to on the side where the element conducts exponentially, where it is all there
    is. For an nmos element with a fixed gate that is the negative side, and PSEUDO_SCALE and
    PSEUDO_VOLTAGE come out negative. The slope is then fitted to what is left within span of
    the sweep's own zero crossing, the rest level, and the leak is set so that the law crosses
    zero exactly there."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.size < 2 or currents.shape != voltages.shape:
        raise FitError("the element's sweep is empty or garbled")
    side = 1.0 if abs(currents[np.argmax(voltages)]) >= abs(currents[np.argmin(voltages)]) else -1.0
    forward = (side * voltages >= forward_from) & (side * voltages <= forward_to)
    if forward.sum() < 5:
        raise FitError("the element's sweep has too few forward points")
    if np.any(side * currents[forward] <= 0):
        raise FitError(f"the element does not conduct beyond {side * forward_from:g} V")
    inverse, log_scale = np.polyfit(voltages[forward], np.log(side * currents[forward]), 1)
    if not 1 / 0.2 < side * inverse < 1 / 0.005:
        raise FitError(f"the element's forward slope is {1 / inverse:g} V")
    scale = side * math.exp(log_scale)

    crossings = np.nonzero((currents[:-1] < 0) & (currents[1:] >= 0))[0]
    if crossings.size != 1:
        raise FitError(f"the element's current crosses zero {crossings.size} times, not once")
    index = crossings[0]
    rest = float(voltages[index] - currents[index] * (voltages[index + 1] - voltages[index])
                 / (currents[index + 1] - currents[index]))
    window = np.abs(voltages - rest) <= span
    if window.sum() < 5:
        raise FitError("the element's sweep has too few points about its rest level")
    excess = currents[window] - scale * (np.exp(voltages[window] * inverse) - 1)
    slope = float(np.polyfit(voltages[window], excess, 1)[0])
    conductance = slope + scale * inverse * math.exp(rest * inverse)
    if conductance <= 0:
        raise FitError(f"the element's conductance about rest is {conductance:g} S")
    leak = -slope * rest - scale * (math.exp(rest * inverse) - 1)
    return {"PSEUDO_LEAK": float(leak), "PSEUDO_SLOPE": slope,
            "PSEUDO_SCALE": scale, "PSEUDO_VOLTAGE": float(1 / inverse)}


def parameter_file(parameters):
    """The testbench's include file of localparams."""
    lines = ["// Generated by benches/model_bench.py from this corner's block simulations."]
    for name, value in parameters.items():
        lines.append(f"localparam real {name} = {value:.9e};")
    return "\n".join(lines) + "\n"
