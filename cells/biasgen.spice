* Constant-gm bias generator with VCM divider

.subckt biasgen VBN VBNC VBP VBPC VCM VDD VSS

* core, 10 uA a branch, K = 4
XNA core_n core_n VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XNB core_p core_n degen VSS sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XRC degen VSS VSS rppd w=1u l=40u b=0
XPA core_n core_p VDD VDD sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XPB core_p core_p VDD VDD sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* start-up, off once core_n rises
* The 20 um load passes about 2 uA, so the sense device holds the injector gate near ground
* once the core runs.
XSL startup VSS VDD VDD sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSS startup core_n VSS VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XSI core_p startup VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* line currents, 20 uA each
XPM1 VBN core_p VDD VDD sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XPM2 VBNC core_p VDD VDD sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XNM1 VBP core_n VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XNM2 VBPC core_n VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* tail replica, 1/46 of the op-amp tail with its switch
XDN VBN VBN switch_n VSS sg13_hv_nmos w=2.6u l=0.6u as=0.884p ad=0.884p ps=5.88u pd=5.88u
XRN switch_n VDD VSS VSS sg13_hv_nmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NMOS cascode bias, sized for 0.35 V on the sinks at ss
XDNC VBNC VBNC switch_nc VSS sg13_hv_nmos w=0.8u l=1.8u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XRNC switch_nc VDD VSS VSS sg13_hv_nmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* top source replica, 1/56 of one source with its switch
XDP VBP VBP switch_p VDD sg13_hv_pmos w=1.8u l=0.5u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XRP switch_p VSS VDD VDD sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* PMOS cascode bias, sized for 0.4 V on the top sources at ss
XDPC VBPC VBPC switch_pc VDD sg13_hv_pmos w=1.2u l=1.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRPC switch_pc VSS VDD VDD sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* power-up boost, ten copies of each line branch while the timer runs
* Each copy scales a line's source and its diode by ten, so the boosted line aims at its own
* operating point with eleven times the current. A source copy is switched in its drain, where
* the switch drop costs only output conductance, and a diode copy at its source like the diode.

* source copies, 10 x XPM1, XPM2, XNM1, XNM2, switches for about 0.1 V at 0.2 mA
XBPN boost_drain_n boost_gate_p VDD VDD sg13_hv_pmos w=160u l=2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
XBSN boost_drain_n boost_late VBN VSS sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XBPNC boost_drain_nc boost_gate_p VDD VDD sg13_hv_pmos w=160u l=2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
* VBNC sits too high for an NMOS switch at 3.0 V and 85 C, where one dropped 1.1 V and left
* its copy in triode, so VBNC takes a PMOS switch from the copy's side.
XBSNC boost_drain_nc boost_late_b VBNC VDD sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XBNP boost_drain_p boost_gate_n VSS VSS sg13_hv_nmos w=200u l=2u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XBNPC boost_drain_pc boost_gate_n VSS VSS sg13_hv_nmos w=200u l=2u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XBSPC boost_drain_pc boost_late VBPC VSS sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* VBP sits 1.3 V below VDD, so its switch has its own well on VBP to keep its threshold low.
XBSP boost_drain_p boost_late_b VBP VBP sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* diode copies, 10 x the line diodes with their switches
XBDN VBN VBN boost_switch_n VSS sg13_hv_nmos w=26u l=0.6u ng=10 as=5.72p ad=4.94p ps=35.6u pd=29.8u
XBRN boost_switch_n boost_late VSS VSS sg13_hv_nmos w=6u l=0.6u ng=10 as=1.32p ad=1.14p ps=11.6u pd=9.8u
XBDNC VBNC VBNC boost_switch_nc VSS sg13_hv_nmos w=8u l=1.8u ng=10 as=1.76p ad=1.52p ps=14u pd=11.8u
XBRNC boost_switch_nc boost_late VSS VSS sg13_hv_nmos w=6u l=0.6u ng=10 as=1.32p ad=1.14p ps=11.6u pd=9.8u
XBDP VBP VBP boost_switch_p VDD sg13_hv_pmos w=18u l=0.5u ng=10 as=3.96p ad=3.42p ps=26u pd=21.8u
XBRP boost_switch_p boost_late_b VDD VDD sg13_hv_pmos w=12u l=0.5u ng=10 as=2.64p ad=2.28p ps=18.8u pd=15.8u
XBDPC VBPC VBPC boost_switch_pc VDD sg13_hv_pmos w=12u l=1.4u ng=10 as=2.64p ad=2.28p ps=18.8u pd=15.8u
XBRPC boost_switch_pc boost_late_b VDD VDD sg13_hv_pmos w=12u l=0.5u ng=10 as=2.64p ad=2.28p ps=18.8u pd=15.8u

