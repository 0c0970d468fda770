# balfilt design notes

These notes keep what was learned while the whole circuit was built and repaired: the failures met, with their cause and fix, the figures over corners, crossings and mismatch, and the measured CPU times. The notes of each block are in `doc/notes/`: the op-amp and its bias lines (`opamp.md`), the bias generator's boost, start-up and supply rejection (`biasgen.md`), the sequencer and phase generator (`phasegen.md`), the sample-and-hold (`sh.md`), the sine fit (`measure.md`), the noise estimate (`noise.md`) and the error and noise model (`model.md`).

The op-amp is drawn and extracted (op-amp notes, section Layout), and the section Drawn op-amp below and the op-amp notes' section Layout give figures with its extracted netlist in all four positions. Every other figure in these notes and in the block notes is from the schematic, except those of the section Error model, which say what they come from. A figure names the make target or sign-off run that made it, the commit that recorded it and the folder under `build/` that the target writes, which the project does not keep. You remake such a figure by running the target at that commit. A figure from a diagnostic copy of a deck outside the make targets says that its run folder was not kept, and it cannot be remade from the project. A figure that names no run comes from a diagnostic run whose folder was not recorded, and stands as a record of what was seen.

## Whole filter

### The hold node was shorted to the HOLD pin

The first whole-filter run railed VOUT at 0.1 V. The top level named the S/H node `hold`, and ngspice folds case, so the node was the HOLD port, which the benches tie low. The node is now `held`. A block's internal nets must not reuse a port name in any case.

### The operating point had no solution

The cross-coupled NANDs of the phase generator have no unique operating point, and every capacitor plate between two open switches floats. ngspice's gmin and source stepping both failed. The benches now preset the phases to their slot-7 values with `.nodeset`, and give every node a shunt to ground (`.option rshunt`).

The shunt is 1 TΩ. It leaks about 2 pA from a node at mid-supply, which moves a 1 pF node by 0.1 µV in a period.

Under mismatch the operating point still failed in two of five samples of the whole filter (seeds 3 and 5, `make mismatch`, run `build/mismatch/filter`, recorded in commit 507485b), with every gmin and source step failing. In the slot-7 state all four op-amps are off, so their internal nodes are set only by leakage and the shunt, and the solution is badly conditioned. A shunt of 100 GΩ solved seed 3 but not seed 5, and one of 10 GΩ still failed in 5 of 20 samples of a diagnostic deck outside CI that only solves the operating point (recorded in commit 507485b, whose run folder was not kept). With the first cut's bias generator in those five samples, two still failed, so the boost is not the cause. ngspice's own fallback, an operating point found by a short transient, failed with its default 100 ns step. With 1 ns steps over 1 µs it solved seeds 3 and 5 at 1 TΩ and three of the failing samples at 10 GΩ, the only ones tried. The shunt stays at 1 TΩ, and the configuration sets `optran 1 1 1 1n 1u 0`, which keeps the normal iteration, gmin and source stepping first, so a circuit that solved before solves as it did. Note that a sample that falls back to the transient starts as a power-up: the integrators start from that transient's state and not from the `.ic` values (VOUT started at 1.21 V in place of 1.65 V in the three samples at 10 GΩ), and the bias generator's boost runs for its first few microseconds, because its timer capacitor hangs from VDD.

Once the boost's VBNC switch became a PMOS, the operating point at tt failed as well, and the sign-off run of `.ci/run` on commit 1fcd4ac read 17.35 mW of power at tt in place of 14.76 mW, with the boost's 0.8 mA still flowing, and missed the duty-ratio stretch row (64.3%). The fixture now also presets the boost's timer and its inverter chain to their finished state with `.nodeset`. With that, the operating point solved without the fallback at tt, ss, ff and all ten crossings, but 5 of 20 mismatch samples at tt still fell back in the diagnostic deck outside CI (recorded in commit 1f269ab, whose run folders were not kept, so this count cannot be remade from the project). The whole-filter mismatch run of `make mismatch` has 5 samples, and 2 of them fell back (seeds 3 and 5, run `build/mismatch/filter`, recorded in commit 507485b). Its figures below include those two samples, and the pending list keeps this open.

The sign-off run of `.ci/run` on a clean clone of commit 1f269ab, which holds this preset, read 14.764 mW of power at tt and a duty ratio of 53.8 to 54.8% (schematic). None of its ngspice runs fell back: their logs were searched for ngspice's message "Transient op started", and none held it.

### The integrators started full

With the shunt, the floating virtual grounds solved near 0 V and the op-amp outputs near 3 V, so each integrating capacitor started with almost 3 V on it. The outputs railed and took the first microseconds of the run to recover. The benches now set the virtual grounds, the op-amp outputs and the hold node to VDD/2 with `.ic`, which is the state after a long idle at VIN = VDD/2. A real chip starts from any state, and the section on start-up and ready time below gives the time that the filter needs to forget it.

### The sequencer on transistors stopped the transient

With the synthesised sequencer as kit cells on transistors, ngspice stopped at MCLK edges with "timestep too small, trouble with node mclk". The sequencer alone, with MCLK through its 50 Ω source, stopped the same way with the gear method, and ran with the trapezoidal method, with MCLK driven without the source, or with 500 fF on MCLK. Once the integrators started at VDD/2, the whole filter stopped at 0.16 to 0.95 µs in six of the seven 1.2 µs runs tried (gear or trapezoidal, reltol 1e-4 or the default, itl4=50, 500 fF on MCLK). The seventh, trapezoidal with the default reltol and itl4=50, reached 1.2 µs; it was not taken further, because the sequencer's CPU cost stayed and no corner or longer run was tried with it. The sequencer also took about 70% of the CPU time of a run. Two runs of the function deck at tt, cut to 0.5 µs (schematic, gear, default reltol), took 83 s with the transistor sequencer and 25 s with its four outputs driven by pulse sources instead. The fallback named in the design review (finding 8) therefore applies: the whole-filter benches run the same synthesised netlist through d_cosim in Icarus, as the Liberty functions of its kit cells, and its four outputs leave through sg13g2_buf_2 cells on transistors. `make seq` still writes the transistor netlist (`build/seq/balfilt_seq.spice`), for the sequencer's own bench.

### The sequencer counted every MCLK edge twice

Through d_cosim, the first runs showed P2 every four slots. The input bridge had a band between its low and high thresholds, so each rising MCLK edge reached Icarus as 0 to X and then X to 1, and Verilog counts both as rising edges. The bridge now has one threshold at half VDDD. The DC gain of those runs (0.20 dB at tt) was made at twice the sampling rate and is not used.

### THD read the start-up transient

The first THD figures of a sign-off run (schematic) were -47.9, -44.6 and -50.5 dBc at tt, ss and ff, with a residual of 0.4 to 0.6 mV rms beside the fitted tone. Fitting the samples of that ss run from 0.9, 1.25 and 1.6 µs gave "harmonics" of 8 to 17 mV, 2 to 3.6 mV and 0.7 to 1.1 mV, which fall by the slowest pole of the filter (radius 0.74 a period). They were the transient of the tone's start, not distortion. Every tone record now starts at 2.385 µs, 31 periods after the filter starts, where that transient is below 0.1 mV. The next sign-off run (schematic) gave -52.7, -47.2 and -52.5 dBc.

