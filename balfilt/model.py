"""Error and noise model of the filter"""

import argparse
import json
import math
import os
import pathlib
import subprocess
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from balfilt import ideal

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

SECTIONS = (1, 2)
GROUND = "0"
INPUT = "input"
VCM = "vcm"
PERIOD = 1.0 / ideal.SAMPLE_RATE
SLOT = PERIOD / 8
BAND = 2e6
GRID_POINTS = 801

# Tone frequencies of the transistor benches
TONES = {"1m": 1021428.6, "4m": 3972222.2, "5m": 4973913.0}

# Switched branches open at the end of their phase and leave kT/C twice a period
OPENINGS = 2

# Block benches of each mode. The response reads no op-amp noise, so check and mc leave
# the noise bench out.
RESPONSE_BENCHES = ("capacitors", "opamp", "phasegen", "branches", "opamp_wake")
MODE_BENCHES = {"report": RESPONSE_BENCHES + ("noise",), "check": RESPONSE_BENCHES,
                "mc": RESPONSE_BENCHES, "nominal": RESPONSE_BENCHES,
                "noise": RESPONSE_BENCHES + ("noise",)}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Section:
    """Capacitors of one E-type section in farads, as drawn (G and I before the hold droop)."""

    a: float
    b: float
    c: float
    d: float
    e: float
    g: float
    i: float


@dataclass(frozen=True)
class Timing:
    """Phase edges in seconds from the slot-0 request edge; VOUT is read at slot 4."""

    sh_fall: float
    en_rise: float
    p1_rise: float
    p1_fall: float
    p2_rise: float
    p2_fall: float
    en_fall: float
    sh_rise: float
    read: float = 4 * SLOT


@dataclass(frozen=True)
class Parameters:
    """Everything the model uses, in SI units."""

    sections: tuple                  # drawn capacitors of each section
    hold: float                      # hold capacitor and its wire
    plates: dict                     # parasitic of each source-side plate ("G1", "C2", ...)
    node_wire: dict                  # wire estimate of each node kind: x, o, plate, o12, vout,
                                     # and where extracted: nodes, each node's own wire; vcm, its
                                     # coupling to VCM; routes, the core's wire on single nodes
    load: float                      # load at VOUT
    vcm_cap: float                   # VCM decoupling and gates
    vcm_conductance: float           # VCM divider
    gm: float                        # op-amp transconductance
    gain: float                      # op-amp DC gain at the output level (V/V)
    input_cap: float                 # op-amp capacitance at INN
    output_cap: float                # op-amp capacitance at OUT, its output load included
    wake: float                      # dead time after EN before the op-amp drives
    feedthrough: dict                # charge slope each switched branch adds, by "G1", "C2", ...
    timing: Timing
    temperature: float               # kelvin
    opamp_noise: float               # integrated closed-loop output noise of one op-amp (V^2) or None


# Branch table
#
# Each branch function gives the ties of its plates in one phase: (plate, node) pairs. A
# plate with no tie floats and keeps its charge. P1 and P2 are the phases, "off" is
# everything else.

def branch_g(section, phase):
    """G: reset to VCM in P1, reads the section input into X1 in P2."""
    source = "hold" if section == 1 else "o12"
    if phase == "P1":
        return [(f"g{section}l", VCM), (f"g{section}r", VCM)]
    if phase == "P2":
        return [(f"g{section}l", source), (f"g{section}r", f"x{section}1")]
    return []


def branch_c(section, phase):
    """C: reset to VCM in P1, reads O2 into X1 in P2."""
    if phase == "P1":
        return [(f"c{section}l", VCM), (f"c{section}r", VCM)]
    if phase == "P2":
        return [(f"c{section}l", f"o{section}2"), (f"c{section}r", f"x{section}1")]
    return []


def branch_a(section, phase):
    """A: samples O1 against VSS in P2, delivers against VDD into X2 in P1."""
    if phase == "P1":
        return [(f"a{section}l", GROUND), (f"a{section}r", f"x{section}2")]
    if phase == "P2":
        return [(f"a{section}l", f"o{section}1"), (f"a{section}r", GROUND)]
    return []


BRANCHES = (branch_g, branch_c, branch_a)


