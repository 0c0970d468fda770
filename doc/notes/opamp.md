# Op-amp and bias generator notes

The op-amp is a single-ended folded cascode with an NMOS input pair, PMOS folding cascodes and a cascoded NMOS mirror. Its tail, its two top sources and its two mirror sinks are cut by series switches at the rails (EN on the NMOS switches, ENB on the PMOS switch), and every current-source gate stays on its bias line. The bias generator keeps its four line branches and the VCM divider on at all times. Each line is decoupled to its own rail, with MOS capacitors since the bias generator was drawn (cmim before), and every op-amp carries four small cmim capacitors from EN or ENB to the lines, which cancel most of the channel charge that its sources take at each edge.

The folding cascodes and the output NMOS cascode are long for output resistance. The mirror-side NMOS cascode stays short, because its output resistance does not count and its pole is in the signal path. A 0.7 pF load behind about 300 ohm (XCOUT, XRZ) sits on the output inside the cell. It sets the margin at the lightest filter positions, where the unity-gain frequency would otherwise reach the fold-node pole.

| Device | Size | Current at tt |
|---|---|---|
| input pair XM1, XM2 | 200/0.6 um | 0.42 mA each |
| tail XMT | 150/0.6 um | 0.83 mA |
| top sources XP1, XP2 | 100/0.5 um | 0.98 mA each |
| folding cascodes XPC1, XPC2 | 240/0.8 um | 0.57 mA each |
| NMOS cascodes XNC1, XNC2 | 80/0.6 um, 160/1.2 um | 0.57 mA each |
| sinks XN1, XN2 | 120/1 um | 0.57 mA each |
| output load XRZ, XCOUT | rppd 2/2 um, cmim 21.6/21.6 um | |

## Enable order

The phase generator's complex gate makes ENX, the complement of the bias enable. ENB is ENX after two inverters, and EN is a NAND of ENX and ENB. EN therefore rises one stage after ENX, before ENB falls, and it cannot fall before ENB has risen. At the end of slot 4 the top sources are cut together with the tail and sinks: ENB reaches 80% of VDD within 15 ps of EN falling to 20% of VDD at tt, ss and ff (wake bench, final_tt, final_ss, final_ff). At the wake edge the tail and sinks come on 0.27 to 0.31 ns before the top sources, so no node is driven toward VDD while its sink is still off, and the mirror gives the sinks no current until the top sources are on. EN now falls 1.04 to 1.35 ns after P2 on the phase generator bench (0.48 to 0.79 ns before), and still rises 0.26 ns before P1 at every corner (phasegen_tt, phasegen_ss, phasegen_ff).

The wake bench (`benches/opamp_wake.sp`) drives EN and ENB through the filter's own phase generator, with four op-amps on one enable pair and the 60 fF enable wires of the top level. The requests come from sources through 1 kohm, and P1, P2 and SH carry the phase generator bench's load estimates (1.5 pF and 0.15 pF). HOLDR keeps the bias on for the set-up and for a 200 ns on-phase after each wake, which gives the settled value, and each wake follows a normal off half. The input steps by 0.5 V in the middle of that off half, so the output must rise by 0.5 V after the first wake and fall by 0.5 V after the second. `error_mv` is the worse of the two errors 15 ns after the wake edge (`error_up_mv`, `error_down_mv`), and `drift_up_mv` and `drift_down_mv` give the output's move during the off half before the step.

With the planted fault `tests/faults/narrow_top_switch.patch` applied to a copy of the tree, the bench gave error_up_mv = 45.7 mV and error_down_mv = 0.43 mV at tt (fault_narrow_tt), so the row fails. Only the rising step sees the starved top sources. With the VBPC diode of attempt 1 in the section Gain at 85 C and 3.0 V, the same fault gave 50.7 mV and 0.43 mV at tt (run fault_narrow_tt, recorded in commit 2e037e0, whose run folder was not kept). Since the op-amp is drawn, the patch narrows the switch in the layout script as well as in the schematic, and the fault entry rebuilds the extracted netlist (`make pex`). signoff refuses a schematic that the extraction does not match, so a patch to the schematic alone gave no figure. With both patched, the wake error read 40.1 to 83.3 mV over tt, ss and ff (83.3 mV at ss, faults check of the sign-off run, folder build/signoff/balfilt/faults/narrow_top_switch, recorded in commit 1fd7f54, extracted).

