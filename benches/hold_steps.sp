Ridvane rail steps: 1 mA load release, VDDH 3.0 to 3.6 V and back, then 1 mA pulses of 0.5 and 0.3 us, row 5 selected, rail 45 mV high
.include lib/macro.sp
.param ten=100n trelease=300n tup=1.2u tdown=2.2u

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 pwl(0 3.0 {tup} 3.0 {tup+100n} 3.6 {tdown} 3.6 {tdown+100n} 3.0)

* UNTRIMMED CODE, COMPARATOR OFF, ROW 5 ONCE EN RISES
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 {vdd}
vcmpen cmpen_in 0 0
va0 a0_in 0 {vdd}
va1 a1_in 0 0
va2 a2_in 0 {vdd}
va3 a3_in 0 0
ven en_in 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})

* RAIL LOAD
iload vwl 0 pwl(0 1m {trelease} 1m {trelease+10n} 0)

* A release while the rail still recovers from a load step, when the sink's mean is following the rail up
ipulse vwl 0 pwl(0 0 3.2u 0 3.21u 1m 3.7u 1m 3.71u 0 4.5u 0 4.51u 1m 4.8u 1m 4.81u 0)

.save v(vwl) v(xarray.w5_16)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RAIL 45 MV HIGH
* VREF is scaled from the untrimmed rail at VDDH 3.0 V, so the rail sits where the rail_trim_full row allows it
* at most.
op
let vref_high = 1.2*2.545/v(vwl)
alter vref dc=$&vref_high
destroy all

tran 10n 5.6u
wrdata hold_steps.dat v(vwl) v(xarray.w5_16)
.endc
.end
