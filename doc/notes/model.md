# Error and noise model notes

The error and noise model (`balfilt/model.py`) is a charge model of the two E-type sections that is stepped through one sampling period, with the op-amps as transconductors. It gives the response at VOUT as the chip reads it, at the MCLK edge that starts slot 4, and folds every sampled noise source into the band. Its parameters come from block benches that it runs at the same corner (`balfilt/blocks.py`, decks in `benches/model/` and three of the project's own benches), so a change to a circuit reaches the model through its netlist and never through a typed figure.

## How it works

The nodes are the hold node, VCM, the virtual ground (X) and output (O) of each op-amp, and both plates of each switched capacitor. Every capacitor of the branch table sits between two of them:

| Branch | Between | Phase P1 | Phase P2 |
|---|---|---|---|
| D, B | X1 and O1, X2 and O2 | | |
| E | X1 and O2 | | |
| I | X2 and the section input (hold node, or O12) | | |
| G | plates g l and g r | both plates to VCM | l to the section input, r to X1 |
| C | plates c l and c r | both plates to VCM | l to O2, r to X1 |
| A | plates a l and a r | l to VDD, r to X2 | l to O1, r to VSS |

Each of G, C and A is one function in the code (`branch_g`, `branch_c`, `branch_a`) that gives the ties of its plates in a phase. The phase edges come from the phase generator bench, and split the period into segments. At the start of each segment the closed switches join nodes into groups, and the charge of every group that is not tied to VSS, VDD or the tracking input is kept. Within the segment each enabled op-amp drives its output with i = -gm (vX - vVCM) - gm vO / A0, VCM is held by its divider, and the network's capacitance matrix turns that into a linear system, which is solved exactly over the segment. One period is then a matrix from the state at the fall of SH to the state a period later, and the response at a frequency follows from it in closed form.

VCM is a node of its own, with its decoupling and divider, and not an ideal source. This matters, because each reset of G and C takes the charge of the source-side plate's parasitic (the junctions of the two transmission gates and the wire) and puts it on VCM. That charge follows the signal, so VCM carries about 0.25 mV at 5 MHz for a 0.3 V input on transistors (design notes, section Error model), and VOUT is measured against VSS.

With ideal parameters (the capacitors of the table, an op-amp of 10 S and a gain of 1e9, an ideal VCM), the model reproduced H(z) within 3e-7 dB at 1, 2, 4 and 5 MHz in a run outside the tests, and `tests/test_model.py` holds it to 0.01 dB.

## Parameters

| Parameter | Bench | What the bench measures |
|---|---|---|
| capacitors of every branch, hold, load | `capacitors` (written by the model) | one cmim of each drawn size at the corner, AC current at 1 MHz, the kit's mismatch switched off; the instances and wires are read from the netlist that the sign-off simulates: `cparasitic` estimates in a schematic, and plain capacitors in an extraction, each counted to ground on both of its nodes, except a coupling between the two nodes of an unswitched branch (D, B, E, I), which is added to that branch without mismatch |
| switch feedthrough, plate parasitics | `benches/model/branches.sp` | charge into each virtual ground and each section's VCM in one period, with IN, O1 and O2 stepped to VCM ± 0.3 V |
| op-amp gm0, Cin, Cout, go | `benches/model/opamp_ac.sp` | short-circuit currents at 1 MHz and 1 kHz |
| VCM conductance and capacitance | `benches/model/opamp_ac.sp` | admittance of VCM at 1 kHz and 5 MHz |
| op-amp DC gain A0 | `benches/opamp_gain.sp` | lowest open-loop gain over VCM ± 0.35 V |
| settling: gm and dead time after EN | `benches/opamp_wake.sp` | error of a 0.5 V wake against time, 4 to 28 ns after EN |
| phase edges | `benches/phasegen.sp` | each edge after its request edge |
| op-amp noise | `benches/noise.sp` | closed-loop output noise of one op-amp from `.noise` |

The wake curve sets the model's settling. The model's op-amp is placed in the wake bench's loop (feedback factor 0.5, 2 pF), and its transconductance is chosen so that its decay matches the curve's between the points well above the curve's floor, which is the median of its last four points. A dead time after EN then lays the curve over the bench's. At tt this gives 5.64 mS and 1.43 ns. The fitted curve lies within 2% of the bench's from 4 to 10 ns and 16% above it at 12 ns, and from 16 ns on the bench sits on a floor of about 0.04 mV that the model does not have (extracted op-amp, block benches at tt, recorded in commit 5129097, whose run folder was not kept). The small-signal transconductance of the AC bench (4.57 mS) is printed but not used, because it does not hold the fold node's pole.

The benches differ from the filter in these ways:
- The branch bench holds every virtual ground and every output with a source, where the filter has op-amps. Its phases come from the phase generator, driven by request sources.
- The op-amp bench holds the op-amp enabled, and holds its output or its input still with 1 F capacitors behind the test sources, where the filter has its branch network. Its DC level is set by an inductor from OUT to INN.
- The VCM admittance includes the gate of one op-amp, and the model adds the input capacitance of the other three.
- The capacitor bench measures one cmim of each size alone, so the plate parasitics come only from the branch bench and the wires from the netlist. Each virtual ground, output and plate takes its own extracted wire from its section's array, with its coupling to VCM as a capacitor to VCM. Any other extracted coupling between two nodes is counted as a capacitance to ground on each of them, unless it lies in parallel with an unswitched branch.
- Where the netlist holds the extracted core, each virtual ground and first output adds its route between the blocks, and O12 and VOUT take their routes from the core (analog core notes, section Extracted routes). Otherwise the core's schematic gives its wire estimates.
- The phase edges are taken from the request edges of the phase generator bench, so the sequencer's own clock-to-output delay is left out, and the read instant is four slots after the request edge.
- The S/H is taken as ideal: its tracking, its charge injection and its pedestal are not modelled. Neither are slewing or the fold-node pole, other than through the fitted wake.

## Terms of the error budget

Each term is switched on alone on top of the drawn capacitors (hold droop and wires included), with the rest ideal:
- finite gain: A0 from the gain bench;
- settling: gm and the dead time from the wake curve, with Cin and Cout;
- switch feedthrough: the charge that each switched branch delivers beyond its capacitor, from the branch bench;
- reset charge on VCM: VCM with its decoupling and divider, which takes the plate charges;
- capacitor mismatch: the standard deviation over 20 fixed seeds of every cmim instance drawn on its own.

The kit's cmim matching figure is 1% for 1 µm², falling as one over the square root of the area. It is the `agauss(1, 0.01, 1)` area term of the PDK's ngspice mismatch model of `cap_cmim`. Under `SIGNOFF_SEED` the model draws each instance from that figure with the seed, and runs its capacitor and branch benches with the kit's own cmim draw switched off, so that no capacitor is drawn twice. The transistors keep the kit's mismatch of that seed.

## Noise

The noise is an estimate, because ngspice has no periodic noise analysis. Each switched capacitor leaves kT C of charge at the node where it delivers, twice a period. The hold node leaves kT/Ch once. Each op-amp's closed-loop noise from `.noise` is sampled once a period, as a charge on its feedback capacitor. Each source is injected into the period map at the edge where its switch opens, and its transfer to VOUT is integrated from 0 to 2 MHz. The noise bench of the specification's stretch row runs this (`python3 -m balfilt.model noise`). The noise notes keep the checks of the `.noise` output.

## Failures met

- The plate parasitics first came out negative, because the sign of the charge into each section's VCM source was read the wrong way round, and the model refused them. The slope is now taken as the charge that the VCM source takes in at +0.3 V less that at -0.3 V, over 0.6 V.
- The A branch's feedthrough first made the stopband worse where it should partly offset the VCM charge. The branch bench measures the extra charge that the virtual ground delivers, which for a non-inverting branch means that its plate arrives with less charge. The model now takes that charge off the A plate, and leaves it on the virtual ground for G and C.
- The first wake fit gave a transconductance of 34 mS, because it took the wake loop's zero eigenvalue (the charge kept at INN) as its settling rate. The fit now takes the most negative one.
- A fit of the dead time alone, with the 4.57 mS of the AC bench, gave a curve that decayed about 20% too slowly (1.59 mV against the bench's 1.04 mV at 10 ns, tt). The fit now takes the transconductance from the curve's decay as well.
- Once the bias and phase generators were drawn, the wake curve at ff passed through zero at 10 ns (0.004 mV) on its way to a floor of 0.1 mV. The fit took the minimum as the floor, let the flat tail into the decay and gave 1.66 mS in place of 7.67 mS, and the model's 4 MHz attenuation at ff rose to 41.16 dB against the transistors' 33.31 dB, which failed the agreement row (sign-off run of `.ci/run` on a clean clone of commit 05e2b6f). The floor is now the median of the curve's last four points, and a test holds a curve with such a dip.
- With that fixed, the agreement at ff was still 1.61 dB against the row's 1.5 dB on the same run's block figures, with the model at 34.92 dB. The model then took section 1's X1, O1 and gr wires for every virtual ground, output and plate, although X2 carries 269 fF against X1's 183 fF, and it counted the 82 to 104 fF from each virtual ground to VCM's guards as a capacitance to ground. With each node's own wire and its coupling to VCM, the model gives 33.97, 33.57 and 34.61 dB at tt, ss and ff against the transistors' 33.44, 34.32 and 33.31 dB (`signoff sim signoff/balfilt.toml model_nominal` at the three corners on commit 9ae9da9, run build/try/model_nodes), so the agreement is 0.53, 0.74 and 1.29 dB.
- `python3 -m balfilt.model mc` without SIGNOFF_SEED printed the nominal attenuation as if it were a mismatch sample. It now fails with an error and exit status 1 unless SIGNOFF_SEED or `--seed` gives a seed.

## Tests

`tests/test_model.py` checks the model against cases with a known answer:
- with ideal parameters it equals H(z) within 0.01 dB at 1, 2, 4 and 5 MHz;
- with a finite gain of 30 and of 100 it moves the 1 MHz gain by what a second set of balances, one a phase at each virtual ground with vx = -vo / A0 and written out in the test, gives, within 5% and 10%;
- the wake bench's loop decays at gm / 5 pF, the hand value for feedback factor 0.5 and 2 pF, and the wake fit returns the transconductance and dead time of a curve made from them;
- a slower op-amp moves the 1 MHz gain, and half the transconductance moves it more than twice as far;
- capacitors drawn twice from one seed agree, from two seeds differ, and spread by 1% over the square root of the area;
- the hold node's kT/C passes as the signal does, and follows the ideal H(z) without the droop;
- a missing or garbled block figures file fails with a message.

The settling case has no exact hand value at 1 MHz, because the four op-amps settle as one coupled network, so only its direction and growth are checked there. `tests/test_blocks.py` checks the netlist reading, the signs of the branch slopes on a made-up log, the header with the kit's cmim draw taken out, and that a deck with an ngspice error fails.

## Using it

`python3 -m balfilt.model --corner ss --fin 4e6` runs the block benches at ss through `signoff sim benches/records.toml model_blocks` (about 2.5 minutes on one core, run folder `build/model/ss`) and prints every parameter, the gain relative to DC at the input frequency, its error against H(z), the noise of each source and the error budget. `--blocks FILE` reuses the block figures of an earlier run, and `--json FILE` writes the whole report for the datasheet. `make model` runs tt, ss and ff.

In `signoff/balfilt.toml` the model is three command benches, each of which runs the block benches at its own corner:
- `model_check` runs the model and the transistor 4 MHz record of the `tone_4m` bench and prints `agreement_db`, the absolute difference of the two attenuations;
- `model_mc` draws the capacitors from `SIGNOFF_SEED` and prints `atten_4m_db`, 20 samples at tt;
- `noise` prints `ktc_uvrms`, `opamp_uvrms` and `out_uvrms`.

The planted fault `tests/faults/missing_i1_unit.patch` leaves the unit cell of I1 out of section 1. The model reads the netlist, so its 4 MHz attenuation falls below the 28 dB of the mismatch row: 25.82 to 25.94 dB over the 20 samples in the faults check of the sign-off run of `.ci/run` on a clean clone of commit 5129097.