## Figures

`benches/opamp_gain.sp` holds one op-amp at feedback factor 0.5 with 2 pF, as the loop bench does, on its own bias generator. An inductor closes the loop at DC only, and a DC offset in series with INN moves the output in 50 mV steps from VCM - 0.35 V to VCM + 0.35 V. At each step an AC run at 100 Hz reads the open-loop gain at that level. The bench differs from the filter in two ways: the op-amp sees a capacitor pair in place of its own branch network, which does not change its DC gain, and it sits at each level at DC, whereas in the filter it reaches the level only at the end of a transfer and is switched off in the other half.

Every figure is from the schematic. Runs named by a short name were folders outside the project that were not kept, so their figures cannot be remade from the project. They were recorded in commit 51d4706, except fault_narrow_tt (commit 48fd560), pn_tt (commit 7b656e5) and the runs of the section Gain at 85 C and 3.0 V (commit 2e037e0).

| Figure | Limit | tt | ss | ff | Runs |
|---|---|---|---|---|---|
| gain_min_db, VCM ± 0.35 V | 60 dB | 67.4 | 67.5 | 61.5 | final_tt, final_ss, final_ff |
| gain_low_end_db | | 71.6 | 69.5 | 71.6 | final_* |
| gain_high_end_db | | 67.4 | 67.5 | 61.5 | final_* |
| pm_deg, feedback factor 0.5, 2 pF | 55 deg | 76.4 | 79.0 | 73.3 | final_* |
| ugf_mhz, same loop | | 90.1 | 71.3 | 111.2 | final_* |
| error_mv, wake | 2 mV | 0.099 | 0.438 | 0.276 | final_* |
| error_up_mv / error_down_mv | | 0.069 / 0.099 | 0.438 / 0.418 | 0.130 / 0.276 | final_* |
| drift_up_mv / drift_down_mv | | -61.5 / -60.6 | -57.7 / -57.0 | -75.3 / -73.7 | final_* |
| bias_kick_mv | | 13.6 | 10.0 | 19.4 | final_* |
| pm_min_deg, every position | 45 deg | 56.6 | 62.5 | 50.5 | final_* |

The whole-filter rows that the op-amp bears on were rerun at tt (pn_tt): average power is 14.76 mW (14.64 mW for the first cut, limit 20 mW), and the output noise estimate is 653.5 uV against the stretch row of 300 uV (786.2 uV for the first cut), with a feedback factor of 0.340 on the noise bench. At ss and ff the noise estimate is 576.8 and 752.9 uV (noise_ss, noise_ff; 699.2 and 897.5 uV for the first cut). These noise figures are from the earlier estimate, which counted each op-amp's sampled noise twice a period. The error and noise model, which counts each sampled source once, gives 478, 420 and 551 uV at tt, ss and ff with the extracted op-amp (noise notes).

The first cut gave gain_min_db of 54.0, 54.3 and 49.2 dB at tt, ss and ff (gain_base_tt, gain_base_ss, gain_base_ff), and 0.082 mV of wake error at ss on the earlier wake bench (wake_base_ss).

## Loop gain at the filter positions

`benches/opamp_positions.sp` holds two copies of the filter, one in P1 and one in P2, each with its own bias generator, S/H and both biquads, and breaks the loop of one op-amp at a time at INN (voltage and current injection). Every op-amp therefore sees the filter's own loads and feedback networks, the open switch gates and the wire estimates of the biquads included. The phases are DC sources at the rails and every op-amp is enabled, as in P1 and P2 of the filter. The bench differs from the filter in that the S/H is open and a 1 MH inductor holds the hold node at VCM, and each op-amp's DC level is closed through a 1 MH inductor across its injectors, so the AC figures hold from well below the sampling rate upward. It is an AC analysis about a fixed operating point, so the switching edges of the filter are not in it.

