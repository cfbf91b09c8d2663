Ridvane supply current: EN low, row 5 selected, then rows 5 and 6 alternating at 20 MHz
.include lib/macro.sp

.param tselect=1u talternate=2u taccess=25n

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

* ROW 5 FROM TSELECT, THEN ROWS 6 AND 5 IN TURN FOR SEVEN CYCLES FROM TALTERNATE
va0 a0_in 0 pulse({vdd} 0 {talternate} 100p 100p {taccess-100p} {2*taccess} 7)
va1 a1_in 0 pulse(0 {vdd} {talternate} 100p 100p {taccess-100p} {2*taccess} 7)
va2 a2_in 0 {vdd}
va3 a3_in 0 0
ven en_in 0 pwl(0 0 {tselect} 0 {tselect+100p} {vdd})

.save v(vwl) v(vddh) v(ibias) v(xarray.w5_16) v(xarray.w6_16) i(vvdd) i(vvddh)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The print step bounds the time step. At 10 ns a step that ends on an address edge can leave no point after it
* that converges, as in the power bench, so the accesses are printed every 5 ns.
tran 5n 2.36u
wrdata supply_current.dat v(vwl) v(vddh) v(ibias) v(xarray.w5_16) v(xarray.w6_16) i(vvdd) i(vvddh)
.endc
.end
