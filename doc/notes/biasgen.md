# Bias generator notes

The bias generator `biasgen` is a self-biased constant-gm core (10 µA a branch, K = 4, rppd degeneration) with a start-up injector that turns off once the core runs. Four always-on line branches of 20 µA set VBN, VBNC, VBP and VBPC through diodes that copy the op-amp's tail, cascodes and top sources together with their series switches. Each line is decoupled by HV MOS gates to its own rail, so the NMOS lines hold their gate voltage against VSS and the PMOS lines against VDD (section Line decoupling). An rppd divider of 21 µA sets VCM at (VDD + VSS)/2 while the filter is idle, and VCM sits above mid-supply while the filter runs. VCM is decoupled with 13.7 pF to VDD and 17.3 pF to VSS (both counts with the biquads' local units), so above the divider's 140 kHz corner it follows 0.44 of VDD's ripple, not half (section Supply rejection).

The line decoupling (22 to 77 pF a line with the gates of four op-amps) holds the largest move of a line at the op-amps' wake edges to 12 to 15 mV, but on its own it would take the lines 14 to 20 µs to charge after a supply ramp. A power-up boost shortens this. The cell is drawn and signed off on its extraction (section Layout).

The runs named by a short name in these notes (blocks_final, filter_final, fault_final, startup_noboost, startup_boost0b_tt, ramps_final, psrr_final, psrr_b7_tt and diag/dA to diag/dD) were recorded in commit 52152a3. Their folders were outside the project and were not kept, so their figures cannot be remade from the project.

## Line decoupling

Each line carries repeated units of one HV MOS gate, w = 400 µm in 20 fingers and l = 2.5 µm. VBN and VBNC have NMOS units with drain, source and bulk on VSS, and VBP and VBPC have PMOS units with drain, source and well on VDD. They replace 27 cmim units of 70 µm square, 132,556 µm² of MIM, because the HV gate oxide gives about three times the cmim's capacitance per area. The unit counts give each line about the capacitance that its cmim gave at tt.

| Line | Units | Gate area | cmim units replaced |
|---|---|---|---|
| VBN | 5 | 5,000 µm² | 3 |
| VBNC | 10 | 10,000 µm² | 6 |
| VBP | 17 | 17,000 µm² | 10 |
| VBPC | 13 | 13,000 µm² | 8 |

A gate gives its full capacitance only well above threshold, so the lines were checked at their operating points. VBN is the lowest line, at 0.96 to 0.98 V, and its units still give 4.0 to 4.3 pF each against 4.2 to 4.7 pF on the other lines. `benches/bias_lines.sp` (in `benches/records.toml`, no row) loads the lines with four enabled op-amps as the start-up bench does, and prints each line's voltage and its capacitance from the admittance at 1 MHz. That capacitance includes the op-amps' gates.

| Line | Voltage tt, ss, ff | cmim, tt, ss, ff | MOS gates, schematic | MOS gates, drawn |
|---|---|---|---|---|
| VBN | 0.964, 0.969, 0.984 V | 23.3, 25.5, 21.0 pF | 22.0, 21.3, 22.9 pF | 22.6, 21.9, 23.5 pF |
| VBNC | 1.572, 1.452, 1.776 V | 45.5, 49.9, 41.2 pF | 45.3, 43.7, 47.3 pF | 46.4, 44.8, 48.4 pF |
| VBP | 1.974, 1.663, 2.242 V | 75.0, 82.3, 67.6 pF | 76.3, 73.8, 79.0 pF | 74.3, 72.0, 76.9 pF |
| VBPC | 1.263, 1.093, 1.328 V | 61.3, 67.2, 55.4 pF | 61.0, 59.1, 63.1 pF | 59.5, 57.6, 61.4 pF |

The cmim column was run on a copy of commit 3367526 with the bench added, outside the project, and that folder was not kept. The schematic column is run build/try/lines_mos on commit b51acd8, and the drawn column run build/try/lines_final on commit 6a3214b with the extracted cell. The cmim moved with the capacitor corner (10% up at ss, 10% down at ff), while the gates move by about 4% over the corners. On the drawn cell the lines therefore carry 10 to 14% less than before at ss and 11 to 17% more at ff. The drawn gates read about 3% below the schematic on the PMOS lines, because the kit's model drops its own estimate of the gate fringe in an extracted netlist (pre_layout=0), and the extraction supplies less than that estimate.

