# Sample-and-hold notes

The sample-and-hold `sh` is a CMOS transmission gate (12 µm n and p devices, L = 0.6 µm) onto a 3 pF hold capacitor of four cmim cells. The capacitor's lower plate goes to VSS through its own 12 µm NMOS switch, driven by the early sample phase SHE. Two half-size dummies sit on the hold node: an NMOS on SHB and a PMOS on SH, each with source and drain tied to HOLD. Section 1 reads the hold node through G1 (in P2) and I1 (unswitched), as the architecture describes.

| Port | Direction | Use |
|---|---|---|
| VIN | input | signal, from the 50 Ω source |
| HOLD | output | hold node (`held` at the top level), read by G1 and I1 of section 1 |
| SH, SHB | input | tracking gate, high (low) while the S/H tracks in slots 4 to 7 |
| SHE | input | lower-plate switch, low from just before SH falls until the tracking gate is off |
| VDD, VSS | supply | |

## Sampling sequence

At the start of slot 0 the phase generator produces these edges in this order at every corner:

1. SHE falls and opens the lower-plate switch. The capacitor's charge is frozen at that instant by a switch whose terminals sit at VSS, so the instant does not depend on the input level.
2. SH falls and SHB rises one stage later, which turns off the tracking gate. The dummy on SHB turns on after the main NMOS is off and the dummy on SH after the main PMOS has started to turn off.
3. SHE rises four stages after SHB and grounds the lower plate again.
4. EN and P1 rise. G1 joins the hold node in P2, about 17 ns after SHE has closed.

The hold node is isolated from the moment the tracking gate opens. Its charge at that moment is what section 1 later reads, and the lower plate adds only a constant, because it is grounded again before G1 reads. While the lower plate floats, early in P1, the wake of op-amp 12 moves X2 and, through I1, the hold node and the lower plate together. Nothing reads the hold node then and its charge is kept, so this overlap with EN and the start of P1 does no harm. The overlap with P2 is what would matter, and there is none.

The charge of the tracking gate is the part that depends on the signal. Each device leaves about half of its channel on HOLD as it turns off. The NMOS channel shrinks and the PMOS channel grows as the input rises, and since they carry charges of opposite sign, both contributions raise the gain. Together they give about W·L·Cox / Ch, which is +1.1% of gain at tt. Each dummy is half the size of its main device and turns on after it, so it takes the same, signal-dependent half-channel back from HOLD.

Note that the lower-plate switch on its own does not remove this charge. The charge that section 1 reads is that of the hold node. Grounding the lower plate again restores the capacitor's voltage to whatever that charge gives, and the tracking gate's charge is included. With the lower-plate switch and no dummies, the S/H bench gave +1.126% at tt (run sh_nodummy_tt), against +1.117% for the first cut's S/H (run sh_firstcut, tt). The lower-plate switch is kept because it fixes the sampling instant, and the dummies do the cancelling.

## Bench

`benches/sh.sp` drives the S/H from the filter's phase generator, with the requests from sources through 1 kΩ as in the phase generator bench, and loads the hold node with section 1 (`biquad1` with its switches). The input steps through VCM - 0.3, + 0.3, - 0.15, + 0.15 and 0 V about VCM, each step in slot 3, so that every sample tracks a step. For each sample the bench reads:

| Figure | Definition |
|---|---|
| track_error_mv | largest HOLD - VIN at the end of slot 7 |
| pedestal_*_mv | HOLD in P1 (two slots after the end of slot 7) less the input level |
| pedestal_span_mv | largest less smallest pedestal, the part that depends on the signal |
| sh_gain_error_pct | least-squares slope of the pedestal against the input level, in percent |
| hold_droop | slope of HOLD at the end of P2 against HOLD in P1, which is the droop a of the architecture |

The bench differs from the filter in one way. X1, X2, O1 and O2 of section 1 sit on an ideal VCM source, whereas in the filter X2 floats in slots 4 to 7 and is pulled back by op-amp 12 when EN rises. The hold node therefore takes the wake step of X2 through I1 in the filter and not in the bench (see the cross-check below).

## Results

All runs are of the schematic and of this revision unless the run name says `firstcut`, which is the S/H of the first cut in the same bench.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| track_error_mv | 0.005 | 0.733 | 0.000 | sh_final |
| pedestal_0_mv | 11.47 | 8.19 | 15.77 | sh_final |
| pedestal_span_mv | 1.065 | 0.392 | 1.818 | sh_final |
| sh_gain_error_pct | 0.188 | -0.038 | 0.308 | sh_final |
| hold_droop | 0.85415 | 0.85561 | 0.85266 | sh_final |
| sh_gain_error_pct, first cut | 1.117 | 0.855 | 1.325 | sh_firstcut |
| pedestal_span_mv, first cut | 6.68 | 5.01 | 7.94 | sh_firstcut |
| hold_droop, first cut | 0.85244 | 0.85437 | 0.85062 | sh_firstcut |

