# balfilt design notes

These notes keep what was learned while the first whole circuit was built: the failures met, with their cause and fix, and the measured CPU times. The notes of each block are in `doc/notes/`: the op-amp and bias generator (`opamp.md`), the sequencer and phase generator (`phasegen.md`), the sine fit (`measure.md`) and the noise estimate (`noise.md`).

## Whole filter

### The hold node was shorted to the HOLD pin

The first whole-filter run railed VOUT at 0.1 V. The top level named the S/H node `hold`, and ngspice folds case, so the node was the HOLD port, which the benches tie low. The node is now `held`. A block's internal nets must not reuse a port name in any case.

### The operating point had no solution

The cross-coupled NANDs of the phase generator have no unique operating point, and every capacitor plate between two open switches floats. ngspice's gmin and source stepping both failed. The benches now preset the phases to their slot-7 values with `.nodeset`, and give every node a shunt to ground (`.option rshunt`).

The shunt is 1 TΩ. It leaks about 2 pA from a node at mid-supply, which moves a 1 pF node by 0.1 µV in a period.

Under mismatch the operating point still failed in two of five samples of the whole filter (seeds 3 and 5, run `build/mismatch/filter`), with every gmin and source step failing. In the slot-7 state all four op-amps are off, so their internal nodes are set only by leakage and the shunt, and the solution is badly conditioned. A shunt of 100 GΩ solved seed 3 but not seed 5, and one of 10 GΩ still failed in 5 of 20 samples of a diagnostic deck outside CI that only solves the operating point (run `/tmp/lead/optest_mc`). With the first cut's bias generator in those five samples, two still failed, so the boost is not the cause. ngspice's own fallback, an operating point found by a short transient, failed with its default 100 ns step. With 1 ns steps over 1 µs it solved seeds 3 and 5 at 1 TΩ and three of the failing samples at 10 GΩ, the only ones tried. The shunt stays at 1 TΩ, and the configuration sets `optran 1 1 1 1n 1u 0`, which keeps the normal iteration, gmin and source stepping first, so a circuit that solved before solves as it did. Note that in a sample that falls back to the transient, the integrators start from that transient's state and not from the `.ic` values (VOUT started at 1.21 V in place of 1.65 V in the three samples at 10 GΩ), so the filter takes its recovery time from there.

### The integrators started full

With the shunt, the floating virtual grounds solved near 0 V and the op-amp outputs near 3 V, so each integrating capacitor started with almost 3 V on it. The outputs railed and took the first microseconds of the run to recover. The benches now set the virtual grounds, the op-amp outputs and the hold node to VDD/2 with `.ic`, which is the state after a long idle at VIN = VDD/2. A real chip starts from any state, so you should not read VOUT in the first 2 µs after power-up and reset.

### The sequencer on transistors stopped the transient

With the synthesised sequencer as kit cells on transistors, ngspice stopped at MCLK edges with "timestep too small, trouble with node mclk". The sequencer alone, with MCLK through its 50 Ω source, stopped the same way with the gear method, and ran with the trapezoidal method, with MCLK driven without the source, or with 500 fF on MCLK. Once the integrators started at VDD/2, the whole filter stopped at 0.16 to 0.95 µs in six of the seven 1.2 µs runs tried (gear or trapezoidal, reltol 1e-4 or the default, itl4=50, 500 fF on MCLK). The seventh, trapezoidal with the default reltol and itl4=50, reached 1.2 µs; it was not taken further, because the sequencer's CPU cost stayed and no corner or longer run was tried with it. The sequencer also took about 70% of the CPU time of a run. Two runs of the function deck at tt, cut to 0.5 µs (schematic, gear, default reltol), took 83 s with the transistor sequencer and 25 s with its four outputs driven by pulse sources instead. The plan's fallback therefore applies: the whole-filter benches run the same synthesised netlist through d_cosim in Icarus, as the Liberty functions of its kit cells, and its four outputs leave through sg13g2_buf_2 cells on transistors. `make seq` still writes the transistor netlist (`build/seq/balfilt_seq.spice`), for the sequencer's own bench.

### The sequencer counted every MCLK edge twice

Through d_cosim, the first runs showed P2 every four slots. The input bridge had a band between its low and high thresholds, so each rising MCLK edge reached Icarus as 0 to X and then X to 1, and Verilog counts both as rising edges. The bridge now has one threshold at half VDDD. The DC gain of those runs (0.20 dB at tt) was made at twice the sampling rate and is not used.

### THD read the start-up transient

The first THD figures of a sign-off run (schematic) were -47.9, -44.6 and -50.5 dBc at tt, ss and ff, with a residual of 0.4 to 0.6 mV rms beside the fitted tone. Fitting the samples of that ss run from 0.9, 1.25 and 1.6 µs gave "harmonics" of 8 to 17 mV, 2 to 3.6 mV and 0.7 to 1.1 mV, which fall by the slowest pole of the filter (radius 0.74 a period). They were the transient of the tone's start, not distortion. Every tone record now starts at 2.385 µs, 31 periods after the filter starts, where that transient is below 0.1 mV. The next sign-off run (schematic) gave -52.7, -47.2 and -52.5 dBc.

### The period check refused a whole cycle

The sine fit first required the first and last sample to lie a whole period apart, which refuses a coherent record of exactly one cycle (14 samples span 13 intervals). It then required N sample intervals to cover the period to within 1e-9, which refused the simulated samples, whose instants are a few ps off. A record now counts N intervals and may fall 1% short of a period, which still refuses a record one sample short of a cycle of up to 100 samples.

### The power benches read a supply they had not saved

The power and duty decks computed power from `v(vdd)[0]` but saved only the supply currents, so the first sign-off run gave no power figure. Both decks now save the two supply voltages as well.

### Simulator tolerances

ngspice sets the truncation tolerance to 1 when a circuit holds XSPICE devices, which made a run four times slower. The configuration sets it back to 7 (`xtrtol=7`) and leaves the relative tolerance at its default. In two runs of the function deck at tt (schematic, both with the sequencer at twice the rate, as above), the DC gain was 0.2077 dB with these settings and 0.2031 dB with `reltol=1e-4` and the XSPICE truncation tolerance of 1, and the run took 3.5 minutes in place of 13.6.

## CPU time

Times are the wall time of each ngspice run in `signoff run signoff/balfilt.toml` on this machine (8 cores, one thread a run, eight runs at once), taken from the run folders. Each run had a core to itself, so wall time and CPU time agree to a few percent.

| Bench | Simulated | tt | ss | ff |
|---|---|---|---|---|
| function | 3.4 µs | 137 s | 143 s | 137 s |
| tone_1m | 5.16 µs | 206 s | 212 s | 210 s |
| tone_4m | 5.43 µs | 213 s | 222 s | 215 s |
| tone_5m | 5.78 µs | 227 s | 235 s | 235 s |
| thd | 4.36 µs | 177 s | 189 s | 181 s |
| power | 1.4 µs | 56 s | | |
| duty | 2.5 µs | 103 s | 102 s | 99 s |
| opamp_wake | | 7 s | 7 s | 7 s |

The longest run is tone_5m at ss, 235 s. The whole sign-off run took 7 min 43 s of wall time and 55.6 min of CPU time (user), the two planted faults included. The plan's budget was 6 minutes for the longest run and 20 minutes for the whole run on 8 cores.