The channel length is chosen so that each unit still takes the fast kick of an enable edge. With the kit's non-quasi-static model (rfmode=1), a unit keeps 70% of its capacitance up to 1.35 GHz on VBP, whose holes make it the slowest line, and up to 2.4 GHz or more on the NMOS lines, which is a channel time constant of about 0.12 ns. This check was a diagnostic AC run of one unit at each line's operating point, outside the project, and its folder was not kept.

Note that the kit's MOS model puts a fixed gate resistance (rgo, 35 Ω on the HV NMOS and 15 Ω on the HV PMOS) on every device, whatever its size. The units are therefore separate instances in the schematic, as in the layout, and `scripts/merge_fingers.py` keeps repeated schematic devices apart when it merges the extraction's fingers (section Design failures met).

The decoupling sets the line kick of the wake bench and the supply rejection. The figures below are at the corners that the change was judged at. Every run is a `signoff sim` of `signoff/balfilt.toml`, except the drawn start-up, which is `signoff/support.toml`.

| Figure | cmim, commit 3367526 | MOS gates, schematic, commit b51acd8 | MOS gates, drawn, commit 6a3214b |
|---|---|---|---|
| opamp_wake.bias_kick_mv, tt, ff | 12.70, 16.75 mV | 12.80, 14.72 mV | 12.50, 14.39 mV |
| opamp_wake.error_mv, tt, ff | 0.032, 0.111 mV | 0.033, 0.105 mV | 0.032, 0.103 mV |
| startup.settle_us (row), tt, ss, ff | 1.65, 1.88, 1.55 µs | 1.55, 1.58, 1.57 µs | 1.38, 1.37, 1.44 µs |
| startup.lines_us, tt, ss, ff | 2.49, 2.75, 2.36 µs | 2.38, 2.37, 2.45 µs | 4.01, 4.47, 3.74 µs |
| psrr.psrr_db, ff | 20.79 dB | 20.79 dB | 20.84 dB |

The runs are build/try/wake_cmim and startup_cmim for the cmim, build/try/wake_mos, startup_mos and psrr_mos_ff for the schematic, and build/try/wake_final, support and psrr_final_ff for the drawn cell. The cmim's supply rejection at ff is the one that the section Supply rejection gives for commit 24edce2, which this change did not rerun. Supply rejection was run at ff only, and the wake at tt and ff only. The kick and the wake error hold, and at ff the kick falls by 2.4 mV because the gates give more there than the cmim. The op-amp currents are ready sooner on the drawn cell. The lines take longer to come within 5 mV on the drawn cell, because its wiring enlarges their step when the boost ends (section Design failures met).

## Power-up boost

While the boost runs, every line branch has ten copies in parallel: a copy of its current source (ten times XPM1, XPM2, XNM1 or XNM2) and a copy of its diode with its switch. Source and diode scale together, so each boosted line aims at its own operating point with eleven times the current. A source copy is switched in its drain, where the switch drop changes only the copy's drain voltage, and a diode copy is switched at its source as the diode is.

The timer is a 0.38 pF cmim from VDD to the node `timer`, discharged by a sink of 1/40 of a core branch. The supply ramp carries the timer up with VDD, and it is discharged once the core runs. A long-channel inverter and four fast stages turn the slow timer edge into two sharp pairs of signals:

| Signal | During the boost | After | Drives |
|---|---|---|---|
| `boost`, `boost_b` | VDD, VSS | VSS, VDD | gate cut between the core and the copy gates |
| `boost_late`, `boost_late_b` | VDD, VSS | VSS, VDD | drain switches, diode copy switches, gate pull-off, keepers |

At the end of the boost, the copy gates are cut from the core first and float for a few nanoseconds. The drain switches and the diode switches then open, and only after that are the copy gates pulled to their rails. A copy's channel charge therefore reaches neither the core nor a line. Small keepers then hold each node that the switches leave behind at a rail or at its line.

The boost ends 3.7 µs after the start of the ramp at tt, 4.5 µs at ss and 3.0 µs at ff (run blocks_final). Once it has ended, nothing in it draws current. The supply current of the start-up bench at its operating point equals the first cut's within 0.1 µA at every corner (7962.59 µA against 7962.63 µA at tt, runs blocks_final and startup_noboost). The whole filter's operating point also found the boost off in that run, and at tt the power bench read 14.64 mW and the function bench -0.035 dB of DC gain with it (run filter_final). Once VBNC's boost switch became a PMOS, the operating point at tt no longer found the boost off by itself, and the fixture now presets the timer chain (design notes, section The operating point had no solution).

