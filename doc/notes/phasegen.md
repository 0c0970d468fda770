# Sequencer and phase generator notes

The sequencer `balfilt_seq` counts MCLK in eight slots and registers its four requests (P1R, P2R, SHR, HOLDR) on VDDD. Reset is synchronous and low active. Every MCLK edge with RSTN low parks the counter in slot 7 with only SHR high, and the first edge with RSTN high starts slot 0. HOLDR is also held low during reset. The RTL is synthesised to kit cells by `scripts/synth_seq.tcl`, and `scripts/vlog2spice.py` turns the netlist into a subcircuit of those cells on transistors. The whole-filter benches run the same netlist through d_cosim instead (see the design notes), and `scripts/flatten_seq.tcl` and Icarus compile it for them (`make seq` runs all four steps):

```
yosys -c scripts/synth_seq.tcl
python3 scripts/vlog2spice.py build/seq/balfilt_seq.v build/seq/balfilt_seq.spice
yosys -c scripts/flatten_seq.tcl
iverilog -s balfilt_seq_cosim -o build/seq/balfilt_seq.vvp benches/seq_cosim.v build/seq/balfilt_seq_flat.v
```

The netlist has 22 cells, six of them flip-flops. Because `sh_req` equals bit 2 of the slot counter, synthesis shares that flip-flop, and it still drives the SHR pin directly.

The phase generator `phasegen` shifts each request to VDD with a cross-coupled HV latch, then makes SH, P1 and P2 in a three-phase cross-coupled NAND ring. Each NAND sees the complement outputs of the other two phases. The complement output is taken one stage after the true one, so the next phase can only start after both outputs of the previous phase have released. EN is computed as HOLD or (SHB and (not SHR or P2)) in one complex gate that drives the EN driver directly. At slot 0 EN therefore rises after SH has fallen, and at slot 4 it falls one stage after P2.

## Layout

`layout/phasegen.py` draws the cell from `cells/phasegen.spice`, which it flattens with the reader of `scripts/merge_fingers.py`, so a size changed in the schematic reaches the layout at the next `make layout`. Every transistor is a kit PCell, and the wires and vias are typed in with the helpers of `layout/draw.py`. `make layout drc lvs pex rules` draws, checks and extracts it beside the other drawn cells, and `make layout-plot` draws the picture below.

![Layout of phasegen](../phasegen_layout.png)

The cell is one row, 242.3 by 34.6 µm. From left to right it holds the four input inverters of the level shifters, the four level-shifter latches, the NAND latch, the SH driver, the P1 and P2 drivers and the enable logic with its drivers. The P1 driver is drawn mirrored, so the two drivers meet at their inputs and leave P1 and P2 at the outer ends. Each gate is a stack of its NMOS under its PMOS, with NMOS fingers up to 4 µm and PMOS fingers up to 6 µm.

- The NMOS row lies over a substrate tie and the VSS rail, and the PMOS row under the well ties and the VDD rail. The input inverters' PMOS sit in a well of their own, tied to VDDD, with 2.4 µm of space to the VDD well.
- Gate tracks on Metal2 run in the channel between the rows, where the NMOS gate bars lie above their devices and the PMOS gate bars below theirs. Drain and inner-node tracks run in a channel below the NMOS row and in one above the PMOS row.
- A net with tracks in more than one channel has one Metal3 column, placed near the middle of its pins. Where an NMOS gate stub lies under a PMOS gate stub of another net, the NMOS net's track is placed lower.
- Sources on a rail reach it on Metal1 across the outer channel.

The ports are labelled on Metal3 at the edges, where `layout/core.py` wires to them. The table gives their places in the cell of commit deb4268.

| Port | Place |
|---|---|
| HOLDR, SHR, P1R, P2R | left edge, at y = 12.25, 13.15, 14.05 and 14.95 µm, on their gate tracks |
| P1, P2, SH, EN | right edge, at y = 2.65, 3.55, 4.45 and 6.25 µm, on the lower channel |
| P2B, P1B, SHB, ENB | right edge, at y = 27.45, 28.35, 29.25 and 30.15 µm, on the upper channel |
| VSS | 2 µm rail along the bottom on Metal1 to Metal3, labelled at the left end |
| VDDD | 2 µm rail over the input inverters along the top, labelled at the left end |
| VDD | 2 µm rail over the rest of the top, labelled at the right end |