def capacitors(parameters):
    """(name, node, node, farads) of every capacitor of the model."""
    wire = parameters.node_wire
    caps = [("hold", "hold", GROUND, parameters.hold),
            ("VCM", VCM, GROUND, parameters.vcm_cap),
            ("load", "o22", GROUND, parameters.load + wire["vout"]),
            ("wire o12", "o12", GROUND, wire["o12"])]
    for section, s in zip(SECTIONS, parameters.sections):
        x1, o1, x2, o2 = (f"x{section}1", f"o{section}1", f"x{section}2", f"o{section}2")
        source = "hold" if section == 1 else "o12"
        caps += [
            (f"D{section}", x1, o1, s.d),
            (f"B{section}", x2, o2, s.b),
            (f"E{section}", x1, o2, s.e),
            (f"I{section}", x2, source, s.i),
            (f"G{section}", f"g{section}l", f"g{section}r", s.g),
            (f"C{section}", f"c{section}l", f"c{section}r", s.c),
            (f"A{section}", f"a{section}l", f"a{section}r", s.a),
        ]
        routes, nodes = wire.get("routes", {}), wire.get("nodes", {})
        for node in (x1, x2):
            own = nodes.get(node, wire["x"])
            caps.append((f"in {node}", node, GROUND, parameters.input_cap + own + routes.get(node, 0.0)))
        for node in (o1, o2):
            own = nodes.get(node, wire["o"])
            caps.append((f"out {node}", node, GROUND, parameters.output_cap + own + routes.get(node, 0.0)))

        # The source-side plates of G and C carry their switches' junctions, and give that
        # charge to VCM at each reset.
        for plate in ("g", "c"):
            caps.append((f"plate {plate}{section}l", f"{plate}{section}l", GROUND,
                         parameters.plates[f"{plate.upper()}{section}"]))
        for plate in ("gr", "cr", "al", "ar"):
            node = f"{plate[0]}{section}{plate[1]}"
            caps.append((f"wire {node}", node, GROUND, nodes.get(node, wire["plate"])))
    for node, farads in wire.get("vcm", {}).items():
        if farads > 0:
            caps.append((f"vcm {node}", node, VCM, farads))
    return caps


OPAMPS = tuple((f"x{s}{k}", f"o{s}{k}") for s in SECTIONS for k in (1, 2))


def events(timing, wake):
    """Segments of one period from the fall of SH: (start, end, phase, tracking, opamps on)."""
    start = timing.sh_fall
    edges = sorted({timing.sh_fall, timing.en_rise + wake, timing.p1_rise, timing.p1_fall,
                    timing.p2_rise, timing.read, timing.p2_fall, timing.en_fall,
                    timing.sh_rise, start + PERIOD})
    if not (timing.sh_fall < timing.p1_rise < timing.p1_fall < timing.p2_rise
            < timing.read < timing.p2_fall < timing.sh_rise < start + PERIOD):
        raise ModelError(f"phase edges out of order: {timing}")
    segments = []
    for begin, end in zip(edges[:-1], edges[1:]):
        middle = 0.5 * (begin + end)
        if timing.p1_rise <= middle < timing.p1_fall:
            phase = "P1"
        elif timing.p2_rise <= middle < timing.p2_fall:
            phase = "P2"
        else:
            phase = "off"
        tracking = middle >= timing.sh_rise
        active = timing.en_rise + wake <= middle < timing.en_fall
        segments.append((begin, end, phase, tracking, active))
    return segments


