* hv probe case: one hv device at the top level and one nested, plus an lv device that is left out
.subckt inner G D S
XM2 D G 0 S sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends

.subckt block VA VB VSS
XM1 VA VB n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
r1 n1 VSS 1k
r2 VA n1 3k
x1 VA n1 VSS inner
XM3 VB VSS VA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