On commit deb4268 (`make layout drc lvs pex rules`, log `build/make_deb4268.log`) the kit's DRC deck finds no violation, the farthest N+ area lies 9.6 µm from a substrate tie against LU.b's 20 µm, and no wide-line spacing is missed. The sign-off run of `signoff/support.toml` on the same tree (run `build/try/support_run`) matches 102 devices and 15 ports in LVS and extracts 787.7 fF of wiring. The schematic's 10 fF estimates of the inner wires were removed once the cell was drawn.

The extraction names the inner nets of the subcircuits as `signoff extract` writes them (x1/n becomes x1_n, in lower case), and `scripts/merge_fingers.py` flattens the hierarchical schematic the same way before it merges the fingers. Its 102 merged devices carry the flattened schematic names, such as `xdp1_xp_xmp`.

## Bench on the drawn loads

`benches/phasegen.sp` drives the requests from sources through 1 kohm in the slot pattern, with HOLDR tied low, and loads every line with what the drawn filter puts on it. These loads are the following.

| Line | Load in the bench |
|---|---|
| SH, SHB | the drawn S/H, with its input and hold node held at VCM |
| P1, P1B, P2, P2B | the drawn `biquad1` and `biquad2`, with every signal node held at VCM |
| EN, ENB | four drawn op-amps, biased by the bias generator and wired as followers of its VCM |
| every line | one wire capacitor from `benches/phase_lines.spi`, 60 fF on the phase and enable lines and 20 fF on SH and SHB |

The wire capacitors are the top level's estimates, and they will be replaced by the lines of the extracted core. The bias generator is not drawn yet, so the bench includes its schematic. The bench differs from the filter in these ways.

- The switches' signal sides are held by an ideal VCM source. In the filter they are virtual grounds, op-amp outputs, the input and the hold node, which move with the signal, so the gates' overlap charge differs a little.
- The op-amps have no capacitor load beside their own output network. EN and ENB see only the enable switches and kick capacitors, which are the same as in the filter.

Each line takes this charge from its driver on a rising edge, given as a capacitance at VDD (tt, in a diagnostic copy of the tt deck of run `build/try/support` with a zero-volt source in each line, not kept in the project).

| SH | SHB | P1 | P1B | P2 | P2B | EN | ENB |
|---|---|---|---|---|---|---|---|
| 50 fF | 48 fF | 161 fF | 192 fF | 238 fF | 139 fF | 893 fF | 1,416 fF |

The phase lines are therefore within the plan's 0.4 pF, and much lighter than the 1.5 pF of the old bench, while EN and ENB carry more than its 0.6 pF.

## Gaps and EN lead on the drawn loads

Gaps and EN's lead are taken at half of VDD in the second period. `gap_min_ns` is the smallest of the three gaps, and `en_lead_ns` is P1's rise less EN's rise, positive when EN leads. The project row in `signoff/support.toml` holds `gap_min_ns` at 0.5 ns or more at every corner, for the reason given beside it.

| Figure | tt | ss | ff | ff, -20 C, VDD 3.6 V, VDDD 1.32 V |
|---|---|---|---|---|
| gap_sh_p1_ns | 0.902 | 0.976 | 0.877 | 0.669 |
| gap_p1_p2_ns | 0.865 | 0.930 | 0.846 | 0.646 |
| gap_p2_sh_ns | 1.046 | 1.126 | 1.019 | 0.766 |
| gap_min_ns | 0.865 | 0.930 | 0.846 | 0.646 |
| en_lead_ns | 0.165 | 0.188 | 0.152 | 0.121 |
| en_after_sh_ns | 0.737 | 0.788 | 0.725 | 0.548 |
| en_after_p2_ns | 1.426 | 1.656 | 1.310 | 1.016 |
| edge_ns | 1.004 | 1.187 | 0.982 | 0.723 |

