Ridvane power: rows 5 and 6 alternating at 20 MHz, comparator disabled
.include lib/macro.sp

.param tstart=1u taccess=25n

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

* ROW 5 FROM TSTART, THEN 6 AND 5 IN TURN FROM TSTART + 100 NS
va0 a0_in 0 pulse({vdd} 0 {tstart+100n} 100p 100p {taccess-100p} {2*taccess})
va1 a1_in 0 pulse(0 {vdd} {tstart+100n} 100p 100p {taccess-100p} {2*taccess})
va2 a2_in 0 {vdd}
va3 a3_in 0 0
ven en_in 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})

.save v(vdd) v(vddh) v(vwl) v(xarray.w5_16) v(xarray.w6_16) i(vvdd) i(vvddh)

* The print step bounds the time step. At 10 ns a step that ends on an address edge leaves no point after it
* that converges, and the run stops with 'timestep too small', so the accesses are printed every 5 ns as in the walk.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 1.85u
meas tran vdd_a avg i(vvdd) from=1.35u to=1.85u
meas tran vddh_a avg i(vvddh) from=1.35u to=1.85u
meas tran vdd_v avg v(vdd) from=1.35u to=1.85u
meas tran vddh_v avg v(vddh) from=1.35u to=1.85u
let total_mw = -(vdd_a * vdd_v + vddh_a * vddh_v) * 1e3
let vdd_mw = -vdd_a * vdd_v * 1e3
let vddh_mw = -vddh_a * vddh_v * 1e3
echo "total_mw = $&total_mw"
echo "vdd_mw = $&vdd_mw"
echo "vddh_mw = $&vddh_mw"
wrdata power.dat v(vwl) v(xarray.w5_16) v(xarray.w6_16)
.endc
.end
