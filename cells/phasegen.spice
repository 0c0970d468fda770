* Non-overlapping phase generator

* Inverter on VDD
* Junctions are those of one finger with 0.34 um source and drain.
.subckt phasegen_inv A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.6u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XMP Y A VDD VDD sg13_hv_pmos w={wp} l=0.5u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends phasegen_inv

* Three-input NAND, C nearest the output
.subckt phasegen_nand3 A B C Y VDD VSS wn=3u wp=2u
XMN1 Y C N1 VSS sg13_hv_nmos w={wn} l=0.6u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XMN2 N1 B N2 VSS sg13_hv_nmos w={wn} l=0.6u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XMN3 N2 A VSS VSS sg13_hv_nmos w={wn} l=0.6u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XMP1 Y A VDD VDD sg13_hv_pmos w={wp} l=0.5u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XMP2 Y B VDD VDD sg13_hv_pmos w={wp} l=0.5u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XMP3 Y C VDD VDD sg13_hv_pmos w={wp} l=0.5u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends phasegen_nand3

* Level shifter from VDDD to VDD
.subckt phasegen_ls IN OUT VDD VDDD VSS
* input complement on VDDD, wide PMOS for 1.08 V cold
XMIN INB IN VSS VSS sg13_hv_nmos w=3u l=0.6u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
XMIP INB IN VDDD VDDD sg13_hv_pmos w=10u l=0.5u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u
* pull-downs sized for 0.23 V overdrive at mos_sf, -20 C, VDDD 1.08 V
XM1 A IN VSS VSS sg13_hv_nmos w=12u l=0.6u as=4.08e-12 ad=4.08e-12 ps=24.68u pd=24.68u
XM2 B INB VSS VSS sg13_hv_nmos w=12u l=0.6u as=4.08e-12 ad=4.08e-12 ps=24.68u pd=24.68u
* long latch loads so that the pull-downs win at 3.6 V cold
XM3 A B VDD VDD sg13_hv_pmos w=0.9u l=1.5u as=0.306e-12 ad=0.306e-12 ps=2.48u pd=2.48u
XM4 B A VDD VDD sg13_hv_pmos w=0.9u l=1.5u as=0.306e-12 ad=0.306e-12 ps=2.48u pd=2.48u
* small buffer, since the latch node rises slowly
XOUT A OUT VDD VSS phasegen_inv wn=1u wp=2.5u
.ends phasegen_ls

* Phase driver with true and complement outputs
* PB is taken one stage after P, so it is the last output to release.
* Default sizes give 0.5 ns edges into 1.5 pF at tt.
.subckt phasegen_drive X P PB VDD VSS wn1=2u wp1=5u wn2=8u wp2=18u wn3=34u wp3=90u
XA1 X A1 VDD VSS phasegen_inv wn={wn1} wp={wp1}
XA2 A1 A2 VDD VSS phasegen_inv wn={wn2} wp={wp2}
XP A2 P VDD VSS phasegen_inv wn={wn3} wp={wp3}
XC A2 C VDD VSS phasegen_inv wn={wn2} wp={wp2}
XPB C PB VDD VSS phasegen_inv wn={wn3} wp={wp3}
.ends phasegen_drive

.subckt phasegen P1R P2R SHR HOLDR SH SHB P1 P1B P2 P2B EN ENB VDD VDDD VSS

* Level shifters
XLSSH SHR SHRH VDD VDDD VSS phasegen_ls
XLSP1 P1R P1RH VDD VDDD VSS phasegen_ls
XLSP2 P2R P2RH VDD VDDD VSS phasegen_ls
XLSHD HOLDR HOLDH VDD VDDD VSS phasegen_ls

