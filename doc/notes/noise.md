# Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise of the filter is an estimate. The error and noise model (`python3 -m balfilt.model`) takes one op-amp's closed-loop noise from `.noise`, adds kT/C, and carries every source through the same charge model of the four integrators that gives the filter's response. The result is the noise of the VOUT samples, read at the end of P2 and integrated from 0 to 2 MHz.

## How the estimate is made

The charge model steps the whole switched-capacitor network through one period, phase by phase, with the drawn capacitors, the op-amp model and the phase edges that the block benches measure at the corner. Each noise source is a white sequence of one sample a period, added as a charge at the node and edge where the circuit leaves it. The model finds the transfer of each source to VOUT, takes its one-sided density as 2σ²/fs times the squared transfer, and integrates it over 0 to 2 MHz (801 points).

| Source | Node | Edge | Variance a period |
|---|---|---|---|
| G and C, both sections | X1 of the section | end of P2 | 2kT·C of charge (one kT·C for each opening) |
| A, both sections | A's plate on X2 | end of P2 | 2kT·A of charge |
| hold capacitor and its wire | hold node | fall of SH | kT·Ch of charge |
| op-amp 11 and 21 | X1 of the section | end of P2 | v²·D² of charge |
| op-amp 12 and 22 | X2 of the section | end of P2 | v²·B² of charge |

The capacitors are the drawn ones at the corner, G and I with their hold-droop correction, and the temperature is the corner's. v² is the integrated closed-loop output noise of one op-amp on `benches/noise.sp`, which runs `.noise` on one op-amp with its own bias generator, enabled, at a feedback factor of 0.35 and 1 pF of total load, from 1 kHz to 10 GHz. Each op-amp's output noise is thus taken as sampled once a period and held as a charge on its feedback capacitor. The same v² is used at all four positions.

The model prints each source's share (`noise kT/C, G1: ... uV`, `noise op-amp 11: ... uV`) and then `ktc_uvrms`, `opamp_uvrms` and `out_uvrms`, their root-sum-square. The sign-off bench `noise` runs `python3 -m balfilt.model noise` on the block benches at its corner. From the shell, `python3 -m balfilt.model --corner tt` runs the block benches through `signoff sim benches/records.toml model_blocks` (folder `build/model/tt`) and prints the whole report. `--blocks FILE` reuses a block figures file (`build/model/tt/spec/model_blocks/tt/blocks.json`) without simulating, so you can edit a copy of it, for example `opamp_noise_v2` or a capacitor, to see what a change would give.

## Results

The stretch row is 300 µV. The model at tt gives these figures. The extracted row is the `noise` bench of the sign-off run of `.ci/run` on a clean clone of commit 5129097 and `make model` in the same clone, which the datasheet of commit 5a39121 was generated from. The schematic row was run on a copy of the tree with the `[[cell]] opamp` block removed from its `signoff/balfilt.toml` (recorded in commit 5a39121, whose run folder was not kept).

| Op-amp | opamp_noise_uvrms | ktc_uvrms | opamp_uvrms | out_uvrms |
|---|---|---|---|---|
| extracted | 218.8 | 185.2 | 440.4 | 477.8 |
| schematic | 220.5 | 185.2 | 443.9 | 481.0 |

The op-amps give most of it: op-amps 11 and 21 give 279 and 271 µV, op-amps 12 and 22 give 138 and 154 µV (extracted, same run). Of the kT/C terms, G and C of both sections give 76 to 84 µV each, A gives 57 and 64 µV, and the hold capacitor 18 µV. The stretch row is not met.

On the noise bench at tt (schematic, a run recorded in commit 5a39121 whose folder was not kept), the op-amp's closed-loop noise splits by device as follows.

| Devices | Share of v² |
|---|---|
| input pair XM1, XM2 | 28.7% |
| top sources XP1, XP2 | 28.6% |
| mirror sinks XN1, XN2 | 27.9% |
| output resistor XRZ | 5.1% |
| VCM divider XRV1, XRV2 | 5.2% |
| cascodes and the rest | under 3% each |

Channel noise (idid) is 62% of the total, the induced gate noise and the gate resistance about 10% each, and flicker noise 5%. At tt the input pair runs at gm/Id = 11.6, the top sources at 3.4 and the sinks at 6.3 (gm of 4.8, 3.3 and 3.6 mS). The per-device figures are sums of each device's component densities, because ngspice's own device totals (noise1 vectors without a suffix, and the noise2 totals) do not add up to onoise_total. The components add up to 226.5 µV against 220.5 µV, because some of them are correlated.

## Attempts on the stretch row

