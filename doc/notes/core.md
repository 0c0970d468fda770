# Analog core notes

The analog core `balfilt_core` holds every analog block of the filter and the wires between them: the phase generator, the bias generator, the S/H, both sections and the four op-amps. `balfilt` is the sequencer and the core. The core is the first extraction that holds the routes between the blocks, so every whole-filter bench of the sign-off simulates its merged extraction, while the block benches keep each block's own.

| Port | Use |
|---|---|
| VIN | input, driven through the fixture's 50 Ω |
| VOUT | output of op-amp 22, valid at the end of P2 |
| VCM | the bias generator's common mode, for reference only |
| P1R, P2R, SHR, HOLDR | phase requests from the sequencer, on VDDD |
| VDD, VDDD, VSS | analog supply, logic supply of the level shifters' inputs, ground |

## Layout

`layout/core.py` reads the GDS of each drawn block, places it and types the wires between the ports. There is no router. `make layout drc lvs pex rules` draws, checks and extracts the core after its blocks, and `make layout-plot` draws the picture below.

![Layout of balfilt_core](../core_layout.png)

The core is 682 by 789 µm. Its upper part is one row: the S/H, section 1 with op-amps 11 and 12 stacked to its right, and section 2 with op-amps 21 and 22. The phase generator and the bias generator sit below a channel that runs under the whole row.

- Each op-amp is mirrored, so that its capacitors face its array and its INN faces the gap between them. X1 leaves the array at its lower right corner and X2 just above it, and each rises on Metal5 in that gap to INN of its own op-amp. No other net runs in the gap.
- The hold node leaves the S/H at its lower right and runs on Metal5 to section 1's input over a 2.4 µm VSS shield on Metal4. The Metal3 drops of section 1's ports pass under that shield, so no line crosses the hold node unshielded.
- Every other net has one Metal4 track in the channel. The arrays' ports drop to their tracks on Metal3, and the op-amps' other ports leave on Metal5 to escape columns on the far side, in order of height, and fall on Metal5 to their tracks. The tracks from the top are VSS and VDD (4 µm), VCM (3 µm), the section outputs, VIN, the four bias lines, EN and ENB, and the phase lines at the bottom, nearest their driver.
- The phase generator's outputs turn right on Metal4 and rise on Metal5 to their tracks. The bias generator's ports rise on Metal3 from its top edge.
- VIN, VOUT, VCM, VDD and VSS are pins at the channel's left end. The requests and VDDD are pins on the phase generator's own port pads at the core's left edge.

The checks of the table come from the sign-off run of `.ci/run` on a clean clone of commit 1dc3c32 (`signoff run signoff/core.toml`), except the rule script's figures, which `make rules` gave on the layout of commit 9c425f7. Commit 24af36b and the later ones leave the layout unchanged.

| Check | Tool | Result |
|---|---|---|
| the kit's DRC deck, density left out | `signoff run signoff/core.toml` (drc) | no violation |
| LVS of the flattened core against its schematic | `signoff run signoff/core.toml` (lvs), and `make lvs` | match |
| latch-up tie distance, wide-line spacing, MIM area | `make rules` | rules met, worst N+ at 15.9 µm from a tie (limit 20 µm), 38,175 µm² of MIM |

The MIM area is the arrays' and op-amps' 18,319 µm² with VCM's 19,600 µm² and the timer's 256 µm², inside the plan's 40,000 µm².

## Extracted routes

`make pex` extracts the whole core with Magic and merges each device's fingers onto the names of the flattened schematic (`scripts/merge_fingers.py` with the core's schematic and its blocks' files). The wire that the core adds on a net is its capacitance in the core's extraction less what the blocks' own extractions hold on their ports (`between_blocks` in `balfilt/blocks.py`). Couplings to other nets are counted on both nets.

