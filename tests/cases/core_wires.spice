* extracted core of two blocks, and each block's own extraction
.subckt balfilt_core IN OUT VSS
X0 mid IN VSS VSS sg13_hv_nmos w=1u l=1u
C0 IN VSS 3f
C1 mid VSS 7f
C2 mid OUT 2f
C3 xa_inner VSS 5f
.ends balfilt_core
.subckt inv A Y VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=1u
C0 Y VSS 4f
C1 inner VSS 5f
.ends inv
.subckt load A VSS
C0 A VSS 1f
.ends load
