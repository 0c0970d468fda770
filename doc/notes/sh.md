# Sample-and-hold notes

The sample-and-hold `sh` is a CMOS transmission gate (12 µm n and p devices, L = 0.6 µm) onto a 3 pF hold capacitor of 30 cmim units to VSS, the same 8.11 µm unit as the biquad arrays, drawn in one common-centroid array with its own ring of dummies (capacitor array notes). Two half-size dummies sit on the hold node, an NMOS driven by SHB and a PMOS driven by SH, each with its source and drain tied to HOLD. Section 1 reads the hold node through G1 (in P2) and I1 (unswitched).

| Port | Direction | Use |
|---|---|---|
| VIN | input | signal, from the 50 Ω source |
| HOLD | output | hold node (`held` at the top level), read by G1 and I1 of section 1 |
| SH, SHB | input | tracking gate, SH high and SHB low while the S/H tracks in slots 4 to 7 |
| VDD, VSS | supply | |

## Charge injection

The hold node is isolated from the moment the tracking gate turns off at the start of slot 0, and its charge at that moment is what section 1 reads in P1 and P2. Each device of the gate leaves about half of its channel charge on HOLD. The NMOS channel shrinks and the PMOS channel grows as the input rises, and because they carry charges of opposite sign, both signal-dependent parts raise the gain. Equal n and p devices cancel only the fixed part, at one input level. In the first cut this gave +1.12% of gain at tt (run sh_firstcut), which matched the filter's positive DC gain.

Each dummy is half the size of its main device and is driven by the opposite phase. It turns on as its main device turns off, and its channel, formed entirely from HOLD, takes back a charge that follows the input level in the same way as the half channel that the main device left. The S/H gain error falls to +0.07% at tt and +0.10% at ff, and the offset of the held value to below 0.4 mV.

The S/H now presents about 27 fF of gate capacitance on SH and on SHB, a third of it from the dummies (a gate-charge run of the four devices at tt, run explore), or about 47 fF on each line with its wire. The phase generator bench loads each with 0.15 pF, so its gaps still hold.

## Lower-plate sampling, tried and removed

A switch from the capacitor's lower plate to VSS, opened by an early phase SHE before SH falls and closed again once the tracking gate was off, was built and measured (commit 58c8b7f, with SHE made in `phasegen`). It fixes the sampling instant with a switch that sits at VSS, but it does not make the held charge independent of the signal. The charge that section 1 reads is that of the hold node, and grounding the lower plate again returns the capacitor to the voltage that this charge gives, tracking-gate charge included. The lower-plate switch alone gave +1.126% at tt against +1.117% without it (runs sh_nodummy_tt and sh_firstcut). With the dummies it gave +0.188% at tt and +0.308% at ff (run sh_lowerplate) against +0.073% and +0.102% for the dummies alone (run sh_B), and it added an offset of 8 to 16 mV and 150 Ω in series with the hold capacitor. The filter's DC gain with it was +0.0147 dB at tt, +0.0265 dB at ss and -0.0268 dB at ff (runs function_ttss and function_ff).

The sampling instant of the transmission gate moves with the input level by a few tens of picoseconds, because each device turns off when its gate passes the input by a threshold. At 510 kHz and 0.3 V this is an error of about 0.05 mV, below -70 dBc, which did not justify a fifth phase. The SHE timing figures from that commit are kept in the phase generator notes.

## Bench

`benches/sh.sp` drives the S/H from the filter's phase generator, with the requests from sources through 1 kΩ as in the phase generator bench, and loads the hold node with section 1 (`biquad1` with its switches). The input steps through VCM - 0.3, + 0.3, - 0.15, + 0.15 and 0 V about VCM, each step in slot 3, so that every sample tracks a step. For each sample the bench reads:

| Figure | Definition |
|---|---|
| track_error_mv | largest HOLD - VIN at the end of slot 7 |
| pedestal_*_mv | HOLD in P1 (two slots after the end of slot 7) less the input level |
| pedestal_span_mv | largest less smallest pedestal, the part that depends on the signal |
| sh_gain_error_pct | least-squares slope of the pedestal against the input level, in percent |
| hold_droop | slope of HOLD at the end of P2 against HOLD in P1, which is the droop a of the hold node (design review, second row) |

The bench differs from the filter in one way. X1, X2, O1 and O2 of section 1 sit on an ideal VCM source, whereas in the filter X2 floats in slots 4 to 7 and is pulled back by op-amp 12 when EN rises. In the filter the hold node therefore also takes the wake step of X2 through I1.

## Results

All runs are of the schematic. Runs named `firstcut` hold the first cut's S/H in this bench or the current main in the function bench. Each run is named by its folder, which was outside the project and was not kept, so its figures cannot be remade from the project. The runs sh_firstcut, sh_nodummy_tt, pg_try1_cross and those named function_* were recorded in commit 58c8b7f, and explore, sh_lowerplate, sh_B, sh_B_cross and pg_cross in commit 3c55116.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| track_error_mv | 0.001 | 0.400 | 0.000 | sh_B |
| pedestal_0_mv | -0.11 | -0.08 | -0.10 | sh_B |
| pedestal_span_mv | 0.440 | 0.224 | 0.610 | sh_B |
| sh_gain_error_pct | 0.073 | 0.029 | 0.102 | sh_B |
| hold_droop | 0.85415 | 0.85565 | 0.85266 | sh_B |
| sh_gain_error_pct, first cut | 1.117 | 0.855 | 1.325 | sh_firstcut |
| pedestal_span_mv, first cut | 6.68 | 5.01 | 7.94 | sh_firstcut |
| hold_droop, first cut | 0.85244 | 0.85437 | 0.85062 | sh_firstcut |

