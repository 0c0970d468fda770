# Capacitor array and sample-and-hold layout notes

The three leaf cells `sh`, `biquad1` and `biquad2` are drawn by `layout/arrays.py` from their netlists, so the layout holds exactly the capacitors and switches that `scripts/gen_biquad.py` writes and that `cells/sh.spice` lists. Every capacitor is a cmim of the netlist's unit (8.11 µm square, 100 fF) or its one trimmed cell. The wire and via helpers that the op-amp script also uses are in `layout/draw.py`. `make layout drc lvs pex` draws, checks and extracts the three cells beside the op-amp, and `make layout-plot` draws the picture below.

![Layout of sh, biquad1 and biquad2](../arrays_layout.png)

## Floorplan

Each cell has its switches in two rows at the bottom (NMOS over a substrate tie, PMOS in one well with its ties) and its capacitor array above them. The array is a grid of unit slots with one ring of dummy units around it, whose plates are tied to VSS.

- The odd unit of each branch sits on the slots nearest the centre, and the branch's other units are dealt out in pairs mirrored about the centre, in proportion to the branch's unit count. Trimmed cells and the VCM decoupling take the outer slots.
- A top plate faces the virtual ground or the hold node (X1, X2, HOLD), or the switched node on that side of the branch (gr, cr, ar).
- Each row of units has a channel of Metal4 tracks above it, which reach the Metal3 columns at the sides of the array. Top-plate nets have their columns on the right and every other net on the left, so no phase or bottom-plate column crosses a top-plate column.
- Every top-plate track (X1, X2, HOLD, gr, cr, ar) runs between two shield tracks that span the array, and its column between shield columns. The shields are tied to VCM in the biquads, where X1, X2, gr and cr sit at VCM in both phases, so that their load to the shields carries no charge as the supply moves. The S/H has no VCM, and its shields are tied to VSS.
- A's top plate (ar) goes from VSS in P2 to X2 in P1, so any load from it to a fixed node takes a charge of VCM from X2 every period. Its tracks and its column therefore lie between guards tied to X2. A load between ar and X2 moves no charge over a period, because ar returns to X2 in every P1.
- VCM reaches the reset switches on a 2 µm column. Each section has four units from VCM to VDD and four to VSS beside its array, and the bias generator sets the split of VCM's decoupling as a whole (bias generator notes, section Supply rejection).

| Cell | Units (capacitors, dummies) | Cell area | MIM area | Extracted wiring |
|---|---|---|---|---|
| sh | 30, 26 | 14,148 µm² | 3,683 µm² | 161 fF |
| biquad1 | 59, 37 | 49,726 µm² | 6,167 µm² | 1,435 fF |
| biquad2 | 57, 39 | 49,246 µm² | 6,188 µm² | 1,419 fF |

The areas and wiring are the figures of the sign-off run of `signoff/arrays.toml` on the layout of commit 886a9a4 (`*.area_um2`, `*.wiring_fF`), which commit 24edce2 keeps, and the MIM areas are printed by `make rules` (`mim_um2`) on the same tree.

## MIM area

The op-amps, S/H and arrays hold 18,319 µm² of MIM: 570 µm² in each of the four op-amps, and the three cells above with their dummies and VCM decoupling. The bias generator held 132,556 µm² of cmim on its bias lines as a schematic, which would have brought the IP to about 170,500 µm², nearly the kit's recommended 174,800 µm² for a whole chip (MIM.gR). Its lines moved to MOS capacitors when it was drawn, and the drawn core now holds 38,175 µm², inside the 40,000 µm² that the design review sets for the IP (row B1, analog core notes).

## Magic's cmim extraction

Magic extracts each cmim as a `cap_cmim` device of its drawn w and l, so the device itself carries the kit model's area and perimeter capacitance (99.96 fF for a unit). One unit drawn alone by the kit's PCell, with its top plate on TopMetal1 and its bottom plate on Metal5 labelled as ports, was extracted once with `signoff extract` by a script and configuration outside the project, which were not kept, so the figures below cannot be remade from the project. Beside the device, Magic added three plain capacitors:

