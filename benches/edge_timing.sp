Ridvane edge timing: EN rising and falling, and six address edges with the deselected row's fall beside the new row's rise
.include lib/macro.sp
.param tstart=1u tstep=300n

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* UNTRIMMED CODE, COMPARATOR OFF
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 {vdd}
vcmpen cmpen_in 0 0

* ADDRESS 7 WHILE EN RISES, THEN 8, 0, 15, 0, 7, 6, THEN EN FALLS
.param t1={tstart+tstep} t2={tstart+2*tstep} t3={tstart+3*tstep} t4={tstart+4*tstep}
.param t5={tstart+5*tstep} t6={tstart+6*tstep} t7={tstart+7*tstep}
va0 a0_in 0 pwl(0 {vdd} {t1} {vdd} {t1+100p} 0 {t3} 0 {t3+100p} {vdd} {t4} {vdd} {t4+100p} 0
+ {t5} 0 {t5+100p} {vdd} {t6} {vdd} {t6+100p} 0)
va1 a1_in 0 pwl(0 {vdd} {t1} {vdd} {t1+100p} 0 {t3} 0 {t3+100p} {vdd} {t4} {vdd} {t4+100p} 0
+ {t5} 0 {t5+100p} {vdd})
va2 a2_in 0 pwl(0 {vdd} {t1} {vdd} {t1+100p} 0 {t3} 0 {t3+100p} {vdd} {t4} {vdd} {t4+100p} 0
+ {t5} 0 {t5+100p} {vdd})
va3 a3_in 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0 {t3} 0 {t3+100p} {vdd} {t4} {vdd} {t4+100p} 0)
ven en_in 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {t7} {vdd} {t7+100p} 0)

.save v(vwl) v(en) v(a0) v(a1) v(a2) v(a3) v(xarray.w0_16) v(xarray.w6_16) v(xarray.w7_16) v(xarray.w8_16)
+ v(xarray.w15_16)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 3.4u
wrdata edge_timing.dat v(vwl) v(en) v(a0) v(a1) v(a2) v(a3) v(xarray.w0_16) v(xarray.w6_16) v(xarray.w7_16) v(xarray.w8_16) v(xarray.w15_16)
.endc
.end
