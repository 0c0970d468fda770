# balfilt

balfilt is a fourth-order switched-capacitor Butterworth low-pass filter for the video path of a CCD camera readout chip, built on IHP SG13G2 with sg13_hv MOS, cap_cmim and rppd. It samples at 14.3 MHz, has a 2 MHz cutoff and unity DC gain, and runs from 3.0 to 3.6 V over -20 to 85 C. Its four folded-cascode op-amps use dynamic switching bias: each op-amp is biased only in the active half of the sampling period, in which every charge transfer happens, and draws no current in the other half. An op-amp output that is off floats, so VOUT is valid only at the end of the active phase.

```
 VIN ─50Ω─ [sh] ─ held ─┬─ G1 ─▶ [op-amp 11] ─ o11 ─▶ [op-amp 12] ─ o12 ─┬─ G2 ─▶ [op-amp 21] ─ o21 ─▶ [op-amp 22] ─ VOUT
                        └─ I1 ────────────────────────▶                  └─ I2 ────────────────────────▶
 MCLK ─ [balfilt_seq, VDDD] ─ p1r p2r shr holdr ─ [phasegen] ─ SH P1 P2 EN and complements, on VDD
 [biasgen] ─ decoupled bias lines to the four op-amps, VCM
```

The two sections are E-type biquads. Each has two integrators in a loop, with the branch capacitors sized from the coefficients of H(z):

H(z) = [-0.10573(1+z^-1)^2/(1-0.74578z^-1+0.16869z^-2)] × [-0.13976(1+z^-1)^2/(1-0.98582z^-1+0.54484z^-2)]

## Results

Every analog block is drawn, and the analog core (`balfilt_core`: the S/H, both sections, the four op-amps and the bias and phase generators) is extracted as one with the wires between the blocks. Every whole-filter bench simulates the core's extraction (Magic's, capacitance only, with each device's fingers merged by `make pex`), and every block bench its block's own. The sequencer is its synthesised netlist, run by d_cosim, with the kit's output buffers on transistors, which is why `signoff` marks the whole-filter rows "met on the schematic". The figures come from the sign-off run of `.ci/run` on a clean clone of commit 9ae9da9 (`signoff run` of each configuration in `signoff/`, run folders `build/signoff/NAME` of that clone), and the loop margins from `make positions` on the extracted core with the bench of commit 75195b7. The corners are tt (3.3 V, 27 C), ss (3.0 V, -20 C, slow passives) and ff (3.6 V, 85 C, fast passives). The whole-filter rows are transistor-level, with the sequencer's logic run by d_cosim (see the design notes).

