"""Op-amp loop margins at their positions in the extracted analog core"""

import pathlib
import re
import sys

from balfilt.blocks import ROOT, BenchError, from_signoff, run_deck, subcircuits

POSITIONS = {"11": "o11", "12": "o12", "21": "o21", "22": "VOUT"}
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
PORTS = "VIN VOUT VCM P1R P2R SHR HOLDR VDD VDDD VSS"

# Requests that hold one copy in P1 and the other in P2, with the S/H open and HOLD
# keeping every op-amp enabled
COPIES = {"p1": "vddd 0 0 vddd", "p2": "0 vddd 0 vddd"}
ENABLED = {"sh": "0", "shb": "vdd", "en": "vdd", "enb": "0"}
PHASES = {"p1": {"p1": "vdd", "p1b": "0", "p2": "0", "p2b": "vdd", **ENABLED},
          "p2": {"p1": "0", "p1b": "vdd", "p2": "vdd", "p2b": "0", **ENABLED}}


def held_core(lines):
    """The core's lines with each op-amp's input gate on its own net and its loop's injectors.

    The loop is broken at the gate of the input device whose gate is the position's virtual
    ground and whose diffusion is inside that op-amp, so every wire of the node stays on the
    filter's side of the break.
    """
    moved = dict.fromkeys(POSITIONS, 0)
    body = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MODELS:
            drain, gate, source = (word.lower() for word in words[1:4])
            for position in POSITIONS:
                inside = any(net.startswith(f"xop{position}_") for net in (drain, source))
                if gate == f"x{position}" and inside:
                    words[2] = f"inn{position}"
                    moved[position] += 1
            line = " ".join(words)
        body.append(line)
    if any(count != 1 for count in moved.values()):
        raise BenchError(f"input devices moved at each position: {moved}, one each needed")

    # Injectors, the DC paths that the switched loops lack, and the hold node's level
    for position, output in POSITIONS.items():
        body += [f"VINJ{position} inn{position} x{position} dc 0 ac 0",
                 f"IINJ{position} VSS x{position} dc 0 ac 0",
                 f"LDC{position} {output} x{position} 1e6"]
    body.append("LHELD VCM held 1e6")
    return [f".subckt core_held {PORTS}"] + body + [".ends core_held"]


def deck(netlist):
    cells = subcircuits(pathlib.Path(netlist).read_text())
    if "balfilt_core" not in cells:
        raise BenchError(f"{netlist} has no subcircuit balfilt_core")
    lines = ["* Op-amp loop gain at every position of the extracted core"]
    lines += held_core(cells["balfilt_core"])
    lines += ["VDD vdd 0 {vdd}", "VDDD vddd 0 {vddd}", "VIN vin 0 {vdd/2}"]

    # The plates of the branches that the held phase leaves open have no DC path, and without
    # a shunt the operating point fails over to a transient, which leaves the 1 MH inductors
    # unsettled. 1 Tohm moves the loop gain only below 1 Hz.
    lines.append(".option rshunt=1e12")
    for copy, requests in COPIES.items():
        lines.append(f"X{copy} vin out_{copy} vcm_{copy} {requests} vdd vddd 0 core_held")
        lines.append(f"XLOAD{copy} out_{copy} 0 cap_cmim w=36.5u l=36.5u")

        # The phase and enable lines are held at their levels, as the leaf cells' bench holds
        # them at the rails, because the phase generator's latches stopped the operating point
        # at ss. The sources also keep the lines still at AC.
        for node, level in PHASES[copy].items():
            lines.append(f"VHELD{copy}{node} x{copy}.{node} 0 {{{level}}}" if level == "vdd"
                         else f"VHELD{copy}{node} x{copy}.{node} 0 0")
        lines += [f".nodeset v(x{copy}.xbias_timer)=0", f".nodeset v(x{copy}.xbias_boost_late)=0",
                  f".nodeset v(x{copy}.xbias_boost_late_b)={{vdd}}"]

    # The measurement is the one of the leaf-cell position bench
    bench = (ROOT / "benches" / "opamp_positions.sp").read_text()
    start = bench.index(".control")
    return "\n".join(lines) + "\n\n" + bench[start:]


def main():
    given = from_signoff()
    if given is None:
        print("positions: error: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR unset)",
              file=sys.stderr)
        return 1
    header, netlist, folder = given
    try:
        log = run_deck("positions", deck(netlist), folder, [header])
    except (BenchError, OSError) as error:
        print(f"positions: error: {error}", file=sys.stderr)
        return 1
    figures = re.findall(r"^((?:ugf|pm)_\w+ = \S+)$", log, re.MULTILINE)
    if not any(line.startswith("pm_min_deg") for line in figures):
        print("positions: error: no pm_min_deg in the log", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
