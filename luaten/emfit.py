import collections
import itertools
import pathlib
import re

import numpy as np
import skrf
from scipy.optimize import least_squares

PORT_OHMS = 50.0
GROUND = "ground"
FIGURE_FREQUENCY = 30e9
PASSIVE_LIMIT = 1.001
COUPLING_LIMIT = 0.95
SPREAD = 1e4
SKIN_STARTS = ((0.1, 5e9), (0.1, 20e9), (0.3, 5e9), (0.3, 20e9))
LEAD_STARTS = (0.1, 0.3)

# a winding runs from its first pin through l, r0 and the skin ladder (rskin parallel to lskin) to its second,
# and the lead of em_tap has no ladder
MODELS = {
    "em_coil": {
        "pins": ("p", "n"),
        "parameters": ("l", "r0", "rskin", "lskin", "cw", "cp", "rp", "cn", "rn"),
        "windings": (("p", "n", "l", "r0", "rskin", "lskin"),),
        "across": (("cw", "p", "n"),),
        "ends": (("p", "cp", "rp"), ("n", "cn", "rn")),
        "measured": (("p", "n"),),
    },
    "em_xfmr": {
        "pins": ("p1", "n1", "p2", "n2"),
        "parameters": ("l1", "r01", "rskin1", "lskin1", "l2", "r02", "rskin2", "lskin2", "k", "cwp", "cwn",
                       "cp1", "rp1", "cn1", "rn1", "cp2", "rp2", "cn2", "rn2"),
        "windings": (("p1", "n1", "l1", "r01", "rskin1", "lskin1"), ("p2", "n2", "l2", "r02", "rskin2", "lskin2")),
        "couplings": (("k", "l1", "l2"),),
        "across": (("cwp", "p1", "p2"), ("cwn", "n1", "n2")),
        "ends": (("p1", "cp1", "rp1"), ("n1", "cn1", "rn1"), ("p2", "cp2", "rp2"), ("n2", "cn2", "rn2")),
        "measured": (("p1", "n1"), ("p2", "n2")),
    },
    "em_tap": {
        "pins": ("c", "a", "b"),
        "nodes": ("t",),
        "parameters": ("l0", "r0", "l1", "r01", "rskin1", "lskin1", "l2", "r02", "rskin2", "lskin2", "k", "cab",
                       "cc", "rc", "ct", "rt", "ca", "ra", "cb", "rb"),
        "windings": (("c", "t", "l0", "r0", None, None),
                     ("t", "a", "l1", "r01", "rskin1", "lskin1"), ("t", "b", "l2", "r02", "rskin2", "lskin2")),
        "lead": "l0",
        "couplings": (("k", "l1", "l2"),),
        "across": (("cab", "a", "b"),),
        "ends": (("c", "cc", "rc"), ("t", "ct", "rt"), ("a", "ca", "ra"), ("b", "cb", "rb")),
        "measured": (("c", "a"), ("c", "b")),
    },
}

# nodes are the ports from 0, then the internal nodes of the model, then one junction per winding; ground is -1
Winding = collections.namedtuple("Winding", "p junction n l r0 rskin lskin")
Circuit = collections.namedtuple("Circuit", "ports size windings couplings across ends fitted")