Every sign-off bench loads VOUT with a fixed 2 pF. A chip that reads VOUT with a sampler of its own is closer to `make reader`, which connects the same 2 pF only in the second half of P2 and keeps its charge between reads. At ss it gave a gain error against H(z) of 0.133 dB at 1.021 MHz (0.095 dB with the fixed load) and a THD of -52.02 dBc (-51.32 dBc) with the extracted leaf cells and the schematic bias and phase generators (`make reader` on a clean clone of commit 00bd532), and it was not run on the core. The function, tone and THD benches drive VIN with a DC level of VDD/2, not from VCM (the supply-rejection bench takes it from VCM), and every whole-filter bench starts from an operating point with VCM at VDD/2 and the integrators empty. The tone and THD records run from 2.385 µs after that start (the THD record to 4.343 µs), within a few of the divider's 1.2 µs time constants, so VCM has not yet settled at its running level. The THD and output-offset figures hold under these conditions and were not taken with VIN's DC level from VCM after VCM has settled. The datasheet (`doc/datasheet.md`, made by `make datasheet` from the same run as the table) holds the same figures with the model's error and noise budgets.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| DC gain | ±0.5 dB | -0.187 dB | -0.143 dB | -0.228 dB | met, transistors, extracted core |
| attenuation at 3.972 MHz (row at 4 MHz) | ≥ 28 dB | 33.44 dB | 34.32 dB | 33.31 dB | met, transistors, extracted core |
| attenuation at 4.974 MHz (row at 5 MHz) | ≥ 40 dB | 51.82 dB | 53.50 dB | 51.79 dB | met, transistors, extracted core |
| gain error against H(z) at 1.021 MHz (row at 1 MHz) | ≤ 0.5 dB | 0.161 dB | 0.084 dB | 0.222 dB | met, transistors, extracted core |
| THD at 510.7 kHz, 0.6 Vpp | ≤ -46 dBc | -65.67 dBc | -51.62 dBc | -65.27 dBc | met, transistors, extracted core |
| op-amp wake error 15 ns after EN, both step signs | ≤ 2 mV | 0.029 mV | 0.460 mV | 0.103 mV | met, extracted op-amp, bias and phase generators |
| op-amp phase margin, feedback factor 0.5, 2 pF | ≥ 55° | 77.1° | 79.6° | 74.1° | met, extracted op-amp and bias generator |
| average power, 50% bias duty | ≤ 20 mW | 14.55 mW | | | met, transistors, extracted core (the row is at tt) |
| start-up after a 1 µs ramp, op-amp tail and top source within 5% | ≤ 10 µs | 1.36 µs | 1.36 µs | 1.43 µs | met, extracted bias generator and op-amps |
| attenuation at 4 MHz under mismatch, 20 samples | ≥ 28 dB | 33.87 dB (worst) | | | met, model (the row is at tt) |
| model against transistors, attenuation at 3.972 MHz | ≤ 1.5 dB | 0.53 dB | 0.74 dB | 1.29 dB | met, model against the extracted core |
| sequencer testbench, failed checks | 0 | 0 | | | met, RTL in Icarus |
| sequencer reset test, unknown outputs | 0 | 0 | | | met, synthesised netlist in Icarus |
| sequencer flow, worst setup and hold slack at slow and fast | ≥ 0 ns | 0.105 ns | | | met, routed by the stock OpenROAD flow |
| sequencer flow, routing and antenna violations | 0 | 0 | | | met, routed by the stock OpenROAD flow |
| output noise in 2 MHz (stretch, estimate) | ≤ 300 µV | 482 µV | 424 µV | 558 µV | not met, model |
| power against bias held on (stretch) | ≤ 55% | 53.5% | 53.9% | 53.0% | met, transistors, extracted core |
| op-amp DC gain over VCM ± 0.35 V (project's row) | ≥ 60 dB | 67.4 dB | 67.5 dB | 61.5 dB | met, extracted; missed at 85 C and 3.0 V (pending) |
| supply rejection, 10 mV at 1.021 MHz on VDD (project's row) | ≥ 20 dB | 20.77 dB | 21.74 dB | 21.11 dB | met, transistors, extracted core |
| THD with room for layout (project's row) | ≤ -49 dBc | -65.67 dBc | -51.62 dBc | -65.27 dBc | met, transistors, extracted core |
| model's 4 MHz attenuation with no mismatch (project's row) | ≥ 28 dB | 33.97 dB | 33.57 dB | 34.61 dB | met, model |
| smallest loop margin in the filter, op-amp 21 in P1 (project's figure) | ≥ 45° | 62.6° | 67.5° | 57.5° | met, extracted core (`make positions`, run `build/positions`, commit 75195b7) |
| largest branch error against its ratio to D, section 1 (project's row) | ≤ 1.5% | 0.66% | 0.58% | 1.59% | missed at ff (pending), extracted arrays and phase generator (`signoff/arrays.toml`) |
| largest branch error against its ratio to D, section 2 (project's row) | ≤ 1.5% | 1.31% | 0.98% | 1.21% | met, extracted arrays and phase generator (`signoff/arrays.toml`) |
| S/H gain error over VCM ± 0.3 V (project's row) | ±0.35% | 0.110% | 0.069% | 0.133% | met, extracted S/H, arrays and phase generator (`signoff/arrays.toml`) |
| start-up on the drawn bias generator (`signoff/support.toml`) | ≤ 10 µs | 1.36 µs | 1.36 µs | 1.43 µs | met, extracted bias generator and op-amps |
| smallest gap between SH, P1 and P2 on the drawn loads (project's row) | ≥ 0.5 ns | 0.871 ns | 0.938 ns | 0.851 ns | met, extracted phase generator with the core's line routes (`signoff/support.toml`) |
| attenuation at 3.972 MHz of the drawn core (`signoff/core.toml`) | ≥ 28 dB | 33.43 dB | 34.44 dB | 33.35 dB | met, transistors, extracted core and extracted sequencer buffers |

The tone frequencies are the nearest ones that put a whole number of cycles in a short record of samples. The attenuation rows are measured a little below 4 and 5 MHz, where the ideal attenuation is smaller, so the figures are on the safe side. Everything that is not met or not built is on the pending list (`signoff/pending`), which `make test` prints. Every drawn cell and the core have zero DRC errors and match their schematics in LVS (same run): `signoff/opamp.toml`, `signoff/support.toml` and `signoff/core.toml` are SIGNOFF PASS, and `signoff/arrays.toml` is SIGNOFF OPEN on section 1's branch error at ff. The 4 MHz row of `signoff/core.toml` runs the same bench on the same netlist as the filter's, but that configuration extracts the kit's output buffers of the sequencer where the filter's simulates their schematic, which moves the request edges by about 0.1 ns and the attenuation by up to 0.12 dB. The design notes compare every whole-filter figure on the extracted leaf cells and on the extracted core, and before that on the schematic arrays, and the model with the transistors. The noise is the model's estimate, with each sampled source counted once, and the noise notes record three attempts to lower it.

The output offset (VOUT less VIN at VIN = VDD/2, no row) is -9.7, -7.7 and -11.3 mV at tt, ss and ff (function bench of the same run, read from 2.0 to 2.4 µs after the operating-point start). It was not measured with VIN's DC level from VCM after VCM has settled. With the schematic S/H and arrays it was 12.1, 10.3 and 16.7 mV (`make corners`, run `build/corners`, recorded in commit c15ece8, before VOUT was loaded with 2 pF). Before the layout, 5 mismatch samples of the schematic at tt spread it from -3.9 to 20.0 mV (`make mismatch`, run `build/mismatch/filter`, recorded in commit 1a32667). Two of those five samples started from ngspice's transient operating point, which the pending list keeps open. The mismatch run was not repeated with the extracted op-amp.

### Ready time

After the supply ramp starts, the op-amp currents are within 5% of their final values after 1.4 µs and the bias lines within 5 mV after 4.5 µs at the worst sign-off corner (ss), helped by a power-up boost in the bias generator (start-up bench of the same sign-off run, extracted bias generator and op-amps; `lines_us` is printed beside the row). The drawn bias generator is slower on its lines than the schematic's 2.8 µs, because the end of the boost hands the lines the charge of its switch nodes' wiring (bias generator notes). At 85 C and 3.0 V the schematic took 2.2 µs and 4.3 µs (`signoff sim` of the same bench at the crossings of `benches/crossings.toml`, run `build/crossings/startup`, recorded in commit c15ece8, extracted op-amp; `make crossings` runs the same bench), and the crossings were not run on the drawn bias generator. The integrators then work off whatever charge they hold: from every integrator at a rail, VOUT comes within 1 mV of its settled samples after 2.4 µs at tt, ss and ff (`make corners`, run `build/corners`, recorded in commit c15ece8, extracted op-amp, before VOUT was loaded with 2 pF; the recovery bench was not run again). At the sign-off corners you should therefore allow about 7 µs after the supply ramp starts before you use VOUT. This is the sum of the two runs, because no single run covers both. Under mismatch the lines took up to 8.0 µs at tt (20 samples of the start-up bench, schematic, recorded in commit 1fcd4ac, whose run folder was not kept, so the figure cannot be remade from the project), so allow 10 µs where that matters. A supply dip that stays above about 1.4 V does not restart the boost, and the lines then take up to about 7 µs to recover (6.2 to 7.4 µs in the dip runs of the review of the repairs, schematic, whose run folders were not recorded; see the bias generator notes).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VIN | input | VCM ± 0.3 V | signal, from a 50 Ω source |
| VOUT | output | VCM ± 0.3 V | valid at the end of P2, 2 pF load |
| VCM | output | above VDD/2 while the filter runs | analog ground, for decoupling, the source's DC level and the reference of the circuit that reads VOUT |
| MCLK | input | 1.2 V CMOS | 8 × 14.3 MHz = 114.4 MHz, 1 ns edges |
| RSTN | input | 1.2 V CMOS | synchronous sequencer reset, low active |
| DUTY0, DUTY1 | input | 1.2 V CMOS | bias duty of 4 + DUTY slots out of 8 (0 gives 50%) |
| HOLD | input | 1.2 V CMOS | bias held on, for comparison with the same filter without gating |
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | sequencer supply |
| VSS | supply | 0 V | ground |

The sequencer counts MCLK in eight slots of 8.74 ns. Each rising MCLK edge with RSTN low parks it in slot 7 (S/H tracking, op-amps off), and the first rising edge with RSTN high starts slot 0. SH falls at the start of slot 0, which is the sampling instant of VIN. P1 covers slots 0 and 1 and P2 slots 2 and 3, and you read VOUT on the MCLK edge that starts slot 4, where P2 ends. P2 falls about 4.1 ns after that edge (function bench at tt in the sign-off run of `.ci/run` on commit 1f269ab, schematic) and EN about 1.1 ns after P2 (tt, `make corners`, run `build/corners`, recorded in commit 1a32667, schematic), so every output is still driven when it is read.

VIN must take its DC level from VCM, and a circuit that reads VOUT should take its reference from VCM. The divider holds VCM at mid-supply while the filter is idle. While the filter runs, VCM sits above mid-supply. Above the divider's corner of about 140 kHz VCM follows 0.44 of the ripple on VDD, because its decoupling has 1.8 pF more to VSS than to VDD. That share cancels the charge of VCM that the A branches' top plates take from the second integrators every period (capacitor array notes). The supply rejection holds only when the input moves with VCM. At power-up VCM starts from the same share of VDD and moves to its running level with the divider's time constant of about 1.2 µs (an estimate from the divider and decoupling, not simulated).

Above 3.3 V every gate driven from rail to rail is above the kit's 3.3 V rating of the HV gate oxide. The design keeps those devices at the rated lengths (0.6 µm NMOS, 0.5 µm PMOS), but you should treat operation between 3.3 and 3.6 V as a stress condition.

## Simulation of the sequencer

The sequencer is synthesised to the kit's sg13g2 cells, and `make seq` writes that netlist both as transistors (`build/seq/balfilt_seq.spice`) and as the Liberty functions of the same cells, compiled for Icarus. The whole-filter benches run the second through ngspice's d_cosim, and its four outputs leave through sg13g2_buf_2 cells on transistors. On transistors the sequencer took about 70% of a whole-filter run (83 s against 25 s without it, in two runs of the function deck at tt cut to 0.5 µs, schematic, from the first cut's work, whose run folders were not recorded), and ngspice stopped at MCLK edges with "timestep too small" in six of the seven whole-filter settings that were tried. The design notes give the details.

Because d_cosim draws no supply current, VDDD feeds only the level shifters of the phase generator and the four output buffers in every whole-filter bench. The power bench prints that part of the power as `vddd_mw`, and `avg_mw` holds both supplies. The switching power of the sequencer's own logic is therefore left out of the power and duty rows. It is estimated at about 0.06 mW (design review, section Review of the signed-off filter, not simulated), under 0.5% of the power row.

## Using it

You need ngspice, Yosys (with read_slang), Icarus Verilog, KLayout, Magic, Netgen, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with numpy, scipy, matplotlib and the klayout module, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.

| Command | What it does |
|---|---|
| `make typ` | runs the whole filter at the typical corner and prints its figures |
| `make test` | runs the product tests, then `signoff run` on each configuration in `signoff/` |
| `make corners` | every whole-filter and block bench at tt, ss and ff |
| `make crossings` | each block's shortest bench and the whole filter at the crossings outside the sign-off corners (`benches/crossings.toml`) |
| `make mismatch` | fixed-seed mismatch: 20 samples of the op-amp and start-up benches, 5 of the whole filter |
| `make positions` | loop gain of each op-amp in its place in the extracted core, in P1 and P2 (`balfilt/positions.py`, run `build/positions`) |
| `make reader` | the 1 MHz tone and THD at ss with a switched 2 pF reader at VOUT in place of the fixed 2 pF (`benches/records.toml`, run `build/reader`) |
| `make seq` | synthesises the sequencer and writes its transistor netlist to `build/seq/` |
| `make biquads` | regenerates both biquad netlists from `scripts/gen_biquad.py` |
| `make layout` | draws the op-amp (`layout/opamp.py`), the S/H and both capacitor arrays (`layout/arrays.py`), the phase generator (`layout/phasegen.py`), the bias generator (`layout/biasgen.py`) and the analog core that places and wires them (`layout/core.py`) into `build/layout/` |
| `make drc` | runs the PDK's KLayout DRC deck on each drawn cell, on one thread, density rules left out |
| `make lvs` | matches Magic's extraction of each drawn cell against its netlist in `cells/` (`signoff extract`) |
| `make pex` | writes each extracted cell with its fingers merged to `build/layout/CELL.spice`, the netlists that every bench simulates (the core's for the whole filter, each block's own for its block benches) |
| `make rules` | measures LU.b, the wide-line spacing and the MIM area of each drawn cell (`python3 -m balfilt.rules`) |
| `make layout-plot` | writes the layout pictures of the op-amp, the arrays, the phase and bias generators and the core to `doc/` (`layout/plot.py`) |
| `make logic` | runs the sequencer's testbench on the RTL and its reset test on the synthesised netlist in Icarus (`benches/logic/`) |
| `make flow` | takes the sequencer through the kit's stock OpenROAD flow and prints its slack at the slow and fast corners and its violations (`flow/run.sh`) |
| `make model` | runs the error and noise model at tt, ss and ff on its block benches (`python3 -m balfilt.model`, run folders `build/model/`) |
| `make datasheet` | runs the model and writes `doc/datasheet.md` and its plots from the last sign-off run, naming its commit when you set `RUN_COMMIT` (`scripts/datasheet.py`) |
| `make duty-sweep` | runs the power bench at tt for every bias duty, DUTY 0 to 3 and HOLD, into `doc/duty_sweep.md` and `doc/power_duty.png` (`scripts/duty_sweep.py`, run `build/duty_sweep`) |

The simulation targets run one ngspice run a core (set `JOBS=N` to change that), write their runs under `build/`, and end by printing the table of their figures.

`signoff` is required: the filter is signed off only when the last line of `signoff run` is `SIGNOFF PASS` for each of `signoff/balfilt.toml` (the whole filter and its blocks), `signoff/opamp.toml` (the drawn op-amp alone: DRC, LVS, extraction and its phase margin), `signoff/arrays.toml` (the drawn S/H and capacitor arrays: DRC, LVS, extraction, the branch ratios and the S/H gain), `signoff/support.toml` (the drawn bias and phase generators: DRC, LVS, extraction, the start-up row and the phase gap) and `signoff/core.toml` (the analog core drawn and extracted as one: DRC, LVS, extraction and its 4 MHz attenuation). `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, and this release is not signed off.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: `sh`, `opamp`, `biasgen`, `biquad1`, `biquad2` (generated), `phasegen`, the analog core `balfilt_core` that holds them, and the top `balfilt`, which is the sequencer and the core |
| `rtl/balfilt_seq.sv` | the sequencer |
| `flow/` | the sequencer's OpenROAD flow: its script, configuration and constraints |
| `layout/` | the layout scripts of the op-amp, the S/H and capacitor arrays, the phase and bias generators and the analog core, their shared wire and via helpers, and the script of the pictures |
| `scripts/` | the generators of the biquads and of the sequencer netlist, the finger merge of the extracted cells, the phase lines' wires from the core's extraction, and the datasheet and duty-sweep scripts |
| `benches/` | plain ngspice decks, one for each row of the specification and a few for the design notes, the error model's block decks (`benches/model/`), the sequencer's testbenches (`benches/logic/`), and the configurations of the crossings, the duty sweep and the benches without a row |
| `balfilt/` | the error and noise model and its block benches, the measurement code (sine fit, sample picker, ideal response, `.noise` reader) and the layout rule script |
| `signoff/` | the sign-off configurations of the filter, the drawn op-amp, the drawn arrays, the drawn bias and phase generators and the drawn core, their locked limits and the pending list |
| `doc/` | the datasheet (generated), design review table, design notes, the notes of each block and of the model in `doc/notes/`, the duty sweep, and the plots |