The design notes hold the margin at every position and corner. In this work's runs (final_tt, final_ss, final_ff) the smallest was 56.6, 62.5 and 50.5 degrees at tt, ss and ff, all at op-amp 21 in P1.

Op-amps 21 and 11 in P1 are the lightest positions and the tightest margins, and ff is the tightest corner.

## Whole filter

THD at about 500 kHz and 0.6 Vpp (`thd` bench, sign-off instant). Target -49 dBc at every corner, limit -46 dBc. The runs below have the new op-amp with the first cut's S/H. With the S/H's dummies as well, THD at ss is -51.76 dBc (the design notes give the whole breakdown).

| Corner | First cut | New op-amp | Runs |
|---|---|---|---|
| tt | not run | -53.98 dBc | thd_after_tt |
| ss | -47.82 dBc | -48.78 dBc | thd_base_ss, thd_after_ss |
| ff | not run | -52.00 dBc | thd_after_ff |

A diagnostic copy of the ss deck, outside CI, saved the S/H output, every op-amp output and every virtual ground, and fitted each at the instants that VOUT is sampled.

| Node | First cut (diag_thd_base_ss) | New op-amp (diag_thd_after_ss) |
|---|---|---|
| held (S/H output), 257 mV | HD2 -49.4 dBc, HD3 -64.8 dBc | HD2 -52.5 dBc, HD3 -66.2 dBc |
| o12 (section 1), 288 mV | HD2 -54.9 dBc, HD3 -67.9 dBc | HD2 -55.3 dBc, HD3 -64.2 dBc |
| VOUT, 301 mV | HD2 -48.4 dBc, HD3 -58.2 dBc, THD -47.82 dBc | HD2 -49.4 dBc, HD3 -59.4 dBc, THD -48.78 dBc |
| x22 (virtual ground of op-amp 22) | 0.41 mV tone, 0.59 mV HD2 | 0.37 mV tone, 0.55 mV HD2 |

The virtual ground of op-amp 22 carries the same HD2 with 13 dB more DC gain, so the HD2 that section 2 adds does not come from the op-amp's DC gain. Nor does it come from settling: a what-if copy of the same deck with a 0.5 pF output load in place of 0.7 pF (whatif_cout05_ss, which misses 45 degrees at ff and is not the design) gave -48.94 dBc and the same HD2 on that virtual ground. Much of VOUT's HD2 is already on the S/H output.

The off-half drift was taken from diagnostic copies of the function deck at ss (input at VDD/2 then 0.3 V above it), as the move of each node from 1 ns before EN falls to 0.2 ns before EN rises, over the settled windows.

| Node | First cut (diag_func_base_ss) | This design, new op-amp and enable drivers (diag_func_after_ss) |
|---|---|---|
| x11, x12, x21, x22 | +835, +681, +782, +694 mV | -113, -76, -111, -101 mV |
| o11, o12, o21, VOUT | +931, +828, +891, +731 mV | -145, -122, -140, -135 mV |

The figures are the mean over the five off halves from 3.0 to 3.4 us, and the first window (1.2 to 1.6 us) agrees within 130 mV before and 5 mV after.

## Layout

`make layout` runs `layout/opamp.py` in KLayout, which places the PDK's PCells (nmosHV, pmosHV, cmim, rppd, ptap1, ntap1) and types every wire as a rectangle. It writes `build/layout/opamp.gds`, which is not committed. The picture in `doc/opamp_layout.png` is written from it by `make layout-plot`.

![op-amp layout](../opamp_layout.png)

The transistors are placed in seven rows, from VSS at the bottom to VDD at the top, and the capacitors and the output resistor in a column at the right.