At the crossings (run sh_B_cross) the gain error was +0.117% at ff, -20 C, 3.6 V, +0.087% at sf, -20 C, 3.6 V with VDDD at 1.08 V, and -0.001% at ss, 85 C, 3.0 V, where the tracking error was largest (0.91 mV for a 0.6 V step).

The whole filter's DC gain (`function` bench):

| Corner | First cut | This revision |
|---|---|---|
| tt | 0.0643 dB (function_main_ttss) | -0.0067 dB (function_B_ttss) |
| ss | 0.0726 dB (function_main_ttss) | +0.0092 dB (function_B_ttss) |
| ff | 0.0206 dB (function_firstcut_ff) | -0.0619 dB (function_B_ff) |

## DC gain budget

The filter's DC gain is set by G/C in each section, because at DC both integrators settle to zero net charge per period. Finite op-amp gain enters only through the error on each virtual ground, which is the other integrator's output divided by the gain, so it comes in squared. In section 1, G1 reads the drooped hold node, and its gain is G1 · a / C1 with G1 drawn larger by 1/a. The terms below are in dB. The S/H term is the bench's sh_gain_error_pct, and the droop term is the measured a against the design's a = 0.42292 / 0.49338 = 0.85719. The capacitor ratio is calculated, not simulated, from the drawn cells with the kit's area capacitance at the corner and its fixed perimeter capacitance. The rest is the measured gain less the sum.

| Term | tt | ss | ff |
|---|---|---|---|
| S/H charge (sh_B) | +0.0064 | +0.0025 | +0.0089 |
| hold droop against the design (sh_B) | -0.0309 | -0.0156 | -0.0460 |
| capacitor ratio G/C, both sections | +0.0002 | -0.0004 | +0.0008 |
| H(z) at DC with the rounded coefficients | +0.0005 | +0.0005 | +0.0005 |
| finite op-amp gain, 48 dB or more | below 0.001 | below 0.001 | below 0.001 |
| sum | -0.0238 | -0.0130 | -0.0358 |
| measured (function_B_ttss, function_B_ff) | -0.0067 | +0.0092 | -0.0619 |
| rest | +0.0170 | +0.0222 | -0.0261 |

For the first cut the same terms give +0.0965, +0.0740 and +0.1143 dB for the S/H and leave a rest of +0.0154, +0.0271 and -0.0282 dB at tt, ss and ff, so the rest does not come from the S/H.

The rest holds what the S/H bench does not see (the wake step of X2 on the hold node, and the split of the tracking gate's charge while X2 floats) and settling.

As a cross-check, HOLD was saved in the function runs at tt and ss (runs function_insitu_B and function_insitu_firstcut, the same decks with two more nodes written out). Its step at the end of P1 over the 0.3 V input step was 0.99474 at tt and 0.99631 at ss, against 1.00527 and 1.00548 for the first cut. The change of -1.05% at tt and -0.92% at ss matches the S/H bench (-1.04% and -0.83%). In both designs HOLD moves less in the filter than in the bench, by about 0.6% at tt and 0.3 to 0.4% at ss, most likely through the wake step of X2 on I1. The rest of the budget is far smaller than that, which fits with that charge coming back through I1 once X2 is a virtual ground again. The droop read in the filter (0.85441 at tt, 0.85785 at ss) agrees with the bench to 0.3%.

The measured droop lies 0.2 to 0.5% below the design's a at every corner, worth -0.02 to -0.05 dB. The dummies' junctions and gate overlaps raised it by about 0.2% (0.85244 to 0.85415 at tt). `scripts/gen_biquad.py` was left as it is, because its hold-node estimate (3048 fF) is already below the capacitance on the node, so the gap points to the G1 plate of section 1. With the generator's hold-node estimate, its Cpn of 35 fF would have to be about 13 fF larger. Since the S/H and the arrays are drawn, the generator takes Ch and Cpn from their extraction (108 fF for Cpn), and the measured droop still lies about 0.5% below its a (capacitor array notes, section Hold droop from the extraction).

## Design failures met

- The n and p charges of the tracking gate added instead of cancelling (+1.117% of gain at tt, run sh_firstcut). Half-size dummies now take the same charge back.
- A lower-plate switch on an early phase SHE did not change the gain error (+1.126% at tt, run sh_nodummy_tt), because the hold node, not the capacitor, keeps the tracking gate's charge once the lower plate is grounded again. With the dummies it left more error than the dummies alone, so it was removed (see above).
- In that attempt SHE first rose two stages after SHB, and its 10% crossing came only 0.13 ns after SHB's 90% crossing at ff, -20 C (run pg_try1_cross). Two more inverters widened this to 0.23 ns or more at every corner and crossing (run pg_cross).
- The bench first took the pedestal against VIN at the SH edge, where the switching kicks VIN through the 50 Ω source by up to 10 mV, so the pedestal read 9 mV too high at tt. It is now taken against the settled input at the end of slot 7.

## Open items

- The dummies cancel only as far as each main device leaves half its channel on HOLD, which depends on the edge rate of SH and SHB and on the capacitance of the hold node. A change of either should be followed by a rerun of the S/H bench at every corner.
- The bench's input levels are DC. The sampling instant is not measured against a moving input.
- The S/H is drawn, and every bench simulates its extraction. Its hold node carries 145 fF of extracted wiring (`make pex` on commit 24edce2) against the 30 fF estimate, and the figures of the sections above, which name their runs, are from the schematic with that estimate. The extracted figures are in the capacitor array notes.
