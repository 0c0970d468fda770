# Sine-fit gain extractor

The whole-filter benches write VOUT, the P2 phase and MCLK with `wrdata`, and `python3 -m balfilt.measure` turns that file into figures. VOUT is sampled where the chip reads it, at the rising MCLK edge that starts slot 4. That is the last MCLK edge before each fall of P2, because the sequencer drops P2's request on it and P2 falls about 4.1 ns later (function bench at tt, `make corners`, run build/corners, recorded in commit 1a32667). Each edge is taken at half of its own signal's swing, and VOUT is linearly interpolated. An instant at which P2 has already left 95% of its swing is refused, because the output is kicked there. A tone is fitted by least squares (DC, the tone and its harmonics 2 to 5 at once), so the record need not hold a whole number of tone cycles. The ideal response is H(z) of the specification at 14.3 MHz, evaluated on samples, so it has no sample-and-hold sinc term.

| Mode | Input | Figures |
|---|---|---|
| `dc` | input step, a window before and a window after it, and optionally the input level before the step | `dc_gain_db`, `dc_gain`, `offset_mv` |
| `tone` | as `dc`, plus tone frequency, input peak amplitude and a tone window | `gain_db`, `dc_gain_db`, `atten_db`, `ideal_db`, `gain_error_db`, `freq_mhz`, `samples` |
| `thd` | tone frequency and a tone window | `thd_dbc`, `fund_mv`, `samples` |
| `psrr` | as `thd`, on VOUT - VCM, plus the supply ripple's peak | `psrr_db`, `ripple_mv`, `samples` |
| `recovery` | a window of settled output and a tolerance (1 mV) | `recovery_us`, `start_error_mv`, `samples` |

`offset_mv` is the mean sample of the before window less the input level, which you give in volts or as a fraction of the corner's supply (`0.5vdd`, read from `$SIGNOFF_VDD`). `gain_error_db` is |gain_db - ideal_db|, the tone gain against the ideal H(z) itself, whose gain at DC is 0.0005 dB. An error of the DC gain therefore counts in full, as the 1 MHz row of the specification requires. `fund_mv` is the fitted output peak amplitude. `python3 -m balfilt.measure --help` gives every argument. You give times in seconds, and numbers take SPICE suffixes (`2u`, `4meg`). Note that a negative value must be written with an equals sign (`--step=-100m`), because argparse takes `-100m` for an option. A relative file name is looked up in `$SIGNOFF_DIR` when that is set, because signoff starts post scripts in the project root.

## Inputs that fail

The command prints no figure and exits with status 1 when:

- the file is missing, empty or cut mid-line, a line is not all numbers, or time does not increase (only the first line may be a header of names, as `set wr_vecnames` writes it);
- P2 swings less than 1 V, MCLK less than 0.5 V, or a window holds fewer than 3 samples;
- a sampling instant lies inside the fall of P2, or P2 falls more than one MCLK period after the last MCLK edge;
- in `recovery` mode, the output is still outside the tolerance at the last sample before the settled window;
- a DC step comes out inverted, unless you give `--allow-inverting`;
- the tone record covers less than one period (N samples cover N sample intervals), or has no more samples than unknowns;
- a harmonic aliases onto another, onto DC or onto half the sampling rate;
- in `tone` mode, the sample interval is more than 0.5% off 1/14.3 MHz.

## Failures met

- The first picker took VOUT 0.1 ns before the middle of P2's fall. In a THD record of the first cut at ss (schematic, recorded in commit de679e6, whose run folder was not kept), the fall had already started there, VOUT was kicked by about 32 mV, and the fitted amplitude of a THD record read 0.08 dB higher than at any instant from 0.3 to 3 ns earlier. The picker now takes the MCLK edge that starts slot 4 and refuses an instant inside the edge.
- The function bench first stepped its input at 1.6 µs and took the level before the step from 1.2 to 1.6 µs. In run `r1` at tt (schematic, first cut with the MCLK-edge picker, recorded in commit 3cea5fd, whose folder was not kept) the output was still 3 mV from its settled level there, as the recovery run beside it showed (settled at -19.5 mV against VDD/2), so the DC gain read -0.032 dB where the settled levels give about +0.05 dB. The step is now at 2.4 µs, with windows from 2.0 to 2.4 µs and from 3.8 to 4.2 µs.
- The cross-check of the ideal response against `scipy.signal.freqz` failed at 7 MHz at a relative tolerance of 1e-12. The expanded fourth-order polynomial loses precision where |H| is near 6e-8, while the response is computed section by section. The check now uses 1e-9.
- `gain_error_db` was first the difference of the shapes, |(gain_db - dc_gain_db) - (ideal_db - ideal_dc_db)|, with the measured DC gain taken out. The 1 MHz row names the absolute difference from H(z), so a DC gain of +0.45 dB and a shape error of +0.45 dB would both have read 0.45 dB where the true error is 0.9 dB. The figure is now |gain_db - ideal_db|, and a test on a record whose DC gain is 0.3 dB high fails the old formula.
- The first draft printed each figure as it was computed, so a non-finite figure late in the list would have left a partial set behind for the bench to judge. Every figure is now checked before any is printed.
