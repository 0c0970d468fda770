* Sample-and-hold switch
.subckt sh VIN HOLD SH SHB SHE VDD VSS

* tracking gate
* 12 um each: about 400 ohm at mid-supply, tt, so 3 pF tracks to 12 bits inside slots 4 to 7 at ss
XM1 VIN SH HOLD VSS sg13_hv_nmos w=12u l=0.6u as=3.72p ad=3.72p ps=24.62u pd=24.62u
XM2 VIN SHB HOLD VDD sg13_hv_pmos w=12u l=0.6u as=3.72p ad=3.72p ps=24.62u pd=24.62u

* half-size dummies
* The n and p channel charges both grow with the input level, so they add
* instead of cancelling. Each dummy turns on after its main device is off and
* takes back from HOLD the half of the channel that the main device left there.
XM5 HOLD SHB HOLD VSS sg13_hv_nmos w=6u l=0.6u as=1.86p ad=1.86p ps=12.62u pd=12.62u
XM6 HOLD SH HOLD VDD sg13_hv_pmos w=6u l=0.6u as=1.86p ad=1.86p ps=12.62u pd=12.62u

* hold capacitor, lower plate switched to VSS
* 3 pF keeps the injection of the gate small, and takes G1 and I1 with a known droop
XC1 HOLD lower cap_cmim w=22.35u l=22.35u
XC2 HOLD lower cap_cmim w=22.35u l=22.35u
XC3 HOLD lower cap_cmim w=22.35u l=22.35u
XC4 HOLD lower cap_cmim w=22.35u l=22.35u

* lower plate switch
* SHE opens it before SH starts to fall, so the instant and the charge of the
* sample are set by a switch that sits at VSS whatever the input. SHE closes it
* once the tracking gate is off and long before P2, where G1 reads HOLD.
* 12 um: about 150 ohm in series with 3 pF at tt and ss, small against the 420 to 810 ohm gate
XM3 lower SHE VSS VSS sg13_hv_nmos w=12u l=0.6u as=3.72p ad=3.72p ps=24.62u pd=24.62u

* lower plate to substrate, from the Cox term of the kit's rfcmim model
XP1 lower VSS cparasitic c=31f

* estimated wire load
XW1 HOLD VSS cparasitic c=30f
XW2 VIN VSS cparasitic c=20f
XW3 lower VSS cparasitic c=10f
.ends sh