| Element | Value | Reading |
|---|---|---|
| top plate to bottom plate | 0.52 fF | fringe of the TopMetal1 contact plate to the bottom plate's 0.6 µm rim |
| bottom plate to substrate | 1.64 fF | Metal5 plate to substrate |
| top plate to substrate | 1.08 fF | the reported second plate-to-substrate capacitor |

The top plate's TopMetal1 lies wholly inside the Metal5 bottom plate, which shields it from the substrate, so the last element is mostly not in the silicon. It adds about 1.1% of a unit to every top-plate node, which is 32 fF on the hold node (1% of Ch) and about 20 fF on X1. These figures stay in the sign-off netlists, which therefore carry a little more load on the top-plate nodes than the silicon will. The droop sizing below includes them, and so does the load of A's top plate (about 11 fF of its 50 fF to fixed nodes) that VCM's decoupling split cancels, so in the silicon that split would overcompensate by about a fifth.

## Extracted loads against the estimates

| Node | Estimate before the layout | Extracted (biquad1) |
|---|---|---|
| X1 | 20 fF | 206 fF |
| X2 | 20 fF | 282 fF |
| O1 | 30 fF | 126 fF |
| O2 | 30 fF | 158 fF |
| gl (G1 plate, hold side) | 5 fF wire, 35 fF with junctions | 94 fF |
| HOLD (sh) | 30 fF | 145 fF |

The extracted totals (commit 24edce2) count every coupling on both of its nodes, and include the fringe between a branch's own plates (about 10 fF on D, B and A). Most of the virtual-ground load is the VCM shields, the X2 guards of A's top plate (89 fF on X2 in section 1) and the top-plate substrate capacitors. This load lowers the op-amps' feedback factor by up to about 10% against the schematic.

## Hold droop from the extraction

Section 1 reads the hold node through G1 and I1, and the hold node droops by a = (Ch + I1)/(Ch + I1 + G1 + Cpn) when G1's plate joins it in P2. `scripts/gen_biquad.py` draws G1 and I1 larger by 1/a. It now takes Ch from the 30 hold units, the extracted wiring of the hold node (145 fF in `sh`) and of IN in `biquad1` (39 fF, less IN-X2 and IN-gl), and an 18 fF estimate of the switch junctions, which gives 3,200 fF. Cpn is the extracted wiring of gl less IN-gl (90 fF) with an 18 fF estimate of its switches' junctions, which gives 108 fF. Both are typed into the script from the extraction of commit 13e12f7. The estimates had been 3,048 fF and 35 fF, which gave a = 0.8572. The new a is 0.8453.

The S/H bench measures the droop as 0.8410, 0.8432 and 0.8387 at tt, ss and ff (sign-off run of `signoff/arrays.toml` on the layout of commit 886a9a4), so section 1's gain stays about 0.5% (0.04 dB) low. The schematic cells give 0.8521 at tt (`signoff sim signoff/arrays.toml --schematic` on commit 0abe482, whose sizes are unchanged since, run build/try/arrays_sch), because they lack the extracted wiring.

## Branch ratios

The error model's branch bench (`benches/model/branches.sp`), which the arrays' configuration runs as well, drives both sections' switches from the filter's phase generator, holds every virtual ground on a VCM source and steps IN, O1 and O2 in turn by ±0.3 V. `python3 -m balfilt.ratios` reads the charge that each branch delivers into its virtual ground and divides it by D's. The bench differs from the filter in that the virtual grounds are ideal sources, so the rows measure the arrays and switches alone, and each phase line is loaded with a 60 fF estimate of its wire.

Each section's row holds the largest error of a branch against its drawn ratio to D at 1.5%. The reason is given beside the row in `signoff/arrays.toml`. The S/H row holds the gain of the held value over VCM ± 0.3 V within ±0.35%.

| Figure (extracted, layout of commit 886a9a4) | tt | ss | ff |
|---|---|---|---|
| branch_ratio1, largest error of section 1 | 0.35% | 1.19% | 0.87% |
| branch_ratio2, largest error of section 2 | 1.00% | 1.21% | 1.07% |
| sh_gain, S/H gain error | 0.118% | 0.072% | 0.144% |
| pedestal span over ± 0.3 V | 0.77 mV | 0.47 mV | 0.92 mV |