The first three columns are run `build/try/support` (`signoff sim signoff/support.toml phasegen --corner tt,ss,ff -j 2`) and the last is run `build/try/pg_ffcold` (`signoff sim benches/crossings.toml phasegen --corner ff_cold_high`, the bench of `signoff/balfilt.toml`), both on commit deb4268. `signoff sim signoff/balfilt.toml phasegen --corner tt` on the same tree (run `build/try/balfilt_pg_tt`) gives the tt figures again and names only the bias generator as a schematic.

The slowest edge is now ENB's, 1.0 ns at tt. The phase lines switch in 0.12 to 0.16 ns at tt and 0.09 to 0.12 ns at the ff, -20 C crossing, SH and SHB in 0.18 to 0.28 ns at tt, and EN in 0.42 ns rising and 0.50 ns falling (10-90%, in diagnostic copies of the tt and ff_cold_high decks of the same runs). ENB falls 0.33 ns after P1 rises at tt and 0.25 ns after it at the crossing, so the op-amps' top sources come on just after P1 starts.

The other crossings, the VDDD sweep of `make crossings` and mismatch were not run on the drawn cell.

## On the core's extracted lines

Once the core was drawn, `scripts/phase_lines.py` replaced the estimates in `benches/phase_lines.spi` with each line's route between the blocks from the core's extraction (commit 9c425f7): 66.3, 80.1, 80.5 and 58.8 fF on P1, P1B, P2 and P2B, 45.4 and 52.9 fF on SH and SHB, and 200.9 and 262.8 fF on EN and ENB (analog core notes, section Extracted routes). The phase lines stay within the plan's 0.4 pF, EN and ENB carry about a third more wire than the estimates, and the bias generator in the bench is its extraction. The runs are `build/try/pg_core` (`signoff sim signoff/support.toml phasegen --corner tt,ss,ff -j 3`) and `build/try/pg_core_cold` (`signoff sim benches/crossings.toml phasegen --corner ff_cold_high`), both on commit 24af36b.

| Figure | tt | ss | ff | ff, -20 C, VDD 3.6 V, VDDD 1.32 V |
|---|---|---|---|---|
| gap_sh_p1_ns | 0.908 | 0.987 | 0.881 | 0.672 |
| gap_p1_p2_ns | 0.871 | 0.938 | 0.851 | 0.650 |
| gap_p2_sh_ns | 1.063 | 1.146 | 1.033 | 0.777 |
| gap_min_ns | 0.871 | 0.938 | 0.851 | 0.650 |
| en_lead_ns | 0.140 | 0.155 | 0.132 | 0.105 |
| edge_ns | 1.127 | 1.351 | 1.094 | 0.803 |

The gap holds at least 0.65 ns and EN rises at least 0.10 ns before P1 at every corner and at the ff, -20 C crossing, so the drivers were not changed again. EN's heavier line took about 25 ps of its lead on P1.

## Results on estimated loads

Before the cell was drawn, `benches/phasegen.sp` ran the schematic with 10 fF estimates of its inner wires, drove the requests from sources through 1 kohm and loaded the outputs with 1.5 pF (P1, P1B, P2, P2B), 0.15 pF (SH, SHB) and 0.6 pF (EN, ENB). The tables of this section and the next were taken that way. The runs named by a short name in these notes (explore, pg_tt, pg_B and pg_B_cross) were recorded in commit 3c55116, and their folders were not kept, so their figures cannot be remade from the project. Gaps and enable delays are taken at 50% of VDD in the second period, and edges are 10-90%. The last two columns are the crossings for the weakest level shifter and for the shortest gap. These runs are of the schematic.

| Figure | tt | ss | ff | sf, -20 C, VDD 3.6 V, VDDD 1.08 V | ff, -20 C, VDD 3.6 V, VDDD 1.32 V |
|---|---|---|---|---|---|
| gap_sh_p1_ns | 1.146 | 1.268 | 1.091 | 0.940 | 0.859 |
| gap_p1_p2_ns | 1.189 | 1.328 | 1.120 | 0.969 | 0.888 |
| gap_p2_sh_ns | 0.975 | 1.080 | 0.926 | 0.777 | 0.710 |
| en_after_sh_ns | 0.734 | 0.835 | 0.686 | 0.590 | 0.529 |
| en_after_p2_ns | 0.672 | 0.787 | 0.606 | 0.554 | 0.478 |
| edge_ns | 0.486 | 0.585 | 0.448 | 0.407 | 0.349 |