## Start-up

`benches/startup.sp` ramps VDD from zero in 1 µs with four enabled op-amps on the lines. They are followers of VCM into 2 pF, which gives the lines the filter's gate load. The bench reads the tail (XMT) and one top source (XP1) of op-amp 1 as device currents, and `settle_us` is the last instant at which either lies outside 5% of its value at the operating point. This is the time from the start of the ramp until the op-amps are ready. The bench differs from the filter in two ways. Its op-amps are held enabled, whereas the filter's are switched by EN and ENB in every period, so the kicks of those edges on the lines are not in its figure (the wake bench measures them on settled lines, as `bias_kick_mv`). The lines also lack the 40 fF wire estimate that the filter's top level puts on each, which is small beside their decoupling. The bench also prints, outside the row, the last instant at which each line lies outside 5 mV of its operating point (`lines_us` is the worst line).

The bench names devices inside the op-amp (`@n.xu1.xmt.nsg13_hv_nmos` and `@n.xu1.xp1.nsg13_hv_pmos`). The extracted op-amp that every bench simulates keeps these names, because `make pex` merges each device's fingers back into one device and gives it the name of its schematic device. If you simulate Magic's own netlist instead, with a device for each finger and numbered names, the bench cannot read the currents.

The locked start-up row is judged on the drawn and extracted cell in `signoff/support.toml`, which lists the drawn op-amp too, so that the bench loads the lines with its extraction. Its figures on the drawn cell are in section Line decoupling.

| Figure | Circuit | Run | tt | ss | ff |
|---|---|---|---|---|---|
| settle_us (row, at most 10) | first cut, no boost | startup_noboost | 8.97 µs | 11.80 µs | 6.86 µs |
| lines_us | first cut, no boost | startup_noboost | 16.52 µs | 19.80 µs | 13.96 µs |
| settle_us (row, at most 10) | with boost | blocks_final | 1.66 µs | 1.89 µs | 1.56 µs |
| lines_us | with boost | blocks_final | 3.74 µs | 2.72 µs | 3.02 µs |
| settle_us, planted fault no_startup_injector | with boost | fault_final | 20 µs (missed) | 20 µs (missed) | 20 µs (missed) |

The lines_us figures of run blocks_final were taken with a 2 ns step limit. With the 0.5 ns limit that the bench now has (see Design failures met) and the PMOS switch on VBNC, the same bench gives:

| Figure | tt | ss | ff | ss, 85 C, 3.0 V | sf, 85 C, 3.0 V | ff, 85 C, 3.0 V | fs, 85 C, 3.0 V |
|---|---|---|---|---|---|---|---|
| settle_us (row, at most 10) | 1.66 µs | 1.88 µs | 1.55 µs | 2.17 µs | 1.96 µs | 1.76 µs | 1.92 µs |
| lines_us | 2.50 µs | 2.76 µs | 2.37 µs | 4.29 µs | 3.36 µs | 3.11 µs | 3.86 µs |

The run was recorded in commit 1fcd4ac, whose run folder was not kept, so these figures cannot be remade from the project. `make corners` and `make crossings` run the same bench. The ready time is therefore 2.2 µs for the currents and 4.3 µs for the slowest line (VBP at ss, 85 C, 3.0 V), both from the start of the ramp. When the boost ends, the lines move by at most 5.3 mV at tt, 3.5 mV at ss and 5.0 mV at ff, and the tail current by at most 2.5%, 1.9% and 1.6% (run blocks_final, read from a copy of the bench that saves the waveforms). With the injector left out, the core stays at zero current and the boost has nothing to copy, so the row still fails at every corner.

The boost depends on the ramp carrying the timer up. With a 5 µs ramp at tt it still runs (currents ready at 3.98 µs, lines at 6.48 µs). With a 20 µs ramp the timer reaches only 0.93 V, the boost ends at 7.7 µs, and the lines are ready 4.5 µs after the end of the ramp (24.5 µs). These two runs are diagnostics outside CI (run folder ramps_final, tt).

## Supply rejection