| Row | Devices | Arrangement |
|---|---|---|
| switches | XSN, XST, XMT | side by side, at the VSS tie |
| sinks | XN1, XN2 | two-finger units ABBAABBA, a dummy at each end |
| NMOS cascodes | XNC1, XNC2 | side by side, above their sinks |
| input pair | XM1, XM2 | two-finger units ABBAABBA (common centroid), a dummy at each end |
| PMOS cascodes | XPC1, XPC2 | side by side, below their top sources |
| top sources | XP1, XP2 | two-finger units ABBAABBA, a dummy at each end |
| top switch | XSP | at the VDD tie |

Every finger keeps the schematic's finger width, and the inner strips carry the same nets as the schematic's drain and source areas. Each gate row is joined by a poly bar under the fingers, and every strip runs up on Metal1 to a Metal2 bus of its net above the row. Each net has its own bus level in a row, so buses never cross on one layer. A vertical Metal3 column for each net joins its buses from row to row, Metal4 runs join the capacitors to the columns, and the capacitors use Metal5 and TopMetal1. A dummy has its gate, source and drain on its rail, so LVS drops it. A substrate tie runs across the cell below and above every NMOS row, and an N-well tie below and above every PMOS row. The ports are Metal3 pins with labels at the end of their columns.

The fold nodes run on columns at x = 19 and 27 um, symmetric about x = 23 um, which is 1 um to the right of the middle of the input pair. fold_a takes the first bus level of its rows and fold_b the second, and the two nodes differ by 2.6 fF in the extraction (50.9 and 53.5 fF of wiring).

### Checks

| Check | Command | Result (run) |
|---|---|---|
| PDK DRC deck, one thread, density left out | `make drc` | no violation (build/layout/drc_opamp since the drawn cells share one make rule, build/layout/drc when recorded in commit c15ece8) |
| LVS against `cells/opamp.spice` | `make lvs`, `signoff extract` | circuits match uniquely (build/signoff/opamp.extract, recorded in commit c15ece8) |
| LU.b and wide-line spacing, own script | `make rules` | worst tie distance 15.88 um against 20 um, closest wide-line space 0.28 um on Metal2 against 0.24 um (`make test` of `.ci/run` on commit c416216) |

Density rules are left out because the cell is a block without fill. `signoff run signoff/opamp.toml` runs the same deck, LVS and extraction (capacitance only) and judges the phase margin of the extracted op-amp on `benches/opamp_loop.sp`.

The extraction adds 522 fF of wiring capacitance (signoff figure opamp.wiring_fF) over a cell of 14168 um2. The estimated wire loads that the schematic carried until the layout was drawn were 30 fF on OUT and 10 fF on each fold node, the mirror node, the tail and INN. The extraction gives each of these nodes more. The breakdown by layer was not taken.

| Node | Estimate | Extracted |
|---|---|---|
| mirror | 10 fF | 81.4 fF |
| tail | 10 fF | 60.0 fF |
| fold_a, fold_b | 10 fF | 50.9, 53.5 fF |
| OUT | 30 fF | 44.3 fF |
| INN | 10 fF | 27.5 fF |

The planted fault `tests/faults/no_cascode_tie.patch` leaves out the substrate tie between the NMOS cascodes and the input pair. The own script then reports 28.9 um at the lower edge of the input pair and fails. The PDK deck's LU.b passed with this fault, in a `signoff run` of the fault against the drc check made while the fault entry was written, because it flags only an N+ area that lies wholly beyond 20 um of every tie, so the fault entry uses the own script.

### The extracted op-amp in the filter

Magic writes every finger as its own device, so its netlist has 128 transistors, 12 of them dummy fingers, where the schematic has 14. `make pex` merges each set of parallel fingers back into one device of ng fingers, with the junction areas and perimeters of each net summed, drops the dummies, and gives each device the name and drain of its schematic device (`scripts/merge_fingers.py`). Both configurations sign off on that netlist through their `extracted` key, and signoff checks that it matches the schematic and keeps Magic's capacitance. It keeps every coupling capacitor of Magic's netlist.

