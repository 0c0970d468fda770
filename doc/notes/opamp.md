# Op-amp and bias generator notes

The op-amp is a single-ended folded cascode with an NMOS input pair, PMOS folding cascodes and a cascoded NMOS mirror. Its tail, its two top sources and its two mirror sinks are cut by series switches at the rails (EN on the NMOS switches, ENB on the PMOS switch), and every current-source gate stays on its bias line. The bias generator keeps its four line branches and the VCM divider on at all times. Each line is decoupled with cmim to its own rail, and every op-amp carries four small cmim capacitors from EN or ENB to the lines, which cancel most of the channel charge that its sources take at each edge.

## Loop gain at the filter positions

`benches/opamp_positions.sp` breaks the loop at INN (voltage and current injection) for each of the three lightest positions. The feedback factor counts 0.16 pF of op-amp input capacitance. The load is the total at the output, so the bench places the total less Cf(1 - beta) as a separate capacitor, and the op-amp's own drain capacitance comes on top. The schematic gave these margins, and each must be at least 45 degrees.

| Position | Feedback factor | Load | tt | ss | ff |
|---|---|---|---|---|---|
| op-amp 21 in P1 | 0.6 | 0.6 pF | 53.5 deg | 57.5 deg | 49.9 deg |
| op-amp 11 in P1 | 0.5 | 0.7 pF | 60.4 deg | 64.3 deg | 56.5 deg |
| op-amp 12 in P2 | 0.74 | 2.4 pF | 73.8 deg | 76.4 deg | 70.7 deg |

No compensation capacitor was needed. Note that ff is the tightest corner, and that wider PMOS cascodes or more fold-node capacitance will take margin from op-amp 21 first.

## Design failures met

- The top sources sat in triode with the first cascode bias (fold node 0.25 V below the switch), so the op-amp drew 1.6 mA and reached 163 MHz. VBPC was lowered to give the top sources about 0.45 V, and VBPC and VBNC now come from long diode-connected devices sized for about 0.1 V of margin above saturation at ss.
- With the real bias generator and no decoupling, the gain-bandwidth fell from 217 MHz to 125 MHz, because the output and fold-node swings reached the bias lines and VCM through the gate capacitances. Every line and VCM now has its own cmim decoupling.
- At 20 times the gate load, the wake kick on VBP and VBPC was 19 to 22 mV at tt. The top sources of one op-amp take about 0.16 pC from VBP at each edge, which is their gate capacitance times 0.5 V, because the switch-side node falls by about 0.5 V while the op-amp is off and the overlap capacitance adds to the channel charge. A cancelling cmim from EN or ENB to each line in every op-amp now removes most of the settled kick.
- The cancellation leaves a short glitch at the edge, and the output step of four op-amps reaches VBNC and VBPC through the cascode Cgd, so the kick still reached 6 to 9 mV at ff. VBNC, VBP and VBPC now carry 40 to 60 times their gate load (30 cmim units of 70 um by 70 um, about 0.15 mm2 with VCM), which gives 3.3 mV at tt and 5.0 mV at ff.
- With a 60 um core resistor, the start-up sense device could not pull the injector gate below 0.6 V, so the injector stayed partly on. The sense device was widened to 8 um.
- The DC gain fell from 58.7 dB to 45.5 dB at VCM + 0.5 V at ss, because the output conductance of the PMOS cascode rises well before its saturation voltage. Cascodes of 90 um instead of 60 um bring this to 48.7 dB, and the low end keeps 58.7 dB.

## Open items

- The DC gain at the top of the output range (48.7 dB at 2.0 V at ss, 48.0 dB at 2.15 V at tt) is below the 60 dB target. You should expect the filter's linearity to depend on it, because the internal nodes swing to VCM ± 0.5 V.
- The on-current tracks the constant-gm core and the rppd corner. It is 1.96 mA at tt, about 1.5 mA at ss and 2.63 mA at ff.
- When EN falls, the output drops by about 0.1 V before it floats. The charge on INN is kept, so the next wake returns to the same value, but you must not read an op-amp output while it is off.
- The kick cancellation capacitors (XCK1 to XCK4) are sized to the source devices. If you resize a source or a cascode, rerun `benches/opamp_wake.sp` at every corner and resize them.
- None of these figures come from an extracted layout. The crossings outside CI have not been run for this block.
