Design review
=============

The design description of balfilt was reviewed before circuit work, by reading and small numeric models, with no transistor simulation. Concrete cases were worked through it and its budgets were recomputed. The table keeps each failing case shown, its severity, the fix taken into the design, and the bench or run that covers it. A second review of the design description added the last two cases.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every wake kicks the bias lines. Sources cut by their series switches lose channel charge when they turn on, and gated mirror branches would start the lines from a few percent of their current.
     - Breaks wake settling, risks the 1 MHz gain and THD
     - The branches that set the bias lines stay on. Each line is decoupled beside the op-amps by at least 20 times the gate capacitance it drives.
     - ``opamp_wake``, with the bias generator carrying the gate load of all four op-amps, prints the largest bias-line disturbance
   * - The hold node shares its charge with G1 and with the parasitic capacitance of G1's plate in P2, so the effective G1 was smaller than drawn.
     - Risks the DC gain and the 1 MHz gain
     - One 3 pF hold node feeds G1 and I1. Both are drawn larger by 1/a, with the droop a computed from the estimated parasitics (the biquad generator writes a and both estimates into the netlist).
     - ``function``, ``tone_1m``
   * - EN stayed high across the gap between P2 and SH, and the wake recharge and always-on currents were not counted, so the duty-ratio budget was spent.
     - Breaks the duty-ratio stretch row
     - EN falls about 1 ns after P2 falls. The phase generator still draws about 0.56 mA at tt against its 0.3 mA budget, and the ratio comes to 53.8 to 54.8% on the schematic (recorded in commits e66e0b8 and 1a32667, design notes).
     - ``duty``
   * - Phase margin was judged only at the bench load (feedback factor 0.5, 2 pF). Op-amps 21 and 11 in P1 and op-amp 12 in P2 see lighter loads and higher feedback factors.
     - Risk to stability in the filter
     - The op-amp is compensated for at least 45 degrees at each of those positions.
     - ``make positions``, loop gain at each position, recorded in the design notes
   * - The level shifter's weakest case (mos_sf, -20 C, VDDD 1.08 V, VDD 3.6 V) lies outside every corner.
     - Risk to every row
     - The level shifter is sized for that case.
     - One run of the phase-generator bench at that case, recorded in the design notes
   * - At 3.6 V every gate driven from rail to rail is above the kit's 3.3 V oxide rating, and short devices are outside the rating at any supply.
     - Risk to reliability
     - Rail-driven devices use the rated lengths (0.6 um NMOS, 0.5 um PMOS), and the README states the stress above 3.3 V (the datasheet is not built yet).
     - ``tests/test_gate_length.py`` fails on any shorter rail-driven HV device in ``cells/``
   * - The noise budget was a typical figure. At ff the kT/C and sampled op-amp noise add to about the stretch limit.
     - Risks the noise stretch row
     - Not fixed yet. The op-amp's noise factor is about 3.6, not 2, and the estimate gave 574 to 750 uV on the schematic (`make corners`, recorded in commit 1a32667), so the stretch row is on the pending list.
     - ``noise`` at every corner
   * - The CPU time of the longest whole-filter run was not measured, and the number of runs was undercounted.
     - Risk to CI time
     - The first whole-filter runs are timed and their times recorded.
     - CPU times in the design notes
   * - No port tells when VOUT is valid or when VIN is sampled, and the design did not say which slot follows the release of RSTN. A chip that counts by another reading reads VOUT one slot late, from a floating output.
     - Wrong output at the system level
     - RSTN is synchronous. Each MCLK edge with RSTN low parks the sequencer in slot 7, and the first edge with RSTN high starts slot 0. VOUT is read on the MCLK edge that starts slot 4.
     - The sequencer's own bench (pending) checks the slot after release
   * - A bias generator stuck in its zero-current state passes a start-up bench that takes the final current from the end of the same run.
     - Ships a bias that may stay off at power-up
     - The start-up bench takes its final current from a separately solved conducting operating point at the same corner, and prints the run length when the current never reaches it.
     - ``startup``, and a planted fault that removes the start-up branch

Review of the first cut
-----------------------