### The period check refused a whole cycle

The sine fit first required the first and last sample to lie a whole period apart, which refuses a coherent record of exactly one cycle (14 samples span 13 intervals). It then required N sample intervals to cover the period to within 1e-9, which refused the simulated samples, whose instants are a few ps off. A record now counts N intervals and may fall 1% short of a period, which still refuses a record one sample short of a cycle of up to 100 samples.

### The power benches read a supply they had not saved

The power and duty decks computed power from `v(vdd)[0]` but saved only the supply currents, so the first sign-off run gave no power figure. Both decks now save the two supply voltages as well.

### VOUT had no load

The whole-filter benches had left VOUT unloaded, although the ports table gives it 2 pF and the position bench loads it so. This was found while the error model was built, whose parameters read the bench fixture. The fixture now loads VOUT with a 2 pF cmim (`XLOAD`). In two runs of a diagnostic copy of the `tone_5m` deck at tt (no load and with the load, both with the extracted op-amp, recorded in commit 5129097, whose run folders were not kept), VOUT's amplitude at the sampling instants fell by 0.35%. Every whole-filter figure of these notes that names a run before this change is without the load.

### A switched reader at VOUT

The fixed 2 pF at VOUT holds the output through the off half, so op-amp 22 never recharges its load when it wakes. A chip reads VOUT with a sampler of its own, whose capacitor still holds the previous sample when it connects. `benches/fixture_reader.spi` replaces the fixed load with such a reader: the same 2 pF cmim behind a transmission gate of a 12 µm sg13_hv_nmos (0.6 µm) and a 12 µm sg13_hv_pmos (0.5 µm), connected in slot 3, the second half of P2. Its gates are driven from the testbench through 50 Ω with 1 ns edges, each edge starting where MCLK crosses half its swing, so the reader is still connected at the read instant and opens just after it. The reader keeps its charge between windows. `make reader` runs the `tone_1m` and `thd` decks with this fixture at ss (`reader_tone_1m` and `reader_thd` in `benches/records.toml`, measured as the sign-off benches are) and prints their table.

| Figure at ss | Fixed 2 pF | Switched reader |
|---|---|---|
| gain error against H(z) at 1.021 MHz | 0.095 dB | 0.133 dB |
| THD at 510.7 kHz, 0.6 Vpp | -51.32 dBc | -52.02 dBc |

Both columns are from a clean clone of commit 00bd532, with the extracted op-amp, S/H and arrays: the fixed load from its `make signoff` and the reader from its `make reader`. The reader costs 0.04 dB of gain error at 1 MHz and gains 0.7 dB of THD, and both figures stay inside their rows (0.5 dB and -49 dBc). An earlier run of the reader with the schematic S/H and arrays, on a tree that was not committed, gave 0.065 dB and -51.01 dBc, and its waveform showed the reader pulling VOUT by up to 38 mV as it connects and VOUT still moving by up to 1.0 mV in the last nanosecond before the read. Those two figures were not measured again.

### Simulator tolerances

ngspice sets the truncation tolerance to 1 when a circuit holds XSPICE devices, which made a run four times slower. The configuration sets it back to 7 (`xtrtol=7`) and leaves the relative tolerance at its default. In two runs of the function deck at tt (schematic, both with the sequencer at twice the rate, as above), the DC gain was 0.2077 dB with these settings and 0.2031 dB with `reltol=1e-4` and the XSPICE truncation tolerance of 1, and the run took 3.5 minutes in place of 13.6.

## Repairs after the first cut

The design review lists each repair with its fix. This section keeps the measurements behind them. Every figure is from the schematic.

### THD

THD at ss was the thinnest margin of the first cut. Diagnostic copies of the `thd` deck at ss, outside CI, saved the hold node, every op-amp output and every virtual ground, and each node was fitted at the instants where VOUT is sampled (recorded in commit 1a32667). The run folders named in the table were not kept, so these figures cannot be remade from the project.

| Node | First cut (diag_thd_base_ss) | New op-amp (diag_thd_after_ss) | New op-amp and S/H dummies (diag_thd_ss) |
|---|---|---|---|
| held, hold node | HD2 -49.4 dBc, HD3 -64.8 dBc | HD2 -52.5 dBc, HD3 -66.2 dBc | HD2 -52.5 dBc, HD3 -67.2 dBc |
| o12, section 1 | HD2 -54.9 dBc, HD3 -67.9 dBc | HD2 -55.3 dBc, HD3 -64.2 dBc | HD2 -63.7 dBc, HD3 -63.9 dBc |
| VOUT, section 2 | THD -47.82 dBc (HD2 -48.4) | THD -48.78 dBc (HD2 -49.4) | THD -51.76 dBc (HD2 -52.8, HD3 -59.6) |

The review took the HD2 for op-amp 22's finite gain at the top of its swing. It was not: the HD2 on that op-amp's virtual ground stayed at about 0.55 mV when its gain rose by 13 dB, and a faster output did not change it either (op-amp notes). The HD2 came with the hold node, and the S/H's dummies took section 1's HD2 down by 8 dB and VOUT's THD by 3.0 dB. What remains at VOUT is about the HD2 of the hold node as the filter loads it. The S/H bench, which holds section 1's inner nodes on an ideal VCM, gives a pedestal that varies by only 0.22 mV over the input range at ss, so the rest most likely comes from section 1's own load on the hold node (X2 floats in slots 4 to 7 and steps when op-amp 12 wakes, and I1 couples that step to the hold node). It was not taken further, because THD now meets the project's -49 dBc row at every corner.

### Start-up and ready time

The op-amp currents are within 5% of their final values 1.55 to 1.88 µs after the supply ramp starts, and the slowest bias line is within 5 mV after 2.37 to 2.76 µs, at tt, ss and ff. At the crossings these grow to 2.17 µs and 4.29 µs (ss, 85 C, 3.0 V). The figures are from a run of the start-up bench at the sign-off corners and the crossings with the bias generator of this revision (recorded in commit 1fcd4ac, whose run folder was not kept). `make corners` and `make crossings` run the same bench. From there the integrators must work off whatever charge they hold. Started with every integrator at a rail (`recovery` bench, integrators of each section charged in opposite senses, hold node empty), VOUT came within 1 mV of its settled samples after 2.42 µs at tt, ss and ff (`make corners`, run build/corners, recorded in commit 1a32667). You should therefore allow about 7 µs after the supply ramp starts, or after any disturbance that leaves the integrators full, before you use VOUT. This sum of the two runs is an estimate, because no single run took the whole filter from a supply ramp to its settled output. Under mismatch the slowest line took up to 8.0 µs at tt (20 samples of the start-up bench, recorded in commit 1fcd4ac, whose run folder was not kept; `make mismatch` runs the same samples), so allow about 10 µs where mismatch matters, and after a supply dip that does not take VDD below about 1.4 V the boost does not run again (bias generator notes).

### Supply rejection