The table above was taken before the enable order was changed. EN is now a NAND of ENX and ENB (op-amp notes, section Enable order), so it cannot fall before ENB has risen, and it falls later after P2:

| Figure | tt | ss | ff | sf, -20 C, VDD 3.6 V, VDDD 1.08 V | ff, -20 C, VDD 3.6 V, VDDD 1.32 V |
|---|---|---|---|---|---|
| en_after_sh_ns | 0.884 | 0.998 | 0.835 | 0.710 | 0.642 |
| en_after_p2_ns | 1.149 | 1.348 | 1.043 | 0.928 | 0.817 |
| edge_ns | 0.550 | 0.686 | 0.472 | 0.426 | 0.380 |

These come from `make corners` and `make crossings` (runs build/corners and build/crossings/phasegen, recorded in commit 1a32667). The gaps between the phases moved by 3 ps or less.

At the weak level-shifter case the shifters still work with VDDD lowered to 0.90 V and fail at 0.85 V, so the pull-downs have about four times the current that they need. In every run EN rises 0.33 to 0.43 ns before P1.

The sequencer netlist was run once on transistors at tt (VDDD 1.2 V, MCLK at 114.4 MHz through 50 ohm with 1 ns edges, RSTN low for the first period, DUTY = 2, HOLD high for one period). Its outputs matched the slot table at every edge, and the first edge after the release of RSTN started slot 0. With a 20 ps maximum step, one sampling period of the sequencer costs about 11 s of CPU time, against about 4 s for the phase generator alone.

## S/H lines

SH and SHB each drive one 12 µm device of the S/H's tracking gate and one 6 µm dummy, about 27 fF of gate capacitance at tt (run explore), plus about 20 fF of wire. The bench's 0.15 pF on each covers this. The gaps were rerun with the S/H of this revision (runs pg_B at tt, ss and ff, pg_B_cross at the crossings), at 50% of VDD as above.

| Figure | tt | ss | ff | sf, -20 C, VDD 3.6 V, VDDD 1.08 V | ff, -20 C, VDD 3.6 V, VDDD 1.32 V |
|---|---|---|---|---|---|
| gap_sh_p1_ns | 1.147 | 1.269 | 1.093 | 0.942 | 0.861 |
| gap_p2_sh_ns | 0.976 | 1.082 | 0.928 | 0.778 | 0.711 |
| edge_ns | 0.487 | 0.586 | 0.448 | 0.408 | 0.350 |

Sweeping VDDD between 1.08 and 1.32 V at both crossings moved no gap by more than 0.2 ps.

An early phase SHE for a lower-plate switch on the hold capacitor was built (commit 58c8b7f) and removed again, because it did not remove the S/H's signal-dependent charge (see the S/H notes). SHE was a two-input NAND of the inverted SH request and SHB delayed by three inverters, and SH took its request two inverters later, so SHE fell first by construction. Its figures, with 0.15 pF on SHE, 10% and 90% crossings as named, were these (runs pg_tt, pg_ssff and pg_cross):

| Figure | tt | ss | ff | sf, -20 C, 3.6 V, VDDD 1.08 V | ff, -20 C, 3.6 V, VDDD 1.32 V |
|---|---|---|---|---|---|
| SHE at 10% before SH at 90%, falling | 0.432 ns | 0.474 ns | 0.422 ns | 0.351 ns | 0.340 ns |
| SHE at 10% rising after SHB at 90% | 0.303 ns | 0.290 ns | 0.317 ns | 0.266 ns | 0.233 ns |
| SHE at 90% before P2 at 10% | 16.88 ns | 16.76 ns | 16.94 ns | 17.00 ns | 17.08 ns |
| SHE at 90% before EN at 10% | -0.77 ns | -0.94 ns | -0.68 ns | -0.62 ns | -0.53 ns |

