* Sample-and-hold switch
.subckt sh VIN HOLD SH SHB VDD VSS

* tracking gate
* 12 um each: about 400 ohm at mid-supply, tt, so 3 pF tracks to 12 bits inside slots 4 to 7 at ss
XM1 VIN SH HOLD VSS sg13_hv_nmos w=12u l=0.6u as=3.72p ad=3.72p ps=24.62u pd=24.62u
XM2 VIN SHB HOLD VDD sg13_hv_pmos w=12u l=0.6u as=3.72p ad=3.72p ps=24.62u pd=24.62u

* half-size dummies
* As the input rises, the NMOS channel holds fewer electrons and the PMOS channel
* more holes, so the charge that each leaves on HOLD moves the same way and the
* two add instead of cancelling. Each dummy turns on as its main device turns off
* and takes back from HOLD the half channel that the main device leaves there.
XM3 HOLD SHB HOLD VSS sg13_hv_nmos w=6u l=0.6u as=1.86p ad=1.86p ps=12.62u pd=12.62u
XM4 HOLD SH HOLD VDD sg13_hv_pmos w=6u l=0.6u as=1.86p ad=1.86p ps=12.62u pd=12.62u

* hold capacitor to VSS
* 3 pF keeps the injection of the gate small, and takes G1 and I1 with a known droop;
* 30 units of 8.11 um, the biquads' unit, in one common-centroid array
XC1 HOLD VSS cap_cmim w=8.11u l=8.11u
XC2 HOLD VSS cap_cmim w=8.11u l=8.11u
XC3 HOLD VSS cap_cmim w=8.11u l=8.11u
XC4 HOLD VSS cap_cmim w=8.11u l=8.11u
XC5 HOLD VSS cap_cmim w=8.11u l=8.11u
XC6 HOLD VSS cap_cmim w=8.11u l=8.11u
XC7 HOLD VSS cap_cmim w=8.11u l=8.11u
XC8 HOLD VSS cap_cmim w=8.11u l=8.11u
XC9 HOLD VSS cap_cmim w=8.11u l=8.11u
XC10 HOLD VSS cap_cmim w=8.11u l=8.11u
XC11 HOLD VSS cap_cmim w=8.11u l=8.11u
XC12 HOLD VSS cap_cmim w=8.11u l=8.11u
XC13 HOLD VSS cap_cmim w=8.11u l=8.11u
XC14 HOLD VSS cap_cmim w=8.11u l=8.11u
XC15 HOLD VSS cap_cmim w=8.11u l=8.11u
XC16 HOLD VSS cap_cmim w=8.11u l=8.11u
XC17 HOLD VSS cap_cmim w=8.11u l=8.11u
XC18 HOLD VSS cap_cmim w=8.11u l=8.11u
XC19 HOLD VSS cap_cmim w=8.11u l=8.11u
XC20 HOLD VSS cap_cmim w=8.11u l=8.11u
XC21 HOLD VSS cap_cmim w=8.11u l=8.11u
XC22 HOLD VSS cap_cmim w=8.11u l=8.11u
XC23 HOLD VSS cap_cmim w=8.11u l=8.11u
XC24 HOLD VSS cap_cmim w=8.11u l=8.11u
XC25 HOLD VSS cap_cmim w=8.11u l=8.11u
XC26 HOLD VSS cap_cmim w=8.11u l=8.11u
XC27 HOLD VSS cap_cmim w=8.11u l=8.11u
XC28 HOLD VSS cap_cmim w=8.11u l=8.11u
XC29 HOLD VSS cap_cmim w=8.11u l=8.11u
XC30 HOLD VSS cap_cmim w=8.11u l=8.11u
.ends sh