class Network:
    """Linear switched-capacitor network, stepped one segment at a time.

    The state is every node voltage, as a small signal about the operating point (VSS,
    VDD and the ideal VCM at 0), then the input sample that the hold node tracks, then one
    entry for each injected charge. Every step is a linear
    map on that vector, so one period is a matrix.
    """

    def __init__(self, parameters, injections=()):
        self.parameters = parameters
        self.caps = capacitors(parameters)
        names = sorted({node for _, p, q, _ in self.caps for node in (p, q)} - {GROUND})
        self.nodes = names
        self.index = {name: k for k, name in enumerate(names)}
        self.injections = list(injections)
        size = len(names)
        self.size = size
        self.width = size + 1 + len(self.injections)

        # nodal capacitance matrix
        matrix = np.zeros((size, size))
        for _, p, q, value in self.caps:
            for a, b in ((p, q), (q, p)):
                if a != GROUND:
                    matrix[self.index[a], self.index[a]] += value
                    if b != GROUND:
                        matrix[self.index[a], self.index[b]] -= value
        self.cmatrix = matrix

    def groups(self, phase, tracking):
        """Node groups joined by closed switches, and the value each forced group takes."""
        parent = {name: name for name in self.nodes + [GROUND, INPUT]}

        def find(name):
            while parent[name] != name:
                parent[name] = parent[parent[name]]
                name = parent[name]
            return name

        def join(a, b):
            parent[find(a)] = find(b)

        for branch in BRANCHES:
            for section in SECTIONS:
                for plate, node in branch(section, phase):
                    join(plate, node)
        if tracking:
            join("hold", INPUT)
        roots = {}
        for name in self.nodes:
            roots.setdefault(find(name), []).append(name)
        forced = {find(GROUND): GROUND, find(INPUT): INPUT}
        return [(members, forced.get(root)) for root, members in roots.items()]

    def step(self, phase, tracking, active, duration, charges=None):
        """Map of one segment: switch at its start with charge kept, then the op-amps act."""
        p = self.parameters
        groups = self.groups(phase, tracking)
        size, width = self.size, self.width
        incidence = np.zeros((size, len(groups)))
        for k, (members, _) in enumerate(groups):
            for name in members:
                incidence[self.index[name], k] = 1.0
        free = [k for k, (_, forced) in enumerate(groups) if forced is None]
        fixed = {k: forced for k, (_, forced) in enumerate(groups) if forced is not None}

        # group voltage of each fixed group, as a row on the state
        fixed_rows = np.zeros((len(groups), width))
        for k, forced in fixed.items():
            if forced == INPUT:
                fixed_rows[k, size] = 1.0

        # keep each free group's charge, plus what is injected at this edge
        held = np.zeros((size, width))
        held[:, :size] = self.cmatrix
        if charges is not None:
            held += charges
        inc_free = incidence[:, free]
        left = inc_free.T @ self.cmatrix @ inc_free
        right = inc_free.T @ (held - self.cmatrix @ incidence @ fixed_rows)
        group_rows = fixed_rows.copy()
        group_rows[free] = np.linalg.solve(left, right)

        # op-amps drive their output groups, i = -gm (vx - vcm) - gm vo / gain, and the
        # divider holds VCM
        group_of = {name: k for k, (members, _) in enumerate(groups) for name in members}
        conductance = np.zeros((len(groups), len(groups)))
        conductance[group_of[VCM], group_of[VCM]] += p.vcm_conductance
        if active:
            for x, o in OPAMPS:
                conductance[group_of[o], group_of[x]] += p.gm
                conductance[group_of[o], group_of[VCM]] -= p.gm
                conductance[group_of[o], group_of[o]] += p.gm / p.gain

        # C dw/dt = -G w over the segment, the forced groups held
        evolved = group_rows.copy()
        if duration > 0 and np.any(conductance):
            known = list(fixed)
            count = len(free)
            system = np.zeros((len(groups), len(groups)))
            system[:count] = -np.linalg.solve(left, conductance[np.ix_(free, free + known)])
            flow = expm(system * duration)
            evolved[free] = flow[:count, :count] @ group_rows[free]
            if known:
                evolved[free] += flow[:count, count:] @ group_rows[known]

        # back to node voltages, keeping the input and injection entries
        mapping = np.eye(width)
        mapping[:size] = incidence @ evolved
        return mapping


def feedthrough_charges(network):
    """Charge that each switched branch leaves at the end of P2, as rows on the state."""
    p = network.parameters
    rows = np.zeros((network.size, network.width))
    for section in SECTIONS:
        source = "hold" if section == 1 else "o12"
        # The bench saw the virtual ground deliver that much more charge, so the inverting
        # branches leave it on the virtual ground and A takes it off its plate.
        pairs = ((f"G{section}", f"x{section}1", source, 1.0),
                 (f"C{section}", f"x{section}1", f"o{section}2", 1.0),
                 (f"A{section}", f"a{section}r", f"o{section}1", -1.0))
        for name, node, reader, sign in pairs:
            rows[network.index[node], network.index[reader]] += sign * p.feedthrough.get(name, 0.0)
    return rows


def noise_injections(parameters):
    """Sampled noise sources: (name, node, edge, charge variance a period in C^2)."""
    energy = BOLTZMANN * parameters.temperature
    sources = []
    for section, s in zip(SECTIONS, parameters.sections):
        sources.append((f"kT/C, G{section}", f"x{section}1", "P2", OPENINGS * energy * s.g))
        sources.append((f"kT/C, C{section}", f"x{section}1", "P2", OPENINGS * energy * s.c))
        sources.append((f"kT/C, A{section}", f"a{section}r", "P2", OPENINGS * energy * s.a))
    sources.append(("kT/C, hold", "hold", "SH", energy * parameters.hold))

    # Each op-amp's closed-loop noise is sampled once a period, at the end of P2, and held
    # as a charge on its feedback capacitor.
    if parameters.opamp_noise is None:
        raise ModelError("no op-amp noise: the noise bench was not run")
    for section, s in zip(SECTIONS, parameters.sections):
        sources.append((f"op-amp {section}1", f"x{section}1", "P2", parameters.opamp_noise * s.d**2))
        sources.append((f"op-amp {section}2", f"x{section}2", "P2", parameters.opamp_noise * s.b**2))
    return sources


