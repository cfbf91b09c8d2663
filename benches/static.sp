Ridvane at rest: operating point with EN low, codes 10000 and 01111, so every trim bit is seen in both states
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane.spice
.include lib/ridvane_array.sp

* MACRO WITH ITS BENCH AT ONE TRIM CODE
.subckt static_bench vdd vddh trim0 trim1 trim2 trim3 trim4 vwl
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg
vtest vtest_source 0 2.5
rtest vtest_source vtest 50
xpad vtest bondpad
cpad vtest 0 0.3p
xbuf_a0 a0 0 vdd 0 sg13g2_buf_4
xbuf_a1 a1 0 vdd 0 sg13g2_buf_4
xbuf_a2 a2 0 vdd 0 sg13g2_buf_4
xbuf_a3 a3 0 vdd 0 sg13g2_buf_4
xbuf_en en 0 vdd 0 sg13g2_buf_4
xbuf_t0 trim0_pin trim0 vdd 0 sg13g2_buf_4
xbuf_t1 trim1_pin trim1 vdd 0 sg13g2_buf_4
xbuf_t2 trim2_pin trim2 vdd 0 sg13g2_buf_4
xbuf_t3 trim3_pin trim3 vdd 0 sg13g2_buf_4
xbuf_t4 trim4_pin trim4 vdd 0 sg13g2_buf_4
xbuf_cmpen cmpen 0 vdd 0 sg13g2_buf_4
xload_cmpout cmpout_load cmpout vdd 0 sg13g2_inv_1
xdut vdd vddh 0 a0 a1 a2 a3 en trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin vref ibias cmpen vtest cmpout vwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array
.ends static_bench

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* CODES 10000 AND 01111
x_high vdd vddh 0 0 0 0 vdd vwl_high static_bench
x_low vdd vddh vdd vdd vdd vdd 0 vwl_low static_bench

.control
set num_threads=1
op
let high_v = v(vwl_high)
let low_v = v(vwl_low)
echo "vwl_10000_v = $&high_v"
echo "vwl_01111_v = $&low_v"
.endc

.include ../build/bench/hv_static.inc
.end