With VCM decoupled equally to both rails and VIN's level taken from VCM, 10 mV at 1.021 MHz on VDD leaves 0.87 to 0.93 mV peak, a rejection of 20.6 to 21.2 dB at VOUT - VCM (`make corners`, run build/corners, recorded in commit 1a32667). The remaining terms, from the hold capacitor and the A branches, partly cancel (bias generator notes), so you must rerun `psrr` after any change to the S/H, the branches or the phase generator.

### Loop gain in the filter

The position bench (`benches/opamp_positions.sp`) now carries the filter's own loads. It holds two copies of the filter, one in each phase, and breaks the loop of one op-amp at a time at INN, so every op-amp sees its own feedback network, switch gates and wire estimates. Phase margin at each position (`make corners`, run build/corners, recorded in commit bab22ab):

| Position | tt | ss | ff |
|---|---|---|---|
| op-amp 11 in P1 | 66.7° | 72.2° | 60.8° |
| op-amp 11 in P2 | 97.0° | 101.3° | 93.6° |
| op-amp 12 in P1 | 89.8° | 94.5° | 85.3° |
| op-amp 12 in P2 | 78.2° | 82.6° | 73.5° |
| op-amp 21 in P1 | 56.5° | 62.5° | 50.4° |
| op-amp 21 in P2 | 98.8° | 103.8° | 94.9° |
| op-amp 22 in P1 | 87.1° | 90.2° | 84.2° |
| op-amp 22 in P2 | 77.0° | 80.1° | 73.3° |

The smallest margin is op-amp 21 in P1 at ff, against 45 degrees. The same bench with the first cut's op-amp gave 42.7 degrees there (op-amp notes).

## Corners, crossings and mismatch

### Sign-off corners

`make corners` (run build/corners, recorded in commit 1a32667) gave the figures of the README's results table. The figures outside the rows:

| Figure | tt | ss | ff |
|---|---|---|---|
| output offset, VOUT less VIN at VIN = VDD/2 | 10.3 mV | 9.0 mV | 14.1 mV |
| op-amp gain at VCM - 0.35 V and VCM + 0.35 V | 71.6 dB, 67.4 dB | 69.5 dB, 67.5 dB | 71.6 dB, 61.5 dB |
| op-amp unity-gain frequency, feedback factor 0.5 | 90.2 MHz | 71.4 MHz | 111.4 MHz |
| smallest loop margin in the filter (op-amp 21 in P1) | 56.5° | 62.5° | 50.4° |
| S/H gain error, signal-dependent pedestal | +0.073%, 0.44 mV | +0.029%, 0.22 mV | +0.102%, 0.61 mV |
| smallest phase gap (P2 to SH) | 0.98 ns | 1.08 ns | 0.93 ns |
| EN falling after P2 | 1.15 ns | 1.35 ns | 1.04 ns |
| recovery from integrators at the rails, to 1 mV | 2.42 µs | 2.42 µs | 2.42 µs |

The recovery time is the same at every corner because it is counted in whole sampling periods.

### Crossings

`make crossings` runs each block's shortest bench and the whole filter's DC gain at corners outside the sign-off set (`benches/crossings.toml`): ss at 85 C and 3.0 V (ss_hot_low) and at -20 C and 3.6 V (ss_cold_high), ff at 85 C and 3.0 V and at -20 C and 3.6 V, sf and fs at -20 C with 3.6 V and at 85 C with 3.0 V, and slow devices with fast passives (ss_bcs) and the reverse (ff_wcs), these two at 27 C and 3.3 V. The phase generator ran at each crossing with VDDD at 1.08 V and at 1.32 V. The figures are from `make crossings` (runs build/crossings/blocks and build/crossings/phasegen, recorded in commit 1a32667), except those of the start-up bench, which come from its later run with the PMOS switch on VBNC and the 0.5 ns step limit (see below, recorded in commit 1fcd4ac, whose run folder was not kept).

| Crossing | DC gain | offset | wake error | phase margin | op-amp gain | start-up | S/H gain error | S/H tracking error | smallest phase gap |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.023 dB | 9.9 mV | 0.187 mV | 77.3° | 46.6 dB | 2.17 µs | -0.001% | 0.91 mV | 1.39 ns |
| ss_cold_high | 0.030 dB | 9.6 mV | 0.278 mV | 78.9° | 70.6 dB | 1.65 µs | +0.068% | 0.00 mV | 0.91 ns |
| ff_hot_low | -0.026 dB | 12.0 mV | 0.131 mV | 73.4° | 38.7 dB | 1.76 µs | +0.083% | 0.00 mV | 1.11 ns |
| ff_cold_high | -0.005 dB | 13.2 mV | 0.125 mV | 75.4° | 70.7 dB | 1.18 µs | +0.117% | 0.00 mV | 0.71 ns |
| sf_cold | 0.003 dB | 10.5 mV | 0.055 mV | 77.4° | 70.9 dB | 1.49 µs | +0.087% | 0.00 mV | 0.78 ns |
| sf_hot | -0.010 dB | 10.1 mV | 0.028 mV | 75.7° | 44.5 dB | 1.96 µs | +0.056% | 0.10 mV | 1.21 ns |
| fs_cold | 0.016 dB | 11.9 mV | 0.055 mV | 77.3° | 70.5 dB | 1.32 µs | +0.091% | 0.00 mV | 0.82 ns |
| fs_hot | 0.004 dB | 11.5 mV | 0.046 mV | 75.5° | 41.8 dB | 1.92 µs | +0.059% | 0.05 mV | 1.26 ns |
| ss_bcs | 0.012 dB | 11.8 mV | 0.116 mV | 75.0° | 59.0 dB | 1.69 µs | +0.075% | 0.00 mV | 1.07 ns |
| ff_wcs | 0.009 dB | 9.6 mV | 0.141 mV | 77.6° | 70.4 dB | 1.63 µs | +0.075% | 0.00 mV | 0.90 ns |

Every block works at every crossing, and every row of the specification that these benches carry is met. VDDD moved no phase gap by more than 0.3 ps. The one miss is the project's own row on the op-amp's gain over VCM ± 0.35 V, at 85 C and 3.0 V (and at ss_bcs by 1 dB). At the top of the swing the top source and the output cascode share too little headroom there. Three attempts on the cascode bias reached 57.9 dB at best and raised the wake error at ss from 0.43 to 1.47 mV against the 2 mV row, so the bias was kept and the case is on the pending list (op-amp notes, section Gain at 85 C and 3.0 V). THD at ff_hot_low was -50.0 dBc with this bias (run base_thd of those attempts).

Two start-up runs of the first crossing run (ff_cold_high and fs_cold) stopped with "timestep too small" where the boost ends, and the same failure stopped one sample of the mismatch run with a 2 ns step limit and another with 1 ns. With 0.5 ns every crossing and every sample ran. At the hot, low-supply crossings the slowest bias line took up to 9.2 µs to come within 5 mV, because the boost's NMOS switch on VBNC dropped 1.1 V there (bias generator notes). With a PMOS switch it is within 5 mV after 4.3 µs at every crossing (VBP at ss_hot_low, in the start-up run recorded in commit 1fcd4ac).