`benches/psrr.sp` runs the whole filter with the fixture, sequencer and clocks of the function bench. VIN takes its level from VCM through the fixture's 50 Ω, VDD carries 10 mV peak at 1.0214286 MHz, and the post fits the ripple of VOUT - VCM in the samples from 2.385 to 4.343 µs (two cycles, 28 samples).

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| psrr_db | psrr_final | 21.77 dB | 21.77 dB | 21.03 dB |
| ripple_mv (peak) | psrr_final | 0.815 mV | 0.816 mV | 0.888 mV |

The remaining ripple is the sum of several terms of about 1 mV that partly cancel. Four diagnostic runs at tt took one path out at a time (run folders diag/dA to diag/dD, on the circuit before the keepers were added, whose own run psrr_b7_tt gave the same 0.815 mV). Each term below is the difference between the full run and the run without it, as a phasor:

| Path taken out | Output ripple without it | Term |
|---|---|---|
| none | 0.815 mV | |
| op-amps and bias lines on a clean supply, VCM still on VDD | 0.622 mV | 0.25 mV |
| phase generator on a clean supply | 1.635 mV | 0.88 mV, against the others |
| hold capacitor to VCM instead of VSS | 1.525 mV | 1.07 mV |
| A branches sampling and delivering against VCM | 1.146 mV | 1.61 mV |

The two largest terms belong to the sample-and-hold and the biquads. The hold node samples VIN against VSS at the fall of SH and is read against VCM in P2, and each A branch samples against VSS at the end of P2 and delivers against VDD in the next P1. Both compare the supply at two instants 25 to 35 ns apart. Note that the 20 dB row is met through their partial cancellation, so you must rerun the bench after any change to the sample-and-hold, the A branches or the phase generator.

The table above is from the schematic cells. With the S/H and the capacitor arrays drawn, the extracted load of each A branch's top plate to fixed nodes (about 50 fF with guards, 130 fF with VSS shields) takes a charge of C times VCM from X2 in every P1, and the virtual grounds' loads to VSS do the same through the integrators. With the decoupling split equally the row fell to 14.7, 15.0 and 13.8 dB at tt, ss and ff (commit 0abe482, VSS shields, `signoff sim` of the bench, run build/try/after_psrr), and to 17.2, 17.3 and 16.3 dB with the shields tied to VCM and A's top plate between X2 guards (commit 886a9a4, run build/try/psrr_guard). The charge of A's top plate per period is A(O1 - VCM) + VDD(A(2k - 1) + Cp k), where k is VCM's share of VDD's ripple and Cp the plate's load, so a share k = A/(2A + Cp), a little under half, cancels it. The extracted loads to VSS of the virtual grounds move the best k further down. Moving 0.8, 1.1, 1.4, 1.8 and 2.2 pF of the VDD decoupling to VSS gave, at tt, ss and ff:

| Decoupling moved to VSS | tt | ss | ff |
|---|---|---|---|
| none (k about 0.50) | 17.15 dB | 17.29 dB | 16.34 dB |
| 0.8 pF, added | 18.54 dB | | 17.63 dB |
| 1.6 pF, added | 19.89 dB | | 18.91 dB |
| 1.1 pF | 20.62 dB | 21.28 dB | 19.93 dB |
| 1.4 pF | 21.02 dB | 21.79 dB | 20.58 dB |
| 1.8 pF (k about 0.44) | 20.80 dB | 21.55 dB | 20.79 dB |
| 2.2 pF | 19.85 dB | 20.45 dB | 20.18 dB |

The first two rows added the capacitance to VSS, and the others moved it from XCV2 to a new XCV5 with the same MIM area (`signoff sim` of the bench on copies of the tree of commit 886a9a4 with only `cells/biasgen.spice` changed, run folders not kept). The split of 1.8 pF has the largest worst-corner figure and is the one in the netlist (commit 24edce2). At power-up VCM starts from the same share of VDD, about 190 mV below mid-supply at 3.3 V, and moves to its running level with the divider's time constant of about 1.2 µs (estimate). The start-up bench does not read VCM.

## Layout

`layout/biasgen.py` draws the cell on the kit's PCells with the row, wire and via helpers of `layout/draw.py`, which the op-amp and the arrays also use, and every wire is typed in. The devices are typed in the script with the schematic's sizes, so a change to `cells/biasgen.spice` must be made in the script too. `make layout drc lvs pex rules` draws, checks and extracts the cell beside the others, and `make layout-plot` draws the picture below.

![Layout of biasgen](../biasgen_layout.png)

The cell is built from bottom to top as follows:

