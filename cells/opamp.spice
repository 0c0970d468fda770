* Folded-cascode op-amp with gated bias

.subckt opamp INP INN OUT EN ENB VBN VBNC VBP VBPC VDD VSS

* input pair, 0.37 mA each at gm/Id of 12
XM1 fold_a INP tail VSS sg13_hv_nmos w=120u l=0.45u ng=8 as=27.3p ad=22.8p ps=154u pd=123u
XM2 fold_b INN tail VSS sg13_hv_nmos w=120u l=0.45u ng=8 as=27.3p ad=22.8p ps=154u pd=123u

* tail 0.75 mA and its series switch
XMT tail VBN tail_switch VSS sg13_hv_nmos w=120u l=0.6u ng=8 as=27.3p ad=22.8p ps=154u pd=123u
XST tail_switch EN VSS VSS sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* top sources 1.0 mA each, one switch at the rail
XP1 fold_a VBP source_p VDD sg13_hv_pmos w=100u l=0.5u ng=8 as=22.8p ad=19p ps=129u pd=103u
XP2 fold_b VBP source_p VDD sg13_hv_pmos w=100u l=0.5u ng=8 as=22.8p ad=19p ps=129u pd=103u
XSP source_p ENB VDD VDD sg13_hv_pmos w=120u l=0.5u ng=8 as=27.3p ad=22.8p ps=154u pd=123u

* folding cascodes, inner diffusion on the fold node
XPC1 mirror VBPC fold_a VDD sg13_hv_pmos w=90u l=0.45u ng=6 as=17.1p ad=21.6p ps=92.3u pd=123u
XPC2 OUT VBPC fold_b VDD sg13_hv_pmos w=90u l=0.45u ng=6 as=17.1p ad=21.6p ps=92.3u pd=123u

* cascoded mirror, long sinks for output resistance
XNC1 mirror VBNC cascode_a VSS sg13_hv_nmos w=80u l=0.6u ng=4 as=15.2p ad=21.2p ps=81.5u pd=122u
XNC2 OUT VBNC cascode_b VSS sg13_hv_nmos w=80u l=0.6u ng=4 as=15.2p ad=21.2p ps=81.5u pd=122u
XN1 cascode_a mirror source_n VSS sg13_hv_nmos w=120u l=1u ng=8 as=27.3p ad=22.8p ps=154u pd=123u
XN2 cascode_b mirror source_n VSS sg13_hv_nmos w=120u l=1u ng=8 as=27.3p ad=22.8p ps=154u pd=123u
XSN source_n EN VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* Cancel the channel charge that the gated sources take from the bias lines at each edge.
* Each cap is sized to the kick it offsets, so keep it with the source sizes above.
XCK1 VBP ENB cap_cmim w=6u l=6u
XCK2 VBPC ENB cap_cmim w=4.8u l=4.8u
XCK3 VBN EN cap_cmim w=3.1u l=3.1u
XCK4 VBNC EN cap_cmim w=2.1u l=2.1u

* estimated wire loads
XW1 OUT VSS cparasitic c=30f
XW2 fold_a VSS cparasitic c=10f
XW3 fold_b VSS cparasitic c=10f
XW4 mirror VSS cparasitic c=10f
XW5 tail VSS cparasitic c=10f
XW6 INN VSS cparasitic c=10f

.ends opamp