### Mismatch

`make mismatch` runs 20 fixed seeds of the op-amp and start-up benches and 5 of the whole filter's `tone_4m` and `function` benches, at tt. The start-up samples were rerun after the PMOS switch and the step limit above (recorded in commit 1fcd4ac, whose run folder was not kept), and the filter samples after the operating-point fallback of the section on the operating point (run build/mismatch/filter, recorded in commit 1a32667). The op-amp figures are from run build/mismatch/blocks of the same target, recorded in commit 1a32667.

| Figure | Samples | Nominal | Worst | Spread (sigma) |
|---|---|---|---|---|
| op-amp wake error | 20 | 0.047 mV | 0.063 mV | 0.005 mV |
| op-amp phase margin | 20 | 76.4° | 75.7° | 0.40° |
| op-amp DC gain, feedback factor 0.5 bench | 20 | 71.7 dB | 70.5 dB | 0.69 dB |
| start-up, op-amp currents within 5% | 20 | 1.66 µs | 3.93 µs | 0.87 µs |
| start-up, slowest line within 5 mV | 20 | 2.50 µs | 7.96 µs | 1.29 µs |
| DC gain | 5 | 0.016 dB | 0.022 dB | 0.004 dB |
| output offset, VOUT less VIN at VIN = VDD/2 | 5 | 10.3 mV | -3.9 to 20.0 mV | 9.8 mV |
| attenuation at 3.972 MHz | 5 | 32.64 dB | 32.53 dB | 0.06 dB |

The start-up spread most likely comes from the boost copies, whose own mismatch leaves a boosted line a few millivolts off its branch's point for the 20 µA branch to work off. This was not traced further, and the currents stay within 5% by 3.9 µs in every sample. The nominal output offset of about 10 mV is systematic, and its source was not traced. Five samples give only a rough sigma, so treat the 9.8 mV as an estimate.

## Drawn op-amp

The op-amp was drawn by `layout/opamp.py` with the sizes left by the review repairs. The first DRC run found vias off the 5 nm grid (op-amp notes, section Design failures met), and after that fix it passed DRC and matched in LVS. Its extracted netlist (capacitance only, with the fingers merged) now stands in all four positions of every bench. The op-amp notes give the floorplan, the checks, the extracted node capacitances and a table of every figure on the schematic and extracted. Every row and every project row still holds at tt, ss and ff (make corners, run build/corners, recorded in commit c15ece8), and the smallest loop margin in the filter is 52.7° (op-amp 21 in P1, ff), against 50.4° on the schematic.

Phase margin at each position with the extracted op-amp (make corners, run build/corners, recorded in commit c15ece8):

| Position | tt | ss | ff |
|---|---|---|---|
| op-amp 11 in P1 | 68.5° | 73.8° | 62.8° |
| op-amp 11 in P2 | 98.1° | 102.4° | 94.9° |
| op-amp 12 in P1 | 90.9° | 95.6° | 86.6° |
| op-amp 12 in P2 | 79.7° | 83.9° | 75.1° |
| op-amp 21 in P1 | 58.5° | 64.2° | 52.7° |
| op-amp 21 in P2 | 100.1° | 105.0° | 96.3° |
| op-amp 22 in P1 | 87.8° | 90.8° | 85.0° |
| op-amp 22 in P2 | 77.9° | 80.9° | 74.4° |

That run reused the folder build/corners, so a figure in the sections above that names build/corners comes from the earlier schematic run in that folder.

### Magic's netlist ran three times slower

Magic writes a device for each finger, so each op-amp had 128 transistors in place of 14, and a whole-filter bench took about 13 minutes at eight runs at once in place of about 7 (a `make corners` run recorded in commit c15ece8 and stopped, whose folder was not kept). `make pex` now merges the parallel fingers of each device back into one device of ng fingers, with the same junction areas and every coupling capacitor, and both configurations sign off on that netlist through `extracted`. The wake bench at tt took 73 s of CPU time on it against 242 s on Magic's netlist, and read 0.032 mV against 0.034 mV (two runs of the wake bench at tt, recorded in commit c15ece8, whose run folders were not kept).

### The top-switch fault no longer reached the wake row

The planted fault that narrows the op-amp's top switch patched only `cells/opamp.spice`. With the layout drawn, signoff refused that schematic against the unchanged extraction, so the wake row gave no figure and the fault was not caught (sign-off run of `.ci/run` on a clean clone of commit c15ece8). The patch now narrows the switch in `layout/opamp.py` too, and the fault entry rebuilds the extracted netlist with `make pex`. The wake error then reads 40.1 to 83.3 mV against the 2 mV row (faults check of the sign-off run, folder build/signoff/balfilt/faults/narrow_top_switch, recorded in commit 1fd7f54).

### Crossings with the extracted op-amp

The op-amp's benches and the start-up bench were run again at every crossing with the extracted op-amp (`signoff sim` of those benches on `benches/crossings.toml`, runs build/crossings/opamp and build/crossings/startup, recorded in commit c15ece8; `make crossings` runs the same benches). The phase generator, the S/H and the whole filter's DC gain at the crossings were not run again.

| Crossing | wake error | phase margin | op-amp gain | start-up | slowest line |
|---|---|---|---|---|---|
| ss_hot_low | 0.213 mV | 78.0° | 46.6 dB | 2.17 µs | 4.30 µs |
| ss_cold_high | 0.283 mV | 79.5° | 70.6 dB | 1.65 µs | 2.52 µs |
| ff_hot_low | 0.052 mV | 74.3° | 38.7 dB | 1.76 µs | 3.11 µs |
| ff_cold_high | 0.094 mV | 76.2° | 70.7 dB | 1.18 µs | 1.79 µs |
| sf_cold | 0.044 mV | 78.1° | 70.9 dB | 1.48 µs | 2.20 µs |
| sf_hot | 0.015 mV | 76.5° | 44.5 dB | 1.96 µs | 3.37 µs |
| fs_cold | 0.045 mV | 78.0° | 70.5 dB | 1.32 µs | 2.07 µs |
| fs_hot | 0.012 mV | 76.2° | 41.8 dB | 1.92 µs | 3.86 µs |
| ss_bcs | 0.054 mV | 75.7° | 59.0 dB | 1.68 µs | 3.43 µs |
| ff_wcs | 0.142 mV | 78.3° | 70.4 dB | 1.63 µs | 2.51 µs |

The figures differ from the schematic's table above by at most 0.08 mV of wake error, 0.9° of margin, 0.1 dB of gain and 0.01 µs of start-up. The op-amp gain still misses the project's 60 dB at 85 C and 3.0 V and at ss_bcs, as on the schematic, and stays on the pending list.

## Drawn S/H and capacitor arrays

The S/H and both capacitor arrays are drawn by `layout/arrays.py` and signed off alone in `signoff/arrays.toml` (zero DRC errors, LVS match, the branch ratios and the S/H gain). Every bench of `signoff/balfilt.toml` now simulates their extractions beside the extracted op-amp, and the three cells lost their estimated wire loads. The capacitor array notes give the floorplan, the extracted loads, the MIM area and Magic's cmim extraction. The hold droop and the I branches were then sized from the extraction, and two layout changes and one change of VCM's decoupling followed from the supply rejection.