The largest errors at ss are I1 and I2 (-1.19% and -1.21%), which move by about 2% from ss to ff, and at tt and ff E2 (1.0 and 1.07%). With VSS shields and no guards (commit 0abe482) the rows read 0.34, 0.78 and 0.91% and 0.78, 0.96 and 1.07%.

The schematic cells miss both rows (2.37% and 2.81% at tt, in the same `--schematic` run), because I1 and I2 are now drawn smaller by the excess that only the extraction delivers. The sign-off simulates the extraction.

## Design failures

**I branches read the input through A's top plate.** In the first extraction (commit d3b43e8) I1 and I2 delivered 3.0% and 5.8% more charge than drawn at tt, and up to 4.4% and 7.3% at ff, so both branch rows failed. In copies of the extracted netlists with some couplings deleted (`signoff sim` of the branch bench at tt, run folders not kept), deleting IN's couplings halved I1's excess, and on the resized cells of commit 13e12f7 drawn without shields, deleting the couplings of gl and gr, or of al and ar, each took away most of it (I1 from 132.7 to 123.3 and 124.2 fF of charge per volt, against 121.3 fF drawn). G's bottom plate (gl) and A's top plate (ar) had neighbouring Metal4 tracks. gl holds the input in P2, while ar sits at VSS, and in P1 ar joins X2, so the coupling carried a sample of the input into X2 one period later, which the bench reads as I. The fix shields gr, cr and ar between VSS tracks as the virtual grounds already were (commit 13e12f7).

**Over-correction.** Commit 13e12f7 also took the first excess off the trim cells of I1 and I2. With the shields in place the excess had mostly gone, so I1 and I2 read 0.8 to 1.6% and 3.1 to 3.9% low, and the section 2 row failed at every corner. The excess was measured again on that layout (2.2% and 2.7% of I at tt, about 2 fF of it the IN-X2 wiring), and commit 0abe482 takes that figure off the trim cells. Both rows are met at every corner there. The VCM shields and X2 guards of commit 886a9a4 (next failure) widened I's spread over the corners to about 2%, and the rows stay met there without another resizing.

**Supply rejection fell with the drawn arrays.** The supply-rejection row of the filter fell from 20.6, 21.0 and 20.2 dB at tt, ss and ff on the schematic cells to 15.1, 15.3 and 14.2 dB on the first extraction (commit d3b43e8), and to 14.7, 15.0 and 13.8 dB with the top plates shielded by VSS (commit 0abe482). Deleting groups of couplings in copies of the extracted netlists at tt (`signoff sim` of the bench, run folders not kept) located it. Without the loads of X1, X2, gr, cr and ar to VSS the row read 18.7 dB on commit 0abe482, and with the shields tied to VCM and no coupling of ar at all, 19.5 dB. A load to VSS on a node that sits at VCM turns VCM's ripple into charge on a virtual ground, and A's top plate, which goes from VSS to X2, takes a charge of VCM from X2 in every period whatever its load is tied to. Tying the shields to VCM and laying ar between X2 guards (commit 886a9a4) brought the row to 17.2, 17.3 and 16.3 dB, and the rest of ar's load (about 50 fF) is cancelled by VCM's decoupling split, which brings it to 20.8, 21.6 and 20.8 dB (`make signoff` on a clean clone of commit 00bd532; bias generator notes, section Supply rejection).

**The branch bench had no operating point in the arrays' configuration.** Run there, the error model's branch bench stopped with "Transient op failed, timestep too small" at tt and ss, because the plates of G, C and A float between phases and nothing gives them a DC path. `signoff/arrays.toml` now sets rshunt=1e12 for its runs, which left the branch and S/H figures unchanged in their printed digits.

## Limitations

- The phase generator is still a schematic, and both benches include it. Its line loads are the 60 fF estimates of the filter's top level.
- The extraction is capacitance only. The switches' series resistance is in the devices, and the wire resistance of the columns is not extracted.
- The junction capacitances in Ch and Cpn are estimates, and the droop sizing does not include the coupling from gl to cl, which lies between IN and O2 in P2.
- The model counts each extracted coupling as a capacitance to ground on both of its nodes, unless it lies in parallel with an unswitched branch, and takes section 1's node wires for both sections.
