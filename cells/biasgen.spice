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

* VCM divider, 21 uA
XRV1 VDD VCM VSS rppd w=0.5u l=150u b=0
XRV2 VCM VSS VSS rppd w=0.5u l=150u b=0

* Decouple each line to its own rail, at least 20 times the on-state gate load of four op-amps
* (VBN 0.75 pF, VBNC 1.0 pF, VBP 1.3 pF, VBPC 1.0 pF). VBNC, VBP and VBPC carry 40 to 60 times,
* because the cascode gates also take the output step through Cgd, and the wake kick must stay
* below 5 mV at ff.
XCN1 VBN VSS cap_cmim w=70u l=70u
XCN2 VBN VSS cap_cmim w=70u l=70u
XCN3 VBN VSS cap_cmim w=70u l=70u
XCNC1 VBNC VSS cap_cmim w=70u l=70u
XCNC2 VBNC VSS cap_cmim w=70u l=70u
XCNC3 VBNC VSS cap_cmim w=70u l=70u
XCNC4 VBNC VSS cap_cmim w=70u l=70u
XCNC5 VBNC VSS cap_cmim w=70u l=70u
XCNC6 VBNC VSS cap_cmim w=70u l=70u
XCP1 VBP VDD cap_cmim w=70u l=70u
XCP2 VBP VDD cap_cmim w=70u l=70u
XCP3 VBP VDD cap_cmim w=70u l=70u
XCP4 VBP VDD cap_cmim w=70u l=70u
XCP5 VBP VDD cap_cmim w=70u l=70u
XCP6 VBP VDD cap_cmim w=70u l=70u
XCP7 VBP VDD cap_cmim w=70u l=70u
XCP8 VBP VDD cap_cmim w=70u l=70u
XCP9 VBP VDD cap_cmim w=70u l=70u
XCP10 VBP VDD cap_cmim w=70u l=70u
XCPC1 VBPC VDD cap_cmim w=70u l=70u
XCPC2 VBPC VDD cap_cmim w=70u l=70u
XCPC3 VBPC VDD cap_cmim w=70u l=70u
XCPC4 VBPC VDD cap_cmim w=70u l=70u
XCPC5 VBPC VDD cap_cmim w=70u l=70u
XCPC6 VBPC VDD cap_cmim w=70u l=70u
XCPC7 VBPC VDD cap_cmim w=70u l=70u
XCPC8 VBPC VDD cap_cmim w=70u l=70u
XCV1 VCM VSS cap_cmim w=70u l=70u
XCV2 VCM VSS cap_cmim w=70u l=70u
XCV3 VCM VSS cap_cmim w=70u l=70u

* estimated wire loads
XW1 core_n VSS cparasitic c=10f
XW2 core_p VSS cparasitic c=10f
XW3 startup VSS cparasitic c=5f

.ends biasgen