The table gives each whole-filter figure three ways. The schematic arrays are the sign-off run of `.ci/run` on a clean clone of commit 841887e, except the 1 MHz gain error, which is `signoff sim` of the tone_1m bench at tt, ss and ff on commit 5b17970 (the same circuit, run folder not kept) with the formula of the measurement notes. The extracted arrays before the new sizes are `signoff sim` of the whole-filter benches at tt, ss and ff on commit d3b43e8 (run folder not kept). After the new sizes is the sign-off run of `.ci/run` on a clean clone of commit 24edce2, which also holds the shields tied to VCM, the X2 guards and the new VCM split. The op-amp is extracted in all three, and the bias and phase generators are schematics.

| Figure | Corner | Schematic arrays | Extracted, before | Extracted, after |
|---|---|---|---|---|
| DC gain | tt | 0.012 dB | -0.215 dB | -0.186 dB |
| | ss | 0.035 dB | -0.174 dB | -0.138 dB |
| | ff | -0.029 dB | -0.246 dB | -0.224 dB |
| attenuation at 3.972 MHz | tt | 32.64 dB | 34.28 dB | 33.49 dB |
| | ss | 33.24 dB | 35.33 dB | 34.39 dB |
| | ff | 32.34 dB | 34.21 dB | 33.39 dB |
| attenuation at 4.974 MHz | tt | 51.00 dB | 54.59 dB | 52.17 dB |
| | ss | 51.75 dB | 58.34 dB | 54.85 dB |
| | ff | 50.36 dB | 54.15 dB | 52.57 dB |
| gain error against H(z) at 1.021 MHz | tt | 0.059 dB | 0.227 dB | 0.169 dB |
| | ss | 0.030 dB | 0.164 dB | 0.095 dB |
| | ff | 0.037 dB | 0.277 dB | 0.230 dB |
| THD at 510.7 kHz | tt | -53.81 dBc | -65.89 dBc | -64.58 dBc |
| | ss | -52.29 dBc | -50.91 dBc | -51.32 dBc |
| | ff | -53.60 dBc | -58.75 dBc | -66.77 dBc |
| supply rejection | tt | 20.63 dB | 15.12 dB | 20.80 dB |
| | ss | 20.98 dB | 15.31 dB | 21.55 dB |
| | ff | 20.17 dB | 14.22 dB | 20.79 dB |
| average power, 50% duty | tt | 14.74 mW | 14.77 mW | 14.78 mW |
| power against bias held on | tt | 54.2% | 54.2% | 54.2% |
| | ss | 54.6% | 54.7% | 54.7% |
| | ff | 53.7% | 53.7% | 53.8% |

Every row is met after the new sizes, and every planted fault is caught (faults check of the same run). The output offset at VIN = VCM was 30.3, 26.1 and 36.9 mV before the new sizes and is -9.5, -7.5 and -11.0 mV after (function bench, same runs).

### The stopband gained attenuation

The extraction raised the attenuation at 4 and 5 MHz at every corner. In the first extraction I1 and I2 delivered 3 to 7% more charge than drawn (capacitor array notes, section Design failures), and an I branch above its drawn value moves the section's double zero below half the sampling rate, which deepens the stopband and leaves DC alone. The new sizes took that excess off the trim cells, and the attenuation came back by 0.8 to 0.9 dB at 4 MHz and 1.6 to 3.5 dB at 5 MHz. It stays 0.9 to 1.2 dB above the schematic's at 4 MHz and 1.2 to 3.1 dB above it at 5 MHz, so the margins of both rows grew.

### The DC gain fell by 0.2 dB

The extracted filter's DC gain lies 0.14 to 0.22 dB below unity, against ±0.03 dB on the schematic. At DC each section's gain is G·a/C, with a the hold droop in section 1. Before the new sizes the S/H bench read a = 0.842 on the extraction against the 0.857 that the sizes assumed, which alone is -0.15 dB. After them the bench reads 0.841 against 0.845 (-0.04 dB), and the branch bench puts G1/C1 at -0.6% and G2/C2 at -0.2% (-0.07 dB together) at tt. These and the S/H's +0.12% leave about -0.08 dB of the -0.19 dB at tt that was not located. The in-filter droop differs from the bench's, because X2 floats in P2 where the bench holds it (sample-and-hold notes). The row allows ±0.5 dB, and the 1 MHz gain error, which now counts the DC gain, stays at 0.23 dB or less.

### THD moved with the hold node

THD at tt and ff improved by 11 to 13 dB and at ss it lost about 1 dB against the schematic, before and after the new sizes alike. THD is the hold node's HD2 (review repairs, section THD), and the extraction changed the hold node's load and the droop together, so the cancellation between the S/H's charge and the droop moved. The worst corner, ss, keeps 2.3 dB of margin on the project's row of -49 dBc. The cause of the change at each corner was not taken apart.

### Supply rejection and VCM's decoupling

Supply rejection fell by 5 to 6 dB on the first extraction, because nodes that sit at VCM had loads to VSS, and A's top plate takes a charge of VCM from X2 in every period. The capacitor array notes give the diagnosis and the layout changes, and the bias generator notes the VCM split that cancels what the layout cannot remove. After them the row is met at every corner, with a worst margin of 0.79 dB at ff, more than the schematic's 0.17 dB.

### The model against the extraction

The error model reads the cells' capacitors from the netlist that the sign-off simulates. On the extraction it first counted every coupling capacitor to ground on both of its nodes. The sign-off run on commit 24edce2 then put the model 0.55, 1.59 and 0.05 dB below the transistors' 4 MHz attenuation at tt, ss and ff, so the agreement row failed at ss. The I branches carry about 2 fF of extracted coupling from IN to X2 that the trim cells leave out for the silicon, and the model missed it, as it missed D's, B's and E's couplings between their own nodes, while the branch bench already gave G, C and A theirs. The model now adds each coupling between the two nodes of an unswitched branch to that branch (commit 00bd532). With I's couplings alone the model moved by +0.38 to +0.47 dB, and with all four by +1.1 to +1.5 dB (`signoff sim` of model_nominal at tt, ss and ff, run folders build/try/nominal3 and build/try/nominal2, not kept in the project). The model with all four gives 34.22, 33.94 and 34.81 dB against the transistors' 33.49, 34.39 and 33.39 dB, an agreement of 0.73, 0.45 and 1.41 dB (`signoff sim` of model_check at tt, ss and ff on the tree of commit 00bd532, run build/try/check2, not kept in the project). The row is met, but only 0.09 dB inside its limit at ff, where the model now lies above the transistors. The model's node wires are still those of section 1 for both sections, and every wire that is not in parallel with a branch is still counted to ground, though the shields now tie most of them to VCM. Neither was changed, and the cause of the ff difference was not located.

## Drawn bias and phase generators and the analog core

