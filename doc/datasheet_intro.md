# balfilt datasheet

balfilt is a fourth-order switched-capacitor Butterworth low-pass filter for the video path of a CCD camera readout chip, built on IHP SG13G2 with sg13_hv MOS, cap_cmim and rppd. It samples at 14.3 MHz and has a 2 MHz cutoff and unity DC gain. The filter is two E-type biquads in cascade, each with two integrators in a loop, and its transfer function is

H(z) = [-0.10573(1+z^-1)^2/(1-0.74578z^-1+0.16869z^-2)] × [-0.13976(1+z^-1)^2/(1-0.98582z^-1+0.54484z^-2)]

The four folded-cascode op-amps use dynamic switching bias. Each op-amp is biased only in the active half of the sampling period, in which every charge transfer happens, and draws no current in the other half. An op-amp output that is off floats, so VOUT is valid only at the end of the active phase. A synthesised sequencer on the 1.2 V supply counts MCLK in eight slots and drives the switch phases and the bias enables through level shifters.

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

## Operating conditions

| Condition | Range |
|---|---|
| VDD | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| Ambient temperature | -20 to 85 C |
| MCLK | 114.4 MHz (sampling at 14.3 MHz) |
| Signal at VIN and VOUT | VCM ± 0.3 V |
| Source resistance at VIN | 50 Ω |
| Load at VOUT | 2 pF |

Every figure of this datasheet is taken with a fixed 2 pF at VOUT, which holds the output while op-amp 22 is off. A sampler that connects its own 2 pF only in the second half of P2, and keeps its charge between reads, gave a gain error against H(z) of 0.133 dB at 1.021 MHz and a THD of -52.02 dBc at ss, against 0.095 dB and -51.32 dBc with the fixed load (`make reader` and `make signoff` on a clean clone of commit 00bd532). The function, tone and THD benches drive VIN with a DC level of VDD/2, not from VCM (the supply-rejection bench takes it from VCM), and every whole-filter bench starts from an operating point with VCM at VDD/2 and the integrators empty. The tone and THD records run from 2.385 µs after that start (the THD record to 4.343 µs), within a few of the divider's 1.2 µs time constants, so VCM has not yet settled at its running level. The THD figures hold under these conditions and were not taken with VIN's DC level from VCM after VCM has settled.

Each rising MCLK edge with RSTN low parks the sequencer in slot 7, where the sample-and-hold tracks and the op-amps are off. The first rising edge with RSTN high starts slot 0, and SH falls at its start, which is the sampling instant of VIN. You read VOUT on the MCLK edge that starts slot 4, where P2 ends.

VIN must take its DC level from VCM, and a circuit that reads VOUT should take its reference from VCM. The divider holds VCM at mid-supply while the filter is idle. While the filter runs, VCM sits above mid-supply. Above the divider's corner of about 140 kHz VCM follows 0.44 of the ripple on VDD, because its decoupling has 1.8 pF more to VSS than to VDD. That share cancels the charge of VCM that the A branches' top plates take from the second integrators every period (capacitor array notes). The supply rejection holds only when the input moves with VCM. At power-up VCM starts from the same share of VDD and moves to its running level with the divider's time constant of about 1.2 µs (an estimate from the divider and decoupling, not simulated).

Above 3.3 V every gate driven from rail to rail is above the kit's 3.3 V rating of the HV gate oxide. The devices are kept at the rated lengths, but you should treat operation between 3.3 and 3.6 V as a stress condition. At the sign-off corners you should allow about 7 µs after the supply ramp starts before you use VOUT, and 10 µs where mismatch matters. Outside those corners the start-up of the drawn bias generator was not simulated.

The power figures count both supplies as the benches simulate them. The benches run the sequencer's logic through ngspice's d_cosim, which draws no supply current, so VDDD feeds only the level shifters of the phase generator and the sequencer's four sg13g2_buf_2 output buffers. The switching power of the sequencer's own logic is left out of the power and duty rows. It is estimated at about 0.06 mW (design review, section Review of the signed-off filter, an estimate that was not simulated), under 0.5% of the power row.