- Five NMOS rows over substrate ties. The first holds the core mirror, with XNA, XNB, XNM1 and XNM2 in two-finger units in the order 1B2BAB2B1 (A for XNA, B for XNB, 1 and 2 for the line mirrors), so that every device has its centroid at the row's centre, and a dummy at each end.
- XBSP in a well of its own on VBP, and a substrate tie between that well and the next.
- One well on VDD holding the four PMOS rows and the six rows of PMOS decoupling units. The PMOS core mirror has XPA, XPB, XPM1 and XPM2 in single fingers in the order 12AB12 21BA21, with the second half mirrored.
- Three rows of NMOS decoupling units over substrate ties. The 45 units form one array of nine rows of five.
- VCM's five cmim units in two rows over the decoupling array, and the timer's cmim over the NMOS rows. Each unit's plates link on Metal4 to their columns, and no unit exceeds 4,900 µm² (MIM.g allows 5,625 µm²).

Every row takes its nets on Metal2 buses to Metal3 columns left of the rows. Small devices sit at the left end of their rows, so that their buses stay short and off the long buses of the large devices. The rppd resistors lie left of the supply rails as vertical strips of the schematic's size, XRV1 and XRV2 side by side and XRC apart, each group between dummy strips whose heads are on VSS, and their heads reach their columns on Metal4.

| Port | Drawn as |
|---|---|
| VBN, VBNC, VBP, VBPC, VCM | Metal3 columns 1 µm wide, pins at the top edge |
| VDD, VSS | Metal3 rails 4 µm wide over the cell's full height, pins at the top edge |

| Figure | Value |
|---|---|
| cell (bounding box) | 354 × 392 µm, 138,600 µm² |
| MIM area (`make rules`, `mim_um2`) | 19,856 µm² (VCM 19,600, timer 256) |
| MIM area of the IP | 38,175 µm² with the drawn op-amps, arrays and S/H (18,319 µm²), within the 40,000 µm² budget |
| extracted wiring on VBN, VBNC, VBP, VBPC | 0.81, 1.52, 2.65, 1.99 pF, nearly all to their own rails |
| extracted wiring on VCM | 0.19 pF |
| latch-up tie distance (`make rules`, `lu_b_worst_um`) | 11.7 µm (limit 20 µm) |

The figures are of the layout of commit 6a3214b. The wiring is the sum of the extracted capacitors on each net in `build/layout/biasgen.spice`. Magic extracts each decoupling finger as a device, and `make pex` merges them back into the schematic's 45 units. It also extracts each resistor's body as a floating node with about 7 to 20 fF to the substrate, which `signoff extract` ties off with 1 PΩ, as on the op-amp's XRZ.

## Design failures met