def period_maps(parameters, injections=()):
    """The network, the map of one period from the fall of SH, and the map up to the read instant."""
    network = Network(parameters, [(node, edge) for _, node, edge, _ in injections])
    size, width = network.size, network.width
    segments = events(parameters.timing, parameters.wake)
    total = np.eye(width)
    read = None
    previous = segments[-1][2]
    for begin, end, phase, tracking, active in segments:
        p2_ends = previous == "P2" and phase != "P2"
        edge_now = "P2" if p2_ends else "SH" if begin == segments[0][0] else None
        charges = feedthrough_charges(network) if p2_ends else np.zeros((size, width))
        for k, (node, edge) in enumerate(network.injections):
            if edge == edge_now:
                charges[network.index[node], size + 1 + k] += 1.0
        total = network.step(phase, tracking, active, end - begin, charges) @ total
        if read is None and abs(end - parameters.timing.read) < 1e-15:
            read = total.copy()
        previous = phase
    if read is None:
        raise ModelError("no segment ends at the read instant")
    return network, total, read


def transfers(parameters, frequency, injections=(), node="o22"):
    """A node at the read instant over the input sample at each frequency, and over each
    injected charge; the node is VOUT unless given."""
    network, total, read_map = period_maps(parameters, injections)
    read = read_map[network.index[node]]
    size = network.size
    state = total[:size, :size]
    from_input = total[:size, size]
    inject = total[:size, size + 1:]
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    result = np.zeros(frequency.shape, dtype=complex)
    injected = np.zeros(frequency.shape + (inject.shape[1],), dtype=complex)
    for k, f in enumerate(frequency):
        z = np.exp(2j * np.pi * f * PERIOD)
        solve = np.linalg.solve(z * np.eye(size) - state, np.column_stack([z * from_input, inject]))
        result[k] = read[:size] @ solve[:, 0]
        injected[k] = read[:size] @ solve[:, 1:] + read[size + 1:]
    return result, injected


def response_db(parameters, frequency):
    """Gain relative to DC in dB at each frequency."""
    gains, _ = transfers(parameters, np.concatenate([[0.0], np.atleast_1d(frequency)]))
    return 20.0 * np.log10(np.abs(gains[1:]) / abs(gains[0]))


# Ideal parameters

def table_sections():
    """Capacitors of each section from the coefficients of H(z), with A = B = D = 1 pF.

    A section's numerator I(1 - z^-1)^2 + G z^-1 is k(1 + z^-1)^2 when I = |k| and G = 4I,
    and its denominator (1 - z^-1)^2 + E z^-1 (1 - z^-1) + C z^-1 is 1 + b1 z^-1 + b2 z^-2
    when E = 1 - b2 and C = b1 + 2 - E.
    """
    unit = 1.0e-12
    sections = []
    for numerator, (_, b1, b2) in ideal.sections():
        i = abs(numerator[0])
        e = 1.0 - b2
        sections.append(Section(a=unit, b=unit, c=(b1 + 2.0 - e) * unit, d=unit, e=e * unit,
                                g=4.0 * i * unit, i=i * unit))
    return tuple(sections)


TABLE = table_sections()

NOMINAL_TIMING = Timing(sh_fall=0.3e-9, en_rise=0.8e-9, p1_rise=1.0e-9, p1_fall=2 * SLOT - 0.5e-9,
                        p2_rise=2 * SLOT + 0.5e-9, p2_fall=4 * SLOT + 0.5e-9,
                        en_fall=4 * SLOT + 1.0e-9, sh_rise=4 * SLOT + 1.5e-9)


def ideal_parameters():
    """Table capacitors, an op-amp of huge gain and speed, an ideal VCM, no parasitics that matter."""
    return Parameters(
        sections=TABLE, hold=1.0, plates={"G1": 1e-15, "C1": 1e-15, "G2": 1e-15, "C2": 1e-15},
        node_wire={"x": 1e-15, "o": 1e-15, "plate": 1e-15, "o12": 1e-15, "vout": 1e-15},
        load=0.0, vcm_cap=1.0, vcm_conductance=1.0, gm=10.0, gain=1e9, input_cap=0.0,
        output_cap=0.0, wake=0.0, feedthrough={}, timing=NOMINAL_TIMING, temperature=300.0,
        opamp_noise=0.0)


# Parameters from the block benches

def wake_bench_residual(parameters, delay):
    """Residual of the wake bench's loop (feedback factor 0.5, 2 pF) a time after it starts to drive.

    The op-amp model in that loop, with its input and output capacitance, sets the decay.
    The bench's cmim sizes give 1 pF each side and 2 pF of load.
    """
    feedback, source, load = 1.0e-12, 1.0e-12, 2.0e-12
    p = parameters
    cap = np.array([[feedback + source + p.input_cap, -feedback],
                    [-feedback, feedback + load + p.output_cap]])
    conductance = np.array([[0.0, 0.0], [p.gm, p.gm / p.gain]])
    # One mode is the charge kept at INN, so the loop settles at the other
    rate = min(np.linalg.eigvals(-np.linalg.solve(cap, conductance)).real)
    return math.exp(rate * max(delay, 0.0))


SETTLED_POINTS = 4


