"""Block benches that give the error model its parameters"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from balfilt import noise
from balfilt.measure import quantity

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# kit's cmim matching: sigma of 1% for a 1 um^2 capacitor, falling as one over the
# square root of the area (the PDK's cap_cmim mismatch model, agauss(1, 0.01, 1) on its area term)
CMIM_MATCHING = 0.01

SWING = 0.3
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class BenchError(RuntimeError):
    pass


def report(message):
    print(f"blocks: {message}", file=sys.stderr, flush=True)


# Running a deck

def run_deck(name, body, folder, includes):
    """Run one deck body after its includes (header, netlist), in its own folder; returns the log."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    text = body.replace("$ROOT", str(ROOT))

    # The header and netlist bring the models and cells, so the deck's own cell includes go
    lines = [line for line in text.splitlines()[1:]
             if not re.match(r"\s*\.include\s+\S*/cells/", line)]
    deck = folder / "run.sp"
    head = "".join(f".include {path}\n" for path in includes)
    deck.write_text(f"* {name}\n{head}" + "\n".join(lines) + "\n")
    report(f"running {name} in {folder}")
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    report(f"{name} done in {time.monotonic() - start:.0f} s")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|"
                            r"simulation\(s\) aborted|interrupted due to error", line)]
    if done.returncode != 0 or trouble:
        shown = "; ".join(trouble[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({shown}), see {folder / 'run.log'}")
    return log


def figure(log, name, bench):
    """The value printed as 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*{NUMBER}\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{bench}: {len(found)} lines '{name} = number', exactly 1 needed")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{bench}: {name} is not finite")
    return value


# Capacitors from the netlist

def subcircuits(netlist_text):
    """Lines of each subcircuit by lower-case name."""
    cells, current = {}, None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current].append(line)
    return cells


def instance_parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def si_value(text):
    """A SPICE number with an optional scale suffix, read as the measurement code reads one."""
    try:
        return quantity(text)
    except argparse.ArgumentTypeError as error:
        raise BenchError(str(error)) from None


def cmim_instances(cells, cell):
    """(node, node, w um, l um) of each cap_cmim of a cell, and (node, farads) of each wire.

    A schematic gives its wire estimates as cparasitic to VSS. An extraction gives plain
    capacitors between nets, and each counts as wire on both of its nodes.
    """
    if cell not in cells:
        raise BenchError(f"netlist has no subcircuit {cell}")
    caps, wires = [], []
    for line in cells[cell]:
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "cap_cmim":
            values = instance_parameters(words)
            caps.append((words[1], words[2], si_value(values["w"]) * 1e6, si_value(values["l"]) * 1e6))
        elif len(words) >= 4 and words[3].lower() == "cparasitic":
            wires.append((words[1], si_value(instance_parameters(words)["c"])))
    for first, second, farads in couplings(cells, cell):
        wires += [(first, farads), (second, farads)]
    return caps, wires


def couplings(cells, cell):
    """(node, node, farads) of each plain capacitor of a cell, as an extraction writes them."""
    if cell not in cells:
        raise BenchError(f"netlist has no subcircuit {cell}")
    found = []
    for line in cells[cell]:
        words = line.split()
        if len(words) == 4 and words[0][0].lower() == "c":
            found.append((words[1], words[2], si_value(words[3])))
    return found


def parallel_couplings(cells, cell):
    """Extracted coupling of each unswitched branch between its own nodes (F), and the
    (node, -farads) entries that take those couplings off the nodes' wires."""
    parallel, moved = {}, []
    for p, q, farads in couplings(cells, cell):
        name = next((name for name in UNSWITCHED if {p, q} == set(BRANCH_NODES[name])), None)
        if name is not None:
            parallel[name] = parallel.get(name, 0.0) + farads
            moved += [(p, -farads), (q, -farads)]
    return parallel, moved


def wire_totals(wire_list):
    """Total wire capacitance of each node."""
    totals = {}
    for node, farads in wire_list:
        totals[node] = totals.get(node, 0.0) + farads
    return totals


# Virtual grounds and first outputs, whose routes between the blocks the model adds to the
# arrays' own wire
ROUTED = ("x11", "x12", "x21", "x22", "o11", "o21")

# Model nodes by the biquad cells' nodes, with the section's number in place of {}. The plates
# gl and cl are not here, because the branch bench measures their whole charge.
MODEL_NODES = {"X1": "x{}1", "X2": "x{}2", "O1": "o{}1", "O2": "o{}2", "gr": "g{}r", "cr": "c{}r",
               "al": "a{}l", "ar": "a{}r"}

# Branches by the nodes of their capacitors in the biquad cells
BRANCH_NODES = {"D": ("X1", "O1"), "B": ("X2", "O2"), "E": ("X1", "O2"), "I": ("X2", "IN"),
                "G": ("gr", "gl"), "C": ("cr", "cl"), "A": ("ar", "al")}
# Unswitched branches, whose two nodes are always their own, so that an extracted coupling
# between them is in parallel with the branch. The switched branches' couplings are in the
# charge of the branch bench.
UNSWITCHED = ("D", "B", "E", "I")


# Wires of the extracted core

CORE = "balfilt_core"


def ports(text):
    """Port names of each subcircuit by lower-case name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE):
        found[match.group(1).lower()] = [word for word in match.group(2).split() if "=" not in word]
    return found


def totals(pairs):
    """Capacitance on each node (lower case), each coupling counted on both of its nodes."""
    found = {}
    for first, second, farads in pairs:
        for node in (first.lower(), second.lower()):
            found[node] = found.get(node, 0.0) + farads
    return found


def between_blocks(netlist_text, schematic_text=None):
    """Capacitance of each of the core's own nets less what the blocks' own extractions hold on
    their ports, which is the wire that the core adds between the blocks (F, by lower-case net).

    The netlist must hold the core's flat extraction and each block's own extraction.
    """
    if schematic_text is None:
        schematic_text = (ROOT / "cells" / f"{CORE}.spice").read_text()
    cells = subcircuits(netlist_text)
    cell_ports = ports(netlist_text)
    wires = totals(couplings(cells, CORE))
    for line in subcircuits(schematic_text)[CORE]:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].upper().startswith("X") or words[-1].lower() == "cparasitic":
            continue
        block = words[-1].lower()
        if block not in cells:
            raise BenchError(f"netlist has no extraction of {block}, which the core uses")
        own = totals(couplings(cells, block))
        for port, net in zip(cell_ports[block], words[1:-1]):
            if net.lower() in wires:
                wires[net.lower()] -= own.get(port.lower(), 0.0)
    return wires


def capacitor_deck(sizes):
    """Deck that reads the capacitance of one cmim of each size at the corner, without mismatch."""
    lines = ["* cmim capacitance at the corner"]
    for k, (width, length) in enumerate(sizes):
        lines.append(f"XC{k} n{k} 0 cap_cmim w={width:.4f}u l={length:.4f}u mm_ok=0")
        lines.append(f"V{k} n{k} 0 dc 0 ac 1")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for k in range(len(sizes)):
        lines.append(f"let c{k} = 1e15 * imag(-i(v{k})) / (2 * pi * 1e6)")
        lines.append(f'echo "cap_{k}_ff = $&c{k}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitors(folder, header, netlist):
    """Drawn capacitance of each branch and of the hold node, each with its cmim instances."""
    cells = subcircuits(pathlib.Path(netlist).read_text())
    found = {}
    for section in (1, 2):
        caps, wires = cmim_instances(cells, f"biquad{section}")
        found[section] = (caps, wires)
    hold_caps, hold_wires = cmim_instances(cells, "sh")

    # the core's wires between blocks: its extraction where the netlist holds it, else the
    # estimates of its schematic
    if CORE in cells and couplings(cells, CORE):
        routes = between_blocks(pathlib.Path(netlist).read_text())
        top_wires = [("o12", routes["o12"]), ("VOUT", routes["vout"])]
        route_wires = {node: routes[node] for node in ROUTED}
    else:
        top = subcircuits((ROOT / "cells" / "balfilt_core.spice").read_text())
        _, top_wires = cmim_instances(top, "balfilt_core")
        route_wires = {}
    fixture = {"fixture": (ROOT / "benches" / "fixture.spi").read_text().splitlines()}
    load = [(w, l) for node, _, w, l in cmim_instances(fixture, "fixture")[0] if node.lower() == "vout"]
    if len(load) != 1:
        raise BenchError("benches/fixture.spi has no single cmim load at VOUT")
    sizes = sorted({(w, l) for caps, _ in found.values() for _, _, w, l in caps}
                   | {(w, l) for _, _, w, l in hold_caps} | set(load))
    log = run_deck("capacitors", capacitor_deck(sizes), folder, [nominal_header(header, folder)])
    value = {size: figure(log, f"cap_{k}_ff", "capacitors") * 1e-15 for k, size in enumerate(sizes)}

    # sum each branch's instances, with the couplings in parallel with an unswitched one,
    # which carry no mismatch and leave the nodes' wires
    branches, instances = {}, {}
    for section, (caps, wire_list) in found.items():
        parallel, moved = parallel_couplings(cells, f"biquad{section}")
        wire_list += moved
        for name, nodes in BRANCH_NODES.items():
            members = [(value[(w, l)], w * l) for p, q, w, l in caps
                       if {p, q} == set(nodes)]
            if not members:
                raise BenchError(f"biquad{section} has no capacitor between {nodes[0]} and {nodes[1]}")
            if name in parallel:
                members.append((parallel[name], math.inf))
            branches[f"{name}{section}"] = sum(c for c, _ in members)
            instances[f"{name}{section}"] = members
    hold = sum(value[(w, l)] for p, q, w, l in hold_caps if "HOLD" in (p.upper(), q.upper()))

    # wires of the section nodes, from section 1 where both sections have one
    wires = {}
    for section in sorted(found):
        for node, farads in wire_totals(found[section][1]).items():
            wires.setdefault(node, farads)
    hold += sum(farads for node, farads in hold_wires if node.upper() == "HOLD")

    # each model node's own wire to ground in its section, and its coupling to VCM apart,
    # because VCM moves with the charge of every reset
    wires["nodes"], wires["vcm"] = {}, {}
    for section, (_, wire_list) in found.items():
        totals_here = wire_totals(wire_list)
        to_vcm = {}
        for first, second, farads in couplings(cells, f"biquad{section}"):
            for node, other in ((first, second), (second, first)):
                if other.upper() == "VCM":
                    to_vcm[node] = to_vcm.get(node, 0.0) + farads
        for cell_node, model_node in MODEL_NODES.items():
            name = model_node.format(section)
            wires["nodes"][name] = totals_here.get(cell_node, 0.0) - to_vcm.get(cell_node, 0.0)
            wires["vcm"][name] = to_vcm.get(cell_node, 0.0)
    wires["top"] = {node: farads for node, farads in top_wires}
    wires["routes"] = route_wires
    wires["load"] = value[load[0]]
    return branches, instances, hold, wires


def nominal_header(header, folder):
    """The corner's header with the kit's own cmim mismatch left out (the model draws it)."""
    text = pathlib.Path(header).read_text()
    changed = re.sub(r"(cornerCAP\.lib\s+cap_\w+?)_mismatch", r"\1", text)
    path = pathlib.Path(folder) / "header_nominal_cap.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(changed)
    return path


# Op-amp, VCM, phases and switches

def opamp(folder, header, netlist):
    """Small-signal op-amp and VCM figures, and the DC gain at the output level."""
    bench = "opamp_ac"
    log = run_deck(bench, (DECKS / "opamp_ac.sp").read_text(), folder, [header, netlist])
    values = {name: figure(log, name, bench)
              for name in ("gm_ms", "cin_ff", "go_us", "cout_ff", "vcm_us", "vcm_pf")}
    bench = "opamp_gain"
    log = run_deck(bench, (ROOT / "benches" / "opamp_gain.sp").read_text(), folder, [header, netlist])
    values["gain_min_db"] = figure(log, "gain_min_db", bench)
    return values


def wake_curve(folder, header, netlist):
    """Error after the wake edge (ns, mV) of the wake bench, the worse sign at each instant."""
    bench = "opamp_wake"
    log = run_deck(bench, (ROOT / "benches" / "opamp_wake.sp").read_text(), folder, [header, netlist])
    curve = {}
    for sign, delay, error in re.findall(rf"^wake (up|down) curve at {NUMBER} ns: {NUMBER} mV",
                                         log, re.MULTILINE):
        curve[float(delay)] = max(curve.get(float(delay), 0.0), float(error))
    steps = [abs(float(step)) for step in re.findall(rf"output step {NUMBER} mV", log)]
    if len(curve) < 4 or len(steps) != 2:
        raise BenchError(f"{bench}: settling curve or output steps missing")
    return sorted(curve.items()), min(steps)


EDGES = ("sh_fall", "en_rise", "p1_rise", "p1_fall", "p2_rise", "p2_fall", "en_fall", "sh_rise")


def phase_edges(folder, header, netlist):
    """Delay of each phase edge after its request edge (ns)."""
    bench = "phasegen"
    log = run_deck(bench, (ROOT / "benches" / "phasegen.sp").read_text(), folder, [header, netlist])
    match = re.search(r"^edges after their requests: (.*) ns$", log, re.MULTILINE)
    if not match:
        raise BenchError(f"{bench}: no line of edge delays")
    words = match.group(1).split()
    delays = dict(zip(words[0::2], words[1::2]))
    try:
        return {edge: float(delays[edge]) for edge in EDGES}
    except (KeyError, ValueError):
        raise BenchError(f"{bench}: edge delays not all read: {match.group(1)}")


def branch_charges(folder, header, netlist):
    """Charge slope (F) of each switched branch into its virtual ground and into VCM."""
    bench = "branches"
    log = run_deck(bench, (DECKS / "branches.sp").read_text(), folder,
                   [nominal_header(header, folder), netlist])
    # the second period of each level holds the switched charge alone
    charge = {}
    for node, level, value in re.findall(rf"^charge (\w+) level (\d) period 1 = {NUMBER} fC", log, re.MULTILINE):
        charge[(node, int(level))] = float(value) * 1e-15
    if len(charge) != 6 * 7:
        raise BenchError(f"{bench}: {len(charge)} charges read, 42 expected")

    # levels: 1 and 2 step IN, 3 and 4 step O1, 5 and 6 step O2, each by +-SWING
    def slope(node, up, down):
        return (charge[(node, down)] - charge[(node, up)]) / (2 * SWING)

    slopes = {}
    for section in (1, 2):
        x1, x2, vcm = f"x{section}1", f"x{section}2", f"cm{section}"
        slopes[f"G{section}"] = slope(x1, 1, 2)
        slopes[f"C{section}"] = slope(x1, 5, 6)
        slopes[f"A{section}"] = -slope(x2, 3, 4)
        slopes[f"plate G{section}"] = slope(vcm, 1, 2)
        slopes[f"plate C{section}"] = slope(vcm, 5, 6)
    return slopes


def opamp_noise(folder, header, netlist):
    """Integrated closed-loop output noise of one op-amp (V^2), from .noise."""
    bench = "noise"
    run_deck(bench, (ROOT / "benches" / "noise.sp").read_text(), folder, [header, netlist])
    frequency, vectors = noise.read_spectra(pathlib.Path(folder) / bench / "noise_spectra.txt")
    return noise.integrated_output(frequency, vectors)


BENCHES = ("capacitors", "opamp", "phasegen", "branches", "noise", "opamp_wake")


def measure(folder, header, netlist, benches=BENCHES):
    """Run the given block benches at the header's corner; returns the raw figures, JSON-ready."""
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown:
        raise BenchError(f"no block bench {', '.join(unknown)}")
    folder = pathlib.Path(folder)

    # The wake bench is the longest, so it runs beside the others, two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        wake = pool.submit(wake_curve, folder, header, netlist) if "opamp_wake" in benches else None
        figures = measure_rest(folder, header, netlist, benches)
        if wake is not None:
            curve, step = wake.result()
            figures["wake_curve"] = {"time_ns": [t for t, _ in curve],
                                     "error_mv": [e for _, e in curve], "step_mv": step}
    (folder / "blocks.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def measure_rest(folder, header, netlist, benches=BENCHES):
    """The given block benches but the wake, in turn."""
    figures = {"generated_by": f"python3 -m balfilt.blocks at "
                               f"{os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"}
    if "capacitors" in benches:
        branches, instances, hold, wires = capacitors(folder, header, netlist)
        figures.update({
            "capacitors_f": branches,
            "instances": {name: [[value, area] for value, area in members]
                          for name, members in instances.items()},
            "hold_f": hold,
            "wires_f": {node: farads for node, farads in wires.items()
                        if node not in ("top", "load", "routes", "nodes", "vcm")},
            "node_wires_f": wires["nodes"],
            "vcm_couplings_f": wires["vcm"],
            "top_wires_f": wires["top"],
            "route_wires_f": wires["routes"],
            "load_f": wires["load"],
        })
    if "opamp" in benches:
        figures["opamp"] = opamp(folder, header, netlist)
    if "phasegen" in benches:
        figures["edges_ns"] = phase_edges(folder, header, netlist)
    if "branches" in benches:
        figures["branch_slopes_f"] = branch_charges(folder, header, netlist)
    if "noise" in benches:
        figures["opamp_noise_v2"] = opamp_noise(folder, header, netlist)
    return figures


def from_signoff():
    """Header, netlist and folder that signoff gives a command bench, or None from the shell."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    if not all(os.environ.get(name) for name in names):
        return None
    return tuple(os.environ[name] for name in names)


# Whole-filter deck of a sign-off bench

LISTED_CELLS = ("sh", "opamp", "biasgen", "biquad1", "biquad2", "phasegen")


def expand(text, seen=()):
    """A deck with $ROOT and $PDK_ROOT filled in and the project's own includes inlined.

    The listed cells come from the netlist, so their includes are dropped.
    """
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk).splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = pathlib.Path(match.group(1).strip("'\""))
        if path.parent == ROOT / "cells" and path.stem in LISTED_CELLS:
            continue
        if ROOT in path.parents:
            if path in seen:
                raise BenchError(f"{path} includes itself")
            lines.append(expand(path.read_text(), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def bench_of(config, name):
    """A [[bench]] of a sign-off configuration, by name."""
    import tomllib

    for bench in tomllib.loads(pathlib.Path(config).read_text()).get("bench", []):
        if bench.get("name") == name:
            return bench
    raise BenchError(f"{config} has no bench {name}")


def transistor_record(name, folder, header, netlist, config=ROOT / "signoff" / "balfilt.toml"):
    """Run a whole-filter bench and its post script; returns the post script's output."""
    bench = bench_of(config, name)
    deck = "* " + name + "\n" + expand((ROOT / bench["deck"]).read_text().split("\n", 1)[1])
    run_deck(name, deck, folder, [header, netlist])
    where = pathlib.Path(folder) / name
    environment = dict(os.environ, SIGNOFF_DIR=str(where))
    done = subprocess.run(bench["post"], shell=True, cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (where / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: post script failed, see {where / 'post.log'}")
    return done.stdout


def main():
    given = from_signoff()
    if given is None:
        print("blocks: error: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR "
              "unset); python3 -m balfilt.model runs it that way", file=sys.stderr)
        return 1
    header, netlist, folder = given
    try:
        figures = measure(pathlib.Path(folder) / "blocks", header, netlist)
    except (BenchError, noise.NoiseError, OSError) as error:
        print(f"blocks: error: {error}", file=sys.stderr)
        return 1
    path = pathlib.Path(folder) / "blocks.json"
    path.write_text(json.dumps(figures, indent=1) + "\n")
    report(f"wrote {path}")
    op = figures["opamp"]
    for name, value in op.items():
        print(f"{name} = {value:.6g}")
    print(f"opamp_noise_uvrms = {math.sqrt(figures['opamp_noise_v2']) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