| Net | Route | Budget in the plan |
|---|---|---|
| X11, X21 | 8.1 fF | 20 fF on a virtual ground |
| X12, X22 | 17.8 fF | 20 fF |
| hold node | 4.4 fF | |
| O11, O21 | 77.3, 69.9 fF | |
| O12, VOUT | 114.9, 138.0 fF | 30 fF each in the old estimates |
| P1, P1B, P2, P2B | 66.3, 80.1, 80.5, 58.8 fF | the line's whole load at most 0.4 pF |
| SH, SHB | 45.4, 52.9 fF | |
| EN, ENB | 200.9, 262.8 fF | |
| VBN, VBNC, VBP, VBPC | 159.2, 213.0, 287.8, 257.1 fF | |
| VCM | 244.1 fF | |

The error model adds the X and first-output routes to the arrays' own node wire at each position, and the O12 and VOUT routes in place of the old estimates. `scripts/phase_lines.py` writes the phase and enable routes into `benches/phase_lines.spi`, which the phase generator's bench adds to the gates of the drawn blocks. The phase generator notes give the whole line loads, which stay inside the plan's 0.4 pF on every phase line.

VCM couples 31 fF to O11 and 24 fF to O21 in the core, most of it where the VCM track runs beside the output tracks in the channel. VCM has 30.8 pF of decoupling at tt, so a 0.3 V output swing moves it by 0.3 mV at most. The reset charge that the plan budgets (39 fF times the signal, at most 60 fF drawn) is the charge of the G and C plates, which lie inside the arrays, so the core leaves it unchanged.

## Loop margin in place

`make positions` runs `balfilt/positions.py`, which takes the core's merged extraction and moves the input gate of each op-amp from its virtual ground to a net of its own, so that the loop breaks at the device and every wire of the node stays on the filter's side. It then runs the measurement of `benches/opamp_positions.sp` on two copies of the core, one held in P1 and one in P2. The phase and enable lines are held at their levels by sources, as the leaf cells' bench holds them at the rails.

Phase margin at each position on the extracted core (`make positions`, run build/positions, on commit 24af36b with the changes to the bench that the next commit records):

| Position | tt | ss | ff |
|---|---|---|---|
| op-amp 11 in P1 | 71.0° | 75.5° | 66.0° |
| op-amp 11 in P2 | 98.8° | 102.6° | 96.1° |
| op-amp 12 in P1 | 91.1° | 94.9° | 87.6° |
| op-amp 12 in P2 | 84.8° | 87.8° | 81.8° |
| op-amp 21 in P1 | 62.6° | 67.5° | 57.5° |
| op-amp 21 in P2 | 100.1° | 104.5° | 97.1° |
| op-amp 22 in P1 | 87.9° | 90.4° | 85.6° |
| op-amp 22 in P2 | 81.4° | 83.7° | 78.9° |

Every position keeps more than the project's 45°. The smallest is op-amp 21 in P1 at ff, as on the leaf cells, and it rose from 52.7° with the schematic arrays (design notes, section Drawn op-amp) to 57.5°. The crossings lie between 51 and 276 MHz.

## Design failures met

- The benches preset the bias generator's timer chain by node name, and the names differ between the core's schematic (`xcore.xbias.timer`) and its flat extraction (`xcore.xbias_timer`). The fixture now presets both, each on a line of its own. ngspice ignores a `.nodeset` on a missing node with a warning, but it stops with a syntax error when the missing node's value is an expression such as `{vdd}`, so the high nodes are preset to 3 V.
- The position bench's operating point on the core fell over to ngspice's transient, which left the 1 MH inductors that close each op-amp's DC loop unsettled, and the outputs sat at 0.7 to 2.4 V. The plates that the held phase leaves open have no DC path, so the deck now has `rshunt=1e12`, as the fixture does. At ss the operating point still failed, because of the phase generator's latches, and the bench now holds the phase and enable lines with sources.
- The margin of every position came out 360° too large on the extraction, on the leaf cells' bench too, because the return ratio's phase, unwrapped from 1 kHz, reached the crossing one turn above the schematic's. The bench now takes the margin within -180° to 180°.
- The bias generator's layout script placed its Metal3 columns in the order of a Python set of net names, which changes from run to run, so two runs drew different columns. It now takes them in device order (commit 23dff95).
