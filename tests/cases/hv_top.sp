hv probe case
* stand-ins for the kit devices, so the known answer needs no models
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
r d s 1meg
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
r d s 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
r d s 1meg
.ends
.include hv_cells.spice
va a 0 pwl(0 0 1u 4)
vb b 0 3.5
xdut a b
+ 0 block
.control
set num_threads=1
tran 10n 1u
.endc
.include hv.inc
.end
