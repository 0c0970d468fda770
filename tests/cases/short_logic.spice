* Logic inverter with a short PMOS, for the gate-length test
.subckt phasegen_inv A Y VDD VSS
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.31p ad=0.31p ps=2.62u pd=2.62u
XM2 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.62p ad=0.62p ps=4.62u pd=4.62u
.ends phasegen_inv
