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

## Results

`benches/phasegen.sp` drives the requests from sources through 1 kohm and loads the outputs with 1.5 pF (P1, P1B, P2, P2B), 0.15 pF (SH, SHB) and 0.6 pF (EN, ENB). The runs named by a short name in these notes (explore, pg_tt, pg_B and pg_B_cross) were recorded in commit 3c55116, and their folders were not kept, so their figures cannot be remade from the project. Gaps and enable delays are taken at 50% of VDD in the second period, and edges are 10-90%. The last two columns are the crossings for the weakest level shifter and for the shortest gap. These runs are of the schematic.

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

- The phase generator draws about 0.56 mA from VDD at tt, against 0.3 mA in the budget. The output loads alone take 0.35 mA at 3.3 V and 14.3 MHz, so the budget cannot hold with these load estimates.
- The requests reach the outputs about 3 ns after their source edges (2.1 ns at ff, -20 C and 3.8 ns at ss), because each phase ends on the slow edge of a level shifter. The delay is the same for every phase, so the phase widths are kept.
- The error model times its phases from this bench's edges after their request edges, which leaves out the sequencer's own clock-to-output delay of a few hundred picoseconds (error model notes).
- Seen at the switches (a P turning on against the PB of the previous phase), the shortest gap is 0.53 ns at ff, -20 C.
- The loads are estimates until the switches and op-amps are final, and the wire loads inside the cell are 10 fF guesses.
- HOLDR is tied low in the bench. Its path was checked only in separate runs at tt and at the sf crossing. There EN stayed at VDD through the fall of P2 when HOLDR covered slots 4 and 5, fell about 3 ns after the end of slot 5, and stayed high for a whole period with HOLDR held.
