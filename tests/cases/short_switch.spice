* Switch with a short NMOS, for the gate-length test
.subckt tg A B P1 P1B VDD VSS
XM1 A P1 B VSS sg13_hv_nmos w=4u l=0.45u as=1.24p ad=1.24p ps=8.62u pd=8.62u
XM2 A P1B B VDD sg13_hv_pmos w=4u l=0.5u as=1.24p ad=1.24p ps=8.62u pd=8.62u
XM3 A B VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.24p ad=1.24p ps=8.62u pd=8.62u
.ends tg