def fit_wake(parameters, curve):
    """Transconductance and dead time that lay the model's wake over the bench's settling curve.

    The decay of the curve gives the op-amp's speed in the bench's loop, and its level the
    dead time after EN. Only points well above the curve's floor are fitted, because the
    floor is the static error of the bench's loop and not settling.
    """
    times = np.array(curve["time_ns"]) * 1e-9
    errors = np.array(curve["error_mv"])
    # The floor is the settled level of the last points. An error that passes through zero on
    # its way there has a minimum far below it, which would let the flat tail into the fit.
    floor = float(np.median(errors[-SETTLED_POINTS:]))
    decaying = (errors > 10 * floor) & (errors < 0.5 * curve["step_mv"])
    if decaying.sum() < 2:
        raise ModelError("wake curve has fewer than 2 points on its decay")
    slope, _ = np.polyfit(times[decaying], np.log(errors[decaying]), 1)
    rate = -slope
    if not rate > 0:
        raise ModelError("wake curve does not decay")

    # transconductance that gives the bench loop this decay rate, by bisection
    low, high = 1e-5, 1.0
    for _ in range(100):
        middle = math.sqrt(low * high)
        trial = -math.log(wake_bench_residual(replace(parameters, gm=middle), 1e-9)) * 1e9
        low, high = (middle, high) if trial < rate else (low, middle)
    gm = math.sqrt(low * high)
    starts = times[decaying] - np.log(curve["step_mv"] / errors[decaying]) / rate
    return gm, max(float(np.mean(starts)), 0.0)


def parameters_from(figures, temperature_celsius):
    """Parameters of the model from the block benches' figures (see balfilt.blocks)."""
    try:
        caps = figures["capacitors_f"]
        slopes = figures["branch_slopes_f"]
        op = figures["opamp"]
        wires = figures["wires_f"]
        edges = figures["edges_ns"]
        sections = tuple(Section(a=caps[f"A{s}"], b=caps[f"B{s}"], c=caps[f"C{s}"], d=caps[f"D{s}"],
                                 e=caps[f"E{s}"], g=caps[f"G{s}"], i=caps[f"I{s}"]) for s in SECTIONS)
        feedthrough = {f"{kind}{s}": slopes[f"{kind}{s}"] - caps[f"{kind}{s}"]
                       for kind in "GCA" for s in SECTIONS}
        plates = {f"{kind}{s}": slopes[f"plate {kind}{s}"] for kind in "GC" for s in SECTIONS}
        timing = Timing(**{edge: edges[edge] * 1e-9 + offset * SLOT for edge, offset in
                           (("sh_fall", 0), ("en_rise", 0), ("p1_rise", 0), ("p1_fall", 2),
                            ("p2_rise", 2), ("p2_fall", 4), ("en_fall", 4), ("sh_rise", 4))})
        input_cap = op["cin_ff"] * 1e-15
        parameters = Parameters(
            sections=sections,
            hold=figures["hold_f"],
            plates=plates,
            node_wire={"x": wires["X1"], "o": wires["O1"], "plate": wires["gr"],
                       "o12": figures["top_wires_f"]["o12"], "vout": figures["top_wires_f"]["VOUT"],
                       "routes": figures.get("route_wires_f", {}),
                       "nodes": figures.get("node_wires_f", {}), "vcm": figures.get("vcm_couplings_f", {})},
            load=figures["load_f"],
            vcm_cap=op["vcm_pf"] * 1e-12 + 3 * input_cap,
            vcm_conductance=op["vcm_us"] * 1e-6,
            gm=op["gm_ms"] * 1e-3,
            gain=10 ** (op["gain_min_db"] / 20),
            input_cap=input_cap,
            output_cap=op["cout_ff"] * 1e-15,
            wake=0.0,
            feedthrough=feedthrough,
            timing=timing,
            temperature=temperature_celsius + ZERO_CELSIUS,
            opamp_noise=figures.get("opamp_noise_v2"),
        )
    except (KeyError, TypeError) as error:
        raise ModelError(f"block figures lack {error}") from None
    if any(value <= 0 for value in list(caps.values()) + list(plates.values())):
        raise ModelError("a capacitor or plate parasitic is not positive")
    gm, wake = fit_wake(parameters, figures["wake_curve"])
    return replace(parameters, gm=gm, wake=wake), op["gm_ms"] * 1e-3


