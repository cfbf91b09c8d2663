Ridvane slice of four rows alone: each row selected in turn from the predecoded lines, rail from the regulator
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/ridvane_bias.spice
.include ../build/netlist/ridvane_ota.spice
.include ../build/netlist/ridvane_pass.spice
.include ../build/netlist/ridvane_trimls.spice
.include ../build/netlist/ridvane_railok.spice
.include ../build/netlist/ridvane_vddhdet.spice
.include ../build/netlist/ridvane_sink.spice
.include ../netlist/ridvane_ldo.spice
.include ../build/bench/ridvane_array6.sp

.param tfirst=100n tstep=200n twidth=60n

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* UNTRIMMED CODE 10000
xbuf_t0 trim0 0 vdd 0 sg13g2_buf_4
xbuf_t1 trim1 0 vdd 0 sg13g2_buf_4
xbuf_t2 trim2 0 vdd 0 sg13g2_buf_4
xbuf_t3 trim3 0 vdd 0 sg13g2_buf_4
xbuf_t4 trim4 vdd vdd 0 sg13g2_buf_4

* PREDECODED LINES
* A2 and A3 select this slice throughout. A1C, then A1T, is high while A0C and A0T select rows
* 0 to 3 in turn, each for twidth.
.param t0={tfirst} t1={tfirst+tstep} t2={tfirst+2*tstep} t3={tfirst+3*tstep} tswap={tfirst+1.5*tstep}
va0c a0c_in 0 pwl(0 0 {t0} 0 {t0+100p} {vdd} {t0+twidth} {vdd} {t0+twidth+100p} 0
+ {t2} 0 {t2+100p} {vdd} {t2+twidth} {vdd} {t2+twidth+100p} 0)
va0t a0t_in 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t1+twidth} {vdd} {t1+twidth+100p} 0
+ {t3} 0 {t3+100p} {vdd} {t3+twidth} {vdd} {t3+twidth+100p} 0)
va1c a1c_in 0 pwl(0 {vdd} {tswap} {vdd} {tswap+100p} 0)
va1t a1t_in 0 pwl(0 0 {tswap} 0 {tswap+100p} {vdd})
xbuf_a0c a0c a0c_in vdd 0 sg13g2_buf_4
xbuf_a0t a0t a0t_in vdd 0 sg13g2_buf_4
xbuf_a1c a1c a1c_in vdd 0 sg13g2_buf_4
xbuf_a1t a1t a1t_in vdd 0 sg13g2_buf_4
xbuf_a2 a2 vdd vdd 0 sg13g2_buf_4
xbuf_a3 a3 vdd vdd 0 sg13g2_buf_4
xbuf_hold hold 0 vdd 0 sg13g2_buf_4

* REGULATOR, SLICE AND ARRAY
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
xslice vdd vwl 0 a0t a0c a1t a1c a2 a3 hold wl0 wl1 wl2 wl3 ridvane_slice4
* Rows 0 and 3 of a slice have a quiet neighbour in the next slice, so the ladder has six rows and
* the outer two are held low at their near ends.
xarray 0 wl0 wl1 wl2 wl3 0 0 ridvane_array


.save v(vdd) v(vwl) v(a0c) v(a0t) v(wl0) v(wl1) v(wl2) v(wl3)
+ v(xarray.w1_16) v(xarray.w2_16) v(xarray.w3_16) v(xarray.w4_16)

.control
set num_threads=1

* SETTLED START
* A failed operating point falls back silently, so the rail and the idle rows are checked first.
op
if v(vwl) < 2.4 | v(vwl) > 2.6 | v(wl0) > 0.05 | v(wl1) > 0.05 | v(wl2) > 0.05 | v(wl3) > 0.05
  echo "slice: no settled operating point"
  quit 1
end
let rail_start = v(vwl)
echo "rail_start_v = $&rail_start"

tran 1n 780n 0 1n

* RISE OF EACH ROW
* Each figure runs from the selecting line at VDD/2 to the far end at 90% of the rail before the edge.
meas tran supply find v(vdd) at=98n
let half = supply / 2
let rises = vector(4) * 0

meas tran edge0 when v(a0c)=$&half rise=1 from=98n
meas tran level0 find v(vwl) at=98n
let target = 0.9 * level0
meas tran far0 when v(xarray.w1_16)=$&target rise=1 from=98n
let rises[0] = (far0 - edge0) * 1e9

meas tran edge1 when v(a0t)=$&half rise=1 from=298n
meas tran level1 find v(vwl) at=298n
let target = 0.9 * level1
meas tran far1 when v(xarray.w2_16)=$&target rise=1 from=298n
let rises[1] = (far1 - edge1) * 1e9

meas tran edge2 when v(a0c)=$&half rise=1 from=498n
meas tran level2 find v(vwl) at=498n
let target = 0.9 * level2
meas tran far2 when v(xarray.w3_16)=$&target rise=1 from=498n
let rises[2] = (far2 - edge2) * 1e9

meas tran edge3 when v(a0t)=$&half rise=1 from=698n
meas tran level3 find v(vwl) at=698n
let target = 0.9 * level3
meas tran far3 when v(xarray.w4_16)=$&target rise=1 from=698n
let rises[3] = (far3 - edge3) * 1e9

let rise0_ns = rises[0]
let rise1_ns = rises[1]
let rise2_ns = rises[2]
let rise3_ns = rises[3]
let rise_ns = vecmax(rises)
echo "rise0_ns = $&rise0_ns"
echo "rise1_ns = $&rise1_ns"
echo "rise2_ns = $&rise2_ns"
echo "rise3_ns = $&rise3_ns"
echo "rise_ns = $&rise_ns"
.endc
.end