- Start-up was judged on the total supply current, which is constant while the line branches charge their decoupling, so the old bench saw about 2 µs while the lines needed 14.0 to 19.8 µs (run startup_noboost). The bench now reads the tail and a top source of an enabled op-amp, and the boost brings both within 5% by 1.9 µs at the worst corner.
- VCM was decoupled to VSS only, so it stayed still while VDD moved and the A branches put the whole supply ripple into the filter (11.3 mV at tt in the design review, section Review of the first cut). VCM is now decoupled to both rails, and the supply-rejection bench takes VIN's level from VCM as the chip's source must.
- The boost copies of the first try were switched at their sources. The switch drop weakened the copies, the boosted lines sat 50 to 130 mV from their operating point, and the lines were not within 5 mV until 6.7 µs (run startup_boost0b_tt, a diagnostic). The source copies are now switched in their drains.
- With one inverter after the timer, the boost fell over about 1 µs. The NMOS drain switches, whose sources sit on the lines, opened long before the diode switches, and VBNC fell by 0.3 V. The timer edge now passes through five stages.
- When the drain switches opened with the copy gates still on the core, the copy drains went to the rails, the copies entered triode, and their gate charge pulled core_n down by 55 mV. The lines then stood 40 mV off for about 1.5 µs. The copy gates are now cut from the core before the drain switches open.
- The VBP drain switch with its body on VDD dropped 1.25 V, which left its copy near triode and the boosted VBP 19 mV high. Its well is now tied to VBP.
- A timer charged towards VDD, by a copy of the core current or by a resistor, made the operating point of the whole filter fail, because the gmin steps pull the timer to VSS and the stages after it then switch the copies in and out. The timer now hangs from VDD and is discharged, so its operating point is at VSS, where the gmin steps also pull it.
- An independent review of the boost found VBNC 100 mV low for the whole boost at ss, 85 C, 3.0 V. Its NMOS drain switch, with VBNC at 1.7 V on its source, worked as a source follower and dropped 1.1 V, which left the copy in triode (160 µA against the diode copy's 163 µA), so the line did not aim at its operating point and took 9.2 µs to come within 5 mV (`signoff sim` on `benches/crossings.toml`, run build/crossings/startup, recorded in commit 1fcd4ac). The switch is now a PMOS on the copy's side, and the line is within 5 mV after 2.6 µs there (recorded in commit 1fcd4ac, whose run folder was not kept).
- One mismatch sample and two crossings (ff and fs at -20 C) of the start-up bench stopped with "timestep too small" where the boost ends, with a 2 ns step limit, and another sample with a 1 ns limit once VBNC had its PMOS switch. The bench now limits the step to 0.5 ns, and all 20 samples and every crossing ran (runs recorded in commit 1fcd4ac, whose folders were not kept).
- The nodes that the open switches leave floating stopped the operating point of the op-amp benches, which have no shunt resistors. Keepers now hold each of them at a rail or at its line.
- Magic's fingers of the bias lines' decoupling were first merged into one device a line, and the line kick of the wake bench rose from 12.8 to 40.6 mV at tt and from 14.7 to 37.9 mV at ff (run build/try/wake_drawn, first layout, not committed). The kit's model adds a fixed gate resistance (rgo) to every device, so one device of 2,000 to 6,800 µm put 35 Ω (NMOS) or 15 Ω (PMOS) in series with 22 to 76 pF, a time constant of 0.8 to 1.6 ns, where the schematic's units each take it in parallel. The merge now keeps repeated schematic devices apart (commit 1b6b6de), and the kick fell back to 12.5 and 14.4 mV (run build/try/wake_drawn2).
- The layout script took the order of its Metal3 columns from a Python set of net names, whose order changes from run to run, so the figures of this section and of section Layout come from one of several column orders. The script now takes the columns in device order (commit 23dff95), which changes the extracted wiring on the columns. The start-up row read 1.36 µs at tt on that layout (`signoff sim signoff/support.toml startup --corner tt`, run build/try/support_merge), and the sign-off run of the design notes gives the rest.
- On the first layout the lines were within 5 mV only after 4.9, 5.5 and 4.8 µs at tt, ss and ff (run folder build/try/support of that layout, overwritten since). When the boost ends, each keeper connects its copy's switch node to its line and hands the line the node's charge. The wiring of the first layout's switch nodes (33 to 48 fF) and a disturbance of the core moved VBN and VBPC by up to 6.9 and 7.8 mV at tt, against 3.6 and 2.8 mV on the schematic. The core was disturbed through the gate cuts at the far end of the PMOS copy row, whose core_p, core_n and copy gate buses ran side by side over 200 µm (24 fF each). The small devices now sit next to the columns, and the line branches lie on both sides of the VBP well beside their keepers. That leaves 24 to 43 fF on the switch nodes and steps of 5.5 mV on VBN and 5.6 mV on VBPC, and the lines are within 5 mV after 4.0, 4.5 and 3.7 µs (run build/try/support, commit 6a3214b). The steps were read from copies of the start-up deck at tt that saved the lines, outside the project, whose folders were not kept.

## Open items

- The supply rejection has 0.6 dB of margin at tt and ff with the S/H's dummies (20.63 and 20.64 dB, make corners run build/corners, recorded in commit 1fcd4ac), and its largest terms lie outside the bias generator (see above).
- After a supply dip the boost does not run again unless the supply falls to about 1.4 V, so the lines take their unboosted time to recover (the review of the repairs saw VBPC 47 to 504 mV high and back within 5 mV after 6.2 to 7.4 µs, while the op-amp currents were within 5% in 0.2 µs; schematic, diagnostic dip decks of that review, whose run folders were not recorded here).
- The figures of sections Line decoupling and Layout come from the extracted cell. The boost, ramp, crossing, mismatch and supply-dip figures above are from the schematic and have not been rerun on it, and supply rejection has been run on it at ff only. The design notes hold the start-up figures at the crossings.
- On the drawn cell the lines come within 5 mV 1.3 to 2.1 µs later than on the schematic, because the boost's end still moves VBN and VBPC by about 5.5 mV (section Design failures met). Less wiring on the copies' switch nodes or a sixth VBN unit would bring them back, and neither has been tried.
