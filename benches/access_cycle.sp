Ridvane access cycle: rows 4 to 11 walked at one step length with EN high, then EN low
.include lib/macro.sp

* The step length comes from signoff sim --at tstep=..., so the deck has no default and fails without it.
.param tstart=1u
.csparam tend={tstart+9*tstep+1n}
.csparam tprint={min(5n, tstep/10)}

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

* ADDRESS 4 WHILE EN RISES, THEN 5 TO 11, THEN EN LOW
.param t1={tstart+tstep} t2={tstart+2*tstep} t3={tstart+3*tstep} t4={tstart+4*tstep}
.param t5={tstart+5*tstep} t6={tstart+6*tstep} t7={tstart+7*tstep} t8={tstart+8*tstep}
va0 a0_in 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0 {t3} 0 {t3+100p} {vdd} {t4} {vdd} {t4+100p} 0
+ {t5} 0 {t5+100p} {vdd} {t6} {vdd} {t6+100p} 0 {t7} 0 {t7+100p} {vdd})
va1 a1_in 0 pwl(0 0 {t2} 0 {t2+100p} {vdd} {t4} {vdd} {t4+100p} 0 {t6} 0 {t6+100p} {vdd})
va2 a2_in 0 pwl(0 {vdd} {t4} {vdd} {t4+100p} 0)
va3 a3_in 0 pwl(0 0 {t4} 0 {t4+100p} {vdd})
ven en_in 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {t8} {vdd} {t8+100p} 0)

.save v(vwl) v(xarray.w0_16) v(xarray.w1_16) v(xarray.w2_16) v(xarray.w3_16) v(xarray.w4_16) v(xarray.w5_16)
+ v(xarray.w6_16) v(xarray.w7_16) v(xarray.w8_16) v(xarray.w9_16) v(xarray.w10_16) v(xarray.w11_16)
+ v(xarray.w12_16) v(xarray.w13_16) v(xarray.w14_16) v(xarray.w15_16)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tprint $&tend
wrdata access_cycle.dat v(vwl) v(xarray.w0_16) v(xarray.w1_16) v(xarray.w2_16) v(xarray.w3_16) v(xarray.w4_16) v(xarray.w5_16) v(xarray.w6_16) v(xarray.w7_16) v(xarray.w8_16) v(xarray.w9_16) v(xarray.w10_16) v(xarray.w11_16) v(xarray.w12_16) v(xarray.w13_16) v(xarray.w14_16) v(xarray.w15_16)
.endc
.end
