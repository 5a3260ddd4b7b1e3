* Two rsil segments and one MOS device as Magic extracts them

.subckt flat
X0 A M VSS rsil l=32u w=0.5u
X1 M B VSS rsil l=32u w=0.5u
X2 OUT A VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u
C0 a_10_20# VSS 10f
C1 a_30_20# VSS 0.02p
C2 a_10_20# a_30_20# 4f
C3 a_10_20# OUT 2x
C4 A OUT 1f $ **FLOATING
C5 a_30_20# B 6f
.ends