The bias generator and the phase generator are drawn and signed off alone in `signoff/support.toml` (zero DRC errors, LVS match, the locked start-up row and the phase gap), and `layout/core.py` places every drawn block and types the wires between them into the analog core, which `signoff/core.toml` signs off with its locked 4 MHz row. The bias lines are decoupled by HV MOS capacitors in place of cmim (bias generator notes), so the core holds 38,175 µm² of MIM. `signoff/balfilt.toml` lists the core with its merged extraction, so every whole-filter bench now simulates the core's flat extraction, with the wires between the blocks, while the block benches keep each block's own extraction. The analog core notes give the floorplan, the checks and the extracted routes.

The table gives each whole-filter figure on the extracted leaf cells, with the schematic bias and phase generators and the old wire estimates between the blocks (the sign-off run of `make signoff` on a clean clone of commit 00bd532, which the README quoted before), and on the extracted core (the sign-off run of `.ci/run` on a clean clone of commit 9ae9da9, run folder `build/signoff/balfilt` of that clone).

| Figure | Corner | Extracted leaves | Extracted core |
|---|---|---|---|
| DC gain | tt | -0.186 dB | -0.187 dB |
| | ss | -0.138 dB | -0.143 dB |
| | ff | -0.224 dB | -0.228 dB |
| attenuation at 3.972 MHz | tt | 33.49 dB | 33.44 dB |
| | ss | 34.39 dB | 34.32 dB |
| | ff | 33.39 dB | 33.31 dB |
| attenuation at 4.974 MHz | tt | 52.17 dB | 51.82 dB |
| | ss | 54.85 dB | 53.50 dB |
| | ff | 52.57 dB | 51.79 dB |
| gain error against H(z) at 1.021 MHz | tt | 0.169 dB | 0.161 dB |
| | ss | 0.095 dB | 0.084 dB |
| | ff | 0.230 dB | 0.222 dB |
| THD at 510.7 kHz | tt | -64.58 dBc | -65.67 dBc |
| | ss | -51.32 dBc | -51.62 dBc |
| | ff | -66.77 dBc | -65.27 dBc |
| supply rejection | tt | 20.80 dB | 20.77 dB |
| | ss | 21.55 dB | 21.74 dB |
| | ff | 20.79 dB | 21.11 dB |
| average power, 50% duty | tt | 14.78 mW | 14.55 mW |
| power against bias held on | tt | 54.2% | 53.5% |
| | ss | 54.7% | 53.9% |
| | ff | 53.8% | 53.0% |

Every locked whole-filter row is met on the extracted core. The 4 MHz row of `signoff/core.toml` runs the same bench on the same netlist and gives 33.43, 34.44 and 33.35 dB (same run). That configuration extracts the kit's output buffers of the sequencer, where the filter's simulates their schematic, so the requests reach the phase generator about 0.1 ns later and the attenuation moves by up to 0.12 dB. The model now meets its agreement row with 0.53, 0.74 and 1.29 dB at tt, ss and ff, after two changes that the model notes describe (section Failures met): the wake fit had taken a pass through zero of the ff wake curve for its floor, which failed the row with 7.84 dB on the sign-off run of commit 05e2b6f, and every node now has its own extracted wire and its coupling to VCM. The drawn generators and the routes together took 0.05 to 0.08 dB off the 4 MHz attenuation and 0.35 to 1.35 dB off the 5 MHz attenuation, whose margin stays above 11 dB. The two causes were not run apart. The power fell by 0.23 mW, which the MOS decoupling and the drawn phase generator share; the two were not taken apart.

Supply rejection holds with VCM's decoupling split as the arrays set it (bias generator notes, section Supply rejection), with 0.77 dB of margin at tt, the tightest corner, and more than before at ss and ff. The split was therefore not changed. The core couples VCM to the section outputs by 24 to 31 fF where its track runs beside theirs, which moves VCM by 0.3 mV at most.

The plan's budgets of this stage stand as follows:

| Item | Budget | Drawn |
|---|---|---|
| phase-line load | 0.4 pF on each of P1, P1B, P2, P2B | about 0.14 to 0.26 pF at tt: the gates of the drawn blocks (phase generator notes) with the core's routes of 59 to 81 fF in place of the 60 fF estimates |
| wire on a virtual ground | 20 fF | 8.1 fF on X11 and X21, 17.8 fF on X12 and X22 (routes between the blocks) |
| VCM reset charge | 39 fF times the signal, at most 60 fF drawn | unchanged by the core, because the G and C plates lie inside the arrays. The branch bench takes 94 to 105 fF per volt from each plate into VCM at every corner (sign-off run of `signoff/arrays.toml`, same clone), which is not the plan's measure of the net charge, and in the model's budget the reset charge adds 1.58, 1.35 and 1.86 dB to the 4 MHz attenuation at tt, ss and ff (datasheet of the same run) |
| MIM area | 40,000 µm² | 38,175 µm² (`make rules` on the core) |
| phase-line edges | gap of at least 0.5 ns and EN before P1, at ff and -20 C | gap 0.650 ns and EN 0.105 ns ahead of P1 at ff, -20 C, on the core's lines (phase generator notes) |

The smallest loop margin in place is 57.5° (op-amp 21 in P1 at ff), against the project's 45° (analog core notes, section Loop margin in place).

The branch bench of `signoff/arrays.toml` now drives the arrays from the extracted phase generator, and section 1's largest branch error then reads 1.59% at ff against the project's 1.5% (I1). The same tree with the phase generator's schematic reads 0.46%, and a finer time step gives 1.76%, so the figure depends on the bench's phase edges and time steps by more than its margin. The cause is not located and the item stands in the pending list.

## Error model

The error and noise model (model notes) reproduces the transistors' stopband within 1.1 dB at every corner, and names its cause. The table compares the model with the sign-off run of `.ci/run` on a clean clone of commit 5129097 (whole filter on transistors with the extracted op-amp and the 2 pF load, every other block a schematic). The model figures are those of its block benches at the same corners (the bench `model_check` of that run for 4 MHz, and `make model` in the same clone, run folders `build/model`, for 1 and 5 MHz). The 1 MHz model figure is its signed error against H(z) relative to DC. The transistor figures are absolute, and were measured before `gain_error_db` counted the DC gain, so they hold the error of the shape alone (measurement notes). The ideal attenuation is 32.33 dB at 3.972 MHz and 49.08 dB at 4.974 MHz.

| Figure | Corner | Model | Transistors, extracted op-amp | Model less transistors |
|---|---|---|---|---|
| gain error at 1.021 MHz | tt | -0.028 dB | 0.041 dB (absolute) | |
| | ss | -0.057 dB | 0.032 dB (absolute) | |
| | ff | +0.017 dB | 0.004 dB (absolute) | |
| attenuation at 3.972 MHz | tt | 32.74 dB | 32.64 dB | +0.10 dB |
| | ss | 32.72 dB | 33.24 dB | -0.52 dB |
| | ff | 32.70 dB | 32.34 dB | +0.36 dB |
| attenuation at 4.974 MHz | tt | 51.22 dB | 51.00 dB | +0.22 dB |
| | ss | 50.80 dB | 51.75 dB | -0.95 dB |
| | ff | 51.43 dB | 50.36 dB | +1.07 dB |

### The stopband departs through VCM