The first whole circuit was read as netlists and benches, with one THD record at ss and the supply and start-up cases simulated. Each failing case below got a repair on the schematic and a bench or run. Figures are from the schematic and were recorded in commit 51bcce5 unless the row gives another commit. The design notes name the runs.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - THD at ss was -47.2 dBc against -46, with too little room for layout. The op-amp's DC gain fell to 49 dB at the top of the swing (ff) and 54 dB (ss).
     - Risks the THD row once drawn
     - The op-amp's cascodes, output cascode and input pair are longer, and the gain over VCM ± 0.35 V is 61.5 dB or more. The THD breakdown showed most of the HD2 on the S/H output, which the S/H repair below removed. THD is now -51.8 dBc at ss.
     - ``opamp_gain`` with the project's row of 60 dB, ``thd`` with the project's row of -49 dBc, and the breakdown in the design notes
   * - VCM was decoupled to VSS only, so 10 mV on VDD gave 11.3 mV at VOUT - VCM.
     - Largest error of the product on a camera chip's supply
     - VCM is decoupled equally to VDD and VSS, and the source takes its level from VCM. The rest is about 0.9 mV, several terms that partly cancel.
     - ``psrr`` with the project's row of 20 dB
   * - VOUT was taken 0.1 ns before P2's 50% point, inside the edge at ss, which read the amplitude 0.08 dB high.
     - Wrong figures in every whole-filter row
     - VOUT is taken at the MCLK edge that starts slot 4, where the chip reads it.
     - ``tests/test_samples.py`` fails on an instant inside the P2 edge
   * - EN fell before ENB rose, so the top sources charged every floating node by about 0.8 V at ss, and the wake bench switched in the opposite order.
     - Every wake started from a large error, unseen by the wake row
     - EN is a NAND of ENX and ENB, so the top sources are cut together with the sinks. The wake bench drives EN and ENB through the phase generator with four op-amps' load, with both step signs.
     - ``opamp_wake``, and the planted fault on the top-source switch
   * - Start-up was judged on the total supply current, while the bias lines took 14 to 20 µs to settle.
     - Misses the start-up row once judged on the op-amp
     - The bench reads an enabled op-amp's tail and top source. A power-up boost runs ten copies of each line branch until a timer ends, and the currents are within 5% by 1.9 µs at ss.
     - ``startup``, and the planted fault that removes the start-up injector
   * - The position bench loaded op-amps 21 and 11 in P1 with 0.2 pF where the filter has about 40 fF, and op-amp 21 fell to 44.4 degrees at ff with the right load.
     - Risk to stability in the filter
     - The bench holds two copies of the filter, one in each phase, and breaks one op-amp's loop at a time. The op-amp's output carries 0.7 pF behind about 300 ohm, and the smallest margin is 50.4 degrees (op-amp 21 in P1 at ff, `make corners`, recorded in commit 1a32667).
     - ``make positions``
   * - The n and p charges of the S/H gate add with the input level, about +1.1% of gain.
     - Uses the DC gain budget before layout
     - Half-size dummies on the hold node take the same charge back (+0.07% at tt). Lower-plate sampling with an early phase was built and measured first, and removed, because section 1 reads the hold node itself, so the tracking gate's charge stays in what it reads. No phase, block or reference was added.
     - ``sh``, and the DC gain budget in the S/H notes
   * - The benches start the integrators at VDD/2, and no run showed recovery from another state.
     - Unknown ready time after power-up
     - The filter was started with every integrator at a rail, at tt and ss, and VOUT was within 1 mV of its settled samples after 2.42 µs at both (and at ff).
     - ``recovery``, in the design notes
   * - Found by a review of the repairs, which read the boost, the S/H dummies and the enable order against the specification. At ss, 85 C and 3.0 V the boost's NMOS drain switch on VBNC worked as a source follower and dropped 1.1 V, so VBNC sat 100 mV low for the whole boost and took 9.2 µs to come within 5 mV, against the 2.8 µs stated.
     - Wrong ready time at the hot, low-supply end of the range, no row failed
     - VBNC's drain switch is a PMOS on the copy's side. The slowest line is now within 5 mV after 4.3 µs at every sign-off corner and crossing (recorded in commit 1fcd4ac, whose run folder was not kept), and the README's ready time covers the crossings and states what a supply dip does. That review showed no fault in the S/H dummies or the enable order.
     - ``startup`` at the crossings (``lines_us``), in the design notes

Review of the signed-off filter
-------------------------------

