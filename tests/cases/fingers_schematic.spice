* schematic of the finger case
.subckt pair A B G VSS
XPAIR B G A VSS sg13_hv_nmos w=20u l=0.5u ng=2
XLONG A G B VSS sg13_hv_nmos w=10u l=1u ng=1
XC A B cap_cmim w=3u l=3u
.ends pair