On transistors the attenuation grows beyond H(z) with frequency, by 0.3 dB at 4 MHz and 1.9 dB at 5 MHz at tt. A diagnostic copy of the `tone_5m` deck at tt that saved every op-amp node (extracted op-amp, without the VOUT load, recorded in commit 5129097) showed the cause. Its run folder was not kept, so the figures of this paragraph cannot be remade from the project. At the sampling instants the outputs of op-amps 11, 12 and 21 lay within 2.5% of the ideal charge model, and VOUT - VCM lay 0.3 dB above it, but VCM itself carried 0.25 mV of the 5 MHz tone, about 1e-3 of the hold amplitude. The virtual grounds of op-amps 12, 21 and 22 followed VCM within 40 µV. Because VOUT is read against VSS and is only 0.85 mV at 5 MHz, VCM's share took about 2 dB off it.

The branch bench of the model shows where that charge comes from. Each reset of G and C in P1 takes the source-side plate, with its switch junctions and wire, from the signal back to VCM, and puts 39 fF times the signal on VCM (43.6 fF at ss, 32.1 fF at ff). VCM has 30.7 pF of decoupling and 38 kΩ of divider at tt. With VCM as a node of its own, the model gives VCM 0.8e-3 of the hold amplitude at 5 MHz, 17% below the transistors', and VOUT within 0.25 dB of them. Its budget at tt puts +0.61 dB of the 4 MHz attenuation on this reset charge and -0.30 dB on switch feedthrough, most of it the extra charge of the A branches' switches (6 fF for each 1 pF), with 0.08 dB from finite gain and 0.03 dB from settling. Above 5 MHz the model's response has a minimum near 5.6 MHz and then a floor near -63 dB, where the ideal H(z) falls to its zeros at 7.15 MHz. No transistor bench reaches that band.

The departure moves toward more attenuation, so it was left in place. A lower VCM impedance, or resets of the source-side plates to a rail as the A branch does, would remove it.

### The branch bench depends on its time step

The branch bench (`benches/model/branches.sp`) integrates the current of each held source over a period, and that charge depends on the largest time step. At tt, on the block figures of commit 5b17970 (extracted op-amp, other blocks schematic), a step of 200 ps in place of 100 ps changed the A branch's feedthrough from 6.07 to -0.55 fF and the model's 4 MHz attenuation from 32.738 to 33.066 dB, and a step of 50 ps changed them to 9.46 fF and 32.574 dB. A step of 25 ps stopped with "timestep too small" at 491 ns. The feedthrough term of the model is therefore known only to within a few fF, about 0.2 dB of the 4 MHz attenuation, which is well inside the 1.5 dB of the agreement row. The bench keeps its 100 ps step, because a finer one would move the figures of two locked rows, and this is still open.

## CPU time

Times are the wall time of each ngspice run in the sign-off run of `.ci/run` on a clean clone of commit 1105653 (one revision before the bias generator's PMOS switch and the start-up bench's 0.5 ns step, which change only the start-up bench), taken from the run folders. The machine has 8 cores and the sign-off ran eight runs at once, one thread each. Up to six more ngspice runs of this work shared the machine at the same time, so these wall times are longer than on an idle machine. The first cut's sign-off run, on an idle machine, took 235 s for the longest run (tone_5m at ss, 5.78 µs simulated).

| Bench | Simulated | tt | ss | ff |
|---|---|---|---|---|
| function | 4.2 µs | 325 s | 323 s | 325 s |
| tone_1m | 5.16 µs | 431 s | 446 s | 414 s |
| tone_4m | 5.43 µs | 428 s | 431 s | 453 s |
| tone_5m | 5.78 µs | 456 s | 462 s | 471 s |
| thd | 4.36 µs | 351 s | 386 s | 370 s |
| psrr | 4.36 µs | 288 s | 299 s | 283 s |
| power | 1.4 µs | 139 s | | |
| duty | 2.5 µs | 185 s | 190 s | 184 s |
| opamp_wake | | 66 s | 101 s | 91 s |
| startup | 20 µs | 42 s | 37 s | 33 s |
| opamp_gain, opamp_loop, noise | | 16 s or less | | |

The whole `.ci/run` took 20 min 52 s of wall time and 116.8 min of CPU time (user, from `/usr/bin/time`), the install, the tests and the two planted faults included (the faults took 96 s). The budget set before the design work was 6 minutes for the longest run and 20 minutes for the whole run on 8 cores. Against the first cut, the sign-off gained the supply-rejection bench at three corners, the gain bench, a longer function bench (4.2 µs in place of 3.4 µs), and a wake bench that drives the phase generator and steps both ways (66 to 101 s in place of 7 s, run again at every corner by the planted top-switch fault). The sign-off run of `.ci/run` on a clean clone of commit 1f269ab, on a machine with no other ngspice run, took 15 min 34 s of wall time (CPU time not measured), of which the spec check took 841 s and the planted faults 73 s.

### With the extracted op-amp