def listing(parameters):
    """Every parameter as (name, value, unit, bench)."""
    p = parameters
    rows = []
    for section, s in zip(SECTIONS, p.sections):
        for kind in "ABCDEGI":
            rows.append((f"{kind}{section}_ff", getattr(s, kind.lower()) * 1e15, "fF", "capacitors"))
    rows.append(("hold_ff", p.hold * 1e15, "fF", "capacitors"))
    for name, value in sorted(p.feedthrough.items()):
        rows.append((f"feedthrough_{name}_ff", value * 1e15, "fF", "branches"))
    for name, value in sorted(p.plates.items()):
        rows.append((f"plate_{name}_ff", value * 1e15, "fF", "branches"))
    rows += [
        ("load_ff", p.load * 1e15, "fF", "capacitors"),
        ("vcm_pf", p.vcm_cap * 1e12, "pF", "opamp_ac"),
        ("vcm_kohm", 1e-3 / p.vcm_conductance, "kohm", "opamp_ac"),
        ("opamp_gm_ms", p.gm * 1e3, "mS", "opamp_wake"),
        ("opamp_gain_db", 20 * math.log10(p.gain), "dB", "opamp_gain"),
        ("opamp_cin_ff", p.input_cap * 1e15, "fF", "opamp_ac"),
        ("opamp_cout_ff", p.output_cap * 1e15, "fF", "opamp_ac"),
        ("wake_dead_ns", p.wake * 1e9, "ns", "opamp_wake"),
    ]
    if p.opamp_noise is not None:
        rows.append(("opamp_noise_uvrms", math.sqrt(p.opamp_noise) * 1e6, "uV", "noise"))
    for edge in ("sh_fall", "en_rise", "p1_rise", "p1_fall", "p2_rise", "p2_fall", "en_fall", "sh_rise"):
        rows.append((f"{edge}_ns", getattr(p.timing, edge) * 1e9, "ns", "phasegen"))
    return rows


# Terms of the error budget

def with_terms(parameters, terms):
    """The parameters with only the given error terms left in; the rest made ideal.

    The capacitors stay as drawn, hold droop and wires included, in every case.
    """
    p = parameters
    result = replace(p, gm=10.0, wake=0.0, gain=1e9, feedthrough={}, vcm_cap=1.0)
    if "finite_gain" in terms:
        result = replace(result, gain=p.gain)
    if "settling" in terms:
        result = replace(result, gm=p.gm, wake=p.wake)
    if "feedthrough" in terms:
        result = replace(result, feedthrough=p.feedthrough)
    if "vcm_charge" in terms:
        result = replace(result, vcm_cap=p.vcm_cap)
    return result


def draw_mismatch(parameters, instances, seed):
    """Capacitors with each cmim instance drawn on its own from the kit's matching figure."""
    from balfilt.blocks import CMIM_MATCHING

    generator = np.random.default_rng(seed)
    drawn = {}
    for name in sorted(instances):
        members = instances[name]
        sigma = np.array([CMIM_MATCHING / math.sqrt(area) for _, area in members])
        values = np.array([value for value, _ in members])
        drawn[name] = float(np.sum(values * (1.0 + sigma * generator.standard_normal(len(members)))))
    sections = tuple(replace(s, **{kind.lower(): drawn[f"{kind}{section}"] for kind in "ABCDEGI"})
                     for section, s in zip(SECTIONS, parameters.sections))
    return replace(parameters, sections=sections)


def figures(parameters):
    """Gain error at 1 MHz against H(z), and the attenuation at 4 and 5 MHz (dB)."""
    frequency = np.array([TONES["1m"], TONES["4m"], TONES["5m"]])
    model = response_db(parameters, frequency)
    target = ideal.magnitude_db(frequency) - ideal.dc_gain_db()
    return {"gain_1m_error_db": float(model[0] - target[0]),
            "atten_4m_db": float(-model[1]), "atten_5m_db": float(-model[2])}


BUDGET_TERMS = ("finite_gain", "settling", "feedthrough", "vcm_charge")
MISMATCH_DRAWS = 20


def budget(parameters, instances):
    """Change of the 1 MHz gain error and the 4 MHz attenuation from each term alone.

    The mismatch entry is the standard deviation over MISMATCH_DRAWS fixed seeds.
    """
    names = {"gain_1m_db": "gain_1m_error_db", "atten_4m_db": "atten_4m_db"}
    base = figures(with_terms(parameters, ()))
    result = {key: {} for key in names}
    for term in BUDGET_TERMS:
        alone = figures(with_terms(parameters, (term,)))
        for key, name in names.items():
            result[key][term] = alone[name] - base[name]
    draws = [figures(draw_mismatch(with_terms(parameters, ()), instances, seed))
             for seed in range(1, MISMATCH_DRAWS + 1)]
    whole = figures(parameters)
    for key, name in names.items():
        result[key]["mismatch"] = float(np.std([draw[name] for draw in draws]))
        result[key]["total"] = whole[name] - base[name]
    return result, base


# Noise