The table compares the schematic, with its estimated wire loads (the make corners run recorded in the design notes before the layout, build/corners), with the extracted op-amp in all four positions (make corners, run build/corners, and `signoff sim` of the start-up bench, run build/startup, both recorded in commit c15ece8).

| Figure | Limit | Schematic tt / ss / ff | Extracted tt / ss / ff |
|---|---|---|---|
| wake error, error_mv | 2 mV | 0.047 / 0.428 / 0.160 mV | 0.032 / 0.449 / 0.111 mV |
| phase margin, pm_deg | 55 deg | 76.4 / 79.0 / 73.2 deg | 77.1 / 79.6 / 74.1 deg |
| unity-gain frequency, same loop | | 90.2 / 71.4 / 111.4 MHz | 91.3 / 72.3 / 112.8 MHz |
| gain over VCM ± 0.35 V, gain_min_db | 60 dB | 67.4 / 67.5 / 61.5 dB | 67.4 / 67.5 / 61.5 dB |
| smallest margin in the filter, op-amp 21 in P1 | 45 deg | 56.5 / 62.5 / 50.4 deg | 58.5 / 64.2 / 52.7 deg |
| attenuation at 3.972 MHz | 28 dB | 32.64 / 33.22 / 32.35 dB | 32.66 / 33.22 / 32.34 dB |
| attenuation at 4.974 MHz | 40 dB | 50.71 / 52.29 / 50.33 dB | 50.98 / 52.27 / 50.37 dB |
| THD | -46 dBc (target -49) | -53.97 / -51.76 / -53.45 dBc | -54.16 / -51.65 / -53.64 dBc |
| supply rejection | 20 dB | 20.63 / 21.21 / 20.64 dB | 20.86 / 21.22 / 20.51 dB |
| output offset | | 10.3 / 9.0 / 14.1 mV | 12.1 / 10.3 / 16.7 mV |
| start-up, settle_us | 10 us | 1.66 / 1.88 / 1.55 us | 1.65 / 1.88 / 1.55 us |
| average power at tt | 20 mW | 14.76 mW | 14.74 mW |

Every row and the project's own rows hold with the extracted op-amp, and every position of the filter keeps at least 52.7 degrees against 45, so neither the layout nor the circuit was changed for them. The wake error at ss rose by 0.02 mV and the output offset by 1.3 to 2.6 mV. The margins rose by 0.6 to 2.3 degrees, although the extraction gives the fold nodes and the mirror node several times the capacitance that the schematic estimated (table above). The cause of that small gain was not traced. On Magic's own netlist (a device for each finger), the phase margin at ff was 74.56 deg against 74.09 deg after the merge (signoff run of signoff/opamp.toml before and after the merge, build/signoff/opamp), and the wake error at tt was 0.034 mV against 0.032 mV (two runs of the wake bench recorded in commit c15ece8, whose folders were not kept).

## Design failures met