The sign-off run of `.ci/run` on a clean clone of commit c15ece8, with the extracted op-amp (fingers merged) in every bench and no other ngspice run on the machine, took 16 min 48 s of wall time and 109.8 min of CPU time (user, from `/usr/bin/time`, the install and the tests included). Its spec check took 928 s, and its faults check failed after 54 s (section The top-switch fault no longer reached the wake row), so the run stopped before `signoff/opamp.toml`, which takes about 12 s on its own. The longest runs were tone_5m (359 to 384 s) and tone_4m (352 to 364 s), and the wake bench took 66 to 84 s. These are close to the schematic's times in the table above, which were taken with more runs sharing the machine. Magic's netlist with a device for each finger would have roughly doubled them (section Magic's netlist ran three times slower).

### With the error model and the sequencer's sign-off

The sign-off run of `.ci/run` on a clean clone of commit 5129097 took 47 min 35 s of wall time and 236 min of CPU time (user, from `/usr/bin/time`, the install and the tests included), against the aim of 30 minutes. Its spec check took 1544 s and its faults check 1263 s. The error model's benches added most of it:
- `model_check` took 518 to 538 s at each corner, of which the transistor 4 MHz record took 387 s and the block benches about 130 s;
- each of the 20 samples of `model_mc` ran the block benches again, about 2 minutes each;
- `noise` took 125 to 150 s at each corner;
- the sequencer's `logic` took about 1 s and its `flow` about 60 s.

The planted fault `missing_i1_unit` reruns the 20 samples of `model_mc`, two at a time, which took 1261 s and set the length of the faults check. The block benches now run the wake bench beside the others, which took a sample from about 120 s to 62 s of wall time with the same figures (two samples at tt against the same seeds of the run above, recorded in commit 5a39121, whose run folder was not kept). The sign-off run of `.ci/run` on a clean clone of commit 5a39121, which has that change, took 40 min 7 s of wall time and 238 min of CPU time, with the spec check at 1571 s and the faults check at 793 s, and every figure of `spec/values.csv` equal to the run on commit 5129097.

### Stage times and cheaper model samples

`.ci/run` prints the wall time of each stage (install, tools, build, pytest, rules, sign-off) and the total when it ends, also after a failure. `make signoff` starts every configuration in `signoff/` at once, each into its own log (`build/signoff/NAME.log`), prints each log whole with its wall time as that configuration ends, and fails if any of them fails. `signoff run` uses every core for its own runs (eight runs at once on this machine), but the filter's run on commit 5a39121 used 238 min of CPU time in 40 min of wall time, which leaves about a quarter of the eight cores idle, so the small configurations can finish inside it. In the sign-off run of `.ci/run` on commit 24edce2 below, `signoff/opamp.toml` took 37 s and `signoff/arrays.toml` 80 s of wall time beside the filter's run.

The model's `mc` and `check` modes now run only the block benches that the 4 MHz response reads, so the op-amp noise bench is left out of every sample (it is still run by `report` and `noise`). The saving is small, because that bench takes about 1 s. Two samples of `model_mc` at tt (`signoff sim signoff/balfilt.toml model_mc --corner tt --samples 2 -j 1`, on the netlists of commit 5b17970, extracted op-amp, other blocks schematic) took 243.6 s of CPU time and 2 min 19 s of wall time with the old model and 277.8 s and 2 min 36 s with the new one, signoff's own steps included. Other work shared the machine during both runs, and the difference is that load rather than the change. Both gave 32.653 and 32.674 dB for seeds 1 and 2. In the first sample of the old model the block benches took 0 s (capacitors), 1 s (op-amp admittances), 4 s (gain), 7 s (phase generator), 35 s (branches) and 1 s (noise) in turn, and 65 s for the wake bench beside them, which sets a sample's wall time.

Two shorter branch benches were tried and dropped, because neither kept the model's figures within their printed digits. A 200 ps step took 33 s in place of 42 s but moved the figures (section The branch bench depends on its time step). Leaving out the all-VCM level, which the model does not read, took 34 s and moved the 4 MHz attenuation from 32.738 to 32.737 dB. The wake bench carries the locked wake row, so it was not shortened.

### With the arrays drawn

The planted I1 fault now reruns one model run with no mismatch (`model_nominal`) in place of the 20 samples of `model_mc`, which took the faults check from 793 to 98 s for all four faults. The sign-off run of `.ci/run` on a clean clone of commit 24edce2, with an empty HOME and no other ngspice run on the machine, took 27 min 12 s of wall time and 195 min of CPU time (user, from `/usr/bin/time`, the install and the tests included). Its stages took:

| Stage | Wall time |
|---|---|
| install (apt and pip, packages already on this machine) | 9 s |
| tools | 0 s |
| build (`make seq`) | 1 s |
| pytest | 18 s |
| rules (draws the four layouts) | 14 s |
| sign-off, three configurations side by side | 1590 s |
| total | 1632 s |

In the filter's configuration the spec check took 1486 s and the faults check 98 s. The op-amp's configuration took 37 s and the arrays' 80 s, both inside the filter's run. The run is inside the 30-minute aim, with 2 min 48 s to spare, but a machine that must download the packages adds the install's own time. That run failed one row (the model's agreement at ss, section Drawn S/H and capacitor arrays), and the model change that mends it does not change which benches run.

`make signoff` on a clean clone of commit 00bd532, which has the model change, met every row, and its filter configuration took 1248 s (spec check 1154 s, faults check 93 s) beside the other two. Its faults check failed the I1 fault, because the fault's build stopped in the kit's PCell library with "No such file or directory: /tmp/bondpad_code_pre.py". The library writes each preprocessed PCell module under a fixed name in the temporary folder and deletes it after loading, and the builds of the top-switch and I1 faults drew their layouts at the same moment. The run on commit 24edce2 had passed the same check, so the failure depends on timing. Each KLayout run of the layout rules now has a temporary folder of its own (commit 005bd7b), and `make -j4 layout` drew all four cells at once with the same GDS as one at a time.

The last `.ci/run` of this work, on a clean clone of commit a29323c with an empty HOME, passed every configuration in 21 min 47 s of wall time and 151 min of CPU time (user, from `/usr/bin/time`): install 8 s, tools 0 s, build 0 s, pytest 15 s, rules 11 s and sign-off 1273 s. The filter's spec check took 1164 s and its faults check 104 s with all four faults caught, and the op-amp's and arrays' configurations took 30 s and 67 s beside it. Every figure of its `spec/values.csv` equals that of `make signoff` on commit 00bd532, which the README quotes. The run on commit 24edce2 took 5 min 25 s longer with the same benches and no other ngspice run on the machine, and the cause of that difference was not found, so the time should be taken as 22 to 28 minutes.

### With the core drawn

The sign-off run of `.ci/run` on a clean clone of commit 9ae9da9, with an empty HOME and no other ngspice run on the machine, passed every configuration but the arrays' (SIGNOFF OPEN, on the pending item) in 34 min 27 s of wall time and 246 min of CPU time (user, from `/usr/bin/time`), against the aim of 30 minutes. Its stages took:

| Stage | Wall time |
|---|---|
| install (apt and pip, packages already on this machine) | 7 s |
| tools | 0 s |
| build (`make seq`) | 1 s |
| pytest | 11 s |
| rules (draws the six layouts and the core) | 18 s |
| sign-off, five configurations side by side | 2030 s |
| total | 2067 s |

The filter's configuration took 2004 s (spec check 1834 s, faults check 169 s with all four faults caught). Beside it, the op-amp's took 71 s, the arrays' 98 s, the support cells' 188 s and the core's 768 s. The CPU time rose from 151 to 246 minutes against the run on commit a29323c for three reasons, which were not measured apart:
- every whole-filter bench simulates the core's flat extraction, with the wires between the blocks and the extracted bias and phase generators, in place of the leaf cells;
- `signoff/core.toml` runs the 4 MHz record of the filter's configuration again at three corners, as its locked row asks, and extracts the whole core;
- the phase generator's bench now carries the drawn blocks' gates, about 20 s at a corner in place of a few seconds, inside every model sample and check, and `signoff/support.toml` checks and extracts the op-amp and arrays again for its benches' loads.

The previous run of this stage, on commit 05e2b6f, took 37 min 1 s with the same benches and failed the model's agreement row. The miss of the 30-minute aim stands, with its cause above. Shorter records of the core's 4 MHz row would move a locked figure, and were not tried.

### A slower machine hit the run time-out

`.ci/run` on a clean clone of commit d4a3c69 (text changes only against 1dc3c32), with an empty HOME, failed on a machine whose serial stages ran two to three times slower (pytest 39 s against 11 to 13 s, rules 56 s against 18 to 24 s). The core's configuration failed after 1914 s, because none of its three 4 MHz runs had ended at signoff's 30-minute limit for one ngspice run. The run was stopped at 53 min with the filter's configuration still running. On the same clone, each configuration run alone signed off with the figures of the run on commit 9ae9da9: the core's in 1204 s and the filter's in 5721 s (spec check 5208 s, faults check 511 s). On such a machine the whole-filter runs take 20 to 30 minutes each when eight share it, so `.ci/run` can't end inside 120 minutes there, whatever the time-out. No fix was made. Fewer or shorter whole-filter records would be the fix, and they are the same work as the 30-minute aim above.
