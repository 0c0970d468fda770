* two-finger pair, reversed finger, dummy and a capacitor, as Magic writes them
.subckt pair A B G VSS
X0 A G B VSS sg13_hv_nmos ad=2p pd=10u as=3p ps=20u w=10u l=0.5u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=4p pd=30u as=5p ps=40u w=10u l=0.5u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=1u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=0.5u pre_layout=0
X4 A B cap_cmim l=3u w=3u
Cw0 A VSS 1.5e-15
.ends pair