- The rule script counted a rule with nothing to measure as met ("none found"), so a layer that it misread, or a layout without the shapes a rule applies to, would have passed. A rule with no N+ area or no line wider than its width is now reported as not judged, neither met nor missed, and a layout on which no rule is judged cannot be checked (exit status 2).
- The first DRC run of the layout found 800 Via1 shapes off the 5 nm grid, because via centres were computed from PCell strip positions and halved sizes. Every coordinate is now snapped to the 5 nm grid before it is drawn, and the next run found no violation (the kit's DRC deck, recorded in commit 2f71aeb, whose run folders were not kept, where the second report replaced the first).
- With Magic's netlist, a device for each finger, the whole-filter benches ran about twice as long as before (about 13 minutes each at eight runs at once, in a `make corners` run that was stopped), and the wake bench at tt took 242 s of CPU time against 73 s once the fingers were merged (runs recorded in commit c15ece8, whose folders were not kept). `make pex` now merges the fingers (section The extracted op-amp in the filter).
- The start-up bench reads the tail and a top source of op-amp 1 by their schematic names, and it stopped with an error on the first merged netlist, whose devices were numbered (make corners, run build/corners, recorded in commit c15ece8). The merge now gives each device its schematic name.
- The top sources sat in triode with the first cascode bias (fold node 0.25 V below the switch), so the op-amp drew 1.6 mA and reached 163 MHz. VBPC was lowered to give the top sources about 0.45 V, and VBPC and VBNC now come from long diode-connected devices sized for about 0.1 V of margin above saturation at ss.
- With the real bias generator and no decoupling, the gain-bandwidth fell from 217 MHz to 125 MHz, because the output and fold-node swings reached the bias lines and VCM through the gate capacitances. Every line and VCM now has its own cmim decoupling.
- At 20 times the gate load, the wake kick on VBP and VBPC was 19 to 22 mV at tt. The top sources of one op-amp take about 0.16 pC from VBP at each edge, which is their gate capacitance times 0.5 V, because the switch-side node falls by about 0.5 V while the op-amp is off and the overlap capacitance adds to the channel charge. A cancelling cmim from EN or ENB to each line in every op-amp now removes most of the settled kick.
- The cancellation leaves a short glitch at the edge, and the output step of four op-amps reaches VBNC and VBPC through the cascode Cgd, so the kick still reached 6 to 9 mV at ff. VBNC, VBP and VBPC now carry 40 to 60 times their gate load (30 cmim units of 70 um by 70 um, about 0.15 mm2 with VCM), which gives 3.3 mV at tt and 5.0 mV at ff. Those figures came from an earlier form of the kick measurement; the bench gives 12.7 and 16.8 mV at tt and ff on the tree before the bias generator was drawn, and the MOS decoupling that replaced the cmim keeps them (bias generator notes).
- With a 60 um core resistor, the start-up sense device could not pull the injector gate below 0.6 V, so the injector stayed partly on. The sense device was widened to 8 um.
- The DC gain fell from 58.7 dB to 45.5 dB at VCM + 0.5 V at ss, because the output conductance of the PMOS cascode rises well before its saturation voltage. Cascodes of 90 um instead of 60 um bring this to 48.7 dB, and the low end keeps 58.7 dB.
- The DC gain over VCM ± 0.35 V was 49.2 dB at ff (54.3 dB at ss). The output PMOS cascode is only VBPC + |Vt| - VOUT above saturation, about 0.15 V at VCM + 0.35 V at ff, whatever its width, and at 0.45 um it had a gm/gds of 13 there. The top source (0.5 um, gm/gds of 16) and the input device (0.45 um) loaded the fold node as well. The cascodes are now 0.8 um long, the output NMOS cascode 1.2 um, the input pair 0.6 um, and the tail is 25% wider (0.83 mA at tt), which lowers the cascode current to 0.57 mA. The top sources and their switch were kept, because their sizes set the currents against the bias generator's replicas.
- The long cascodes moved the fold-node pole down to the unity-gain frequency of the lightest positions, and op-amp 21 in P1 fell to 10 degrees at ff. A plain 1.2 pF output capacitor restored 50 degrees but slowed the wake at ss to 1.97 mV against the 2 mV row. The output load is now 0.7 pF behind about 300 ohm, which gives the same margin with less load at the heavy positions, and the mirror-side NMOS cascode was kept short.
- In the phase generator EN was one stage after ENX and ENB two, so at the end of slot 4 the top sources charged every floating output for one stage with the sinks off. In the filter at ss every op-amp output and virtual ground rose by 0.65 to 0.93 V in the off half. EN is now a NAND of ENX and ENB (see Enable order).
- The earlier wake bench switched ENB first from its own inverter pair, with one step sign, so it did not see that wake. It now drives EN and ENB through the phase generator and takes both step signs.
- The gain at VCM + 0.35 V falls to 38.7 to 46.6 dB at the hot, low-supply crossings (base_gain), because the VBPC diode was sized at ss and gives the top sources more voltage than they need at 85 C, which leaves the output cascode in triode. Three attempts on the bias did not reach 60 dB there and cost wake margin at ss, so the diode was kept (see Gain at 85 C and 3.0 V).
- With the resized cascodes the wake kick on VBPC and VBNC rose to 16 and 22 mV at tt and ff. XCK2 and XCK4 were enlarged to 7 um and 3 um, which settles VBPC within 3 mV by 15 ns. The rest of the VBNC kick comes from the output step through the long output cascode's Cgd and follows the step's sign, so no fixed capacitor cancels it.

## Gain at 85 C and 3.0 V

At the top of the swing the output PMOS cascode (XPC2) is VBPC + |Vt| - VOUT above saturation, and the top source (XP2) sits below it with VDD - VBPC - VSG(XPC2) less the switch drop. At 85 C and 3.0 V only about 1.0 V lies between the switch and VCM + 0.35 V, while the saturation voltages of XP2 and XPC2 rise with temperature and with the current of the constant-gm core (0.46 V and 0.35 V at ff_hot_low, as PSP reports them). The first diode (XDPC, 1.2/1.4 um) gave XP2 0.78 V and left XPC2 at 0.24 V, in triode, so the gain at VCM + 0.35 V was 38.7 dB at ff_hot_low (run base_gain).

A diagnostic copy of the gain deck moved VBPC at the op-amp by a fixed step from its line (folder diag/sweep, outside CI). The best step gave these top-end gains, which are the ceiling of any VBPC for the present op-amp:

| Corner | First diode | Best step | Gain there |
|---|---|---|---|
| ff_hot_low | 38.7 dB | +0.5 V | 57.9 dB |
| fs_hot | 41.8 dB | +0.4 V | 57.9 dB |
| sf_hot | 44.5 dB | +0.4 V | 59.2 dB |
| ss_hot_low | 46.6 dB | +0.4 V | 59.8 dB |
| ss (-20 C, 3.0 V) | 67.5 dB | +0.1 V | 67.4 dB |

The same sweep with the top sources doubled to 200 um (replica doubled) reached 60.0 dB at ff_hot_low, 61.2 dB at fs_hot and 62.6 dB at ss_hot_low at the best step (folder diag/sweepc6), so even an ideal bias leaves no margin there.

No VBPC therefore reaches 60 dB at the hot, low-supply crossings, because the two devices run out of headroom together. At the best step XP2 had 0.43 to 0.57 V at every corner, while a diode gives it a voltage that grows with the overdrive (0.28 V at ss and 0.43 V at ff_hot_low with attempt 1). A bias that holds the fold node a fixed 0.5 V or so below the switch, such as a replica of the cascode under a fixed drop, would come closer to the best step at every corner, but not above it. Widening XPC1 and XPC2 to 360 um did not help (their saturation voltage moved by less than 10 mV), and a wider top-source switch raised the top-source current against its replica.

The three attempts, each on `opamp_gain` at every corner below (gain_min_db):

| Attempt | Change | Runs | tt | ss | ff | ss_hot_low | ff_hot_low | sf_hot | fs_hot | ss_bcs |
|---|---|---|---|---|---|---|---|---|---|---|
| before | XDPC 1.2/1.4 um | base_gain | 67.4 | 67.5 | 61.5 | 46.6 | 38.7 | 44.5 | 41.8 | 59.0 |
| 1 | XDPC 3/1.4 um, boost copy 30 um | a1_gain | 65.0 | 63.8 | 64.6 | 59.9 | 57.9 | 59.7 | 58.9 | 62.7 |
| 2 | as 1 with XDPC 4/1.4 um, XP1 and XP2 200 um, XDP 3.6 um, XBDP 36 um | a2_gain | 63.9 | 62.3 | 64.0 | 60.3 | 59.1 | 60.1 | 59.7 | 62.1 |
| 3 | as 2 with XDPC 5/1.4 um | a3_gain | 61.8 | 60.4 | 62.0 | 58.7 | 57.8 | 58.6 | 58.3 | 60.2 |

Attempt 1 changes only the bias generator and raises the worst gain from 38.7 dB to 57.9 dB. Attempt 2 gains 1.1 dB more at ff_hot_low and still misses the row, and it doubles the top sources' gate and drain capacitance, so the kick cancellation (XCK1) and the fold-node pole would have to be redone. It was run on `opamp_gain` only, in a copy of the tree.

The runs of attempt 1 were recorded in commit 2e037e0, and their folders were not kept. With it the other rows of the op-amp and the bias generator stay met at every corner of the table, as the whole-filter THD does at ss and ff_hot_low:

| Figure | Limit | tt | ss | ff | ss_hot_low | ff_hot_low | sf_hot | fs_hot | ss_bcs | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| error_mv, wake | 2 mV | 0.135 | 1.466 | 0.165 | 0.738 | 0.135 | 0.075 | 0.082 | 0.107 | a1_rows |
| pm_deg, feedback factor 0.5 | 55 deg | 77.9 | 80.4 | 74.8 | 78.8 | 75.0 | 77.2 | 77.0 | 76.7 | a1_rows |
| settle_us, start-up | 10 us | 1.61 | 1.83 | 1.51 | 2.20 | 1.78 | 2.00 | 1.88 | 1.64 | a1_rows |
| lines_us, start-up | | 2.06 | 2.25 | 3.02 | 9.18 | 5.64 | 8.22 | 4.69 | 3.39 | a1_rows |
| thd_dbc | -46 dBc (target -49) | | -51.03 | | | -51.50 | | | | a1_thd |
| pm_min_deg, every position | 45 deg | | | 53.5 | | | | | | a1_positions |

Before the change the same THD runs gave -51.76 dBc at ss and -50.00 dBc at ff_hot_low (base_thd). Op-amp 21 in P1 is still the tightest position at ff (53.5 deg, against 50.5 deg in the table of Loop gain at the filter positions).

The wake error at ss rose from 0.43 mV to 1.47 mV (base_rows, a1_rows), because the top sources now sit below the saturation voltage that PSP reports (0.28 V against 0.34 V at the top of the swing). Their lower drain voltage also takes 8% off their current at ss (702 uA against 761 uA on the start-up bench), while the tail keeps its current, so the cascodes carry about 13% less. A diode of 2.5/1.4 um gives 1.02 mV there (run x25_wake, ss) and 57.0 dB at ff_hot_low (diag/sweepx2.5), so the gain at the crossings is traded against the wake at ss. None of the attempts was taken into the design. The wake row names the extracted op-amp, which will be slower than the schematic, and 0.5 mV of margin at ss is too little to give away for a figure outside the sign-off corners. At the crossings the whole filter keeps its THD with the first diode (-50.0 dBc at ff_hot_low, base_thd), so the gain at the top of the swing there costs little in the product. The slowest line at the hot crossings is VBNC, outside the row, and it was as slow before the change (9.18 us at ss_hot_low and 8.23 us at sf_hot, base_rows).

## Open items

- The on-current tracks the constant-gm core and the rppd corner.
- When EN falls, every output now moves down by 0.05 to 0.14 V before it floats, because the sinks stay on until the mirror node collapses. The charge on INN is kept, so the next wake returns to the same value, but you must not read an op-amp output while it is off.
- The kick cancellation capacitors (XCK1 to XCK4) are sized to the source and cascode devices. If you resize one of them, rerun `benches/opamp_wake.sp` at every corner and resize them.
- The gain row misses at the hot, low-supply crossings (38.7 dB at ff_hot_low in make crossings, run build/crossings/blocks, recorded in commit 2e037e0, and 57.9 dB at best after three attempts, run a1_gain). Reaching 60 dB there needs more headroom at the top of the swing than this op-amp has at 3.0 V, for example lower saturation voltages in the top source and cascode at the same current.
- The figures above the section Layout are from the schematic, with its estimated wire loads. Those of the section Layout name the extracted op-amp.
