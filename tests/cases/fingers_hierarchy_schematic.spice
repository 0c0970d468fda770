* hierarchical schematic of the finger case: a buffer of two inverters with sized stages
.param unit=1u

.subckt inv A Y VDD VSS wn=1u wp={2*wn}
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.6u as={wn*0.34e-6} ad={wn*0.34e-6}
+ ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XMP Y A VDD VDD sg13_hv_pmos w={wp} l=0.5u as={wp*0.34e-6} ad={wp*0.34e-6}
+ ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends inv

.subckt buffer IN OUT VDD VSS wn2=4u
XA IN MID VDD VSS inv
XB MID OUT VDD VSS inv wn={wn2} wp={wn2*2.5}
.ends buffer

.subckt chain IN OUT VDD VSS
X1 IN Between VDD VSS buffer wn2={3*unit}
X2 Between OUT VDD VSS buffer
.ends chain
