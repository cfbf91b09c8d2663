* hv probe case: a drawn cell inside a wrapper, whose nets one level down take their flat names
.subckt leaf IN OUT VSS
XMA MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMB OUT MID VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends

.subckt pair A Y VSS
x0 A y0 VSS leaf
x1 y0 Y VSS leaf
.ends

.subckt column A Y VSS
xs A Y VSS pair
.ends
