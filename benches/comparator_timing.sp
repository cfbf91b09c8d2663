Ridvane comparator timing and trim current: CMPEN rising, then VTEST stepped 5 mV either side of the trip point
.include lib/macro.sp
.param tenable=1u tdisable=5u treenable=5.5u

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* UNTRIMMED CODE, ROWS IDLE
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 {vdd}
va0 a0_in 0 0
va1 a1_in 0 0
va2 a2_in 0 0
va3 a3_in 0 0
ven en_in 0 0

* CMPEN
* High in the sweep that finds the trip point, which takes the source's DC value; the transient follows the PWL.
vcmpen cmpen_in 0 dc {vdd} pwl(0 0 {tenable} 0 {tenable+100p} {vdd} {tdisable} {vdd} {tdisable+100p} 0
+ {treenable} 0 {treenable+100p} {vdd})

.csparam vlogic={vdd}
.save v(vwl) v(vtest) v(cmpen) v(cmpout) v(vddh) v(ibias) i(vvdd) i(vvddh)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIP POINT
* VTEST is swept wide enough to hold the trip of the untrimmed rail at every corner, then finely around it. A let
* lives in the plot of its analysis, so half of VDD is taken again after the second sweep.
dc vtest 2.40 2.60 2m
let half = vlogic / 2
meas dc coarse when v(cmpout)=$&half fall=1
let from = coarse - 3m
let to = coarse + 3m
dc vtest $&from $&to 0.1m
wrdata comparator_trip.dat v(vtest) v(cmpout) v(vwl)
let half = vlogic / 2
meas dc trip when v(cmpout)=$&half fall=1
let below = trip - 5m
let above = trip + 5m
echo "trip_vtest_v = $&trip"

* STEPS ACROSS THE TRIP
* VTEST starts under the trip, so CMPOUT settles high after CMPEN rises. It then steps over the trip at 2 us and
* 4 us and back under it at 3 us. CMPEN falls at 5 us and rises again at 5.5 us with VTEST over the trip.
alter @vtest[pwl] = [ 0 $&below 2u $&below 2.001u $&above 3u $&above 3.001u $&below 4u $&below 4.001u $&above ]
tran 10n 6.5u
wrdata comparator_timing.dat v(vwl) v(vtest) v(cmpen) v(cmpout) v(vddh) v(ibias) i(vvdd) i(vvddh)
.endc
.end