* Cross-coupled NANDs on the released complements
* The SH NAND and first SH stage are small to lengthen the P2 to SH gap,
* the shortest one at ff, -20 C.
XNSH SHRH P1B P2B XSH VDD VSS phasegen_nand3 wn=1u wp=0.8u
XNP1 P1RH P2B SHB XP1 VDD VSS phasegen_nand3
XNP2 P2RH SHB P1B XP2 VDD VSS phasegen_nand3

* Drivers, 1.5 pF on P1 and P2, 0.15 pF on SH
XDSH XSH SH SHB VDD VSS phasegen_drive wn1=0.5u wp1=1u wn2=2u wp2=4.5u wn3=6u wp3=15u
XDP1 XP1 P1 P1B VDD VSS phasegen_drive
XDP2 XP2 P2 P2B VDD VSS phasegen_drive

* Enable inputs
* SHR and HOLDR are taken from the fast edge of their shifters, so that both
* lead the fall of P2 at slot 4.
XINS SHRH NS VDD VSS phasegen_inv wn=4u wp=10u
XIHDB HOLDH HDB VDD VSS phasegen_inv wn=1.5u wp=3.5u
XIHD HDB HD VDD VSS phasegen_inv wn=4u wp=10u

* Bias enable, EN = HD or (SHB and (NS or P2))
* The gate drives the EN driver directly, so that EN falls one stage after P2.
XMEN1 ENX HD VSS VSS sg13_hv_nmos w=6u l=0.6u as=2.04e-12 ad=2.04e-12 ps=12.68u pd=12.68u
XMEN2 ENX SHB EN1 VSS sg13_hv_nmos w=12u l=0.6u as=4.08e-12 ad=4.08e-12 ps=24.68u pd=24.68u
XMEN3 EN1 NS VSS VSS sg13_hv_nmos w=12u l=0.6u as=4.08e-12 ad=4.08e-12 ps=24.68u pd=24.68u
XMEN4 EN1 P2 VSS VSS sg13_hv_nmos w=12u l=0.6u as=4.08e-12 ad=4.08e-12 ps=24.68u pd=24.68u
XMEP1 EN2 HD VDD VDD sg13_hv_pmos w=30u l=0.5u as=10.2e-12 ad=10.2e-12 ps=60.68u pd=60.68u
XMEP2 ENX SHB EN2 VDD sg13_hv_pmos w=15u l=0.5u as=5.1e-12 ad=5.1e-12 ps=30.68u pd=30.68u
XMEP3 EN3 NS EN2 VDD sg13_hv_pmos w=30u l=0.5u as=10.2e-12 ad=10.2e-12 ps=60.68u pd=60.68u
XMEP4 ENX P2 EN3 VDD sg13_hv_pmos w=30u l=0.5u as=10.2e-12 ad=10.2e-12 ps=60.68u pd=60.68u

* Enable drivers, into the gates of four op-amps (1.0 pF on EN, 1.8 pF on ENB)
* EN is a NAND of ENX and ENB, so it cannot fall before ENB has risen. The stack is sized so that
* every op-amp's top sources and sinks are cut together, and no output is charged toward VDD with
* its sinks off. EN still rises one stage after ENX, ahead of ENB.
XE1 ENX EN4 VDD VSS phasegen_inv wn=4u wp=9u
XENB EN4 ENB VDD VSS phasegen_inv wn=12u wp=32u
XMEN5 EN ENB EN5 VSS sg13_hv_nmos w=40u l=0.6u as=13.6e-12 ad=13.6e-12 ps=80.68u pd=80.68u
XMEN6 EN5 ENX VSS VSS sg13_hv_nmos w=40u l=0.6u as=13.6e-12 ad=13.6e-12 ps=80.68u pd=80.68u
* The pull-up is wide so that EN rises ahead of P1, whose drawn line is light and fast.
XMEN7 EN ENX VDD VDD sg13_hv_pmos w=64u l=0.5u as=21.76e-12 ad=21.76e-12 ps=128.68u pd=128.68u
XMEN8 EN ENB VDD VDD sg13_hv_pmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u

.ends phasegen