The tracking error at ss grew from 0.39 mV to 0.73 mV for a 0.6 V step, because the lower-plate switch (about 150 Ω) is in series with the 420 to 810 Ω gate. It is a linear memory of the previous sample, which leaves the DC gain unchanged.

The whole filter's DC gain (`function` bench, run folders function_ttss and function_ff for this revision, function_main_ttss and function_firstcut_ff for the first cut on the current main):

| Corner | First cut | This revision |
|---|---|---|
| tt | 0.0643 dB | 0.0147 dB |
| ss | 0.0726 dB | 0.0265 dB |
| ff | 0.0206 dB | -0.0268 dB |

## DC gain budget

The filter's DC gain is set by G/C in each section, because at DC both integrators settle to zero net charge per period, and finite op-amp gain enters only through the error on the virtual grounds, which is the other integrator's output divided by A. In section 1, G1 reads the drooped hold node, so its gain is G1 · a / C1 with G1 drawn larger by 1/a as designed. The terms below are in dB. S/H is the bench's sh_gain_error_pct, droop is the measured a against the design's a = 0.42292 / 0.49338 = 0.85719, the capacitor ratio comes from the drawn cells with the kit's area capacitance at the corner and its fixed perimeter capacitance, and the rest is the measured gain less the sum.

| Term | tt | ss | ff |
|---|---|---|---|
| S/H charge (sh_final) | +0.0163 | -0.0033 | +0.0267 |
| hold droop against the design (sh_final) | -0.0309 | -0.0160 | -0.0460 |
| capacitor ratio G/C, both sections | +0.0002 | -0.0004 | +0.0008 |
| H(z) at DC from the rounded coefficients | +0.0005 | +0.0005 | +0.0005 |
| finite op-amp gain, 48 dB or more | below 0.001 | below 0.001 | below 0.001 |
| sum | -0.0138 | -0.0192 | -0.0180 |
| measured (function) | +0.0147 | +0.0265 | -0.0268 |
| rest | +0.0285 | +0.0457 | -0.0088 |

For the first cut, the same terms give S/H +0.0965, droop -0.0483 and rest +0.0154 dB at tt, and S/H +0.0740, droop -0.0286 and rest +0.0271 dB at ss. The rest holds what the S/H bench does not see (the wake step of X2 on the hold node, the split of the tracking gate's charge with X2 floating) and settling.

As a cross-check, HOLD was saved in the function runs (run folders function_insitu_ttss and function_insitu_firstcut, tt and ss). Its step at the end of P1 over the 0.3 V input step was 0.99734 (tt) and 0.99764 (ss) for this revision and 1.00527 and 1.00548 for the first cut. The S/H change seen in the filter is therefore -0.79% at tt and -0.78% at ss, against -0.93% and -0.89% in the S/H bench. The droop read in the filter (0.85427 at tt, 0.85793 at ss) agrees with the bench to 0.3%.

The measured droop lies 0.2 to 0.5% below the design's a at every corner, worth -0.016 to -0.046 dB. The junctions and gate overlaps of the dummies raised it by about 0.2% (0.85244 to 0.85415 at tt). `scripts/gen_biquad.py` was left as it is, because its hold-node estimate is already below what the bench measures, and the gap points to the G1 plate estimate (Cpn = 35 fF) in section 1, which would have to be about 15 fF larger.

## Design failures met

- The n and p charges of the tracking gate added instead of cancelling (+1.117% of gain at tt, run sh_firstcut), which matched the filter's positive DC gain. Half-size dummies now take the same charge back (+0.188% at tt, run sh_final).
- The lower-plate switch with an early SHE did not change the gain error (+1.126% at tt, run sh_nodummy_tt), because the hold node, not the capacitor, keeps the tracking gate's charge once the lower plate is grounded again. The switch stays for the sampling instant, and the dummies carry the cancellation.
- SHE first rose two stages after SHB, which gave 0.13 ns between SHB reaching 90% and SHE reaching 10% at ff, -20 C (run pg_try1_cross). At the top of the input range the tracking PMOS is not fully off until SHB is near 90%, and closing the lower plate earlier makes a normal sample out of what is left. Two more inverters give 0.23 ns or more at every corner and crossing.
- The bench first took the pedestal against VIN at the SH edge, where the switching kicks VIN through the 50 Ω source by up to 10 mV, so the pedestal read 13 mV too high at tt. It is now taken against the settled input at the end of slot 7.

## Open items

- The dummies cancel only as far as each main device leaves half its channel on HOLD. The remaining gain error is +0.31% at ff, so a change of switch edges or of the hold node's capacitance should be followed by a rerun of the S/H bench at every corner.
- The bench's input levels are DC. The sampling instant set by SHE is not measured against a moving input.
- The wire loads (30 fF on HOLD, 10 fF on the lower plate) and the 31 fF of the lower plate to the substrate are estimates until the S/H is drawn.