SHE closed the lower plate in the first nanosecond of P1, after EN had started to rise. Nothing reads the hold node there, and its charge is kept while the lower plate floats.

## Sequencer sign-off

The sequencer has its own testbench, a reset test and a pass through the kit's stock OpenROAD flow. `make logic` runs the first two (`benches/logic/run.sh`) and `make flow` the third (`flow/run.sh`). In `signoff/balfilt.toml` they are the command benches `logic` and `flow`, which run once and not at each corner.

`benches/logic/seq_tb.sv` checks the RTL in Icarus against a reference model of the slot table, which is written apart from the RTL as a counter and a table of the requests that are high in each slot. Inputs change on the falling edge of MCLK, and the outputs are checked 1 ns after each rising edge. The bench covers every DUTY value with HOLD low and high, reset asserted for one and for three edges in each of the eight slots, a power-up reset with DUTY 3 and HOLD high (HOLDR must stay low in reset), and 200 steps of random inputs from a fixed seed. After every release it checks that SHR was high and P1R low before the first edge and that this edge raised P1R and dropped SHR, which is the start of slot 0. Each failed check is printed with its name and time, and the bench ends with `failures = N`. Note that a synchronous reset always parks the counter in slot 7, so a release always starts from slot 7.

`benches/logic/seq_reset_tb.sv` runs the synthesised netlist (`build/seq/balfilt_seq.v`) with the kit's own Verilog cell models, compiled with `-gspecify`. The flip-flops start unknown, and the test stops if the outputs are not all unknown before the first edge. RSTN is held low for four edges with DUTY 2 and HOLD high, and every output is then checked for X or Z at the end of reset and at each of the next 24 edges. It prints `unknown_outputs = N`. Icarus 13 prints a note that it ignores the models' timing checks and edge-dependent `ifnone` paths, whose delays are all zero in the kit models. The script refuses a netlist older than the RTL.

