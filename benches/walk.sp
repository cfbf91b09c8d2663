Ridvane walk: address 0 to 15 at 100 ns a step with EN high, then EN low
.include lib/macro.sp
.param tstart=1u tstep=100n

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

* ADDRESS COUNTER AND ENABLE
va0 a0_in 0 pulse(0 {vdd} {tstart+tstep} 100p 100p {tstep-100p} {2*tstep})
va1 a1_in 0 pulse(0 {vdd} {tstart+2*tstep} 100p 100p {2*tstep-100p} {4*tstep})
va2 a2_in 0 pulse(0 {vdd} {tstart+4*tstep} 100p 100p {4*tstep-100p} {8*tstep})
va3 a3_in 0 pulse(0 {vdd} {tstart+8*tstep} 100p 100p {8*tstep-100p} {16*tstep})
ven en_in 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tstart+16*tstep} {vdd} {tstart+16*tstep+100p} 0)

.save v(vwl) v(xarray.w0_16) v(xarray.w1_16) v(xarray.w2_16) v(xarray.w3_16) v(xarray.w4_16) v(xarray.w5_16)
+ v(xarray.w6_16) v(xarray.w7_16) v(xarray.w8_16) v(xarray.w9_16) v(xarray.w10_16) v(xarray.w11_16)
+ v(xarray.w12_16) v(xarray.w13_16) v(xarray.w14_16) v(xarray.w15_16)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 2.7u
wrdata walk.dat v(vwl) v(xarray.w0_16) v(xarray.w1_16) v(xarray.w2_16) v(xarray.w3_16) v(xarray.w4_16) v(xarray.w5_16) v(xarray.w6_16) v(xarray.w7_16) v(xarray.w8_16) v(xarray.w9_16) v(xarray.w10_16) v(xarray.w11_16) v(xarray.w12_16) v(xarray.w13_16) v(xarray.w14_16) v(xarray.w15_16)
.endc

.include ../build/bench/hv_macro.inc
.end