def read_em(path, ports, start=1e9, stop=60e9, points=60):
    """The S-parameters of one EM run, checked for port count, frequency grid, finite values and passivity."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable touchstone file ({error})") from None

    if network.nports != ports:
        raise ValueError(f"{path}: {network.nports} ports where {ports} are expected")
    grid = np.linspace(start, stop, points)
    if network.f.size != points or not np.allclose(network.f, grid, rtol=1e-9, atol=1.0):
        raise ValueError(f"{path}: the frequencies are not {points} points from {start / 1e9:g} to {stop / 1e9:g} GHz")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: a value is not finite")
    if not np.allclose(network.z0, PORT_OHMS):
        raise ValueError(f"{path}: the ports are not {PORT_OHMS:g} ohm")

    largest = np.linalg.svd(network.s, compute_uv=False).max(axis=1)
    if largest.max() > PASSIVE_LIMIT:
        worst = largest.argmax()
        raise ValueError(f"{path}: not passive, the largest singular value of S is {largest[worst]:.4f} "
                         f"at {network.f[worst] / 1e9:g} GHz")
    return network


def circuit(kind, pins):
    """Nodes and surviving elements of a model whose pins land on ports (0-based) or on ground."""
    if kind not in MODELS:
        raise ValueError(f"unknown model {kind}")
    model = MODELS[kind]
    if set(pins) != set(model["pins"]):
        raise ValueError(f"{kind} has the pins {' '.join(model['pins'])}")
    for pin, place in pins.items():
        if place != GROUND and not (isinstance(place, (int, np.integer)) and place >= 0):
            raise ValueError(f"pin {pin} lands on {place!r}, neither a port index nor {GROUND}")
    ports = sorted({place for place in pins.values() if place != GROUND})
    if ports != list(range(len(ports))):
        raise ValueError("the pins must land on every port from 0 up")
    node = {pin: -1 if place == GROUND else place for pin, place in pins.items()}
    inner = model.get("nodes", ())
    node.update({name: len(ports) + index for index, name in enumerate(inner)})

    windings = []
    for index, (p, n, *names) in enumerate(model["windings"]):
        if node[p] == node[n]:
            raise ValueError(f"both ends of the winding {p} {n} land on the same node")
        windings.append(Winding(node[p], len(ports) + len(inner) + index, node[n], *names))
    couplings = [(name, *(next(i for i, winding in enumerate(windings) if winding.l == l) for l in coupled))
                 for name, *coupled in model.get("couplings", ())]

    # a capacitance from a port to ground is parallel to the end branch there, which takes it
    across = [(name, node[a], node[b]) for name, a, b in model["across"]
              if node[a] != node[b] and min(node[a], node[b]) >= 0]

    # two pins on one port share the end branch of the first
    ends, taken = [], set()
    for pin, capacitance, resistance in model["ends"]:
        if node[pin] >= 0 and node[pin] not in taken:
            taken.add(node[pin])
            ends.append((node[pin], capacitance, resistance))

    kept = {name for winding in windings for name in winding[3:]} | {name for name, _, _ in couplings}
    kept |= {name for name, _, _ in across} | {name for _, c, r in ends for name in (c, r)}
    fitted = [name for name in model["parameters"] if name in kept]
    return Circuit(len(ports), len(ports) + len(inner) + len(windings), windings, couplings, across, ends, fitted)


def complete(kind, pins, values):
    """Every parameter of the model, the ones that drop out set to a value that disables them."""
    model = MODELS[kind]
    fitted = circuit(kind, pins).fitted
    capacitances = {name for name, _, _ in model["across"]} | {name for _, name, _ in model["ends"]}
    # a dropped end branch keeps a 1 ohm resistor in series with its open capacitor
    return {name: values[name] if name in fitted else (0.0 if name in capacitances else 1.0)
            for name in model["parameters"]}


def admittance(kind, params, frequency, pins):
    """Port Y-matrix of the model, shaped (frequency, port, port)."""
    layout = circuit(kind, pins)
    omega = 2 * np.pi * np.asarray(frequency, float)
    size = layout.size
    y = np.zeros((omega.size, size, size), complex)

    def stamp(a, b, value):
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i >= 0 and j >= 0:
                y[:, i, j] += sign * value

    # coupled inductors
    inductance = np.diag([params[winding.l] for winding in layout.windings]).astype(float)
    for name, first, second in layout.couplings:
        mutual = params[name] * np.sqrt(inductance[first, first] * inductance[second, second])
        inductance[first, second] = inductance[second, first] = mutual
    incidence = np.zeros((size, len(layout.windings)))
    for index, winding in enumerate(layout.windings):
        if winding.p >= 0:
            incidence[winding.p, index] = 1
        incidence[winding.junction, index] = -1
    y += (incidence @ np.linalg.inv(inductance) @ incidence.T) / (1j * omega)[:, None, None]

    # winding loss
    for winding in layout.windings:
        series = params[winding.r0]
        if winding.rskin is not None:
            rskin, lskin = params[winding.rskin], params[winding.lskin]
            series = series + 1j * omega * lskin * rskin / (rskin + 1j * omega * lskin)
        stamp(winding.junction, winding.n, 1 / series)

    # capacitances
    for name, a, b in layout.across:
        stamp(a, b, 1j * omega * params[name])
    for node, capacitance, resistance in layout.ends:
        c, r = params[capacitance], params[resistance]
        stamp(node, -1, 1j * omega * c / (1 + 1j * omega * r * c))

    # reduce to the ports
    ports = layout.ports
    inner = np.linalg.solve(y[:, ports:, ports:], y[:, ports:, :ports])
    return y[:, :ports, :ports] - y[:, :ports, ports:] @ inner


def coil_admittance(params, frequency, pins):
    return admittance("em_coil", params, frequency, pins)


def xfmr_admittance(params, frequency, pins):
    return admittance("em_xfmr", params, frequency, pins)


def tap_admittance(params, frequency, pins):
    return admittance("em_tap", params, frequency, pins)


def scattering(y, ohms=PORT_OHMS):
    unit = np.eye(y.shape[-1])
    return np.linalg.solve(unit + ohms * y, unit - ohms * y)


def model_network(kind, params, pins, frequency):
    s = scattering(admittance(kind, params, frequency, pins))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_OHMS)


def winding_ends(kind, pins, winding, ports):
    """+1 on the port of the first end of a measured winding, -1 on that of the second, nothing for an end on ground."""
    vector = np.zeros(ports)
    for pin, sign in zip(MODELS[kind]["measured"][winding], (1, -1)):
        if pins[pin] != GROUND:
            vector[pins[pin]] += sign
    return vector


def winding_impedance(network, kind, pins, winding, other=None):
    """Impedance between the ends of a measured winding (0 or 1) with the other ports open, or the mutual one to other.

    The windings of em_tap are measured from c to a and from c to b, so both hold the lead."""
    first = winding_ends(kind, pins, winding, network.nports)
    second = first if other is None else winding_ends(kind, pins, other, network.nports)
    return np.einsum("i,fij,j->f", first, network.z, second)


def winding_curves(network, kind, pins, winding=0):
    """Frequency, inductance and Q of a winding, for plots of EM against fit."""
    z = winding_impedance(network, kind, pins, winding)
    return network.f, z.imag / (2 * np.pi * network.f), z.imag / z.real


def resonance(frequency, reactance):
    """Lowest frequency where the reactance changes sign, or None when that lies above the grid."""
    crossing = np.flatnonzero(np.sign(reactance[1:]) != np.sign(reactance[:-1]))
    if crossing.size == 0:
        return None
    i = crossing[0]
    return float(frequency[i] - reactance[i] * (frequency[i + 1] - frequency[i]) / (reactance[i + 1] - reactance[i]))


def figures(network, kind, pins, at=FIGURE_FREQUENCY):
    """L, Q and self-resonance of every winding (suffix 1, 2 on a transformer) and the coupling k at `at`."""
    suffixes = ("",) if len(MODELS[kind]["measured"]) == 1 else ("1", "2")
    f, w = network.f, 2 * np.pi * at
    result, reactances = {}, []
    for winding, suffix in enumerate(suffixes):
        z = winding_impedance(network, kind, pins, winding)
        reactance = np.interp(at, f, z.imag)
        reactances.append(reactance)
        result[f"l{suffix}"] = float(reactance / w)
        result[f"q{suffix}"] = float(reactance / np.interp(at, f, z.real))
        result[f"resonance{suffix}"] = resonance(f, z.imag)
    if len(suffixes) == 2:
        mutual = winding_impedance(network, kind, pins, 0, other=1)
        result["k"] = float(np.interp(at, f, mutual.imag) / np.sqrt(reactances[0] * reactances[1]))
    return result


def start_values(network, kind, pins, skin_share=0.2, skin_corner=10e9, lead_share=0.1):
    """Deterministic start of the fit: windings from the low-frequency impedance, capacitances from the rise of L.

    skin_share is the part of the low-frequency inductance put in lskin, and rskin is set for the corner skin_corner.
    A lead takes lead_share of the magnitude of the mutual inductance and all of the mutual resistance."""
    model, layout = MODELS[kind], circuit(kind, pins)
    f, omega = network.f, 2 * np.pi * network.f
    totals, resistances, capacitances = [], [], []
    for index in range(len(model["measured"])):
        z = winding_impedance(network, kind, pins, index)
        if z[0].imag <= 0:
            raise ValueError(f"winding {index + 1} is not inductive at {f[0] / 1e9:g} GHz")
        total = z[0].imag / omega[0]
        totals.append(total)
        resistances.append(z[0].real)

        # one resonator: 1/(w^2 L C) at resonance, else from how far L(f) has risen by the top of the grid
        if (found := resonance(f, z.imag)) is not None:
            capacitance = 1 / ((2 * np.pi * found) ** 2 * total)
        else:
            capacitance = (1 - total * omega[-1] / z[-1].imag) / (omega[-1] ** 2 * total)
        capacitances.append(max(capacitance, 1e-15))
    mutual = winding_impedance(network, kind, pins, 0, other=1)[0] if len(totals) == 2 else 0j
    mutual_inductance = mutual.imag / omega[0]

    start, windings = {}, layout.windings

    def split(winding, total, resistance):
        share = 0.0 if winding.rskin is None else skin_share
        start[winding.l], start[winding.r0] = (1 - share) * total, max(resistance, 1e-3)
        if winding.rskin is not None:
            start[winding.lskin], start[winding.rskin] = share * total, 2 * np.pi * skin_corner * share * total

    if lead := model.get("lead"):
        winding = next(winding for winding in windings if winding.l == lead)
        windings = [other for other in windings if other is not winding]
        # the lead is in both windings, so it counts in their mutual term whatever the sense of the coupling
        lead_inductance = lead_share * abs(mutual_inductance)
        split(winding, lead_inductance, abs(mutual.real))
        totals = [total - lead_inductance for total in totals]
        resistances = [resistance - start[winding.r0] for resistance in resistances]
        mutual_inductance -= lead_inductance

    for winding, total, resistance in zip(windings, totals, resistances):
        split(winding, total, resistance)
    for name, _, _ in layout.couplings:
        start[name] = float(np.clip(mutual_inductance / np.sqrt(np.prod(totals)), -0.9, 0.9))

    capacitance = np.sqrt(np.prod(capacitances)) if len(capacitances) == 2 else capacitances[0]
    for name, _, _ in layout.across:
        start[name] = capacitance / 2
    for _, c, r in layout.ends:
        start[c] = capacitance
        start[r] = 0.5 / (2 * np.pi * FIGURE_FREQUENCY * capacitance)
    return start


def fit(network, kind, pins):
    """Least-squares fit of the model's S-parameters to the network over its whole grid.

    Returns every parameter, the names of those fitted and the largest |S_model - S_em|."""
    layout = circuit(kind, pins)
    if network.nports != layout.ports:
        raise ValueError(f"the network has {network.nports} ports and the pins land on {layout.ports}")
    names = layout.fitted
    couplings = {name for name, _, _ in layout.couplings}

    def difference(values):
        return scattering(admittance(kind, values, network.f, pins)) - network.s

    # positive values in log space within a factor SPREAD of the start, couplings within COUPLING_LIMIT, both
    # through tanh so that the solver needs no bounds
    def unpack(start, x):
        return {name: COUPLING_LIMIT * np.tanh(value) if name in couplings
                else start[name] * np.exp(np.log(SPREAD) * np.tanh(value / np.log(SPREAD)))
                for name, value in zip(names, x)}

    # the skin ladders and the lead have local minima, so the fit is started from a few splits and corners and
    # the best is kept
    best = None
    leads = LEAD_STARTS if "lead" in MODELS[kind] else LEAD_STARTS[:1]
    for (share, corner), lead in itertools.product(SKIN_STARTS, leads):
        start = start_values(network, kind, pins, share, corner, lead)

        def residual(x):
            flat = difference(unpack(start, x)).ravel()
            return np.concatenate([flat.real, flat.imag])

        # lm rather than trf, whose threaded SVD of the Jacobian ran up to fifty times slower on a loaded host
        x0 = np.array([np.arctanh(start[name] / COUPLING_LIMIT) if name in couplings else 0.0 for name in names])
        result = least_squares(residual, x0, method="lm", ftol=1e-12, xtol=1e-12, gtol=1e-12)
        if best is None or result.cost < best[0]:
            best = result.cost, unpack(start, result.x)

    fitted = best[1]
    params = {name: float(value) for name, value in complete(kind, pins, fitted).items()}
    return params, names, float(np.abs(difference(fitted)).max())


def write_models(path, structures, header):
    """Write a <name>_windings subcircuit for every structure.

    structures maps a name to its kind, params, digest (geometry) and error (largest fit error), and optionally to
    pins (the subcircuit's pins) and connect (the nodes given to the model's pins, then to sub). Without them the
    subcircuit has the model's own pins. header holds the caller's lines, such as the EM run and the commit."""
    if not structures:
        raise ValueError("no structures to write")
    wiring = {}
    for name, structure in structures.items():
        if not re.fullmatch(r"\w+", name) or not re.fullmatch(r"\S+", str(structure["digest"])):
            raise ValueError(f"structure {name!r}: the name and the digest must be single words")
        own = [*MODELS[structure["kind"]]["pins"], "sub"]
        pins, connect = list(structure.get("pins", own)), list(structure.get("connect", own))
        if not all(re.fullmatch(r"\w+", pin) for pin in pins) or len(set(pins)) != len(pins):
            raise ValueError(f"structure {name}: the pins must be distinct single words")
        if len(connect) != len(own) or not set(connect) <= set(pins):
            raise ValueError(f"structure {name}: connect must give {len(own)} of the pins {' '.join(pins)}")
        wiring[name] = pins, connect

    lines = ["* generated by make em through the fit in luaten/emfit.py, do not edit",
             "* the fit error is the largest |S_model - S_em| over every frequency and port pair from 1 to 60 GHz"]
    lines += [line if line.startswith("*") else f"* {line}" for line in header]
    for name, structure in structures.items():
        lines.append(f"* geometry {name} {structure['digest']}")
        lines.append(f"* fit error {name} {structure['error']:.4g}")
    lines.append(f"* largest fit error {max(structure['error'] for structure in structures.values()):.4g}")

    for name, structure in structures.items():
        kind = structure["kind"]
        pins, connect = wiring[name]
        values = [f"{parameter}={structure['params'][parameter]:.7g}" for parameter in MODELS[kind]["parameters"]]
        lines += ["", f".subckt {name}_windings {' '.join(pins)}", f"xwindings {' '.join(connect)} {kind}"]
        lines += ["+ " + " ".join(values[i:i + 5]) for i in range(0, len(values), 5)]
        lines.append(f".ends {name}_windings")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_digests(path):
    """{name: geometry digest} from a file written by write_models."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    digests = dict(re.findall(r"(?m)^\* geometry (\w+) (\S+)\s*$", text))
    names = re.findall(r"(?mi)^\.subckt (\w+)_windings\s", text)
    if not digests:
        raise ValueError(f"{path}: no geometry digest")
    if missing := sorted(set(names) - set(digests)):
        raise ValueError(f"{path}: no geometry digest for {' '.join(missing)}")
    return digests