def noise_budget(parameters, band=BAND):
    """Output noise in 0 to band of each sampled source (uV rms), and their total."""
    sources = noise_injections(parameters)
    grid = np.linspace(0.0, band, GRID_POINTS)
    _, injected = transfers(parameters, grid, sources)
    rows = []
    for k, (name, _, _, variance) in enumerate(sources):
        # one-sided density of a white sequence, variance s^2 a sample: 2 s^2 / fs
        power = np.abs(injected[:, k]) ** 2
        total = 2.0 * variance * PERIOD * float(np.trapezoid(power, grid))
        rows.append((name, math.sqrt(total) * 1e6))
    ktc = math.sqrt(sum(value**2 for name, value in rows if name.startswith("kT/C")))
    opamp = math.sqrt(sum(value**2 for name, value in rows if name.startswith("op-amp")))
    return rows, ktc, opamp, math.hypot(ktc, opamp)


# Running the block benches

def corner_temperature(corner):
    """Temperature (C) of a sign-off corner, from the configuration's locked corners."""
    import tomllib

    from balfilt.blocks import ROOT

    limits = tomllib.loads((ROOT / "signoff" / "balfilt.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry.get("name") == corner:
            return float(entry["temp"])
    raise ModelError(f"no corner {corner} in signoff/balfilt.limits.toml")


def block_figures(corner, benches=MODE_BENCHES["report"]):
    """Figures of the block benches at a corner: run here under signoff, else through signoff sim.

    Under signoff only the given benches run. From the shell, model_blocks runs them all.
    """
    from balfilt import blocks

    given = blocks.from_signoff()
    if given is not None:
        header, netlist, folder = given
        return blocks.measure(pathlib.Path(folder) / "blocks", header, netlist, benches), float(
            os.environ["SIGNOFF_TEMP"])

    out = blocks.ROOT / "build" / "model" / corner
    command = ["signoff", "sim", str(blocks.ROOT / "benches" / "records.toml"), "model_blocks",
               "--corner", corner, "--out", str(out)]
    report(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=blocks.ROOT, capture_output=True, text=True)
    path = out / "spec" / "model_blocks" / corner / "blocks.json"
    if done.returncode != 0 or not path.exists():
        raise ModelError(f"block benches failed at {corner}: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_figures(path), corner_temperature(corner)


def read_figures(path):
    """Block figures written by balfilt.blocks."""
    try:
        figures = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not block figures: {error}") from None
    if not isinstance(figures, dict):
        raise ModelError(f"{path}: not block figures")
    return figures


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def load(corner, blocks_file=None, benches=MODE_BENCHES["report"]):
    """Parameters, the cmim instances and the raw figures at a corner."""
    if blocks_file is not None:
        figures = read_figures(blocks_file)
        temperature = corner_temperature(corner)
    else:
        figures, temperature = block_figures(corner, benches)
    parameters, ac_gm = parameters_from(figures, temperature)
    instances = {name: [tuple(member) for member in members]
                 for name, members in figures.get("instances", {}).items()}
    if not instances:
        raise ModelError("block figures lack the cmim instances")
    return parameters, instances, figures, ac_gm


def print_parameters(parameters, ac_gm):
    for name, value, unit, bench in listing(parameters):
        print(f"parameter {name} = {value:.6g} {unit} ({bench})")
    print(f"parameter opamp_gm_small_signal_ms = {ac_gm * 1e3:.6g} mS (opamp_ac, not used)")


def summary(parameters, instances, frequency):
    """Everything the model reports at one corner, JSON-ready."""
    grid = np.linspace(0.05e6, 7.0e6, 140)
    model = response_db(parameters, grid)
    target = ideal.magnitude_db(grid) - ideal.dc_gain_db()
    terms, base = budget(parameters, instances)
    rows, ktc, opamp, total = noise_budget(parameters)
    at = float(response_db(parameters, [frequency])[0])
    return {
        "frequency_hz": frequency,
        "gain_db": at,
        "ideal_db": float(ideal.magnitude_db(frequency) - ideal.dc_gain_db()),
        "response": {"frequency_hz": grid.tolist(), "model_db": model.tolist(),
                     "ideal_db": target.tolist()},
        "figures": figures(parameters),
        "drawn": base,
        "budget": terms,
        "noise": {"sources": [{"name": name, "uvrms": value} for name, value in rows],
                  "ktc_uvrms": ktc, "opamp_uvrms": opamp, "out_uvrms": total, "band_hz": BAND},
    }


DESCRIPTION = """\
Error and noise model of the filter at one corner. The parameters come from
the block benches (capacitors, switched branches, op-amp, VCM, phase
generator, wake and .noise), run at that corner: through signoff sim from the
shell, or directly when signoff runs this as a command bench.

Modes:
  report  (default) gain at --fin, error against H(z), noise, error budget
  check   the model against the transistor 4 MHz record (tone_4m): agreement_db
  mc      4 MHz attenuation with the capacitors drawn from SIGNOFF_SEED: atten_4m_db
  nominal 4 MHz attenuation with the capacitors as drawn, never from a seed: atten_4m_db
  noise   output noise in 2 MHz: ktc_uvrms, opamp_uvrms, out_uvrms
"""

ESTIMATE_LINE = ("noise is an estimate from .noise of one op-amp in closed loop plus kT/C through "
                 "the charge model, not a periodic noise analysis")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m balfilt.model", description=DESCRIPTION,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    top.add_argument("mode", nargs="?", default="report", choices=("report", "check", "mc", "nominal", "noise"))
    top.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                     help="sign-off corner (default $SIGNOFF_CORNER)")
    top.add_argument("--fin", type=float, default=TONES["4m"], help="input frequency in Hz")
    top.add_argument("--json", help="also write the report to this file")
    top.add_argument("--blocks", help="block figures written by balfilt.blocks, in place of a run")
    top.add_argument("--seed", type=int, help="draw the capacitors from this seed")
    return top


def seed_from(option):
    if option is not None:
        return option
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text:
        return None
    try:
        return int(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_SEED is not a whole number: {text!r}") from None


def run_report(arguments, parameters, instances, figures_in, ac_gm):
    print_parameters(parameters, ac_gm)
    result = summary(parameters, instances, arguments.fin)
    print(f"gain_db = {result['gain_db']:.5g}")
    print(f"ideal_db = {result['ideal_db']:.5g}")
    print(f"error_db = {result['gain_db'] - result['ideal_db']:.5g}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.5g}")
    noise = result["noise"]
    for source in noise["sources"]:
        print(f"noise {source['name']}: {source['uvrms']:.4g} uV")
    print(ESTIMATE_LINE)
    print(f"out_uvrms = {noise['out_uvrms']:.5g}")
    for key, terms in result["budget"].items():
        shares = ", ".join(f"{term} {value:+.4f}" for term, value in terms.items())
        print(f"budget {key} (dB): {shares}")
    if arguments.json:
        result["corner"] = arguments.corner
        result["generated_by"] = "python3 -m balfilt.model"
        result["parameters"] = [{"name": name, "value": value, "unit": unit, "bench": bench}
                                for name, value, unit, bench in listing(parameters)]
        result["wake"] = figures_in["wake_curve"]
        path = pathlib.Path(arguments.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
        report(f"wrote {path}")


def run_check(parameters):
    from balfilt import blocks

    given = blocks.from_signoff()
    if given is None:
        raise ModelError("check runs under signoff, which gives it the corner's netlist")
    header, netlist, folder = given
    model_db = -float(response_db(parameters, [TONES["4m"]])[0])
    output = blocks.transistor_record("tone_4m", pathlib.Path(folder) / "record", header, netlist)
    transistor_db = blocks.figure(output, "atten_db", "tone_4m")
    print(f"model_atten_4m_db = {model_db:.5g}")
    print(f"transistor_atten_4m_db = {transistor_db:.5g}")
    print(f"agreement_db = {abs(model_db - transistor_db):.5g}")


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if not arguments.corner:
            raise ModelError("no corner: give --corner or set SIGNOFF_CORNER")
        seed = seed_from(arguments.seed)

        # Refuse mc without a seed, because it would print the nominal attenuation as a sample.
        if arguments.mode == "mc" and seed is None:
            raise ModelError("mc needs a seed: set SIGNOFF_SEED or give --seed")
        parameters, instances, figures_in, ac_gm = load(arguments.corner, arguments.blocks,
                                                        MODE_BENCHES[arguments.mode])
        if seed is not None and arguments.mode == "nominal":
            report(f"seed {seed} not used: nominal keeps the capacitors as drawn")
        elif seed is not None:
            report(f"capacitors drawn from seed {seed}")
            parameters = draw_mismatch(parameters, instances, seed)
        report(f"corner {arguments.corner}, {parameters.temperature - ZERO_CELSIUS:g} C")
        if arguments.mode == "report":
            run_report(arguments, parameters, instances, figures_in, ac_gm)
        elif arguments.mode == "check":
            print_parameters(parameters, ac_gm)
            run_check(parameters)
        elif arguments.mode in ("mc", "nominal"):
            print_parameters(parameters, ac_gm)
            print(f"atten_4m_db = {figures(parameters)['atten_4m_db']:.5g}")
        else:
            rows, ktc, opamp, total = noise_budget(parameters)
            for name, value in rows:
                print(f"noise {name}: {value:.4g} uV")
            print(ESTIMATE_LINE)
            print(f"ktc_uvrms = {ktc:.5g}")
            print(f"opamp_uvrms = {opamp:.5g}")
            print(f"out_uvrms = {total:.5g}")
    except Exception as error:
        if not isinstance(error, (ModelError, ValueError, OSError, RuntimeError)):
            raise
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
