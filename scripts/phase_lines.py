#!/usr/bin/env python3
"""Phase line wires of the extracted core"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from balfilt.blocks import BenchError, between_blocks  # noqa: E402

LINES = ("p1", "p1b", "p2", "p2b", "en", "enb", "sh", "shb")
BLOCKS = ("phasegen", "biasgen", "sh", "biquad1", "biquad2", "opamp")


def main():
    parser = argparse.ArgumentParser(description="Write the phase generator bench's line wires from "
                                     "the merged extraction of the core and of its blocks.")
    parser.add_argument("--layout", default="build/layout", help="folder of the merged extractions")
    parser.add_argument("--commit", required=True, help="commit of the tree that was extracted")
    parser.add_argument("output", help="include file to write")
    arguments = parser.parse_args()

    folder = Path(arguments.layout)
    try:
        text = "\n".join((folder / f"{name}.spice").read_text() for name in ("balfilt_core",) + BLOCKS)
        wires = between_blocks(text)
        missing = [line for line in LINES if line not in wires]
        if missing:
            raise BenchError(f"the core's extraction has no net {', '.join(missing)}")
    except (OSError, BenchError) as error:
        sys.exit(f"phase_lines: error: {error}")

    lines = ["* Phase and enable line wires between the blocks",
             f"* Written by scripts/phase_lines.py from the core's extraction on commit {arguments.commit}:",
             "* each line's capacitance in the core less what the blocks' own extractions hold on it.",
             "* Couplings to other nets are counted to ground."]
    for line in LINES:
        lines.append(f"XW{line.upper()} {line} 0 cparasitic c={wires[line] * 1e15:.1f}f")
        print(f"phase_lines: {line} {wires[line] * 1e15:.1f} fF")
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    print(f"phase_lines: wrote {arguments.output}")


if __name__ == "__main__":
    main()