`flow/run.sh` runs ORFS on `rtl/balfilt_seq.sv` for the platform ihp-sg13g2, with the work kept in the sign-off run folder (or `build/flow`). MCLK is constrained at 8.741 ns with 0.1 ns of uncertainty and a derate of 0.95 early and 1.05 late. The flow repairs both corners (`CORNERS = slow fast`, the platform's 1.08 V, 125 C and 1.32 V, -40 C libraries) with a hold margin of 0.1 ns. The inputs come from pads and may arrive up to 40% of the period after MCLK, and the requests must leave within 1.5 ns of their MCLK edge. After the flow, OpenSTA times `6_final.odb` with its SPEF at each corner. The violations are the router's last DRC count plus the nets that fail the antenna check.

| Figure | Result | Run |
|---|---|---|
| testbench, checks and failures | 3448 checks, 0 failures | sign-off run of `.ci/run`, commit 5129097 |
| reset test, unknown outputs | 0 | sign-off run of `.ci/run`, commit 5129097 |
| setup slack, slow and fast | 0.654 ns, 1.094 ns | sign-off run of `.ci/run`, commit 5129097 |
| hold slack, slow and fast | 0.413 ns, 0.105 ns | sign-off run of `.ci/run`, commit 5129097 |
| routing DRC and antenna violations | 0 and 0 | sign-off run of `.ci/run`, commit 5129097 |

The flow took about 60 s of wall time on one thread (a `make flow` run recorded in commit 5129097, whose folder was not kept, gave the same figures). The core is about 67 by 60 µm and only 14% full, because the stock power grid needs room for its TopMetal straps. The design has 25 cells after synthesis, six of them flip-flops, and the flow added three clock buffers and eight repair buffers.

The planted fault `tests/faults/requests_one_slot_late.patch` decodes the requests from the present slot instead of the next one, so every request is one MCLK period late. The testbench then reports 759 failures, the first of them at the first edge after release (faults check of the same sign-off run).

## Design failures met

- On the drawn loads EN rose only 35, 38, 33 and 23 ps before P1 at tt, ss, ff and the ff, -20 C crossing. P1's line is a few hundred femtofarads in place of the old bench's 1.5 pF, so P1 rises about 0.25 ns sooner after SH falls, while EN carries the four op-amps' switch gates. The gaps held. EN's pull-up XMEN7 was doubled to 64 µm, which moves EN's rise 0.13 ns earlier at tt and moves no gap by more than 2 ps. The figures before the fix are of runs `build/try/pg_tt` and `build/try/pg_ssff` on the cell of commit 105c068 with the bench of commit deb4268, and the crossing's run folder was overwritten.
- In the first layout an NMOS and a PMOS gate stub of the same net stood less than a via apart on their track, and their Via1 cuts overlapped (V1.a, V1.b). Two such stubs now meet halfway.
- The gate-bar helper drew a stub above a device without the Metal1 end beyond its via (V1.c1), because the stub's far end kept the sign of a stub below. The end now points away from the device.
- The well of the first PMOS on VDD stood 0.36 µm from the VDDD well (NW.b). The row now leaves 2.4 µm of well space after the input inverters, and each well is one box over its devices and ties.

- The stock power grid stopped on a 48 µm core with "Insufficient width (48.00 um) to add straps on layer TopMetal1" (PDN-0185). The core is now about 67 by 60 µm, with both origins on the cell grid so that the tracks line up with the pins.
- Run with `make -C $FLOW_HOME`, the flow's final parasitic extraction wrote and deleted a scratch file in the current folder, which then was the flow's own. `flow/run.sh` now runs make in the work folder with `-f $FLOW_HOME/Makefile`, and nothing in `$FLOW_HOME` changes.
- Yosys could not map plain flip-flops, because the kit has only flip-flops with reset. The script now turns them into reset flip-flops with RESET_B tied high through a tie cell.
- Without the Liberty cells read as black boxes, Yosys did not know the cell pin directions and reported the outputs as undriven. The script now reads the Liberty file first.
- The latch node of each level shifter rises through a deliberately weak PMOS, so the first cut took 1.6 ns for one edge at tt. Wider pull-downs allowed stronger latch loads at the same ratio, and a small buffer and the removal of the unused complement buffer lightened the latch nodes.
- In the first cut EN fell 1.0 ns after P2, because a small complex gate drove three inverters. The gate is now sized to drive the EN driver in one stage, and SHR and HOLDR enter it from the fast edge of their shifters, which gave 0.48 to 0.79 ns. The enable order of the review repairs later moved it to 0.82 to 1.35 ns.
- The P2 to SH gap was the shortest, because the SH chain is light. A smaller SH NAND and first stage lengthened it to 0.71 ns at ff, -20 C.
- The operating point did not converge at the sf crossing once the complement buffer was removed. Newton, gmin stepping and source stepping all failed in the NAND ring. The bench now sets the outputs to their slot-7 values with `.nodeset`.
- The bench first printed an edge of 0 when a crossing was missing, and the ngspice measure lines leaked into the figures. Every crossing is now preset and counted, no figure is printed unless all were found, and measure output is discarded.

## Open items

- The phase generator drew about 0.56 mA from VDD at tt on the old bench's loads, against 0.3 mA in the budget, and those loads alone took 0.35 mA at 3.3 V and 14.3 MHz. The drawn phase lines are lighter, and the current on them was not measured. The P1 and P2 drivers are still sized for 1.5 pF.
- The requests reach the outputs about 3 ns after their source edges (2.1 ns at ff, -20 C and 3.8 ns at ss), because each phase ends on the slow edge of a level shifter. The delay is the same for every phase, so the phase widths are kept.
- The error model times its phases from this bench's edges after their request edges, which leaves out the sequencer's own clock-to-output delay of a few hundred picoseconds (error model notes).
- Seen at the switches (a P turning on against the PB of the previous phase), the shortest gap was 0.53 ns at ff, -20 C on the old bench's loads. It was not measured on the drawn loads.
- The wires of the lines between the blocks are estimates until the analog core is extracted.
- HOLDR is tied low in the bench. Its path was checked only in separate runs at tt and at the sf crossing. There EN stayed at VDD through the fall of P2 when HOLDR covered slots 4 and 5, fell about 3 ns after the end of slot 5, and stayed high for a whole period with HOLDR held.
