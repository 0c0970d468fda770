* chain, extracted by Magic, with its second output stage in two fingers
.subckt chain IN OUT VDD VSS
X0 x1_mid IN VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
X1 x1_mid IN VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 between x1_mid VSS VSS sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.6u pre_layout=0
X3 VDD x1_mid between VDD sg13_hv_pmos ad=2.55p pd=16.68u as=2.55p ps=16.68u w=7.5u l=0.5u pre_layout=0
X4 x2_mid between VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
X5 x2_mid between VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X6 OUT x2_mid VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0
X7 VSS x2_mid OUT VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.6u pre_layout=0
X8 OUT x2_mid VDD VDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
C0 between VSS 2.1e-15
.ends chain
