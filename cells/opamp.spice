* Folded-cascode op-amp with gated bias

.subckt opamp INP INN OUT EN ENB VBN VBNC VBP VBPC VDD VSS

* input pair, 0.42 mA each, 0.6 um for a lower output conductance at the fold nodes
XM1 fold_a INP tail VSS sg13_hv_nmos w=200u l=0.6u ng=8 as=45.5p ad=38p ps=253.6u pd=203u
XM2 fold_b INN tail VSS sg13_hv_nmos w=200u l=0.6u ng=8 as=45.5p ad=38p ps=253.6u pd=203u

* Tail 0.83 mA and its series switch. The input pair takes about 0.42 mA of each 1.0 mA top
* source, which leaves the folding cascodes about 0.57 mA at tt, and less current gives them
* more output resistance. At ff, with the whole tail on one side, its cascode still carries 0.13 mA.
XMT tail VBN tail_switch VSS sg13_hv_nmos w=150u l=0.6u ng=8 as=34.12p ad=28.5p ps=191.1u pd=153u
XST tail_switch EN VSS VSS sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* top sources 1.0 mA each, one switch at the rail
XP1 fold_a VBP source_p VDD sg13_hv_pmos w=100u l=0.5u ng=8 as=22.8p ad=19p ps=129u pd=103u
XP2 fold_b VBP source_p VDD sg13_hv_pmos w=100u l=0.5u ng=8 as=22.8p ad=19p ps=129u pd=103u
XSP source_p ENB VDD VDD sg13_hv_pmos w=120u l=0.5u ng=8 as=27.3p ad=22.8p ps=154u pd=123u

* folding cascodes, inner diffusion on the fold node
* At VCM + 0.35 V at ff, VBPC leaves these devices only 0.15 V above saturation, so the gain
* there rests on their length. Their gate capacitance sets the fold-node pole (see XCOUT).
XPC1 mirror VBPC fold_a VDD sg13_hv_pmos w=240u l=0.8u ng=16 as=45.6p ad=50.1p ps=246.1u pd=276.7u
XPC2 OUT VBPC fold_b VDD sg13_hv_pmos w=240u l=0.8u ng=16 as=45.6p ad=50.1p ps=246.1u pd=276.7u

* Cascoded mirror, long sinks for output resistance. Only the output cascode is long, because
* the mirror side needs no output resistance and its pole is in the signal path.
XNC1 mirror VBNC cascode_a VSS sg13_hv_nmos w=80u l=0.6u ng=4 as=15.2p ad=21.2p ps=81.5u pd=122u
XNC2 OUT VBNC cascode_b VSS sg13_hv_nmos w=160u l=1.2u ng=8 as=30.4p ad=36.4p ps=163u pd=203.6u
XN1 cascode_a mirror source_n VSS sg13_hv_nmos w=120u l=1u ng=8 as=27.3p ad=22.8p ps=154u pd=123u
XN2 cascode_b mirror source_n VSS sg13_hv_nmos w=120u l=1u ng=8 as=27.3p ad=22.8p ps=154u pd=123u
XSN source_n EN VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* Cancel the channel charge that the gated sources take from the bias lines at each edge.
* Each cap is sized to the kick it offsets, so keep it with the source sizes above.
XCK1 VBP ENB cap_cmim w=6u l=6u
XCK2 VBPC ENB cap_cmim w=7u l=7u
XCK3 VBN EN cap_cmim w=3.1u l=3.1u
XCK4 VBNC EN cap_cmim w=3u l=3u

* Output load for 45 degrees at the lightest filter positions (op-amps 11 and 21 in P1).
* The series resistor keeps it smaller than a plain capacitor would have to be, because the
* fold-node pole is near those positions' unity-gain frequency.
XRZ OUT out_zero VSS rppd w=2u l=2u b=0
XCOUT out_zero VSS cap_cmim w=21.6u l=21.6u

.ends opamp