Each attempt was run on a copy of the tree with the schematic op-amp (the `[[cell]] opamp` block removed from the copy's `signoff/balfilt.toml`), so compare it with the schematic row above. None was taken into the design, and none of the changed copies was committed. The attempts were recorded in commit 5a39121, and their run folders were not kept, so the figures of this section cannot be remade from the project. Attempts 1 and 2 are described fully enough to be made again by hand. The other rows' figures before the change (wake, margin, gain and power) are the schematic's from the op-amp notes (section Figures), not rerun here.

| Attempt | opamp_noise_uvrms | ktc_uvrms | opamp_uvrms | out_uvrms at tt | Cost in the other rows |
|---|---|---|---|---|---|
| before | 220.5 | 185.2 | 443.9 | 481.0 | |
| 1, sinks and top sources at lower gm/Id | 197.1 | 185.2 | 396.7 | 437.8 | gain 59.19 dB at ff (row 60 dB missed), wake 0.544 mV at ss, margin 74.1° at ff |
| 2, capacitors and op-amp current × 1.4 | 193.5 | 157.5 | 389.0 | 419.7 | power 20.13 mW at tt (row 20 mW missed), wake 0.241 mV at ff, margin 70.3° at ff |

Neither attempt reaches 300 µV. The ss and ff corners were not run for the attempts, because neither came near the row at tt.

### Attempt 1: lower noise factor

The sinks XN1 and XN2 went from 120/1 µm to 50/1.2 µm, which takes their gm/Id from 6.3 to 4.0 at the same current. Their drain voltage rose with them because VBNC was raised by 0.27 V, with the cascode diode XDNC and its boost copy XBDNC lengthened from 1.8 to 2.8 µm. The top sources XP1 and XP2 went from 100/0.5 µm to 60/0.6 µm, with their replica XDP (1.08/0.6 µm) and its boost copy XBDP (10.8/0.6 µm) scaled with them, which takes their gm/Id from 3.4 to 2.2. Every switched gate kept its length.

On the noise bench at tt the sinks alone gave 208.4 µV, and both changes 197.1 µV. The top sources then sit 0.12 V above their saturation voltage at tt (0.53 V against 0.65 V), against 0.26 V before, and lose 2% of their current. That headroom is exactly what the gain row at the top of the swing needs, so the DC gain at ff fell from 61.5 to 59.19 dB and the row is missed. The wake error at ss rose to 0.544 mV (0.428 mV before) and the phase margin at ff is 74.1° (73.2° before). The margin at the filter positions was not run. The sinks alone cost no headroom at the top and give about a third of the gain in noise.

### Attempt 2: larger capacitors

`SCALE_F` in `scripts/gen_biquad.py` went from 1 to 1.4 pF, with the biquad switches 1.4 times wider. Every op-amp width, XCOUT and the kick cancellation capacitors went up by 1.4 in area, and XRZ down by 1.4, so the op-amp draws 1.4 times the current from the same bias lines and keeps its speed against the larger capacitors. The noise bench's capacitors were scaled by 1.4 as well (feedback factor 0.34, 1.4 pF), because a fixed 1 pF would not show the op-amp's lower noise. The hold capacitor stayed at 3 pF.

The kT/C terms fell by 1/√1.4 as expected, and the op-amp's noise by 12% (220.5 to 193.5 µV), which gives 419.7 µV. The four op-amps take about 13 mW of the 14.76 mW at tt (1.97 mA each, on for half the period), so a scale of 1.4 was expected to land just under the 20 mW row. The power bench gave 20.13 mW at tt, so the row is missed, and the largest scale within it is about 1.38. Reaching 300 µV this way would need a scale of about 2.5, or about 34 mW.

| Figure | Limit | Before (schematic) | Attempt 2 |
|---|---|---|---|
| average power at tt | 20 mW | 14.76 mW | 20.13 mW |
| wake error, ss / ff | 2 mV | 0.428 / 0.160 mV | 0.050 / 0.241 mV |
| bias kick at ff | | 19.4 mV | 24.9 mV |
| phase margin, ss / ff | 55° | 79.0 / 73.2° | 77.1 / 70.3° |

The wake and margin rows hold, because those benches keep their fixed 2 pF while the op-amp is 1.4 times faster. The larger gate load on the bias lines raises the wake kick at ff by 5.5 mV, with the same line decoupling. The margin at the filter positions, the gain row and the whole-filter rows were not run.

### Attempt 3: each op-amp in its own position

The bench's single loop (feedback factor 0.35, 1 pF) stands in for four positions that differ. Attempt 3 ran `.noise` at each op-amp's output in turn, in a copy of `benches/opamp_positions.sp` that held the filter in P2 with every loop closed and every op-amp enabled, and scaled each op-amp's share of the model's output by its own figure over the bench's. The deck and the two scripts that did this were never committed, so its figures were dropped from these notes. It changed the estimate only, not the circuit, and the model still has one op-amp noise parameter for all four positions.

## Checks made on the bench

- An rppd resistor alone gives exactly 4kTR in `.noise` (76.3 kΩ, 35.6 nV/√Hz at 27 C), so the poly resistors make noise.
- The noise reader (`balfilt.noise`) fails, and gives no figure, when the spectra file is missing or garbled, when `onoise_spectrum` is absent, or when any density in it is negative or not finite. A switch model can give a negative thermal noise, which would make the total read low. Every run in these notes passed the check.
- The reader integrates `onoise_spectrum` itself, as a power law between points as ngspice does, and keeps every vector, because ngspice writes some flicker entries twice under one name.
