* Device with a garbled length, for the gate-length test
.subckt tg A B P1 VSS
XM1 A P1 B VSS sg13_hv_nmos w=4u l=0.6um as=1.24p ad=1.24p ps=8.62u pd=8.62u
.ends tg