The signed-off filter was read as a whole (netlists, the extracted op-amp, benches, measurement code and results), and the way each figure is obtained and cited was checked. No serious circuit fault was shown.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. The 1 MHz gain figure took the measured DC gain out before it compared the tone with H(z), so it measured the shape only. A DC gain error of +0.45 dB and a shape error of +0.45 dB would have read 0.45 dB, where the error against H(z) is 0.9 dB.
     - Could pass a 1 MHz gain that misses the row. The signed-off figures hide at most 0.035 dB.
     - ``gain_error_db`` is the tone gain less the gain of H(z) at the tone, so an error of the DC gain counts in full.
     - ``tests/test_measure.py`` (``test_tone_gain_error_counts_the_dc_gain``), which fails the old formula on a record whose DC gain is 0.3 dB high
   * - S2. The fixture's 2 pF holds VOUT through the off half, so op-amp 22 never recharges its load at wake. A chip that samples VOUT onto its own 2 pF kicks VOUT in P2 by up to half the change since the last sample, which must settle before the read.
     - Unknown error of the 1 MHz gain and THD with a sampling reader
     - ``reader_tone_1m`` and ``reader_thd`` replace the fixed load with a 2 pF reader switched onto VOUT, and ``make reader`` runs them at ss.
     - ``make reader`` (``benches/records.toml``)
   * - S3. About 20 figures cited run folders under /tmp that no clone has, the noise stretch's best figure rested on scripts that were never committed, and the last pending row mixed a 5-of-20 diagnostic count with the 2-of-5 count of the whole-filter mismatch run.
     - Figures that cannot be remade or checked
     - Each figure names its make target or sign-off run and the commit that recorded it. A figure whose run folder was not kept says so and that it cannot be remade. The figures that rested on scripts never committed were dropped, and the pending row gives the two counts apart, each with its run.
     - No test. The design notes, block notes, README and pending list cite no folder under /tmp.
   * - S4. ``python3 -m balfilt.model mc`` with no SIGNOFF_SEED printed the nominal attenuation as if it were a mismatch sample.
     - A mismatch row could pass on nominal samples
     - ``mc`` fails with an error and exit status 1 when neither SIGNOFF_SEED nor ``--seed`` gives a seed.
     - ``tests/test_model.py`` (``test_mc_without_a_seed_fails``, ``test_mc_draws_from_the_seed``)
   * - S5. The datasheet printed an unformatted field in its op-amp wake section. The power and duty rows left out the sequencer's own VDDD power, because d_cosim runs its logic. The rule-script test counted a rule with nothing to measure as met. Project files referred to documents outside the project.
     - Misleading text, no row moved
     - The field is formatted. The power bench prints the simulated VDDD power (level shifters and output buffers) as ``vddd_mw``, and the README and datasheet state that the logic's own switching power, about 0.06 mW, is not simulated. The rule script reports a rule with nothing to measure as not judged, neither met nor missed, and fails a layout on which no rule is judged. The text names the project's own documents.
     - ``tests/test_datasheet.py`` (``test_no_unformatted_field_survives``), ``tests/test_rules.py`` (``test_rule_with_nothing_to_measure_is_not_met``, ``test_layout_with_nothing_to_measure_fails``), and ``power`` at tt

Review of the stage beyond the specification
--------------------------------------------

The stage beyond the specification (every block drawn, the core extracted as one, and the 1 MHz mode) was reviewed before it was built, by reading and small computations, with no simulation. Several fixes belong to blocks that are not drawn yet, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1. The netlists hold about 162,700 µm² of MIM, 152,000 µm² of it bias-line decoupling in the bias generator, against the kit's recommended 174,800 µm² for a whole chip (MIM.gR). Dummy units bring it to about 168,800 µm² and leave the rest of the chip nothing.
     - Breaks DRC of the drawn core
     - The bias lines are decoupled with HV MOS capacitors, and VCM and the filter stay on cmim. The drawn core holds 38,175 µm² of MIM (analog core notes, section Layout).
     - The rule script's MIM-area figure, and DRC of every drawn configuration
   * - B2. CI took 40 to 47 minutes, and the three new configurations and the 1 MHz mode add at least 13 runs of twice the simulated period and an extraction of about 270 MIM units.
     - Breaks the 30-minute CI aim
     - ``.ci/run`` prints each stage's wall time, and the design notes record them. The budget is set from those times.
     - The stage times of each ``.ci/run``, in the design notes
   * - B3. With only leaf blocks in ``signoff/balfilt.toml``, every whole-filter row runs the blocks' extractions without the wires between them. Only the 4 MHz row of ``signoff/core.toml`` sees the drawn routes, while supply rejection (0.17 dB above its row at ff), the smallest loop margin (52.7 degrees) and the wake depend on them.
     - Hides supply rejection, THD and loop margins of the drawn wiring
     - The core is listed in ``signoff/balfilt.toml`` with its merged extraction, so every whole-filter row runs on it, and ``make positions`` breaks each op-amp's loop in the extracted core.
     - Whole-filter rows of every sign-off run, on the extracted core
   * - B4. The I1 fault patched only the biquad's schematic and the start-up fault only the bias generator's. Once those blocks are drawn, the sign-off refuses a schematic that its extraction does not match, so the fault gives no figure.
     - Breaks fault coverage
     - Each planted fault in a drawn block reaches its layout and remakes the layout and extraction in its build. The op-amp's fault patches its layout script and schematic. The arrays are drawn from their netlists, so the I1 fault patches the netlist and ``make pex`` draws and extracts section 1 without the unit. It is aimed at a model run with no mismatch (``model_atten_4m``) in place of the 20 mismatch samples. The start-up fault patches the bias generator's layout script too, and its build redraws and re-extracts the bias generator and the core.
     - The ``[[fault]]`` entries and their builds in ``signoff/balfilt.toml``, run by the faults check of every sign-off
   * - B5. The phase generator's bench loads each phase line with 1.5 pF and EN and ENB with 0.6 pF. At about 0.4 pF a drawn line, the 0.53 ns gap at ff and -20 C falls to about 0.45 ns and the margin of EN before P1 below 0.1 ns (estimates).
     - Risks the 0.5 ns gap and EN before P1
     - The bench carries the gates of the drawn blocks and each line's route from the core's extraction. EN's pull-up was doubled to keep EN before P1 there.
     - The ``phase_gap`` row of ``signoff/support.toml`` on the loaded bench