* Hold every node that the switches leave behind at a rail or its line once the boost has
* run, because a floating node stops the operating point of a bench without a shunt.
XKN boost_drain_n boost_late VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKNC boost_drain_nc boost_late VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKP boost_drain_p boost_late_b VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKPC boost_drain_pc boost_late_b VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKDN boost_switch_n boost_late_b VBN VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKDNC boost_switch_nc boost_late_b VBNC VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKDP boost_switch_p boost_late_b VBP VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKDPC boost_switch_pc boost_late_b VBPC VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* copy gates, cut from the core first and pulled off after the drain switches
* The gates float for the few nanoseconds between, so a copy's channel charge reaches
* neither the core nor a line. Minimum gates keep the cut's own charge off the core, and
* the long pull devices let the drain switches open first.
XBGP1 core_p boost boost_gate_p VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBGP2 core_p boost_b boost_gate_p VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBGN1 core_n boost boost_gate_n VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBGN2 core_n boost_b boost_gate_n VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBUP boost_gate_p boost_late VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBUN boost_gate_n boost_late_b VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost timer, 1/40 of a core branch out of 0.38 pF, about 2.7 us after the ramp at tt
* The cap hangs from VDD, so the ramp carries the timer up and the boost runs until the core
* current has discharged it. Note that the operating point then has the timer at VSS, where
* the gmin steps also pull it. A timer charged towards VDD made the whole filter's operating
* point fail.
XCT VDD timer cap_cmim w=16u l=16u
XTS timer core_n VSS VSS sg13_hv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* long first stage, for little crossover current on the slow timer edge
XT1P timer_a timer VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1N timer_a timer VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sharpen the edge, then delay the switches behind the gate cut by two stages
XT2P boost timer_a VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT2N boost timer_a VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3P boost_b boost VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT3N boost_b boost VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4P boost_late boost_b VDD VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT4N boost_late boost_b VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT5P boost_late_b boost_late VDD VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT5N boost_late_b boost_late VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VCM divider, 21 uA
XRV1 VDD VCM VSS rppd w=0.5u l=150u b=0
XRV2 VCM VSS VSS rppd w=0.5u l=150u b=0

* Decouple each line to its own rail with HV MOS gates, NMOS to VSS and PMOS to VDD, 4.0 to
* 4.7 pF a unit over the corners and about as much as the cmim that they replace. VBNC, VBP and
* VBPC carry 40 to 60 times the on-state gate load of four op-amps, because the cascode gates
* also take the output step through Cgd. The 2.5 um channel keeps the channel's RC near 0.1 ns,
* so the gates still take the kick of the op-amps' enable edges.
XCN1 VSS VBN VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCN2 VSS VBN VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCN3 VSS VBN VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCN4 VSS VBN VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCN5 VSS VBN VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC1 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC2 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC3 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC4 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC5 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC6 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC7 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC8 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC9 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCNC10 VSS VBNC VSS VSS sg13_hv_nmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP1 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP2 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP3 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP4 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP5 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP6 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP7 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP8 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP9 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP10 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP11 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP12 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP13 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP14 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP15 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP16 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCP17 VDD VBP VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC1 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC2 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC3 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC4 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC5 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC6 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC7 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC8 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC9 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC10 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC11 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC12 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XCPC13 VDD VBPC VDD VDD sg13_hv_pmos w=400u l=2.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u

* VCM decoupling, 1.8 pF more to VSS than to VDD: above the divider's 140 kHz corner VCM
* follows 0.44 of VDD's ripple, not half. A's top plate loads X2 with about 50 fF to
* fixed nodes, which take a charge of VCM from X2 every period, and the lower share
* cancels it (supply rejection 17.2 dB at tt with the split equal, 20.8 dB with this)
XCV1 VCM VDD cap_cmim w=70u l=70u
XCV2 VCM VDD cap_cmim w=60.83u l=60.83u
XCV3 VCM VSS cap_cmim w=70u l=70u
XCV4 VCM VSS cap_cmim w=70u l=70u
XCV5 VCM VSS cap_cmim w=34.64u l=34.64u

.ends biasgen
